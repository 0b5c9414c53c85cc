#!/usr/bin/env python3
# ==============================================================================
# sweep_read.py               PCE sweep reading, sensitivity and dynamic range
# ==============================================================================
"""Read pce runs and derive each corner's sensitivity and dynamic range.

Sensitivity is the available power at which the rail first reaches 1.0 V,
interpolated linearly in dB. Dynamic range is the span of power delivered to
the pins (pin_uw in dBm) over which PCE is at least 0.8 of the peak, its ends
interpolated linearly in dB between neighbouring points. An end that the
sweep does not reach is reported as open, so the span is a lower bound.

summarize() takes plain points, so model figures can be put through exactly
the same computation as the transistor runs.
"""

import math
import pathlib
import re
import sys
from dataclasses import dataclass, field

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import spice_log  # noqa: E402

ERROR = re.compile(r"\s*(Error|error)\b")
RUN_NAME = re.compile(r"^(?P<corner>.+?)_pin_dbm_(?P<pin>[-+0-9.eE]+)(?:_|$)")
SETTLE = re.compile(r"settle_cycles_(\d+)")
RAIL_LEVEL = 1.0
PCE_FRACTION = 0.8


class SweepError(ValueError):
    """A run or a curve that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
@dataclass
class Point:
    pin_dbm: float
    vout_v: float
    pce_pct: float
    pin_uw: float

    @property
    def delivered_dbm(self):
        return 10 * math.log10(self.pin_uw / 1000)


@dataclass
class Summary:
    peak_pce_pct: float
    peak_at_dbm: float
    sensitivity_dbm: float = None
    sensitivity_note: str = ""
    dr_db: float = None
    dr_low_dbm: float = None
    dr_high_dbm: float = None
    low_open: bool = False
    high_open: bool = False
    notes: list = field(default_factory=list)


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SweepError(f"{name} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{name} reads '{text}'")
    return value


def point_from_figures(pin_dbm, figures):
    """One Point from a run's printed figures. A missing or garbled one raises."""
    values = {}
    for name in ("vout_v", "pce_pct", "pin_uw"):
        if name not in figures:
            raise SweepError(f"the run at {pin_dbm:g} dBm printed no {name}")
        values[name] = number(figures[name], name)
    if values["pin_uw"] <= 0:
        raise SweepError(f"the run at {pin_dbm:g} dBm reads pin_uw = {values['pin_uw']:g}")
    return Point(pin_dbm=number(pin_dbm, "pin_dbm"), **values)


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
def read_log(text):
    """(figures as printed strings, first error line or '') of one run log."""
    figures, error = {}, ""
    for line in text.splitlines():
        found = spice_log.FIGURE.match(line)
        if found and spice_log.NUMBER.fullmatch(found.group(2)):
            figures[found.group(1)] = found.group(2)
        elif not error and ERROR.match(line):
            error = line.strip()
    return figures, error


def read_folder(folder, bench):
    """{run name: (figures, error)} for every run folder of a bench under a signoff --out."""
    runs = {}
    for log in sorted((pathlib.Path(folder) / "spec" / bench).glob("*/run.log")):
        runs[log.parent.name] = read_log(log.read_text(errors="replace"))
    return runs


def read_plan(records, bench):
    """{run name: (figures, error)} of a bench over every step and drift rerun of
    a recorded plan, whose folders NUMBER_BENCH... lie under records."""
    runs = {}
    for folder in sorted(pathlib.Path(records).glob(f"*_{bench}*")):
        if folder.is_dir():
            runs.update(read_folder(folder, bench))
    return runs


def parse_name(run):
    """(corner, pin_dbm, settle_cycles or None) from a run name such as tt_pin_dbm_-25.0."""
    found = RUN_NAME.match(run)
    if not found:
        raise SweepError(f"run name '{run}' holds no pin_dbm")
    settle = SETTLE.search(run)
    return found.group("corner"), float(found.group("pin")), int(settle.group(1)) if settle else None


def best_runs(runs):
    """{(corner, pin_dbm): (run name, figures, error)}, one run a point.

    A point rerun with more settling cycles takes its longest run that printed
    pce_pct, or else its longest run, so a refused first attempt is replaced.
    """
    chosen = {}
    for run, (figures, error) in runs.items():
        corner, pin_dbm, settle = parse_name(run)
        rank = ("pce_pct" in figures and not error, settle or 0)
        key = (corner, pin_dbm)
        if key not in chosen or rank > chosen[key][0]:
            chosen[key] = (rank, run, figures, error)
    return {key: value[1:] for key, value in chosen.items()}


