#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow on ihp-sg13g2, and its figures."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import flow_report  # noqa: E402
from meas.wave import MeasurementError  # noqa: E402

CORES = 2
TIMEOUT_S = 1800
SIGNAL_CODE = 512
WINDOW = 1024


def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_S, **options)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasurementError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys", "klayout", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} not found")

    # The flow builds under the bench's own folder, or build/flow from make.
    work = Path(os.environ["SIGNOFF_DIR"], "orfs") if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # flow, then KLayout DRC of the final GDS
    run(make, work / "flow.log")
    run(make + ["drc"], work / "drc.log")
    results = work / "results" / "ihp-sg13g2" / "hosramp" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "hosramp" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "hosramp" / "base"
    flow_seconds = time.monotonic() - started

    # one row of the routed netlist, for its activity and as a check of its function
    power_dir = work / "power"
    power_dir.mkdir()
    cells = Path(flow_home, "platforms", "ihp-sg13g2", "verilog", "sg13g2_stdcell.v")
    run(["iverilog", "-g2012", "-o", "power_tb.vvp", str(ROOT / "flow" / "power_tb.sv"),
         str(results / "6_final.v"), str(cells)], power_dir / "iverilog.log", cwd=power_dir)
    run(["vvp", "-n", "power_tb.vvp"], power_dir / "vvp.log", cwd=power_dir)
    if f"power_tb: one row, code {SIGNAL_CODE}" not in (power_dir / "vvp.log").read_text():
        raise MeasurementError(f"the routed netlist's row did not read code {SIGNAL_CODE}, see {power_dir / 'vvp.log'}")

    # the RTL's testbench on the routed netlist, renamed under a wrapper with the RTL's parameter
    routed_dir = work / "routed"
    routed_dir.mkdir()
    netlist = (results / "6_final.v").read_text()
    if netlist.count("module hosramp_ctrl (") != 1:
        raise MeasurementError("6_final.v does not hold exactly one module hosramp_ctrl")
    (routed_dir / "routed.v").write_text(netlist.replace("module hosramp_ctrl (", "module hosramp_ctrl_routed ("))
    run(["iverilog", "-g2012", "-s", "tb_hosramp", f"-Ptb_hosramp.SIGNAL_CODES={WINDOW}", f"-I{ROOT / 'meas'}",
         "-o", "tb.vvp", str(ROOT / "flow" / "routed_ctrl.sv"), "routed.v", str(cells),
         str(ROOT / "tests" / "rtl" / "tb_hosramp.sv")], routed_dir / "iverilog.log", cwd=routed_dir)
    run(["vvp", "-n", "tb.vvp"], routed_dir / "vvp.log", cwd=routed_dir)
    cases_passed, cases_failed = flow_report.bench_cases((routed_dir / "vvp.log").read_text())

    power_report = power_dir / "power.rpt"
    environment = dict(os.environ, HOSRAMP_RESULTS=str(results), HOSRAMP_VCD=str(power_dir / "power.vcd"),
                       HOSRAMP_POWER_REPORT=str(power_report))
    run(["openroad", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")], power_dir / "openroad.log",
        env=environment)

    # figures
    slacks = flow_report.corner_slacks(flow_report.read_report(reports / "6_corners.rpt"))
    setup, setup_corner = flow_report.worst_slack(slacks, "setup")
    hold, hold_corner = flow_report.worst_slack(slacks, "hold")
    drc = flow_report.drc_markers(flow_report.read_report(reports / "6_drc.lyrdb"))
    counts = flow_report.violations(flow_report.read_metrics(logs / "5_2_route.json"), drc)
    derate = flow_report.derate_pct(flow_report.read_report(results / "6_final.sdc"))
    final_metrics = flow_report.read_metrics(logs / "6_report.json")
    size = flow_report.design_size(final_metrics)
    electrical = flow_report.electrical_violations(final_metrics)
    watts = flow_report.power(flow_report.read_report(power_report))
    for corner in ("typ", "slow", "fast"):
        if corner not in watts:
            raise MeasurementError(f"no power at corner {corner}")

    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in flow_report.CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"violations = {sum(counts.values())}")
    for name, count in counts.items():
        print(f"{name}_violations = {count}")
    print(f"density_markers = {flow_report.density_markers(drc)}")
    print(f"electrical_violations = {sum(electrical.values())}")
    print(f"derate_pct = {derate:.2f}")
    print(f"netlist_cases_passed = {cases_passed}")
    print(f"netlist_cases_failed = {cases_failed}")
    print(f"area_um2 = {size['area_um2']:.1f}")
    print(f"cells = {size['cells']}")
    print(f"core_area_um2 = {size['core_area_um2']:.1f}")
    print(f"power_uw = {watts['typ']['total'] * 1e6:.1f}")
    print(f"counter_power_uw = {watts['typ']['counter'] * 1e6:.1f}")
    print(f"cmp_sync_power_uw = {watts['typ']['cmp_sync'] * 1e6:.1f}")
    print(f"clock_tree_power_uw = {watts['typ']['clock_tree'] * 1e6:.1f}")
    print(f"power_fast_uw = {watts['fast']['total'] * 1e6:.1f}")
    print(f"counter_power_fast_uw = {watts['fast']['counter'] * 1e6:.1f}")
    print(f"flow_time_s = {flow_seconds:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"ERROR {error}", file=sys.stderr)
        sys.exit(1)
