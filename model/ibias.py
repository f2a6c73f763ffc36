import math
from dataclasses import dataclass, fields

import numpy as np

T_TRIM = 27.0
KELVIN = 273.15
SINK_VOLTS = 0.9

# res_high_po body TC, which ngspice keeps from the kit's card (about 25 C)
HIGH_PO_TC = (0.514e-3, 1.22e-6)
TNOM = 25.0

# DESIGN RATIOS
# ISUM is the sum of the three generator outputs, and a trim code passes 39/68 x (53 + code)/18 of it
TRIM_INPUT_UNITS = 68  # nfet diode taking ISUM
TRIM_MIRROR_UNITS = 39  # nfet copy into the pfet diode
TRIM_DIODE_UNITS = 18
TRIM_FIXED_UNITS = 53  # pfet outputs always on, plus one per code step of 1/68
BIAS_DIODE_UNITS = 2
RANGE_UNITS = {"low": 1, "high": 8}  # units of bit 0 in each range

# A fitted mirror gain is used only within this window around its design value of 1. The block
# runs put both gains within 0.1% of 1 at every corner, so a gain beyond the window stands for a
# unit count that the transistors and the model do not share, and the model must then miss.
GAIN_WINDOW = 0.01


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Fitted at one corner from block simulations; currents in A, temperatures in C."""
    ptat_27: float  # PTAT output into ISUM, I_L + I_x
    ptat_c1: float  # per C, beyond T/R
    ptat_c2: float
    ctat_lin_27: float  # linear CTAT output into ISUM, four units on Q
    ctat_lin_c1: float
    ctat_lin_c2: float
    ctat_nl_27: float  # nonlinear CTAT output into ISUM, four units on Y
    ctat_nl_c1: float
    ctat_nl_c2: float
    trim_gain_27: float  # IREF over its design share of an ideal ISUM
    trim_gain_slope: float
    unit_gain_27: float  # a DAC unit over half of an ideal IREF
    unit_gain_slope: float
    unit_output_conductance: float  # (dI/dV)/I of a unit at the sink, per V
    supply_sensitivity: float  # (dIREF/dVDD)/IREF, per V
    vdd: float  # supply of the block simulations
    unit_noise_a: float  # a unit's own drain current noise at 100 kHz, A/rtHz
    unit_gm: float  # a unit's transconductance from VBN, S
    vbn_noise_v: float  # noise of VBN at 100 kHz with the array as its load, V/rtHz

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        parsed = {}
        for name in names:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} = {value!r} is not a finite number")
            parsed[name] = float(value)
        return cls(**parsed)


# RESISTORS

def high_po_ratio(temp):
    delta = temp - TNOM
    return 1 + HIGH_PO_TC[0] * delta + HIGH_PO_TC[1] * delta ** 2


# GENERATORS

def kelvin_ratio(temp):
    return (temp + KELVIN) / (T_TRIM + KELVIN)


def ptat_current(temp, p):
    """Delta-VGS of the 1:8 pair across the res_high_po R3, as T/R(T) times a small quadratic.

    The loop unit carries I_L, which the res_xhigh_po R1 sets, and the follower copy makes up
    the rest of delta-VGS/R3, so the xhigh sheet drops out of the sum.
    """
    delta = temp - T_TRIM
    return (p.ptat_27 * kelvin_ratio(temp) * (1 + p.ptat_c1 * delta + p.ptat_c2 * delta ** 2)
            * high_po_ratio(T_TRIM) / high_po_ratio(temp))


def ctat_lin_current(temp, p):
    """A VGS, falling near-linearly, over the res_high_po R2."""
    delta = temp - T_TRIM
    return (p.ctat_lin_27 * (1 + p.ctat_lin_c1 * delta + p.ctat_lin_c2 * delta ** 2)
            * high_po_ratio(T_TRIM) / high_po_ratio(temp))


def ctat_nl_current(temp, p):
    """The curvature term: T times a quadratic about 27 C."""
    delta = temp - T_TRIM
    return p.ctat_nl_27 * kelvin_ratio(temp) * (1 + p.ctat_nl_c1 * delta + p.ctat_nl_c2 * delta ** 2)


def isum(temp, p):
    return ptat_current(temp, p) + ctat_lin_current(temp, p) + ctat_nl_current(temp, p)


# MIRROR GAINS

def held_gain(gain):
    return np.clip(gain, 1 - GAIN_WINDOW, 1 + GAIN_WINDOW)


# TRIM MIRROR

def trim_ratio(code):
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise ModelError(f"trim code {code!r} is not 0 to 31")
    return TRIM_MIRROR_UNITS / TRIM_INPUT_UNITS * (TRIM_FIXED_UNITS + code) / TRIM_DIODE_UNITS


def trim_gain(temp, p):
    return held_gain(p.trim_gain_27 * (1 + p.trim_gain_slope * (temp - T_TRIM)))


def iref(temp, trim, p, vdd=None):
    supply = 1.0 if vdd is None else 1 + p.supply_sensitivity * (vdd - p.vdd)
    return trim_ratio(trim) * trim_gain(temp, p) * isum(temp, p) * supply


# DAC

def dac_units(code, high_range):
    if not (isinstance(code, int) and 0 <= code <= 63):
        raise ModelError(f"code {code!r} is not 0 to 63")
    return code * RANGE_UNITS["high" if high_range else "low"]


def unit_gain(temp, p):
    return held_gain(p.unit_gain_27 * (1 + p.unit_gain_slope * (temp - T_TRIM)))


def iout(temp, code, high_range, trim, p, vdd=None, sink=SINK_VOLTS):
    unit = iref(temp, trim, p, vdd) / BIAS_DIODE_UNITS * unit_gain(temp, p)
    return dac_units(code, high_range) * unit * (1 + p.unit_output_conductance * (sink - SINK_VOLTS))


def trim_search(target, temp, p, high_range=True, code=63):
    """The bitwise search of T4..T0 that the trim procedure runs, on the model."""
    trim = 0
    for bit in range(4, -1, -1):
        trial = trim | (1 << bit)
        if iout(temp, code, high_range, trial, p) <= target:
            trim = trial
    low, high = trim, min(trim + 1, 31)
    errors = [abs(iout(temp, code, high_range, c, p) - target) for c in (low, high)]
    return (low, high)[errors.index(min(errors))]


# NOISE AT 100 KHZ

def output_noise(code, high_range, p):
    """Each unit's own noise adds in power; the noise on VBN moves every unit together."""
    units = dac_units(code, high_range)
    own = units * p.unit_noise_a ** 2
    shared = (units * p.unit_gm * p.vbn_noise_v) ** 2
    return math.sqrt(own + shared)

