#!/usr/bin/env python3
# ==============================================================================
# records.py                  Recorded runs outside sign-off
# ==============================================================================
"""Run a plan of benches through signoff sim and write its figures as RST.

    python3 scripts/records.py crossings doc/records/crossings.rst

Every run of a plan is listed, failures too: a run that printed an Error line
or no figure at all is written down as such. signoff's own row table of each
step is copied in as printed.

With --reuse a step whose folder already holds a finished signoff run (its
spec/table.md) is read and not run again, so a record can be written from
runs started by hand with the same command. A folder without that file stops
the script, since it may be a run still going.
"""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sweep_read  # noqa: E402
from sweep_read import SweepError  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import model_bench  # noqa: E402

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------
# Each step: bench, corners, --at settings, samples (None keeps the rows' own),
# and the figures to tabulate. A plan may rerun drifting pce points with more
# settling cycles (settle) and add a summary of its own.
CROSSING_RAIL = "ss_hot,ff_cold"
CROSSING_SUPPLY = "ss_hot,ff_cold,ff_hot_low,ss_cold_high"
IDLE_FIGURES = ["current_ua", "pgood_ua", "clamp_ua", "seq_ua", "released_frac"]
PCE_FIGURES = ["vout_v", "pce_pct", "pin_uw", "g2_v", "g2_below_mv", "oxide_max_v", "cin_ff", "drift_pct"]
SWEEP_POWERS = "pin_dbm=" + ",".join(f"{-25 + 2.5 * index:g}" for index in range(11))
LOADS = "rload=30e3,50e3,100e3,200e3"
FX_POWERS = "pin_dbm=" + ",".join(f"{-27.5 + 1.25 * index:g}" for index in range(9))
CORE_POWERS = "pin_dbm=" + ",".join(f"{-26 + 1.25 * index:g}" for index in range(9))
FX_FIGURES = ["vout_v", "pce_pct", "pin_uw", "g2_below_mv", "g4_below_mv", "cin_ff", "drift_pct"]
FX_BAND_UW = (0.5, 5.0)
SETTLE_CYCLES = [12000, 24000]
WEAK_FIGURES = ["releases", "reassertions", "switch_closes", "switch_opens", "pg_rises", "pg_falls",
                "first_pg_us", "first_close_us", "first_release_us", "vdd_avg_v", "vdd_min_v", "vdd_max_v",
                "vmcu_avg_v", "vmcu_released_min_v", "sw_duty", "rst_duty"]
WAKE_FIGURES = ["pg_us", "release_us", "relapses", "vmcu_v", "vdd_release_v", "oxide_max_v"]
SWEEP_2S_FIGURES = ["vout_v", "pce_pct", "pin_uw", "lower_share", "feed_share", "g2_below_mv", "oxide_max_v",
                    "cin_ff", "drift_pct"]
CLAMP_FIGURES = ["rail_max_v", "oxide_max_v", "d7_forward_v", "settle_mv"]
CLAMP_2S_FIGURES = ["rail_max_v", "oxide_max_v", "oxide_lower_v", "d7_forward_v", "wells_min_v", "vm_peak_v",
                    "settle_mv"]
DROPOUT_FIGURES = ["releases_before_off", "vdd_at_rf_off_v", "vdd_at_reset_v", "off_to_reset_us",
                   "switch_opened", "off_to_open_us", "off_to_pg_fall_us", "vdd_at_pg_fall_v",
                   "vmcu_at_reset_v", "fall_v_per_us"]
