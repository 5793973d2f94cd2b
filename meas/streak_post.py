"""Figures of the streak bench: the column's CDS code as the other columns' flip moves around its own."""

import os
import sys

import numpy as np

from meas import fpn
from meas.fpn_post import lsb_from_ramp
from meas.wave import MeasurementError, first_crossing, read_wrdata, report

# the others' signal flip less the column's, in codes, as the deck sweeps it
OFFSETS = (-100, -30, -20, -10, -5, -2, 0, 2, 5, 10, 30, 100)
VECTORS = ("v(cmp)", "v(agg_cmp)", "v(ramps)", "v(win)", "v(vddl_pad)")

# The aggregate's comparator is the column's, so its flip lands within a code of where the deck
# puts it. A larger miss means the sweep did not run as named.
OFFSET_TOLERANCE = 1.5
CODE_TIME = 10e-9


def record_name(offset):
    return f"streak_{offset}.txt"


def figure_name(offset):
    if offset < 0:
        return f"code_before_{-offset}"
    if offset > 0:
        return f"code_after_{offset}"
    return "code_together"


def measure_point(path, offset):
    """The column's CDS code in one point's record, after checking where the others flipped."""
    data = read_wrdata(path, required=VECTORS)
    t = data["time"]
    ramp = data["v(ramps)"]
    mark = data["v(win)"]
    threshold = 0.5 * float(np.median(data["v(vddl_pad)"]))
    lsb = lsb_from_ramp(t, ramp, mark)

    start, stop = fpn.window_span(t, mark, fpn.SIGNAL_WINDOW)
    column = first_crossing(t, data["v(cmp)"], threshold, "rise", start, stop, what="cmp in window 2")
    others = first_crossing(t, data["v(agg_cmp)"], threshold, "rise", start, stop, what="agg_cmp in window 2")
    seen = (others - column) / CODE_TIME
    if abs(seen - offset) > OFFSET_TOLERANCE:
        raise MeasurementError(f"{path}: the others flipped {seen:.2f} codes from the column, "
                               f"where the point is {offset}")
    return fpn.cds_code(t, data["v(cmp)"], ramp, mark, threshold, lsb)


def spread(codes):
    """Largest code less the smallest."""
    codes = list(codes)
    if len(codes) < 2:
        raise MeasurementError("a spread needs at least two points")
    return max(codes) - min(codes)


def main(folder):
    codes = {offset: measure_point(os.path.join(folder, record_name(offset)), offset) for offset in OFFSETS}
    for offset, code in codes.items():
        report(figure_name(offset), code)
    report("spread_lsb", spread(codes.values()))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"streak_post: {error}", file=sys.stderr)
        sys.exit(1)
