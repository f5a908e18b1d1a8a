#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import model_fit
import window
from rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent

USAGE = """\
usage: python3 tools/model_bench.py

Fits the real-number model to block runs at one corner and compares it with the
transistors. Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_VDD and $SIGNOFF_VREF as signoff sets them, and prints its figures as
"name = value". Exits 1, printing no figure, when a simulation or a fit fails.
"""

# BLOCK RUNS
# deck, and the figures it must print
BLOCKS = {
    "transistor_pumpdown": ("benches/pumpdown.spice", []),
    "pump": ("model/decks/pump.spice",
             [f"{kind}_{level}" for level in range(6) for kind in ("vbb", "q_pump_pc", "q_supply_pc")]
             + ["idle_well_na", "idle_supply_na"]),
    "cmp": ("model/decks/cmp.spice",
            ["switch_mid_mv", "switch_vbb_v", "cmp_bracket", "decide_ns", "decide_ok", "cmp_idle_na",
             "cmp_decision_fc"]),
    "div": ("model/decks/div.spice",
            ["div_ratio_deep", "div_ratio_shallow", "div_current_na", "div_resistance_mohm"]),
    "ctrl": ("model/decks/ctrl.spice", ["ctrl_ret_na", "ctrl_fast_na", "ready_set"]),
    "floor": ("model/decks/floor.spice", ["vdd_floor_v", "floor_bracket"]),
    "well": ("model/decks/well.spice",
             ["well_pf", "array_pa_09", "array_pa_06", "array_pa_03", "array_pa_00"]),
}

WINDOW = (-0.75, -0.65)   # pump-down window around -0.70 V
RELEASE = 100e-9          # RSTN release in both pump-down runs
PERIOD = 50e-9            # CLK
TRANSISTOR_STOP = "2.5u"  # end of the transistor pump-down run
T_TRANSFER_NS = 5.0
LOADS_UA = (2, 5, 10, 15, 20, 25, 30)   # fast-mode loads of the model's load sweep
MINUTES = 25


# printed name suffix and scale of each fitted parameter
UNITS = {
    "C_PUMP": ("_pf", 1e12), "V_LOSS": ("_v", 1), "Q_MAX": ("_pc", 1e12), "SUPPLY_RATIO": ("", 1), "C_SWITCH": ("_pf", 1e12),
    "I_IDLE_WELL": ("_na", 1e9), "I_IDLE": ("_na", 1e9), "T_TRANSFER": ("_ns", 1), "V_SWITCH": ("_mv", 1e3),
    "T_DECIDE": ("_ns", 1), "Q_DECISION": ("_fc", 1e15), "I_CMP_IDLE": ("_na", 1e9), "RATIO": ("", 1),
    "R_DIV": ("_mohm", 1e-6), "I_CTRL_FAST": ("_ua", 1e6), "I_CTRL_RET": ("_ua", 1e6), "C_WELL": ("_pf", 1e12),
    "I_ARRAY": ("_pa", 1e12), "G_ARRAY": ("_pa_per_v", 1e12), "VDD_MIN": ("_v", 1),
}


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def prepare(folder):
    """Project folders seen from the run folder, so the decks' relative includes resolve."""
    for name in ("circuits", "benches", "model"):
        link = folder / name
        if not link.exists():
            link.symlink_to(ROOT / name)
    (folder / "build").mkdir(exist_ok=True)
    for name in ("rtl", "routed", "saves"):
        link = folder / "build" / name
        if not link.exists():
            link.symlink_to(ROOT / "build" / name)


def compose(deck, folder, name):
    """The deck with the corner's header and the configured cells in front.

    The kit's cells come from $SIGNOFF_NETLIST too, extracted from their layout, so a kit cell
    that the bench does not list stops ngspice rather than running from the kit's bare netlist.
    """
    lines = (ROOT / deck).read_text().splitlines()
    if name == "transistor_pumpdown":
        lines = shorten_pumpdown(lines)
    header = [lines[0],
              f".include {environment('SIGNOFF_HEADER')}",
              f".include {environment('SIGNOFF_NETLIST')}"]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(header + lines[1:]) + "\n")
    return path


