import re

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from model.testbenches import FULL, ModelError, noise_density, read_traces
from model.filter import L0, L8, S, nodal_matrix

BAND = (10e6, 5e9)


def temperature(folder):
    found = re.search(r"^\.temp\s+(\S+)", (folder / "header.spice").read_text(), re.M | re.I) \
        if (folder / "header.spice").is_file() else None
    if found is None:
        raise ModelError(f"{folder}: header.spice gives no .temp, so the line's thermal noise is unknown")
    return float(found.group(1)) + zero_Celsius


def _on(grid, frequency, values):
    return np.interp(np.log(grid), np.log(frequency), values)


def _complex_on(grid, frequency, values):
    return _on(grid, frequency, values.real) + 1j * _on(grid, frequency, values.imag)


def integrate(frequency, density):
    band = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))


def estimate(folder, blocks, terms):
    """Input-referred noise from the blocks' own .noise, in V rms over BAND, and the whole circuit's figure.

    Each block's noise is its Norton current at a held port, taken as uncorrelated with the others; the line,
    which is passive, gives its correlated port currents from its admittance (2kT(Y + Y^H)). The result is an
    estimate: it leaves out the taps' noise at their gates and any correlation between blocks.
    """
    grid, pre = noise_density(folder / "pre_noise.raw")
    sources = {S: [pre], L0: []}
    for port, name in ((S, "core_noise_s.raw"), (L0, "core_noise_l0.raw")):
        frequency, density = noise_density(folder / name)
        if not np.allclose(frequency, grid, rtol=1e-9):
            raise ModelError(f"{folder / name}: its frequency grid differs from the preamp's noise")
        sources[port].append(density)
    frequency, out_stage = noise_density(folder / "out_noise.raw")
    if not np.allclose(frequency, grid, rtol=1e-9):
        raise ModelError(f"{folder / 'out_noise.raw'}: its frequency grid differs from the preamp's noise")

    # transimpedance from a current at each node to the output pins, with every block in place
    f = blocks.frequency
    to_out = np.linalg.inv(nodal_matrix(blocks, FULL, FULL))[:, L8, :] * blocks.out_gain[:, None]

    output = out_stage ** 2
    for port, densities in sources.items():
        gain = np.abs(_complex_on(grid, f, to_out[:, port]))
        output = output + gain ** 2 * sum(density ** 2 for density in densities)

    # line: correlated currents at l0, l6 and l8
    spectral = 2 * Boltzmann * temperature(folder) * (blocks.line + np.conj(np.swapaxes(blocks.line, 1, 2)))
    line_out = np.einsum("fi,fij,fj->f", to_out[:, L0:], spectral, np.conj(to_out[:, L0:])).real
    output = output + _on(grid, f, line_out)

    gain = np.abs(_complex_on(grid, f, terms.s21() / 2))
    model_density = np.sqrt(output) / gain

    whole = read_traces(folder / "whole_noise.raw", ["frequency", "inoise_spectrum"])
    if not np.allclose(whole["frequency"], grid, rtol=1e-9):
        raise ModelError(f"{folder / 'whole_noise.raw'}: its frequency grid differs from the blocks' noise")
    np.savez_compressed(folder / "noise.npz", frequency=grid, model=model_density,
                        transistor=np.abs(whole["inoise_spectrum"]))
    return integrate(grid, model_density), integrate(grid, np.abs(whole["inoise_spectrum"]))
