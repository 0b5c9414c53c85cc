#!/usr/bin/env python3
# ==============================================================================
# model_bench.py              Model fit, sweep and transistor check
# ==============================================================================
"""The model bench, run by signoff once a corner.

It simulates the corner's rectifier_core (the extraction of the drawn core)
and its clamp, detector and switch through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, fits model/galux_rnm.sv, sweeps the fitted model in Icarus,
runs the model's rail at 0 dBm with the switch open, and runs the -15 dBm
point of the pce bench apart, which is never a fit input. Any failure exits
non-zero.
"""

import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import fit  # noqa: E402
import spice_log  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# ------------------------------------------------------------------------------
# Drive plan
# ------------------------------------------------------------------------------
# Knots are closest where PCE turns over at low power. Each amplitude is held
# into rload and then into rload/2, settled for the cycles in SETTLES (new
# amplitude, load step). A new amplitude starts from the last one's state.
# Below about 1 V the gate-lowering diodes are off or only starting, and G1
# and G3 follow the rail through their 8 MOhm bleeds, about 600 cycles a time
# constant with the 8 x 8 um couplings, so those phases settle longest (0.4
# and 0.5 V at tt and ff, 0.6 and 0.75 V at ss). The first phase also brings
# the rail up from VDD_START and G5 and G6 up through their own 8 MOhm. The load step at 2.2 V is the slowest of the upper knots
# at ss.
# At 24 steps a cycle the fitted peak PCE moved by 0.44 points and the
# dynamic range by 0.23 dB at ss, so 27 are kept.
AMPLITUDES      = (0.40, 0.50, 0.60, 0.75, 0.95, 1.25, 1.65, 2.20, 2.90, 3.70)
SETTLES         = ((1500, 1000), (1500, 1000), (1000, 1000), (1000, 1000), (700, 600),
                   (300, 200),   (300, 200),   (300, 200),   (300, 200),   (300, 200))
RLOAD           = 100e3
CLOAD           = 5e-12
FIRST_SETTLE    = 2500
WINDOW          = 80
RAMP            = 10
STEPS_PER_CYCLE = 27
VDD_START       = 0.05
DRIVE_STRETCH   = (1, 3)

# Transistor point, the pce bench with a shorter settling and window
CHECK_DBM       = -15
CHECK_SETTLE    = 1000
CHECK_WINDOW    = 300

# Model sweep, available power, kept where the pins' amplitude lies between
# the end knots at every corner
SWEEP_DBM       = (-28.0, -5.0, 0.25)

# Model rail with the switch open, as the clamp bench drives the macro
RAIL_DBM        = 0
RAIL_SETTLED_V  = 1e-3


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=str(ROOT)))
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} in {folder}")
    return text


def includes(header, netlist, kit_cells=False):
    lines = [f".include {header}", f".include {netlist}"]
    if kit_cells:
        lines.append(f".include {pathlib.Path(os.environ['PDK_ROOT']) / KIT_CELLS}")
    return "\n".join(lines) + "\n"


def pwl(points):
    return " ".join(f"{time:.7e} {value:.6g}" for time, value in points)


def drive_deck(header, netlist, f0, stretch=1):
    amplitude_points, extra_points, window_starts = [(0, AMPLITUDES[0])], [(0, 0)], []
    cycles, phase = 0, 0
    for amplitude, settles in zip(AMPLITUDES, SETTLES, strict=True):
        for extra in (0, 1):
            if phase == 0:
                settle = FIRST_SETTLE * stretch
            else:
                settle = settles[extra] * stretch
                start = cycles / f0
                amplitude_points += [(start, amplitude_points[-1][1]), (start + RAMP / f0, amplitude)]
                extra_points += [(start, extra_points[-1][1]), (start + RAMP / f0, extra)]
            window_starts.append((cycles + settle) / f0)
            cycles += settle + WINDOW
            phase += 1
    tstop = cycles / f0
    step_max = 1 / (STEPS_PER_CYCLE * f0)
    steps = [
        f".param f0={f0} rload={RLOAD} cload={CLOAD} vdd_start={VDD_START}",
        f".param step_max={step_max} tstop={tstop}",
        f".csparam f0={f0}", f".csparam rload={RLOAD}", f".csparam window_cycles={WINDOW}",
        f".csparam phase_count={phase}", f".csparam step_max={step_max}", f".csparam tstop={tstop}",
        f"Vamp   amp   0 pwl({pwl(amplitude_points)})",
        f"Vextra extra 0 pwl({pwl(extra_points)})",
    ]
    windows = "compose window_starts values " + " ".join(f"{time:.7e}" for time in window_starts)
    deck = (ROOT / "benches" / "model_drive.spice").read_text().splitlines(True)
    return deck[0] + includes(header, netlist) + "".join(deck[1:]), "\n".join(steps) + "\n", windows + "\n", phase


