# ==============================================================================
# spice_run.py                Plain ngspice runs for the known-answer tests
# ==============================================================================
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import spice_log  # noqa: E402


def run_deck(text, folder, name, minutes=10):
    """Run a deck in folder. Returns (exit code, {name: value}, error lines)."""
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text(text)
    # The benches include their shared files through $ROOT, as under signoff.
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=60 * minutes, env=dict(os.environ, ROOT=str(ROOT)))
    output = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    try:
        figures = spice_log.figures(output)
    except spice_log.SpiceLogError as problem:
        figures, errors = {}, errors + [f"Error: {problem}"]
    return result.returncode, figures, errors


# ------------------------------------------------------------------------------
# Deck building
# ------------------------------------------------------------------------------
def pwl(points):
    return "pwl(" + " ".join(f"{time:g} {value:g}" for time, value in points) + ")"


def step(level_before, level_after, at, edge=2e-9):
    return [(0, level_before), (at, level_before), (at + edge, level_after)]


def pulses(level_low, level_high, rise_at, drops, width=100e-9, edge=2e-9):
    """Low, then high from rise_at, with short drops to low at the given times."""
    points = [(0, level_low), (rise_at, level_low), (rise_at + edge, level_high)]
    for start in drops:
        points += [(start, level_high), (start + edge, level_low),
                   (start + width, level_low), (start + width + edge, level_high)]
    return points


def deck(title, sources, stop, lines_file):
    measure = pathlib.Path(lines_file).read_text()
    body = [title]
    for name, (kind, node, points) in sources.items():
        if kind == "v":
            body += [f"V{name} {node} 0 {pwl(points)}", f"R{name} {node} 0 1k"]
        else:
            body += [f"V{name} {node} 0 0", f"I{name} 0 {node} {pwl(points)}"]
    body += [".control", f"tran 1n {stop:g}", measure, ".endc", ".end"]
    return "\n".join(body) + "\n"


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
def judge(answer, figures, errors, tolerance=0.01):
    problems = []
    for name, want in answer.items():
        got = figures.get(name)
        if want is None:
            if got is not None and math.isfinite(got) and not errors:
                problems.append(f"{name} printed as {got:g} with no error")
        elif got is None:
            problems.append(f"{name} missing")
        elif abs(got - want) > tolerance * max(abs(want), 1):
            problems.append(f"{name} {got:.5g}, expected {want:.5g}")
        elif errors:
            problems.append(f"error printed: {errors[0].strip()[:80]}")
    return problems


def run_cases(suite, runs, check=judge):
    """Run each (name, deck text, answer, *more) and judge it by check(answer,
    figures, errors, *more). Prints a line a case and the tally, and returns
    the exit status: 1 if any case failed."""
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix=f"{suite}_") as folder:
        for name, text, answer, *more in runs:
            _, figures, errors = run_deck(text, folder, name)
            problems = check(answer, figures, errors, *more)
            print(f"  {name}: {'pass' if not problems else 'FAIL, ' + '; '.join(problems)}")
            passed += not problems
            failed += bool(problems)
    print(f"{suite}: {passed} passed, {failed} failed")
    return 1 if failed else 0


def run_checks(suite, cases):
    """Run each (name, function) and count a returned list of problems, or a
    crash, as a failed case. Prints a line a case and the tally, and returns
    the exit status: 1 if any case failed."""
    passed = failed = 0
    for name, case in cases:
        try:
            problems = case()
        except Exception as problem:  # a crash is a failed case, never a pass
            problems = [f"raised {type(problem).__name__}: {problem}"]
        print(f"  {name}: {'pass' if not problems else 'FAIL, ' + '; '.join(problems)}")
        passed += not problems
        failed += bool(problems)
    print(f"{suite}: {passed} passed, {failed} failed")
    return 1 if failed else 0
