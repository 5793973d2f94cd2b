"""Figures of the whole-circuit benches: python3 -m meas.code_post --range FULL_SCALE [--near] SIGNAL_CODES SWING_MV ...

A swing of 0 is a dark row, whose figures carry the label _dark."""

import argparse
import os
import sys

from .code import measure_rows, measure_shading, rail_bounce, row_windows, worst
from .wave import MeasurementError, read_wrdata, report

CODES = 1024
RANGES = (0.5, 1.0)

# MIM capacitor at bcs and wcs
CAP_CORNERS = (0.9, 1.1)

# Beyond the cap corner, mismatch of the unit sources and of the bias mirror spreads the slope by
# about 2% sigma (ramp_ratio over 30 seeds), so we allow 10% more. The other range is still a factor
# of 2 away.
SLOPE_TOLERANCE = 0.10


def lsb_band(full_scale):
    """Least and greatest LSB in mV that a run of the given range can show."""
    nominal = full_scale / CODES * 1e3
    return (nominal / max(CAP_CORNERS) / (1 + SLOPE_TOLERANCE),
            nominal / min(CAP_CORNERS) * (1 + SLOPE_TOLERANCE))


def check_range(rows, swings, full_scale):
    low, high = lsb_band(full_scale)
    for swing, row in zip(swings, rows):
        if not low <= row.lsb_mv <= high:
            raise MeasurementError(f"row {swing} mV: LSB {row.lsb_mv:.4f} mV lies outside {low:.4f} to "
                                   f"{high:.4f} mV, so the bench did not run the {full_scale:g} V range")


def label(swing):
    return f"{swing}" if swing else "_dark"


def figures(data, signal_codes, swings, full_scale, near=False):
    rows = measure_rows(data, signal_codes)
    if len(rows) != len(swings):
        raise MeasurementError(f"{len(rows)} rows converted, {len(swings)} swings expected")
    check_range(rows, swings, full_scale)
    out = []
    for swing, row in zip(swings, rows):
        name = label(swing)
        out += [(f"err{name}_lsb", row.error), (f"code{name}", row.code), (f"pred{name}", row.predicted),
                (f"n_reset{name}", row.reset_flip), (f"left{name}", row.codes_left),
                (f"lsb{name}_mv", row.lsb_mv), (f"kick{name}_mv", row.kick_mv),
                (f"frac{name}", row.signal_flip - row.reset_flip)]
    if near:
        shading = measure_shading(data, signal_codes)
        for swing, row in zip(swings, shading):
            name = label(swing)
            out += [(f"near_frac{name}", row.near), (f"near_code{name}", row.near_counted),
                    (f"shading{name}_lsb", row.difference)]
        out.append(("shading_lsb", worst([row.difference for row in shading])))
    out.append(("bounce_mv", 1e3 * rail_bounce(data, row_windows(data, signal_codes)[0])))
    out.append(("rst_margin_codes", min(row.reset_margin for row in rows)))
    out.append(("kick_lsb", max(row.kick_mv / row.lsb_mv for row in rows)))
    return out


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.code_post")
    parser.add_argument("--range", dest="full_scale", type=float, required=True, choices=RANGES,
                        help="full scale in V that the bench set")
    parser.add_argument("--near", action="store_true",
                        help="the record holds the near column's cmp_near: print the shading across the row")
    parser.add_argument("signal_codes", type=int)
    parser.add_argument("swings", type=int, nargs="+", metavar="SWING_MV")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_wrdata(os.path.join(folder, "code.txt"))
        for name, value in figures(data, arguments.signal_codes, arguments.swings, arguments.full_scale,
                                   arguments.near):
            report(name, value)
    except MeasurementError as error:
        print(f"code_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
