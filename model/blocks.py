"""Block simulations behind the model: decks, runs and the figures read back from them."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
NUMBER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = re.compile(r"error|aborted|timestep too small|singular matrix|not available|no such vector",
                    re.IGNORECASE)


class SimulationError(RuntimeError):
    """A block simulation that did not run or left no usable result."""


def deck_text(name, header, netlist, params=None, top_level=False):
    """A block deck with the corner's header and netlist after its title line."""
    body = (DECKS / f"{name}.sp").read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    if top_level:
        lines.append(f".include {ROOT / 'cells' / 'towdrive.spice'}")
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines + body[1:]) + "\n"


def run_deck(name, folder, text, tag=None):
    """Run one deck in batch mode in folder; return its echoed figures."""
    tag = tag or name
    folder = Path(folder)
    deck = folder / f"{tag}.sp"
    deck.write_text(text)
    log = folder / f"{tag}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{tag}: ngspice exited with {status}, see {log}")
    bad = [line for line in output.splitlines() if FAILED.search(line)]
    if bad:
        raise SimulationError(f"{tag}: {bad[0].strip()}")
    return parse_figures(output)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_table(path, columns):
    """Read a wrdata file with a header line; return the named columns as arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path.name}: {error}") from error
    if len(lines) < 3:
        raise SimulationError(f"{path.name}: no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path.name}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: garbled table")
    result = {}
    for column in columns:
        if column.lower() not in names:
            raise SimulationError(f"{path.name}: no column {column}")
        result[column] = data[:, names.index(column.lower())]
    return result


def environment():
    """The corner that signoff gives a command bench."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VBAT")
    missing = [key for key in needed if not os.environ.get(key)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {key: os.environ[key] for key in needed}
