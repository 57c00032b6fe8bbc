from dataclasses import replace

import numpy as np

from benches import gen_channel
from model import eye
from model.filter import terms
from model.testbenches import CODES, FULL

SOURCE = 50.0      # ohm a side, behind the EMF
COUPLING = 10e-9   # F a side, between the channel and the pins
LOSSES = (0, 4, 8, 12, 16)  # dB at 2.5 GHz, the bench channel's shape scaled


def pins(blocks, shape):
    """Differential pin voltage per volt of EMF, through one channel as the eye bench drives it.

    Each side is the channel's ABCD from a 50 ohm source into the coupling capacitor and half the preamp's
    input impedance.
    """
    f = blocks.frequency
    matrix = gen_channel.abcd(f, shape)
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    pin = blocks.pre_input / 2
    load = pin + 1 / (2j * np.pi * f * COUPLING)
    far = 0.5 / (a + b / load + SOURCE * (c + d / load))
    return 2 * far * pin / load


def through(blocks, shape):
    """The blocks with their channel path replaced by this channel.

    With S held the preamp's Norton current follows its pin voltage, so it scales with the pins.
    """
    pin = pins(blocks, shape)
    return replace(blocks, pin_channel=pin, pre_norton_channel=blocks.pre_norton * pin / blocks.pin)


def eye_at(blocks, curves, lf, hf, scale=1.0, rate=5e9, bits=None):
    """(inner eye in V, bit errors) of the model through the blocks' channel at one code pair."""
    full = terms(blocks, FULL, FULL, channel=True)
    pair = terms(blocks, lf, hf, channel=True)
    return eye.prbs_eye(pair, eye.at_codes(curves, full, pair, lf, hf), rate, bits, scale)


def best_codes(blocks, curves, scale=1.0, rate=5e9, bits=None):
    """(lf, hf, eye in V, bit errors) of the code pair whose eye is widest through the blocks' channel."""
    best = None
    for lf in CODES:
        for hf in CODES:
            opening, errors = eye_at(blocks, curves, lf, hf, scale, rate, bits)
            if best is None or opening > best[2]:
                best = (lf, hf, opening, errors)
    return best
