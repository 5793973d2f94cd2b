#!/usr/bin/env python3
"""Benches at the crossings outside CI: python3 runs/crossings.py [--jobs 3] [--only ID ...] [--table]

Every run is a `signoff sim` of one bench at one corner of runs/crossings.toml or runs/trends.toml.
The runs' figures and verdicts, as signoff prints them, go to runs/crossings.csv, and
doc/crossings_results.rst is written from that file.
"""

import argparse
import concurrent.futures
import csv
import fnmatch
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "runs" / "crossings.csv"
TABLE = ROOT / "doc" / "crossings_results.rst"
# the whole-circuit netlist and the rails file it includes, where rail_scale is defined
WHOLE_CIRCUIT = (ROOT / "benches" / "whole_circuit.spice", ROOT / "benches" / "rails.spice")

CROSSINGS = "runs/crossings.toml"
TRENDS = "runs/trends.toml"

# each block's shortest benches: ramp path, then column core
BLOCK_CROSSINGS = ("slow_cold_high", "fast_hot_low", "slow_cold_bcs", "fast_hot_wcs")
BLOCK_BENCHES = ("ramp_ratio", "ramp_inl", "stab_az", "hyst", "power")

# Whole circuit: the crossings hardest on the 80 mV row's signal window (hot, for the largest
# N_reset, with wcs capacitors, for the smallest LSB) and on the reset window (cold with bcs
# capacitors, for the smallest N_reset), and typical with four times the rails' resistance.
CODE_CROSSINGS = ("fast_hot_wcs", "slow_cold_bcs", "tt_rails_x4")

# one factor at a time for the trends of N_reset (fpn_half) and the LSB (ramp_ratio)
TREND_POINTS = (("tt", ()), ("ss_typical", ()), ("ff_typical", ()), ("tt_wcs", ()), ("tt_bcs", ()),
                ("tt", (("temp", "-40"),)), ("tt", (("temp", "105"),)), ("tt_low_supplies", ()),
                ("tt_high_supplies", ()))
TREND_BENCHES = ("ramp_ratio", "fpn_half")

# figures shown in the document's table
SHOWN = {
    "ramp_inl": ("inl_mv", "span_mv", "slope_mv_us"),
    "ramp_ratio": ("ratio", "slope_half_mv_us"),
    "stab_az": ("pm_deg", "ugf_mhz"),
    "hyst": ("hyst_mv",),
    "power": ("p_uw",),
    "fpn_half": ("nreset_codes",),
    "code": ("err40_lsb", "err80_lsb", "n_reset40", "n_reset80", "left80", "lsb80_mv", "rst_margin_codes"),
}

FIELDS = ("id", "kind", "bench", "config", "corner", "at", "status", "figures", "rows", "command", "commit",
          "seconds")
FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<where>[^:]+): (?P<figures>.+)$")
ROW_LINE = re.compile(r"^row (?P<name>\S+), (?P<verdict>[^:]+): (?P<value>.+)$")


@dataclass(frozen=True)
class Run:
    kind: str
    bench: str
    config: str
    corner: str
    at: tuple = ()
    samples: str = ""

    @property
    def id(self):
        return ".".join([self.bench, self.corner] + [f"{name}{value}" for name, value in self.at])

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner]
        for name, value in self.at:
            words += ["--at", f"{name}={value}"]
        if self.samples:
            words += ["--samples", self.samples]
        return words + ["-j", "1", "--out", str((OUT / self.id).relative_to(ROOT))]

    def parameter(self):
        """A corner parameter that the decks must read, or None."""
        return "rail_scale" if self.corner == "tt_rails_x4" else None


def planned():
    runs = [Run("code", "code", CROSSINGS, corner) for corner in CODE_CROSSINGS]
    runs += [Run("block", bench, CROSSINGS, corner) for corner in BLOCK_CROSSINGS for bench in BLOCK_BENCHES]
    runs += [Run("trend", bench, TRENDS, corner, at, samples="0")
             for corner, at in TREND_POINTS for bench in TREND_BENCHES]
    return runs


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


def parse_log(text, bench):
    """Figures and row verdicts of one run, as signoff printed them."""
    figures, rows = [], []
    for line in text.splitlines():
        row = ROW_LINE.match(line)
        if row:
            rows.append(f"{row['name']} {row['verdict']}: {row['value']}")
            continue
        figure = FIGURE_LINE.match(line)
        if figure and figure["bench"] == bench and "=" in figure["figures"]:
            figures.append(figure["figures"])
    return "; ".join(figures), " | ".join(rows)


