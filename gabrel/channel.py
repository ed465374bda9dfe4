import argparse
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "models" / "channel.spice"
COMMAND = "python3 -m gabrel.channel"

# trace
LENGTH = 0.1
IMPEDANCE = 50.0
EFFECTIVE_PERMITTIVITY = 2.6
LOSS_TANGENT = 0.01
DC_RESISTANCE = 15.0
LOSS_DB = 4.0
LOSS_FREQUENCY = 1e9
SECTION_DELAY = 6e-12

# ladder branches
SKIN_POLES = (1e9, 10e9)
DIELECTRIC_POLES = (1e9, 10e9)
FIT_FREQUENCIES = np.logspace(7, 10, 61)
LIGHT = 299792458.0


def fit(basis, target):
    """Positive least-squares weights of the basis columns that match the target with equal relative error."""
    weights = np.linalg.lstsq(basis / target[:, None], np.ones(len(target)), rcond=None)[0]
    if np.any(weights <= 0):
        raise ValueError("branch fit gave a non-positive element; move the poles")
    return weights


def skin_branches(scale):
    """Resistance and inductance of each skin-effect R||L branch over the whole trace, scaled."""
    skin_factor = nominal_skin_factor()
    target = np.sqrt(DC_RESISTANCE**2 + skin_factor**2 * FIT_FREQUENCIES) - DC_RESISTANCE
    rise = (2 * math.pi * FIT_FREQUENCIES[:, None] / (2 * math.pi * np.asarray(SKIN_POLES))[None, :]) ** 2
    resistance = scale * fit(rise / (1 + rise), target)
    inductance = resistance / (2 * math.pi * np.asarray(SKIN_POLES))
    return resistance, inductance


def dielectric_branches(capacitance):
    """Resistance and capacitance of each series R-C branch, for a nearly flat loss tangent."""
    omega = 2 * math.pi * FIT_FREQUENCIES[:, None]
    tau = 1 / (2 * math.pi * np.asarray(DIELECTRIC_POLES))
    # a branch of capacitance dC conducts dC w^2 tau / (1 + (w tau)^2)
    step = fit(omega**2 * tau / (1 + (omega * tau) ** 2), omega[:, 0] * capacitance * LOSS_TANGENT)
    return tau / step, step


def section_delay(line):
    """Largest delay of one section, from its low-frequency inductance and capacitance."""
    return math.sqrt(line["inductance_dc"] * line["capacitance_dc"])


def build():
    """Ladder with the fewest sections that keep every section within the delay rule."""
    sections = 1
    for _ in range(20):
        line = solve(sections)
        needed = math.ceil(section_delay(line) * sections / SECTION_DELAY * (1 - 1e-12))
        if needed <= sections:
            return line
        sections = needed
    raise RuntimeError("section count did not settle")


def nominal_skin_factor():
    """Skin coefficient (ohm per root hertz) that the trace would need without the dielectric and the ladder."""
    conductor = LOSS_DB / 8.686 * 2 * IMPEDANCE
    return math.sqrt(max(conductor**2 - DC_RESISTANCE**2, 1e-6) / LOSS_FREQUENCY)


def design(sections, scale):
    """Element values of one section of each side, for a ladder of the given section count."""
    delay = LENGTH * math.sqrt(EFFECTIVE_PERMITTIVITY) / LIGHT
    inductance = IMPEDANCE * delay
    capacitance = delay / IMPEDANCE
    skin_resistance, skin_inductance = skin_branches(scale)
    dielectric_resistance, dielectric_capacitance = dielectric_branches(capacitance)
    return {
        "sections": sections,
        "inductance": inductance / sections,
        "resistance": DC_RESISTANCE / sections,
        "skin_resistance": skin_resistance / sections,
        "skin_inductance": skin_inductance / sections,
        "capacitance": capacitance / sections,
        "dielectric_resistance": dielectric_resistance * sections,
        "dielectric_capacitance": dielectric_capacitance / sections,
        "inductance_dc": (inductance + skin_inductance.sum()) / sections,
        "capacitance_dc": (capacitance + dielectric_capacitance.sum()) / sections,
    }


