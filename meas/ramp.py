"""Ramp linearity, slope and range ratio from a ramp line sampled at every code."""

import numpy as np

from meas.wave import MeasurementError, first_crossing

CODE_PERIOD = 10e-9
LEAD_CODES = 40


def ramp_starts(t, enable, high, count=None):
    """Times at which the ramp enable rises through half its high level."""
    times = []
    start = None
    while True:
        try:
            edge = first_crossing(t, enable, 0.5 * high, "rise", start=start, what="ramp enable")
        except MeasurementError:
            break
        times.append(edge)
        start = edge + CODE_PERIOD
    if not times:
        raise MeasurementError("the ramp enable never rises")
    if count is not None and len(times) != count:
        raise MeasurementError(f"{len(times)} ramp starts, expected {count}")
    return times


def sample_codes(t, v, first, codes):
    """The waveform at every code from the first counted code on."""
    t = np.asarray(t, dtype=float)
    when = first + CODE_PERIOD * np.arange(codes)
    if codes < 2:
        raise MeasurementError("fewer than two codes to sample")
    if when[0] < t[0] or when[-1] > t[-1]:
        raise MeasurementError(f"codes {when[0]:g} to {when[-1]:g} s lie outside the record")
    return when, np.interp(when, t, np.asarray(v, dtype=float))


def fit_line(x, y):
    """Least-squares line; returns slope, intercept and the residuals."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasurementError("a line fit needs at least three points")
    slope, intercept = np.polyfit(x - x[0], y, 1)
    residual = y - (slope * (x - x[0]) + intercept)
    return float(slope), float(intercept), residual


def codes_to_span(values, span):
    """Number of codes from the first up to the first that has risen by span."""
    rise = np.asarray(values, dtype=float) - values[0]
    above = np.nonzero(rise >= span)[0]
    if len(above) == 0:
        raise MeasurementError(f"the ramp rises {rise.max() * 1e3:.1f} mV, short of {span * 1e3:.0f} mV")
    return int(above[0]) + 1


def linearity(t, v, first, span=1.0):
    """INL figures of a ramp fitted from its first counted code over span volts."""
    available = int(np.floor((np.asarray(t)[-1] - first) / CODE_PERIOD)) + 1
    when, values = sample_codes(t, v, first, available)
    count = codes_to_span(values, span)
    when, values = when[:count], values[:count]
    slope, _, residual = fit_line(when, values)
    if slope <= 0:
        raise MeasurementError("the ramp does not rise")
    return {
        "inl_mv": float(np.max(np.abs(residual))) * 1e3,
        "span_mv": float(values[-1] - values[0]) * 1e3,
        "slope_mv_us": slope * 1e-3,
        "start_error_mv": float(residual[0]) * 1e3,
        "codes": count,
    }


def slope(t, v, first, codes):
    """Least-squares slope in V/s over codes counted from first."""
    when, values = sample_codes(t, v, first, codes)
    return fit_line(when, values)[0]


def range_ratio(slope_full, slope_half):
    """Slope of the 1.0 V range over that of the 0.5 V range."""
    if slope_full <= 0 or slope_half <= 0:
        raise MeasurementError(f"slopes {slope_full:g} and {slope_half:g} V/s must both be positive")
    return slope_full / slope_half


def check_settled(t, v, start, stop, limit, what="bias"):
    """Raise unless v moves by less than limit volts between start and stop."""
    t = np.asarray(t, dtype=float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"{what}: window {start:g} to {stop:g} s lies outside the record")
    inside = (t >= start) & (t <= stop)
    values = np.asarray(v, dtype=float)[inside]
    if len(values) == 0:
        raise MeasurementError(f"{what}: no samples between {start:g} and {stop:g} s")
    drift = float(values.max() - values.min())
    if drift > limit:
        raise MeasurementError(f"{what} moves {drift * 1e3:.2f} mV inside the window, so it has not settled")
    return drift