def status(returncode, figures, rows):
    """The run's state in signoff's own words: met, missed, not measured, ran (no row) or error."""
    verdicts = [row.split(" ", 1)[1].split(":", 1)[0] for row in rows.split(" | ")] if rows else []
    if not figures:
        return "error"
    if any(verdict.startswith("missed") for verdict in verdicts):
        return "missed"
    unmet = [verdict for verdict in verdicts if not verdict.startswith("met")]
    if unmet:
        return unmet[0]
    if returncode != 0:
        return "error"
    return "met" if verdicts else "ran"


def execute(run, revision):
    record = {"id": run.id, "kind": run.kind, "bench": run.bench, "config": run.config, "corner": run.corner,
              "at": " ".join(f"{name}={value}" for name, value in run.at),
              "command": " ".join(run.command()), "commit": revision, "figures": "", "rows": "", "seconds": ""}
    parameter = run.parameter()
    if parameter and not any(parameter in path.read_text() for path in WHOLE_CIRCUIT):
        record["status"] = "not run"
        record["rows"] = f"{parameter} is not a parameter of the whole-circuit netlist in this tree"
        return record

    log = OUT / f"{run.id}.log"
    started = time.monotonic()
    done = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    record["seconds"] = f"{time.monotonic() - started:.0f}"
    log.write_text(done.stdout + done.stderr)
    record["figures"], record["rows"] = parse_log(done.stdout, run.bench)
    record["status"] = status(done.returncode, record["figures"], record["rows"])
    if record["status"] == "error":
        tail = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()][-3:]
        record["rows"] = " | ".join([record["rows"]] + tail if record["rows"] else tail)
    return record


def read_record():
    if not RECORD.exists():
        return {}
    with open(RECORD, newline="") as handle:
        return {row["id"]: row for row in csv.DictReader(handle)}


def write_record(records):
    order = [run.id for run in planned()]
    rows = sorted(records.values(), key=lambda row: order.index(row["id"]) if row["id"] in order else len(order))
    with open(RECORD, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def shown(bench, figures):
    values = dict(re.findall(r"(\w+)=([^,;]+(?:\([^)]*\))?)", figures))
    return ", ".join(f"{name} {values[name]}" for name in SHOWN.get(bench, ()) if name in values)


def rst_table(title, rows, columns):
    lines = [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(heading for heading, _ in columns))
    for row in rows:
        cells = [(cell(row) or " ").replace("|", "/") for _, cell in columns]
        lines.append("   * - " + "\n     - ".join(cells))
    return lines + [""]


def write_table(records):
    rows = list(records.values())
    run_column = ("command", lambda row: f"``{row['command'].split(' -j 1 --out ')[0]}``")
    columns = [run_column, ("commit", lambda row: row["commit"]), ("status", lambda row: row["status"]),
               ("figures", lambda row: shown(row["bench"], row["figures"]) or row["rows"]),
               ("seconds", lambda row: row["seconds"])]
    lines = [".. Generated by runs/crossings.py from runs/crossings.csv; do not edit.", ""]
    for kind, title in (("block", "Blocks at the crossings"), ("code", "Whole circuit at the crossings"),
                        ("trend", "Trends, one factor at a time from typical")):
        chosen = [row for row in rows if row["kind"] == kind]
        if chosen:
            lines += rst_table(title, chosen, columns)
    TABLE.write_text("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 runs/crossings.py")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, each on one core")
    parser.add_argument("--only", nargs="+", metavar="ID", help="run ids or patterns, such as 'code.*'")
    parser.add_argument("--table", action="store_true", help="only write the table from runs/crossings.csv")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 3:
        parser.error("--jobs must be 1 to 3")

    records = read_record()
    if not arguments.table:
        runs = planned()
        if arguments.only:
            runs = [run for run in runs if any(fnmatch.fnmatch(run.id, pattern) for pattern in arguments.only)]
            if not runs:
                parser.error("no run matches --only")
        else:
            records = {}
        OUT.mkdir(parents=True, exist_ok=True)
        revision = commit()
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            for record in pool.map(lambda run: execute(run, revision), runs):
                records[record["id"]] = record
                print(f"{record['id']:36s} {record['status']:8s} {shown(record['bench'], record['figures'])}",
                      flush=True)
        write_record(records)
    write_table(records)
    failed = [row["id"] for row in records.values() if row["status"] not in ("met", "ran", "not run")]
    print(f"crossings: {len(records)} runs, {len(failed)} missed or failed, "
          f"{sum(row['status'] == 'not run' for row in records.values())} not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
