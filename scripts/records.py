#!/usr/bin/env python3
# ==============================================================================
# records.py                  Recorded runs outside sign-off
# ==============================================================================
"""Run a plan of benches through signoff sim and write its figures as RST.

    python3 scripts/records.py crossings doc/records/crossings.rst

Every run of a plan is listed, failures too: a run that printed an Error line
or no figure at all is written down as such. signoff's own row table of each
step is copied in as printed.
"""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)(?:\s|$)")

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------
# Each step: bench, corners, --at settings, samples (None keeps the rows' own),
# and the figures to tabulate.
CROSSING_RAIL = "ss_hot,ff_cold"
CROSSING_SUPPLY = "ss_hot,ff_cold,ff_hot_low,ss_cold_high"
IDLE_FIGURES = ["current_ua", "pgood_ua", "clamp_ua", "seq_ua", "released_frac"]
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
}


# ------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------
def netlists():
    config = (ROOT / "signoff" / "galux.toml").read_text()
    drawn = re.search(r'name\s*=\s*"rectifier_core"[^\[]*layout\s*=', config)
    if drawn:
        return "The rectifier core is simulated as its extracted layout, every other block as its schematic."
    return "Every block is simulated as its schematic."


def run_step(config, bench, corners, settings, samples, folder, cores):
    command = ["signoff", "sim", config, bench, "--corner", corners, "-j", str(cores), "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, result


def read_runs(folder, bench):
    """{run name: (figures, first error line or '')} for every run folder of a bench."""
    runs = {}
    for log in sorted((folder / "spec" / bench).glob("*/run.log")):
        figures, error = {}, ""
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line.strip())
            if found:
                figures[found.group(1)] = found.group(2)
            elif not error and re.match(r"\s*(Error|error)\b", line):
                error = line.strip()
        runs[log.parent.name] = (figures, error)
    return runs


def step_rst(command, result, runs, names, folder):
    lines = [" ".join(command[2:]).replace(str(ROOT) + "/", ""), ""]
    if not runs:
        lines += ["No run folder was written. signoff printed:", "", "::", ""]
        lines += ["   " + line for line in (result.stdout + result.stderr).splitlines()[-20:]] + [""]
        return lines
    lines += ["The figures of each run are listed below.", "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Run")
    lines += [f"     - {name}" for name in names]
    lines.append("     - Status")
    for run, (figures, error) in runs.items():
        lines.append(f"   * - ``{run}``")
        lines += [f"     - {figures.get(name, '')}" for name in names]
        if error:
            status = "failed: " + error[:100]
        elif not figures:
            status = "failed: no figure printed"
        else:
            status = "ran"
        lines.append(f"     - {status}")
    lines.append("")
    if any(error or not figures for figures, error in runs.values()):
        lines += ["A run failed. The last lines that signoff printed:", "", "::", ""]
        lines += ["   " + line for line in (result.stdout + result.stderr).splitlines()[-12:]] + [""]
    table = folder / "spec" / "table.md"
    if table.exists():
        lines += ["signoff judged the configuration's rows on these runs as follows. It judges every "
                  "row that reads the bench at the settings of this run, so a row set at another "
                  "input power or supply (the sensitivity row at -15 dBm, say) is not a finding.",
                  "", "::", ""]
        lines += ["   " + line for line in table.read_text().splitlines()] + [""]
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plan", choices=sorted(PLANS))
    parser.add_argument("output")
    parser.add_argument("-j", "--cores", type=int, default=4)
    arguments = parser.parse_args()
    plan = PLANS[arguments.plan]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    source = f"commit {commit}" + (" with uncommitted changes" if dirty else "")

    title = f"GALUX {plan['title']}"
    body = ["=" * len(title), title, "=" * len(title), "",
            f"Generated by ``make {arguments.plan}`` (scripts/records.py) on {source}. "
            "Do not edit; run the target again.", "", plan["about"],
            netlists(), ""]
    failed = 0
    for index, (bench, corners, settings, samples, names) in enumerate(plan["steps"], 1):
        folder = ROOT / "build" / "records" / arguments.plan / f"{index}_{bench}"
        command, result = run_step(plan["config"], bench, corners, settings, samples, folder, arguments.cores)
        runs = read_runs(folder, bench)
        failed += sum(1 for figures, error in runs.values() if error or not figures) + (not runs)
        heading = f"{index}. {bench} at {corners}"
        body += [heading, "=" * len(heading), ""] + step_rst(command, result, runs, names, folder)
        print(f"records: {bench} at {corners}: {len(runs)} runs", flush=True)

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(body).rstrip() + "\n")
    print(f"records: wrote {arguments.output}, {failed} runs failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
