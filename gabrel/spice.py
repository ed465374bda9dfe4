import os
import re
import subprocess
from pathlib import Path

from .netcheck import read_deck

FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|could not find a valid modelname|too (few|many) parameters|no such vector|"
                   r"unknown subckt|is not a valid .* line")


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name):
    """Run one ngspice deck in batch mode in the folder; raise on any error in its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    problem = FATAL.search(done.stdout + done.stderr)
    if done.returncode != 0 or problem:
        detail = problem.group(0) if problem else f"exit {done.returncode}"
        raise SimulationError(f"ngspice deck {deck} failed: {detail}; see {log}")
    return log


def read_table(path, columns):
    """Time and one column per vector of a wrdata file written with wr_singlescale."""
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise SimulationError(f"the simulation wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != columns + 1 or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {columns + 1}")
    return data[:, 0], [data[:, index + 1] for index in range(columns)]


def pwl(points):
    """A PWL source's argument, wrapped over continuation lines."""
    pairs = [f"{time:.5e} {value:.5e}" for time, value in points]
    lines = ["pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def corner_paths():
    """The header and cells that the sign-off tool gives a command bench, and its working folder."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff sim or signoff run") from None


def read_named_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    import numpy as np

    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if len(names) < 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: no waveform table")
    return {name: rows[:, index] for index, name in enumerate(names)}


def subcircuits(netlist):
    """The subcircuits that a netlist defines, by lower-case name, as netcheck.read_deck reads them."""
    try:
        return read_deck(netlist)[0]
    except ValueError as error:
        raise SimulationError(f"the netlist can't be read: {error}") from None


def inner_net(netlist, instance, cell, path):
    """ngspice's name of a net inside an instance of the cell, as the netlist that the sign-off tool gave holds it:
    xfront.xreceiver.tail where the cell is its schematic, xfront.xreceiver_tail where it is extracted and flat."""
    cells = subcircuits(netlist)
    parts = path.lower().split(".")

    def nets(name):
        ports, body = cells[name][:2]
        return set(ports) | {word.lower() for line in body for word in line.split()[1:] if "=" not in word}

    def model(line):
        return [word for word in line.split() if "=" not in word][-1].lower()

    def reaches(name, parts):
        if len(parts) == 1:
            return parts[0] in nets(name)
        below = [model(line) for line in cells[name][1] if line.split()[0].lower() == parts[0]]
        return len(below) == 1 and below[0] in cells and reaches(below[0], parts[1:])

    cell = cell.lower()
    if cell not in cells:
        raise SimulationError(f"{netlist} defines no {cell}")
    if reaches(cell, parts):
        return f"{instance}.{'.'.join(parts)}"
    flat = "_".join(parts)
    if flat in nets(cell):
        return f"{instance}.{flat}"
    raise SimulationError(f"{netlist}: {cell} has neither {path} nor the flat net {flat}")
