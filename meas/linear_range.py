"""Top of the linear input range: python3 -m meas.linear_range SIGNAL_CODES, on code.txt in $SIGNOFF_DIR."""

import os
import sys
from dataclasses import dataclass

from .code import CODE_BITS, midpoint, ramp_lsb, read_code, row_windows, sync_latency
from .wave import MeasurementError, crossings, first_crossing, read_wrdata, report, value_at

CODE_MAX = 1023

# The counter holds each window's count up to and including the code in which it sees the flip,
# so a count is the flip's code plus the synchroniser's latency plus one.
LATENCY_CODES = sync_latency() + 1

VECTORS = ("ramp", "pix", "az", "ramp_en", "clk", "cmp", "valid") + tuple(f"code{bit}" for bit in range(CODE_BITS))


@dataclass
class Row:
    code: int
    predicted: float
    reset_flip: float
    lsb_mv: float
    swing_mv: float

    @property
    def n_reset(self):
        """The reset count, as the counter holds it."""
        return self.reset_flip + LATENCY_CODES

    def top_mv(self, signal_codes):
        """Largest swing that converts in this row's conditions."""
        return (signal_codes - self.n_reset) * self.lsb_mv


def measure_rows(data, signal_codes):
    """Every converted row, in order. A row whose signal crossing falls past the window is
    predicted from the ramp's slope in that window."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise MeasurementError(f"missing vectors {missing}")
    time = data["time"]
    windows, period = row_windows(data, signal_codes)
    valid_level = midpoint(data["valid"], "valid")
    cmp_level = midpoint(data["cmp"], "cmp")
    total = data["ramp"] + data["pix"]

    rows = []
    for row in windows:
        # ramp slope over the signal window, which sets the LSB at the pixel since C1 = C2
        lsb = ramp_lsb(time, data["ramp"], row.signal_start + 10 * period, row.signal_end - 10 * period, period)
        if lsb <= 0:
            raise MeasurementError(f"the ramp does not rise in the signal window at {row.signal_start:g}")

        # constant crossing point: ramp plus pixel back at its sum at the end of auto-zero
        level = value_at(time, total, row.az_fall)
        reset_ideal = first_crossing(time, total, level, "rise", row.reset_ramp, row.reset_end,
                                     "ramp plus pixel (reset)")
        found = crossings(time, total, level, "rise", row.signal_ramp, row.signal_end)
        if len(found):
            signal_ideal = float(found[0])
        else:
            signal_ideal = row.signal_end + (level - value_at(time, total, row.signal_end)) * period / lsb
        predicted = (signal_ideal - row.signal_start) / period - (reset_ideal - row.reset_start) / period

        reset_flip = (first_crossing(time, data["cmp"], cmp_level, "rise", row.reset_ramp + period, row.reset_end,
                                     "cmp (reset)") - row.reset_start) / period
        # both levels taken while a ramp runs, so the ramp's pull on the line through C2 and C1 cancels
        swing = value_at(time, data["pix"], row.reset_start) - value_at(time, data["pix"], row.signal_start)
        rows.append(Row(code=read_code(data, row.result + period / 2, valid_level), predicted=predicted,
                        reset_flip=reset_flip, lsb_mv=lsb * 1e3, swing_mv=swing * 1e3))
    return rows


def figures(rows, signal_codes):
    """The run's rows after its first: one just beyond the top of the range, then one just inside it.
    The first row starts from the operating point, so its reset count is not that of a running sensor."""
    if len(rows) != 3:
        raise MeasurementError(f"{len(rows)} rows converted, 3 expected (first, beyond, inside)")
    first, beyond, inside = rows
    top = inside.top_mv(signal_codes)
    bracketed = (inside.swing_mv < top < beyond.swing_mv and abs(inside.code - inside.predicted) <= 2
                 and inside.code < CODE_MAX and beyond.code == CODE_MAX)
    return [("n_reset", inside.n_reset), ("n_reset_beyond", beyond.n_reset), ("n_reset_first", first.n_reset),
            ("lsb_mv", inside.lsb_mv), ("top_mv", top),
            ("inside_swing_mv", inside.swing_mv), ("inside_code", inside.code),
            ("inside_predicted", inside.predicted), ("inside_error_lsb", inside.code - inside.predicted),
            ("beyond_swing_mv", beyond.swing_mv), ("beyond_code", beyond.code),
            ("beyond_predicted", beyond.predicted), ("bracketed", float(bracketed))]


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m meas.linear_range SIGNAL_CODES", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        signal_codes = int(argv[0])
        rows = measure_rows(read_wrdata(os.path.join(folder, "code.txt")), signal_codes)
        for name, value in figures(rows, signal_codes):
            report(name, value)
    except (MeasurementError, ValueError) as error:
        print(f"linear_range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
