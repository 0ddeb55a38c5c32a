#!/usr/bin/env python3
# ============================================================================
# pll_bench.py  Block and closed-loop benches of the PLL
# ============================================================================
"""Command bench for signoff, and the same runs outside it.

    python3 benches/pll_bench.py blocks|loop
    python3 benches/pll_bench.py loop --corner tt --dir build/loop/tt [--stand-in vco,...]

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. Figures are printed as `name = number`; any failed run ends the
bench with a non-zero exit.
"""

import argparse
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import netrules  # noqa: E402
import rundir  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
CELLS = ["bias", "vco_stage", "d2s", "prescaler", "counter", "pfd", "cp", "filter", "clock_gate"]
WORKERS = 2

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
F_REF = 250e6
F_TARGET = 4.0e9
RATIO = 16
PHASE_STEP = 100e-12
WINDOW_LOW, WINDOW_HIGH = 0.20, 0.45
LOCK_TOLERANCE = 20e-12
SPUR_WINDOW = 80e-9
ALIGN_STOP = 54e-9
LOOP_STOP = 300e-9
TIMING_STOP = 20e-9
TUNE_POINTS = 6
TUNE_STOP = 8e-9
MAX_STEP = "2p"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def split_subcircuits(text):
    """Subcircuit name -> its text, for every .subckt ... .ends in text."""
    blocks = {}
    pattern = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)
    for match in pattern.finditer(text):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def stand_in_text(names):
    """Behavioural subcircuits named in names, with the models they use."""
    text = (DECKS / "stand_ins.sp").read_text()
    blocks = split_subcircuits(text)
    models = "\n".join(line for line in text.splitlines() if line.lower().startswith(".model"))
    parts = [models]
    for name in names:
        if name not in blocks:
            raise BenchError(f"no stand-in for {name}")
        parts.append(blocks[name])
        if name == "vco":
            parts.append(blocks["vco_behav_stage"])
    return "\n".join(parts) + "\n"


def check_transistor_netlist(text, cells):
    """Raise unless text defines every cell and keeps the netlist rules.

    The rules of netrules.py (devices, R and C only, wire loads, scaled
    passives, no m=) are applied to the very netlist that is simulated."""
    defined = split_subcircuits(text)
    missing = [cell for cell in cells if cell not in defined]
    if missing:
        raise BenchError(f"netlist lacks the cells {missing}")
    found = netrules.breaches(text, "simulated netlist")
    if found:
        raise BenchError(found[0])


class Corner:
    """Header and cells of one corner, from signoff or from rundir.py."""

    def __init__(self, args):
        self.stand_ins = [name for name in (args.stand_in or "").split(",") if name]
        self.max_step = args.max_step or MAX_STEP
        if os.environ.get("SIGNOFF_DIR"):
            if self.stand_ins:
                raise BenchError("stand-ins are for bring-up outside signoff")
            self.work = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.name = os.environ.get("SIGNOFF_CORNER", "")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.work = Path(args.dir or f"build/{args.mode}/{args.corner}").resolve()
            table = rundir.corners()
            self.header = rundir.header_text(table[args.corner])
            self.cells = rundir.cells_text(CELLS)
            self.name = args.corner
            self.vdd = float(table[args.corner]["vdd"])
        self.work.mkdir(parents=True, exist_ok=True)
        self.top = rundir.top_text()
        check_transistor_netlist(self.cells + "\n" + self.top, CELLS + ["vco", "pll"])
        if self.stand_ins:
            blocks = split_subcircuits(self.cells)
            for name in self.stand_ins:
                if name in blocks:
                    self.cells = self.cells.replace(blocks[name], "")
            if "vco" in self.stand_ins:
                self.top = rundir.top_text(exclude=["vco"])
            self.cells += stand_in_text(self.stand_ins)

    def folder(self, name):
        """A clean run folder holding the corner's header, cells and top."""
        path = self.work / name
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
        (path / "header.spice").write_text(self.header)
        (path / "cells.spice").write_text(self.cells)
        (path / "top.spice").write_text(self.top)
        (path / ".spiceinit").write_text(rundir.spiceinit_text())
        return path


