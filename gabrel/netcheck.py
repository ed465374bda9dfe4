import argparse
import os
import re
import sys
from pathlib import Path

# the largest wire estimate in the lane is the bias line across it, 75 fF
WIRE_LIMIT = 100e-15
WIRE = re.compile(r"(?i)^cwire_\w+$")
GROUNDS = {"vss", "0"}
IDEAL = {"b": "behavioural source", "e": "controlled source", "f": "controlled source", "g": "controlled source",
         "h": "controlled source", "s": "switch", "w": "switch", "a": "XSPICE model", "l": "inductor",
         "v": "voltage source", "i": "current source", "t": "transmission line", "o": "transmission line",
         "u": "transmission line", "y": "transmission line", "k": "coupling", "n": "OSDI device",
         "q": "bipolar model card", "d": "diode model card", "m": "MOS model card", "j": "JFET", "z": "MESFET",
         "r": "resistor", "c": "capacitor"}
# the sign-off tool's title of an extracted cell (Magic's own, or the project's netlist that it took in), above its
# .subckt line with nothing but comments between
EXTRACTED = re.compile(r"(?i)^\*\s*(\S+), extracted by (?:Magic|the project)\s*$")
PARASITIC = {"c", "r"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def kit_devices(root=None):
    """Names of the devices that the kit's combined ngspice library defines as subcircuits."""
    library = Path(root or kit_root()) / "libs.tech" / "combined"
    if not library.is_dir():
        raise ValueError(f"no kit library at {library}")
    names = set()
    for path in library.rglob("*.spice"):
        if "test" in path.relative_to(library).parts:
            continue
        for match in re.finditer(r"(?im)^\s*\.subckt\s+(sky130_fd_pr__\w+)", path.read_text(errors="replace")):
            names.add(match.group(1).lower())
    # the parasitic models are the devices' own parts, never placed by a design
    names = {name for name in names if not name.startswith("sky130_fd_pr__model__")}
    if not names:
        raise ValueError(f"no device subcircuits found in {library}")
    return names


def value(text):
    """A SPICE number with its scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = re.sub(r"\s\$\s.*|\s\$$|;.*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def read_deck(deck, kit=None):
    """Every .subckt that a deck defines or includes, the kit's files left out.

    Returns the cells by lower-case name as (ports, element lines, where, extracted) and notes on ignored
    duplicates. ngspice keeps the first definition of a name, so a later one that differs is only noted.
    """
    kit = Path(kit or kit_root()).resolve()
    cells, notes, visited = {}, [], set()

    def read(path):
        path = Path(path).resolve()
        if not path.is_file():
            raise ValueError(f"{path}: missing")
        if path in visited:
            return
        visited.add(path)
        raw = path.read_text().splitlines()
        extracted = set()
        for number, line in enumerate(raw):
            if not (title := EXTRACTED.match(line)):
                continue
            below = number + 1
            while below < len(raw) and raw[below].lstrip().startswith("*"):
                below += 1
            if below < len(raw) and raw[below].lower().split()[:2] == [".subckt", title.group(1).lower()]:
                extracted.add(below + 1)
        name, ports, body, start, control = None, [], [], 0, False
        for number, line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if control:
                control = keyword != ".endc"
                continue
            if keyword == ".control":
                control = True
            elif keyword == ".end":
                break
            elif keyword in (".include", ".inc", ".lib"):
                if name is not None:
                    raise ValueError(f"{path}:{number}: {keyword} inside .subckt {name}")
                # ngspice looks beside the including file first, then in the working folder
                target = Path(words[1].strip("'\""))
                if not target.is_absolute() and (path.parent / target).is_file():
                    target = path.parent / target
                target = target.resolve()
                if kit in target.parents:
                    continue
                if keyword == ".lib" and len(words) > 2:
                    raise ValueError(f"{path}:{number}: a library section outside the kit")
                read(target)
            elif keyword == ".subckt":
                if name is not None:
                    raise ValueError(f"{path}:{number}: .subckt inside .subckt {name}")
                name, ports, body, start = words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [], number
            elif keyword == ".ends":
                if name is None:
                    raise ValueError(f"{path}:{number}: .ends without .subckt")
                where = f"{path.name}:{start}"
                if name in cells:
                    # the sign-off tool repeats a child cell under each parent, word for word
                    if cells[name][:2] != (ports, body):
                        notes.append(f"{where}: a different .subckt {name} ignored, as ngspice does; the first is {cells[name][2]}")
                else:
                    cells[name] = (ports, body, where, start in extracted)
                name = None
            elif name is not None:
                body.append(line)
        if name is not None:
            raise ValueError(f"{path}: .subckt {name} has no .ends")

    read(deck)
    return cells, notes


def wire_fault(words, where):
    """Why a cwire_ element is no wire estimate, or None."""
    if len(words) != 4:
        return f"{where}: a wire estimate must be 'cwire_NAME net vss value'"
    nodes = {words[1].lower(), words[2].lower()}
    if len(nodes & GROUNDS) != 1:
        return f"{where}: a wire estimate must run from a net to vss, not {words[1]} to {words[2]}"
    farads = value(words[3])
    if farads is None:
        return f"{where}: the wire estimate's value {words[3]} is not a number"
    if not 0 < farads <= WIRE_LIMIT:
        return f"{where}: the wire estimate {words[3]} lies outside 0 to {WIRE_LIMIT * 1e15:g} fF"
    return None


def flatten(top, cells, devices):
    """Faults of the flattened top cell: every element must be a kit device, a project cell or a wire estimate, or in
    an extracted cell a parasitic capacitor or resistor."""
    faults, seen = [], set()

    def visit(name, path):
        if name not in cells:
            faults.append(f"{path}: no subcircuit {name}")
            return
        for line in cells[name][1]:
            words = line.split()
            element = words[0]
            kind = element[0].lower()
            where = f"{path}.{element}"
            if kind == "x":
                target = [word for word in words[1:] if "=" not in word][-1].lower()
                if target in devices and target in cells:
                    faults.append(f"{where}: {target} is the kit's name, but a project subcircuit ({cells[target][2]}) defines it")
                elif target in devices:
                    seen.add(target)
                elif target in cells:
                    visit(target, where)
                else:
                    faults.append(f"{where}: {target} is neither a kit device nor a project cell")
            elif kind in PARASITIC and cells[name][3]:
                continue
            elif kind == "c" and WIRE.match(element):
                problem = wire_fault(words, where)
                if problem:
                    faults.append(problem)
            elif kind == ".":
                if element.lower() != ".param":
                    faults.append(f"{where}: the control line {element} inside a cell")
            else:
                faults.append(f"{where}: an ideal element ({IDEAL.get(kind, 'unknown kind')})")

    visit(top.lower(), top.lower())
    return faults, seen


def check(deck, top, kit=None):
    cells, notes = read_deck(deck, kit)
    faults, seen = flatten(top, cells, kit_devices(kit))
    return faults, notes, seen


def main(argv=None):
    parser = argparse.ArgumentParser(description="the cells under a deck's top cell are kit devices and wire estimates only")
    parser.add_argument("decks", nargs="+", help="decks as they ran, e.g. lane.sp of a sign-off run")
    parser.add_argument("--top", default="rx_lane")
    args = parser.parse_args(argv)
    failed = False
    for deck in args.decks:
        try:
            faults, notes, seen = check(deck, args.top)
        except (OSError, ValueError) as problem:
            print(f"{deck}: {problem}")
            failed = True
            continue
        for line in notes + faults:
            print(f"{deck}: {line}")
        print(f"{deck}: {len(faults)} faults under {args.top}; kit devices used: {' '.join(sorted(seen)) or 'none'}")
        failed |= bool(faults) or not seen
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
