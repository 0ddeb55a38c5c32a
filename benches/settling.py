# ============================================================================
# settling.py  Loop top with a behavioural ring for the settling run
# ============================================================================

import copy
import re

import numpy as np

from bench_common import DECKS, BenchError

DIVIDER_STATES   = "divider.states"
LOADS            = (6, 7, 8, 9)

# Instances of spice/pll.sp that the model replaces, and the nets that only
# they drive, whose wire loads go with them.
RING_INSTANCES   = ("xvco", "xbufdiv", "xbufdm1", "xbufout", "xbufdm3", "xpre", "xcnt", "xgate")
RING_NETS        = ("ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n", "ph3p", "ph3n",
                    "clk_div", "dummy1", "dummy3", "pq", "pqb", "clk_vco")
MODEL_INSTANCE   = "xring   vdd vss vctrl ring_reset gate_en load3 load2 load1 load0 clk_out div div_mid ring_model"


def divider_states():
    """The d_state table of the prescaler and counter for loads 6 to 9.

    A state is a load and a ring count. div is high for the first
    2 x floor(load/2) counts of the 2 x load, and div_mid for as many counts
    from count load on, as the counter's half-period tap gives. State 0 is
    the reset state with both outputs low, and the first ring edge after
    reset takes the counter to count 0 of the load at its inputs. An input
    that is no load of the counter holds the state."""
    index = {None: 0}
    for load in LOADS:
        for count in range(2 * load):
            index[(load, count)] = len(index)
    combos = [tuple((value >> bit) & 1 for bit in (3, 2, 1, 0)) for value in range(16)]
    lines = ["* prescaler and counter, loads 6 to 9"]
    for key, number in index.items():
        if key is None:
            div = mid = False
        else:
            load, count = key
            high = 2 * (load // 2)
            div = count < high
            mid = (count - load) % (2 * load) < high
        for position, combo in enumerate(combos):
            value = int("".join(map(str, combo)), 2)
            if value not in LOADS:
                following = number
            elif key is None or key[0] != value:
                following = index[(value, 0)]
            else:
                following = index[(value, (key[1] + 1) % (2 * value))]
            inputs = " ".join(map(str, combo))
            if position == 0:
                lines.append(f"{number} {'1s' if div else '0s'} {'1s' if mid else '0s'} {inputs} -> {following}")
            else:
                lines.append(f"        {inputs} -> {following}")
    return "\n".join(lines) + "\n"


def write_divider(folder):
    """Writes the divider's state table into folder and returns its path."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DIVIDER_STATES
    path.write_text(divider_states())
    return path.resolve()


def model_top(top):
    """The pll subcircuit of top with its ring path replaced by ring_model.

    Each instance of RING_INSTANCES goes with its continuation lines, and
    each capacitor on a net of RING_NETS with it. Raises unless every one
    of them was found."""
    lines = top.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+pll\b", line, re.I)), None)
    if start is None:
        raise BenchError("the top holds no pll subcircuit")
    kept, found, dropping = [], set(), False
    for index, line in enumerate(lines):
        words = line.split()
        if index > start and line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = False
        name = words[0].lower() if words else ""
        if index > start and name in RING_INSTANCES:
            found.add(name)
            dropping = True
            continue
        if index > start and name.startswith("c") and len(words) >= 3 and words[1].lower() in RING_NETS:
            found.add(words[1].lower())
            continue
        kept.append(line)
        if index > start and name == ".ends":
            start = len(lines)
    missing = set(RING_INSTANCES + RING_NETS) - found
    if missing:
        raise BenchError(f"the top lacks the ring path's {sorted(missing)}")
    text = "\n".join(kept) + "\n"
    text, count = re.subn(r"^(xlf\s.*)$", lambda match: match.group(1) + "\n" + MODEL_INSTANCE, text,
                          count=1, flags=re.M | re.I)
    if count != 1:
        raise BenchError("the top holds no filter instance xlf")
    return text


def ring_model_text(voltages, frequencies, vdd, ctune, states):
    """ring_model.sp with the band's curve, the supply, ctune and the divider's state table filled in."""
    if len(voltages) != len(frequencies) or len(voltages) < 2:
        raise BenchError("the ring model needs a tuning curve of two points or more")
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise BenchError("the tuning curve's voltages must rise")
    if not ctune >= 0:
        raise BenchError(f"the ring model's tuning capacitance {ctune:g} F is negative")
    values = {
        "CURVE_VOLTAGES": " ".join(f"{v:.6f}" for v in voltages),
        "CURVE_FREQUENCIES": " ".join(f"{f:.6e}" for f in frequencies),
        "CTUNE": f"{ctune:.6e}",
        "VDD_HALF": f"{0.5 * vdd:.6f}",
        "VDD_FULL": f"{vdd:.6f}",
        "DIVIDER_STATES": str(states),
    }
    text = (DECKS / "ring_model.sp").read_text()
    for marker, value in values.items():
        if text.count(marker) < 1:
            raise BenchError(f"ring_model.sp holds no {marker}")
        text = text.replace(marker, value)
    return text


def model_corner(corner, voltages, frequencies, ctune, states):
    """A copy of corner whose top runs the ring and dividers as ring_model."""
    other = copy.copy(corner)
    other.top = model_top(corner.top)
    other.cells = corner.cells + "\n" + ring_model_text(voltages, frequencies, corner.vdd, ctune, states)
    return other


def route_load(top):
    """The wire load on vctrl in the pll subcircuit, in units of cwire."""
    found = re.findall(r"^Cwvctrl\s+vctrl\s+vss\s+\{(\d+(?:\.\d*)?)\*cwire\}", top, flags=re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"the top holds {len(found)} vctrl wire loads, not one")
    return float(found[0])


def curve_edges(time, vctrl, voltages, frequencies, t_from, t_to, step=0.5e-12):
    """Rising edges of a ring that follows the tuning curve at vctrl(t)
    exactly, from t_from to t_to.

    frequencies are in Hz. The phase is integrated on a uniform grid of
    step, with vctrl taken linearly between its samples, and an edge falls
    where the phase passes a whole cycle. It serves the spur, for which the
    edges of d_osc, set on the simulator's time points to about 0.2 ps, are
    too coarse."""
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if time.size < 2 or time.size != vctrl.size:
        raise BenchError("vctrl has too few samples for the ring's edges")
    if not time[0] <= t_from < t_to <= time[-1]:
        raise BenchError(f"the window {t_from:g} to {t_to:g} s lies outside the run")
    grid = np.arange(t_from, t_to + step, step)
    rate = np.interp(np.interp(grid, time, vctrl), voltages, frequencies)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * step)])
    whole = np.arange(1, int(phase[-1]) + 1)
    return np.interp(whole, phase, grid)
