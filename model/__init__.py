from .ibias import (ModelError, Parameters, ctat_lin_current, ctat_nl_current, iout, iref, isum,
                    output_noise, ptat_current, trim_ratio, trim_search)
from .fit import fit, load, save
