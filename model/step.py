# ============================================================================
# step.py  Event-driven phase-step response and model agreement
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .loop import BANDS, ModelError, _table, loop_at

PHASE_STEP = 100e-12
CYCLES = 90
BISECTIONS = 100
MINIMUM_WINDOW = 3
LOCK_RUN = 400
LOCK_SETTLED = 1e-15


@dataclass(frozen=True)
class Agreement:
    figure_pct: float
    rms_pct: float
    half_time_pct: float
    half_model_s: float
    half_measured_s: float
    window_end_s: float


# ----------------------------------------------------------------------------
# Filter and ring between events
# ----------------------------------------------------------------------------

def _advance(loop, state, current, tau, f0):
    """Exact solution for a constant pump current over tau.

    The state is the charge-weighted mean voltage of the two capacitors, the
    voltage across r, both taken from the lock point, and the ring's phase in
    cycles. The mean rises linearly and the voltage across r settles with the
    pole time constant, so vctrl = mean + c1/(c1+c2) * across."""
    mean, across, phase = state
    c = loop.c1 + loop.c2
    pole = loop.r * loop.c1 * loop.c2 / c
    final = current * loop.r * loop.c1 / c
    decay = math.exp(-tau / pole) if pole > 0 else 0.0

    mean_area = mean * tau + current * tau ** 2 / (2 * c)
    across_area = final * tau + (across - final) * pole * (1 - decay)
    phase += f0 * tau + loop.kvco * (mean_area + loop.c1 / c * across_area)
    return mean + current * tau / c, final + (across - final) * decay, phase


def _edge_time(loop, state, current, horizon, f0, target):
    """Time within horizon at which the ring's phase reaches target, or None."""
    if _advance(loop, state, current, horizon, f0)[2] < target:
        return None
    low, high = 0.0, horizon
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if _advance(loop, state, current, middle, f0)[2] < target:
            low = middle
        else:
            high = middle
    return high


# ----------------------------------------------------------------------------
# Phase-step response
# ----------------------------------------------------------------------------

def step_response(loop, f_ref, reset_s, step_s=PHASE_STEP, cycles=CYCLES, mismatch=0.0, offset_v=0.0):
    """Reference edges at k/f_ref from t = 0, and divider minus reference edge at each.

    Before t = 0 the loop sits in lock with the divider edges step_s after the
    reference grid, so a positive step makes the reference lead. mismatch is
    (up - dn)/mean of the pump currents. offset_v starts both capacitors that
    far from the lock point, so the ring starts loop.kvco * offset_v off its
    lock frequency."""
    if not f_ref > 0:
        raise ModelError(f"reference frequency {f_ref:g} Hz must be positive")
    period = 1.0 / f_ref
    if not (abs(step_s) < period / 2 and reset_s >= 0 and cycles >= 1 and abs(mismatch) < 2):
        raise ModelError(f"step {step_s:g} s, reset {reset_s:g} s, {cycles} cycles "
                         f"or mismatch {mismatch:g} out of range")
    up_current = loop.icp * (1 + mismatch / 2)
    down_current = loop.icp * (1 - mismatch / 2)
    f0 = loop.ratio * f_ref

    references = period * np.arange(cycles)
    dividers = []
    t = -period / 2
    state = (offset_v, 0.0, (f0 + loop.kvco * offset_v) * (t - step_s))
    up = down = False
    reset_end = math.inf
    next_reference = 0

    for _ in range(8 * cycles + 8):
        if len(dividers) == cycles:
            break
        current = (up_current if up else 0.0) - (down_current if down else 0.0)
        reference = references[next_reference] if next_reference < cycles else math.inf
        end = min(reference, reset_end, t + period)
        divider = _edge_time(loop, state, current, end - t, f0, len(dividers) * loop.ratio)
        event = t + divider if divider is not None else end
        state = _advance(loop, state, current, event - t, f0)
        t = event

        # PFD
        # An edge inside the reset pulse is cleared with it, as in the flip-flop PFD.
        if divider is not None:
            dividers.append(t)
            down = True
        elif end == reset_end:
            up = down = False
            reset_end = math.inf
        elif end == reference:
            next_reference += 1
            up = True
        if up and down and reset_end == math.inf:
            reset_end = t + reset_s
    else:
        raise ModelError(f"the step model did not reach {cycles} divider edges")

    return references, np.asarray(dividers) - references


def locked_step_response(loop, f_ref, reset_s, step_s, cycles=CYCLES, mismatch=0.0):
    """Response to step_s from the model's own lock, less its static error.

    With a pump mismatch the model locks at a static error of its own, which
    LOCK_RUN cycles without a step find. The step is then applied from that
    error. Returns (times, errors less the static error, static error)."""
    _, settled = step_response(loop, f_ref, reset_s, 0.0, LOCK_RUN, mismatch=mismatch)
    static = float(settled[-1])
    if not abs(settled[-1] - settled[-2]) <= LOCK_SETTLED:
        raise ModelError(f"the model has not settled after {LOCK_RUN} cycles without a step")
    times, errors = step_response(loop, f_ref, reset_s, static + step_s, cycles, mismatch=mismatch)
    return times, errors - static, static


