#!/usr/bin/env python3
# ==============================================================================
# run.py                      Known-answer tests of the model fit
# ==============================================================================
"""Known-answer tests of model/fit.py and of the model's steady state.

A synthetic rectifier with known knots writes the drive lines that the fit
reads, and the fit must give the knots back. The model's sweep in Icarus is
compared with the same equations solved here with complex numbers.
"""

import cmath
import math
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

import model_bench  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases"))
from spice_run import run_checks  # noqa: E402

KNOTS = [
    dict(amplitude_v=0.5, vth_v=0.20, rs_ohm=40e3, leak_a=0.3e-6, kappa=0.80, cin_f=72e-15),
    dict(amplitude_v=1.0, vth_v=0.12, rs_ohm=12e3, leak_a=1.5e-6, kappa=0.84, cin_f=70e-15),
    dict(amplitude_v=2.0, vth_v=0.08, rs_ohm=9e3, leak_a=5.0e-6, kappa=0.90, cin_f=69e-15),
    dict(amplitude_v=3.5, vth_v=0.10, rs_ohm=7e3, leak_a=20e-6, kappa=0.96, cin_f=71e-15),
]
NETWORK = dict(f0_hz=433e6, rsource_ohm=50.0, q_coil=40.0, lmatch_h=297.6e-9, cshunt_f=156.8e-15,
               rload_ohm=100e3)
BLOCKS = dict(clamp_knee_v=1.7, clamp_ohm=680.0, clamp_idle_a=0.65e-6, pg_rise_v=1.28, pg_fall_v=1.19, pg_check_v=1.24,
              detect_idle_a=0.48e-6, switch_ohm=130.0)
RLOAD = 100e3


# ------------------------------------------------------------------------------
# Synthetic drive run
# ------------------------------------------------------------------------------
def drive_lines(knots, order=(1, 2), drift=0.0):
    """fit_point lines of the known source, each amplitude into rload/order."""
    lines, phase = [], 0
    for knot in knots:
        for divider in order:
            rload = RLOAD / divider
            amplitude = knot["amplitude_v"]
            vdd = (amplitude - knot["vth_v"] - knot["rs_ohm"] * knot["leak_a"]) / (1 + knot["rs_ohm"] / rload)
            pins = knot["kappa"] * amplitude * (vdd / rload + knot["leak_a"])
            conductance = 2 * pins / amplitude ** 2
            lines.append(f"fit_point {phase} {amplitude} {rload} {vdd} {pins} {conductance} {knot['cin_f']} {drift}")
            phase += 1
    return "ngspice banner\n" + "\n".join(lines) + "\n"


def close(got, want, tolerance):
    return abs(got - want) <= tolerance * abs(want)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def case_recovers():
    knots = fit.fit_rectifier(fit.read_points(drive_lines(KNOTS), 2 * len(KNOTS)))
    problems = []
    for want, got in zip(KNOTS, knots):
        for name in fit.KNOT_FIELDS:
            if not close(got[name], want[name], 1e-4):
                problems.append(f"A = {want['amplitude_v']} V: {name} {got[name]:.5g} against {want[name]:.5g}")
    return problems


def case_current_limited():
    """A bottom knot that is nearly a current source borrows kappa from above."""
    knots = [dict(KNOTS[0], rs_ohm=50e6, vth_v=-9.0, leak_a=0.03e-6)] + KNOTS[1:]
    fitted = fit.fit_rectifier(fit.read_points(drive_lines(knots), 2 * len(knots)))
    problems = []
    if not fitted[0]["limited"] or any(knot["limited"] for knot in fitted[1:]):
        problems.append("limited knots: " + str([knot["limited"] for knot in fitted]))
    if fitted[0]["kappa"] != fitted[1]["kappa"]:
        problems.append(f"kappa {fitted[0]['kappa']:.4g} not borrowed from {fitted[1]['kappa']:.4g}")
    if not fitted[0]["rs_ohm"] < 50e6:
        problems.append(f"Rs {fitted[0]['rs_ohm']:.4g} is not below the true 50 MOhm")
    return problems


def expect_failure(action, name):
    try:
        action()
    except fit.FitError:
        return []
    return [f"{name} was accepted"]


def case_swapped_loads():
    return expect_failure(lambda: fit.fit_rectifier(fit.read_points(drive_lines(KNOTS, (2, 1)), 8)),
                          "heavy load before light")


def case_garbled_line():
    text = drive_lines(KNOTS).replace("fit_point 3 ", "fit_point 3 x", 1)
    return expect_failure(lambda: fit.read_points(text, 8), "a garbled drive line")


