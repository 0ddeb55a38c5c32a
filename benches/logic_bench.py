#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Self-checking bench of the logic around the model
# ============================================================================

import argparse
import copy
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

sys.path.insert(0, str(ROOT))
from rtl import band_limits  # noqa: E402

RESET_TEST = ROOT / "tests" / "rtl" / "run_reset_test.py"
RING_TABLES = ROOT / "rtl" / "ring_tables"
WORKERS = 2

# ----------------------------------------------------------------------------
# Limits of the checks
# ----------------------------------------------------------------------------
WINDOW_V = (0.20, 0.45)
LOR_PERIODS = 4
RELOCK_S = 2e-6
GATE_LOR_S = 10e-9
FORCE_HOLD_V = 0.02
STOP_PHASES = 8
MISSES = (0.02, 0.05, 0.10)
LONG_LOSS_NS = 20000.0
LONG_LOSS_LEAK_A = 100e-9

# Lock takes LOCK_CYCLES clean cycles. The last unclean cycle reaches the run
# counter through the two-flop synchroniser and the flop that keeps the
# previous value, so lock follows the model's last unclean cycle by up to
# LOCK_LATENCY more.
LOCK_CYCLES = 256
LOCK_LATENCY = 4
SEARCHES = 3

# Slipping loops. A ring held at a fixed frequency above the target starts
# each release with the divider lagging by one prescaler cycle, so its error
# passes through zero and stays clean while it lies within the chain delay
# less the reset pulse on either side. SLIP_EDGE_SHARE places a case just
# above the slowest slip that LOCK_CYCLES rejects with the chain at its slow
# bound. A pinned ring cannot pass a frequency below the target.
SLIPS = (0.0005, 0.001, 0.005)
SLIP_EDGE_SHARE = 1.03
PINS = (0.001, 0.005, 0.01)
FAULT_STOP_US = 160.0

# A slip of 0.05% stays clean for about 400 cycles with the chain at 450 ps,
# so the 256-cycle rule declares lock there (doc/notes/logic-slow-slip.md).
SLOW_SLIP_MISS = "0.05% slip passes 256 clean cycles with a 450 ps chain"

# Reference phase hits in lock, as (ratio, step in ps)
HITS = ((16, 100.0), (16, -100.0), (18, 100.0))

# Manual mode: written in the 12.3 us bias wait, and 3 us into the band
# search that follows it. The register reads the state as 0 in the bias wait
# and 2 in the search.
MODE_TIMES = (("bias_wait", 5.0, 0), ("search", 15.3, 2))

# Constructed rings. The gain counts of a band are its count at force_lo less
# its count at force_hi over 1024 cycles, and the logic takes 46 as its least.
COUNT_WINDOW = 1024
WEAK_GAIN = 56
LOW_GAIN = 30
MOVE_RATIO = 16
MOVE_BAND = 16
MOVE_ABOVE = 40
MOVE_BELOW = 80
REACH_SHORT = 0.015

# Bias filter at ss with R and C at 1.2. The start-up run of
# benches/bias_bench.py --corner ss --passives 1.2 (schematic, commit cdad4b0)
# settled vbn to 0.3903 V, and a fit of its error from 5% down to 0.2% gave
# 1.02 exp(-t / 2.343 us). The ring's vbn gain at ss is 12.1 GHz/V near
# 4.0 GHz in the sign-off run of commit d896233.
BIAS_TAU_S = 2.343e-6
BIAS_GAIN = 12.1e9 * 0.3903 / 4.0e9

# The ss pump and PFD of the sign-off run of commit d896233: code 16 gives
# 31.70 and 31.62 uA against 40.15 uA at tt, compliance 0.103 to 0.474 V and a
# reset pulse of 66.3 ps.
SS_VDD = 0.665
SS_PUMP_SHARE = 31.70 / 40.15
SS_COMPLIANCE_V = (0.103, 0.474)
SS_RESET_S = 66.3e-12
PASSIVES_HIGH = 1.2

# fault causes in the logic's register
CAUSES = {0: "no cause", 1: "count out of range three times", 2: "gain", 3: "reach", 4: "no lock"}
RANGE, GAIN, REACH, NO_LOCK = 1, 2, 3, 4


