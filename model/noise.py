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


def output_noise(folder, blocks):
    """(grid, {source: output noise power density}) of the blocks' own .noise, each through the whole filter.

    Each block's noise is its Norton current at a held port, taken as uncorrelated with the others; the line,
    which is passive, gives its correlated port currents from its admittance (2kT(Y + Y^H)).
    """
    grid, pre = noise_density(folder / "pre_noise.raw")
    sources = {"preamp": (S, pre)}
    for name, port, path in (("core at S", S, "core_noise_s.raw"), ("core at l0", L0, "core_noise_l0.raw")):
        frequency, density = noise_density(folder / path)
        if not np.allclose(frequency, grid, rtol=1e-9):
            raise ModelError(f"{folder / path}: its frequency grid differs from the preamp's noise")
        sources[name] = (port, density)
    frequency, out_stage = noise_density(folder / "out_noise.raw")
    if not np.allclose(frequency, grid, rtol=1e-9):
        raise ModelError(f"{folder / 'out_noise.raw'}: its frequency grid differs from the preamp's noise")

    # transimpedance from a current at each node to the output pins, with every block in place
    f = blocks.frequency
    to_out = np.linalg.inv(nodal_matrix(blocks, FULL, FULL))[:, L8, :] * blocks.out_gain[:, None]

    found = {"output": out_stage ** 2}
    for name, (port, density) in sources.items():
        found[name] = np.abs(_complex_on(grid, f, to_out[:, port])) ** 2 * density ** 2

    # line: correlated currents at l0, l6 and l8
    spectral = 2 * Boltzmann * temperature(folder) * (blocks.line + np.conj(np.swapaxes(blocks.line, 1, 2)))
    line_out = np.einsum("fi,fij,fj->f", to_out[:, L0:], spectral, np.conj(to_out[:, L0:])).real
    found["line"] = _on(grid, f, line_out)
    return grid, found


def at_input(grid, blocks, terms, output):
    """Input-referred density of an output noise power density, through the filter's gain from the EMF."""
    return np.sqrt(output) / np.abs(_complex_on(grid, blocks.frequency, terms.s21() / 2))


def estimate(folder, blocks, terms):
    """Input-referred noise from the blocks' own .noise, in V rms over BAND, and the whole circuit's figure.

    The result is an estimate: it leaves out the taps' noise at their gates and any correlation between blocks.
    """
    grid, found = output_noise(folder, blocks)
    model_density = at_input(grid, blocks, terms, sum(found.values()))

    whole = read_traces(folder / "whole_noise.raw", ["frequency", "inoise_spectrum"])
    if not np.allclose(whole["frequency"], grid, rtol=1e-9):
        raise ModelError(f"{folder / 'whole_noise.raw'}: its frequency grid differs from the blocks' noise")
    np.savez_compressed(folder / "noise.npz", frequency=grid, model=model_density,
                        transistor=np.abs(whole["inoise_spectrum"]))
    return integrate(grid, model_density), integrate(grid, np.abs(whole["inoise_spectrum"]))
