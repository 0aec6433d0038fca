# =============================================================================
# spice.py                      block runs through the sign-off netlist
# =============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from benchruns import last_logged  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FATAL = re.compile(r"^(?:Error|ERROR)\b|\bfatal\b|simulation\(s\) aborted|Timestep too small"
                   r"|no such vector|measure .* failed|failed!", re.IGNORECASE)


class SimulationFailed(RuntimeError):
    """An ngspice run that stopped, or whose log lacks a figure."""


def compose(deck, params=None):
    """The text of a run deck: title, sign-off header and netlist, kit cells, body.

    A .param of the deck named in params takes the given value instead."""
    lines = pathlib.Path(deck).read_text().split("\n")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    body = [lines[0], f".include {header}", f".include {netlist}", f".include {kit}"]
    pending = dict(params or {})
    for line in lines[1:]:
        if match := INCLUDE.match(line):
            path = pathlib.Path(match[1])
            line = f".include {path if path.is_absolute() else ROOT / path}"
        elif line.lower().startswith(".param"):
            for name in list(pending):
                pattern = re.compile(rf"(?<![\w]){re.escape(name)}=(\{{[^}}]*\}}|'[^']*'|\S+)")
                if pattern.search(line):
                    line = pattern.sub(f"{name}={pending.pop(name)}", line)
        body.append(line)
    if pending:
        raise SimulationFailed(f"{deck}: no .param {', '.join(pending)} to set")
    return "\n".join(body) + "\n"


def run(name, deck, params=None, folder=None):
    """One ngspice run in a folder of its own; returns the log's text.

    A non-zero exit, an error line or an aborted analysis raises."""
    folder = pathlib.Path(folder or os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, params))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if FATAL.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationFailed(f"{name}: ngspice exit {result.returncode}; "
                               + "; ".join(bad[:3]) + f" (log {folder / 'run.log'})")
    return text


def figures(name, text, names):
    """The last value printed under each name; a missing one raises."""
    found = last_logged(text)
    missing = [item for item in names if item.lower() not in found]
    if missing:
        raise SimulationFailed(f"{name}: no {', '.join(missing)} in its log")
    return {item: found[item.lower()] for item in names}


def tagged(text, tag, width):
    """Rows of numbers echoed after a tag ('drive_case s1 0.01 30 150')."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [tag]:
            if len(words) != width + 1:
                raise SimulationFailed(f"unparsed line: {line}")
            rows.append(words[1:])
    return rows