class Case:
    def __init__(self, name, check, ratio=16, runner="calibrate", exempt=(), chain_ps=run_model.CHAIN_FAST_PS,
                 params=None, miss=None, **plusargs):
        self.name = name
        self.miss = miss
        self.check = check
        self.ratio = ratio
        self.runner = runner
        self.exempt = exempt
        self.chain_ps = chain_ps
        self.params = params
        self.plusargs = plusargs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def period(params):
    return 1.0 / params["f_ref_hz"]


def target_hz(params, ratio):
    return params["f_ref_hz"] * ratio


def at_voltage(params, row, v):
    volts = params["vctrl_v"]
    if v <= volts[0]:
        return row[0]
    for k in range(1, len(volts)):
        if v <= volts[k]:
            share = (v - volts[k - 1]) / (volts[k] - volts[k - 1])
            return row[k - 1] + (row[k] - row[k - 1]) * share
    return row[-1]


def top_band_hz(params):
    """Highest wanted-mode frequency of the top band inside the window."""
    return at_voltage(params, params["freq_hz"][31], WINDOW_V[0])


def counts(params, f_hz, ratio, window=COUNT_WINDOW):
    return window * f_hz / (ratio * params["f_ref_hz"])


def gain_counts(params, row, ratio):
    low, _, high = params["force_v"]
    return counts(params, at_voltage(params, row, low) - at_voltage(params, row, high), ratio)


def reach_counts(params, row, ratio):
    """The logic's count extrapolated to 0.35 of vdd from the counts at 0.40
    and 0.60 of vdd."""
    low, _, high = params["force_v"]
    return 1.25 * counts(params, at_voltage(params, row, low), ratio) - 0.25 * counts(
        params, at_voltage(params, row, high), ratio)


def search_causes(params, ratio, scale, table):
    """Fault causes that a search of a ring scaled from the typical one can
    end in, when no band reaches the target: range where a band's count
    falls outside its range, reach where every band passes. The logic's
    count lies within one of the unrounded count, so a count within one of
    a limit allows both."""
    volts = params["vctrl_v"]
    column = min(range(len(volts)), key=lambda k: abs(volts[k] - params["force_v"][1]))
    causes = set()
    for band in range(len(params["freq_hz"])):
        count = (band_limits.WINDOW * scale * params["freq_hz"][band][column]
                 / (ratio * params["f_ref_hz"]))
        low, high = band_limits.count_range(*table[band], ratio)
        if count < low - 1 or count > high + 1:
            return causes | {RANGE}
        if count < low + 1 or count > high - 1:
            causes.add(RANGE)
    return causes | {REACH}


def searched_in_range(params, ratio, table, last_band):
    """Raises unless every band the search counts up to last_band lies inside
    its count range by more than one count."""
    for band in range(last_band + 1):
        count = counts(params, at_voltage(params, params["freq_hz"][band], params["force_v"][1]), ratio,
                       band_limits.WINDOW)
        low, high = band_limits.count_range(*table[band], ratio)
        if not low + 1 < count < high - 1:
            raise ModelError(f"constructed ring: band {band} counts {count:.1f} outside {low}..{high} at N = {ratio}")


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------
def linear_rows(params, middles, slopes):
    """Rows that pass through middles at force_mid with the given slopes."""
    middle_v = params["force_v"][1]
    return [[f + slope * (v - middle_v) for v in params["vctrl_v"]] for f, slope in zip(middles, slopes)]


def typical_lines(params):
    """Each band's frequency at force_mid and its slope between force_lo and
    force_hi."""
    low, middle, high = params["force_v"]
    middles = [at_voltage(params, row, middle) for row in params["freq_hz"]]
    slopes = [(at_voltage(params, row, high) - at_voltage(params, row, low)) / (high - low)
              for row in params["freq_hz"]]
    return middles, slopes


def slope_for(params, gain, ratio):
    low, _, high = params["force_v"]
    return -gain * ratio * params["f_ref_hz"] / (COUNT_WINDOW * (high - low))


