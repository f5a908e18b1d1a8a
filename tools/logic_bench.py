#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

USAGE = """\
usage: python3 tools/logic_bench.py

Runs the controller's logic bench around the real-number model and the controller's
Icarus testbench, each on the RTL and on the mapped gates, in $SIGNOFF_DIR (build/logic
when unset). Prints failures and unknown_outputs as "name = value". Exits 1, printing
no figure, when a compile or a run fails or a summary line is missing.
"""

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST = ROOT / "build/rtl/vbb_ctrl.v"
RTL = ROOT / "rtl/vbb_ctrl.sv"
PARAMS = ROOT / "model/params/tt.svh"
MODEL = [ROOT / "model" / name for name in ("vbb_cmp_model.sv", "vbb_div_model.sv", "vbb_pump_model.sv",
                                           "vbb_well_model.sv", "vbbgen_model.sv")]
LOGIC_BENCH = ROOT / "benches/vbb_logic_tb.sv"
RESET_BENCH = ROOT / "tests/rtl/vbb_ctrl_tb.sv"

IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
GATE_FLAGS = ["-Wno-portbind", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
MINUTES = 10

# The controller testbench stops with this message when it counted a failure or an unknown output,
# after its summary.
RESET_VERDICT = "vbb_ctrl testbench failed"

SUMMARY = re.compile(r"^(\w+) = (.*)$")


class BenchError(RuntimeError):
    pass


def summary(text, names):
    """The named counts from a bench's output, each on exactly one line as a whole number."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = match.group(2).strip()
    counts = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no summary line {name}")
        if not re.fullmatch(r"\d+", found[name]):
            raise BenchError(f"{name} reads '{found[name]}', not a count")
        counts[name] = int(found[name])
    return counts


def netlist_fresh(netlist, sources):
    if not netlist.is_file():
        raise BenchError(f"no mapped netlist {netlist}: run make rtl")
    for source in sources:
        if source.stat().st_mtime > netlist.stat().st_mtime:
            raise BenchError(f"{netlist} is older than {source}: run make rtl")


def compile_bench(output, sources, flags, include):
    command = [*IVERILOG, *flags, "-I", str(include), "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"{output.name} does not compile:\n" + result.stdout + result.stderr)


def run_bench(command, log, names, verdict=None):
    """Runs a compiled bench and reads its summary.

    A non-zero exit is accepted only with the bench's own verdict after a whole summary.
    """
    try:
        result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log.stem} ran past {MINUTES} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 and not (verdict and verdict in text):
        raise BenchError(f"{log.stem} exited with {result.returncode}, see {log}")
    return summary(result.stdout, names)


def main():
    if len(sys.argv) > 1:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BenchError("PDK_ROOT is not set")
        kit = [Path(pdk) / KIT / name for name in ("primitives.v", "sky130_fd_sc_hd.v")]
        for path in kit:
            if not path.is_file():
                raise BenchError(f"no cell models at {path}")
        netlist_fresh(NETLIST, [RTL, ROOT / "rtl/synth.tcl"])
        shutil.copyfile(PARAMS, folder / "vbb_params.svh")

        # LOGIC BENCH AROUND THE MODEL
        failures = 0
        for view, design, flags in (("rtl", [RTL], []), ("gates", [NETLIST, *kit], GATE_FLAGS)):
            compiled = folder / f"logic_{view}.vvp"
            compile_bench(compiled, [LOGIC_BENCH, *MODEL, *design], flags, folder)
            counts = run_bench(["vvp", "-n", str(compiled)], folder / f"logic_{view}.log", ["failures"])
            failures += counts["failures"]

        # RESET TEST
        unknown = 0
        ideal_failures = 0
        for view, design, flags in (("rtl", [RTL], []), ("gates", [NETLIST, *kit], GATE_FLAGS)):
            compiled = folder / f"reset_{view}.vvp"
            compile_bench(compiled, [RESET_BENCH, *design], flags, folder)
            counts = run_bench(["vvp", "-n", str(compiled)], folder / f"reset_{view}.log",
                               ["failures", "unknown_outputs"], RESET_VERDICT)
            unknown += counts["unknown_outputs"]
            ideal_failures += counts["failures"]
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"ideal_failures = {ideal_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