def shorten_pumpdown(lines):
    """The pump-down deck saving VBB alone, and run to TRANSISTOR_STOP.

    The pumpdown bench saves every net of a thin device for its stress figure and runs 5.1 us.
    The comparison needs VBB only, and every corner settles before 1.7 us (1.66 us at ss_cold).
    """
    saves = [index for index, line in enumerate(lines) if line.strip() == ".include build/saves/dut.spice"]
    runs = [index for index, line in enumerate(lines) if line.split()[:2] == ["tran", "0.5n"]]
    if len(saves) != 1 or len(runs) != 1:
        raise BenchError("benches/pumpdown.spice no longer has one save list and one tran line")
    lines = list(lines)
    lines[saves[0]] = ".save v(vbb)"
    lines[runs[0]] = " ".join(["tran", "0.5n", TRANSISTOR_STOP] + lines[runs[0]].split()[3:])
    return lines


def simulate(name, folder):
    deck, names = BLOCKS[name]
    path = compose(deck, folder, name)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"{name}: {line.strip()}")
    return model_fit.parse_figures(result.stdout, names)


# FIT
def fit(figures, vdd):
    pump, cmp, div, ctrl, well, floor = (figures[key] for key in ("pump", "cmp", "div", "ctrl", "well", "floor"))
    if cmp["cmp_bracket"] != 1 or cmp["decide_ok"] != 1:
        raise BenchError("the comparator did not decide on both sides of its switching point")
    if ctrl["ready_set"] != 1:
        raise BenchError("the controller run did not set READY")
    if floor["floor_bracket"] != 1:
        raise BenchError("the core made no decision at the top of the supply search")
    if abs(div["div_ratio_deep"] - div["div_ratio_shallow"]) > 0.01 * div["div_ratio_deep"]:
        raise BenchError("the divider ratio moves with VBB: a false operating point")

    levels = range(6)
    vbb = [pump[f"vbb_{level}"] for level in levels]
    charge = [pump[f"q_pump_pc_{level}"] * 1e-12 for level in levels]
    supply = [pump[f"q_supply_pc_{level}"] * 1e-12 for level in levels]
    c_pump, v_loss, q_max = model_fit.fit_pump(vbb, charge, vdd)
    ratio, fixed = model_fit.fit_supply(charge, supply)
    array_vbb = [-0.9, -0.6, -0.3, 0.0]
    array_current = [well[f"array_pa_{code}"] * 1e-12 for code in ("09", "06", "03", "00")]
    i_array, g_array = model_fit.fit_array(array_vbb, array_current)

    return {
        "C_PUMP": c_pump,
        "V_LOSS": v_loss,
        "Q_MAX": q_max,
        "SUPPLY_RATIO": ratio,
        "C_SWITCH": fixed / vdd,
        "I_IDLE_WELL": pump["idle_well_na"] * 1e-9,
        "I_IDLE": pump["idle_supply_na"] * 1e-9,
        "T_TRANSFER": T_TRANSFER_NS,
        "V_SWITCH": cmp["switch_mid_mv"] * 1e-3,
        "T_DECIDE": cmp["decide_ns"],
        "Q_DECISION": cmp["cmp_decision_fc"] * 1e-15,
        "I_CMP_IDLE": cmp["cmp_idle_na"] * 1e-9,
        "RATIO": 0.5 * (div["div_ratio_deep"] + div["div_ratio_shallow"]),
        "R_DIV": div["div_resistance_mohm"] * 1e6,
        "I_CTRL_FAST": ctrl["ctrl_fast_na"] * 1e-9,
        "I_CTRL_RET": ctrl["ctrl_ret_na"] * 1e-9,
        "C_WELL": well["well_pf"] * 1e-12,
        "I_ARRAY": i_array,
        "G_ARRAY": g_array,
        "VDD_MIN": floor["vdd_floor_v"],
    }


def pumpdown_time(time, vbb):
    """Settling time from the RSTN release, or None for a well that ends the run outside its window."""
    if not WINDOW[0] <= vbb[-1] <= WINDOW[1]:
        return None
    return window.settle_time(time, vbb, *WINDOW) - RELEASE


