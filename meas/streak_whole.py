"""Figures of the whole-circuit streak run: one 80 mV pixel converted beside the others and after them."""

import os
import sys

from .code import column_flips, row_windows, measure_rows
from .wave import MeasurementError, crossings, read_wrdata, report

SIGNAL_CODES = 256

# The first row settles the circuit from its operating point and is not judged.
ROWS = 3

# Where the others' signal flip must lie against the column's, in codes, for the two judged rows. The
# others sit nearer the buffer than the column, so "together" lands from about 2.6 codes after the
# column (slow_cold) to 1 code ahead of it (fast_hot).
TOGETHER = (-10.0, 10.0)
EARLY_BEYOND = -100.0


def others_offsets(data, windows, flips, period):
    """The aggregate's first signal flip less the column's in each row, in codes."""
    if "agg_cmp" not in data:
        raise MeasurementError("missing vector agg_cmp")
    time, others = data["time"], data["agg_cmp"]
    level = 0.5 * (float(others.min()) + float(others.max()))
    offsets = []
    for row, (_, signal_flip) in zip(windows, flips):
        edges = crossings(time, others, level, "rise", row.signal_ramp + period, row.signal_end)
        if len(edges) == 0:
            raise MeasurementError(f"the others do not flip in the signal window ending at {row.signal_end:g}")
        offsets.append((edges[0] - row.signal_start) / period - signal_flip)
    return offsets


def figures(data):
    rows = measure_rows(data, SIGNAL_CODES)
    if len(rows) != ROWS:
        raise MeasurementError(f"{len(rows)} rows converted, {ROWS} expected")
    windows, period = row_windows(data, SIGNAL_CODES)
    offsets = others_offsets(data, windows, column_flips(data, windows, period), period)

    together, early = rows[1], rows[2]
    if not TOGETHER[0] <= offsets[1] <= TOGETHER[1]:
        raise MeasurementError(f"second row: the others flip {offsets[1]:.1f} codes from the column, not together")
    if offsets[2] > EARLY_BEYOND:
        raise MeasurementError(f"third row: the others flip {offsets[2]:.1f} codes from the column, not early")

    frac_together = together.signal_flip - together.reset_flip
    frac_early = early.signal_flip - early.reset_flip
    return [("others_together_codes", offsets[1]), ("others_early_codes", offsets[2]),
            ("frac_together", frac_together), ("frac_early", frac_early),
            ("pred_together", together.predicted), ("pred_early", early.predicted),
            ("streak_lsb", frac_early - frac_together)]


def main(folder):
    data = read_wrdata(os.path.join(folder, "code.txt"))
    for name, value in figures(data):
        report(name, value)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"streak_whole: {error}", file=sys.stderr)
        sys.exit(1)
