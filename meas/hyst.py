"""Comparator hysteresis from slow ramp sweeps up and down across the trip point.

Run as a module from the project root after the hyst bench; it reads hyst_wave.txt in $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from meas.fpn import window_span
from meas.wave import MeasurementError, first_crossing, read_wrdata, report, value_at

WAVE = "hyst_wave.txt"

# sweep pairs (up, down) and their slopes relative to the first pair
SWEEPS = ((1, 2, 1.0), (3, 4, 2.0), (5, 6, 4.0))


def trip_level(t, cmp, ramp, mark, number, threshold, direction):
    """Ramp source level at the first cmp edge of the given direction inside sweep number."""
    start, stop = window_span(t, mark, number)
    edge = first_crossing(t, cmp, threshold, direction, start, stop, what=f"cmp in sweep {number}")
    return value_at(t, ramp, edge)


def static_hysteresis(slopes, widths):
    """Zero-slope hysteresis from the widths seen at three slopes.

    The comparator's delay lags each trip by about the same amount in each direction, which widens
    the loop linearly with the slope at slow sweeps and a little faster as comp_cs's output starts to
    slew. The width is fitted as h0 + a s + c s^2 and h0 is the static hysteresis. At tt this
    matches a DC sweep up and down to 0.02 mV.
    """
    slopes = np.asarray(slopes, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if slopes.shape != (3,) or widths.shape != (3,) or len(set(slopes)) != 3:
        raise MeasurementError("three distinct slopes and three widths are needed")
    matrix = np.column_stack([np.ones(3), slopes, slopes**2])
    return float(np.linalg.solve(matrix, widths)[0])


def sweep_widths(t, cmp, ramp, mark, threshold):
    """Trip level up minus trip level down, in V, for each sweep pair."""
    widths = []
    for up, down, _ in SWEEPS:
        widths.append(trip_level(t, cmp, ramp, mark, up, threshold, "rise")
                      - trip_level(t, cmp, ramp, mark, down, threshold, "fall"))
    return widths


def main(folder):
    data = read_wrdata(os.path.join(folder, WAVE), required=("v(cmp)", "v(ramps)", "v(win)", "v(vddl)"))
    threshold = 0.5 * float(np.median(data["v(vddl)"]))
    widths = sweep_widths(data["time"], data["v(cmp)"], data["v(ramps)"], data["v(win)"], threshold)
    static = static_hysteresis([slope for _, _, slope in SWEEPS], widths)

    # C1 = C2, so a ramp step is a pixel step of the same size
    report("hyst_mv", 1e3 * static)
    report("hyst_slow_mv", 1e3 * widths[0])


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"hyst: {error}", file=sys.stderr)
        sys.exit(1)
