#!/usr/bin/env python3
# ============================================================================
# pll_bench.py  Block and closed-loop benches of the PLL
# ============================================================================

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import ring  # noqa: E402
from bench_common import BenchError, Corner, band_params, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
F_REF = 250e6
F_TARGET = ring.F_TARGET
RATIO = 16
PHASE_STEP = 100e-12
LOCK_TOLERANCE = 20e-12
SPUR_WINDOW = 80e-9
ALIGN_STOP = 54e-9
LOOP_STOP = 300e-9
TIMING_STOP = 20e-9


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
def loop_params(corner, band, vpreset, tref, trelease, tstop):
    return band_params(band) | {
        "l3": 1, "l2": 0, "l1": 0, "l0": 0,
        "vpreset": f"{vpreset:.5f}",
        "tref": f"{tref * 1e12:.2f}p",
        "trelease": f"{trelease * 1e12:.2f}p",
        "tstop": f"{tstop * 1e9:.3f}n",
        "tmax": corner.max_step,
    }


def edges(data, name, level):
    return measure.crossings(data["time"], data[name], level, "rise")


def align(corner, band, vpreset):
    """Reference timing for a pure phase step.

    A run with the PFD held gives the divider's edges and the reference
    driver's delay, which the loop run repeats exactly up to the release.
    The release comes after the pump's bias and the charge that the ring's
    start couples into the filter have settled, because a pump released
    earlier first pulls the ring away from the preset frequency."""
    trial = 1.0e-9
    folder, _ = run_deck(corner, "align", "loop.sp", loop_params(corner, band, vpreset, trial, ALIGN_STOP, ALIGN_STOP),
                         t_stop=ALIGN_STOP, outputs=["loop.dat"])
    data = measure.read_wrdata(folder / "loop.dat")
    level = 0.5 * corner.vdd
    divider = edges(data, "v(div)", level)
    reference = edges(data, "v(ref)", level)
    if len(divider) < 3 or len(reference) < 1:
        raise BenchError("alignment run gave too few edges")
    period = divider[-1] - divider[-2]
    driver_delay = reference[0] - trial
    release = divider[-1] + 0.25 * period
    next_divider = divider[-1] + period
    first_reference = next_divider - PHASE_STEP
    return first_reference - driver_delay, release


def loop_figures(corner, data, release, t_stop):
    level = 0.5 * corner.vdd
    reference = edges(data, "v(ref)", level)
    divider = edges(data, "v(div)", level)
    reference = reference[reference > release]
    divider = divider[divider > release - 0.5 / F_REF]
    times, errors = measure.phase_errors(reference, divider)
    figures = {"step_ps": errors[0] * 1e12, "lock_error_ps": measure.lock_error_ps(errors, last=20)}
    settle = measure.settle_time(times, errors, LOCK_TOLERANCE)
    figures["settle_ns"] = (settle - release) * 1e9
    window_start = t_stop - SPUR_WINDOW
    if settle <= window_start:
        out_edges = edges(data, "v(clk_out)", level)
        figures["spur_dbc"] = measure.spur_dbc(out_edges, F_REF, window_start, t_stop)
        if not corner.stand_ins:
            figures["power_mw"] = measure.mean_power_mw(data["time"], data["i(vdd)"], corner.vdd, window_start, t_stop)
    return figures, times, errors


def run_loop(corner, t_stop, timing_only=False):
    band = ring.search_band(corner)
    voltages, frequencies = ring.tuning_curve(corner, band)
    vpreset = ring.voltage_for(voltages, frequencies, F_TARGET / 1e9)
    kvco = (frequencies[-1] - frequencies[0]) / (voltages[-1] - voltages[0])
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vpreset:.4f}")
    print(f"kvco_ghz_per_v = {kvco:.4f}")
    write_curve(corner, band, voltages, frequencies)

    tref, release = align(corner, band, vpreset)
    started = time.monotonic()
    folder, log = run_deck(corner, "loop", "loop.sp", loop_params(corner, band, vpreset, tref, release, t_stop),
                           t_stop=t_stop, outputs=["loop.dat"])
    seconds = time.monotonic() - started
    print(f"loop_cpu_s_per_ns = {seconds / (t_stop * 1e9):.3f}")
    if timing_only:
        return
    data = measure.read_wrdata(folder / "loop.dat")
    figures, times, errors = loop_figures(corner, data, release, t_stop)
    write_errors(corner, times, errors)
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
    table = ring.band_table(corner)
    for name, value in measure.band_figures(table).items():
        print(f"{name} = {value:.4f}")


def run_elaborate(corner):
    """A 0.2 ns run of the whole top, so that every block parses and joins."""
    t_stop = 0.2e-9
    run_deck(corner, "elaborate", "loop.sp", loop_params(corner, 16, 0.3, 1e-9, 1e-9, t_stop),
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
            run_loop(corner, (args.stop_ns or LOOP_STOP * 1e9) * 1e-9)
    except (BenchError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
