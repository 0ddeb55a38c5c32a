#!/usr/bin/env python3
# ============================================================================
# pll_bench.py  Block and closed-loop benches of the PLL
# ============================================================================

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockdecks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import model_fit  # noqa: E402
import noise_budget  # noqa: E402
import ring  # noqa: E402
from bench_common import BenchError, Corner, band_params, bits, run_deck  # noqa: E402
from model.loop import Loop, ModelError  # noqa: E402
from model.step import model_agreement, step_response  # noqa: E402

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
F_REF            = 250e6
F_TARGET         = ring.F_TARGET
RATIO            = 16
GAIN_CYCLES      = 1024
FORCE_LO, FORCE_HI = 0.40, 0.60
TRIM_RTL         = Path(__file__).resolve().parent.parent / "rtl" / "pump_trim.sv"
LOCK_TOLERANCE   = 20e-12
LOCK_CYCLES      = 20
LOCK_WINDOW      = LOCK_CYCLES / F_REF
SETTLE_ALLOWANCE = 60e-9
DRIFT_CYCLES     = 200
VCTRL_SPREAD     = 3e-3
ALIGN_STOP       = 54e-9
TIMING_STOP      = 20e-9


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
def loop_params(corner, band, vpreset, tstop, code=16, kvco=-3e9):
    return band_params(band) | dict(zip(["t4", "t3", "t2", "t1", "t0"], bits(code, 5))) | {
        "l3": 1, "l2": 0, "l1": 0, "l0": 0,
        "vpreset": f"{vpreset:.5f}",
        "kvco": f"{kvco / 1e9:.5f}",
        "tstop": f"{tstop * 1e12:.2f}p",
        "tmax": corner.max_step,
    }


