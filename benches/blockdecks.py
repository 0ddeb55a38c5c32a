#!/usr/bin/env python3
# ============================================================================
# blockdecks.py  Pump, PFD, divider and buffer figures for the model
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from bench_common import BenchError, Corner, children_cpu, run_deck  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CODES = range(32)
CODES_IN_USE = range(4, 32)
COMPLIANCE_CODE = 16
UNIT_CODE = 16
WINDOW_LOW, WINDOW_MID, WINDOW_HIGH = 0.20, 0.325, 0.45
POINTS = ("lo", "mid", "hi")
COMPLIANCE_SHARE = 0.10
PAIR_UNSOLVED = re.compile(r"^cp: codes (\d+) and up solved at fewer than six points", re.M)

DIVIDER_LOAD = 9
DIVIDER_LOW, DIVIDER_HIGH = 4.0e9, 16.0e9
DIVIDER_STEPS = 5
PERIOD_TOLERANCE = 0.25
DIVIDER_RISES = 5

STEP = "2p"


# ----------------------------------------------------------------------------
# Log checks
# ----------------------------------------------------------------------------
def number(figures, name):
    if name not in figures:
        raise MeasureError(f"figure {name} missing from the log")
    value = figures[name]
    if not isinstance(value, float) or value != value or abs(value) == float("inf"):
        raise MeasureError(f"figure {name} is not a number ({value!r})")
    return value


def check_end(figures):
    """Raise unless the transient reached the stop time it printed."""
    end, stop = number(figures, "sim_end_s"), number(figures, "sim_stop_s")
    if stop <= 0 or end < stop * (1 - 1e-6):
        raise MeasureError(f"run stopped at {end:g} s before its end at {stop:g} s")


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def mismatch(up, down):
    """(up - dn) over their mean, signed."""
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump currents must be positive (up {up:g} A, dn {down:g} A)")
    return 2 * (up - down) / (up + down)


def unit_current(up, down, code=UNIT_CODE):
    """The pump's unit current, the mean of UP and DN at the code over the code."""
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump currents at code {code} must be positive (up {up:g} A, dn {down:g} A)")
    return 0.5 * (up + down) / code


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no mismatch values to pick from")
    return max(values, key=abs)


def crossing(v0, s0, v1, s1, share):
    """Voltage between v0 and v1 where the deviation |s| reaches share."""
    a0, a1 = abs(s0), abs(s1)
    if a1 == a0:
        return v1
    return v0 + (v1 - v0) * (share - a0) / (a1 - a0)


def compliance(volts, ups, downs, v_mid=WINDOW_MID, share=COMPLIANCE_SHARE):
    """vctrl range around v_mid over which both currents stay within share of
    their value at v_mid. An edge that the sweep does not reach is the end of
    the sweep."""
    if not (len(volts) == len(ups) == len(downs)) or len(volts) < 3:
        raise MeasureError("compliance sweep needs at least three equal-length columns")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise MeasureError("compliance sweep voltages are not increasing")
    if not volts[0] < v_mid < volts[-1]:
        raise MeasureError(f"compliance sweep {volts[0]} to {volts[-1]} V misses {v_mid} V")

    def at_mid(values):
        for index in range(len(volts) - 1):
            if volts[index] <= v_mid <= volts[index + 1]:
                share_of = (v_mid - volts[index]) / (volts[index + 1] - volts[index])
                return values[index] + share_of * (values[index + 1] - values[index])

    references = (at_mid(ups), at_mid(downs))
    if min(references) <= 0:
        raise MeasureError("pump current at mid window is not positive")
    deviation = [
        max(abs(up / references[0] - 1), abs(down / references[1] - 1)) for up, down in zip(ups, downs)
    ]
    start = max(index for index, volt in enumerate(volts) if volt <= v_mid)

    low = volts[0]
    for index in range(start, 0, -1):
        if deviation[index - 1] > share:
            low = crossing(volts[index], deviation[index], volts[index - 1], deviation[index - 1], share)
            break
    high = volts[-1]
    for index in range(start, len(volts) - 1):
        if deviation[index + 1] > share:
            high = crossing(volts[index], deviation[index], volts[index + 1], deviation[index + 1], share)
            break
    if deviation[start] > share:
        raise MeasureError("pump current already off its mid-window value next to mid window")
    return [low, high]