def move_params(params, table):
    """A ring whose band MOVE_BAND tunes weakly (WEAK_GAIN counts) and sits
    MOVE_ABOVE counts of 1024 above the target, with the band below at its
    typical gain MOVE_BELOW counts under it. The search keeps the upper band,
    whose count at force_hi is still above the target, so the logic moves one
    band down, where the count extrapolated to 0.35 of vdd reaches."""
    ratio, band = MOVE_RATIO, MOVE_BAND
    middles, slopes = typical_lines(params)
    target = target_hz(params, ratio)
    lower = target * (1 - MOVE_BELOW / COUNT_WINDOW) / middles[band - 1]
    upper = target * (1 + MOVE_ABOVE / COUNT_WINDOW) / (middles[band] * lower)
    scales = [lower if k < band else lower * upper for k in range(len(middles))]
    middles = [f * scale for f, scale in zip(middles, scales)]
    slopes = [slope * scale for slope, scale in zip(slopes, scales)]
    slopes[band] = slope_for(params, WEAK_GAIN, ratio)
    moved = copy.deepcopy(params) | {"freq_hz": linear_rows(params, middles, slopes)}

    # the logic's own rules at each step, with a margin of four counts
    upper_row, lower_row = moved["freq_hz"][band], moved["freq_hz"][band - 1]
    target_count = COUNT_WINDOW
    _, _, high = params["force_v"]
    margins = {
        "upper band kept by the search": MOVE_BELOW - MOVE_ABOVE,
        "upper band above the target at force_hi": counts(moved, at_voltage(moved, upper_row, high), ratio) - target_count,
        "lower band reaches": reach_counts(moved, lower_row, ratio) - target_count,
        "weak band above the least gain": gain_counts(moved, upper_row, ratio) - 46,
    }
    short = [f"{name} by {margin:.1f}" for name, margin in margins.items() if margin < 4]
    if short:
        raise ModelError("move case construction: " + ", ".join(short))
    searched_in_range(moved, ratio, table, band)
    return moved


def reach_params(params, table):
    """The typical ring slowed until the top band's count extrapolated to 0.35
    of vdd falls REACH_SHORT short of the target at N = 18."""
    ratio = 18
    scale = (1 - REACH_SHORT) * COUNT_WINDOW / reach_counts(params, params["freq_hz"][31], ratio)
    slowed = copy.deepcopy(params) | {"freq_hz": [[f * scale for f in row] for row in params["freq_hz"]]}
    searched_in_range(slowed, ratio, table, 31)
    return slowed, scale


def weak_gain_params(params, table):
    """The typical frequencies at force_mid with every band tuning at
    LOW_GAIN counts at N = 16."""
    middles, _ = typical_lines(params)
    slopes = [slope_for(params, LOW_GAIN, 16) * f / target_hz(params, 16) for f in middles]
    weak = copy.deepcopy(params) | {"freq_hz": linear_rows(params, middles, slopes)}
    searched_in_range(weak, 16, table, 16)
    return weak


def ring_table(name):
    return band_limits.read_corner((RING_TABLES / f"{name}.txt").read_text(), name)


def ss_passives_high_params(params):
    """ss with R and C at 1.2, derived from the typical fit. Each band is
    scaled by the ss ring table against the tt one, the supply, force levels,
    compliance, reset pulse and pump by the ss run, and the pump current also
    by 1/1.2, since its unit current is set across a resistor that carries
    rscale. The ring's own change with the passives is left out, because no
    ring table exists at ss with the passives at 1.2."""
    tt, ss = ring_table("tt"), ring_table("ss")
    derived = copy.deepcopy(params)
    derived["corner"] = "ss-passives-high"
    derived["freq_hz"] = [[f * ss[band] / tt[band] for f in row] for band, row in enumerate(params["freq_hz"])]
    share = SS_PUMP_SHARE / PASSIVES_HIGH
    derived["icp_up_a"] = [current * share for current in params["icp_up_a"]]
    derived["icp_dn_a"] = [current * share for current in params["icp_dn_a"]]
    derived["vdd"] = SS_VDD
    derived["force_v"] = [v * SS_VDD / params["vdd"] for v in params["force_v"]]
    derived["compliance_v"] = list(SS_COMPLIANCE_V)
    derived["pfd_reset_s"] = SS_RESET_S
    for key in ("r_ohm", "c1_f", "c2_f"):
        derived[key] = params[key] * PASSIVES_HIGH
    return run_model.check_params(derived)


def manual_setting(params, ratio):
    """Band whose frequency at force_mid lies nearest the target, and the trim
    that the logic's rule gives for its gain counts."""
    middles, _ = typical_lines(params)
    target = target_hz(params, ratio)
    band = min(range(len(middles)), key=lambda k: abs(middles[k] - target))
    gain = gain_counts(params, params["freq_hz"][band], ratio)
    return band, max(1, min(31, round(1434 / gain)))