# MODEL RUNS
def model_runs(folder, vdd, vref):
    sources = [ROOT / "model" / name for name in ("vbb_pump_model.sv", "vbb_cmp_model.sv", "vbb_div_model.sv",
                                                  "vbb_well_model.sv", "vbbgen_model.sv", "vbbgen_run.sv")]
    sources.append(ROOT / "rtl" / "vbb_ctrl.sv")
    compiled = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder), "-o",
                             str(compiled), *map(str, sources)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not compiled.is_file():
        raise BenchError("the model does not compile:\n" + result.stdout + result.stderr)

    def run(*arguments):
        result = subprocess.run(["vvp", "-n", str(compiled), f"+vdd={vdd}", f"+vref={vref}", *arguments],
                                cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
        tag = next((value[5:] for value in arguments if value.startswith("+log=")), arguments[0][5:])
        (folder / f"model_{tag}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "ERROR" in result.stdout + result.stderr:
            raise BenchError(f"model {arguments[0]} failed:\n" + result.stdout + result.stderr)
        return result.stdout

    run("+run=pumpdown", "+trace=model_pumpdown.txt", "+log=pumpdown")
    trace = (folder / "model_pumpdown.txt").read_text().split()
    if len(trace) < 4 or len(trace) % 2:
        raise BenchError("the model's pump-down trace is empty or cut")
    time = [float(value) * 1e-9 for value in trace[0::2]]
    vbb = [float(value) for value in trace[1::2]]
    t_model = pumpdown_time(time, vbb)

    steady_names = ["vbb_mean_v", "idd_mean_ua", "pump_periods", "decisions", "ready"]
    retention = model_fit.parse_figures(
        run("+run=steady", "+mode=0", f"+r_load={0.7 / 5e-9:.6g}", "+settle_us=100", "+span_us=10000"),
        steady_names)
    if retention["ready"] != 1:
        raise BenchError("the model did not set READY in retention")

    # fast mode against the load current, for the datasheet
    loads = {}
    for load_ua in LOADS_UA:
        loads[load_ua] = model_fit.parse_figures(
            run("+run=steady", "+mode=1", f"+r_load={0.7 / (load_ua * 1e-6):.6g}", "+settle_us=10",
                "+span_us=40", f"+log=load_{load_ua}ua"),
            steady_names)
    return t_model, retention, loads


def main():
    if len(sys.argv) > 1:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        vref = float(environment("SIGNOFF_VREF"))
        prepare(folder)

        # One deck at a time, because the sign-off runs the corners side by side
        figures = {name: simulate(name, folder) for name in BLOCKS}

        raw = read_raw(folder / "pumpdown.raw")
        t_transistor = pumpdown_time(raw.time, raw.vector("vbb"))

        params = fit(figures, vdd)
        model_fit.write_params(folder / "vbb_params.svh", params,
                               f"the block runs at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}")
        t_model, retention, loads = model_runs(folder, vdd, vref)
    except (BenchError, model_fit.FitError, window.WindowError, RawFileError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # A pump-down that never reaches the window leaves the agreement without a figure, so its row fails.
    if t_model is not None and t_transistor is not None:
        print(f"pumpdown_error_pct = {100 * abs(t_model - t_transistor) / t_transistor:.3f}")
    for name, value in (("model", t_model), ("transistor", t_transistor)):
        if value is None:
            print(f"model_bench: the {name} pump-down ends outside the window", file=sys.stderr)
        else:
            print(f"t_pumpdown_{name}_us = {value * 1e6:.4f}")
    print(f"iret_10ms_ua = {retention['idd_mean_ua']:.4f}")
    print(f"vbb_ret_10ms_v = {retention['vbb_mean_v']:.5f}")
    print(f"ret_pump_periods = {retention['pump_periods']:.0f}")
    for load_ua, figures in loads.items():
        vbb = figures["vbb_mean_v"]
        efficiency = 100 * vbb * vbb / (0.7 / (load_ua * 1e-6)) / (vdd * figures["idd_mean_ua"] * 1e-6)
        print(f"load_{load_ua}ua_vbb_v = {vbb:.5f}")
        print(f"load_{load_ua}ua_efficiency_pct = {efficiency:.3f}")

    # supply charge of a pumped period at -0.70 V, and of a skipped one in each mode
    charge = min(params["C_PUMP"] * (vdd - params["V_LOSS"] - 0.7), params["Q_MAX"])
    pumped = params["SUPPLY_RATIO"] * charge + params["C_SWITCH"] * vdd
    idle = params["I_IDLE"] + params["I_CMP_IDLE"]
    print(f"q_pumped_pc = {pumped * 1e12:.4f}")
    print(f"q_skipped_fast_pc = {(idle + params['I_CTRL_FAST']) * PERIOD * 1e12:.5f}")
    print(f"q_skipped_ret_pc = {(idle + params['I_CTRL_RET']) * PERIOD * 1e12:.5f}")
    for name, value in params.items():
        unit, scale = UNITS[name]
        print(f"fit_{name.lower()}{unit} = {value * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