def trim_constant(path=TRIM_RTL):
    """TRIM_K of the pump-trim logic, read from the RTL so that the two never differ."""
    match = re.search(r"parameter\s+int\s+TRIM_K\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise BenchError(f"no TRIM_K parameter in {path}")
    return int(match.group(1))


def trim_code(voltages, frequencies, vdd, trim_k):
    """The code that the pump trim would set on this band: round(TRIM_K / gain)
    within 1 to 31, with the gain in divider counts over GAIN_CYCLES reference
    cycles between the force levels, read off the tuning curve in GHz."""
    low, high = (float(np.interp(share * vdd, voltages, frequencies)) for share in (FORCE_LO, FORCE_HI))
    gain = (low - high) * 1e9 / RATIO * GAIN_CYCLES / F_REF
    if not gain > 0:
        raise BenchError(f"the band's frequency does not fall between the force levels ({low:.4f}, {high:.4f} GHz)")
    return min(31, max(1, int(math.floor(trim_k / gain + 0.5)))), gain


def edges(data, name, level):
    return measure.crossings(data["time"], data[name], level, "rise")


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_stop():
    """Stop time on the 0.01 ps grid that the deck is given, so the data ends at it exactly.

    The deck releases the PFD within one reference period after ALIGN_STOP."""
    return round((ALIGN_STOP + 1 / F_REF + SETTLE_ALLOWANCE + LOCK_WINDOW) * 1e14) / 1e14


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------
def step_errors(data, release, level):
    """Phase errors from the first reference edge after the release on."""
    reference = edges(data, "v(ref)", level)
    divider = edges(data, "v(div)", level)
    reference = reference[reference > release]
    divider = divider[divider > release - 0.5 / F_REF]
    if reference.size < 2 or divider.size < 1:
        raise BenchError("too few reference or divider edges after the release")
    return measure.phase_errors(reference, divider)


def lock_checks(data, level, times, errors):
    """Figures of lock over the last LOCK_CYCLES reference cycles.

    Raises with every miss when the clock does not run at RATIO times the
    reference, the phase error's slope would carry it out of the lock band
    within DRIFT_CYCLES, or vctrl still moves."""
    if times.size < LOCK_CYCLES + 1:
        raise BenchError(f"{times.size} phase errors after the release, the lock checks need {LOCK_CYCLES + 1}")
    window = times[-(LOCK_CYCLES + 1):]
    counts = measure.edges_per_interval(window, edges(data, "v(clk_out)", level))
    drift = measure.phase_drift(times[-LOCK_CYCLES:], errors[-LOCK_CYCLES:], DRIFT_CYCLES / F_REF)
    spread = measure.spread_at(data["time"], data["v(vctrl)"], window)

    misses = []
    wrong = counts[counts != RATIO]
    if wrong.size:
        misses.append(f"{wrong.size} of {counts.size} reference periods hold {sorted(set(wrong.tolist()))} "
                      f"clock periods instead of {RATIO}")
    if not drift < LOCK_TOLERANCE:
        misses.append(f"the phase error's slope reaches {drift * 1e12:.1f} ps within {DRIFT_CYCLES} "
                      f"reference cycles, over {LOCK_TOLERANCE * 1e12:.0f} ps")
    if not spread <= VCTRL_SPREAD:
        misses.append(f"vctrl spreads {spread * 1e3:.2f} mV over the last {LOCK_CYCLES} reference cycles, "
                      f"over {VCTRL_SPREAD * 1e3:.0f} mV")
    if misses:
        raise BenchError("the loop is not locked: " + "; ".join(misses))
    return {"lock_drift_ps": drift * 1e12, "vctrl_spread_mv": spread * 1e3}


def loop_figures(corner, data, release, t_stop):
    level = 0.5 * corner.vdd
    times, errors = step_errors(data, release, level)
    settle = measure.settle_time(times, errors, LOCK_TOLERANCE)
    figures = {"step_ps": float(errors[0]) * 1e12, "settle_ns": (settle - release) * 1e9}

    # The lock checks, the spur and the power need a settled window.
    window_start = t_stop - LOCK_WINDOW
    if times.size > LOCK_CYCLES:
        window_start = min(window_start, times[-(LOCK_CYCLES + 1)])
    if settle > window_start:
        raise BenchError(f"the loop settles {figures['settle_ns']:.1f} ns after the release, "
                         f"inside the last {LOCK_CYCLES} reference cycles")

    figures |= lock_checks(data, level, times, errors)
    figures["lock_error_ps"] = measure.lock_error_ps(errors, last=LOCK_CYCLES)
    out_edges = edges(data, "v(clk_out)", level)
    figures["spur_dbc"] = measure.spur_dbc(out_edges, F_REF, t_stop - LOCK_WINDOW, t_stop)
    if not corner.stand_ins:
        figures["power_mw"] = measure.mean_power_mw(data["time"], data["i(vdd)"], corner.vdd,
                                                    t_stop - LOCK_WINDOW, t_stop)
    return figures, times, errors


def reset_pulse(data, level, t_from):
    """Median width of the PFD's reset pulse, the overlap of up and dn, after t_from."""
    inside = data["time"] >= t_from
    widths = measure.overlap_widths(data["time"][inside], data["v(up)"][inside], data["v(dn)"][inside], level)
    return float(np.median(widths))


# ----------------------------------------------------------------------------
# Model from the loop bench's own measurements
# ----------------------------------------------------------------------------
def local_gain(voltages, frequencies, vctrl):
    """Slope of the curve segment that holds vctrl, in units of frequencies per volt."""
    for index in range(len(voltages) - 1):
        if voltages[index] <= vctrl <= voltages[index + 1]:
            return (frequencies[index + 1] - frequencies[index]) / (voltages[index + 1] - voltages[index])
    raise BenchError(f"vctrl {vctrl:.4f} V lies outside the curve's {voltages[0]} to {voltages[-1]} V")


def node_capacitance(data, level, icp, first_reference, step, reset):
    """Capacitance on vctrl from the first pump pulse after the release.

    The pulse carries icp x |step| in well under the R x C2 time, so nearly
    all of it stays on the node, which holds C2 and the loads of the pump's
    output and the ring's tuning gates."""
    before = first_reference - 0.2e-9
    after = first_reference + abs(step) + reset + 0.3e-9
    change = float(np.interp(after, data["time"], data["v(vctrl)"]) - np.interp(before, data["time"], data["v(vctrl)"]))
    if not abs(change) > 0:
        raise BenchError("vctrl did not move over the first pump pulse")
    return icp * abs(step) / abs(change)


def start_offset(data, level, release):
    """The ring's frequency at the release over its target, from the last two
    divider edges before it."""
    divider = edges(data, "v(div)", level)
    divider = divider[divider < release]
    if divider.size < 2:
        raise BenchError("fewer than two divider edges before the release")
    return RATIO / (divider[-1] - divider[-2]) - RATIO * F_REF


def model_figures(kvco, pump, filter_parts, reset, times, errors, node=None, offset_hz=0.0):
    """The model's response to the measured step against the measured response.

    kvco is the ring's gain in Hz/V, whose magnitude the model takes. The
    measured response starts at the first reference edge after the release,
    which is where the model places its step. node, when given, replaces C2
    by the capacitance measured on vctrl, and offset_hz starts the ring that
    far from its lock frequency."""
    up, down = pump
    r, c1, c2 = filter_parts
    icp = 0.5 * (up + down)
    if not kvco < 0:
        raise BenchError(f"the ring's frequency rises with vctrl ({kvco:g} Hz/V), the loop needs it to fall")
    loop = Loop(icp=icp, r=r, c1=c1, c2=node or c2, kvco=-kvco, ratio=RATIO, delay=0.5 / F_REF)
    step = float(errors[0])
    model_times, model_errors = step_response(loop, F_REF, reset, step, len(errors), mismatch=(up - down) / icp,
                                              offset_v=offset_hz / loop.kvco)
    agreement = model_agreement(model_times, model_errors, np.asarray(times) - times[0], errors, step)
    return {
        "model_error_pct": agreement.figure_pct,
        "model_rms_pct": agreement.rms_pct,
        "model_half_time_pct": agreement.half_time_pct,
    }


# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------
def run_loop(corner, t_stop=None, timing_only=False):
    band = ring.search_band(corner)
    voltages, frequencies = ring.tuning_curve(corner, band)
    vpreset = ring.voltage_for(voltages, frequencies, F_TARGET / 1e9)
    kvco = local_gain(voltages, frequencies, vpreset) * 1e9
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vpreset:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    write_curve(corner, band, voltages, frequencies)
    code, gain = trim_code(voltages, frequencies, corner.vdd, trim_constant())
    print(f"trim_code = {code}")
    print(f"gain_counts = {gain:.2f}")

    t_stop = t_stop or loop_stop()
    started = child_cpu_s()
    folder, log = run_deck(corner, "loop", "loop.sp", loop_params(corner, band, vpreset, t_stop, code, kvco),
                           t_stop=t_stop, outputs=["loop.dat"])
    release = measure.figure(log, "release_s")
    if not ALIGN_STOP < release < ALIGN_STOP + 1 / F_REF + 1e-12:
        raise BenchError(f"the deck released the PFD at {release:g} s, outside the period after {ALIGN_STOP:g} s")
    print(f"loop_cpu_s_per_ns = {(child_cpu_s() - started) / (t_stop * 1e9):.3f}")
    print(f"loop_stop_ns = {t_stop * 1e9:.3f}")
    print(f"release_ns = {release * 1e9:.3f}")
    if timing_only:
        return

    data = measure.read_wrdata(folder / "loop.dat")
    figures, times, errors = loop_figures(corner, data, release, t_stop)
    write_errors(corner, times, errors)
    print_figures(figures)

    # model
    pump = blockdecks.pump_currents(corner, [code])[code]
    filter_parts = model_fit.filter_values(corner.cells, corner.header)
    reset = reset_pulse(data, 0.5 * corner.vdd, t_stop - LOCK_WINDOW)
    print_figures({
        "pump_up_ua": pump[0] * 1e6, "pump_dn_ua": pump[1] * 1e6, "reset_pulse_ps": reset * 1e12,
        "filter_r_kohm": filter_parts[0] / 1e3, "filter_c1_pf": filter_parts[1] * 1e12,
        "filter_c2_pf": filter_parts[2] * 1e12,
    })
    icp = 0.5 * (pump[0] + pump[1])
    node = node_capacitance(data, 0.5 * corner.vdd, icp, times[0], float(errors[0]), reset)
    offset = start_offset(data, 0.5 * corner.vdd, release)
    print_figures({"vctrl_node_pf": node * 1e12, "start_offset_mhz": offset / 1e6})
    print_figures(model_figures(kvco, pump, filter_parts, reset, times, errors, node, offset))
    print("The model figures compare the loop model, fitted from this bench's ring, pump and filter values, "
          "with the transistor schematic's phase-step response.")
    print(f"bench_cpu_min = {child_cpu_s() / 60:.2f}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def write_curve(corner, band, voltages, frequencies):
    lines = ["vctrl_v freq_ghz"] + [f"{v:.4f} {f:.5f}" for v, f in zip(voltages, frequencies)]
    (corner.work / f"tuning_band{band}.txt").write_text("\n".join(lines) + "\n")


def write_errors(corner, times, errors):
    lines = ["time_ns error_ps"] + [f"{t * 1e9:.4f} {e * 1e12:.3f}" for t, e in zip(times, errors)]
    (corner.work / "phase_error.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def run_blocks(corner):
    voltages, table = ring.ring_table(corner)
    print_figures(measure.band_figures(ring.band_rows(voltages, table)))
    bands, ratios = ring.unwanted_ratios(corner)
    print_figures({f"unwanted_ratio_band{band}": ratio for band, ratio in zip(bands, ratios)})

    # model parameters from the block decks
    pump = blockdecks.pump(corner)
    pfd = blockdecks.pfd(corner)
    divider = blockdecks.divider(corner)
    buffer = blockdecks.d2s(corner)
    ends = {"0p20v": 0, "0p45v": 2}
    print_figures({f"icp_up_c{code}_ua": pump["icp_up_a"][code] * 1e6 for code in blockdecks.CODES})
    print_figures({f"icp_dn_c{code}_ua": pump["icp_dn_a"][code] * 1e6 for code in blockdecks.CODES})
    print_figures({f"pump_mismatch_{name}_pct": 100 * blockdecks.worst(row[index] for row in pump["mismatch_by_code"].values())
                   for name, index in ends.items()})
    print_figures({
        "pump_mismatch_pct": 100 * pump["pump_mismatch"],
        "pump_compliance_low_v": pump["compliance_v"][0],
        "pump_compliance_high_v": pump["compliance_v"][1],
        "pfd_reset_ps": pfd["pfd_reset_s"] * 1e12,
        "divider_max_ghz": divider["divider_max_hz"] / 1e9,
        "divider_capped": divider["divider_capped"],
        "d2s_delay_ps": buffer["d2s_delay_s"] * 1e12,
    })
    mismatch.print_blocks(corner)

    # model
    params = model_fit.parameters(corner.name, corner.vdd, corner.header, corner.cells, (voltages, table), (bands, ratios),
                                  pump, pfd, divider)
    model_fit.write_parameters(params, corner.work / "model_params.json")
    rows, lines, starts = model_fit.model_rows(params, corner.work / "model")
    for line in lines:
        print(line)
    print_figures(rows)
    print("bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg and relock_us come from the model: "
          "the real logic around real-number blocks fitted from this bench's runs at the corner.")
    noise_budget.report(corner, params, starts[noise_budget.RATIO])
    print(f"bench_cpu_min = {child_cpu_s() / 60:.2f}")


def run_elaborate(corner):
    """A 0.2 ns run of the whole top, so that every block parses and joins."""
    t_stop = 0.2e-9
    run_deck(corner, "elaborate", "loop.sp", loop_params(corner, 16, 0.3, t_stop),
             t_stop=t_stop, outputs=["loop.dat"])
    print("elaborated = 1")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["blocks", "loop", "timing", "elaborate"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--stand-in", help="blocks replaced by behavioural stand-ins (bring-up only)")
    parser.add_argument("--stop-ns", type=float)
    parser.add_argument("--max-step", help="loop deck's largest time step, for step-size studies")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args)
        if args.mode == "blocks":
            run_blocks(corner)
        elif args.mode == "elaborate":
            run_elaborate(corner)
        elif args.mode == "timing":
            run_loop(corner, (args.stop_ns or TIMING_STOP * 1e9) * 1e-9, timing_only=True)
        else:
            run_loop(corner, args.stop_ns * 1e-9 if args.stop_ns else None)
    except (BenchError, measure.MeasureError, ModelError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
