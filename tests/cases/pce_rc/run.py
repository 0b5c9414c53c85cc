#!/usr/bin/env python3
# ==============================================================================
# run.py                      Known-answer tests of the pce bench
# ==============================================================================
"""Run copies of benches/pce.spice with a known core and check the figures.

The deck's body, benches/pce_body.spice, is copied in, so the copies stand alone.

The rectifier core is replaced by 20 kOhm parallel 0.4 pF, whose delivered
power follows from the source, the lossy matching network and the load. Two
broken copies of the deck must give no figure.
"""

import cmath
import math
import pathlib
import re
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from spice_run import run_deck  # noqa: E402
import spice_log  # noqa: E402  (spice_run puts scripts/ on the path)

ROOT = HERE.parents[2]
DECK = ROOT / "benches" / "pce.spice"
BODY_INCLUDE = ".include $ROOT/benches/pce_body.spice"
MATCH = ROOT / "benches" / "match.spice"
KNOWN_CORE = HERE / "rc_core.spice"

CORE_INCLUDE = ".include $ROOT/cells/rectifier_core.spice"
PIN_DBM = -15
F0 = 433e6
R_SOURCE = 50.0
Q_COIL = 40.0
R_KNOWN = 20e3
C_KNOWN = 0.4e-12
V_RAIL = 1.0
R_LOAD = 100e3
TOLERANCE = 0.03


# ------------------------------------------------------------------------------
# Expected figures
# ------------------------------------------------------------------------------
def match_values():
    values = spice_log.parameters(MATCH.read_text(), ("lmatch", "cshunt"))
    return values["lmatch"], values["cshunt"]


def expected_figures():
    lmatch, cshunt = match_values()
    omega = 2 * math.pi * F0
    v_source = math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (PIN_DBM / 10))
    z_coil = omega * lmatch / Q_COIL + 1j * omega * lmatch
    z_load = 1 / (1 / R_KNOWN + 1j * omega * (C_KNOWN + cshunt))
    current = v_source / (R_SOURCE + 2 * z_coil + z_load)
    v_pins = current * z_load
    p_pins = 0.5 * abs(v_pins) ** 2 / R_KNOWN
    p_coil = 0.5 * abs(current) ** 2 * 2 * z_coil.real
    return {
        "pin_uw": 1e6 * p_pins,
        "match_loss_uw": 1e6 * p_coil,
        "cin_ff": 1e15 * C_KNOWN,
        "rin_kohm": 1e-3 * R_KNOWN,
        "vout_v": V_RAIL,
        "pce_pct": 100 * V_RAIL ** 2 / R_LOAD / p_pins,
    }


# ------------------------------------------------------------------------------
# Deck copies
# ------------------------------------------------------------------------------
def known_deck():
    text = DECK.read_text()
    if text.count(BODY_INCLUDE) != 1:
        raise SystemExit(f"pce_rc: {DECK.name} does not include the bench body once")
    text = text.replace(BODY_INCLUDE, (ROOT / "benches" / "pce_body.spice").read_text())
    if text.count(CORE_INCLUDE) != 1:
        raise SystemExit(f"pce_rc: {DECK.name} does not include the core once")
    text = text.replace(CORE_INCLUDE, f".include {KNOWN_CORE}")
    return text.replace("$ROOT", str(ROOT))


def without_source():
    """The known deck with the RF source taken out of its drive subcircuit."""
    drive = (ROOT / "benches" / "rf_drive.spice").read_text().replace("$ROOT", str(ROOT))
    silent = "\n".join(line for line in drive.splitlines() if not line.startswith("Vrf "))
    if silent == drive.rstrip("\n"):
        raise SystemExit("pce_rc: no RF source to take out")
    include = f".include {ROOT}/benches/rf_drive.spice"
    text = known_deck()
    if text.count(include) != 1:
        raise SystemExit("pce_rc: the deck does not include the drive once")
    return text.replace(include, silent)


def with_broken_node():
    text = known_deck()
    broken = re.sub(r"^(Vprobe_p\s+pin_p\s+)RFP\b", r"\1RFP_open", text, flags=re.M)
    if broken == text:
        raise SystemExit("pce_rc: no pin probe to break")
    return broken


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def case_known(folder):
    code, figures, voided = run_deck(known_deck(), folder, "known")
    if code != 0 or voided:
        return False, f"the known load's run failed (exit {code})"
    problems = []
    for name, want in expected_figures().items():
        got = figures.get(name)
        if got is None or not math.isfinite(got):
            problems.append(f"{name} missing")
        elif abs(got / want - 1) > TOLERANCE:
            problems.append(f"{name} {got:.4g}, expected {want:.4g}")
    return not problems, "; ".join(problems) or "figures within 3 %"


def case_refused(folder, name, text):
    code, figures, voided = run_deck(text, folder, name)
    refused = code != 0 or bool(voided) or "pce_pct" not in figures
    return refused, "refused" if refused else f"printed pce_pct = {figures['pce_pct']:.4g}"


def main():
    cases = [
        ("known_rc", case_known),
        ("no_source", lambda folder: case_refused(folder, "no_source", without_source())),
        ("broken_node", lambda folder: case_refused(folder, "broken_node", with_broken_node())),
    ]
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="pce_rc_") as folder:
        for name, case in cases:
            good, detail = case(folder)
            print(f"  {name}: {'pass' if good else 'FAIL'}, {detail}")
            passed += good
            failed += not good
    print(f"pce_rc: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
