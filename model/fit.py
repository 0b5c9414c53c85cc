#!/usr/bin/env python3
# ==============================================================================
# fit.py                      Real-number model fit and parameter file
# ==============================================================================
"""Fit of the GALUX real-number model from rectifier and block runs.

At each drive amplitude A the core is run into two loads. Each amplitude
gives one knot of the rectifier's source:

    V     = A - Vth - Rs*(I + Ileak)          rail against load current I
    Ppins = kappa*A*(I + Ileak)               power drawn at the pins

so Rs, kappa, Ileak and Vth follow from the two loads, and Cin is read at
the fundamental. model/galux_rnm.sv reads the knots back and interpolates
them in A.
"""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(r"^fit_point((?:\s+" + NUMBER + r"){8})\s*$")
BLOCK_POINT = re.compile(r"^block_point\s+(\w+)\s+(" + NUMBER + r")\s+(" + NUMBER + r")\s*$")
BLOCK_FIGURE = re.compile(r"^block_figure\s+(\w+)\s+(" + NUMBER + r")\s*$")
POINT_FIELDS = ("phase", "amplitude", "rload", "vdd", "pins_w", "g_in", "c_in", "drift_pct")
BLOCK_FIGURES = ("clamp_idle_ua", "pg_rise_v", "pg_fall_v", "pg_check_v", "detect_idle_ua", "switch_ohm")
KNOT_FIELDS = ("amplitude_v", "vth_v", "rs_ohm", "leak_a", "kappa", "cin_f")
DRIFT_LIMIT_PCT = 0.5
CONDITIONED = 0.05
DR_FRACTION = 0.8


class FitError(Exception):
    pass


class DriftError(FitError):
    pass


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
def read_points(text, expected):
    """The fit_point lines of a drive run, checked for count, order and drift."""
    points = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("fit_point"):
            continue
        found = POINT.match(line)
        if not found:
            raise FitError(f"garbled drive line: {line!r}")
        values = [float(value) for value in found.group(1).split()]
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"drive line holds a non-finite value: {line!r}")
        points.append(dict(zip(POINT_FIELDS, values)))
    if len(points) != expected:
        raise FitError(f"the drive run printed {len(points)} phases, {expected} expected")
    for index, point in enumerate(points):
        if int(point["phase"]) != index:
            raise FitError(f"phase {int(point['phase'])} printed where {index} was expected")
        if abs(point["drift_pct"]) > DRIFT_LIMIT_PCT:
            raise DriftError(f"phase {index}: VDD drifts {point['drift_pct']:.3f} % over its window, "
                           f"more than {DRIFT_LIMIT_PCT} %")
    return points


def read_blocks(text):
    """Clamp curve and the detector and switch figures of the block run."""
    clamp, figures = [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("block_point"):
            found = BLOCK_POINT.match(line)
            if not found or found.group(1) != "clamp":
                raise FitError(f"garbled block line: {line!r}")
            clamp.append((float(found.group(2)), 1e-6 * float(found.group(3))))
        elif line.startswith("block_figure"):
            found = BLOCK_FIGURE.match(line)
            if not found:
                raise FitError(f"garbled block line: {line!r}")
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name in BLOCK_FIGURES if name not in figures]
    if missing:
        raise FitError("the block run printed no " + ", ".join(missing))
    if len(clamp) < 5:
        raise FitError(f"the clamp curve has {len(clamp)} points between 20 and 250 uA, 5 needed")
    return clamp, figures


# ------------------------------------------------------------------------------
# Rectifier knots
# ------------------------------------------------------------------------------
def fit_knot(light, heavy, kappa_above=None):
    """One knot from the same amplitude into a light and a heavy load.

    Where the source is close to a current source, the heavier load draws
    under CONDITIONED of the light load's current more, and kappa and Rs are
    lost in the runs' noise. Such a knot borrows kappa from the knot above
    and takes Rs as if the step were CONDITIONED, a lower bound.
    """
    amplitude = 0.5 * (light["amplitude"] + heavy["amplitude"])
    current_light = light["vdd"] / light["rload"]
    current_heavy = heavy["vdd"] / heavy["rload"]
    step = current_heavy - current_light
    if heavy["rload"] >= light["rload"] or heavy["vdd"] >= light["vdd"]:
        raise FitError(f"A = {amplitude:.3f} V: the second load is not the heavier one")
    limited = step < CONDITIONED * current_light
    if limited:
        if kappa_above is None:
            raise FitError(f"A = {amplitude:.3f} V: a current-limited knot has no knot above to borrow from")
        step = CONDITIONED * current_light
        kappa = kappa_above
    else:
        kappa = (heavy["pins_w"] - light["pins_w"]) / (amplitude * step)
    rs = (light["vdd"] - heavy["vdd"]) / step
    if rs <= 0 or kappa <= 0:
        raise FitError(f"A = {amplitude:.3f} V: Rs {rs:.4g} Ohm and kappa {kappa:.4g} must both be positive")
    leak = light["pins_w"] / (kappa * amplitude) - current_light
    vth = amplitude - light["vdd"] - rs * (current_light + leak)
    return dict(amplitude_v=amplitude, vth_v=vth, rs_ohm=rs, leak_a=leak, kappa=kappa, cin_f=light["c_in"],
                limited=limited)


