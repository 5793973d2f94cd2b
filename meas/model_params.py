"""Parameters of the column model from the block runs, and the model's parameter files."""

import math
import re

import numpy as np

from .code import worst
from .ramp import CODE_PERIOD, LEAD_CODES
from .wave import MeasurementError, crossings, first_crossing, value_at

PRE_RAMP_CODES = 60
INL_STEP = 64
INL_POINTS = 29

# the ramp's cycles in a row, as hosramp_seq counts them
PRE_START_CYCLE = 40
RELEASE_CYCLE = 200
DRIFT_CYCLES = 20
OFFSET_CODES = 100
LAG_CODES = 64


# ramp path

def _rises(time, signal, what):
    high = float(np.max(signal))
    if high - float(np.min(signal)) < 1.0:
        raise MeasurementError(f"{what} never switches")
    return crossings(time, signal, 0.5 * high, "rise"), high


def ramp_params(data, period=CODE_PERIOD, step=INL_STEP, points=INL_POINTS):
    """Start level, slope, lag, hold step and INL table of one range's ramp, with the park level's drift
    before auto-zero's release and the reset ramp's offset from the signal ramp (V).

    The record holds the first row's pre-ramp, its hold, the reset ramp and a signal ramp that runs
    on for at least (points - 1) * step codes from its first counted code.
    """
    time, ramp = data["time"], data["v(ramp)"]
    enables, _ = _rises(time, data["v(en)"], "ramp enable")
    if len(enables) != 3:
        raise MeasurementError(f"{len(enables)} ramp enables, expected the pre-ramp, reset and signal ramps")
    pre, reset_ramp, signal = (float(edge) for edge in enables)

    # counted codes of the signal ramp: slope from a line over all of them, lag from the first few
    codes = np.arange((points - 1) * step + 1)
    when = signal + (LEAD_CODES + codes) * period
    if when[-1] > time[-1]:
        raise MeasurementError(f"the signal ramp ends {(when[-1] - time[-1]) / period:.0f} codes short of "
                               f"{codes[-1]} counted codes")
    values = np.interp(when, time, ramp)
    slope_code = np.polyfit(codes, values, 1)[0]
    early_slope, early_intercept = np.polyfit(codes[:LAG_CODES], values[:LAG_CODES], 1)
    if slope_code <= 0 or early_slope <= 0:
        raise MeasurementError("the ramp does not rise")
    slope = slope_code / period
    start = value_at(time, ramp, signal - period / 2)
    lag = (LEAD_CODES - (early_intercept - start) / early_slope) * period
    if not 0 < lag < LEAD_CODES * period:
        raise MeasurementError(f"ramp lag {lag * 1e9:.1f} ns lies outside 0 to {LEAD_CODES * period * 1e9:.0f} ns")

    # INL table: the ramp less the model's integrator line, which starts at start and lags by lag
    deviation = values - (start + slope * ((LEAD_CODES + codes) * period - lag))
    inl = deviation[::step]
    pre_start = value_at(time, ramp, pre - period / 2)
    held = value_at(time, ramp, pre + (RELEASE_CYCLE - PRE_START_CYCLE - 1) * period)
    hold_step = held - pre_start - slope * PRE_RAMP_CODES * period - np.interp(PRE_RAMP_CODES - LEAD_CODES,
                                                                               codes[::step], inl)

    # park level's move over the last cycles of auto-zero, which a pre-ramp still settling would leave
    earlier = value_at(time, ramp, pre + (RELEASE_CYCLE - PRE_START_CYCLE - 1 - DRIFT_CYCLES) * period)
    park_drift = held - earlier

    # reset ramp less signal ramp over their first counted codes
    compared = codes[codes <= OFFSET_CODES]
    reset = np.interp(reset_ramp + (LEAD_CODES + compared) * period, time, ramp)
    reset_offset = float(np.mean(reset - values[:len(compared)]))

    return {
        "ramp_start": start,
        "slope": slope,
        "lag": lag,
        "hold_step": float(hold_step),
        "reset_offset": reset_offset,
        "park_drift": float(park_drift),
        "inl": [float(value) for value in inl],
    }



def offset_codes(ramp, period=CODE_PERIOD):
    """The reset ramp less the signal ramp in codes of the range, as a dark pixel reads it."""
    return ramp["reset_offset"] / (ramp["slope"] * period)


def park_codes(ramp, period=CODE_PERIOD):
    """The park level's drift over the last cycles of auto-zero, in codes of the range."""
    return ramp["park_drift"] / (ramp["slope"] * period)


# column core

CORE_WINDOWS = 4


def delay_fit(levels, slopes):
    """Static trip level, delay at the first slope and its power law from three crossings.

    levels are the ramp levels at which cmp rose for ramp slopes s, s/2 and s/8, each the static
    level plus slope times a delay d = d1 * (slope / s) ** -power.
    """
    first, second, third = levels
    if not math.isclose(slopes[1], slopes[0] / 2, rel_tol=1e-3) or not math.isclose(slopes[2], slopes[0] / 8,
                                                                                   rel_tol=1e-3):
        raise MeasurementError("the delay fit needs slopes of s, s/2 and s/8")
    if not first > second > third:
        raise MeasurementError(f"crossing levels {levels} do not fall with the slope, so the delay is not positive")
    ratio = (first - second) / (second - third)

    # (L1 - L2) / (L2 - L3) = 1 / (a (1 + a)) with a = 2 ** -(1 - power)
    factor = (-1.0 + math.sqrt(1.0 + 4.0 / ratio)) / 2.0
    if not 0.0 < factor < 1.0:
        raise MeasurementError(f"crossing levels {levels} fit no delay that falls with slope")
    power = 1.0 + math.log2(factor)
    delay = (first - second) / (slopes[0] * (1.0 - factor))
    return first - slopes[0] * delay, delay, power