def case_missing_phase():
    text = "\n".join(line for line in drive_lines(KNOTS).splitlines() if not line.startswith("fit_point 5 "))
    return expect_failure(lambda: fit.read_points(text, 8), "a run with a phase missing")


def case_drift():
    return expect_failure(lambda: fit.read_points(drive_lines(KNOTS, drift=0.8), 8), "a drifting run")


def case_dynamic_range():
    """PCE = 80 - 4|P + 15|, so PCE >= 64 from -19 to -11 dBm: 8 dB."""
    powers = [-30 + 0.5 * step for step in range(61)]
    pce = [80 - 4 * abs(power + 15) for power in powers]
    problems = []
    dr_db, peak, low, high, low_open, high_open = fit.dynamic_range(powers[::-1], pce[::-1])
    if not (close(dr_db, 8.0, 1e-6) and close(low, -19, 1e-6) and close(high, -11, 1e-6)
            and not low_open and not high_open):
        problems.append(f"triangle: {dr_db:.4f} dB from {low} to {high}, open {low_open} {high_open}")
    # Unequal slopes, then mirrored: 2 dB below the peak and 6 dB above
    steep = [80 - (8 * (-15 - power) if power < -15 else 8 * (power + 15) / 3) for power in powers]
    for name, values in (("steep below", steep), ("steep above", steep[::-1])):
        dr_db, *_ = fit.dynamic_range(powers, values)
        if not close(dr_db, 8.0, 1e-6):
            problems.append(f"{name}: {dr_db:.4f} dB against 8")
    dr_db, peak, low, high, low_open, high_open = fit.dynamic_range(powers[:25], pce[:25])
    if low_open or not high_open or not close(high, -18, 1e-6):
        problems.append(f"rising edge only: ends at {high} dBm, open {low_open} {high_open}")
    return problems + expect_failure(lambda: fit.dynamic_range([-20, -20, -10], [50, 60, 55]),
                                     "a sweep with a repeated power")


# ------------------------------------------------------------------------------
# Model steady state against the equations
# ------------------------------------------------------------------------------
def steady_reference(pin_dbm):
    """Pin amplitude and rail solved by bisection on the same equations."""
    w = 2 * math.pi * NETWORK["f0_hz"]
    zs = NETWORK["rsource_ohm"] + 2 * w * NETWORK["lmatch_h"] / NETWORK["q_coil"] + 2j * w * NETWORK["lmatch_h"]
    es = math.sqrt(8 * NETWORK["rsource_ohm"] * 1e-3 * 10 ** (pin_dbm / 10))

    def state(amplitude):
        knot = fit.knot_at(KNOTS, amplitude)
        vdd, pins = fit.rail(KNOTS, amplitude, RLOAD)
        admittance = 2 * pins / amplitude ** 2 + 1j * w * (knot["cin_f"] + NETWORK["cshunt_f"])
        return abs(es / (1 + zs * admittance)) - amplitude, vdd

    # The network's resonance lifts the pins far above the source EMF
    low, high = 1e-3, 100 * es
    if state(high)[0] > 0:
        raise RuntimeError("no root below 100 times the source EMF")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if state(middle)[0] > 0:
            low = middle
        else:
            high = middle
    return middle, state(middle)[1]


def case_model_steady(folder):
    parameters = folder / "known.params"
    fit.write_parameters(parameters, "tt", "the model fit tests", NETWORK, BLOCKS, KNOTS)
    binary = folder / "sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "galux_rnm.sv"),
                               str(ROOT / "model" / "galux_sweep.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        return ["iverilog failed: " + compiled.stderr.strip()[:200]]
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", "+start=-24", "+stop=-6",
                             "+step=6"], capture_output=True, text=True)
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("sweep ")]
    if result.returncode != 0 or len(rows) != 4:
        return [f"the sweep printed {len(rows)} rows of 4: {result.stdout.strip()[-200:]}"]
    problems = []
    for row in rows:
        pin_dbm, vdd, amplitude = float(row[1]), float(row[3]), float(row[5])
        want_amplitude, want_vdd = steady_reference(pin_dbm)
        if not (close(amplitude, want_amplitude, 1e-3) and close(vdd, want_vdd, 1e-3)):
            problems.append(f"{pin_dbm} dBm: A {amplitude:.5f} V and V {vdd:.5f} V against "
                            f"{want_amplitude:.5f} and {want_vdd:.5f}")
    return problems