def drive_run(folder, header, netlist, f0):
    """The staircase, run again with every settling stretched where a phase
    has not settled. Returns the phases and the stretch that served."""
    failure = None
    for stretch in DRIVE_STRETCH:
        deck, steps, windows, phases = drive_deck(header, netlist, f0, stretch)
        run = folder / f"stretch_{stretch}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "steps.spice").write_text(steps)
        (run / "windows.spice").write_text(windows)
        text = ngspice(run, deck)
        try:
            return fit.read_points(text, phases), stretch
        except fit.DriftError as drift:
            print(f"Drive run with settling x{stretch}: {drift}")
            failure = drift
    raise failure


def blocks_run(folder, header, netlist):
    deck = (ROOT / "benches" / "model_blocks.spice").read_text().splitlines(True)
    return fit.read_blocks(ngspice(folder, deck[0] + includes(header, netlist, True) + "".join(deck[1:])))


def check_run(folder, header, netlist):
    """The pce bench at -15 dBm on the same netlist. The deck's own drift bound
    still refuses a run that has not settled."""
    deck = (ROOT / "benches" / "pce.spice").read_text()
    core = ".include $ROOT/cells/rectifier_core.spice\n"
    if core not in deck:
        raise BenchError("benches/pce.spice no longer includes the core as expected")
    deck = deck.replace(core, includes(header, netlist))
    deck = deck.replace(".control\n", f".param pin_dbm = {CHECK_DBM}\n.param settle_cycles = {CHECK_SETTLE}\n"
                        f".param window_cycles = {CHECK_WINDOW}\n.control\n", 1)
    text = ngspice(folder, deck)
    try:
        figures = spice_log.figures(text, ("vout_v", "pce_pct"))
    except spice_log.SpiceLogError as problem:
        errors = [line for line in text.splitlines() if line.startswith("Error")]
        raise BenchError("the -15 dBm transistor point printed no PCE: " + (errors[0] if errors else str(problem)))
    return figures["vout_v"], figures["pce_pct"]


# ------------------------------------------------------------------------------
# Network of the benches
# ------------------------------------------------------------------------------
def deck_parameters(path, names):
    try:
        return spice_log.parameters(path.read_text(), names)
    except spice_log.SpiceLogError as problem:
        raise BenchError(f"{path.relative_to(ROOT)} sets no plain .param: {problem}") from None


def network():
    drive = deck_parameters(ROOT / "benches" / "rf_drive.spice", ("f0", "rsource", "q_coil"))
    match = deck_parameters(ROOT / "benches" / "match.spice", ("lmatch", "cshunt"))
    return {"f0_hz": drive["f0"], "rsource_ohm": drive["rsource"], "q_coil": drive["q_coil"],
            "lmatch_h": match["lmatch"], "cshunt_f": match["cshunt"], "rload_ohm": RLOAD}


# ------------------------------------------------------------------------------
# Model sweep in Icarus
# ------------------------------------------------------------------------------
def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "galux_sweep.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "galux_rnm.sv"),
                       str(ROOT / "model" / "galux_sweep.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog could not compile the model: " + result.stderr.strip()[:300])
    return binary


def run_model(binary, folder, arguments):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model error" in result.stdout:
        raise BenchError("the model run failed: " + (result.stdout + result.stderr).strip()[-300:])
    return result.stdout


def sweep(folder, parameters, pin_dbm=None, binary=None):
    """Steady states of the model over SWEEP_DBM, or at one input power.
    The model is compiled into folder unless a compiled one is given."""
    binary = binary or compile_model(folder)
    start, stop, step = SWEEP_DBM if pin_dbm is None else (pin_dbm, pin_dbm, 1.0)
    text = run_model(binary, folder, [f"+params={parameters}", f"+start={start}", f"+stop={stop}",
                                      f"+step={step}"])
    rows = []
    for line in text.splitlines():
        if line.startswith("sweep "):
            words = line.split()
            if len(words) != 7:
                raise BenchError(f"garbled sweep line: {line!r}")
            rows.append(dict(zip(("pin_dbm", "pins_dbm", "vdd_v", "pce_pct", "amplitude_v", "in_range"),
                                 map(float, words[1:]))))
    if not rows:
        raise BenchError("the model sweep printed no point")
    return rows


def open_rail(binary, folder, parameters):
    """Highest rail of the model in time at RAIL_DBM, switch open, from 0 V."""
    return read_rail(run_model(binary, folder, [f"+params={parameters}", f"+rail_dbm={RAIL_DBM}"]))