def pump_figures(text, codes=CODES, codes_in_use=CODES_IN_USE, with_compliance=True):
    """Currents, mismatch and compliance from a log of benches/decks/cp.sp."""
    figures = measure.parse_figures(text)
    done = number(figures, "codes_done")
    if done < len(codes):
        raise MeasureError(f"pump deck finished {done:g} codes of {len(codes)}")

    currents = {}
    for code in codes:
        currents[code] = {
            point: (number(figures, f"iup_{point}_c{code}"), number(figures, f"idn_{point}_c{code}"))
            for point in POINTS
        }
    result = {
        "icp_up_a": [currents[code]["mid"][0] for code in codes],
        "icp_dn_a": [currents[code]["mid"][1] for code in codes],
    }
    if UNIT_CODE in currents:
        result["unit_a"] = unit_current(*currents[UNIT_CODE]["mid"])
    table = {}
    for code in codes_in_use:
        if code not in currents:
            raise MeasureError(f"code {code} in use was not run")
        table[code] = [mismatch(*currents[code][point]) for point in POINTS]
    if codes_in_use:
        result["mismatch_by_code"] = table
        result["pump_mismatch"] = worst(value for row in table.values() for value in row)
    rests = [number(figures, f"irest_{point}_c{code}") for code in codes_in_use for point in POINTS]
    if rests:
        result["leak_a"] = worst(rests)

    if with_compliance:
        count = int(number(figures, "sweep_points"))
        volts = [number(figures, f"sweep_v_{index}") for index in range(count)]
        ups = [number(figures, f"sweep_up_{index}") for index in range(count)]
        downs = [number(figures, f"sweep_dn_{index}") for index in range(count)]
        result["compliance_v"] = compliance(volts, ups, downs)
    return result


def unsolved_pair(corner, name):
    """First code of the pair that stopped a failed pump run under KLU, or
    None when its log shows another failure."""
    path = Path(corner.work) / name / "cp.sp.log"
    if not path.is_file():
        return None
    found = PAIR_UNSOLVED.findall(path.read_text(errors="replace"))
    return int(found[0]) if len(found) == 1 else None


def run_pump(corner, name, params, run=None):
    """Log text of benches/decks/cp.sp over the codes of params.

    A pair of codes that KLU solves at fewer than six points is run again
    on its own under Sparse, and the codes before and after it are run
    again under KLU. The logs are joined and codes_done is their sum."""
    run = run or run_deck
    last, compliance = params["code_last"], params["compliance"]
    start = params["code_first"] - params["code_first"] % 2
    logs = []

    def solve(tag, first, stop, sweep, sparse=0):
        settings = {"code_first": first, "code_last": stop, "compliance": sweep, "sparse": sparse}
        _, log = run(corner, tag, "cp.sp", params | settings)
        logs.append(log)
        return log

    tag = name
    while True:
        try:
            solve(tag, start, last, compliance)
            break
        except MeasureError:
            pair = unsolved_pair(corner, tag)
            if pair is None or not start <= pair <= last:
                raise
        if pair > start:
            solve(f"{name}_c{start}_{pair - 1}", start, pair - 1, 0)

        # Sparse pair
        tag = f"{name}_sparse_c{pair}"
        try:
            log = solve(tag, pair, pair + 1, 0, sparse=1)
        except MeasureError as error:
            raise MeasureError(f"pump codes {pair} and {pair + 1} found no solution under KLU or Sparse ({error})") from None
        if "Using SPARSE" not in log or "Using KLU" in log:
            raise MeasureError(f"pump run {tag} did not run under Sparse alone")
        print(f"Pump codes {pair} and {pair + 1} of {name} were solved under Sparse, "
              f"because KLU solved them at fewer than six points.")

        start = pair + 2
        if start > last and not compliance:
            break
        tag = f"{name}_c{start}"

    # joined log
    done = sum(number(measure.parse_figures(log), "codes_done") for log in logs)
    kept = [line for log in logs for line in log.splitlines() if not re.match(r"^\s*codes_done\s*=", line)]
    return "\n".join(kept + [f"codes_done = {done:g}", ""])


def pump(corner):
    """Pump currents at mid window for every code, mismatch at the window
    ends and mid window for the codes in use, and compliance at code 16."""
    params = {"code_first": 0, "code_last": 31, "compliance": 1}
    return pump_figures(run_pump(corner, "pump", params))


def pump_currents(corner, codes):
    """{code: (up, dn)} at mid window for the given codes."""
    codes = sorted(set(codes))
    if not codes or codes[0] < 0 or codes[-1] > 31:
        raise BenchError(f"trim codes {codes} outside 0 to 31")
    span = range(codes[0] - codes[0] % 2, codes[-1] + 1 + (1 - codes[-1] % 2))
    params = {"code_first": span[0], "code_last": span[-1], "compliance": 0}
    log = run_pump(corner, f"pump_c{codes[0]}_{codes[-1]}", params)
    figures = pump_figures(log, codes=span, codes_in_use=[], with_compliance=False)
    return {code: (figures["icp_up_a"][code - span[0]], figures["icp_dn_a"][code - span[0]]) for code in codes}


