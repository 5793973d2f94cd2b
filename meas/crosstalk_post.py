"""Figures of the crosstalk bench: the middle column's CDS code beside dim and bright neighbours."""

import os
import sys

import numpy as np

from meas import fpn
from meas.fpn_post import lsb_from_ramp
from meas.wave import MeasurementError, read_wrdata, report

SAME = "crosstalk_same.txt"
BRIGHT = "crosstalk_bright.txt"
VECTORS = ("v(cmp0)", "v(cmp1)", "v(cmp2)", "v(ramps)", "v(win)", "v(vddl)")


def middle_code(path):
    """CDS code of the middle column in one run's record."""
    data = read_wrdata(path, required=VECTORS)
    t = data["time"]
    ramp = data["v(ramps)"]
    mark = data["v(win)"]
    threshold = 0.5 * float(np.median(data["v(vddl)"]))
    return fpn.cds_code(t, data["v(cmp1)"], ramp, mark, threshold, lsb_from_ramp(t, ramp, mark))


def main(folder):
    same = middle_code(os.path.join(folder, SAME))
    bright = middle_code(os.path.join(folder, BRIGHT))
    report("code_same_lsb", same)
    report("code_bright_lsb", bright)
    report("shift_lsb", bright - same)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"crosstalk_post: {error}", file=sys.stderr)
        sys.exit(1)
