#!/usr/bin/env python3
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CORNERS = ("slow", "fast")
KIT_CELLS = {"frame_gate": "sky130_fd_sc_hd__or4b_1", "decide_gate": "sky130_fd_sc_hd__a21boi_0",
             "cmpck_gate": "sky130_fd_sc_hd__nor2b_2", "sync_gate": "sky130_fd_sc_hd__and2_1",
             "count_clock_gate": "sky130_fd_sc_hd__nor2b_1", "ready_clock_gate": "sky130_fd_sc_hd__or2_1",
             "pump_gate": "sky130_fd_sc_hd__and2_1", "pumped_gate": "sky130_fd_sc_hd__a21o_1",
             "ready_gate": "sky130_fd_sc_hd__o21bai_1"}
FLOW_MINUTES = 20
REPORT_MINUTES = 2


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(out, *targets):
    return ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={out}", *targets]


def run(command, log, minutes, cwd, env=None):
    # Each run has its own process group, so a timeout also stops the tools that make started.
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} timed out after {minutes} minutes, see {log}")
    if code != 0:
        fail(f"{command[0]} exited with {code}, see {log}")


def corner_libs(out):
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = subprocess.run(make(out, "-s", *names), cwd=out, capture_output=True, text=True)
    libs = dict(re.findall(r"^(\w+)_LIB_FILES: (\S+)$", printed.stdout, re.MULTILINE))
    if printed.returncode != 0 or len(libs) != len(CORNERS):
        fail("the flow configuration names no Liberty file for a corner")
    return {corner: libs[corner.upper()] for corner in CORNERS}


def check_kit_cells(netlist, stage):
    text = netlist.read_text()
    for instance, cell in KIT_CELLS.items():
        if not re.search(rf"{cell}\s+{instance}\b", text):
            fail(f"{instance} is no longer a {cell} after {stage}")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results/sky130hd/vbb_ctrl/base"
    logs = out / "logs/sky130hd/vbb_ctrl/base"
    libs = corner_libs(out)

    # STOCK FLOW
    start = time.monotonic()
    run(make(out, "finish"), out / "flow.log", FLOW_MINUTES, cwd=out)
    print(f"flow: stock flow took {time.monotonic() - start:.0f} s, log in {out / 'flow.log'}",
          file=sys.stderr)
    check_kit_cells(results / "1_2_yosys.v", "synthesis")
    check_kit_cells(results / "6_final.v", "routing")

    # ROUTING
    # Violations left by the detailed router, and nets that break the antenna rule after it
    metrics = json.loads((logs / "5_2_route.json").read_text())
    try:
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, ValueError):
        fail("the route metrics hold no violation counts")

    # SLACK, ONE CORNER A SESSION
    slack = {}
    for corner in CORNERS:
        report = out / f"slack_{corner}.txt"
        report.unlink(missing_ok=True)
        env = dict(os.environ, VBB_RESULTS=str(results), VBB_SDC=str(FLOW / "vbb_ctrl.sdc"),
                   VBB_LIB=libs[corner], VBB_REPORT=str(report))
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "report.tcl")],
            out / f"timing_{corner}.log", REPORT_MINUTES, cwd=out, env=env)
        figures = dict(line.split() for line in report.read_text().splitlines())
        slack[corner] = {kind: float(figures.get(f"{kind}_slack_ns", "nan"))
                         for kind in ("setup", "hold")}
        if not all(math.isfinite(value) for value in slack[corner].values()):
            fail(f"no slack read at the {corner} corner, see {out / f'timing_{corner}.log'}")

    # FIGURES
    print(f"route_violations = {drc + antenna}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{kind}_slack_{corner}_ns = {slack[corner][kind]:.3f}")
        print(f"{kind}_slack_ns = {min(slack[corner][kind] for corner in CORNERS):.3f}")


if __name__ == "__main__":
    main()
