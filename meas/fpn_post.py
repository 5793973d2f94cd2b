"""Figures of the fpn and fpn_half benches from fpn_wave.txt in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

from meas import fpn
from meas.wave import MeasurementError, read_wrdata, report, value_at

WAVE = "fpn_wave.txt"
CODE_TIME = 10e-9

# released at 1.005 us; the pixel and the ramp are back at reset and park from 17.1 us
DROOP_START = 1.15e-6
DROOP_STOP = 18.0e-6


def lsb_from_ramp(t, ramp, mark):
    """The ramp source's rise over one code time, inside the reset window."""
    start, stop = fpn.window_span(t, mark, fpn.RESET_WINDOW)
    begin = start + 0.1e-6
    end = stop - 0.1e-6
    if end <= begin:
        raise MeasurementError("reset window too short to read the slope")
    return (value_at(t, ramp, end) - value_at(t, ramp, begin)) * CODE_TIME / (end - begin)


def main(folder):
    data = read_wrdata(os.path.join(folder, WAVE),
                       required=("v(cmp)", "v(ramps)", "v(win)", "v(vddl)", "v(xcore.inp)", "v(xcore.inn)"))
    t = data["time"]
    cmp = data["v(cmp)"]
    ramp = data["v(ramps)"]
    mark = data["v(win)"]
    threshold = 0.5 * float(np.median(data["v(vddl)"]))
    lsb = lsb_from_ramp(t, ramp, mark)

    report("code_lsb", fpn.cds_code(t, cmp, ramp, mark, threshold, lsb))
    report("nreset_codes", fpn.reset_codes(t, cmp, ramp, mark, threshold, lsb))
    report("droop_mv", fpn.droop_mv(t, data["v(xcore.inp)"], data["v(xcore.inn)"], DROOP_START, DROOP_STOP))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"fpn_post: {error}", file=sys.stderr)
        sys.exit(1)
