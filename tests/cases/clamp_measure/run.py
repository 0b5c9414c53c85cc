#!/usr/bin/env python3
# ==============================================================================
# run.py                      Known-answer tests of the clamp figures
# ==============================================================================
"""Feed known signals to the measurement lines of the clamp and clampac decks.

The clamp cases drive PWL waveforms onto the nodes that the lines read and run
a transient. The clampac cases build a two-pole loop from controlled sources,
resistors and capacitors, whose gain follows the operating point of vdd, so
that each point of the bias sweep has a margin that is known in closed form.
"""

import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from spice_run import deck, judge, run_cases  # noqa: E402

ROOT = HERE.parents[2]
CLAMP_LINES = ROOT / "benches" / "clamp_measure.spice"
CLAMPAC_LINES = ROOT / "benches" / "clampac_measure.spice"


# ------------------------------------------------------------------------------
# Clamp deck cases
# ------------------------------------------------------------------------------
def plateau(level, at, width=100e-9, edge=10e-9, base=0.0):
    return [(0, base), (at, base), (at + edge, level), (at + edge + width, level), (at + 2 * edge + width, base)]


def clamp_sources(rail_peak=1.913, rail_drift=0.008, vmcu_peak=0.25, rfp_low=-1.2, g4_high=1.2, g6_low=-0.8,
                  missing=()):
    """Rail that overshoots at 0.6 us and drifts by rail_drift over the last microsecond."""
    rail = [(0, 0), (0.6e-6, rail_peak), (1e-6, 1.85), (5e-6, 1.85), (6e-6, 1.85 + rail_drift)]
    sources = {
        "dd": ("v", "vdd", rail),
        "mcu": ("v", "vmcu", plateau(vmcu_peak, 1e-6)),
        "rp": ("v", "rfp", plateau(rfp_low, 2e-6)),
        "rn": ("v", "rfn", [(0, 0)]),
        "g1": ("v", "xdut.xrect.g1", [(0, 1.0)]),
        "g2": ("v", "xdut.xrect.g2", [(0, 0)]),
        "g3": ("v", "xdut.xrect.g3", [(0, 0)]),
        "g4": ("v", "xdut.xrect.g4", plateau(g4_high, 3e-6)),
        "g5": ("v", "xdut.xrect.g5", [(0, 0)]),
        "g6": ("v", "xdut.xrect.g6", plateau(g6_low, 3e-6)),
    }
    return {name: source for name, source in sources.items() if name not in missing}


def clamp_deck(name, sources, stop=6e-6):
    text = deck(f"{name} known-answer case", sources, stop, CLAMP_LINES)
    return text.replace("$ROOT", str(ROOT))


CLAMP_CASES = [
    # name, sources, stop, answer (None: the figure must be refused), an error expected
    ("clamp_gate_pair_worst", clamp_sources(), 6e-6,
     {"rail_max_v": 1.913, "vmcu_max_v": 0.25, "oxide_max_v": 2.2, "settle_mv": 4.0}, False),
    ("clamp_rail_pair_worst", clamp_sources(rfp_low=-1.0, g4_high=1.4), 6e-6,
     {"oxide_max_v": 2.2}, False),
    ("clamp_rail_side_oxide", clamp_sources(rfp_low=0, g4_high=0, g6_low=0, missing=()) | {
        "g2": ("v", "xdut.xrect.g2", plateau(-0.4, 2e-6))}, 6e-6,
     {"oxide_max_v": 2.25, "rail_max_v": 1.913}, False),
    ("clamp_not_settled", clamp_sources(rail_drift=0.024), 6e-6,
     {"settle_mv": 12.0}, True),
    ("clamp_short_run", clamp_sources(), 4e-6,
     {"settle_mv": None}, True),
    ("clamp_missing_gate", clamp_sources(missing=("g3",)), 6e-6,
     {"oxide_max_v": None}, True),
]


# ------------------------------------------------------------------------------
# Clampac deck cases
# ------------------------------------------------------------------------------
STEPS = (0, 0.333333, 0.666667, 1)
START = 10e-6
RATIO = 25.0
R_POLE = 1e3


def loop(gain, gain_slope=0.0, rail_rest=1.7, rail_ohms=800.0, first_pole=100e3, second_pole=10e6, sign=-1,
         return_node="tap"):
    """Loop gain -v(tap)/v(gate) = (gain + gain_slope * v(vdd)) / ((1 + s/w1) (1 + s/w2))."""
    return {"gain": gain, "gain_slope": gain_slope, "rail_rest": rail_rest, "rail_ohms": rail_ohms,
            "first_pole": first_pole, "second_pole": second_pole, "sign": sign, "return_node": return_node}