# ----------------------------------------------------------------------------
# PFD
# ----------------------------------------------------------------------------
def pfd_figures(text):
    figures = measure.parse_figures(text)
    check_end(figures)
    result = {name: number(figures, name) for name in ("pfd_reset_s", "up_width_s", "dn_width_s")}
    if not 0 < result["pfd_reset_s"] < 1e-9:
        raise MeasureError(f"reset pulse {result['pfd_reset_s']:g} s is outside 0 to 1 ns")
    return result


def pfd(corner):
    _, log = run_deck(corner, "pfd", "pfd.sp", {"t_step": STEP})
    return pfd_figures(log)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
def divides(text, data, ratio=2 * DIVIDER_LOAD):
    """True when the first div periods after reset are each `ratio` input
    cycles. Fewer div edges than it takes are a chain that does not divide
    at this frequency."""
    figures = measure.parse_figures(text)
    check_end(figures)
    if number(figures, "div_expected") != ratio:
        raise MeasureError(f"divider deck ran ratio {figures['div_expected']}, not {ratio}")
    period = number(figures, "div_period_s")
    if period <= 0:
        raise MeasureError(f"input period {period:g} s is not positive")
    measure.check_end(data, number(figures, "sim_stop_s"))
    rises = measure.crossings(data["time"], data["v(div)"], number(figures, "div_level_v"), "rise")
    rises = rises[rises > number(figures, "div_reset_s")]
    if rises.size < DIVIDER_RISES:
        return False
    periods = np.diff(rises[:DIVIDER_RISES]) / period
    return bool(np.all(np.abs(periods - ratio) < PERIOD_TOLERANCE))


def search(check, low=DIVIDER_LOW, high=DIVIDER_HIGH, steps=DIVIDER_STEPS):
    """Highest frequency that passes check, by bisection after a first probe
    at the top. Returns (frequency, runs, capped)."""
    if check(high):
        return high, 1, True
    if not check(low):
        raise BenchError(f"divider fails at {low / 1e9:g} GHz, the bottom of the search")
    runs = 2
    for _ in range(steps):
        middle = 0.5 * (low + high)
        runs += 1
        if check(middle):
            low = middle
        else:
            high = middle
    return low, runs, False


def divider(corner):
    """Highest input frequency that the buffer, prescaler and counter divide
    correctly at ratio 18, between 4 and 16 GHz."""
    load = [(DIVIDER_LOAD >> bit) & 1 for bit in (3, 2, 1, 0)]

    def check(frequency):
        params = {"fin_ghz": f"{frequency / 1e9:.4f}", "t_step": STEP}
        params |= dict(zip(("l3", "l2", "l1", "l0"), load))
        name = f"divider_{frequency / 1e9:.3f}"
        folder, log = run_deck(corner, name, "divider.sp", params, outputs=["div.dat"])
        return divides(log, measure.read_wrdata(folder / "div.dat"))

    frequency, runs, capped = search(check)
    return {"divider_max_hz": frequency, "divider_runs": runs, "divider_capped": int(capped)}


# ----------------------------------------------------------------------------
# Ring buffer
# ----------------------------------------------------------------------------
def d2s_figures(text):
    figures = measure.parse_figures(text)
    check_end(figures)
    if number(figures, "d2s_ratio") != 1:
        raise MeasureError(f"buffer output ran at {figures['d2s_ratio']} times the input period")
    return {
        "d2s_delay_s": number(figures, "d2s_delay_ps") * 1e-12,
        "d2s_duty": number(figures, "d2s_duty"),
        "d2s_in_cap_f": number(figures, "in_cap_ls_ff") * 1e-15,
        "d2s_idd_a": number(figures, "idd_buf_ma") * 1e-3,
    }


def d2s(corner):
    _, log = run_deck(corner, "d2s", "d2s.sp", {"fin_ghz": 4.0, "v_cm": 0.35, "v_pp": 0.3})
    return d2s_figures(log)


# ----------------------------------------------------------------------------
# Capacitance on vctrl
# ----------------------------------------------------------------------------
NODE_SPREAD = 0.10


def ring_mean(t, v, at, period):
    """Mean of v over one ring period centred on at."""
    start, end = at - 0.5 * period, at + 0.5 * period
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / period)


