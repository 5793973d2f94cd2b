"""Figures of the whole-circuit benches: python3 -m meas.code_post SIGNAL_CODES SWING_MV [SWING_MV ...]."""

import os
import sys

from .code import measure_rows
from .wave import MeasurementError, read_wrdata, report


def figures(data, signal_codes, swings):
    rows = measure_rows(data, signal_codes)
    if len(rows) != len(swings):
        raise MeasurementError(f"{len(rows)} rows converted, {len(swings)} swings expected")
    out = []
    for swing, row in zip(swings, rows):
        out += [(f"err{swing}_lsb", row.error), (f"code{swing}", row.code), (f"pred{swing}", row.predicted),
                (f"n_reset{swing}", row.reset_flip), (f"left{swing}", row.codes_left),
                (f"kick{swing}_mv", row.kick_mv)]
    out.append(("rst_margin_codes", min(row.reset_margin for row in rows)))
    out.append(("kick_lsb", max(row.kick_mv / row.lsb_mv for row in rows)))
    return out


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m meas.code_post SIGNAL_CODES SWING_MV [SWING_MV ...]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_wrdata(os.path.join(folder, "code.txt"))
        for name, value in figures(data, int(argv[0]), [int(swing) for swing in argv[1:]]):
            report(name, value)
    except MeasurementError as error:
        print(f"code_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
