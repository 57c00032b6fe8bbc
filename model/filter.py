from dataclasses import dataclass, replace

import numpy as np

from measure import ac, loop
from model.testbenches import CODES, FULL, ModelError

F_REF = 100e6           # boost reference, Hz
SECONDARY_BAND = (4e9, 8e9)
F_MAX = 20e9
S, L0, L6, L8 = range(4)  # core ports
N0, N6, N8 = range(3)     # line ports


@dataclass
class Blocks:
    """Small-signal results of the block benches at one corner; every array runs over frequency.

    Currents are differential, (ip - in) / 2, and flow into the block; voltages are differential.
    """
    frequency: np.ndarray
    pre_norton: np.ndarray          # current into S per volt of source EMF, S held, ac-bench source
    pre_norton_channel: np.ndarray  # the same through the bench channel
    pre_admittance: np.ndarray      # preamp at S
    pre_input: np.ndarray           # input impedance at the pins
    pin: np.ndarray                 # pin voltage per EMF, ac-bench source
    pin_channel: np.ndarray         # the same through the bench channel
    core: dict                      # code -> [f, 4, 4] admittance at (S, l0, l6, l8), both taps at that code
    line: np.ndarray                # [f, 3, 3] admittance at (l0, l6, l8)
    out_admittance: np.ndarray      # output stage at l8
    out_gain: np.ndarray            # output voltage into the bench load per volt at l8
    out_port: np.ndarray            # admittance at the output pins, l8 held

    def core_matrix(self, lf, hf):
        """Core admittance with the LF tap at code lf and the HF tap at hf.

        The taps are one cell drawn twice, so each holds half of what the two add at S in a run with both
        at one code. The column of l0, the buffer's output, comes from the full-code run.
        """
        for code in (lf, hf):
            if code not in self.core:
                raise ModelError(f"no core result at code {code}")
        low, high, full = self.core[lf], self.core[hf], self.core[FULL]
        y = np.array(full, copy=True)
        y[:, S, S] = (low[:, S, S] + high[:, S, S]) / 2
        y[:, S, L6], y[:, L6, L6], y[:, L6, S] = high[:, S, L6], high[:, L6, L6], high[:, L6, S]
        y[:, S, L8], y[:, L8, L8], y[:, L8, S] = low[:, S, L8], low[:, L8, L8], low[:, L8, S]
        y[:, L0, S] = (low[:, L0, S] + high[:, L0, S]) / 2
        return y


@dataclass
class Terms:
    """The loop equation's factors at one code pair.

    S = A_pre x / (1 + a_LF + a_HF + a_Cgd), with a_k = -(g_b R_T)(g_t,k R_S) s(f) l_k(f) t_k(f), and the output
    S21 = 2 A_pre (g_b R_T) l_8(f) A_out / (1 + ...). Scalars are magnitudes at F_REF, shapes are the rest.
    """
    frequency: np.ndarray
    gb_rt: float                # far-end line voltage per volt at S: buffer gm times the line's transresistance
    gt_rs_lf: float             # tap gm times R_S
    gt_rs_hf: float
    r_s: float
    line_lf: np.ndarray         # the same at every frequency over g_b R_T: line delay and loss, buffer pole
    line_hf: np.ndarray         # node 6 likewise
    node_s: np.ndarray          # Z_S / R_S: the R_S C_S pole
    tap_lf: np.ndarray          # g_t / |g_t(F_REF)|
    tap_hf: np.ndarray
    cgd: np.ndarray             # buffer gate-drain loop, a_Cgd
    pre: np.ndarray             # preamp Norton current per EMF
    pin: np.ndarray             # pin voltage per EMF
    out: np.ndarray             # output stage gain

    def loops(self):
        a_lf = -self.gb_rt * self.gt_rs_lf * self.node_s * self.line_lf * self.tap_lf
        a_hf = -self.gb_rt * self.gt_rs_hf * self.node_s * self.line_hf * self.tap_hf
        return a_lf, a_hf, self.cgd

    def return_ratio(self):
        return sum(self.loops())

    def s21(self):
        a_pre = self.r_s * self.node_s * self.pre
        return 2 * a_pre * self.gb_rt * self.line_lf * self.out / (1 + self.return_ratio())


def _reference(frequency, values):
    return np.interp(np.log(F_REF), np.log(frequency), np.abs(values))


def terms(blocks, lf, hf, channel=False):
    f = blocks.frequency
    y = blocks.core_matrix(lf, hf)

    # node S: preamp, tap drains and buffer gates in parallel
    z_s = 1 / (y[:, S, S] + blocks.pre_admittance)

    # line loaded by the buffer drains, the tap gates and the output stage
    loaded = blocks.line + y[:, L0:, L0:]
    loaded[:, N8, N8] += blocks.out_admittance
    z_line = np.linalg.inv(loaded)

    # the line's voltages per volt at S: driven by the buffer, and by S through the taps' gate-drain capacitance
    line = np.einsum("fij,fj->fi", z_line, -y[:, L0:, S])
    gb_rt = _reference(f, line[:, N8])

    g_lf, g_hf = -y[:, S, L8], -y[:, S, L6]
    r_s = _reference(f, z_s)
    scale_lf, scale_hf = _reference(f, g_lf), _reference(f, g_hf)
    return Terms(frequency=f, gb_rt=gb_rt, gt_rs_lf=scale_lf * r_s, gt_rs_hf=scale_hf * r_s, r_s=r_s,
                 line_lf=line[:, N8] / gb_rt, line_hf=line[:, N6] / gb_rt,
                 node_s=z_s / r_s, tap_lf=g_lf / scale_lf, tap_hf=g_hf / scale_hf,
                 cgd=z_s * y[:, S, L0] * line[:, N0],
                 pre=blocks.pre_norton_channel if channel else blocks.pre_norton,
                 pin=blocks.pin_channel if channel else blocks.pin, out=blocks.out_gain)