def slip_edge(params, chain_ps):
    """Slowest slip, as a share of the reference period, whose error passes
    through zero in fewer than LOCK_CYCLES clean cycles."""
    return 2 * (chain_ps * 1e-12 - params["pfd_reset_s"]) / (LOCK_CYCLES * period(params))


def ns(seconds):
    return f"{seconds * 1e9:.1f} ns" if seconds >= 0 else "none"


def us(seconds):
    return f"{seconds * 1e6:.2f} us" if seconds >= 0 else "none"


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Each returns (passed, detail) from a run's figures.
def lock_count_misses(f):
    cycles = f["lock_cycles"]
    if not f["lock_seen"]:
        return []
    if not LOCK_CYCLES <= cycles <= LOCK_CYCLES + LOCK_LATENCY:
        return [f"lock {cycles:.1f} cycles after the last unclean one"]
    return []


def check_cold(params, ratio, band=None, bias=False):
    def check(f):
        misses = []
        if not f["lock_seen"]:
            misses.append("no lock")
        if f["fault_seen"]:
            misses.append("fault")
        if f["lor_rises"]:
            misses.append("lor rose")
        if f["probe_max_hz"] >= params["divider_max_hz"]:
            misses.append("probe above divider_max_hz")
        if f["lock_seen"] and int(f["load"]) != ratio // 2:
            misses.append(f"load {int(f['load'])}")
        if band is not None and int(f["band_lock"]) != band:
            misses.append(f"band {int(f['band_lock'])}, not {band}")
        misses += lock_count_misses(f)
        detail = (f"band {int(f['band_lock'])} trim {int(f['trim_lock'])} lock {us(f['lock_time_s'])} "
                  f"after {f['lock_cycles']:.1f} clean cycles, counts {int(f['count_lo'])}/{int(f['count_hi'])} "
                  f"vctrl {f['vctrl_lock_v']:.3f} V probe max {f['probe_max_hz'] / 1e9:.3f} GHz")
        if band is not None:
            detail += f", gain counts {int(f['calibrations'])} times"
        if bias:
            detail += f", ring {f['bias_error_start']:.2%} slow at its first start from the vbn filter"
        return not misses, "; ".join(misses + [detail])
    return check