def core_params(data, slope):
    """Auto-zero level, pedestal, gains, trip point and delay of the column core.

    Window marks 1 to 4 in v(win): A, B and C cross the reset level at slope, slope/2 and slope/8,
    D crosses at slope after the pixel line has fallen.
    """
    time = data["time"]
    az_fall = first_crossing(time, data["v(az)"], 0.5 * float(np.max(data["v(az)"])), "fall", what="az")
    inp_az = value_at(time, data["v(xcore.inp)"], az_fall - 10e-9)
    pix_az = value_at(time, data["v(pix)"], az_fall - 10e-9)
    ramp_az = value_at(time, data["v(ramp)"], az_fall - 10e-9)
    pedestal = value_at(time, data["v(xcore.inp)"], az_fall + 200e-9) - inp_az

    cmp_level = 0.5 * float(np.max(data["v(cmp)"]))
    levels, flips = [], []
    for window in range(1, CORE_WINDOWS + 1):
        inside = np.nonzero(np.abs(data["v(win)"] - window) < 0.25)[0]
        if len(inside) < 4:
            raise MeasurementError(f"window {window} is not marked in the record")
        start, stop = float(time[inside[0]]), float(time[inside[-1]])
        flip = first_crossing(time, data["v(cmp)"], cmp_level, "rise", start + 30e-9, stop,
                              f"cmp in window {window}")
        flips.append(flip)
        levels.append(value_at(time, data["v(ramp)"], flip))

    trip_level, delay, power = delay_fit(levels[:3], (slope, slope / 2, slope / 8))

    # ramp gain from INP's slope 20 to 50 codes of the full slope before the first window's flip
    span = (time >= flips[0] - 50 * CODE_PERIOD) & (time <= flips[0] - 20 * CODE_PERIOD)
    if span.sum() < 4:
        raise MeasurementError("too few points to fit the ramp's gain onto INP")
    gain_ramp = float(np.polyfit(data["v(ramp)"][span], data["v(xcore.inp)"][span], 1)[0])

    pix_drop = value_at(time, data["v(pix)"], flips[0]) - value_at(time, data["v(pix)"], flips[3])
    if pix_drop < 0.1:
        raise MeasurementError(f"the pixel line falls {pix_drop * 1e3:.1f} mV before window D, too little")
    ratio = (levels[3] - levels[0]) / pix_drop
    if not 0.5 < ratio < 2.0 or not 0.1 < gain_ramp < 1.0:
        raise MeasurementError(f"gain ratio {ratio:.4f} or ramp gain {gain_ramp:.4f} is not that of a charge sum")

    return {
        "inp_az": inp_az,
        "inp_pedestal": pedestal,
        "gain_ramp": gain_ramp,
        "gain_pix": ratio * gain_ramp,
        "gain_ratio": ratio,
        "cmp_trip": pedestal + gain_ramp * (trip_level - ramp_az),
        "cmp_delay": delay,
        "cmp_delay_slope": gain_ramp * slope,
        "cmp_delay_power": power,
        "pix_az": pix_az,
    }


# parameter files

PARAM_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)\s*$")


def ramp_model_values(full, half, time_step=1e-9):
    """The parameters of the model's ramp by name, from the two ranges' block runs."""
    if len(full["inl"]) != len(half["inl"]):
        raise MeasurementError("the two ranges' INL tables differ in length")
    values = {
        "time_step": time_step,
        "ramp_start": 0.5 * (full["ramp_start"] + half["ramp_start"]),
        "ramp_inl_step": INL_STEP,
        "ramp_inl_points": len(full["inl"]),
    }
    for name, ramp in (("full", full), ("half", half)):
        values[f"ramp_slope_{name}"] = ramp["slope"]
        values[f"ramp_lag_{name}"] = ramp["lag"]
        values[f"ramp_hold_step_{name}"] = ramp["hold_step"]
    for name, ramp in (("full", full), ("half", half)):
        for index, value in enumerate(ramp["inl"]):
            values[f"ramp_inl_{name}_{index * INL_STEP}"] = value
    return values


def model_values(full, half, core, time_step=1e-9):
    """The model's parameters by name, from the two ranges' ramps and the core."""
    values = ramp_model_values(full, half, time_step)
    for name in ("gain_pix", "gain_ramp", "inp_az", "inp_pedestal", "cmp_trip", "cmp_delay", "cmp_delay_slope",
                 "cmp_delay_power"):
        values[name] = core[name]
    return values


def write_params(path, values, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for name, value in values.items():
            if not math.isfinite(float(value)):
                raise MeasurementError(f"parameter {name} is not finite")
            handle.write(f"{name} {float(value):.9g}\n")


def read_params(path):
    """A parameter file as the model reads it: one name and number a line, # comments."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0]
        if not text.strip():
            continue
        match = PARAM_LINE.match(text)
        if not match:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value not finite")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        values[name] = value
    return values


def inl_table(values, name):
    """Codes and values of one range's INL table from a parameter set."""
    step, points = int(values["ramp_inl_step"]), int(values["ramp_inl_points"])
    try:
        table = [values[f"ramp_inl_{name}_{index * step}"] for index in range(points)]
    except KeyError as error:
        raise MeasurementError(f"INL table {name} lacks {error.args[0]}") from error
    return np.arange(points) * step, np.array(table)
