"""Top of the linear input range: python3 -m meas.linear_range SIGNAL_CODES, on code.txt in $SIGNOFF_DIR."""

import os
import sys
from dataclasses import dataclass

import numpy as np

from .wave import MeasurementError, crossings, first_crossing, read_wrdata, report, value_at

LEAD_CODES = 40
RESET_CODES = 128
CODE_BITS = 11
CODE_MAX = 1023

# The synchroniser and the counter add 3 codes to each count, so a row converts only while its
# signal flip comes 3 codes before the window closes.
LATENCY_CODES = 3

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


def midpoint(signal, name):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 0.1:
        raise MeasurementError(f"{name} never switches ({low:.3g} to {high:.3g} V)")
    return 0.5 * (low + high)


def read_code(data, when, threshold):
    value = 0
    for bit in range(CODE_BITS):
        if value_at(data["time"], data[f"code{bit}"], when) > threshold:
            value |= 1 << bit
    if value >> (CODE_BITS - 1):
        value -= 1 << CODE_BITS
    return value


def measure_rows(data, signal_codes):
    """Every converted row, in order. A row whose signal crossing falls past the window is
    predicted from the ramp's slope in that window."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise MeasurementError(f"missing vectors {missing}")
    time = data["time"]
    edges = crossings(time, data["clk"], midpoint(data["clk"], "clk"), "rise")
    if len(edges) < 3:
        raise MeasurementError("fewer than three clock edges")
    period = float(np.median(np.diff(edges)))

    az_falls = crossings(time, data["az"], midpoint(data["az"], "az"), "fall")
    en_rises = crossings(time, data["ramp_en"], midpoint(data["ramp_en"], "ramp_en"), "rise")
    valid_level = midpoint(data["valid"], "valid")
    valid_rises = crossings(time, data["valid"], valid_level, "rise")
    cmp_level = midpoint(data["cmp"], "cmp")
    total = data["ramp"] + data["pix"]

    rows = []
    for az_fall in az_falls:
        later = en_rises[en_rises > az_fall]
        if len(later) < 2:
            break
        starts = []
        for rise in later[:2]:
            before = edges[edges <= rise]
            if len(before) == 0:
                raise MeasurementError(f"no clock edge before {rise:g}")
            starts.append(float(before[-1]) + LEAD_CODES * period)
        reset_start, signal_start = starts
        reset_end = reset_start + RESET_CODES * period
        signal_end = signal_start + signal_codes * period
        results = valid_rises[(valid_rises > signal_end) & (valid_rises < signal_end + 20 * period)]
        if len(results) == 0:
            raise MeasurementError(f"no valid after the signal window ending at {signal_end:g}")

        # ramp slope over the signal window, which sets the LSB at the pixel since C1 = C2
        inside = (time >= signal_start + 10 * period) & (time <= signal_end - 10 * period)
        if inside.sum() < 10:
            raise MeasurementError(f"too few points in the signal window at {signal_start:g}")
        slope = float(np.polyfit(time[inside], data["ramp"][inside], 1)[0])
        if slope <= 0:
            raise MeasurementError(f"the ramp does not rise in the signal window at {signal_start:g}")

        # constant crossing point: ramp plus pixel back at its sum at the end of auto-zero
        level = value_at(time, total, az_fall)
        reset_ideal = first_crossing(time, total, level, "rise", later[0], reset_end, "ramp plus pixel (reset)")
        found = crossings(time, total, level, "rise", later[1], signal_end)
        if len(found):
            signal_ideal = float(found[0])
        else:
            signal_ideal = signal_end + (level - value_at(time, total, signal_end)) / slope
        predicted = (signal_ideal - signal_start) / period - (reset_ideal - reset_start) / period

        reset_flip = (first_crossing(time, data["cmp"], cmp_level, "rise", later[0] + period, reset_end,
                                     "cmp (reset)") - reset_start) / period
        # both levels taken while a ramp runs, so the ramp's pull on the line through C2 and C1 cancels
        swing = value_at(time, data["pix"], reset_start) - value_at(time, data["pix"], signal_start)
        rows.append(Row(code=read_code(data, float(results[0]) + period / 2, valid_level), predicted=predicted,
                        reset_flip=reset_flip, lsb_mv=slope * period * 1e3, swing_mv=swing * 1e3))
    if not rows:
        raise MeasurementError("no converted row found")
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
