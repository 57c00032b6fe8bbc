from dataclasses import dataclass, replace

import numpy as np
from scipy.constants import Boltzmann

from measure.prbs import prbs7
from model import channel, eye, noise
from model.eye import Curve
from model.filter import terms
from model.testbenches import FULL

PRE1_OVERDRIVE = 0.24   # V, PRE1's 2 I / gm at tt, which places its square-law curve inside the preamp's
SOURCE_DROP = 0.3       # V across the degenerated PMOS source that feeds added DC current into S
SAMPLES = 801

# Supply current at tt of the stages that the levers scale, mA
CURRENT_MA = {"buffer": 4.3, "pre2": 4.0, "taps": 3.9, "output": 10.0}


@dataclass(frozen=True)
class Lever:
    name: str
    words: str
    buffer: float = 1.0        # buffer tail over today's, same gm
    degenerated: bool = False  # the buffer keeps its gm by degeneration rather than by a narrower pair
    pre2: float = 1.0          # PRE2's range over today's, same gain
    taps: float = 1.0          # both taps' range over today's, same gm at each code
    post: float = 1.0          # preamp gain divided by this, and an ideal post-amplifier of this gain outside the loop

    def added_ma(self):
        """Supply current added at tt, mA: each scaled stage's current again, and a second output stage for a post-amplifier."""
        added = (self.buffer - 1) * CURRENT_MA["buffer"] + (self.pre2 - 1) * CURRENT_MA["pre2"]
        added += (self.taps - 1) * CURRENT_MA["taps"]
        return added + (CURRENT_MA["output"] if self.post != 1 else 0.0)

    def s_current_ma(self):
        """DC current added at S at tt, a side, which a PMOS source must carry instead of R_S."""
        return ((self.pre2 - 1) * CURRENT_MA["pre2"] + (self.taps - 1) * CURRENT_MA["taps"]) / 2


LEVERS = (
    Lever("today", "today's circuit"),
    Lever("buffer_1p5", "buffer tail 1.5 times, narrower pair", buffer=1.5),
    Lever("buffer_2", "buffer tail 2 times, narrower pair", buffer=2.0),
    Lever("buffer_1p5_deg", "buffer tail 1.5 times, degenerated", buffer=1.5, degenerated=True),
    Lever("buffer_2_deg", "buffer tail 2 times, degenerated", buffer=2.0, degenerated=True),
    Lever("pre2_1p5", "PRE2's range 1.5 times", pre2=1.5),
    Lever("pre2_2", "PRE2's range 2 times", pre2=2.0),
    Lever("taps_1p5", "both taps' range 1.5 times", taps=1.5),
    Lever("taps_2", "both taps' range 2 times", taps=2.0),
    Lever("post_2", "half the preamp's gain, post-amplifier of 2 outside the loop", post=2.0),
)


# CURVES

def wider(curve, factor):
    """A square-law stage at factor times its current and the same gm: factor y(v / factor)."""
    return Curve(curve.x * factor, curve.y * factor)


def degenerated(curve, factor):
    """The stage factor times wider and at factor times its current, degenerated back to its own gm.

    The wider pair delivers factor y(v_pair), and v = v_pair + r i with r (factor - 1) / (factor gm), so
    its output is solved along the pair's own voltage.
    """
    gm = curve.slope
    resistance = (factor - 1) / (factor * gm)
    pair = np.linspace(curve.x[0], curve.x[-1], SAMPLES)
    out = factor * curve(pair)
    return Curve(pair + resistance * out, out)


def square_law(v, overdrive):
    """Share of a square-law pair's tail that is steered by a differential input v."""
    ratio = np.clip(np.abs(v) / overdrive, 0, np.sqrt(2))
    return np.sign(v) * ratio * np.sqrt(np.maximum(1 - ratio ** 2 / 4, 0))


def pre2_wider(curve, factor, overdrive=PRE1_OVERDRIVE):
    """The preamp with PRE2's range factor times wider, taking PRE1 as a square-law pair of the given overdrive.

    The preamp's curve is PRE2's curve of PRE1's steered share; PRE2's curve is read back through PRE1's and
    widened on that share.
    """
    inside = np.abs(curve.x) < np.sqrt(2) * overdrive
    share, delivered = square_law(curve.x[inside], overdrive), curve.y[inside]
    y = factor * np.interp(square_law(curve.x, overdrive) / factor, share, delivered)
    return Curve(curve.x, y)


def curves_for(lever, curves):
    found = dict(curves)
    if lever.buffer != 1:
        found["buffer"] = (degenerated if lever.degenerated else wider)(curves["buffer"], lever.buffer)
    if lever.pre2 != 1:
        found["preamp"] = pre2_wider(curves["preamp"], lever.pre2)
    if lever.taps != 1:
        for name in ("tap_lf", "tap_hf"):
            found[name] = wider(curves[name], lever.taps)
    if lever.post != 1:
        found["preamp"] = Curve(curves["preamp"].x, curves["preamp"].y / lever.post)
    return found


def blocks_for(lever, blocks):
    if lever.post == 1:
        return blocks
    return replace(blocks, pre_norton=blocks.pre_norton / lever.post,
                   pre_norton_channel=blocks.pre_norton_channel / lever.post)


# FIGURES

def eye_through(lever, blocks, curves, shape, scale=1.0):
    """(lf, hf, eye in V, bit errors) of the lever's PRBS7 through one channel, at the code pair that it opens widest."""
    found = channel.through(blocks_for(lever, blocks), shape)
    lf, hf, opening, errors = channel.best_codes(found, curves_for(lever, curves), scale, bits=prbs7())
    return lf, hf, opening * lever.post, errors


def noise_estimate(lever, folder, blocks):
    """Input-referred noise estimate in V rms, at full code through the ac bench's source.

    A narrower or degenerated stage at its own gm keeps its noise, so the levers change the estimate in two
    ways. The PMOS sources that feed added DC into S carry about 4kT / R a side, R = SOURCE_DROP / I, which is
    2kT / R of differential current at S. Behind a post-amplifier the preamp keeps its own input-referred noise
    while the gain to S falls, so everything after the preamp counts the more at the input.
    """
    lever_blocks = blocks_for(lever, blocks)
    grid, found = noise.output_noise(folder, blocks)
    output = sum(found.values()) + found["preamp"] * (1 / lever.post ** 2 - 1)
    if lever.s_current_ma():
        _, preamp = noise.noise_density(folder / "pre_noise.raw")
        to_s = found["preamp"] / preamp ** 2
        resistance = SOURCE_DROP / (lever.s_current_ma() * 1e-3)
        output = output + to_s * 2 * Boltzmann * noise.temperature(folder) / resistance
    return noise.integrate(grid, noise.at_input(grid, lever_blocks, terms(lever_blocks, FULL, FULL), output))