def step_from_params(params, band, vctrl_lock, trim_code, ratio, step_s=PHASE_STEP, cycles=CYCLES):
    loop = loop_at(params, band, vctrl_lock, trim_code, ratio)
    up = _table(params, "icp_up_a", (BANDS,))[trim_code]
    down = _table(params, "icp_dn_a", (BANDS,))[trim_code]
    return step_response(loop, float(_table(params, "f_ref_hz", ())), float(_table(params, "pfd_reset_s", ())),
                         step_s, cycles, mismatch=(up - down) / loop.icp)


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def _response(times, errors, what):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or errors.ndim != 1 or times.size != errors.size:
        raise ModelError(f"{what} times and errors must be two lists of equal length")
    if times.size < MINIMUM_WINDOW:
        raise ModelError(f"{what} response has {times.size} points, needs {MINIMUM_WINDOW}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError(f"{what} response holds NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise ModelError(f"{what} times are not increasing")
    return times, errors


def _half_time(times, share, what):
    """First time after the response's peak at which it falls to half the scale, interpolated."""
    peak = int(np.argmax(share))
    below = np.flatnonzero(share[peak:] <= 0.5)
    if not share[peak] > 0.5:
        raise ModelError(f"{what} response never reaches half the step")
    if below.size == 0:
        raise ModelError(f"{what} response never falls to half the step")
    i = peak + below[0]
    if i == 0:
        raise ModelError(f"{what} response starts below half the step")
    return times[i - 1] + (share[i - 1] - 0.5) / (share[i - 1] - share[i]) * (times[i] - times[i - 1])


def model_agreement(t_model, e_model, t_meas, e_meas, step):
    """Model and measured responses to one disturbance, both scaled by step.

    The window ends at the model's first zero crossing after its peak, or
    with the measured record where the model does not cross."""
    t_model, e_model = _response(t_model, e_model, "model")
    t_meas, e_meas = _response(t_meas, e_meas, "measured")
    if not (math.isfinite(step) and step != 0):
        raise ModelError(f"step {step!r} must be finite and non-zero")
    model = e_model / step
    measured = e_meas / step

    # window up to the model's zero crossing
    peak = int(np.argmax(model))
    crossed = peak + np.flatnonzero(model[peak:] <= 0)
    if crossed.size:
        end = int(crossed[0])
    else:
        end = int(np.count_nonzero(t_model <= t_meas[-1]))
    window = slice(0, end)
    if end < MINIMUM_WINDOW:
        raise ModelError(f"window holds {end} points, needs {MINIMUM_WINDOW}")
    if t_model[0] < t_meas[0] or t_model[end - 1] > t_meas[-1]:
        raise ModelError("the measured response does not span the model's window")
    difference = np.interp(t_model[window], t_meas, measured) - model[window]
    rms_pct = 100.0 * math.sqrt(np.mean(difference ** 2))

    # times to half the step
    half_model = _half_time(t_model, model, "model")
    half_measured = _half_time(t_meas, measured, "measured")
    half_time_pct = 100.0 * abs(half_measured - half_model) / (half_model - t_model[0])

    return Agreement(float(max(rms_pct, half_time_pct)), rms_pct, float(half_time_pct), float(half_model),
                     float(half_measured), float(t_model[end - 1]))


def step_agreement(loop, f_ref, reset_s, step_s, before, times, errors, mismatch=0.0):
    """The model's response to step_s from lock against a measured response.

    before holds the measured errors of the cycles before the step, and
    times and errors the reference edges from the first one after it. The
    mean of before is taken off the measured errors, so that a static
    offset moves neither figure. The model runs CYCLES cycles at least, so
    that its window ends at its own zero crossing however short the
    measured record. Returns (Agreement, the model's own static error)."""
    before = np.asarray(before, dtype=float)
    if before.ndim != 1 or before.size < MINIMUM_WINDOW or not np.all(np.isfinite(before)):
        raise ModelError(f"the errors before the step must be at least {MINIMUM_WINDOW} finite values")
    times, errors = _response(times, errors, "measured")
    cycles = max(CYCLES, times.size)
    model_times, model_errors, static = locked_step_response(loop, f_ref, reset_s, step_s, cycles, mismatch)
    agreement = model_agreement(model_times, model_errors, times - times[0], errors - np.mean(before), step_s)
    return agreement, static


def model_error_pct(t_model, e_model, t_meas, e_meas, step):
    return model_agreement(t_model, e_model, t_meas, e_meas, step).figure_pct
