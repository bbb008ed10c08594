"""ngspice runs of the model's decks and the figures they print."""
import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURES = ("error:", "aborted", "singular matrix", "timestep too small", "iteration limit",
            "no convergence", "cannot", "not found", "unknown")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def parse_figures(text, expected=()):
    """Every 'name = number' line of a log, and a check that the expected names are there."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1).lower()
            if name in figures:
                raise SimulationError(f"figure {name} printed twice")
            figures[name] = float(match.group(2))
    missing = [name for name in expected if name.lower() not in figures]
    if missing:
        raise SimulationError("figures not printed: " + ", ".join(missing))
    return figures


def check_log(text):
    for line in text.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("circuit:"):
            continue
        if lowered.startswith("error") or any(word in lowered for word in FAILURES):
            raise SimulationError("ngspice: " + line.strip())


def header_without_temperature(header_path):
    """The sign-off header with its .temp line dropped, since our decks set their own."""
    with open(header_path) as handle:
        lines = [line for line in handle if not line.lower().startswith(".temp")]
    return "".join(lines)


def run(directory, name, deck, expected=(), timeout=900):
    """Write DECK as NAME.sp in DIRECTORY, run ngspice in batch mode and return its figures."""
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck_path = os.path.join(directory, name + ".sp")
    log_path = os.path.join(directory, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=directory, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as timeout_error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from timeout_error
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    try:
        check_log(log)
        return parse_figures(log, expected)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error} (log {log_path})") from error
