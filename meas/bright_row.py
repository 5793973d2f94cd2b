"""Figures of the bright-row benches: python3 -m meas.bright_row --range FULL_SCALE SIGNAL_CODES SWING_MV

The record holds three rows: dark, saturated, then a row of the given swing."""

import argparse
import os
import sys
from dataclasses import dataclass

from .code import column_flips, measure_rows, midpoint, row_windows
from .code_post import RANGES, check_range
from .wave import MeasurementError, crossings, read_wrdata, report, value_at

# Least swing in V of a saturated pixel line below its reset level
SATURATED_SWING = 1.08

LINES = ("pix", "agg_pix")


@dataclass
class BrightRow:
    first_reset: float
    bright_reset: float
    after_reset: float
    after_signal: float
    after_predicted: float
    after_code: int
    lsb_mv: float
    swings_mv: dict

    @property
    def reset_shift(self):
        """The row after the bright row against the bright row's own reset flip, in codes."""
        return self.after_reset - self.bright_reset

    @property
    def code_error(self):
        """Fractional CDS code of the row after the bright row less its predicted code."""
        return self.after_signal - self.after_reset - self.after_predicted


def line_swing(data, name, row):
    """How far a pixel line fell from the reset window's start to the signal window's start, in V."""
    if name not in data:
        raise MeasurementError(f"missing vector {name}")
    time = data["time"]
    return value_at(time, data[name], row.reset_start) - value_at(time, data[name], row.signal_start)


def measure(data, signal_codes, full_scale, swing_mv):
    windows, period = row_windows(data, signal_codes)
    if len(windows) != 3:
        raise MeasurementError(f"{len(windows)} rows converted, 3 expected (dark, bright, after)")
    bright = windows[1]

    # the bright row must saturate on both lines
    swings = {}
    for name in LINES:
        swing = line_swing(data, name, bright)
        if swing < SATURATED_SWING:
            raise MeasurementError(f"{name} fell {swing * 1e3:.1f} mV in the bright row, less than the "
                                   f"{SATURATED_SWING * 1e3:.0f} mV of a saturated line")
        swings[name] = swing * 1e3

    # its signal flip never comes, so only its reset flip is taken
    bright_reset, = column_flips(data, [bright], period, signal=False)
    level = midpoint(data["cmp"], "cmp")
    early = crossings(data["time"], data["cmp"], level, "rise", bright.signal_ramp + period, bright.signal_end)
    if len(early):
        raise MeasurementError(f"cmp flips in the bright row's signal ramp at {early[0]:g}, so the row "
                               "did not saturate")

    first, after = measure_rows(data, signal_codes, only=(0, 2))
    check_range([first, after], [0, swing_mv], full_scale)
    return BrightRow(first_reset=first.reset_flip, bright_reset=bright_reset, after_reset=after.reset_flip,
                     after_signal=after.signal_flip, after_predicted=after.predicted, after_code=after.code,
                     lsb_mv=after.lsb_mv, swings_mv=swings)


def figures(result):
    return [("reset_shift_codes", result.reset_shift), ("code_error_lsb", result.code_error),
            ("n_reset_first", result.first_reset), ("n_reset_bright", result.bright_reset),
            ("n_reset_after", result.after_reset), ("frac_after", result.after_signal - result.after_reset),
            ("pred_after", result.after_predicted), ("code_after", result.after_code),
            ("lsb_mv", result.lsb_mv), ("bright_swing_mv", result.swings_mv["pix"]),
            ("agg_swing_mv", result.swings_mv["agg_pix"])]


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.bright_row")
    parser.add_argument("--range", dest="full_scale", type=float, required=True, choices=RANGES,
                        help="full scale in V that the bench set")
    parser.add_argument("signal_codes", type=int)
    parser.add_argument("swing_mv", type=int, metavar="SWING_MV", help="swing of the third row")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_wrdata(os.path.join(folder, "code.txt"))
        result = measure(data, arguments.signal_codes, arguments.full_scale, arguments.swing_mv)
        for name, value in figures(result):
            report(name, value)
    except MeasurementError as error:
        print(f"bright_row: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