def read_rail(text):
    """The rail line of a model run: the highest rail, the final pin
    amplitude and whether it lies between the end knots."""
    lines = [line.split() for line in text.splitlines() if line.startswith("rail ")]
    if len(lines) != 1 or len(lines[0]) != 6:
        raise BenchError("the model's rail run printed no single rail line")
    try:
        highest, change, amplitude, in_range = (float(word) for word in lines[0][2:])
    except ValueError:
        raise BenchError(f"garbled rail line: {' '.join(lines[0])!r}") from None
    if not all(math.isfinite(value) for value in (highest, change, amplitude)):
        raise BenchError(f"the model's rail run gave a non-finite value: {' '.join(lines[0])!r}")
    if abs(change) > RAIL_SETTLED_V:
        raise BenchError(f"the model's rail at {RAIL_DBM} dBm still moved {1e3 * change:.2f} mV over its last us")
    return highest, amplitude, bool(in_range)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model: {missing} is not set; signoff sets it for a command bench", file=sys.stderr)
        return 2
    try:
        links = network()
        points, stretch = drive_run(folder / "drive", header, netlist, links["f0_hz"])
        knots = fit.fit_rectifier(points)
        clamp, figures = blocks_run(folder / "blocks", header, netlist)
        knee, slope = fit.fit_clamp(clamp)
        blocks = {"clamp_knee_v": knee, "clamp_ohm": slope, "clamp_idle_a": 1e-6 * figures["clamp_idle_ua"],
                  "pg_rise_v": figures["pg_rise_v"], "pg_fall_v": figures["pg_fall_v"], "pg_check_v": figures["pg_check_v"],
                  "detect_idle_a": 1e-6 * figures["detect_idle_ua"], "switch_ohm": figures["switch_ohm"]}
        parameters = folder / f"galux_{corner}.params"
        fit.write_parameters(parameters, corner, f"model/model_bench.py, the model bench at {corner} (make model CORNER={corner})",
                             links, blocks, knots)

        # Outside the end knots the model only holds them, so those points
        # are printed but take no part in the figures.
        binary = compile_model(folder / "model")
        rows = sweep(folder / "sweep", parameters, binary=binary)
        outside = [row["pin_dbm"] for row in rows if not row["in_range"]]
        dark = [row["pin_dbm"] for row in rows if math.isnan(row["pins_dbm"])]
        inside = [row for row in rows if row["in_range"] and not math.isnan(row["pins_dbm"])]
        if len(inside) < 3:
            raise BenchError(f"only {len(inside)} sweep points lie between the end knots")
        dr_db, peak, low, high, low_open, high_open = fit.dynamic_range([row["pins_dbm"] for row in inside],
                                                            [row["pce_pct"] for row in inside])
        model_point = sweep(folder / "check_model", parameters, CHECK_DBM, binary)[0]
        rail_v, rail_amplitude, rail_in_range = open_rail(binary, folder / "rail", parameters)
        vout_transistors, pce_transistors = check_run(folder / "check", header, netlist)
    except (fit.FitError, BenchError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    limited = [f"{knot['amplitude_v']:.2f}" for knot in knots if knot["limited"]]
    print(f"Drive run settled with every settling x{stretch}"
          + (f"; current-limited knots at A = {', '.join(limited)} V borrow kappa from the knot above, and "
             "their Rs is a lower bound" if limited else ""))
    print(f"Fit at {corner}: {len(knots)} knots from A = {knots[0]['amplitude_v']:.2f} to "
          f"{knots[-1]['amplitude_v']:.2f} V; clamp knee {knee:.3f} V, {slope:.0f} Ohm; "
          f"power-good {blocks['pg_rise_v']:.3f} / {blocks['pg_fall_v']:.3f} V, check {blocks['pg_check_v']:.3f} V; switch {blocks['switch_ohm']:.0f} Ohm")
    for knot in knots:
        print("knot " + " ".join(f"{name} {knot[name]:.4g}" for name in fit.KNOT_FIELDS))
    print(f"Model sweep {inside[0]['pin_dbm']} to {inside[-1]['pin_dbm']} dBm available, between the end "
          f"knots: PCE at least 0.8 of its "
          f"{peak:.1f} % peak from {low:.2f} to {high:.2f} dBm at the pins"
          + (", still above at an end of the sweep, so the range is a lower bound" if low_open or high_open else ""))
    if dark:
        print(f"The model conducts no power at {len(dark)} sweep points, from {min(dark)} to {max(dark)} dBm, "
              "which take no part in the figures")
    if outside:
        print(f"Model sweep left the fitted amplitudes at {len(outside)} points, from {min(outside)} to "
              f"{max(outside)} dBm, which take no part in the figures")
    print(f"At {CHECK_DBM} dBm: model {model_point['vdd_v']:.4f} V and {model_point['pce_pct']:.1f} %, "
          f"transistors {vout_transistors:.4f} V and {pce_transistors:.1f} %")
    print(f"At {RAIL_DBM} dBm with the switch open: model rail peaks at {rail_v:.4f} V, pin amplitude "
          f"{rail_amplitude:.3f} V"
          + ("" if rail_in_range else ", outside the fitted amplitudes, where the end knot's source is held"))
    print(f"dr_db = {dr_db:.3f}")
    print(f"peak_pce_pct = {peak:.2f}")
    print(f"vout_m15_v = {model_point['vdd_v']:.4f}")
    print(f"vout_error_pct = {100 * abs(model_point['vdd_v'] - vout_transistors) / vout_transistors:.3f}")
    print(f"rail_0dbm_v = {rail_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
