#!/usr/bin/env python3
# ==============================================================================
# plot_pce.py                 PCE plots for the datasheet
# ==============================================================================
"""Plot PCE against delivered power (sweep, fx) or against load (loads).

    python3 scripts/plot_pce.py sweep doc/plots/pce_sweep.png
    python3 scripts/plot_pce.py loads doc/plots/pce_load.png
    python3 scripts/plot_pce.py fx doc/plots/pce_fx.png

Both read the run folders that make sweep and make loads leave under
build/records/. The sweep plot adds, for each corner that make model has
fitted (build/model/galux_CORNER.params), the model's own sweep between its
end knots.
"""

import argparse
import math
import pathlib
import re
import sys

import matplotlib
import matplotlib.ticker
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sweep_read  # noqa: E402
from sweep_read import SweepError  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402

CORNERS = {"tt": "tt, 27 C", "ss": "ss, 0 C", "ff": "ff, 70 C"}


def plan_runs(plan, bench="pce"):
    runs = sweep_read.read_plan(ROOT / "build" / "records" / plan, bench)
    if not runs:
        raise SweepError(f"no pce run under build/records/{plan}; run make {plan} first")
    return runs


def model_curve(corner):
    """(delivered dBm, PCE %) of the model fitted at a corner, or None."""
    parameters = ROOT / "build" / "model" / f"galux_{corner}.params"
    if not parameters.exists():
        return None
    try:
        rows = model_bench.sweep(ROOT / "build" / "records" / "sweep" / f"model_{corner}", parameters)
    except model_bench.BenchError as problem:
        raise SweepError(f"the model's sweep at {corner} failed: {problem}") from None
    inside = [row for row in rows if row["in_range"] and not math.isnan(row["pins_dbm"])]
    return [row["pins_dbm"] for row in inside], [row["pce_pct"] for row in inside]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def finish_delivered(figure, axes, title, legend_size, image):
    axes.set_xlabel("power delivered to RFP, RFN (dBm)")
    axes.set_ylabel("PCE at the pins (%)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(image)


def plot_sweep(image):
    """PCE against delivered power and the rail against available power, both modes where swept."""
    modes = [("sweep", "pce", "single stage", "-")]
    if (ROOT / "build" / "records" / "sweep_2s").is_dir():
        modes.append(("sweep_2s", "pce_2s", "two stages", ":"))
    figure, (pce_axes, rail_axes) = plt.subplots(1, 2, figsize=(9.6, 3.8), dpi=100)
    for plan, bench, mode, style in modes:
        chosen = sweep_read.best_runs(plan_runs(plan, bench))
        for index, (corner, label) in enumerate(CORNERS.items()):
            if not any(name == corner for name, _ in chosen):
                continue
            points = sweep_read.corner_points(chosen, corner)
            pce_axes.plot([point.delivered_dbm for point in points], [point.pce_pct for point in points],
                          linestyle=style, marker="o", markersize=2.5, linewidth=1.2, color=f"C{index}",
                          label=f"{label}, {mode}")
            rail_axes.plot([point.pin_dbm for point in points], [point.vout_v for point in points],
                           linestyle=style, marker="o", markersize=2.5, linewidth=1.2, color=f"C{index}",
                           label=f"{label}, {mode}")
            curve = model_curve(corner) if plan == "sweep" else None
            if curve:
                pce_axes.plot(*curve, linestyle="--", linewidth=0.8, color=f"C{index}", label=f"{label}, model")
    rail_axes.axhline(1.0, color="grey", linewidth=0.6)
    rail_axes.set_xlabel("available power (dBm)")
    rail_axes.set_ylabel("VDD across 100 kOhm (V)")
    rail_axes.set_title("Rail, no clamp", fontsize=10)
    rail_axes.grid(True, linewidth=0.3)
    finish_delivered(figure, pce_axes, "Extracted cores into 100 kOhm, and the model", 6, image)


def plot_fx(image):
    bridges = [("pce", "dual-mode core", "-"), ("pce_fx", "plain FX bridge", ":")]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for bench, name, style in bridges:
        # points still refused for drift after their reruns are left out
        settled = {key: value for key, value in sweep_read.best_runs(plan_runs("fx", bench)).items()
                   if not value[2]}
        for index, (corner, label) in enumerate(CORNERS.items()):
            points = sweep_read.corner_points(settled, corner)
            axes.plot([point.delivered_dbm for point in points], [point.pce_pct for point in points],
                      linestyle=style, marker="o", markersize=2.5, linewidth=1.2, color=f"C{index}",
                      label=f"{label}, {name}")
    for level in (0.5, 5.0):
        axes.axvline(10 * math.log10(level / 1000), color="grey", linewidth=0.6)
    finish_delivered(figure, axes, "Core against a plain FX bridge, schematics, 0.5 to 5 uW marked", 7, image)


def plot_loads(image):
    chosen = {}
    for run, (figures, error) in plan_runs("loads").items():
        found = re.search(r"rload_([-+0-9.eE]+)", run)
        settle = re.search(r"settle_cycles_(\d+)", run)
        if not found:
            continue
        rank = ("pce_pct" in figures and not error, int(settle.group(1)) if settle else 0)
        load = float(found.group(1))
        if load not in chosen or rank > chosen[load][0]:
            chosen[load] = (rank, run, figures, error)
    loads, pce, vout = [], [], []
    for load, (_, run, figures, error) in sorted(chosen.items()):
        if error or "pce_pct" not in figures:
            raise SweepError(f"{run} printed no pce_pct: {error or 'no figure'}")
        loads.append(load / 1e3)
        pce.append(sweep_read.number(figures["pce_pct"], "pce_pct"))
        vout.append(sweep_read.number(figures["vout_v"], "vout_v"))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(loads, pce, marker="o", markersize=3, linewidth=1.2, label="PCE")
    axes.set_xlabel("load on VDD (kOhm)")
    axes.set_ylabel("PCE at the pins (%)")
    rail = axes.twinx()
    rail.semilogx(loads, vout, marker="s", markersize=3, linewidth=1.0, color="tab:orange", label="VDD")
    rail.set_ylabel("VDD (V)")

    # Plain load values as ticks, set after twinx, which shares the log axis
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xticks(loads, [f"{load:g}" for load in loads])
    axes.set_title("Rectifier core at -15 dBm available, tt, extracted layout", fontsize=10)
    axes.grid(True, linewidth=0.3)
    lines = axes.get_lines() + rail.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(image)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("plan", choices=["sweep", "loads", "fx"])
    parser.add_argument("image", help="PNG to write")
    arguments = parser.parse_args()
    try:
        {"sweep": plot_sweep, "loads": plot_loads, "fx": plot_fx}[arguments.plan](arguments.image)
    except SweepError as problem:
        sys.exit(f"plot_pce: {problem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
