"""CDS code and input droop of the column core from its ramp-window waveforms."""

import numpy as np

from meas.wave import MeasurementError, first_crossing, value_at

RESET_WINDOW = 1
SIGNAL_WINDOW = 2

# The signal window's mark passes through the reset window's level on its 1 ns edges, and a time
# point can land there. Runs of the level shorter than this are such points and are dropped.
SHORTEST_WINDOW = 10e-9


def window_span(t, mark, number):
    """Start and end time of the window where the mark source sits at the given number."""
    t = np.asarray(t, dtype=float)
    inside = np.abs(np.asarray(mark, dtype=float) - number) < 0.25
    index = np.nonzero(inside)[0]
    runs = np.split(index, np.nonzero(np.diff(index) != 1)[0] + 1) if index.size else []
    runs = [run for run in runs if t[run[-1]] - t[run[0]] >= SHORTEST_WINDOW]
    if not runs:
        raise MeasurementError(f"window {number} is not marked in the record")
    if len(runs) > 1:
        raise MeasurementError(f"window {number} is marked more than once")
    return float(t[runs[0][0]]), float(t[runs[0][-1]])


def cds_code(t, cmp, ramp, mark, threshold, lsb):
    """Signal minus reset code, from the ramp source at the first rising cmp edge in each window.

    The ramp source is the bench's PWL value, so the code is what a counter would read had the ramp
    run its whole length at the nominal slope.
    """
    if lsb <= 0:
        raise MeasurementError(f"lsb {lsb} is not positive")
    levels = []
    for number in (RESET_WINDOW, SIGNAL_WINDOW):
        start, stop = window_span(t, mark, number)
        edge = first_crossing(t, cmp, threshold, "rise", start, stop, what=f"cmp in window {number}")
        levels.append(value_at(t, ramp, edge))
    return (levels[1] - levels[0]) / lsb


def reset_codes(t, cmp, ramp, mark, threshold, lsb, lead=40):
    """Codes counted in the reset window before cmp rises (N_reset)."""
    start, stop = window_span(t, mark, RESET_WINDOW)
    edge = first_crossing(t, cmp, threshold, "rise", start, stop, what="cmp in the reset window")
    return (value_at(t, ramp, edge) - value_at(t, ramp, start)) / lsb - lead


def droop_mv(t, inp, inn, start, stop):
    """Change of v(inp) - v(inn) from start to stop, in mV."""
    if stop <= start:
        raise MeasurementError(f"droop interval {start:g} to {stop:g} is empty")
    difference = np.asarray(inp, dtype=float) - np.asarray(inn, dtype=float)
    return 1e3 * (value_at(t, difference, stop) - value_at(t, difference, start))
