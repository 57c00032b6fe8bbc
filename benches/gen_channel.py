from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[1]
SPICE_PATH = ROOT / "benches" / "channel.spice"

# LINE
IMPEDANCE = 50.0             # ohm, each side
DELAY = 0.5e-9               # s
SECTIONS = 100
DC_RESISTANCE = 1.0          # ohm, whole line, each side

# LOSS
LOSS_DB = 8.0
DIELECTRIC_LOSS_DB = 2.0     # part of LOSS_DB
LOSS_FREQUENCY = 2.5e9

# FIT
FIT_BAND = (1e8, 1e10)
SKIN_CORNERS = (40e6, 234e6, 1.37e9, 8e9)        # Hz, one per R-L branch
DIELECTRIC_CORNERS = (70e6, 390e6, 2.2e9, 12e9)  # Hz, one per R-C branch

NEPER_DB = 20 / np.log(10)


def _significant(value, digits=4):
    return float(f"{value:.{digits}g}")


def _fit_branches(corners, exponent):
    """Heights of x^2 / (1 + x^2) branches, x = f / corner, that sum to (f / LOSS_FREQUENCY)^exponent."""
    frequency = np.geomspace(*FIT_BAND, 301)
    ratio = frequency[:, None] / np.asarray(corners)[None, :]
    shape = ratio**2 / (1 + ratio**2)
    target = (frequency / LOSS_FREQUENCY) ** exponent

    # Relative error, so the low end of the band weighs as much as the top
    heights, _ = nnls(shape / target[:, None], np.ones_like(frequency))

    # Pin the sum to exactly 1 at LOSS_FREQUENCY
    ratio = LOSS_FREQUENCY / np.asarray(corners)
    heights /= heights @ (ratio**2 / (1 + ratio**2))
    return [_significant(height) for height in heights]


@dataclass(frozen=True)
class Line:
    """One side of the channel, per pi section, for a loss at LOSS_FREQUENCY that keeps the bench channel's shape."""
    loss: float
    dc_resistance: float
    series_inductance: float
    shunt_capacitance: float
    skin_branches: tuple
    dielectric_branches: tuple

    def skin_impedance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        return sum((resistance * omega * branch_inductance / (resistance + omega * branch_inductance)
                    for resistance, branch_inductance in self.skin_branches), np.zeros_like(omega))

    def dielectric_admittance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        return sum((omega * branch_capacitance / (1 + omega * resistance * branch_capacitance)
                    for resistance, branch_capacitance in self.dielectric_branches), np.zeros_like(omega))

    def series_impedance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.dc_resistance + omega * self.series_inductance + self.skin_impedance(frequency)

    def shunt_admittance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        return omega * self.shunt_capacitance + self.dielectric_admittance(frequency)


def line(loss=LOSS_DB):
    """The bench channel with every loss term scaled by loss / LOSS_DB; 0 dB is the lossless line."""
    scale = loss / LOSS_DB
    section_delay = DELAY / SECTIONS
    inductance = IMPEDANCE * section_delay
    capacitance = section_delay / IMPEDANCE
    dc_resistance = DC_RESISTANCE / SECTIONS * scale

    # Low-loss line, alpha = R / 2 Z0 + G Z0 / 2 nepers, both at LOSS_FREQUENCY
    dielectric_conductance = 2 / IMPEDANCE * DIELECTRIC_LOSS_DB * scale / NEPER_DB / SECTIONS
    skin_resistance = 2 * IMPEDANCE * (LOSS_DB - DIELECTRIC_LOSS_DB) * scale / NEPER_DB / SECTIONS - dc_resistance

    # Skin effect, R = Rdc + sum of R_i || L_i, with corner R_i / L_i, grows as sqrt(f)
    skin_branches = []
    dielectric_branches = []
    if scale > 0:
        for corner, height in zip(SKIN_CORNERS, _fit_branches(SKIN_CORNERS, 0.5)):
            resistance = _significant(height * skin_resistance, 6)
            skin_branches.append((resistance, resistance / (2 * np.pi * corner)))

        # Dielectric, G = sum of R_i + C_i in shunt, with corner 1 / R_i C_i, grows as f
        for corner, height in zip(DIELECTRIC_CORNERS, _fit_branches(DIELECTRIC_CORNERS, 1.0)):
            resistance = _significant(1 / (height * dielectric_conductance), 6)
            dielectric_branches.append((resistance, 1 / (2 * np.pi * corner * resistance)))

    # The branches carry their own reactance, so the plain L and C are trimmed to hold 50 ohm and
    # the section delay at LOSS_FREQUENCY.
    bare = Line(loss, dc_resistance, 0.0, 0.0, tuple(skin_branches), tuple(dielectric_branches))
    omega = 2 * np.pi * LOSS_FREQUENCY
    return replace(bare,
                   series_inductance=_significant(inductance - bare.skin_impedance(LOSS_FREQUENCY).imag / omega, 6),
                   shunt_capacitance=_significant(capacitance - bare.dielectric_admittance(LOSS_FREQUENCY).imag / omega, 6))


