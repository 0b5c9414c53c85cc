#!/usr/bin/env python3
# ==============================================================================
# run.py                      Known-answer tests of the pgood figures
# ==============================================================================
"""Feed known waveforms to the measurement lines of the pgood deck.

Each case drives the rails, the PG outputs, CHK and the reference node of the
pgood deck with PWL sources, includes benches/pgood_measure.spice after a
transient, runs plain ngspice and compares the printed figures with the
answer worked out here from the same waveforms.
"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from spice_run import deck, run_cases  # noqa: E402

ROOT = HERE.parents[2]
LINES = ROOT / "benches" / "pgood_measure.spice"
STOP = 86e-6
EDGE = 2e-9
HIGH = 1.8

# ------------------------------------------------------------------------------
# Rails, as the pgood deck drives them
# ------------------------------------------------------------------------------
# The main rail's last drop stops at a level that the deck sets from the check
# ramp. Here it is a parameter of each case.
RAMP_START = [(0, 0), (6e-6, 1.8), (7e-6, 1.8), (10.667e-6, 0.7), (12.233e-6, 1.17), (31.233e-6, 1.36),
              (58.233e-6, 1.09), (59.6e-6, 1.5), (60.2e-6, 1.5), (60.8e-6, 1.32), (79.8e-6, 1.13),
              (81.033e-6, 1.5), (82e-6, 1.5)]
RISE = [(0, 0), (0.45e-6, 1.8), (5e-6, 1.8), (7.667e-6, 1.0), (10e-6, 1.0), (35e-6, 1.5), (STOP, 1.5)]


def ramp(hold):
    """The main rail, falling at 0.3 V/us from 1.5 V after 82 us to hold."""
    return RAMP_START + [(82e-6 + (1.5 - hold) / 0.3e6, hold), (STOP, hold)]


def level(points, time):
    """A PWL waveform's value at a time."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def crossing(rail, pg_points, start, edge):
    """Rail level and time where a PG edge from start crosses half the rail."""
    low, high = start, start + edge
    rising = level(pg_points, high) > level(pg_points, low)
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = level(pg_points, middle) > 0.5 * level(rail, middle)
        if above == rising:
            high = middle
        else:
            low = middle
    return level(rail, low), low


def edges(switches):
    """PG from 0, switching between 0 and 1.8 V at each (time, up, edge)."""
    points = [(0, 0)]
    for time, up, edge in sorted(switches):
        points += [(time, 0 if up else HIGH), (time + edge, HIGH if up else 0)]
    return points


# ------------------------------------------------------------------------------
# Main detector
# ------------------------------------------------------------------------------
FAST_RISE, FAST_FALL, SLOW_RISE, SLOW_FALL = 4.4e-6, 9.2e-6, 22e-6, 45e-6
CHECK_RISE, CHECK_FALL, RELEASE, CHECK_ON = 59.2e-6, 70e-6, 80.8e-6, 85e-6
REF_LEVEL = 0.25

# PG takes 1 us to swing, so a crossing read against a quarter of the rail
# instead of half lands about 50 mV away. Its fall after CHK takes 2 ns.
PG_EDGE = 1e-6


