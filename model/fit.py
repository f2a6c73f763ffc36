import json
import math
from pathlib import Path

import numpy as np

from . import ibias
from .ibias import T_TRIM, ModelError, Parameters, high_po_ratio, kelvin_ratio


def _columns(temps, values, label):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape:
        raise ModelError(f"{label}: temperatures and values differ in shape")
    if len(temps) < 3 or len(set(temps.tolist())) != len(temps):
        raise ModelError(f"{label}: at least three distinct temperatures are needed, got {len(temps)}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ModelError(f"{label}: values must be finite and positive")
    return temps, values


def polynomial_about_trim(temps, values, degree, label):
    """Least-squares b0 + b1*dT (+ b2*dT^2), returned as (b0, b1/b0, b2/b0)."""
    temps, values = _columns(temps, values, label)
    if len(temps) <= degree:
        raise ModelError(f"{label}: {len(temps)} points cannot fit degree {degree}")
    coefficients = np.polynomial.polynomial.polyfit(temps - T_TRIM, values, degree)
    return (coefficients[0], *(coefficients[1:] / coefficients[0]))


def ptat_shape(temps):
    temps = np.asarray(temps, dtype=float)
    return kelvin_ratio(temps) * high_po_ratio(T_TRIM) / high_po_ratio(temps)


def ctat_lin_shape(temps):
    temps = np.asarray(temps, dtype=float)
    return high_po_ratio(T_TRIM) / high_po_ratio(temps)


def ctat_nl_shape(temps):
    return kelvin_ratio(np.asarray(temps, dtype=float))


def _drive(blocks, name):
    value = blocks[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} = {value!r} is not a positive current")
    return float(value)


def gains(blocks):
    """Each mirror's output over its design share of its ideal input, at every block temperature.

    The design constants enter here and again in the model, so a wrong constant cancels at the
    fitted code unless the model's gain window holds the gain.
    """
    trim = np.asarray(blocks["trim_output"], dtype=float) / (
        _drive(blocks, "trim_input") * ibias.trim_ratio(blocks["trim_code"]))
    unit = np.asarray(blocks["unit"], dtype=float) / (_drive(blocks, "unit_input") / ibias.BIAS_DIODE_UNITS)
    return trim, unit


def fit(blocks):
    """Parameters from the block tables of one corner.

    blocks holds per-temperature lists (temps, ptat, ctat_lin, ctat_nl, trim_output, unit), the
    ideal drives trim_input (ISUM) and unit_input (IREF), the trim_code of the trim block, and
    the scalars unit_output_conductance, supply_sensitivity, vdd, unit_noise_a, unit_gm and
    vbn_noise_v.
    """
    try:
        temps = blocks["temps"]
        ptat = polynomial_about_trim(temps, blocks["ptat"] / ptat_shape(temps), 2, "ptat")
        lin = polynomial_about_trim(temps, blocks["ctat_lin"] / ctat_lin_shape(temps), 2, "ctat_lin")
        nl = polynomial_about_trim(temps, blocks["ctat_nl"] / ctat_nl_shape(temps), 2, "ctat_nl")
        trim_gains, unit_gains = gains(blocks)
        trim = polynomial_about_trim(temps, trim_gains, 1, "trim_gain")
        unit = polynomial_about_trim(temps, unit_gains, 1, "unit_gain")
        scalars = {name: blocks[name] for name in ("unit_output_conductance", "supply_sensitivity", "vdd",
                                                    "unit_noise_a", "unit_gm", "vbn_noise_v")}
    except KeyError as error:
        raise ModelError(f"block table {error.args[0]} is missing") from None
    except (TypeError, ValueError) as error:
        raise ModelError(f"block tables are garbled: {error}") from None
    return Parameters.from_dict({
        "ptat_27": ptat[0], "ptat_c1": ptat[1], "ptat_c2": ptat[2],
        "ctat_lin_27": lin[0], "ctat_lin_c1": lin[1], "ctat_lin_c2": lin[2],
        "ctat_nl_27": nl[0], "ctat_nl_c1": nl[1], "ctat_nl_c2": nl[2],
        "trim_gain_27": trim[0], "trim_gain_slope": trim[1],
        "unit_gain_27": unit[0], "unit_gain_slope": unit[1],
        **{name: float(value) for name, value in scalars.items()},
    })


# PARAMETER FILE

def save(parameters, path):
    Path(path).write_text(json.dumps(parameters.__dict__, indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is garbled: {error}") from None
    if not isinstance(values, dict):
        raise ModelError(f"parameter file {path} holds no table of parameters")
    return Parameters.from_dict(values)