def rail_reference(pin_dbm, blocks):
    """Settled rail with the switch open: the source into the clamp and the
    idle currents, the pin amplitude found by bisection as above."""
    w = 2 * math.pi * NETWORK["f0_hz"]
    zs = NETWORK["rsource_ohm"] + 2 * w * NETWORK["lmatch_h"] / NETWORK["q_coil"] + 2j * w * NETWORK["lmatch_h"]
    es = math.sqrt(8 * NETWORK["rsource_ohm"] * 1e-3 * 10 ** (pin_dbm / 10))
    idle = (blocks["clamp_idle_a"] + blocks["detect_idle_a"]) / 1.5
    knee, slope = blocks["clamp_knee_v"], blocks["clamp_ohm"]

    def state(amplitude):
        knot = fit.knot_at(KNOTS, amplitude)
        source = amplitude - knot["vth_v"] - knot["rs_ohm"] * knot["leak_a"]
        vdd = source / (1 + knot["rs_ohm"] * idle)
        if vdd > knee:
            vdd = (source + knot["rs_ohm"] * knee / slope) / (1 + knot["rs_ohm"] * (idle + 1 / slope))
        forward = (amplitude - knot["vth_v"] - vdd) / knot["rs_ohm"]
        admittance = 2 * knot["kappa"] * forward / amplitude + 1j * w * (knot["cin_f"] + NETWORK["cshunt_f"])
        return abs(es / (1 + zs * admittance)) - amplitude, vdd

    low, high = 1e-3, 100 * es
    for _ in range(200):
        middle = 0.5 * (low + high)
        if state(middle)[0] > 0:
            low = middle
        else:
            high = middle
    return middle, state(middle)[1]


def case_model_rail(folder):
    """The model's open-switch rail at 0 dBm against the equations, with the
    clamp's knee and slope each moved in turn, so that a swapped or ignored
    clamp parameter shows."""
    binary = model_bench.compile_model(folder / "rail_model")
    problems = []
    for name, blocks in (("clean", BLOCKS), ("knee raised", dict(BLOCKS, clamp_knee_v=2.2)),
                         ("slope doubled", dict(BLOCKS, clamp_ohm=1360.0))):
        parameters = folder / "rail.params"
        fit.write_parameters(parameters, "tt", "the model fit tests", NETWORK, blocks, KNOTS)
        want_amplitude, want_vdd = rail_reference(0, blocks)
        vdd, amplitude, _ = model_bench.open_rail(binary, folder / "rail", parameters)
        if not (close(vdd, want_vdd, 1e-3) and close(amplitude, want_amplitude, 1e-3)):
            problems.append(f"{name}: rail {vdd:.5f} V at A {amplitude:.5f} V against {want_vdd:.5f} V at "
                            f"{want_amplitude:.5f} V")
    return problems


def case_rail_refused():
    """A cut, non-finite or unsettled rail line must stop the bench."""
    problems = []
    for name, text in (("a cut rail line", "rail 0.000 1.8"), ("a missing rail line", "sweep -15 1 2"),
                       ("a non-finite rail", "rail 0.000 nan 0.0 3.0 1"),
                       ("an unsettled rail", "rail 0.000 1.8 0.004 3.0 1")):
        try:
            model_bench.read_rail(text)
            problems.append(f"{name} was accepted")
        except model_bench.BenchError:
            pass
    return problems


def model_refuses(folder, parameters, name):
    result = subprocess.run(["vvp", "-n", str(folder / "sweep.vvp"), f"+params={parameters}", "+start=-15",
                             "+stop=-15", "+step=1"], capture_output=True, text=True)
    if "model error" not in result.stdout or result.returncode == 0:
        return [f"the model read {name} without an error (exit {result.returncode})"]
    return []


def case_model_garbled(folder):
    path = folder / "garbled.params"
    fit.write_parameters(path, "tt", "the model fit tests", NETWORK, BLOCKS, KNOTS)
    path.write_text(path.read_text().replace("knot 1.0", "knot one", 1))
    return model_refuses(folder, path, "a garbled parameter file")


def case_model_missing(folder):
    return model_refuses(folder, folder / "missing.params", "a missing parameter file")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    with tempfile.TemporaryDirectory(prefix="model_fit_") as name:
        folder = pathlib.Path(name)
        cases = [("recovers known knots", case_recovers), ("swapped loads fail", case_swapped_loads),
                 ("current-limited knot", case_current_limited),
                 ("garbled line fails", case_garbled_line), ("missing phase fails", case_missing_phase),
                 ("drift fails", case_drift),
                 ("dynamic range", case_dynamic_range),
                 ("model steady state", lambda: case_model_steady(folder)),
                 ("model refuses a garbled file", lambda: case_model_garbled(folder)),
                 ("model refuses a missing file", lambda: case_model_missing(folder)),
                 ("model rail at 0 dBm", lambda: case_model_rail(folder)),
                 ("rail line refused", case_rail_refused)]
        return run_checks("model_fit", cases)


if __name__ == "__main__":
    sys.exit(main())
