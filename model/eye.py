import sys
from dataclasses import dataclass

import numpy as np
from scipy import fft

from measure.prbs import prbs15
from model.testbenches import FULL, ROOT, SWEEPS, ModelError, static_curve

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.gen_stimulus import AMPLITUDE, EDGE_LENGTH, EDGE_PHASE, EDGE_SHAPE  # noqa: E402

RATES = (5e9, 6e9)
SAMPLES = 32            # a bit
LATENCIES = range(24)   # bits searched for the filter's and the channel's delay
TOLERANCE = 1e-6        # V, largest change of v(S) in the last step
STEPS = 200


@dataclass
class Curve:
    """Static transfer of a block about its operating point: swept input against delivered output."""
    x: np.ndarray
    y: np.ndarray

    @property
    def slope(self):
        step = min(float(np.min(np.diff(self.x))), 1e-3)
        return float((self(step) - self(-step)) / (2 * step))

    def __call__(self, v):
        return np.interp(v, self.x, self.y)


def linear_curves():
    """Curves of unit slope everywhere, which turn the large-signal solution into the small-signal one."""
    span = np.array([-1e3, 1e3])
    return {name: Curve(span, span) for name in SWEEPS}


def curves(folder):
    return {name: Curve(*static_curve(folder, name)) for name in SWEEPS}


def stimulus(bits, rate):
    """Source EMF over one period of the pattern, as the eye bench draws it: raised-cosine edges on each boundary."""
    period = 1 / rate
    levels = np.where(np.asarray(bits) == 1, 2 * AMPLITUDE, -2 * AMPLITUDE)
    t = np.arange(levels.size * SAMPLES) * period / SAMPLES
    boundary = np.rint(t / period).astype(int)
    offset = t - boundary * period
    before, after = levels[(boundary - 1) % levels.size], levels[boundary % levels.size]
    on_edge = np.abs(offset) < EDGE_LENGTH / 2
    shape = np.interp(offset / EDGE_LENGTH + 0.5, EDGE_PHASE, EDGE_SHAPE)
    inside = levels[np.floor(t / period).astype(int) % levels.size]
    return t, np.where(on_edge, before + (after - before) * shape, inside)


def on_bins(frequency, h, bins):
    """h(f) on the pattern's FFT lines; nothing above the sweep, and the DC line left at zero."""
    if bins[1] < frequency[0]:
        raise ModelError(f"the pattern's first line {bins[1]:g} Hz lies below the model's sweep")

    # magnitude and unwrapped phase interpolate smoothly where real and imaginary parts do not
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    out = np.zeros(bins.size, dtype=complex)
    if np.any(h == 0):
        out[inside] = np.interp(bins[inside], frequency, h.real) + 1j * np.interp(bins[inside], frequency, h.imag)
        return out
    phase = np.unwrap(np.angle(h))
    out[inside] = (np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(np.abs(h))))
                   * np.exp(1j * np.interp(bins[inside], frequency, phase)))
    return out


def response(terms, curves, x, rate):
    """Output voltage for the periodic EMF x, with each block's static transfer in place.

    The loop is solved for v(S) over one whole period by applying the blocks in turn until v(S) stops moving.
    Each step shrinks the error by the loop gain, which is below one at every frequency while the loop is
    stable. Dividing the change by the small-signal 1 + a(f) instead overshoots once the buffer limits, because
    the limiting loop has far less gain.
    """
    count = x.size
    bins = np.arange(count // 2 + 1) * rate * SAMPLES / count

    def filtered(h, signal):
        return fft.irfft(h * fft.rfft(signal), n=count)

    z_s = on_bins(terms.frequency, terms.r_s * terms.node_s, bins)
    pin = on_bins(terms.frequency, terms.pin, bins)
    pre = on_bins(terms.frequency, terms.pre / terms.pin, bins) / curves["preamp"].slope
    line_hf = on_bins(terms.frequency, terms.gb_rt * terms.line_hf, bins) / curves["buffer"].slope
    line_lf = on_bins(terms.frequency, terms.gb_rt * terms.line_lf, bins) / curves["buffer"].slope
    tap_hf = on_bins(terms.frequency, terms.gt_rs_hf * terms.tap_hf / terms.r_s, bins) / curves["tap_hf"].slope
    tap_lf = on_bins(terms.frequency, terms.gt_rs_lf * terms.tap_lf / terms.r_s, bins) / curves["tap_lf"].slope
    cgd = on_bins(terms.frequency, terms.cgd, bins)
    out = on_bins(terms.frequency, terms.out, bins) / curves["output"].slope
    loop = 1 + on_bins(terms.frequency, terms.return_ratio(), bins)

    # small-signal solution to start from
    drive = filtered(pre, curves["preamp"](filtered(pin, x)))
    node = filtered(z_s / loop, drive)
    for _ in range(STEPS):
        current = curves["buffer"](node)
        far = filtered(line_lf, current)
        taps = filtered(tap_hf, curves["tap_hf"](filtered(line_hf, current))) + filtered(tap_lf, curves["tap_lf"](far))
        change = filtered(z_s, drive + taps) - filtered(cgd, node) - node
        node = node + change
        if np.max(np.abs(change)) < TOLERANCE:
            break
    else:
        raise ModelError(f"the large-signal loop did not settle in {STEPS} steps")
    return filtered(out, curves["output"](filtered(line_lf, curves["buffer"](node))))


def inner_eye(y, bits):
    """Least one less greatest zero at the best phase and latency, and the bit errors there."""
    bits = np.asarray(bits).astype(bool)
    best = None
    for phase in range(SAMPLES):
        samples = y[phase::SAMPLES]
        for latency in LATENCIES:
            decided = np.roll(samples, -latency)
            eye = decided[bits].min() - decided[~bits].max()
            if best is None or eye > best[0]:
                best = (float(eye), int(np.count_nonzero((decided > 0) != bits)))
    return best


def at_codes(curves, full, terms, lf, hf):
    """The taps' curves at codes lf and hf, from their full-code curves and the small-signal terms at both codes.

    A tap at code c carries c / 15 of its full-code current, and its gm changes by the ratio g of the terms, so
    its curve y(v) becomes (c / 15) y(v g 15 / c). A tap at code 0 is left to its small-signal term, which
    holds what little it still passes.
    """
    found = dict(curves)
    for curve, code, ratio in (("tap_lf", lf, terms.gt_rs_lf / full.gt_rs_lf),
                               ("tap_hf", hf, terms.gt_rs_hf / full.gt_rs_hf)):
        share = code / FULL
        found[curve] = Curve(curves[curve].x * share / ratio, curves[curve].y * share) if code else linear_curves()[curve]
    return found


def prbs_eye(terms, curves, rate, bits=None, scale=1.0):
    """Inner eye in volts, and its bit errors, of a PRBS through the channel of terms and the filter.

    PRBS15 unless bits is given; scale multiplies the eye bench's swing.
    """
    bits = prbs15() if bits is None else bits
    _, x = stimulus(bits, rate)
    return inner_eye(response(terms, curves, scale * x, rate), bits)
