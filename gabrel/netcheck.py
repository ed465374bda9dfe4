import re
import sys
from pathlib import Path

KIT_DEVICE = re.compile(r"(?i)^sky130_fd_pr__\w+$")
WIRE = re.compile(r"(?i)^[rc]wire_\w+$")
IDEAL = {"b": "behavioural source", "e": "controlled source", "f": "controlled source", "g": "controlled source",
         "h": "controlled source", "s": "switch", "w": "switch", "a": "XSPICE model", "l": "inductor",
         "v": "voltage source", "i": "current source", "t": "transmission line", "o": "transmission line",
         "u": "transmission line", "y": "transmission line", "k": "coupling", "n": "OSDI device",
         "q": "bipolar model card", "d": "diode model card", "m": "MOS model card", "j": "JFET", "z": "MESFET"}


def subcircuits(folder):
    """Every .subckt in the folder's .spice files, by lower-case name: (ports, element lines, file)."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = re.sub(r"\s+\$\s.*|;.*", "", raw).rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
        name, body = None, []
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name, ports, body = words[1].lower(), [word for word in words[2:] if "=" not in word], []
            elif words[0].lower() == ".ends":
                if name is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                found[name] = (ports, body, path.name)
                name = None
            elif name is not None:
                body.append(line)
            elif words[0].lower() not in (".param",):
                raise ValueError(f"{path}: '{line}' stands outside any subcircuit")
    return found


def flatten(top, cells):
    """Faults of the flattened top cell: every element must be a kit device, a project cell or a wire estimate."""
    faults, seen = [], set()

    def visit(name, path):
        if name not in cells:
            faults.append(f"{path}: no subcircuit {name}")
            return
        ports, body, file = cells[name]
        for line in body:
            words = line.split()
            element = words[0]
            kind = element[0].lower()
            where = f"{path}.{element}"
            if kind == "x":
                target = [word for word in words[1:] if "=" not in word][-1]
                if KIT_DEVICE.match(target):
                    seen.add(target.lower())
                elif target.lower() in cells:
                    visit(target.lower(), where)
                else:
                    faults.append(f"{where}: {target} is neither a kit device nor a project cell")
            elif kind in "rc":
                if not WIRE.match(element):
                    faults.append(f"{where}: an ideal {'resistor' if kind == 'r' else 'capacitor'} that is no wire estimate")
            elif kind == ".":
                faults.append(f"{where}: the control line {element} inside a cell")
            else:
                faults.append(f"{where}: an ideal element ({IDEAL.get(kind, 'unknown kind')})")

    visit(top.lower(), top.lower())
    return faults, seen


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "spice"
    top = sys.argv[2] if len(sys.argv) > 2 else "rx_lane"
    faults, devices = flatten(top, subcircuits(folder))
    for fault in faults:
        print(fault)
    print(f"kit devices used: {' '.join(sorted(devices))}")
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
