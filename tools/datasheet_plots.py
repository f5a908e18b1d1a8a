#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rawfile import read_raw  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOADS_UA = (2, 5, 10, 15, 20, 25, 30)


class PlotError(RuntimeError):
    pass


def figures(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def values(spec):
    """Rows of the run's values.csv as {(row, where): value}."""
    path = spec / "values.csv"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    with open(path) as handle:
        return {(entry["row"], entry["where"]): float(entry["value"]) for entry in csv.DictReader(handle)}


def raw(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return read_raw(path)


def small_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 2.6 * rows + 0.6), dpi=100, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# PUMP-DOWN
def plot_pumpdown(spec, out):
    figure, (axis,) = small_figure()
    for corner in CORNERS:
        run = raw(spec / "pumpdown" / corner / "pumpdown.raw")
        axis.plot(run.time * 1e6, run.vector("vbb"), color=COLOURS[corner], label=f"{corner} transistors")
        trace = spec / "model" / corner / "model_pumpdown.txt"
        if not trace.is_file():
            raise PlotError(f"missing {trace}")
        model = np.loadtxt(trace)
        axis.plot(model[:, 0] * 1e-3, model[:, 1], color=COLOURS[corner], linestyle="--", label=f"{corner} model")
    axis.axhspan(-0.75, -0.65, color="0.9")
    axis.set_xlim(0, 2.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VBB (V)")
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "pumpdown.png")


# LOAD
def plot_load(spec, table, out):
    figure, (level, efficiency) = small_figure(2)
    for corner in CORNERS:
        model = figures(spec / "model" / corner / "command.log")
        level.plot(LOADS_UA, [model[f"load_{load}ua_vbb_v"] for load in LOADS_UA], color=COLOURS[corner],
                   linestyle="--", marker=".", label=f"{corner} model")
        efficiency.plot(LOADS_UA, [model[f"load_{load}ua_efficiency_pct"] for load in LOADS_UA],
                        color=COLOURS[corner], linestyle="--", marker=".")
        level.plot([20], [table[("level_fast", corner)]], color=COLOURS[corner], marker="o",
                   label=f"{corner} transistors")
        efficiency.plot([20], [table[("efficiency", corner)]], color=COLOURS[corner], marker="o")
    level.axhspan(-0.75, -0.65, color="0.9")
    level.set_ylabel("mean VBB (V)")
    level.legend(fontsize=7, ncol=2)
    efficiency.axhline(35, color="0.5", linewidth=0.8)
    efficiency.set_ylabel("efficiency (%)")
    efficiency.set_xlabel("load current at -0.70 V, fast mode (uA)")
    save(figure, out / "load.png")


# UNREGULATED
def plot_unregulated(sweeps, table, out):
    figure, (axis,) = small_figure()
    for corner in CORNERS:
        path = sweeps / f"unregulated_{corner}.txt"
        if not path.is_file():
            raise PlotError(f"missing {path}")
        points = []
        for line in path.read_text().splitlines():
            match = re.search(r"vdd=([0-9.]+).*?vbb_ratio_pct=([-0-9.eE+]+)", line)
            if match:
                points.append((float(match.group(1)), float(match.group(2))))
        if not points:
            raise PlotError(f"no vbb_ratio_pct in {path}")
        points.sort()
        axis.plot(*zip(*points), color=COLOURS[corner], marker=".", label=f"{corner}, from 0 V")
    axis.plot([1.1], [table[("unregulated_ratio", "ss_cold")]], color=COLOURS["ss_cold"], marker="o",
              linestyle="none", label="ss_cold, from -0.95 V")
    axis.axhline(90, color="0.5", linewidth=0.8)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("|VBB|/VDD, 1 uA (%)")
    axis.legend(fontsize=7)
    save(figure, out / "unregulated.png")


# RETENTION SUPPLY CURRENT
def plot_retention(spec, out):
    figure, (axis,) = small_figure()
    frame = 800e-9
    for corner in CORNERS:
        run = raw(spec / "retention" / corner / "retention.raw")
        time = run.time
        current = -run.vector("i(vdd)")
        edges = np.arange(0, time[-1] + frame / 2, frame)
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
        per_frame = np.diff(np.interp(edges, time, charge)) / frame
        axis.step(edges[1:] * 1e6, per_frame * 1e6, where="pre", color=COLOURS[corner],
                  label=f"{corner} transistors, 800 ns frames")
        model = figures(spec / "model" / corner / "command.log")
        axis.axhline(model["iret_10ms_ua"], color=COLOURS[corner], linestyle="--", linewidth=0.8,
                     label=f"{corner} model, 10 ms mean")
    axis.axvspan(0, 1, color="0.93")   # settling before the 16 us window
    axis.set_xlabel("time (us)")
    axis.set_ylabel("supply current (uA)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=6, ncol=2)
    save(figure, out / "retention_current.png")


# START-UP
def plot_startup(spec, out):
    figure, axes = small_figure(2)
    for axis, mode, name in zip(axes, (1, 0), ("fast", "retention")):
        run = raw(spec / "startup" / f"tt_startmode_{mode}" / "startup.raw")
        time = run.time * 1e6
        axis.plot(time, run.vector("vdd"), color="0.5", label="VDD")
        axis.plot(time, run.vector("vbb"), color="tab:blue", label="VBB")
        axis.plot(time, run.vector("ready"), color="tab:orange", label="READY")
        axis.axhspan(-0.75, -0.65, color="0.9")
        axis.set_ylabel(f"{name} mode (V)")
        axis.legend(fontsize=7, loc="center right")
    axes[-1].set_xlabel("time (us), tt")
    save(figure, out / "startup.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run's spec folder.")
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/vbbgen/spec"))
    parser.add_argument("--sweeps", type=Path, default=Path("build/sweeps"))
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    arguments = parser.parse_args()
    try:
        table = values(arguments.spec)
        arguments.out.mkdir(parents=True, exist_ok=True)
        plot_pumpdown(arguments.spec, arguments.out)
        plot_load(arguments.spec, table, arguments.out)
        plot_retention(arguments.spec, arguments.out)
        plot_startup(arguments.spec, arguments.out)
        plot_unregulated(arguments.sweeps, table, arguments.out)
    except (PlotError, KeyError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
