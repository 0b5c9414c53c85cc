# ==============================================================================
# spice_run.py                Plain ngspice runs for the known-answer tests
# ==============================================================================
import pathlib
import re
import subprocess

FIGURE = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)(?:\s|$)")


def run_deck(text, folder, name, minutes=10):
    """Run a deck in folder. Returns (exit code, {name: value}, error lines)."""
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=60 * minutes)
    output = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{name}.log").write_text(output)
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    return result.returncode, figures, errors