def render(deck, params):
    """The deck with each `$ set by the bench` parameter set to params."""
    text = (DECKS / deck).read_text()
    seen = set()

    def replace(match):
        name = match.group(1)
        if name not in params:
            raise BenchError(f"{deck}: no value given for {name}")
        seen.add(name)
        return f".param {name}={params[name]}"

    text = re.sub(r"^\.param\s+(\w+)\s*=\s*\S+(?=\s*\$ set by the bench)", replace, text, flags=re.M)
    missing = set(params) - seen
    if missing:
        raise BenchError(f"{deck}: no bench parameter {sorted(missing)}")
    return text


def run_deck(corner, name, deck, params, t_stop=None, outputs=()):
    """Runs deck in its own folder and returns (folder, log text)."""
    folder = corner.folder(name)
    (folder / deck).write_text(render(deck, params))
    log = measure.run_ngspice(deck, folder, t_stop=t_stop, outputs=outputs)
    return folder, log


def bits(code, width):
    return [(code >> index) & 1 for index in reversed(range(width))]


def band_params(code):
    return dict(zip(["b4", "b3", "b2", "b1", "b0"], bits(code, 5)))


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------
def ring_frequency(corner, band, vtune):
    params = band_params(band) | {"vtune": f"{vtune:.4f}"}
    _, log = run_deck(corner, f"tune_b{band}_v{vtune:.3f}", "vco_tune.sp", params)
    if measure.figure(log, "tend_s") < TUNE_STOP * (1 - 1e-6):
        raise BenchError(f"ring run at band {band}, {vtune} V stopped early")
    return measure.figure(log, "freq_ghz")


def sweep(corner, points):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda point: ring_frequency(corner, *point), points))


def search_band(corner):
    """Band for the target, as the sequencer picks it: walk up at the middle
    force level until the count passes the target, keep the nearer band."""
    middle = 0.5 * corner.vdd
    target = F_TARGET / 1e9
    frequencies = []
    for first in range(0, 32, WORKERS):
        frequencies += sweep(corner, [(band, middle) for band in range(first, min(first + WORKERS, 32))])
        for band, frequency in enumerate(frequencies):
            if frequency >= target:
                if band > 0 and abs(frequencies[band - 1] - target) < abs(frequency - target):
                    return band - 1
                return band
    raise BenchError("no band reaches the target at the middle force level")


def tuning_curve(corner, band):
    step = (WINDOW_HIGH - WINDOW_LOW) / (TUNE_POINTS - 1)
    voltages = [WINDOW_LOW + index * step for index in range(TUNE_POINTS)]
    frequencies = sweep(corner, [(band, voltage) for voltage in voltages])
    return voltages, frequencies


def voltage_for(voltages, frequencies, target_ghz):
    """Control voltage for the target by linear interpolation of the curve."""
    for index in range(len(voltages) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if min(low, high) <= target_ghz <= max(low, high) and high != low:
            share = (target_ghz - low) / (high - low)
            return voltages[index] + share * (voltages[index + 1] - voltages[index])
    raise BenchError(f"{target_ghz} GHz lies outside the band's curve {frequencies}")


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
    band = search_band(corner)
    voltages, frequencies = tuning_curve(corner, band)
    vpreset = voltage_for(voltages, frequencies, F_TARGET / 1e9)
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
    points = [(band, voltage) for band in range(32) for voltage in (WINDOW_LOW, WINDOW_HIGH)]
    frequencies = sweep(corner, points)
    table = [(band, frequencies[2 * band], frequencies[2 * band + 1]) for band in range(32)]
    lines = ["band f_at_0.20V_ghz f_at_0.45V_ghz"] + [f"{b} {low:.4f} {high:.4f}" for b, low, high in table]
    (corner.work / "bands.txt").write_text("\n".join(lines) + "\n")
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