def nodal_matrix(blocks, lf, hf):
    """Admittance of every block at (S, l0, l6, l8) added into one matrix."""
    y = np.array(blocks.core_matrix(lf, hf), copy=True)
    y[:, S, S] += blocks.pre_admittance
    y[:, L0:, L0:] += blocks.line
    y[:, L8, L8] += blocks.out_admittance
    return y


def nodal_s21(blocks, lf, hf):
    """S21 from the whole admittance matrix solved at once: a check on the loop equation's algebra."""
    y = nodal_matrix(blocks, lf, hf)
    drive = np.zeros((y.shape[0], 4), dtype=complex)
    drive[:, S] = -blocks.pre_norton
    v = np.linalg.solve(y, drive[..., None])[..., 0]
    return 2 * v[:, L8] * blocks.out_gain


# FIGURES

def boost(t):
    return ac.boost(t.frequency, t.s21(), f_ref=F_REF)


def margin(t):
    return loop.gain_margin(t.frequency, t.return_ratio(), f_max=F_MAX)


def least_margin(pair_terms):
    """(least gain margin in dB, LF code, HF code) over every code pair, and the margins as a 16 x 16 array.

    pair_terms(lf, hf) gives the loop terms at one pair.

    A pair whose loop never reaches -180 degrees below F_MAX has no gain margin to lose; it reads as
    infinite and cannot be the least.
    """
    margins = np.full((len(CODES), len(CODES)), np.inf)
    for lf in CODES:
        for hf in CODES:
            t = pair_terms(lf, hf)
            found = [-gain for f_cross, gain in loop.crossings(t.frequency, t.return_ratio()) if f_cross <= F_MAX]
            if found:
                margins[lf, hf] = min(found)
    if not np.isfinite(margins).any():
        raise ModelError("no code pair reaches -180 degrees, so no gain margin")
    lf, hf = np.unravel_index(int(np.argmin(margins)), margins.shape)
    return float(margins[lf, hf]), int(lf), int(hf), margins


def secondary(t):
    return ac.secondary(t.frequency, t.s21(), band=SECONDARY_BAND)


def first_crossing(frequency, a):
    found = loop.crossings(frequency, a)
    if not found:
        raise ModelError("loop never reaches -180 degrees")
    return found[0][0]


def group_delay(frequency, h, at):
    phase = np.unwrap(np.angle(h))
    slope = np.gradient(phase, 2 * np.pi * frequency)
    return -float(np.interp(at, frequency, slope))


def pole(frequency, h):
    """Frequency where the gain first falls 3 dB below its value at F_REF."""
    gain = np.abs(h) / _reference(frequency, h)
    above = np.nonzero((frequency > F_REF) & (gain < 2 ** -0.5))[0]
    if above.size == 0:
        raise ModelError("the response never falls 3 dB inside the sweep")
    index = above[0]
    return float(np.interp(2 ** -0.5, gain[[index, index - 1]], frequency[[index, index - 1]]))


def describe(t, peak_hz):
    """The error budget's terms at one corner."""
    f = t.frequency
    a_lf, a_hf, _ = t.loops()
    g_s = 1 / (t.r_s * t.node_s)
    c_s = float(np.interp(peak_hz, f, g_s.imag / (2 * np.pi * f)))
    return {
        "gb_rt": t.gb_rt,
        "gt_rs_lf": t.gt_rs_lf,
        "gt_rs_hf": t.gt_rs_hf,
        "line_delay_hf_ps": group_delay(f, t.line_hf, peak_hz) * 1e12,
        "line_delay_lf_ps": group_delay(f, t.line_lf, peak_hz) * 1e12,
        "rs_cs_ghz": 1 / (2 * np.pi * t.r_s * c_s) / 1e9,
        "out_pole_ghz": pole(f, t.out) / 1e9,
        "pre_pole_ghz": pole(f, t.pre) / 1e9,
        "lf_180_ghz": first_crossing(f, a_lf) / 1e9,
        "hf_180_ghz": first_crossing(f, a_hf) / 1e9,
    }


# ERROR BUDGET

# groups of factors swapped together; the rest is the tap shapes, the Cgd loop and their interplay
GROUPS = {
    "g_b R_T": ("gb_rt",),
    "g_t R_S": ("gt_rs_lf", "gt_rs_hf"),
    "line delay": ("line_lf", "line_hf"),
    "R_S C_S": ("node_s",),
    "output and preamp poles": ("out", "pre"),
}


def split(reference, corner):
    """Each group's share of the corner's change in boost and peak frequency from the reference corner.

    A group's share is the change when that group alone takes the corner's value, starting from the reference;
    what the groups leave is the rest.
    """
    if not np.array_equal(reference.frequency, corner.frequency):
        raise ModelError("the two corners were swept on different frequency grids")
    base_boost, base_peak = boost(reference)
    total_boost, total_peak = boost(corner)
    shares = {}
    for group, names in GROUPS.items():
        mixed = replace(reference, **{name: getattr(corner, name) for name in names})
        mixed_boost, mixed_peak = boost(mixed)
        shares[group] = (mixed_boost - base_boost, (mixed_peak - base_peak) / 1e6)
    left_boost = total_boost - base_boost - sum(value[0] for value in shares.values())
    left_peak = (total_peak - base_peak) / 1e6 - sum(value[1] for value in shares.values())
    shares["rest"] = (left_boost, left_peak)
    return shares