def resistor_charge(t, node, zero, r, start, end):
    """Charge that leaves vctrl through the filter resistor between start and end."""
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    current = (np.interp(times, t, node) - np.interp(times, t, zero)) / r
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times)))


def step_capacitance(data, r, charge, at, period, cycles):
    """Capacitance on vctrl from one charge step that starts at `at`.

    The window with the step and an equal window just before it each hold
    `cycles` ring periods. In each the charge that vctrl kept is the charge
    given less what left through r, and the window before removes any steady
    current of the ring or the pump."""
    t, node, zero = data["time"], data["v(vctrl)"], data["v(xlf.zero)"]
    length = cycles * period
    start = at - period
    marks = (start - length, start, start + length)
    if marks[0] - period < t[0] or marks[2] + period > t[-1]:
        raise MeasureError(f"the windows around the charge step at {at:g} s leave the run")
    means = [ring_mean(t, node, mark, period) for mark in marks]
    before = means[1] - means[0]
    during = means[2] - means[1]
    kept = charge - (resistor_charge(t, node, zero, r, marks[1], marks[2])
                     - resistor_charge(t, node, zero, r, marks[0], marks[1]))
    if not abs(during - before) > 0:
        raise MeasureError(f"vctrl did not move with the charge step at {at:g} s")
    return kept / (during - before)


def node_figures(text, data, r):
    """Capacitance on vctrl from the two charge steps of benches/decks/vctrl_node.sp.

    Raises when the two signs disagree by more than NODE_SPREAD."""
    figures = measure.parse_figures(text)
    check_end(figures)
    measure.check_end(data, number(figures, "sim_stop_s"))
    if not r > 0:
        raise MeasureError(f"filter resistor {r:g} ohm is not positive")
    charge = number(figures, "charge_c")
    first, second = number(figures, "first_at_s"), number(figures, "second_at_s")

    # ring period over the run after the first nanoseconds
    swing = measure.differential(data, "ph0p", "ph0n")
    rises = measure.crossings(data["time"], swing, 0.0, "rise")
    rises = rises[rises > first - 3e-9]
    if rises.size < 8:
        raise MeasureError(f"{rises.size} ring cycles around the charge steps, the ring did not run")
    period = float(np.median(np.diff(rises)))
    cycles = max(1, math.ceil(0.8e-9 / period))

    rising = step_capacitance(data, r, charge, first, period, cycles)
    falling = step_capacitance(data, r, -charge, second, period, cycles)
    if min(rising, falling) <= 0 or abs(rising - falling) > NODE_SPREAD * 0.5 * (rising + falling):
        raise MeasureError(f"the charge steps read {rising * 1e12:.4f} and {falling * 1e12:.4f} pF on vctrl")
    return {"node_f": 0.5 * (rising + falling), "node_rising_f": rising, "node_falling_f": falling,
            "node_ring_hz": 1 / period}


def vctrl_node(corner, band, code, vlock, r):
    """Capacitance on vctrl with the pump at code, the filter and the ring on band at vlock."""
    params = {f"b{bit}": value for bit, value in zip((4, 3, 2, 1, 0), bits_of(band))}
    params |= {f"t{bit}": value for bit, value in zip((4, 3, 2, 1, 0), bits_of(code))}
    params |= {"vlock": f"{vlock:.5f}", "tmax": STEP}
    folder, log = run_deck(corner, "vctrl_node", "vctrl_node.sp", params, outputs=["node.raw"])
    return node_figures(log, measure.read_raw(folder / "node.raw"), r)


def bits_of(code):
    if code not in range(32):
        raise BenchError(f"code {code} outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def print_figures(figures):
    for key, value in figures.items():
        if isinstance(value, dict):
            for code, row in value.items():
                for point, item in zip(POINTS, row):
                    print(f"{key}_{point}_c{code} = {item:.5g}")
        elif isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{key}_{index} = {item:.5g}")
        else:
            print(f"{key} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("decks", nargs="+", choices=["pump", "pfd", "divider", "d2s"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    args.mode, args.stand_in, args.max_step = "blockdecks", "", None
    functions = {"pump": pump, "pfd": pfd, "divider": divider, "d2s": d2s}
    try:
        corner = Corner(args)
        for name in args.decks:
            before = children_cpu()
            figures = functions[name](corner)
            print_figures(figures)
            print(f"{name}_cpu_s = {children_cpu() - before:.2f}")
    except (BenchError, MeasureError) as error:
        print(f"blockdecks failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