PLANS = {
    "crossings": {
        "config": "benches/crossings.toml",
        "title": "Crossing Runs",
        "about": (
            "Each block's shortest bench at the crossings of the specification's ranges: "
            "ss at 70 C with low resistors and capacitors (ss_hot) and ff at 0 C with high ones "
            "(ff_cold) for every bench, and ff at 70 C and 1.0 V (ff_hot_low) and ss at 0 C and "
            "1.8 V (ss_cold_high) for the benches that hold the rail from a source. The pce, "
            "clamp, clampac and pgood benches make or ramp their own rail, so a supply crossing "
            "only repeats a corner for them. The idle bench measures the released sequencer, "
            "so it runs at 1.5 V at ss_hot and ff_cold and at 1.8 V at ss_cold_high; at "
            "ff_hot_low's 1.0 V the rail is below power-good's falling threshold, reset is "
            "held and there is no released state to measure, so it is not run there."),
        "steps": [
            ("pce", CROSSING_RAIL, ["pin_dbm=-15,-12"], None,
             ["vout_v", "pce_pct", "pin_uw", "cin_ff", "g2_v", "oxide_max_v", "drift_pct"]),
            ("clamp", CROSSING_RAIL, [], None, ["rail_max_v", "oxide_max_v", "settle_mv"]),
            ("clampac", CROSSING_RAIL, [], None, ["pm_deg", "knee_v", "idle_ua"]),
            ("pgood", CROSSING_RAIL, [], 10, ["rise_v", "fall_v", "hyst_mv", "vref_v", "fall_delay_us"]),
            ("idle", CROSSING_RAIL, ["vdd=1.5"], None, IDLE_FIGURES),
            # The idle row sets 1.5 V, which would override the corner's rail.
            ("idle", "ss_cold_high", ["vdd=1.8"], None, IDLE_FIGURES),
            ("switch", CROSSING_SUPPLY, [], None, ["drop_mv", "leak_na", "dip_mv"]),
        ],
    },
    "mismatch": {
        "config": "benches/mismatch.toml",
        "title": "Mismatch Runs of the Rectifier Core",
        "about": (
            "Ten fixed-seed mismatch samples of the pce bench at -15 dBm, at tt and ss, which "
            "draw the two halves of the bridge and the nested rectifiers apart."),
        "steps": [
            ("pce", "tt,ss", ["pin_dbm=-15"], 10,
             ["vout_v", "pce_pct", "pin_uw", "g2_v", "drift_pct"]),
        ],
    },
    "sweep": {
        "config": "benches/records.toml",
        "title": "PCE Sweep of the Rectifier Core",
        "about": (
            "The pce bench from -25 to 0 dBm of available power in 2.5 dB steps at tt, ss and ff, "
            "with 100 kOhm and 10 pF on VDD behind the matching network of benches/match.spice. "
            "pin_dbm is the available power of the 50 Ohm source and pin_uw the power delivered "
            "to the core's pins, on which pce_pct is taken. The bench holds the core alone, without "
            "the shunt clamp, so from about -10 dBm up VDD rises past the clamp's 1.95 V and the "
            "figures there, oxide_max_v among them, are those of an unclamped core."),
        "settle": SETTLE_CYCLES,
        "summary": "sweep",
        "steps": [
            ("pce", "tt", [SWEEP_POWERS], None, PCE_FIGURES),
            ("pce", "ss", [SWEEP_POWERS], None, PCE_FIGURES),
            ("pce", "ff", [SWEEP_POWERS], None, PCE_FIGURES),
        ],
    },
    "sweep_2s": {
        "config": "benches/records.toml",
        "title": "PCE Sweep of the Two-stage Core",
        "about": (
            "The two-stage mode's pce bench (benches/pce_2s.spice) from -25 to 0 dBm of available power in "
            "2.5 dB steps at tt, ss and ff, with 100 kOhm and 10 pF on VDD behind its own matching network "
            "benches/match_2s.spice. The figures are read as in the single core's sweep record, and the bench "
            "holds the core alone, without the shunt clamp. oxide_max_v is the highest stress of any device "
            "of either stage against its own source, drain and body over the window."),
        "settle": SETTLE_CYCLES,
        "summary": "sweep_2s",
        "steps": [
            ("pce_2s", "tt", [SWEEP_POWERS], None, SWEEP_2S_FIGURES),
            ("pce_2s", "ss", [SWEEP_POWERS], None, SWEEP_2S_FIGURES),
            ("pce_2s", "ff", [SWEEP_POWERS], None, SWEEP_2S_FIGURES),
        ],
    },
    "oxide_0dbm": {
        "config": "benches/records.toml",
        "title": "Oxide Stress of Both Modes at 0 dBm",
        "about": (
            "The clamp bench (the whole macro at 0 dBm of available power, PD high so the switch stays "
            "open, 47 pF on VDD, 6 us from every node at 0 V) with the single-stage core (benches/clamp.spice) "
            "and with the two-stage core (benches/clamp_2s.spice), at tt, ss and ff. oxide_max_v is the highest "
            "voltage across any rectifier device's oxide over the whole run, in the two-stage core each device "
            "against its own source, drain and body. d7_forward_v is the highest voltage of D7's and D8's "
            "drains (G2 and G4, of either stage) above their n-well, a forward bias where positive. "
            "wells_min_v is the lowest reverse bias of the upper stage's p-well to deep n-well and deep "
            "n-well to substrate junctions."),
        "summary": "oxide_0dbm",
        "steps": [
            ("clamp", "tt,ss,ff", [], None, CLAMP_FIGURES),
            ("clamp_2s", "tt,ss,ff", [], None, CLAMP_2S_FIGURES),
        ],
    },
    "fx": {
        "config": "benches/records.toml",
        "title": "Dual-mode Core against a Plain FX Bridge",
        "about": (
            "The pce bench with the core's schematic behind benches/match.spice, and benches/pce_fx.spice "
            "with a plain FX bridge of the same four bridge devices, each gate on the opposite pin, behind "
            "its own network benches/fx_match.spice, both into 100 kOhm and 10 pF at tt, ss and ff. The two "
            "networks deliver different shares of the available power, so the bridges are compared at equal "
            "power delivered to the pins (pin_uw), the plain bridge's PCE interpolated linearly in dB of "
            "delivered power. Every run settles for 5000 RF cycles."),
        "schematic": True,
        "settle": SETTLE_CYCLES,
        "summary": "fx",
        "steps": [
            ("pce_fx", "tt,ss,ff", [FX_POWERS, "settle_cycles=5000"], None, FX_FIGURES),
            ("pce", "tt,ss,ff", [CORE_POWERS, "settle_cycles=5000"], None, FX_FIGURES),
        ],
    },
    "loads": {
        "config": "benches/records.toml",
        "title": "PCE of the Rectifier Core against Load",
        "about": (
            "The pce bench at -15 dBm of available power, tt, with 30, 50, 100 and 200 kOhm on VDD "
            "beside the bench's 10 pF. The matching network is the one tuned for 100 kOhm and is "
            "not retuned per load."),
        "settle": SETTLE_CYCLES,
        "summary": "loads",
        "steps": [
            ("pce", "tt", ["pin_dbm=-15", LOADS], None, PCE_FIGURES),
        ],
    },
    "weak_rf": {
        "config": "benches/records.toml",
        "title": "Weak-RF Runs of the Macro",
        "about": (
            "The wake bench (47 pF storage, 100 kOhm and 9.4 pF behind the load switch, 4 MHz clock, "
            "PD low, every node at 0 V at RF onset, the sequencer co-simulated as logic) for 40 us, "
            "from -18 to -11 dBm of available power in 1 dB steps at tt and at -16, -14 and -12 dBm at "
            "ss and ff, in benches/weak_rf_long.spice. A level is high above half of VDD and counts only "
            "once VDD exceeds 0.5 V. Releases and reassertions are the rising and falling edges of "
            "RST_N, switch closures and openings those of the sequencer's SW_ON (xdut.sw_on). "
            "The averages, minimum, maximum and duty figures are taken over the second half of the run, "
            "and the lowest VMCU from the first release to the end of the run."),
        "summary": "weak_rf",
        "steps": [
            ("weak_rf_long", "tt", ["pin_dbm=-18,-17,-16,-15,-14,-13,-12,-11"], None, WEAK_FIGURES),
            ("weak_rf_long", "ss,ff", ["pin_dbm=-16,-14,-12"], None, WEAK_FIGURES),
        ],
    },
    "weak_rf_m13": {
        "config": "benches/records.toml",
        "title": "Weak-RF Runs of the Macro at -13 dBm",
        "about": (
            "The 40 us weak-RF deck of the weak-RF record (benches/weak_rf_long.spice) at -13 dBm of "
            "available power at tt, ss and ff, the lowest power at which reset is released and held at "
            "every corner. The figures are read as in that record."),
        "summary": "weak_rf",
        "steps": [
            ("weak_rf_long", "tt,ss,ff", ["pin_dbm=-13"], None, WEAK_FIGURES),
        ],
    },
    "crosscheck": {
        "config": "benches/records.toml",
        "title": "Co-simulated and Transistor Sequencer in the Wake Deck",
        "about": (
            "The wake bench at -10 dBm at tt, ss and ff, once with the sequencer's gate netlist "
            "co-simulated as logic in Icarus (benches/wake.spice, as sign-off runs it) and once with the "
            "same netlist as sky130_fd_sc_hd transistor cells (benches/wake_cells.spice). Both include "
            "the deck body benches/wake_macro.spice. The two must agree within one clock period (250 ns) "
            "on the release time and within 10 mV on VMCU at 10 us and on the rail at release."),
        "summary": "crosscheck",
        "steps": [
            ("wake", "tt,ss,ff", [], None, WAKE_FIGURES),
            ("wake_cells", "tt,ss,ff", [], None, WAKE_FIGURES),
        ],
    },
    "dropout": {
        "config": "benches/records.toml",
        "title": "Drop-out Runs of the Macro",
        "about": (
            "The wake bench at -10 dBm of available power with the RF switched off at 8.5 us, after "
            "reset release, in benches/dropout.spice. The source's envelope falls linearly to zero "
            "over 20 ns (about nine RF cycles) from 8.5 us, and the run ends at 13.5 us. RST_N, PGOOD and "
            "SW_ON fall where they cross half of VDD, and the times are counted from 8.5 us."),
        "summary": "dropout",
        "steps": [
            ("dropout", "tt,ss,ff", [], None, DROPOUT_FIGURES),
        ],
    },
}


