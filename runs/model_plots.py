#!/usr/bin/env python3
"""Small figures of the column model's sweeps (make plots), from the records that make model-sweeps wrote."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import model_params  # noqa: E402

RUNS = ROOT / "runs"
DOC = ROOT / "doc"
SOURCE = "column model, parameters from block runs at tt (make model-sweeps)"
RANGES = ("0.5 V", "1.0 V")


def table(name):
    with open(RUNS / name) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"{name} holds no rows")
    return rows


def save(figure, name):
    figure.text(0.01, 0.01, SOURCE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=80)
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        raise SystemExit(f"{path} is {size} bytes, over 100 kB")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


def ramp_inl():
    values = model_params.read_params(RUNS / "model_tt.params")
    figure, axis = plt.subplots(figsize=(6, 3))
    for name, label in (("full", "1.0 V range"), ("half", "0.5 V range")):
        codes, deviation = model_params.inl_table(values, name)
        slope = values[f"ramp_slope_{name}"] * model_params.CODE_PERIOD
        span = codes * slope < 1.0 if name == "full" else codes * slope < 0.5
        fit = np.polyfit(codes[span], deviation[span], 1)
        axis.plot(codes[span], 1e3 * (deviation[span] - np.polyval(fit, codes[span])), marker=".", label=label)
    axis.set_xlabel("code from the first counted code")
    axis.set_ylabel("ramp INL (mV)")
    axis.set_title("Ramp INL table, best-fit line over each range's span")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "model_ramp_inl.png")


def linearity():
    rows = table("model_linearity.csv")
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.5), sharex="col")
    for column, name in enumerate(RANGES):
        picked = [row for row in rows if row["range"] == name]
        codes = np.array([int(row["code"]) for row in picked])
        inl = np.array([float(row["inl_lsb"]) for row in picked])
        dnl = np.array([float(row["dnl_lsb"]) for row in picked if row["dnl_lsb"]])
        axes[0, column].plot(codes[:len(dnl)], dnl, linewidth=0.6)
        axes[1, column].plot(codes, inl, linewidth=0.8)
        axes[0, column].set_title(f"{name} range")
        axes[1, column].set_xlabel("code")
    axes[0, 0].set_ylabel("DNL (LSB)")
    axes[1, 0].set_ylabel("INL (LSB)")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    save(figure, "model_linearity.png")


def fpn():
    rows = table("model_fpn.csv")
    codes = np.array([float(row["code"]) for row in rows])
    figure, axis = plt.subplots(figsize=(6, 2.8))
    axis.plot(np.arange(len(codes)), codes - codes.mean(), marker=".", linestyle="none", markersize=3)
    axis.set_xlabel("column")
    axis.set_ylabel("code less the mean (LSB)")
    axis.set_title(f"FPN map, 1.0 V range, 0.8 V swing, sigma {np.std(codes, ddof=1):.3f} LSB")
    axis.grid(alpha=0.3)
    save(figure, "model_fpn.png")


def transfer():
    rows = table("model_transfer.csv")
    centres = (64, 512, 960)
    figure, axes = plt.subplots(2, len(centres), figsize=(7, 4))
    for line, name in zip(axes, RANGES):
        picked = [row for row in rows if row["range"] == name]
        swing = np.array([float(row["swing_mv"]) for row in picked])
        code = np.array([int(row["code"]) for row in picked])
        for axis, centre in zip(line, centres):
            near = np.abs(code - centre) <= 3
            axis.step(swing[near], code[near], where="mid", linewidth=0.8)
            axis.set_title(f"{name} range, code {centre}", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
        line[0].set_ylabel("code")
    for axis in axes[1]:
        axis.set_xlabel("pixel swing (mV)", fontsize=8)
    save(figure, "model_transfer.png")


def main():
    ramp_inl()
    linearity()
    fpn()
    transfer()
    return 0


if __name__ == "__main__":
    sys.exit(main())