def section_impedances(line, frequencies):
    """Series impedance and shunt admittance of one section."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    series = line["resistance"] + s * line["inductance"]
    for resistance, inductance in zip(line["skin_resistance"], line["skin_inductance"]):
        series = series + resistance * s * inductance / (resistance + s * inductance)
    shunt = s * line["capacitance"]
    for resistance, capacitance in zip(line["dielectric_resistance"], line["dielectric_capacitance"]):
        shunt = shunt + s * capacitance / (1 + s * resistance * capacitance)
    return series, shunt


def ladder_s21(series, shunt, sections, reference=IMPEDANCE):
    """S21 of a cascade of identical series-then-shunt sections between two ports of the reference impedance."""
    series = np.atleast_1d(series)
    shunt = np.atleast_1d(shunt)
    result = np.empty(len(series), dtype=complex)
    for index, (impedance, admittance) in enumerate(zip(series, shunt)):
        section = np.array([[1 + impedance * admittance, impedance], [admittance, 1]], dtype=complex)
        chain = np.linalg.matrix_power(section, sections)
        a, b, c, d = chain.ravel()
        result[index] = 2 / (a + b / reference + c * reference + d)
    return result


def loss_db(line, frequency=LOSS_FREQUENCY):
    series, shunt = section_impedances(line, [frequency])
    return float(-20 * np.log10(abs(ladder_s21(series, shunt, line["sections"])[0])))


def solve(sections):
    """Ladder whose skin branches are scaled to give the target loss at the loss frequency, by bisection."""
    low, high = 0.0, 4.0
    for _ in range(80):
        middle = (low + high) / 2
        if loss_db(design(sections, middle)) < LOSS_DB:
            low = middle
        else:
            high = middle
    return design(sections, (low + high) / 2)


def netlist(line):
    def value(number):
        return f"{number:.6g}"

    sections = line["sections"]
    lines = [
        f"* generated by {COMMAND}, do not edit",
        f"* 10 cm trace, {IMPEDANCE:g} ohm a side, {sections} sections of "
        f"{section_delay(line) * 1e12:.3f} ps, "
        f"{loss_db(line):.3f} dB at 1 GHz",
        ".subckt channel in_p in_n out_p out_n ref",
    ]
    for side in ("p", "n"):
        lines.append(f"* side {side}")
        for index in range(1, sections + 1):
            start = f"in_{side}" if index == 1 else f"{side}{index - 1}"
            end = f"out_{side}" if index == sections else f"{side}{index}"
            node = f"{side}{index}"
            lines.append(f"l{node} {start} {node}_a {value(line['inductance'])}")
            lines.append(f"r{node} {node}_a {node}_b {value(line['resistance'])}")
            chain = [f"{node}_b"] + [f"{node}_s{branch}" for branch in range(1, len(line['skin_resistance']))] + [end]
            for branch, (resistance, inductance) in enumerate(zip(line["skin_resistance"], line["skin_inductance"])):
                lines.append(f"r{node}_s{branch} {chain[branch]} {chain[branch + 1]} {value(resistance)}")
                lines.append(f"l{node}_s{branch} {chain[branch]} {chain[branch + 1]} {value(inductance)}")
            lines.append(f"c{node} {end} ref {value(line['capacitance'])}")
            for branch, (resistance, capacitance) in enumerate(zip(line["dielectric_resistance"], line["dielectric_capacitance"])):
                lines.append(f"r{node}_d{branch} {end} {node}_d{branch} {value(resistance)}")
                lines.append(f"c{node}_d{branch} {node}_d{branch} ref {value(capacitance)}")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="differential RLGC ladder model of the package trace")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    line = build()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist(line))
    print(f"{args.output}: {line['sections']} sections, {loss_db(line):.4f} dB at 1 GHz")


if __name__ == "__main__":
    main()