def check_fault(expect, causes, band=None, searches=None):
    def check(f):
        misses = []
        if f["lock_seen"]:
            misses.append("lock shown")
        if not f["fault_seen"]:
            misses.append("no fault")
        elif int(f["fault_cause"]) not in causes:
            misses.append("cause not " + " or ".join(CAUSES[code] for code in sorted(causes)))
        if f["lor_rises"]:
            misses.append("lor rose")
        if band is not None and int(f["band"]) != band:
            misses.append(f"fault on band {int(f['band'])}, not {band}")
        if searches is not None and int(f["releases"]) != searches:
            misses.append(f"{int(f['releases'])} releases, not {searches}")
        cause = CAUSES.get(int(f["fault_cause"]), f"code {int(f['fault_cause'])}")
        detail = (f"{expect}; fault ({cause}) at {us(f['fault_time_s'])} on band {int(f['band'])}, "
                  f"ring starts {int(f['ring_starts'])}, releases {int(f['releases'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def check_slip(expect):
    """A slipping loop never shows lock and ends in fault, cause no lock,
    after three searches."""
    inner = check_fault(expect, {NO_LOCK}, searches=SEARCHES)

    def check(f):
        passed, detail = inner(f)
        detail += f"; longest clean run {f['clean_run_max']:.0f} cycles"
        if f["lock_seen"]:
            detail += f", first lock {f['lock_cycles']:.1f} cycles after the last unclean one"
        return passed, detail
    return check


def check_wrong_mode(starts):
    def check(f):
        misses = []
        if not f["lock_seen"]:
            misses.append("no lock")
        if f["fault_seen"]:
            misses.append("fault")
        if int(f["ring_starts"]) < starts + 1:
            misses.append(f"only {int(f['ring_starts'])} ring starts")
        if f["unwanted"]:
            misses.append("locked in the unwanted mode")
        detail = (f"{starts} unwanted starts rejected, ring starts {int(f['ring_starts'])}, "
                  f"band {int(f['band_lock'])}, lock {us(f['lock_time_s'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def check_loss(params, long_loss=False):
    t_ref = period(params)

    def check(f):
        misses = []
        latency = f["lor_time_s"] - f["first_missing_s"] if f["lor_time_s"] >= 0 else -1.0
        if not f["lock_seen"]:
            misses.append("no first lock")
        if latency < 0:
            misses.append("no lor")
        elif latency > LOR_PERIODS * t_ref:
            misses.append("lor late")
        if f["band_lor_changes"] or f["trim_lor_changes"] or int(f["band"]) != int(f["band_action"]):
            misses.append("band or trim moved")
        if f["gate_low_time_s"] < 0 or (latency >= 0 and f["gate_low_time_s"] - f["lor_time_s"] > GATE_LOR_S):
            misses.append("gate_en not low in lor")
        if f["lock_at_return"]:
            misses.append("lock shown without reference")
        if f["relock_time_s"] < 0 or f["lock_rises_action"] < 1:
            misses.append("no relock")
        elif f["relock_time_s"] > RELOCK_S:
            misses.append("relock slow")
        if f["fault_seen"]:
            misses.append("fault")
        detail = ""
        if long_loss:
            drift = LONG_LOSS_LEAK_A * LONG_LOSS_NS * 1e-9 / (params["c1_f"] + params["c2_f"])
            if abs(f["vctrl_return_v"] - params["force_v"][1]) > FORCE_HOLD_V:
                misses.append("vctrl not held by force_mid")
            detail = (f"{LONG_LOSS_NS / 1e3:.0f} us at {LONG_LOSS_LEAK_A * 1e9:.0f} nA (unheld drift "
                      f"{drift * 1e3:.0f} mV), vctrl {f['vctrl_return_v']:.3f} V at return, ")
        detail += (f"lor after {ns(latency)}, gate open again {us(f['relock_time_s'])} after the return, "
                   f"vctrl {f['loss_min_v']:.3f} to {f['loss_max_v']:.3f} V in loss, band {int(f['band'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def check_drop(f):
    misses = []
    if not f["lock_seen"]:
        misses.append("no first lock")
    if f["lor_rises_action"]:
        misses.append("lor rose")
    if f["lock_falls"] < 1:
        misses.append("lock did not fall")
    if f["relock_time_s"] < 0:
        misses.append("no relock")
    elif f["relock_time_s"] > RELOCK_S:
        misses.append("relock slow")
    if f["fault_seen"]:
        misses.append("fault")
    detail = (f"lock falls {int(f['lock_falls'])}, relock {us(f['relock_time_s'])} after the missing edge, "
              f"lor rises {int(f['lor_rises_action'])}")
    return not misses, "; ".join(misses + [detail])


def check_hit(f):
    misses = []
    if not f["lock_seen"]:
        misses.append("no first lock")
    if f["lock_falls_action"]:
        misses.append("lock fell")
    if f["gate_low_time_s"] >= 0:
        misses.append("gate_en fell")
    if f["lor_rises_action"]:
        misses.append("lor rose")
    if f["fault_seen"]:
        misses.append("fault")
    detail = f"lock falls {int(f['lock_falls_action'])} after the step, band {int(f['band'])}"
    return not misses, "; ".join(misses + [detail])


def check_ratio(new_ratio):
    def check(f):
        misses = []
        if not f["lock_seen"]:
            misses.append("no first lock")
        if f["gate_low_time_s"] < 0:
            misses.append("gate_en stayed high")
        if not f["lock"] or f["lock_rises_action"] < 1:
            misses.append("no lock at the new ratio")
        if int(f["load"]) != new_ratio // 2:
            misses.append(f"load {int(f['load'])}")
        if f["fault_seen"]:
            misses.append("fault")
        detail = (f"gate closed {ns(f['gate_low_time_s'] - f['action_time_s'])} after the write, "
                  f"lock after {us(f['relock_time_s'])} on band {int(f['band'])} load {int(f['load'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def check_mode_in_lock(f):
    """The band and trim written for manual mode take effect only after the
    gate has closed, with no loss of reference, and the loop locks again on
    them."""
    misses = []
    if not f["lock_seen"]:
        misses.append("no first lock")
    if f["gate_low_time_s"] < 0:
        misses.append("gate_en stayed high")
    elif f["band_move_time_s"] >= 0 and f["band_move_time_s"] <= f["gate_low_time_s"]:
        misses.append("band or trim moved before the gate closed")
    if f["band_move_time_s"] < 0:
        misses.append("band and trim never moved")
    if f["lor_rises_action"]:
        misses.append("lor rose")
    if not f["lock"] or f["lock_rises_action"] < 1:
        misses.append("no lock in manual mode")
    if int(f["band"]) != int(f["band_written"]) or int(f["trim"]) != int(f["trim_written"]):
        misses.append(f"band {int(f['band'])} trim {int(f['trim'])} in use")
    if f["fault_seen"]:
        misses.append("fault")
    detail = (f"band {int(f['band_action'])} to {int(f['band_written'])}, trim {int(f['trim_action'])} to "
              f"{int(f['trim_written'])}; gate closed {ns(f['gate_low_time_s'] - f['action_time_s'])} and band "
              f"moved {ns(f['band_move_time_s'] - f['action_time_s'])} after the first write, gate open again "
              f"after {us(f['relock_time_s'])}")
    return not misses, "; ".join(misses + [detail])


def check_mode_written(state):
    """A mode write before any lock: the loop locks on the written band and
    trim with one release and no gain count."""
    def check(f):
        misses = mode_written_misses(f, state)
        if int(f["calibrations"]):
            misses.append(f"{int(f['calibrations'])} gain counts")
        if int(f["releases"]) != 1:
            misses.append(f"{int(f['releases'])} releases")
        detail = (f"written at {us(f['action_time_s'])} on band {int(f['band_action'])} in state "
                  f"{int(f['state_action'])}, lock {us(f['lock_time_s'])} on band {int(f['band_lock'])} "
                  f"trim {int(f['trim_lock'])}, ring starts {int(f['ring_starts'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def mode_written_misses(f, state):
    misses = []
    if int(f["state_action"]) != state:
        misses.append(f"written in state {int(f['state_action'])}, not {state}")
    if not f["lock_seen"]:
        misses.append("no lock")
    elif int(f["band_lock"]) != int(f["band_written"]) or int(f["trim_lock"]) != int(f["trim_written"]):
        misses.append(f"locked on band {int(f['band_lock'])} trim {int(f['trim_lock'])}")
    if f["fault_seen"]:
        misses.append("fault")
    if f["lor_rises"]:
        misses.append("lor rose")
    return misses


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def cases(params, rtl_dir=run_model.RTL):
    listed = []
    table = band_limits.read_table((Path(rtl_dir) / "band_table.txt").read_text())
    slow = run_model.CHAIN_SLOW_PS
    fast = run_model.CHAIN_FAST_PS

    # cold start, the lock count checked in each
    for ratio in run_model.RATIOS:
        listed.append(Case(f"cold_start_n{ratio}", check_cold(params, ratio), ratio=ratio))
    listed.append(Case("lock_count_slow_chain", check_cold(params, 16), chain_ps=slow))

    # bias filter settling through the bias wait at its slowest
    derived = ss_passives_high_params(params)
    listed.append(Case("cold_start_ss_passives_high", check_cold(derived, 16, bias=True), params=derived,
                       bias_tau_s=BIAS_TAU_S, bias_gain=round(BIAS_GAIN, 4)))

    # ring far from typical: band 0 counts outside its range, so the search
    # rejects the ring three times and raises fault before any lock
    for scale, label in ((0.5, "half"), (2.0, "double")):
        listed.append(Case(f"cold_start_ring_{label}",
                           check_fault(f"ring at {scale}x typical, expected fault with lor low", {RANGE}),
                           ring_scale=scale))

    # wrong mode
    for starts in (1, 2):
        listed.append(Case(f"wrong_mode_{starts}", check_wrong_mode(starts), wrong_starts=starts))
    listed.append(Case("wrong_mode_all", check_fault("three starts in the unwanted mode, expected fault", {RANGE}),
                       wrong_starts=99))

    # search that cannot succeed, at N = 18: a ring slower than every band's
    # range is rejected by the search, and one that passes every range must
    # end in the reach check, never in a released loop
    top = top_band_hz(params)
    for miss in MISSES:
        scale = round(target_hz(params, 18) * (1.0 - miss) / top, 6)
        causes = search_causes(params, 18, scale, table)
        listed.append(Case(f"out_of_reach_{round(miss * 100)}pct",
                           check_fault(f"top band {miss:.0%} short of 4.5 GHz (ring x{scale:.3f}), expected fault",
                                       causes),
                           ratio=18, ring_scale=scale))

    # prediction: one band down, the top band short, and too little gain
    moved = move_params(params, table)
    listed.append(Case("move_one_band", check_cold(moved, MOVE_RATIO, band=MOVE_BAND - 1), ratio=MOVE_RATIO,
                       params=moved))
    short, scale = reach_params(params, table)
    listed.append(Case("reach_top_band_short",
                       check_fault(f"top band's reach at 0.35 vdd {REACH_SHORT:.1%} short of 4.5 GHz "
                                   f"(ring x{scale:.3f}), expected fault", {REACH}, band=31),
                       ratio=18, params=short))
    weak = weak_gain_params(params, table)
    listed.append(Case("gain_too_low", check_fault(f"ring tuning at {LOW_GAIN} gain counts, expected fault", {GAIN}),
                       params=weak))

    # loss of reference
    # In lock the stop phase moves only the last, cut reference pulse, so the
    # reference also returns moved by the same share of a period, which sets
    # the phase error that the loop pulls in.
    t_ref_ps = period(params) * 1e12
    for ratio, steps in ((16, range(STOP_PHASES)), (12, (2, 6)), (18, (2, 6))):
        for k in steps:
            phase = k / STOP_PHASES
            listed.append(Case(f"lor_n{ratio}_phase{k}", check_loss(params), ratio=ratio, runner="relock",
                               stop_phase=phase, return_ps=round(phase * t_ref_ps, 3)))
    listed.append(Case("lor_return_small_error", check_loss(params), runner="relock", stop_phase=0.5,
                       return_ps=100.0))
    listed.append(Case("lor_return_leading", check_loss(params), runner="relock", stop_phase=0.5,
                       return_ps=-2500.0))
    listed.append(Case("missing_edge", check_drop, runner="calibrate", action="drop"))
    listed.append(Case("long_loss_drift", check_loss(params, long_loss=True), ratio=18, runner="relock",
                       loss_ns=LONG_LOSS_NS, leak_a=LONG_LOSS_LEAK_A, leak_sign=-1.0, stop_phase=0.5))

    # reference phase hits with the chain at its fast bound
    for ratio, step in HITS:
        listed.append(Case(f"phase_hit_n{ratio}_{'plus' if step > 0 else 'minus'}{abs(step):.0f}ps", check_hit,
                           ratio=ratio, chain_ps=fast, action="hit", hit_ps=step, tail_ns=2000))

    # ratio writes
    for new in (12, 18):
        listed.append(Case(f"ratio_16_to_{new}", check_ratio(new), action="ratio",
                           ratio2_data=run_model.ratio_data(new)))

    # manual mode written in lock (one band up, same trim) and in the search
    listed.append(Case("manual_mode_in_lock", check_mode_in_lock, action="mode", mode_step=1))
    band, trim = manual_setting(params, 16)
    for label, at_us, state in MODE_TIMES:
        listed.append(Case(f"manual_mode_in_{label}", check_mode_written(state), mode_at_us=at_us, mode_band=band,
                           mode_trim=trim))

    # slipping loops with the chain at its slow bound; vctrl runs to a rail,
    # which the compliance check would count
    edge = round(SLIP_EDGE_SHARE * slip_edge(params, slow), 6)
    slips = [(f"slip_{slip * 100:g}pct", slip, slow) for slip in SLIPS]
    slips += [(f"slip_{SLIPS[0] * 100:g}pct_fast_chain", SLIPS[0], fast), ("slip_edge", edge, slow)]
    for name, slip, chain in slips:
        fixed = target_hz(params, 16) * (1.0 + slip)
        miss = SLOW_SLIP_MISS if slip == SLIPS[0] and chain == slow else None
        listed.append(Case(name, check_slip(f"ring fixed {slip:.4%} fast, error through zero"), chain_ps=chain,
                           action="fault", fixed_hz=round(fixed, 1), stop_us=FAULT_STOP_US,
                           exempt=("fail_compliance",), miss=miss))
    for slip in PINS:
        pin = target_hz(params, 16) * (1.0 - slip)
        listed.append(Case(f"pinned_{slip * 100:g}pct", check_slip(f"ring pinned {slip:.1%} slow"), chain_ps=slow,
                           action="fault", pin_hz=round(pin, 1), stop_us=FAULT_STOP_US,
                           exempt=("fail_compliance",)))
    return listed


def tally(case, passed, asserts):
    """(verdict, failures, misses) of a case that ran. A listed miss is
    expected to fail and is counted apart, and one that passes fails, so the
    list cannot go stale."""
    failed = not passed or asserts > 0
    if case.miss and failed:
        return f"listed miss ({case.miss})", 0, 1
    if case.miss:
        return "fail (listed miss passed)", 1, 0
    return ("fail" if failed else "pass"), int(not passed) + asserts, 0


def run_case(case, params, work, rtl_dir):
    params = case.params or params
    try:
        if case.runner == "relock":
            result = run_model.relock(params, case.ratio, work, rtl_dir=rtl_dir, name=case.name,
                                      chain_ps=case.chain_ps, **case.plusargs)
        else:
            result = run_model.calibrate(params, case.ratio, work, rtl_dir=rtl_dir, name=case.name,
                                         chain_ps=case.chain_ps, **case.plusargs)
    except ModelError as error:
        return case, None, f"model error: {error}", 0, None
    figures = result["figures"]
    passed, detail = case.check(figures)
    if "stop_phase" in case.plusargs:
        detail = (f"stop at {case.plusargs['stop_phase']:.3f} of a period, return moved "
                  f"{case.plusargs.get('return_ps', 0.0):.0f} ps; {detail}")
    detail = f"chain {case.chain_ps} ps; {detail}"
    asserts = 0
    named = []
    for key in run_model.ASSERTIONS:
        count = int(figures[key])
        if count and key not in case.exempt:
            asserts += count
            named.append(f"{key} {count}")
    if named:
        detail += "; assertions: " + ", ".join(named)
    return case, passed, detail, asserts, figures


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def reset_test(work):
    if not RESET_TEST.exists():
        return None, f"{RESET_TEST.relative_to(ROOT)} missing"
    folder = Path(work) / "reset_test"
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(RESET_TEST), "--dir", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    (folder / "driver.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^unknown_outputs\s*=\s*(\d+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        return None, f"reset test failed to run (exit {result.returncode})"
    return int(match.group(1)), "ran"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--rtl", type=Path, default=run_model.RTL)
    parser.add_argument("--params", type=Path, default=run_model.PARAMS_TYPICAL)
    parser.add_argument("--only", help="comma-separated case names")
    args = parser.parse_args(argv)

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else args.dir
    if work is None:
        parser.error("--dir is needed outside signoff")
    work = work.resolve() / "model"
    work.mkdir(parents=True, exist_ok=True)

    broken = False
    try:
        params = run_model.load_params(args.params)
        listed = cases(params, args.rtl)
    except (ModelError, OSError, ValueError, band_limits.TableError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    if args.only:
        wanted = set(args.only.split(","))
        listed = [case for case in listed if case.name in wanted]

    chains = sorted({case.chain_ps for case in listed})
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            built = list(pool.map(lambda chain: run_model.build(work, args.rtl, chain), chains))
    except (ModelError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for chain, (_, seconds) in zip(chains, built):
        print(f"build: chain {chain} ps, " + (f"verilator {seconds:.1f} s" if seconds else "model up to date"))

    start = time.monotonic()
    failures = 0
    misses = 0
    speed = None
    cpu = 0.0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for case, passed, detail, asserts, figures in pool.map(lambda c: run_case(c, params, work, args.rtl),
                                                                listed):
            if figures is None:
                broken = True
                verdict, failed, missed = "fail", 1, 0
            else:
                cpu += figures["cpu_s"]
                if case.name == "cold_start_n16":
                    speed = figures["cpu_s"] / (figures["sim_time_s"] * 1e6)
                verdict, failed, missed = tally(case, passed, asserts)
            failures += failed
            misses += missed
            print(f"case {case.name}: {verdict}  {detail}", flush=True)

    unknown, note = reset_test(work)
    print(f"cases: {len(listed)} in {time.monotonic() - start:.1f} s wall, {cpu:.1f} s of model CPU")
    if speed is not None:
        print(f"model: {speed * 1e3:.2f} ms of CPU per simulated us in the cold start at N = 16")
    print(f"listed misses = {misses}")
    print(f"failures = {failures}")
    if unknown is None:
        print(f"logic_bench: {note}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