# ------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------
def netlists(plan):
    if plan.get("schematic"):
        return "Every block is simulated as its schematic (signoff sim --schematic)."
    config = (ROOT / "signoff" / "galux.toml").read_text()
    drawn = [name for name in ("rectifier_core", "rectifier_core_2s")
             if re.search(rf'name\s*=\s*"{name}"[^\[]*layout\s*=', config)]
    if drawn:
        cores = " and ".join(f"the {'two-stage' if name.endswith('_2s') else 'rectifier'} core" for name in drawn)
        return f"{cores[0].upper()}{cores[1:]} {'are' if len(drawn) > 1 else 'is'} simulated as extracted " \
               "layout, every other block as its schematic."
    return "Every block is simulated as its schematic."


def tree():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


# The files that make a run's circuit, compared when a record's steps were run
# on different commits
CIRCUIT = ["cells", "layout", "rtl", "scripts/cell_netlist.py", "scripts/synth_sequencer.tcl",
           "benches/rf_drive.spice", "benches/match.spice", "benches/match_2s.spice", "benches/oxide_pairs.spice",
           "benches/pce.spice", "benches/pce_body.spice", "benches/pce_2s.spice", "benches/wake.spice",
           "benches/wake_body.spice", "benches/wake_2s.spice"]


def same_circuit(trees):
    commits = sorted({found.group(1) for made in trees for found in [re.search(r"commit (\w+)", made)] if found})
    if len(commits) < 2:
        return ""
    listed = ", ".join(commits)
    names = set()
    for commit in commits[1:]:
        changed = subprocess.run(["git", "diff", "--name-only", commits[0], commit, "--"] + CIRCUIT, cwd=ROOT,
                                 capture_output=True, text=True)
        if changed.returncode != 0:
            return f"The steps were run on commits {listed}, which could not be compared."
        names.update(changed.stdout.split())
    if not names:
        return (f"The steps were run on commits {listed}, between which the circuit, the layout script "
                "and the decks did not change.")
    return f"The steps were run on commits {listed}, between which these files changed: {', '.join(sorted(names))}."


