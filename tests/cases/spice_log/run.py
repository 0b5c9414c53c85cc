#!/usr/bin/env python3
# ==============================================================================
# run.py                      Known-answer tests of the log reader
# ==============================================================================
import pathlib
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE.parent))
from spice_run import run_checks, spice_log  # noqa: E402

READER = ROOT / "scripts" / "spice_log.py"

LOG = """\
Circuit: * run at tt, 1.5 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 No. of Data Rows : 464001
gn_b                =  9.123400e-01 from=  1.385681e-05 to=  1.585681e-05
vout_v              =  1.000000e+00 from=  1.585681e-05 to=  1.785681e-05
gate means: gn 0.91234 gp 0.4 gw -0.02 V, moved 0.1 -0.2 0.01 mV in the last window
vout_v = 1.02345
pin_uw = 20.5e0
drift_pct = -0.0125
cin_ff = .695e2
g2_v = -3
rin_kohm = nan
"""

DECK = """\
.param lmatch = 2.9760e-07
.param cshunt = 1.5684e-13
.param rcoil  = {2*3.14159265358979*f0*lmatch/q_coil}
"""


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def must_fail(read):
    try:
        read()
    except spice_log.SpiceLogError:
        return []
    return ["read with no error"]


def case_known():
    want = {"gn_b": 0.91234, "vout_v": 1.02345, "pin_uw": 20.5, "drift_pct": -0.0125, "cin_ff": 69.5,
            "g2_v": -3.0}
    got = spice_log.figures(LOG, ("vout_v", "drift_pct"))
    problems = [f"{name} {got.get(name)}, expected {value}" for name, value in want.items()
                if got.get(name) is None or abs(got[name] - value) > 1e-9 * abs(value)]
    if "rin_kohm" not in got or got["rin_kohm"] == got["rin_kohm"]:
        problems.append("nan not read as nan")
    if set(got) != set(want) | {"rin_kohm"}:
        problems.append(f"read {sorted(got)}")
    values = spice_log.parameters(DECK, ("cshunt", "lmatch"))
    if values != {"lmatch": 2.976e-07, "cshunt": 1.5684e-13}:
        problems.append(f"parameters read {values}")
    return problems


def case_garbled():
    problems = []
    for line in ("pce_pct = 5.1.2", "pce_pct = 4.3e", "pce_pct = $&pce_value", "pce_pct ="):
        problems += [f"'{line}': {problem}" for problem in must_fail(lambda: spice_log.figures(LOG + line + "\n"))]
    problems += must_fail(lambda: spice_log.parameters(DECK.replace("2.9760e-07", "2.97.60e-07"), ("lmatch",)))
    return problems


def case_missing():
    problems = must_fail(lambda: spice_log.figures(LOG, ("vout_v", "pce_pct")))
    problems += [f"nan: {problem}" for problem in must_fail(lambda: spice_log.figures(LOG, ("rin_kohm",)))]
    problems += [f"parameter: {problem}" for problem in must_fail(lambda: spice_log.parameters(DECK, ("q_coil",)))]
    problems += [f"expression: {problem}" for problem in must_fail(lambda: spice_log.parameters(DECK, ("rcoil",)))]
    return problems


def case_command_line():
    problems = []
    with tempfile.TemporaryDirectory(prefix="spice_log_") as folder:
        log = pathlib.Path(folder) / "run.log"
        for text, names, status, output in ((LOG, ["drift_pct", "vout_v"], 0, "-0.0125\n1.02345\n"),
                                            (LOG, ["pce_pct"], 1, ""),
                                            (LOG + "pce_pct = 5.1.2\n", ["vout_v"], 1, "")):
            log.write_text(text)
            result = subprocess.run([sys.executable, str(READER), str(log)] + names, capture_output=True,
                                    text=True)
            if result.returncode != status or result.stdout != output:
                problems.append(f"{' '.join(names)}: exit {result.returncode}, printed {result.stdout!r}")
    return problems


if __name__ == "__main__":
    sys.exit(run_checks("spice_log", [("known", case_known), ("garbled", case_garbled),
                                      ("missing", case_missing), ("command_line", case_command_line)]))