def fit_rectifier(points):
    """Knots from phases in pairs: each amplitude into rload, then into rload/2.
    Fitted from the top down, so that a current-limited knot can borrow."""
    if len(points) < 4 or len(points) % 2:
        raise FitError(f"{len(points)} phases cannot pair into two loads an amplitude")
    knots, kappa_above = [], None
    for index in range(len(points) - 2, -1, -2):
        knot = fit_knot(points[index], points[index + 1], kappa_above)
        kappa_above = knot["kappa"]
        knots.insert(0, knot)
    for before, after in zip(knots, knots[1:]):
        if after["amplitude_v"] <= before["amplitude_v"]:
            raise FitError("the drive amplitudes do not rise from knot to knot")
    return knots


def fit_clamp(curve):
    """Knee and slope of I = (V - knee)/R by least squares over the clamp curve."""
    count = len(curve)
    mean_v = sum(v for v, _ in curve) / count
    mean_i = sum(i for _, i in curve) / count
    slope = sum((v - mean_v) * (i - mean_i) for v, i in curve) / sum((v - mean_v) ** 2 for v, _ in curve)
    if slope <= 0:
        raise FitError("the clamp current does not rise with the rail")
    return mean_v - mean_i / slope, 1 / slope


# ------------------------------------------------------------------------------
# Model equations, as the SystemVerilog model has them
# ------------------------------------------------------------------------------
def knot_at(knots, amplitude):
    """Knot fields at A. Between knots Voc = A - Vth - Rs*Ileak and
    P0 = kappa*A*Ileak are interpolated with Rs, kappa and Cin, and Vth and
    Ileak are taken back from them. The end knots hold beyond the last, and
    the leakage falls as A squared below the first."""
    if amplitude <= knots[0]["amplitude_v"]:
        knot = dict(knots[0])
        knot["leak_a"] *= (amplitude / knot["amplitude_v"]) ** 2
        return knot
    if amplitude >= knots[-1]["amplitude_v"]:
        return dict(knots[-1])
    for low, high in zip(knots, knots[1:]):
        if amplitude <= high["amplitude_v"]:
            share = (amplitude - low["amplitude_v"]) / (high["amplitude_v"] - low["amplitude_v"])

            def between(value):
                return value(low) + share * (value(high) - value(low))

            knot = {name: between(lambda k, name=name: k[name]) for name in ("rs_ohm", "kappa", "cin_f")}
            voc = between(lambda k: k["amplitude_v"] - k["vth_v"] - k["rs_ohm"] * k["leak_a"])
            p0 = between(lambda k: k["kappa"] * k["amplitude_v"] * k["leak_a"])
            knot["amplitude_v"] = amplitude
            knot["leak_a"] = p0 / (knot["kappa"] * amplitude)
            knot["vth_v"] = amplitude - voc - knot["rs_ohm"] * knot["leak_a"]
            return knot
    raise FitError("no knot spans the amplitude")


def rail(knots, amplitude, rload):
    """Steady rail and pin power of the source at amplitude A into rload."""
    knot = knot_at(knots, amplitude)
    vdd = (amplitude - knot["vth_v"] - knot["rs_ohm"] * knot["leak_a"]) / (1 + knot["rs_ohm"] / rload)
    if vdd <= 0:
        return 0.0, 0.0
    return vdd, knot["kappa"] * amplitude * (vdd / rload + knot["leak_a"])


# ------------------------------------------------------------------------------
# Dynamic range
# ------------------------------------------------------------------------------
def dynamic_range(powers_dbm, pce):
    """Span of power over which PCE is at least 0.8 of its peak.

    Returns (dr_db, peak, low_dbm, high_dbm, low_open, high_open), with the
    crossings interpolated linearly in dB. An open end is one where PCE still
    stood above 0.8 of its peak at the end of the sweep, so the span is a
    lower bound.
    """
    if len(powers_dbm) != len(pce) or len(pce) < 3:
        raise FitError("the sweep needs at least three points, one PCE each")
    pairs = sorted(zip(powers_dbm, pce))
    powers = [power for power, _ in pairs]
    values = [value for _, value in pairs]
    if any(not math.isfinite(value) for value in powers + values):
        raise FitError("the sweep holds a non-finite value")
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise FitError("the sweep repeats an input power")
    peak = max(values)
    if peak <= 0:
        raise FitError("the sweep has no positive PCE")
    level = DR_FRACTION * peak
    top = values.index(peak)
    low, low_open = powers[0], True
    for index in range(top, 0, -1):
        if values[index - 1] < level:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            low, low_open = powers[index - 1] + share * (powers[index] - powers[index - 1]), False
            break
    high, high_open = powers[-1], True
    for index in range(top, len(values) - 1):
        if values[index + 1] < level:
            share = (values[index] - level) / (values[index] - values[index + 1])
            high, high_open = powers[index] + share * (powers[index + 1] - powers[index]), False
            break
    return high - low, peak, low, high, low_open, high_open


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def write_parameters(path, corner, source, network, blocks, knots):
    lines = [f"# galux_rnm parameters at {corner}",
             f"# Generated by {source}; do not edit, fit again instead.",
             f"corner {corner}"]
    lines += [f"{name} {value:.6e}" for name, value in network.items()]
    lines += [f"{name} {value:.6e}" for name, value in blocks.items()]
    lines.append("# knot: " + " ".join(KNOT_FIELDS))
    lines += ["knot " + " ".join(f"{knot[name]:.6e}" for name in KNOT_FIELDS) for knot in knots]
    path.write_text("\n".join(lines) + "\n")