def shown(command):
    return " ".join(command[2:]).replace(str(ROOT) + "/", "")


def run_step(config, bench, corners, settings, samples, folder, cores, reuse, schematic=False):
    """(command as shown, signoff's output, minutes, tree) of one signoff sim call.

    The command, output and tree are kept beside the folder (NAME.cmd,
    NAME.log, NAME.commit), because signoff empties the folder on every call.
    """
    command = ["signoff", "sim", config, bench, "--corner", corners, "-j", str(cores), "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    log = folder.parent / f"{folder.name}.log"
    record = folder.parent / f"{folder.name}.cmd"
    source = folder.parent / f"{folder.name}.commit"
    table = folder / "spec" / "table.md"

    if reuse and table.exists() and log.exists():
        starts = [path.stat().st_mtime for path in (folder / "spec").glob("*/*/run.log.cmd")]
        minutes = (table.stat().st_mtime - min(starts)) / 60 if starts else None
        text = record.read_text().strip() if record.exists() else shown(command)
        made = source.read_text().strip() if source.exists() else ""
        return text, log.read_text(errors="replace"), minutes, made

    # signoff empties its folder first, so a reuse never overwrites a run that
    # may still be going.
    if reuse and folder.exists():
        sys.exit(f"records: {folder.relative_to(ROOT)} holds no finished run (no spec/table.md); "
                 "wait for it, or run without --reuse")
    folder.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(shown(command) + "\n")
    made = tree()
    source.write_text(made + "\n")
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return shown(command), result.stdout + result.stderr, (time.time() - start) / 60, made


def read_runs(folder, bench):
    """{run name: (figures, first error line or '')} for every run folder of a bench."""
    return sweep_read.read_folder(folder, bench)


def status_of(figures, error):
    if error:
        return "failed: " + error[:100]
    if not figures:
        return "failed: no figure printed"
    return "ran"


def step_rst(command, output, minutes, made, runs, names, folder):
    lines = [command, ""]
    if made:
        lines += [f"It was run on the tree of {made}.", ""]
    if minutes is not None:
        lines += [f"The call took {minutes:.0f} minutes of wall time.", ""]
    if not runs:
        lines += ["No run folder was written. signoff printed:", "", "::", ""]
        lines += ["   " + line for line in output.splitlines()[-20:]] + [""]
        return lines
    lines += ["The figures of each run are listed below.", "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Run")
    lines += [f"     - {name}" for name in names]
    lines.append("     - Status")
    for run, (figures, error) in runs.items():
        lines.append(f"   * - ``{run}``")
        lines += [f"     - {figures.get(name, '')}" for name in names]
        lines.append(f"     - {status_of(figures, error)}")
    lines.append("")
    if any(error or not figures for figures, error in runs.values()):
        lines += ["A run failed. The last lines that signoff printed:", "", "::", ""]
        lines += ["   " + line for line in output.splitlines()[-12:]] + [""]
    table = folder / "spec" / "table.md"
    if table.exists():
        lines += ["signoff judged the configuration's rows on these runs as follows. It judges every "
                  "row that reads the bench at the settings of this run, so a row set at another "
                  "input power or supply (the sensitivity row at -15 dBm, say) is not a finding.",
                  "", "::", ""]
        lines += ["   " + line for line in table.read_text().splitlines()] + [""]
    return lines


# ------------------------------------------------------------------------------
# Drift reruns
# ------------------------------------------------------------------------------
def setting_values(run, names):
    """{setting: value as in the run name} for the swept settings of a run."""
    values = {}
    for name in names:
        found = re.search(rf"_{name}_([-+0-9.eE]+)(?:_|$)", run)
        if found:
            values[name] = found.group(1)
    return values


def drifting(runs):
    return [run for run, (figures, error) in runs.items() if "drifts" in error]


def rerun_drift(plan, index, bench, settings, runs, cores, reuse):
    """Rerun each drifting point with more settling cycles, grouped by corner.

    Returns [(command, output, minutes, runs, folder)] for the record.
    """
    swept = [setting.split("=")[0] for setting in settings]
    done = []
    pending = drifting(runs)
    for settle in plan.get("settle", []):
        if not pending:
            break
        by_corner = {}
        for run in pending:
            corner = run.split(f"_{swept[0]}_")[0] if swept else run
            values = setting_values(run, swept)
            group = by_corner.setdefault(corner, {name: [] for name in swept})
            for name, value in values.items():
                if value not in group[name]:
                    group[name].append(value)
        pending = []
        for corner, values in sorted(by_corner.items()):
            folder = ROOT / "build" / "records" / plan["name"] / f"{index}_{bench}_settle{settle}_{corner}"
            at = [f"{name}={','.join(values[name])}" for name in swept] + [f"settle_cycles={settle}"]
            points = math.prod(len(items) for items in values.values())
            command, output, minutes, made = run_step(plan["config"], bench, corner, at, None, folder,
                                                      max(1, min(cores, points)), reuse,
                                                      plan.get("schematic", False))
            rerun = read_runs(folder, bench)
            done.append((command, output, minutes, made, rerun, folder))
            pending += drifting(rerun)
    return done


# ------------------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------------------
def figure(figures, name):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        return None


def sweep_summary(all_runs, reruns, by_bench=None):
    lines = ["Sensitivity and dynamic range", "=============================", ""]
    lines += ["Each corner's figures are derived from the runs above by scripts/sweep_read.py. Sensitivity "
              "is the available power at which vout first reaches 1.0 V, interpolated linearly in dB. "
              "Dynamic range is the span of power delivered to the pins (pin_uw in dBm) over which PCE is "
              "at least 0.8 of the corner's peak, its ends interpolated linearly in dB between points. "
              "Where a point was rerun for drift, its rerun is used.", ""]
    chosen = sweep_read.best_runs(all_runs)
    corners = sorted({corner for corner, _ in chosen}, key=["tt", "ss", "ff"].index)
    summaries, problems, rows = {}, [], []
    for corner in corners:
        try:
            summary = sweep_read.summarize(sweep_read.corner_points(chosen, corner))
        except SweepError as problem:
            problems.append(f"At {corner} the figures could not be derived: {problem}.")
            rows.append([corner, "failed", "", "failed", "failed", "", "", ""])
            continue
        summaries[corner] = summary
        sensitivity = (f"{summary.sensitivity_dbm:.2f}" if summary.sensitivity_dbm is not None else "not reached")
        low = f"{summary.dr_low_dbm:.2f}" + (" (open)" if summary.low_open else "")
        high = f"{summary.dr_high_dbm:.2f}" + (" (open)" if summary.high_open else "")
        dr = f"{summary.dr_db:.2f}" + (" or more" if summary.low_open or summary.high_open else "")
        _, levels = corner_curve(all_runs, corner)
        crossing = sweep_read.mode_crossing(levels)
        rows.append([corner, f"{summary.peak_pce_pct:.1f}", f"{summary.peak_at_dbm:g}", sensitivity, dr, low, high,
                     f"{crossing:.2f}" if crossing is not None else "not swept"])
        for note in ([summary.sensitivity_note] if summary.sensitivity_note else []) + summary.notes:
            problems.append(f"At {corner} {note[0].lower() + note[1:] if note[1:2].islower() else note}.")

    for row in rows:
        row.append(model_range(row[0], problems))
    lines += ["The figures of each corner are listed below (extracted core), with the dynamic range of "
              "the real-number model fitted at the same corner by make model, from the parameter file "
              "build/model/galux_CORNER.params, swept over the points whose pin amplitude lies between "
              "its end knots.", ""]
    lines += ["The mode crossing is the available power at which G2 rises through the mean of RFN "
              "(g2_below_mv falls through zero), from the low-power into the high-power mode.", ""]
    lines += simple_table(["Corner", "Peak PCE (%)", "Peak at (dBm avail.)", "Sensitivity (dBm avail.)",
                           "Dynamic range (dB)", "From (dBm at pins)", "To (dBm at pins)", "Mode crossing (dBm avail.)",
                           "Model DR (dB)"], rows)
    lines += problems + ([""] if problems else [])
    if len(summaries) == len(corners) and summaries:
        worst_sensitivity, worst_range = sweep_read.worst(summaries)
        lines += [f"The worst sensitivity is at {worst_sensitivity} and the smallest dynamic range at "
                  f"{worst_range}.", ""]
    lines += rerun_list(reruns)
    return lines


def model_range(corner, problems):
    """The model's dynamic range at a corner, as the model bench reads it."""
    parameters = ROOT / "build" / "model" / f"galux_{corner}.params"
    if not parameters.exists():
        problems.append(f"At {corner} the model has no parameter file; make model CORNER={corner} writes it.")
        return "not fitted"
    try:
        rows = model_bench.sweep(ROOT / "build" / "records" / "sweep" / f"model_{corner}", parameters)
        inside = [row for row in rows if row["in_range"] and not math.isnan(row["pins_dbm"])]
        dr_db, _, _, _, low_open, high_open = fit.dynamic_range([row["pins_dbm"] for row in inside],
                                                                [row["pce_pct"] for row in inside])
    except (model_bench.BenchError, fit.FitError) as problem:
        problems.append(f"At {corner} the model's sweep failed: {problem}.")
        return "failed"
    return f"{dr_db:.2f}" + (" or more" if low_open or high_open else "")


def rerun_list(reruns):
    if not reruns:
        return ["No run was refused for drift, so no point was rerun with more settling cycles.", ""]
    lines = ["The points below drifted by more than 0.5 % and were rerun with more settling cycles "
             "(--at settle_cycles=N, against the deck's 2000).", ""]
    rows = []
    for _, _, _, _, runs, _ in reruns:
        for run, (figures, error) in runs.items():
            rows.append([f"``{run}``", figures.get("pce_pct", ""), figures.get("drift_pct", ""),
                         status_of(figures, error)])
    lines += simple_table(["Rerun", "pce_pct", "drift_pct", "Status"], rows)
    return lines


def loads_summary(all_runs, reruns, by_bench=None):
    lines = ["PCE against load", "================", ""]
    chosen = {}
    for run, (figures, error) in all_runs.items():
        found = re.search(r"rload_([-+0-9.eE]+)", run)
        if not found:
            continue
        settle = re.search(r"settle_cycles_(\d+)", run)
        rank = ("pce_pct" in figures and not error, int(settle.group(1)) if settle else 0)
        load = float(found.group(1))
        if load not in chosen or rank > chosen[load][0]:
            chosen[load] = (rank, run, figures, error)
    rows = []
    for load, (_, run, figures, error) in sorted(chosen.items()):
        pce, vout, pins = figure(figures, "pce_pct"), figure(figures, "vout_v"), figure(figures, "pin_uw")
        delivered = f"{10 * math.log10(pins / 1000):.2f}" if pins and pins > 0 else ""
        rows.append([f"{load / 1e3:g}", f"{vout:.3f}" if vout is not None else "failed",
                     f"{pce:.1f}" if pce is not None and not error else "failed", delivered,
                     f"{vout * vout / load * 1e6:.2f}" if vout is not None else ""])
    lines += ["The load's figures at -15 dBm, tt, are listed below (extracted core). Where a point was "
              "rerun for drift, its rerun is used.", ""]
    lines += simple_table(["Load (kOhm)", "VDD (V)", "PCE (%)", "At pins (dBm)", "Into load (uW)"], rows)
    lines += rerun_list(reruns)
    return lines


def weak_rf_summary(all_runs, reruns, by_bench=None):
    lines = ["Releases and chatter", "====================", ""]
    lines += ["Reset is released when RST_N rises at least once, and it chatters when it is asserted again "
              "after a release. Each run is judged below.", ""]
    rows = []
    for run, (figures, error) in all_runs.items():
        releases, again = figure(figures, "releases"), figure(figures, "reassertions")
        closes = figure(figures, "switch_closes")
        if error or releases is None or again is None or closes is None:
            rows.append([f"``{run}``", "failed", "failed", "failed", "failed"])
            continue
        released = f"yes, first at {figures['first_release_us']} us" if releases > 0 else "no"
        chatter = "yes" if again > 0 or releases > 1 else "no"
        rows.append([f"``{run}``", released, chatter, f"{closes:g}", f"{figure(figures, 'vdd_avg_v'):.3f}"])
    lines += simple_table(["Run", "Reset released", "Chatters", "Switch closures", "Mean VDD, 2nd half (V)"], rows)
    return lines


def dropout_summary(all_runs, reruns, by_bench=None):
    lines = ["VDD at the reset edge", "=====================", ""]
    lines += ["The rail and the delays at the RST_N falling edge after the RF is lost are listed below.", ""]
    rows = []
    for run, (figures, error) in all_runs.items():
        vdd, delay = figure(figures, "vdd_at_reset_v"), figure(figures, "off_to_reset_us")
        opened = figure(figures, "switch_opened")
        if error or vdd is None or delay is None or opened is None:
            rows.append([f"``{run}``", "failed", "failed", "failed"])
            continue
        rows.append([f"``{run}``", f"{vdd:.3f}", f"{delay:.3f}", "yes" if opened > 0 else "no"])
    lines += simple_table(["Run", "VDD at RST_N fall (V)", "RF off to RST_N fall (us)", "SW_ON opened"], rows)
    return lines


def crosscheck_summary(all_runs, reruns, by_bench):
    lines = ["Agreement", "=========", ""]
    lines += ["The co-simulated sequencer's figures are set against the transistor cells' below, with "
              "their differences. A corner agrees where the release times differ by at most 250 ns and "
              "VMCU and the rail at release by at most 10 mV.", ""]
    logic, cells = by_bench.get("wake", {}), by_bench.get("wake_cells", {})
    rows = []
    for corner in ("tt", "ss", "ff"):
        pair = [next((figures for run, (figures, error) in runs.items() if run.startswith(corner) and not error),
                     None) for runs in (logic, cells)]
        values = [[figure(figures or {}, name) for name in ("release_us", "vmcu_v", "vdd_release_v")]
                  for figures in pair]
        if any(value is None for side in values for value in side):
            rows.append([corner] + ["failed"] * 7)
            continue
        release = 1e3 * abs(values[0][0] - values[1][0])
        vmcu = 1e3 * abs(values[0][1] - values[1][1])
        rail = 1e3 * abs(values[0][2] - values[1][2])
        agree = "yes" if release <= 250 and vmcu <= 10 and rail <= 10 else "no"
        rows.append([corner, f"{values[0][0]:.3f} / {values[1][0]:.3f}", f"{release:.0f}",
                     f"{values[0][1]:.4f} / {values[1][1]:.4f}", f"{vmcu:.1f}",
                     f"{values[0][2]:.4f} / {values[1][2]:.4f}", f"{rail:.1f}", agree])
    lines += simple_table(["Corner", "Release (us), logic / cells", "Diff (ns)", "VMCU at 10 us (V)", "Diff (mV)",
                           "VDD at release (V)", "Diff (mV)", "Agree"], rows)
    return lines


def corner_curve(runs, corner):
    """Points and gate levels of one corner, the longest settled run of each power."""
    chosen = sweep_read.best_runs(runs)
    points = sweep_read.corner_points(chosen, corner)
    levels = [(pin, figures[name]) for (name_corner, pin), (_, figures, _) in sorted(chosen.items())
              if name_corner == corner for name in ("g2_below_mv",) if name in figures]
    return points, levels


def fx_summary(all_runs, reruns, by_bench):
    lines = ["Comparison at equal delivered power", "===================================", ""]
    low, high = FX_BAND_UW
    lines += [f"Each of the core's points that delivers {low:g} to {high:g} uW to the pins is set against the "
              "plain bridge's PCE at the same delivered power, and so are the band's two ends, interpolated on "
              "both curves. A point whose drift run was refused uses its drift rerun. The gate level is "
              "mean(RFN) minus mean(G2), positive where G2 sits under its pin's mean.", ""]
    fx_runs, core_runs = by_bench.get("pce_fx", {}), by_bench.get("pce", {})
    for rerun in reruns:
        for run, value in rerun[4].items():
            plain_rerun = rerun[5].name.split("_settle")[0].endswith("pce_fx")
            (fx_runs if plain_rerun else core_runs)[run] = value
    rows, verdicts = [], []
    for corner in ("tt", "ss", "ff"):
        try:
            core, levels = corner_curve(core_runs, corner)
            plain, _ = corner_curve(fx_runs, corner)
        except SweepError as problem:
            rows.append([corner, "failed", "", "", "", ""])
            verdicts.append(f"At {corner} the curves could not be read: {problem}.")
            continue
        marks = sorted({point.pin_uw for point in core if low <= point.pin_uw <= high} | {low, high})
        behind = []
        for delivered in marks:
            ours, theirs = sweep_read.pce_at(core, delivered), sweep_read.pce_at(plain, delivered)
            if ours is None or theirs is None:
                rows.append([corner, f"{delivered:.3f}", "outside" if ours is None else f"{ours:.1f}",
                             "outside" if theirs is None else f"{theirs:.1f}", "", ""])
                behind.append(f"{delivered:.3f} uW (not covered)")
                continue
            rows.append([corner, f"{delivered:.3f}", f"{ours:.1f}", f"{theirs:.1f}", f"{ours - theirs:+.1f}",
                         "ahead or level" if ours >= theirs else "behind"])
            if ours < theirs:
                behind.append(f"{delivered:.3f} uW ({ours - theirs:+.1f} points)")
        crossing = sweep_read.mode_crossing(levels)
        where = (f"G2 rises through its pin's mean at {crossing:.2f} dBm available" if crossing is not None
                 else "G2 does not cross its pin's mean inside the swept powers")
        verdicts.append(f"At {corner} the core is " + (f"behind at {', '.join(behind)}" if behind
                                                       else "at or ahead of the plain bridge at every mark")
                        + f", and {where}.")
    lines += simple_table(["Corner", "Delivered (uW)", "Core PCE (%)", "Plain FX PCE (%)", "Difference",
                           "Verdict"], rows)
    lines += verdicts + [""] + rerun_list(reruns)
    return lines


def sweep_2s_summary(all_runs, reruns, by_bench=None):
    """Both modes side by side, the single core's from make sweep's run folders."""
    lines = ["Both modes", "==========", ""]
    lines += ["Sensitivity, peak PCE and dynamic range are read as in the single core's sweep record "
              "(scripts/sweep_read.py). The single core's figures come from the run folders of make sweep "
              "under build/records/sweep, where they exist. The rail of each mode is compared at every swept "
              "power, and the mode with the higher rail is named.", ""]
    single_runs = sweep_read.read_plan(ROOT / "build" / "records" / "sweep", "pce")
    chosen = sweep_read.best_runs(all_runs)
    single = sweep_read.best_runs(single_runs) if single_runs else {}
    rows, problems, choice = [], [], []
    for corner in ("tt", "ss", "ff"):
        figures = []
        for runs in (chosen, single):
            try:
                figures.append(sweep_read.summarize(sweep_read.corner_points(runs, corner)))
            except SweepError as problem:
                figures.append(None)
                problems.append(f"At {corner} the {'two-stage' if runs is chosen else 'single-stage'} figures "
                                f"could not be derived: {problem}.")
        row = [corner]
        for summary in figures:
            if summary is None:
                row += ["not read", "", ""]
                continue
            row += [f"{summary.sensitivity_dbm:.2f}" if summary.sensitivity_dbm is not None else "not reached",
                    f"{summary.peak_pce_pct:.1f}", f"{summary.dr_db:.2f}"]
        rows.append(row)
        if single:
            try:
                two = {point.pin_dbm: point for point in sweep_read.corner_points(chosen, corner)}
                one = {point.pin_dbm: point for point in sweep_read.corner_points(single, corner)}
            except SweepError:
                continue
            for pin in sorted(set(two) & set(one)):
                better = "two-stage" if two[pin].vout_v > one[pin].vout_v else "single-stage"
                choice.append([corner, f"{pin:g}", f"{one[pin].vout_v:.3f}", f"{two[pin].vout_v:.3f}",
                               f"{one[pin].pce_pct:.1f}", f"{two[pin].pce_pct:.1f}", better])
    lines += simple_table(["Corner", "2s sensitivity (dBm avail.)", "2s peak PCE (%)", "2s DR (dB)",
                           "1s sensitivity (dBm avail.)", "1s peak PCE (%)", "1s DR (dB)"], rows)
    if choice:
        lines += ["The rail and PCE of both modes at each swept power follow.", ""]
        lines += simple_table(["Corner", "Available (dBm)", "1s vout (V)", "2s vout (V)", "1s PCE (%)",
                               "2s PCE (%)", "Higher rail"], choice)
    else:
        problems.append("No run folder of make sweep was found, so the modes are not compared.")
    lines += problems + ([""] if problems else []) + rerun_list(reruns)
    return lines


def oxide_0dbm_summary(all_runs, reruns, by_bench):
    lines = ["Both modes at 0 dBm", "===================", ""]
    lines += ["The highest oxide stress and drain forward bias of each mode at each corner follow, "
              "against the 2.0 V oxide limit.", ""]
    rows = []
    for corner in ("tt", "ss", "ff"):
        for bench, mode in (("clamp", "single-stage"), ("clamp_2s", "two-stage")):
            found = [(figures, error) for run, (figures, error) in by_bench.get(bench, {}).items()
                     if run.split("_")[0] == corner]
            if not found or found[0][1] or not found[0][0]:
                rows.append([corner, mode, "failed", "", "", ""])
                continue
            values = [figure(found[0][0], name) for name in ("rail_max_v", "oxide_max_v", "d7_forward_v")]
            oxide = values[1]
            rows.append([corner, mode] + ["missing" if value is None else f"{value:.3f}" for value in values]
                        + ["" if oxide is None else ("within" if oxide <= 2.0 else "over")])
    lines += simple_table(["Corner", "Mode", "Rail peak (V)", "Oxide (V)", "D7/D8 drain forward (V)",
                           "2.0 V limit"], rows)
    return lines


SUMMARIES = {"fx": fx_summary, "sweep": sweep_summary, "sweep_2s": sweep_2s_summary, "loads": loads_summary,
             "weak_rf": weak_rf_summary, "dropout": dropout_summary, "crosscheck": crosscheck_summary,
             "oxide_0dbm": oxide_0dbm_summary}


def simple_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plan", choices=sorted(PLANS))
    parser.add_argument("output")
    parser.add_argument("-j", "--cores", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read finished steps instead of running them")
    arguments = parser.parse_args()
    plan = dict(PLANS[arguments.plan], name=arguments.plan)

    source = tree()

    title = f"GALUX {plan['title']}"
    body = ["=" * len(title), title, "=" * len(title), "",
            f"Generated by ``make {arguments.plan}`` (scripts/records.py) on {source}. "
            "Do not edit; run the target again.", "", plan["about"],
            netlists(plan), ""]
    header = len(body) - 1
    trees = []
    failed = 0
    all_runs, all_reruns, by_bench = {}, [], {}
    for index, (bench, corners, settings, samples, names) in enumerate(plan["steps"], 1):
        folder = ROOT / "build" / "records" / arguments.plan / f"{index}_{bench}"
        command, output, minutes, made = run_step(plan["config"], bench, corners, settings, samples, folder,
                                                  arguments.cores, arguments.reuse, plan.get("schematic", False))
        runs = read_runs(folder, bench)
        reruns = rerun_drift(plan, index, bench, settings, runs, arguments.cores, arguments.reuse)
        heading = f"{index}. {bench} at {corners}"
        body += [heading, "=" * len(heading), ""] + step_rst(command, output, minutes, made, runs, names, folder)
        for number, (rerun_command, rerun_output, rerun_minutes, rerun_made, rerun_runs,
                     rerun_folder) in enumerate(reruns, 1):
            heading = f"{index}.{number}. Drift rerun of {bench}"
            body += [heading, "-" * len(heading), ""]
            body += step_rst(rerun_command, rerun_output, rerun_minutes, rerun_made, rerun_runs, names,
                             rerun_folder)
            runs_failed = [run for run, (figures, error) in rerun_runs.items() if error or not figures]
            failed += len(runs_failed)
            all_runs.update(rerun_runs)
        failed += sum(1 for figures, error in runs.values() if error or not figures) + (not runs)
        all_runs.update(runs)
        by_bench.setdefault(bench, {}).update(runs)
        all_reruns += reruns
        trees += [made] + [rerun[3] for rerun in reruns]
        print(f"records: {bench} at {corners}: {len(runs)} runs, {len(reruns)} drift reruns", flush=True)

    if same_circuit(trees):
        body.insert(header, same_circuit(trees))

    if plan.get("summary"):
        body += SUMMARIES[plan["summary"]](all_runs, all_reruns, by_bench)

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(body).rstrip() + "\n")
    print(f"records: wrote {arguments.output}, {failed} runs failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