def clampac_deck(name, circuit):
    c1 = 1 / (2 * math.pi * R_POLE * circuit["first_pole"])
    c2 = 1 / (2 * math.pi * R_POLE * circuit["second_pole"])
    sign = "-" if circuit["sign"] < 0 else ""
    gain = f"{sign}({circuit['gain']:g}+{circuit['gain_slope']:g}*v(vdd))*v(gate)"
    node = circuit["return_node"]
    lines = [
        f"{name} known-answer case",
        "IBIAS  0     vdd   dc 0",
        f"RBIAS  vdd   rest  {circuit['rail_ohms']:g}",
        f"VREST  rest  0     dc {circuit['rail_rest']:g}",
        "VINJ   gate  0     dc 0 ac 1",
        f"BGAIN  n1    0     v = {gain}",
        f"R1     n1    n2    {R_POLE:g}",
        f"C1     n2    0     {c1:.6g}",
        "EBUF   n3    0     n2 0 1",
        f"R2     n3    {node:5} {R_POLE:g}",
        f"C2     {node:5} 0     {c2:.6g}",
        ".control",
        f"set start = {START:g}",
        f"set ratio = {RATIO:g}",
        CLAMPAC_LINES.read_text().replace("$ROOT", str(ROOT)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def margin(gain, first_pole, second_pole):
    if gain <= 1:
        return 180.0

    def magnitude(frequency):
        return gain / math.hypot(1, frequency / first_pole) / math.hypot(1, frequency / second_pole)

    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / first_pole)) - math.degrees(math.atan(unity / second_pole))


def expected(circuit):
    """Figures of a sound loop, and the margin of each point of the sweep."""
    rails = [circuit["rail_rest"] + START * RATIO ** step * circuit["rail_ohms"] for step in STEPS]
    margins = [margin(circuit["gain"] + circuit["gain_slope"] * rail, circuit["first_pole"], circuit["second_pole"])
               for rail in rails]
    return {"pm_deg": min(margins), "knee_v": rails[-1]}, margins


CLAMPAC_CASES = [
    # name, loop, answer (None: the sound loop's figures), worst point, an error expected
    ("clampac_known_margin", loop(200), None, None, False),
    ("clampac_worst_last", loop(-250, gain_slope=200), None, -1, False),
    ("clampac_worst_first", loop(420, gain_slope=-200), None, 0, False),
    ("clampac_below_unity", loop(0.5), None, None, False),
    ("clampac_rail_high", loop(200, rail_ohms=1500), {"pm_deg": None}, None, True),
    ("clampac_rail_low", loop(200, rail_rest=1.5), {"pm_deg": None}, None, True),
    ("clampac_positive_feedback", loop(200, sign=1), {"pm_deg": None}, None, True),
    ("clampac_no_crossing", loop(10, first_pole=100e9, second_pole=200e9), {"pm_deg": None}, None, True),
    ("clampac_missing_return", loop(200, return_node="out"), {"pm_deg": None}, None, True),
]


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
def check(answer, figures, errors, error_expected):
    """Numbers must match; None must be refused; an expected error must be printed."""
    numbers = {name: want for name, want in answer.items() if want is not None}
    refused = {name: None for name, want in answer.items() if want is None}
    problems = judge(numbers, figures, [] if error_expected else errors)
    problems += judge(refused, figures, errors)
    if error_expected and not errors:
        problems.append("no error printed")
    return problems


def main():
    runs = [(name, clamp_deck(name, sources, stop), answer, error_expected)
            for name, sources, stop, answer, error_expected in CLAMP_CASES]
    for name, circuit, answer, worst, error_expected in CLAMPAC_CASES:
        known, margins = expected(circuit)
        # A worst-point case must have every margin apart, its worst at the named end.
        if worst is not None and (len({round(value, 1) for value in margins}) < len(margins)
                                  or margins[worst] != min(margins)):
            raise SystemExit(f"clamp_measure: {name} does not put its worst margin where it says")
        runs.append((name, clampac_deck(name, circuit), answer or known, error_expected))
    return run_cases("clamp_measure", runs, check)


if __name__ == "__main__":
    sys.exit(main())
