"""Command bench model_ramp: the ramp path's block runs to the model's ramp, and the INL of that ramp in Icarus."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model_params, ramp
from .model_bench import ROOT, build_model, deck, ngspice
from .wave import MeasurementError, read_wrdata, report

RAMP_SOURCES = ["model/hosramp_params.sv", "model/hosramp_ramp.sv", "model/hosramp_ramp_tb.sv"]
CODES = (model_params.INL_POINTS - 1) * model_params.INL_STEP + 1
RAMP_LINE = re.compile(r"^code (\d+) v_ramp (\S+)$")


def model_ramp_codes(text, count):
    """The ramp at every counted code as the model's ramp testbench printed it."""
    values = []
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = RAMP_LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"model ramp: unparsed line {line!r}")
        if int(match.group(1)) != len(values):
            raise MeasurementError(f"model ramp: code {match.group(1)} out of order")
        try:
            values.append(float(match.group(2)))
        except ValueError as error:
            raise MeasurementError(f"model ramp: unparsed line {line!r}") from error
    if len(values) != count:
        raise MeasurementError(f"model ramp: {len(values)} codes printed, {count} expected")
    return np.array(values)


def code_linearity(values, span=1.0):
    """INL in mV of a ramp sampled at every code, fitted from code 0 over span volts."""
    count = ramp.codes_to_span(values, span)
    codes = np.arange(count)
    slope, _, residual = ramp.fit_line(codes, values[:count])
    if slope <= 0:
        raise MeasurementError("the model's ramp does not rise")
    return float(np.max(np.abs(residual))) * 1e3, float(values[count - 1] - values[0]) * 1e3, count


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_ramp: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(ngspice, folder / f"ramp_{name}",
                                      deck(ROOT / "benches/model_ramp.sp", header, netlist, {"range_high": high}),
                                      "model_ramp.dat")
                    for name, high in (("full", 1), ("half", 0))}
            blocks = {name: model_params.ramp_params(read_wrdata(run.result(), ("v(ramp)", "v(en)")))
                      for name, run in runs.items()}

        params = folder / "model_ramp.params"
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        model_params.write_params(params, model_params.ramp_model_values(blocks["full"], blocks["half"]),
                                  f"column model ramp parameters from block runs at {corner}")

        image = build_model(folder, "hosramp_ramp_tb", RAMP_SOURCES)
        done = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", f"+codes={CODES}", "+full=1"],
                              capture_output=True, text=True)
        (folder / "model_ramp.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
            raise MeasurementError(f"model ramp run failed, see {folder / 'model_ramp.log'}")
        inl, span, count = code_linearity(model_ramp_codes(done.stdout, CODES))

        report("inl_mv", inl)
        report("span_mv", span)
        report("codes", count)
        report("slope_mv_us", blocks["full"]["slope"] * 1e-3)
        for name, block in blocks.items():
            report(f"reset_offset_{name}_lsb", model_params.offset_codes(block))
            report(f"park_drift_{name}_lsb", model_params.park_codes(block))
        report("reset_offset_lsb", model_params.worst(model_params.offset_codes(block) for block in blocks.values()))
        report("park_drift_lsb", model_params.worst(model_params.park_codes(block) for block in blocks.values()))
    except MeasurementError as error:
        print(f"model_ramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
