# ============================================================================
# noise.py  Ring phase noise, loop shaping and integrated jitter
# ============================================================================
# Every spectrum here is single-sided, as ngspice's .noise gives it: phase in
# rad^2/Hz, current in A^2/Hz, voltage in V^2/Hz, timing in s^2/Hz. The
# phase-noise level in dBc/Hz is L(f) = 10 log10(S_phi(f) / 2).

import math
from dataclasses import dataclass

import numpy as np

from model.loop import ModelError, closed_loop, impedance, open_loop

F_LOW, F_HIGH = 10e3, 100e6
FOM_OFFSET = 1e6
GATE_HARMONICS = 50      # harmonics kept per 1/duty, the rest carries 0.2% of the power


class NoiseError(ModelError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _vector(values, what, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{what} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise NoiseError(f"{what} needs at least {minimum} values in one dimension, has shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{what} holds NaN or infinite values")
    return array


def _positive(value, what):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise NoiseError(f"{what} must be a positive number, is {value!r}")
    return float(value)


def _frequencies(f, minimum=1):
    f = _vector(f, "frequency", minimum)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must be positive and strictly increasing")
    return f


def _spectrum(values, size, what):
    s = _vector(values, what)
    if s.size != size:
        raise NoiseError(f"{what} has {s.size} values for {size} frequencies")
    if np.any(s < 0):
        raise NoiseError(f"{what} holds a negative power density")
    return s


# ----------------------------------------------------------------------------
# Ring phase noise from the ISF
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class NodeNoise:
    gamma:   np.ndarray   # ISF over one cycle at phases 2 pi k / N, normalised by q_max
    q_max:   float        # C, charge swing of the node
    white:   np.ndarray   # A^2/Hz, white current noise into the node at the same phases
    flicker: np.ndarray   # A^2, flicker coefficient K at the same phases, PSD K / f

    def __post_init__(self):
        gamma = _vector(self.gamma, "gamma", 2)
        white = _vector(self.white, "white noise", 2)
        flicker = _vector(self.flicker, "flicker coefficient", 2)
        if not gamma.size == white.size == flicker.size:
            raise NoiseError(f"gamma, white and flicker hold {gamma.size}, {white.size} and {flicker.size} samples")
        if np.any(white < 0) or np.any(flicker < 0):
            raise NoiseError("a noise density of the node is negative")
        object.__setattr__(self, "gamma", gamma)
        object.__setattr__(self, "white", white)
        object.__setattr__(self, "flicker", flicker)
        object.__setattr__(self, "q_max", _positive(self.q_max, "q_max"))


def ring_phase_noise(f_offset, f_osc, nodes):
    """S_phi(f) of the free-running ring, summed over uncorrelated nodes.

    A cyclostationary source is its stationary level times alpha(phase), so the
    white term averages gamma^2 i_n^2/df over the cycle, and flicker, being slow,
    is carried by the DC term of gamma sqrt(K)."""
    f = _frequencies(f_offset)
    if f[-1] >= 0.5 * _positive(f_osc, "oscillation frequency"):
        raise NoiseError(f"offsets up to {f[-1]:g} Hz reach half the {f_osc:g} Hz carrier")
    if not nodes:
        raise NoiseError("the ring has no noise nodes")

    white = sum(np.mean(node.gamma ** 2 * node.white) / node.q_max ** 2 for node in nodes)
    flicker = sum(np.mean(node.gamma * np.sqrt(node.flicker)) ** 2 / node.q_max ** 2 for node in nodes)
    return (white + flicker / f) / (4 * np.pi ** 2 * f ** 2)


def tuning_phase_noise(f_offset, s_node, sensitivity):
    """S_phi(f) = K^2 S_node(f) / f^2 of a free-running ring whose frequency
    moves by sensitivity Hz/V with a node of voltage noise S_node."""
    f = _frequencies(f_offset)
    s_node = _spectrum(s_node, f.size, "node noise")
    if not (isinstance(sensitivity, (int, float, np.floating)) and math.isfinite(sensitivity) and sensitivity != 0):
        raise NoiseError(f"sensitivity must be a finite, nonzero number of Hz/V, is {sensitivity!r}")
    return float(sensitivity) ** 2 * s_node / f ** 2


def phase_noise_dbchz(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


def vco_fom_dbchz(l_dbchz, f_osc, f_offset, power_w):
    """FOM = L(df) - 20 log10(f0/df) + 10 log10(P/1 mW)."""
    if not math.isfinite(l_dbchz):
        raise NoiseError(f"phase noise {l_dbchz!r} dBc/Hz")
    ratio = _positive(f_osc, "oscillation frequency") / _positive(f_offset, "offset")
    return l_dbchz - 20 * math.log10(ratio) + 10 * math.log10(_positive(power_w, "power") / 1e-3)


def jitter_fom_db(sigma_s, power_w):
    """FOM = 10 log10((sigma / 1 s)^2 P / 1 mW) of a PLL's integrated jitter."""
    return 10 * math.log10(_positive(sigma_s, "jitter") ** 2 * _positive(power_w, "power") / 1e-3)


# ----------------------------------------------------------------------------
# Sources inside the loop
# ----------------------------------------------------------------------------
def gated_noise(f, f_on, s_on, duty, f_ref):
    """Noise that a switch passes for duty/f_ref of each reference period.

    The window's Fourier coefficients c_k = duty sinc(k duty) fold S_on from
    every |f - k f_ref| down to f, so a white S_on comes out as duty S_on and a
    slow one as duty^2 S_on. Above the last given frequency S_on holds its last
    value."""
    f = _frequencies(f)
    f_on = _frequencies(f_on, 2)
    s_on = _spectrum(s_on, f_on.size, "on-state noise")
    if not _positive(duty, "duty cycle") < 1:
        raise NoiseError(f"duty cycle {duty!r} outside 0 to 1")
    f_ref = _positive(f_ref, "reference frequency")
    if f[0] < f_on[0]:
        raise NoiseError(f"on-state noise starts at {f_on[0]:g} Hz, above {f[0]:g} Hz")

    harmonics = np.arange(-math.ceil(GATE_HARMONICS / duty), math.ceil(GATE_HARMONICS / duty) + 1)
    weights = (duty * np.sinc(harmonics * duty)) ** 2
    folded = np.maximum(np.abs(f[:, None] - harmonics[None, :] * f_ref), f_on[0])
    level = np.exp(np.interp(np.log(folded), np.log(f_on), np.log(np.maximum(s_on, np.finfo(float).tiny))))
    return np.sum(level * weights, axis=1)


def edge_phase_noise(sigma_t, f_ref):
    """Flat S_phi at the PFD input of an edge timing noise sigma_t, new each
    reference cycle: variance (2 pi f_ref sigma_t)^2 spread over 0 to f_ref/2."""
    if not math.isfinite(sigma_t) or sigma_t < 0:
        raise NoiseError(f"edge timing noise {sigma_t!r} s")
    f_ref = _positive(f_ref, "reference frequency")
    return (2 * np.pi * f_ref * sigma_t) ** 2 / (f_ref / 2)


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------
# G is the open-loop gain of model/loop.py with the PFD's sampling delay.
# The ring's own phase and the phase that vbn noise gives it see 1 - H, the
# phase at the PFD input sees N H, and pump current and vctrl noise enter
# behind the PFD, so they skip its delay.
def vco_transfer(loop, f):
    return 1 / (1 + open_loop(loop, f))


def pump_transfer(loop, f):
    s = 2j * np.pi * f
    return impedance(loop, s) * 2 * np.pi * loop.kvco / s / (1 + open_loop(loop, f))


def vctrl_transfer(loop, f):
    s = 2j * np.pi * f
    return 2 * np.pi * loop.kvco / s / (1 + open_loop(loop, f))


def reference_transfer(loop, f):
    return closed_loop(loop, f)


TRANSFERS = {
    "vco":         vco_transfer,         # rad/rad, free-running ring phase
    "bias":        vco_transfer,         # rad/rad, free-running phase from vbn
    "pump":        pump_transfer,        # rad/A, pump current into the filter
    "resistor":    vctrl_transfer,       # rad/V, open-circuit filter noise on vctrl
    "pfd_divider": reference_transfer,   # rad/rad, phase at the PFD input
}


def loop_shaped(f, loop, sources):
    """Output S_phi by source, each source a spectrum on f in its TRANSFERS unit."""
    f = _frequencies(f)
    unknown = sorted(set(sources) - set(TRANSFERS))
    if unknown or not sources:
        raise NoiseError(f"sources {unknown or 'none'}, known are {sorted(TRANSFERS)}")
    return {name: np.abs(TRANSFERS[name](loop, f)) ** 2 * _spectrum(psd, f.size, f"{name} spectrum")
            for name, psd in sources.items()}


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def _segments(f0, f1, s0, s1):
    """Integral of each segment, exact for a power law between its ends."""
    power = np.zeros_like(f0)
    positive = (s0 > 0) & (s1 > 0)
    linear = ~positive
    power[linear] = 0.5 * (s0[linear] + s1[linear]) * (f1[linear] - f0[linear])

    ratio = f1[positive] / f0[positive]
    slope = np.log(s1[positive] / s0[positive]) / np.log(ratio)
    base = s0[positive] * f0[positive]
    near = np.abs(slope + 1) < 1e-9
    power[positive] = np.where(near, base * np.log(ratio),
                               base / np.where(near, 1.0, slope + 1) * (ratio ** (slope + 1) - 1))
    return power


def _at(f, s, point):
    i = max(0, min(int(np.searchsorted(f, point, side="right")) - 1, f.size - 2))
    if s[i] > 0 and s[i + 1] > 0:
        share = math.log(point / f[i]) / math.log(f[i + 1] / f[i])
        return float(s[i] * (s[i + 1] / s[i]) ** share)
    return float(np.interp(point, f[i:i + 2], s[i:i + 2]))


def band_power(f, s, f_low, f_high):
    """Integral of s from f_low to f_high, power law between the points."""
    f = _frequencies(f, 2)
    s = _spectrum(s, f.size, "spectrum")
    if not _positive(f_low, "band start") < _positive(f_high, "band end"):
        raise NoiseError(f"empty band {f_low:g} to {f_high:g} Hz")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"spectrum {f[0]:g} to {f[-1]:g} Hz does not span {f_low:g} to {f_high:g} Hz")

    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    level = np.concatenate(([_at(f, s, f_low)], s[inside], [_at(f, s, f_high)]))
    return float(np.sum(_segments(grid[:-1], grid[1:], level[:-1], level[1:])))


def integrated_jitter_s(f, s_phi, f_osc, f_low=F_LOW, f_high=F_HIGH):
    return math.sqrt(band_power(f, s_phi, f_low, f_high)) / (2 * np.pi * _positive(f_osc, "oscillation frequency"))
