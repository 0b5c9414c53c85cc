#!/usr/bin/env python3
# ==============================================================================
# run.py                      Known-answer tests of the wake, early and idle figures
# ==============================================================================
"""Feed known waveforms to the measurement lines of the wake and idle decks,
and to the two-stage core's oxide and well lines.

Each case builds a small deck of PWL sources on the nodes that the lines read,
includes the lines inside its .control block after a transient, runs plain
ngspice and compares the printed figures with the answer.
"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from spice_run import deck, pulses, run_cases, step  # noqa: E402

ROOT = HERE.parents[2]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def wake_sources(release_at, drops, vmcu=1.6, pg=None, rst=None):
    return {
        "dd": ("v", "vdd", [(0, 0), (1e-6, 1.5)]),
        "pg": ("v", "pgood", pg or step(0, 1.5, 1.5e-6)),
        "rst": ("v", "rst_n", rst or pulses(0, 1.5, release_at, drops)),
        "mcu": ("v", "vmcu", [(0, 0), (3e-6, vmcu)]),
    }


def early_pulses(heights, final_rise=1.5e-6, rise_level=1.5):
    """Low with 100 ns pulses of the given heights after VDD is up, then a real rise."""
    points = [(0, 0)]
    for index, height in enumerate(heights):
        start = 1.1e-6 + 0.1e-6 * index
        points += [(start, 0), (start + 2e-9, height), (start + 50e-9, height), (start + 52e-9, 0)]
    return points + [(final_rise, 0), (final_rise + 2e-9, rise_level)]


def idle_sources(released, powered_down, rst_released=True):
    """Block currents in uA (pgood, clamp, sequencer) for the two windows."""
    sources = {
        "dd": ("v", "vdd", [(0, 1.5)]),
        "rst": ("v", "rst_n", pulses(0, 1.5 if rst_released else 0, 5e-6, []) + [(9e-6, 1.5), (9.002e-6, 0)]),
        "sw": ("v", "sw_on", [(0, 1.5), (9e-6, 1.5), (9.002e-6, 0)]),
    }
    for index, name in enumerate(("pgood", "clamp", "seq")):
        sources[name] = ("i", f"n_{name}", [(0, 0), (5e-6, released[index] * 1e-6), (9e-6, released[index] * 1e-6),
                                           (9.002e-6, powered_down[index] * 1e-6)])
    return sources


def two_stage_sources(vm, vdd, g2u_peak=0.8):
    """The two-stage core's nodes: lower gates and pins at 0 V, upper pins and
    gates on VM's end level, and G2U pulsed to g2u_peak at 3 us."""
    upper = [(0, 0), (1e-6, 0.8)]
    sources = {"dd": ("v", "vdd", vdd), "vm": ("v", "xdut.xrect.vm", vm),
               "rp": ("v", "rfp", [(0, 0)]), "rn": ("v", "rfn", [(0, 0)]),
               "rpu": ("v", "xdut.xrect.rfpu", upper), "rnu": ("v", "xdut.xrect.rfnu", upper)}
    for index in range(1, 7):
        sources[f"g{index}"] = ("v", f"xdut.xrect.g{index}", [(0, 0)])
        sources[f"g{index}u"] = ("v", f"xdut.xrect.g{index}u", upper)
    sources["g2u"] = ("v", "xdut.xrect.g2u", upper + [(3e-6, 0.8), (3.01e-6, g2u_peak), (3.1e-6, g2u_peak),
                                                       (3.11e-6, 0.8)])
    return sources


CASES = [
    # name, lines, sources, stop, answer (None: the figure must be refused)
    ("wake_clean", "wake_measure.spice", wake_sources(3e-6, []), 10e-6,
     {"pg_us": 1.5 + 1.05 / 1.5 * 2e-3, "release_us": 3.0 + 1.05 / 1.5 * 2e-3, "relapses": 0, "vmcu_v": 1.6}),
    ("early_clean", "early_measure.spice", wake_sources(3e-6, []), 10e-6,
     {"pg_early_frac": 0.0, "rst_early_frac": 0.0}),
    ("wake_two_relapses", "wake_measure.spice", wake_sources(3e-6, [5e-6, 7e-6]), 10e-6,
     {"release_us": 3.0 + 1.05 / 1.5 * 2e-3, "relapses": 2}),
    ("wake_never_released", "wake_measure.spice", wake_sources(20e-6, []), 10e-6,
     {"release_us": None}),
    ("early_pg_pulses_rising", "early_measure.spice", wake_sources(3e-6, [], pg=early_pulses([0.45, 0.6])), 10e-6,
     {"pg_early_frac": 0.4, "rst_early_frac": 0.0}),
    ("early_pg_pulses_falling", "early_measure.spice", wake_sources(3e-6, [], pg=early_pulses([0.6, 0.45])), 10e-6,
     {"pg_early_frac": 0.4, "rst_early_frac": 0.0}),
    ("early_rst", "early_measure.spice",
     wake_sources(3e-6, [], rst=[(0, 0), (0.6e-6, 0.6 * 0.9), (0.8e-6, 0.6 * 1.2), (0.9e-6, 0),
                                 (3e-6, 0), (3.002e-6, 1.5)]), 10e-6,
     {"rst_early_frac": 0.6, "pg_early_frac": 0.0}),
    ("early_pg_never_rises", "early_measure.spice", wake_sources(3e-6, [], pg=[(0, 0)]), 10e-6,
     {"pg_early_frac": None}),
    ("idle_released_larger", "idle_measure.spice", idle_sources((0.5, 0.8, 0.3), (0.4, 0.7, 0.1)), 12e-6,
     {"current_ua": 1.6, "seq_ua": 0.3, "released_ua": 1.6, "powerdown_ua": 1.2}),
    ("idle_powerdown_larger", "idle_measure.spice", idle_sources((0.4, 0.7, 0.1), (0.5, 0.8, 0.3)), 12e-6,
     {"current_ua": 1.6, "seq_ua": 0.3, "released_ua": 1.2, "powerdown_ua": 1.6}),
    ("idle_not_released", "idle_measure.spice", idle_sources((0.5, 0.8, 0.3), (0.4, 0.7, 0.1), False), 12e-6,
     {"current_ua": None}),
    # VM 0.3 V over VDD at 0.1 us; G2U 1.7 V over RFPU and 0.9 V over VDD at 3 us
    ("two_stage_pwell_forward", "oxide_macro_2s.spice",
     two_stage_sources([(0, 0), (0.1e-6, 0.32), (0.5e-6, 0.32), (1e-6, 0.8)],
                       [(0, 0), (0.1e-6, 0.02), (1e-6, 1.6)], g2u_peak=2.5), 5e-6,
     {"oxide_max_v": 1.7, "oxide_lower_v": 0.8, "d7_forward_v": 0.9, "wells_min_v": -0.3,
      "lower_nwell_v": 0.0}),
    # VM 0.2 V under VSS, never over VDD
    ("two_stage_nwell_forward", "oxide_macro_2s.spice",
     two_stage_sources([(0, 0), (0.2e-6, -0.2), (0.4e-6, -0.2), (1e-6, 0.8)], [(0, 0), (1e-6, 1.6)]), 5e-6,
     {"wells_min_v": 0.0, "lower_nwell_v": -0.2}),
]


def main():
    return run_cases("measure", [(name, deck(f"{name} known-answer case", sources, stop, ROOT / "benches" / lines), answer)
                                 for name, lines, sources, stop, answer in CASES])


if __name__ == "__main__":
    sys.exit(main())
