"""Figures of the ramp benches (ramp_inl, ramp_ratio) from the waveform their deck wrote."""

import os
import sys

from meas import ramp
from meas.wave import MeasurementError, read_wrdata, report, value_at

RATIO_CODES = 100
BIAS_DRIFT = 1e-3
FILES = {"ramp_inl.dat": "inl", "ramp_ratio.dat": "ratio"}


def enable_high(data):
    high = float(data["v(en)"].max())
    if high < 1.0:
        raise MeasurementError(f"ramp enable peaks at {high:.3g} V, never high")
    return high


def inl_figures(data):
    start = ramp.ramp_starts(data["time"], data["v(en)"], enable_high(data), count=1)[0]
    first = start + ramp.LEAD_CODES * ramp.CODE_PERIOD
    figures = ramp.linearity(data["time"], data["v(ramp)"], first, span=1.0)
    stop = first + (figures["codes"] - 1) * ramp.CODE_PERIOD
    ramp.check_settled(data["time"], data["v(vbr)"], first, stop, BIAS_DRIFT, "vbr")
    return {name: figures[name] for name in ("inl_mv", "span_mv", "slope_mv_us", "start_error_mv")}


def ratio_figures(data):
    high = enable_high(data)
    slopes = {}
    for start in ramp.ramp_starts(data["time"], data["v(en)"], high, count=2):
        full = value_at(data["time"], data["v(rng)"], start) > 0.5 * high
        first = start + ramp.LEAD_CODES * ramp.CODE_PERIOD
        slopes[full] = ramp.slope(data["time"], data["v(ramp)"], first, RATIO_CODES)
        stop = first + (RATIO_CODES - 1) * ramp.CODE_PERIOD
        ramp.check_settled(data["time"], data["v(vbr)"], first, stop, BIAS_DRIFT, "vbr")
    if set(slopes) != {True, False}:
        raise MeasurementError("the two ramps are not one in each range")
    return {
        "ratio": ramp.range_ratio(slopes[True], slopes[False]),
        "slope_full_mv_us": slopes[True] * 1e-3,
        "slope_half_mv_us": slopes[False] * 1e-3,
    }


def find_file(folder):
    present = [name for name in FILES if os.path.exists(os.path.join(folder, name))]
    if len(present) != 1:
        raise MeasurementError(f"{folder}: expected one of {sorted(FILES)}, found {present}")
    return os.path.join(folder, present[0])


def measure(path):
    kind = FILES.get(os.path.basename(path))
    if kind is None:
        raise MeasurementError(f"{path}: not a ramp bench file")
    if kind == "inl":
        return inl_figures(read_wrdata(path, required=("v(ramp)", "v(en)", "v(vbr)")))
    return ratio_figures(read_wrdata(path, required=("v(ramp)", "v(en)", "v(rng)", "v(vbr)")))


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no file given and SIGNOFF_DIR not set")
        path = find_file(folder)
    for name, value in measure(path).items():
        report(name, value, sys.stdout)


if __name__ == "__main__":
    main(sys.argv)
