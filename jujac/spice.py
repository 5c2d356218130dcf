# ==============================================================================
# spice.py    Decks of command benches, run through ngspice
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def compose(deck, header, netlist, parameters=None, fields=None):
    """Deck text: its title, the corner's header and netlist, then its body.
    Each @name@ in the body takes its text from fields."""
    lines = Path(ROOT, deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    text = [title, f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        text.append(f".param {name} = {value}")

    # Paths in a deck count from the project's root
    for line in body:
        line = re.sub(r"^(\.include\s+)(cells/|benches/)", rf"\g<1>{ROOT}/\g<2>", line)
        line = re.sub(r"^(source\s+)(benches/)", rf"\g<1>{ROOT}/\g<2>", line)
        for name, value in (fields or {}).items():
            line = line.replace(f"@{name}@", str(value))
        if re.search(r"@[a-z_0-9]+@", line):
            raise SimulationError(f"{deck}: no text for {line.strip()}")
        text.append(line)
    return "\n".join(text) + "\n"


def run(deck, folder, header, netlist, parameters=None, name=None, fields=None):
    """Runs one deck in its own folder and returns its printed figures."""
    name = name or Path(deck).stem
    folder = Path(folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(compose(deck, header, netlist, parameters, fields))

    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    if status != 0 or "cpu_seconds" not in figures:
        raise SimulationError(f"{folder}/run.log: ngspice exit status {status}, "
                              f"{'no' if 'cpu_seconds' not in figures else 'a'} cpu_seconds line")
    return folder, figures


def number(figures, key, index=0):
    """One printed figure as a float; a missing or failed one stops the run."""
    try:
        return float(figures[key][index])
    except (KeyError, IndexError, ValueError):
        raise SimulationError(f"figure {key} missing or not a number")


def columns(path):
    """wrdata output as a list of rows of floats."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            rows.append([float(value) for value in line.split()])
    if not rows:
        raise SimulationError(f"{path} is empty")
    return rows


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this through signoff") from None
