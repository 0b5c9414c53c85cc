#!/usr/bin/env python3
# ==============================================================================
# run.py                      Known-answer tests of the pgood figures
# ==============================================================================
"""Feed known waveforms to the measurement lines of the pgood deck.

Each case drives the rails, the PG outputs and the reference node of the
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
STOP = 117e-6
EDGE = 2e-9
HIGH = 1.8

# ------------------------------------------------------------------------------
# Rails, as the pgood deck drives them
# ------------------------------------------------------------------------------
RAMP = [(0, 0), (6e-6, 1.8), (7e-6, 1.8), (10.667e-6, 0.7), (12e-6, 1.1), (57e-6, 1.55), (117e-6, 0.95)]
RISE1 = [(0, 0), (1.8e-6, 1.8), (5e-6, 1.8), (7.667e-6, 1.0), (10e-6, 1.0), (35e-6, 1.5), (117e-6, 1.5)]
RISE4 = [(0, 0), (0.45e-6, 1.8), (5e-6, 1.8), (7.667e-6, 1.0), (10e-6, 1.0), (35e-6, 1.5), (117e-6, 1.5)]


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


def edges(rises, falls, edge):
    """PG from 0, switching between 0 and 1.8 V with the given edge."""
    points = [(0, 0)]
    for time, up in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        points += [(time, 0 if up else HIGH), (time + edge, HIGH if up else 0)]
    return points


# ------------------------------------------------------------------------------
# Main detector
# ------------------------------------------------------------------------------
FAST_RISE, FAST_FALL, SLOW_RISE, SLOW_FALL = 4.4e-6, 9.2e-6, 30e-6, 92e-6
REF_LEVEL = 0.25

# PG takes 1 us to swing, so a crossing read against a quarter of the rail
# instead of half lands about 50 mV away.
PG_EDGE = 1e-6


def main_case(rising=True):
    pg = edges([FAST_RISE, SLOW_RISE], [FAST_FALL, SLOW_FALL], PG_EDGE) if rising else [(0, 0)]
    sources = {"dd": ("v", "vdd", RAMP), "pg": ("v", "pg", pg), "ref": ("v", "xdut.ref", [(0, REF_LEVEL)])}
    if not rising:
        return sources, {"rise_v": None, "fall_v": None, "hyst_mv": None, "fall_delay_us": None}
    rise_v, _ = crossing(RAMP, pg, FAST_RISE, PG_EDGE)
    fall_v, fall_time = crossing(RAMP, pg, FAST_FALL, PG_EDGE)
    slow_rise, slow_rise_time = crossing(RAMP, pg, SLOW_RISE, PG_EDGE)
    slow_fall, _ = crossing(RAMP, pg, SLOW_FALL, PG_EDGE)
    static_time = 7e-6 + (1.8 - slow_fall) / 0.3e6
    answer = {"rise_v": rise_v, "fall_v": fall_v, "hyst_mv": 1000 * (slow_rise - slow_fall),
              "vref_v": level(RAMP, slow_rise_time) - REF_LEVEL, "fall_delay_us": 1e6 * (fall_time - static_time)}
    return sources, answer


# ------------------------------------------------------------------------------
# Copies on fast rises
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


def early_case(level1, level4, threshold1=20e-6, threshold4=25e-6):
    sources, _ = main_case()
    pg1, early1 = rise_copy(RISE1, 0.3e-6, 1.0e-6, level1, 1.4e-6, 6e-6, threshold1)
    pg4, early4 = rise_copy(RISE4, 0.075e-6, 0.25e-6, level4, 0.4e-6, 6e-6, threshold4)
    sources.update({"dd1": ("v", "vdd_rise1", RISE1), "pg1": ("v", "pg_rise1", pg1),
                    "dd4": ("v", "vdd_rise4", RISE4), "pg4": ("v", "pg_rise4", pg4)})
    missing = threshold1 is None or threshold4 is None
    return sources, {"pg_early_frac": None if missing else max(early1, early4)}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
CASES = [
    # name, (sources, answer); None in the answer: the figure must be refused
    ("thresholds", early_case(0.1, 0.05)),
    ("pg_never_rises", main_case(rising=False)),
    ("early_1vus_larger", early_case(0.4, 0.2)),
    ("early_4vus_larger", early_case(0.2, 0.4)),
    ("copy_never_reaches_threshold", early_case(0.4, 0.2, threshold1=None)),
]


def main():
    runs = []
    for name, (sources, answer) in CASES:
        if name == "thresholds":
            answer = {**main_case()[1], **answer}
        runs.append((name, deck(f"{name} known-answer case", sources, STOP, LINES), answer))
    return run_cases("pgood_measure", runs)


if __name__ == "__main__":
    sys.exit(main())