def main_case(rising=True, check_falls=True, delay=150e-9, offset=-0.02, check_signal=True, released=True):
    """The main rail and PG. delay is None where PG stays high after CHK, and
    released False where PG stays low from the check ramp on."""
    switches = [(FAST_RISE, True, PG_EDGE), (FAST_FALL, False, PG_EDGE), (SLOW_RISE, True, PG_EDGE),
                (SLOW_FALL, False, PG_EDGE), (CHECK_RISE, True, PG_EDGE)]
    if check_falls:
        switches += [(CHECK_FALL, False, PG_EDGE)] + [(RELEASE, True, PG_EDGE)] * released
    if delay is not None and released:
        switches.append((CHECK_ON + delay, False, EDGE))
    pg = edges(switches) if rising else [(0, 0)]

    # The rail's hold follows the check level, which the PWL above it sets.
    check_v = crossing(RAMP_START, pg, CHECK_FALL, PG_EDGE)[0] if rising and check_falls else 1.25
    rail = ramp(check_v + offset)
    chk = [(0, 0), (59.8e-6, 0), (59.8e-6 + EDGE, 1.5), (80e-6, 1.5), (80e-6 + EDGE, 0),
           (CHECK_ON, 0), (CHECK_ON + EDGE, 2 * check_v)]
    sources = {"dd": ("v", "vdd", rail), "pg": ("v", "pg", pg), "ref": ("v", "xdut.ref", [(0, REF_LEVEL)])}
    if check_signal:
        sources["chk"] = ("v", "chk", chk)

    figures = ["rise_v", "fall_v", "hyst_mv", "vref_v", "fall_delay_us",
               "check_v", "check_margin_mv", "check_headroom_mv", "check_delay_ns"]
    if not rising:
        return sources, dict.fromkeys(figures)
    rise_v, _ = crossing(rail, pg, FAST_RISE, PG_EDGE)
    fall_v, fall_time = crossing(rail, pg, FAST_FALL, PG_EDGE)
    slow_rise, slow_rise_time = crossing(rail, pg, SLOW_RISE, PG_EDGE)
    slow_fall, _ = crossing(rail, pg, SLOW_FALL, PG_EDGE)
    static_time = 7e-6 + (1.8 - slow_fall) / 0.3e6
    answer = {"rise_v": rise_v, "fall_v": fall_v, "hyst_mv": 1000 * (slow_rise - slow_fall),
              "vref_v": level(rail, slow_rise_time) - REF_LEVEL, "fall_delay_us": 1e6 * (fall_time - static_time),
              "check_v": check_v, "check_margin_mv": 1000 * (check_v - fall_v),
              "check_headroom_mv": 1000 * (slow_rise - check_v)}

    # CHK and PG each cross half of the rail.
    answer["check_delay_ns"] = None
    if delay is not None and check_signal and released:
        check_start = crossing(rail, chk, CHECK_ON, EDGE)[1]
        answer["check_delay_ns"] = 1e9 * (crossing(rail, pg, CHECK_ON + delay, EDGE)[1] - check_start)
    return sources, answer


# ------------------------------------------------------------------------------
# Copy on the fast rise
# ------------------------------------------------------------------------------
def rise_copy(rail, bump, pulse, pulse_level, legal, fall, threshold_at):
    """A bump below 0.5 V, an early pulse, the late rise, the fall and the rise on the slow ramp."""
    points = [(0, 0), (bump, 0), (bump + EDGE, 0.2), (bump + 20e-9, 0.2), (bump + 20e-9 + EDGE, 0)]
    if pulse is not None:
        points += [(pulse, 0), (pulse + EDGE, pulse_level), (pulse + 20e-9, pulse_level), (pulse + 20e-9 + EDGE, 0)]
    points += [(legal, 0), (legal + EDGE, HIGH), (fall, HIGH), (fall + EDGE, 0)]
    if threshold_at is not None:
        points += [(threshold_at, 0), (threshold_at + EDGE, HIGH)]
    early = 0.0 if pulse is None else pulse_level / level(rail, pulse + EDGE)
    return points, early


def with_copy(case, pulse_level=0.1, threshold_at=25e-6):
    """A main case with the copy's rail and PG beside it, and the copy's answer."""
    sources, answer = case
    pg, early = rise_copy(RISE, 0.075e-6, 0.25e-6, pulse_level, 0.4e-6, 6e-6, threshold_at)
    sources = {**sources, "dd_rise": ("v", "vdd_rise", RISE), "pg_rise": ("v", "pg_rise", pg)}
    return sources, {**answer, "pg_early_frac": None if threshold_at is None else early}


def refused(case, *names):
    """A case whose refusal prints an error line, so only the refused figures are judged."""
    sources, _ = case
    return sources, dict.fromkeys(names)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
CHECK_FIGURES = ("check_v", "check_margin_mv", "check_headroom_mv", "check_delay_ns")
CASES = [
    # name, (sources, answer); None in the answer: the figure must be refused
    ("thresholds", with_copy(main_case())),
    ("pg_never_rises", main_case(rising=False)),
    ("early_pulse_high", with_copy(main_case(), pulse_level=0.4)),
    ("copy_never_reaches_threshold", refused(with_copy(main_case(), threshold_at=None), "pg_early_frac")),
    ("slow_check", with_copy(main_case(delay=600e-9))),
    ("check_never_falls", refused(with_copy(main_case(check_falls=False)), *CHECK_FIGURES)),
    ("check_never_answers", with_copy(main_case(delay=None))),
    ("pg_low_before_check", with_copy(main_case(released=False))),
    ("rail_too_low_at_check", refused(with_copy(main_case(offset=-0.03)), "check_delay_ns")),
    ("rail_too_high_at_check", refused(with_copy(main_case(offset=-0.01)), "check_delay_ns")),
    ("no_check_signal", refused(with_copy(main_case(check_signal=False)), "check_delay_ns")),
]


def main():
    runs = [(name, deck(f"{name} known-answer case", sources, STOP, LINES), answer)
            for name, (sources, answer) in CASES]
    return run_cases("pgood_measure", runs)


if __name__ == "__main__":
    sys.exit(main())
