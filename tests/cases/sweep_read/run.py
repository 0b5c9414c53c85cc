#!/usr/bin/env python3
# ==============================================================================
# run.py                      Known-answer tests of the sweep reading
# ==============================================================================
"""Feed scripts/sweep_read.py curves with known sensitivity and dynamic range."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "scripts"))
sys.path.insert(0, str(HERE.parent))
from spice_run import run_checks  # noqa: E402
import sweep_read  # noqa: E402
from sweep_read import Point, Summary, SweepError  # noqa: E402

POWERS = [-25 + 2.5 * index for index in range(11)]
TOLERANCE = 0.01


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
# The pins receive 2 dB less than is available. vout crosses 1.0 V at
# -13.75 dBm available. PCE is a triangle of 80 % at -12 dBm delivered falling
# 4 % a dB, so 0.8 of the peak is met from -16 to -8 dBm, 8 dB.
def triangle(power):
    delivered = power - 2
    return Point(pin_dbm=power, vout_v=1 + 0.08 * (power + 13.75),
                 pce_pct=80 - 4 * abs(delivered + 12), pin_uw=1000 * 10 ** (delivered / 10))


# PCE still rising at the top of the sweep
def rising(power):
    delivered = power - 2
    return Point(pin_dbm=power, vout_v=0.3, pce_pct=60 + 0.5 * power, pin_uw=1000 * 10 ** (delivered / 10))


def figures(point):
    return {"vout_v": f"{point.vout_v:g}", "pce_pct": f"{point.pce_pct:g}", "pin_uw": f"{point.pin_uw:g}"}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def near(value, answer):
    return value is not None and abs(value - answer) <= TOLERANCE


def case_known_curve():
    summary = sweep_read.summarize([triangle(power) for power in POWERS])
    problems = []
    if not near(summary.sensitivity_dbm, -13.75):
        problems.append(f"sensitivity {summary.sensitivity_dbm} dBm, not -13.75")
    if not near(summary.dr_db, 8.0) or not near(summary.dr_low_dbm, -16.0) or not near(summary.dr_high_dbm, -8.0):
        problems.append(f"range {summary.dr_low_dbm} to {summary.dr_high_dbm} dBm ({summary.dr_db} dB), not -16 to -8")
    if summary.low_open or summary.high_open or summary.notes:
        problems.append("an end is reported open")
    if not near(summary.peak_pce_pct, 80.0) or not near(summary.peak_at_dbm, -10.0):
        problems.append(f"peak {summary.peak_pce_pct} % at {summary.peak_at_dbm} dBm")
    return problems


def case_either_order():
    forward = sweep_read.summarize([triangle(power) for power in POWERS])
    backward = sweep_read.summarize([triangle(power) for power in reversed(POWERS)])
    if (forward.sensitivity_dbm, forward.dr_db) != (backward.sensitivity_dbm, backward.dr_db):
        return [f"reversed points give {backward.sensitivity_dbm} dBm and {backward.dr_db} dB"]
    return []


def case_open_end():
    summary = sweep_read.summarize([rising(power) for power in POWERS])
    problems = []
    if not summary.high_open or summary.low_open:
        problems.append(f"open ends low {summary.low_open}, high {summary.high_open}")
    if not near(summary.dr_high_dbm, -2.0):
        problems.append(f"high end {summary.dr_high_dbm} dBm, not the last point's -2")
    # 0.8 of the 60 % peak is 48 %, reached at -24 dBm available, -26 delivered
    if not near(summary.dr_low_dbm, -26.0):
        problems.append(f"low end {summary.dr_low_dbm} dBm, not -26")
    if not any("lower bound" in note for note in summary.notes):
        problems.append("no lower-bound note")
    if summary.sensitivity_dbm is not None or "never reaches" not in summary.sensitivity_note:
        problems.append("a rail of 0.3 V gives a sensitivity")
    return problems


def case_worst_both_orders():
    first = Summary(peak_pce_pct=70, peak_at_dbm=-10, sensitivity_dbm=-14.0, dr_db=8.0)
    second = Summary(peak_pce_pct=70, peak_at_dbm=-10, sensitivity_dbm=-12.0, dr_db=10.0)
    problems = []
    for summaries in ({"tt": first, "ss": second}, {"ss": second, "tt": first}):
        picked = sweep_read.worst(summaries)
        if picked != ("ss", "tt"):
            problems.append(f"order {list(summaries)} picks {picked}, not ('ss', 'tt')")
    unreached = Summary(peak_pce_pct=70, peak_at_dbm=-10, dr_db=9.0)
    for summaries in ({"tt": first, "ff": unreached}, {"ff": unreached, "tt": first}):
        if sweep_read.worst(summaries)[0] != "ff":
            problems.append("a corner whose rail never reaches 1.0 V is not the worst")
    return problems


def case_reads_reruns():
    first = triangle(-15)
    runs = {
        "tt_pin_dbm_-15.0": ({"vout_v": "0.9", "pin_uw": "20"}, "Error: VDD drifts 0.7 % over the measuring window"),
        "tt_pin_dbm_-15.0_settle_cycles_12000": (figures(first), ""),
        "tt_pin_dbm_-12.5": (figures(triangle(-12.5)), ""),
    }
    chosen = sweep_read.best_runs(runs)
    points = sweep_read.corner_points(chosen, "tt")
    problems = []
    if chosen[("tt", -15.0)][0] != "tt_pin_dbm_-15.0_settle_cycles_12000":
        problems.append(f"kept {chosen[('tt', -15.0)][0]} over the rerun")
    if len(points) != 2 or not near(points[0].pce_pct, first.pce_pct):
        problems.append(f"points {points}")
    return problems


def must_fail(action):
    try:
        action()
    except SweepError:
        return []
    return ["gave a figure"]


def case_missing_figure():
    return must_fail(lambda: sweep_read.point_from_figures(-15, {"vout_v": "0.9", "pin_uw": "20"}))


def case_garbled_figure():
    return must_fail(lambda: sweep_read.point_from_figures(-15, {"vout_v": "0.9", "pce_pct": "5.1.2", "pin_uw": "20"}))


def case_refused_run():
    log = "vout_v = 0.9\npin_uw = 20\nError: VDD drifts 0.7 % over the measuring window\n"
    runs = {"tt_pin_dbm_-15.0": sweep_read.read_log(log), "tt_pin_dbm_-12.5": (figures(triangle(-12.5)), "")}
    return must_fail(lambda: sweep_read.corner_points(sweep_read.best_runs(runs), "tt"))


def case_garbled_name():
    return must_fail(lambda: sweep_read.best_runs({"tt_rload_30000.0": ({}, "")}))


# The triangle delivers 2 dB under the available power, so -19 dBm delivered
# (12.59 uW) lies between its -17.5 and -15 dBm points, at 52 % by the line.
def case_pce_at_known():
    points = [triangle(power) for power in POWERS]
    problems = []
    for order in (points, list(reversed(points))):
        got = sweep_read.pce_at(order, 1000 * 10 ** (-19 / 10))
        if not near(got, 52.0):
            problems.append(f"PCE at -19 dBm delivered reads {got}, not 52")
    if sweep_read.pce_at(points, 1000 * 10 ** (-40 / 10)) is not None:
        problems.append("a power under the sweep gives a figure")
    return problems


def case_pce_at_garbled():
    return must_fail(lambda: sweep_read.pce_at([triangle(power) for power in POWERS], float("nan")))


# The gate stands 30 mV under its pin's mean at -22.5 dBm and 10 mV over it
# at -20 dBm, so it crosses three quarters of the way, at -20.625 dBm. A later
# rise stays uncounted.
def case_mode_crossing():
    levels = [(-25, 40.0), (-22.5, 30.0), (-20, -10.0), (-17.5, -50.0), (-15, 5.0)]
    problems = []
    for order in (levels, list(reversed(levels))):
        got = sweep_read.mode_crossing(order)
        if not near(got, -20.625):
            problems.append(f"crossing at {got} dBm, not -20.625")
    if sweep_read.mode_crossing([(-25, -1.0), (-20, -5.0)]) is not None:
        problems.append("a gate never under its pin's mean gives a crossing")
    problems += must_fail(lambda: sweep_read.mode_crossing([(-25, "3.0.1"), (-20, -5.0)]))
    return problems


CASES = [case_pce_at_known, case_pce_at_garbled, case_mode_crossing, case_known_curve, case_either_order, case_open_end, case_worst_both_orders, case_reads_reruns,
         case_missing_figure, case_garbled_figure, case_refused_run, case_garbled_name]


def main():
    return run_checks("sweep_read", [(case.__name__[5:], case) for case in CASES])


if __name__ == "__main__":
    sys.exit(main())