BENCH = line()


# ANALYSIS
def abcd(frequency, side=BENCH):
    """ABCD of one side, SECTIONS pi sections with half the shunt at each end."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    impedance = side.series_impedance(frequency)
    half = side.shunt_admittance(frequency) / 2

    section = np.empty((frequency.size, 2, 2), dtype=complex)
    section[:, 0, 0] = 1 + impedance * half
    section[:, 0, 1] = impedance
    section[:, 1, 0] = half * (2 + impedance * half)
    section[:, 1, 1] = 1 + impedance * half
    return np.linalg.matrix_power(section, SECTIONS)


def differential_s21(frequency, termination=IMPEDANCE, side=BENCH):
    """Sdd21 between 2 * termination differential ports.

    The two sides are identical and uncoupled, so the differential mode sees one side
    between single-ended terminations of half the differential value.
    """
    matrix = abcd(frequency, side)
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    return 2 / (a + b / termination + c * termination + d)


def loss_db(frequency, side=BENCH):
    return -20 * np.log10(np.abs(differential_s21(frequency, side=side)))


def input_impedance(frequency, load=IMPEDANCE, side=BENCH):
    """Differential input impedance with each output side loaded by load."""
    matrix = abcd(frequency, side)
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    return 2 * (a * load + b) / (c * load + d)


def group_delay(frequency, step=1e6, side=BENCH):
    phase = np.unwrap(np.angle(differential_s21([frequency - step, frequency + step], side=side)))
    return -(phase[1] - phase[0]) / (2 * np.pi * 2 * step)


# NETLIST
def _value(number):
    return f"{number:.6g}"


def spice_lines(shape=BENCH, rebuild="python3 benches/gen_channel.py"):
    lines = [
        f"* Generated by benches/gen_channel.py, do not edit. Run {rebuild} to rebuild.",
        f"* Bench channel, 2 x {IMPEDANCE:g} ohm uncoupled, {shape.loss:g} dB at {LOSS_FREQUENCY / 1e9:g} GHz,"
        f" {SECTIONS} pi sections of {DELAY / SECTIONS * 1e12:g} ps",
        "",
        ".subckt channel inp inn outp outn",
    ]
    for side, first, last in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines += ["", f"* {'POSITIVE' if side == 'p' else 'NEGATIVE'} SIDE"]

        def node(index):
            if index == 0:
                return first
            if index == SECTIONS:
                return last
            return f"{side}{index}"

        for index in range(SECTIONS + 1):
            here = node(index)
            weight = 0.5 if index in (0, SECTIONS) else 1.0

            # Shunt at the node
            lines.append(f"c{side}{index} {here} 0 {_value(shape.shunt_capacitance * weight)}")
            for branch, (resistance, branch_capacitance) in enumerate(shape.dielectric_branches, 1):
                inner = f"{side}{index}g{branch}"
                lines.append(f"r{side}{index}g{branch} {here} {inner} {_value(resistance / weight)}")
                lines.append(f"c{side}{index}g{branch} {inner} 0 {_value(branch_capacitance * weight)}")

            if index == SECTIONS:
                break

            # Series to the next node; a lossless line has neither the resistor nor the skin branches
            start = here
            if shape.dc_resistance:
                start = f"{side}{index}r"
                lines.append(f"r{side}{index} {here} {start} {_value(shape.dc_resistance)}")
            chain = [start]
            if shape.skin_branches:
                chain.append(f"{side}{index}l")
                chain += [f"{side}{index}s{step}" for step in range(1, len(shape.skin_branches))]
            chain.append(node(index + 1))
            lines.append(f"l{side}{index} {chain[0]} {chain[1]} {_value(shape.series_inductance)}")
            for branch, (resistance, branch_inductance) in enumerate(shape.skin_branches, 1):
                start, end = chain[branch], chain[branch + 1]
                lines.append(f"r{side}{index}s{branch} {start} {end} {_value(resistance)}")
                lines.append(f"l{side}{index}s{branch} {start} {end} {_value(branch_inductance)}")

    lines += ["", ".ends channel"]
    return lines


def write_spice(path=SPICE_PATH, shape=BENCH, rebuild="python3 benches/gen_channel.py"):
    Path(path).write_text("\n".join(spice_lines(shape, rebuild)) + "\n")


if __name__ == "__main__":
    write_spice()
    print(f"wrote {SPICE_PATH.relative_to(ROOT)}")
    print(f"loss_dc_db = {loss_db(0.0)[0]:.3f}")
    for frequency in (1.25e9, 2.5e9, 5e9):
        print(f"loss_{frequency / 1e9:g}ghz_db = {loss_db(frequency)[0]:.3f}")
    print(f"delay_ns = {group_delay(LOSS_FREQUENCY) * 1e9:.3f}")