def corner_points(chosen, corner):
    """Points of one corner in order of power. A point with no figure raises."""
    points = []
    for (name, pin_dbm), (run, figures, error) in sorted(chosen.items()):
        if name != corner:
            continue
        if error:
            raise SweepError(f"{run}: {error}")
        points.append(point_from_figures(pin_dbm, figures))
    if not points:
        raise SweepError(f"no run at corner {corner}")
    return points


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def interpolate(x0, y0, x1, y1, level):
    """x where the line through (x0, y0) and (x1, y1) reaches level."""
    if y1 == y0:
        return x0
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def ordered(points, key):
    values = sorted(points, key=key)
    if len({key(point) for point in values}) != len(values):
        raise SweepError("two points at the same power")
    if len(values) < 2:
        raise SweepError("fewer than two points")
    return values


def sensitivity(points, level=RAIL_LEVEL):
    """(dBm, note): the available power at which vout first reaches level."""
    values = ordered(points, key=lambda point: point.pin_dbm)
    if values[0].vout_v >= level:
        return values[0].pin_dbm, f"vout is already {values[0].vout_v:.3f} V at the lowest power, so this is an upper bound"
    for low, high in zip(values, values[1:]):
        if low.vout_v < level <= high.vout_v:
            return interpolate(low.pin_dbm, low.vout_v, high.pin_dbm, high.vout_v, level), ""
    raise SweepError(f"vout never reaches {level:g} V and peaks at {max(p.vout_v for p in values):.3f} V")


def dynamic_range(points, fraction=PCE_FRACTION):
    """(low dBm, high dBm, low open, high open) of delivered power with PCE at least fraction of the peak,
    by the model fit's own reading, so that transistors and model are read alike."""
    if fraction != fit.DR_FRACTION:
        raise SweepError(f"the dynamic range is read at {fit.DR_FRACTION:g} of the peak, not {fraction:g}")
    values = ordered(points, key=lambda point: point.delivered_dbm)
    try:
        _, _, low, high, low_open, high_open = fit.dynamic_range([point.delivered_dbm for point in values],
                                                                 [point.pce_pct for point in values])
    except fit.FitError as problem:
        raise SweepError(str(problem)) from None
    return low, high, low_open, high_open


def summarize(points, level=RAIL_LEVEL, fraction=PCE_FRACTION):
    """Summary of one corner's points; raises SweepError when a figure cannot be had."""
    values = list(points)
    peak = max(values, key=lambda point: point.pce_pct)
    summary = Summary(peak_pce_pct=peak.pce_pct, peak_at_dbm=peak.pin_dbm)
    try:
        summary.sensitivity_dbm, summary.sensitivity_note = sensitivity(values, level)
    except SweepError as problem:
        summary.sensitivity_note = f"{problem}, so there is no sensitivity"
    low, high, summary.low_open, summary.high_open = dynamic_range(values, fraction)
    summary.dr_low_dbm, summary.dr_high_dbm, summary.dr_db = low, high, high - low
    for end, is_open in (("lowest", summary.low_open), ("highest", summary.high_open)):
        if is_open:
            summary.notes.append(f"PCE is still above {fraction:g} of its peak at the sweep's {end} power, "
                                 "so the dynamic range is a lower bound")
    return summary


def pce_at(points, delivered_uw):
    """PCE at a delivered power, interpolated linearly in dB of delivered power.

    None where the power lies outside the points' delivered span.
    """
    if delivered_uw is None or not delivered_uw > 0:
        raise SweepError(f"delivered power reads {delivered_uw}")
    values = ordered(points, key=lambda point: point.delivered_dbm)
    level = 10 * math.log10(delivered_uw / 1000)
    for low, high in zip(values, values[1:]):
        if low.delivered_dbm <= level <= high.delivered_dbm:
            share = (level - low.delivered_dbm) / (high.delivered_dbm - low.delivered_dbm)
            return low.pce_pct + share * (high.pce_pct - low.pce_pct)
    return None


def mode_crossing(levels):
    """Available power at which a PMOS gate rises through its pin's mean.

    levels holds (pin_dbm, gate below the mean in mV) pairs. The crossing is
    the first fall from a positive to a negative level in order of power,
    interpolated linearly in dB; None where no such fall is swept.
    """
    values = sorted((number(pin, "pin_dbm"), number(below, "gate level")) for pin, below in levels)
    if len({pin for pin, _ in values}) != len(values):
        raise SweepError("two gate levels at the same power")
    for (pin0, below0), (pin1, below1) in zip(values, values[1:]):
        if below0 > 0 >= below1:
            return interpolate(pin0, below0, pin1, below1, 0.0)
    return None


def worst(summaries):
    """(corner of the highest sensitivity, corner of the smallest dynamic range) of {corner: Summary}."""
    reached = {corner: s for corner, s in summaries.items() if s.sensitivity_dbm is not None}
    if len(reached) < len(summaries):
        missing = sorted(set(summaries) - set(reached))
        worst_sensitivity = missing[0]
    else:
        worst_sensitivity = max(reached, key=lambda corner: reached[corner].sensitivity_dbm)
    worst_range = min(summaries, key=lambda corner: summaries[corner].dr_db)
    return worst_sensitivity, worst_range
