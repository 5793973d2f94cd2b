#!/usr/bin/env python3
"""Write the measurement case files: python3 tests/cases/make_cases.py

Each file is a complete record of its bench but for one defect, which its test names. The records are
sparse (the measurement interpolates), so they stay a few kilobytes.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

CODE = 10e-9

# ramp_inl: 1.0 V range, enable at 150 ns, 100 mV/us with a bow of 3.6 mV over the fitted span
RAMP_START = 150e-9
RAMP_FIRST = RAMP_START + 0.5e-9 + 40 * CODE
RAMP_SLOPE = 1e5
RAMP_BOW = 3.6e-3
RAMP_GARBLED_ROW = 120
RAMP_GARBLED_FIELD = "2.2.6"

# fpn: 1.0 V range, 0.8 V swing, N_reset 25 codes, CDS code 819, INP drifting 20 uV over the row
FPN_LSB = 0.977e-3
FPN_V0 = 1.2
FPN_NRESET = 25.0
FPN_CODE = 819.0
FPN_DROOP = -20e-6


def table(path, columns, garble=None):
    names = list(columns)
    lines = [" " + " ".join(names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value:.7e}" for value in row))
    if garble is not None:
        number, column, text = garble
        fields = lines[number].split()
        fields[column] = text
        lines[number] = " " + " ".join(fields)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def ramp_garbled():
    t = np.union1d(np.arange(0.0, 12.0e-6, 50e-9), [RAMP_START, RAMP_START + 1e-9])
    since = np.clip(t - RAMP_START, 0.0, None)
    x = np.clip(t - RAMP_FIRST, 0.0, None) / (1000 * CODE)
    ramp = 1.0 + RAMP_SLOPE * since + RAMP_BOW * x**2
    enable = np.where(t <= RAMP_START, 0.0, 3.3)
    columns = {"time": t, "v(ramp)": ramp, "v(vrc)": ramp - 1.0, "v(en)": enable,
               "v(vbr)": np.full_like(t, 2.26), "v(vbrc)": np.full_like(t, 1.89)}
    table(HERE / "ramp_garbled" / "ramp_inl.dat", columns, (RAMP_GARBLED_ROW, 4, RAMP_GARBLED_FIELD))


def pwl(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def fpn_no_inn():
    reset_edge = 1.3e-6 + (FPN_NRESET + 40) * CODE
    jump = FPN_V0 + 0.8 + 20 * FPN_LSB
    signal_level = FPN_V0 + (FPN_NRESET + 40 + FPN_CODE) * FPN_LSB
    signal_edge = 4.02e-6 + (signal_level - jump) / FPN_LSB * CODE
    ramp = [(0, FPN_V0 + 60 * FPN_LSB), (1.2e-6, FPN_V0 + 60 * FPN_LSB), (1.22e-6, FPN_V0), (1.3e-6, FPN_V0),
            (2.98e-6, FPN_V0 + 168 * FPN_LSB), (3.0e-6, FPN_V0), (4.0e-6, FPN_V0), (4.02e-6, jump),
            (5.52e-6, jump + 150 * FPN_LSB), (5.54e-6, FPN_V0), (17.0e-6, FPN_V0),
            (17.02e-6, FPN_V0 + 60 * FPN_LSB), (18.2e-6, FPN_V0 + 60 * FPN_LSB)]
    window = [(0, 0), (1.3e-6, 0), (1.301e-6, 1), (3.0e-6, 1), (3.001e-6, 0), (4.0e-6, 0), (4.001e-6, 2),
              (5.54e-6, 2), (5.541e-6, 0), (18.2e-6, 0)]
    cmp = [(0, 0), (reset_edge - 1e-9, 0), (reset_edge + 1e-9, 1.2), (3.0e-6, 1.2), (3.01e-6, 0),
           (signal_edge - 1e-9, 0), (signal_edge + 1e-9, 1.2), (5.6e-6, 1.2), (5.61e-6, 0), (18.2e-6, 0)]
    inp = [(0, 0.8), (1.15e-6, 0.8), (18.0e-6, 0.8 + FPN_DROOP), (18.2e-6, 0.8 + FPN_DROOP)]
    breaks = set()
    for points in (ramp, window, cmp, inp):
        breaks.update(time for time, _ in points)
    t = np.union1d(sorted(breaks), np.arange(0.0, 18.2e-6, 0.5e-6))
    columns = {"time": t, "v(cmp)": pwl(cmp, t), "v(ramps)": pwl(ramp, t), "v(win)": pwl(window, t),
               "v(vddl)": np.full_like(t, 1.2), "v(xcore.inp)": pwl(inp, t)}
    table(HERE / "fpn_no_inn" / "fpn_wave.txt", columns)


if __name__ == "__main__":
    ramp_garbled()
    fpn_no_inn()
