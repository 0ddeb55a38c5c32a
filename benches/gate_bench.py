#!/usr/bin/env python3
# ============================================================================
# gate_bench.py  Clock gate output pulses across the enable phase
# ============================================================================

import argparse
import copy
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import mismatch  # noqa: E402
from bench_common import WORKERS, BenchError, Corner, children_cpu, render, split_subcircuits  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CELL           = "clock_gate"
FLOP           = "clock_gate_flop"
DECK           = "gate_sweep.sp"
DATA           = "gate.dat"
ENABLE         = "enable.spice"
FCLK_GHZ       = 4.0
PERIOD         = 1e-9 / FCLK_GHZ
PHASES         = 20
POINTS         = 2 * PHASES
PHASE_STEP     = PERIOD / POINTS
PERIOD_STEPS   = POINTS
LEAD_PERIODS   = 6
SEEDS          = (1, 2, 3, 4, 5)
NOMINAL        = 0

# Against 0.5 ps, a 2 ps step moved min_pulse_ps by at most 0.04 ps over the
# corners and a 3 ps step by 0.15 ps at ff (doc/notes/clock_gate-bench.md).
T_STEP         = "2p"

# gate_en taken just after a flop samples reaches out up to 3.4 periods
# later at ss, and out stops up to 2.85 periods after gate_en falls. The
# logic's own edge adds up to 0.43 period at ss with the wire loads doubled.
# Each window must then still hold a whole high and low pulse, and end with
# a period in which out has settled, so it is one period longer than these.
HOLD_STEPS     = 5 * PERIOD_STEPS + 1
HOLD           = HOLD_STEPS * PHASE_STEP

# Ramp of the gate_en source, centred on each toggle
EN_EDGE        = 20e-12

# gate_en must follow its source edge within one clock period. Its own
# delay only shifts every phase alike, and the toggles lie HOLD apart, so a
# crossing can still belong to one toggle alone. At ss with the wire loads
# doubled the minimum logic inverter takes 107 ps.
EN_DELAY_MAX   = PERIOD

# The first run takes every COARSE-th phase of each direction. Responses
# that differ by more than SAME_EDGE come from different clock edges, and
# the phases between them are run next (doc/notes/gate-bench-phase-search.md).
COARSE         = 4
SAME_EDGE      = 1e-12

# Pulses within TIE of the shortest cannot be told apart at a 2 ps step, so
# the lowest seed and earliest phase among them are named.
TIE            = 0.05e-12

# Points rerun alone for the comparison with the coarse run, and the
# largest difference allowed there.
COMPARE_AT     = (0, 9, 16, 25, 32, 33)
COMPARE_BOUND  = 0.1e-12


# ----------------------------------------------------------------------------
# Sweep points
# ----------------------------------------------------------------------------
# Point p toggles gate_en p phase steps after the start of a clock source
# rising edge, rising at even and falling at odd points.
def phase_of(point):
    return point * PHASE_STEP


def rises_at(point):
    return point % 2 == 0


def coarse_points():
    return [point for point in range(POINTS) if (point // 2) % COARSE == 0]


def schedule(points):
    """(time, phase, rising) of each point in run order, and the run's end.

    Each toggle lands at its own phase, the first after LEAD_PERIODS and
    each later one at least HOLD after the one before. The run ends HOLD
    after the last toggle. Times are counted in phase steps, so every
    toggle sits exactly on its phase."""
    if not points:
        raise BenchError("no sweep points")
    toggles, at = [], None
    for index, point in enumerate(points):
        if not 0 <= point < POINTS:
            raise BenchError(f"sweep point {point} lies outside 0 to {POINTS - 1}")
        if index and rises_at(point) == rises_at(points[index - 1]):
            raise BenchError("rising and falling points do not alternate")
        if at is None:
            at = LEAD_PERIODS * PERIOD_STEPS + point
        else:
            at += HOLD_STEPS + (point - at - HOLD_STEPS) % PERIOD_STEPS
        toggles.append((at * PHASE_STEP, phase_of(point), rises_at(point)))
    return toggles, (at + HOLD_STEPS) * PHASE_STEP


def enable_source(toggles):
    """PWL source of the inverse of gate_en through the planned toggles."""
    level = int(toggles[0][2])
    points = [("0", level)]
    for time, _, rising in toggles:
        points.append((f"{(time - EN_EDGE / 2) * 1e12:.4f}p", level))
        level = 1 - int(rising)
        points.append((f"{(time + EN_EDGE / 2) * 1e12:.4f}p", level))
    lines = ["Ven    ensrc  0      PWL("] + [f"+ {time:>14} {{{level}*vdd}}" for time, level in points] + ["+ )"]
    return "\n".join(lines) + "\n"


def refined_points(offsets):
    """Points to run after the coarse ones, from {point: response offset}.

    Away from the first flop's sampling instant, neighbouring coarse points
    of one direction are answered on the same clock edge, so their offsets
    agree. Where two neighbours differ by more than SAME_EDGE, every point
    of that direction between them is returned, wrapping round the period."""
    found = []
    for rising in (True, False):
        ran = sorted(point for point in offsets if rises_at(point) == rising)
        if len(ran) < 2:
            raise BenchError(f"{len(ran)} coarse points in one direction, at least 2 are needed")
        for index, point in enumerate(ran):
            following, gap = ran[(index + 1) % len(ran)], 0.0
            if following <= point:
                following, gap = following + POINTS, PERIOD
            if abs(offsets[following % POINTS] + gap - offsets[point]) > SAME_EDGE:
                found += [(point + step) % POINTS for step in range(2, following - point, 2)]
    return sorted(set(found))


def run_order(points, taken):
    """points in an order that alternates direction from a rising one.

    The shorter direction is filled up with points of its own that are in
    neither points nor taken, nearest to the others first. Of the rotations
    of either direction, the one with the shortest run is kept."""
    if not points:
        raise BenchError("no points to order")
    rising = sorted(point for point in points if rises_at(point))
    falling = sorted(point for point in points if not rises_at(point))
    fill_rising = len(rising) < len(falling)
    short, long = (rising, falling) if fill_rising else (falling, rising)
    spare = [point for point in range(POINTS)
             if rises_at(point) == fill_rising and point not in points and point not in taken]

    def distance(point):
        return min(min(abs(point - other), POINTS - abs(point - other)) for other in long)

    spare.sort(key=lambda point: (distance(point), point))
    if len(long) - len(short) > len(spare):
        raise BenchError("too few sweep points left to pair the refined ones")
    short += spare[:len(long) - len(short)]
    short.sort()

    best = None
    for first in range(len(rising)):
        for second in range(len(falling)):
            order = [point for pair in zip(rising[first:] + rising[:first], falling[second:] + falling[:second])
                     for point in pair]
            end = schedule(order)[1]
            if best is None or end < best[0]:
                best = (end, order)
    return best[1]


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------
def crossing_times(t, v, level):
    """(times, rising) of every crossing of level, in order."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    times = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("crossings do not alternate")
    return times, rising


def toggle_minima(t, v, level, toggles, t_stop, period=PERIOD):
    """Shortest pulse that starts in each toggle's window, in seconds.

    A pulse runs from one crossing of level to the next, and a window from
    its toggle to the next toggle or to t_stop. After a rising toggle out
    must be low, start to switch and still switch in the window's last
    period. After a falling toggle out must end low and quiet for the
    window's last period."""
    if not toggles:
        raise MeasureError("no toggles")
    starts = [time for time, _ in toggles]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])) or not starts[-1] < t_stop:
        raise MeasureError("toggle times are not increasing inside the run")
    measure.check_end({"time": t}, t_stop)
    edges, _ = crossing_times(t, v, level)
    widths = np.diff(edges)
    ends = starts[1:] + [t_stop]

    minima = []
    for index, ((start, rising), end) in enumerate(zip(toggles, ends)):
        inside = edges[(edges >= start) & (edges < end)]
        if rising:
            if np.interp(start, t, v) > level:
                raise MeasureError(f"toggle {index}: out high before gate_en rose")
            if inside.size < 2 or inside[-1] < end - period:
                raise MeasureError(f"toggle {index}: out does not switch after gate_en rose")
        elif inside.size == 0 or inside[-1] > end - period or np.interp(end, t, v) > level:
            raise MeasureError(f"toggle {index}: out does not stop after gate_en fell")
        own = widths[(edges[:-1] >= start) & (edges[:-1] < end)]
        if own.size == 0:
            raise MeasureError(f"toggle {index}: no whole pulse in its window")
        minima.append(float(own.min()))
    return minima


def toggle_responses(t, v, level, toggles, t_stop):
    """Time of out's first crossing in each rising toggle's window and of its
    last crossing in each falling toggle's window."""
    edges, _ = crossing_times(t, v, level)
    starts = [time for time, _ in toggles]
    responses = []
    for index, ((start, rising), end) in enumerate(zip(toggles, starts[1:] + [t_stop])):
        inside = edges[(edges >= start) & (edges < end)]
        if inside.size == 0:
            raise MeasureError(f"toggle {index}: out does not cross in its window")
        responses.append(float(inside[0] if rising else inside[-1]))
    return responses


def check_enable(t, en, level, toggles, period=PERIOD):
    """Raise unless en follows the plan from a period before the first toggle on.

    Each toggle needs one crossing of level in its direction within
    EN_DELAY_MAX of its time, and there must be no other crossing."""
    t_from = toggles[0][0] - period
    if (np.interp(t_from, t, en) > level) == toggles[0][1]:
        raise MeasureError("gate_en starts at the level of its first toggle")
    rises = measure.crossings(t, en, level, "rise")
    falls = measure.crossings(t, en, level, "fall")
    rises, falls = rises[rises >= t_from], falls[falls >= t_from]
    if rises.size + falls.size != len(toggles):
        raise MeasureError(f"gate_en crossed {rises.size + falls.size} times, the plan holds {len(toggles)} toggles")
    for index, (time, rising) in enumerate(toggles):
        found = rises if rising else falls
        if not np.any((found >= time) & (found <= time + EN_DELAY_MAX)):
            raise MeasureError(f"toggle {index}: gate_en did not follow its source at {time:g} s")


def worst_of(minima, tie=TIE):
    """(seed, index, value) of the shortest pulse over {seed: [minimum per point]}.

    value is the shortest pulse of all. Of the pulses within tie of it, the
    lowest seed and then the earliest index is named."""
    if not minima:
        raise MeasureError("no seeds to pick from")
    entries = []
    for seed, values in minima.items():
        if not values:
            raise MeasureError(f"seed {seed} has no toggles")
        for index, value in enumerate(values):
            if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"seed {seed}, toggle {index} gave {value!r}")
            entries.append((value, seed, index))
    value = min(entries)[0]
    seed, index = min((seed, index) for found, seed, index in entries if found <= value + tie)
    return seed, index, value


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
def split_flops(cells_text):
    """cells_text with a copy of the flop for each of its instances in the gate.

    Offsets are drawn per subcircuit and device name, so two instances of
    one flop would share theirs. Each copy is named after its instance."""
    blocks = split_subcircuits(cells_text)
    if CELL not in blocks or FLOP not in blocks:
        raise BenchError(f"the netlist lacks {CELL} or {FLOP}")
    gate = blocks[CELL]
    copies = []

    def rename(match):
        instance = match.group(1).lower()
        name = f"{FLOP}_{instance}"
        copies.append(name)
        return f"{match.group(1)}{match.group(2)}{name}"

    pattern = re.compile(rf"^(x\w+)(\s.*\s){FLOP}(?=\s*$)", re.I | re.M)
    new_gate = pattern.sub(rename, gate)
    if not copies:
        raise BenchError(f"{CELL} holds no instance of {FLOP}")
    if len(set(copies)) != len(copies):
        raise BenchError(f"{CELL} names an instance of {FLOP} twice")

    flop = blocks[FLOP]
    header = re.compile(rf"^(\.subckt\s+){FLOP}\b", re.I | re.M)
    footer = re.compile(rf"^(\.ends\s+){FLOP}\b", re.I | re.M)
    extra = [footer.sub(rf"\g<1>{name}", header.sub(rf"\g<1>{name}", flop)) for name in copies]
    return cells_text.replace(gate, new_gate) + "\n" + "\n".join(extra), copies


def seeded_cells(cells_text, seed, sigma):
    """The cells with the seed's threshold offsets on every device of the gate."""
    if seed == NOMINAL:
        return cells_text
    text, copies = split_flops(cells_text)
    return mismatch.apply(text, seed, [CELL] + copies, sigma)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def label(seed):
    return "nominal" if seed == NOMINAL else f"s{seed}"


def file_results(path, level, toggles, t_stop):
    """(shortest pulse, response) per toggle, in seconds, from a wrdata file of out and en."""
    data = measure.read_wrdata(path)
    check_enable(data["time"], data["v(en)"], level, toggles)
    minima = toggle_minima(data["time"], data["v(out)"], level, toggles, t_stop)
    return minima, toggle_responses(data["time"], data["v(out)"], level, toggles, t_stop)


def file_minima(path, level, toggles, t_stop):
    """Shortest pulse per toggle, in seconds, from a wrdata file of out and en."""
    return file_results(path, level, toggles, t_stop)[0]


def run_points(corner, name, cells, points, step):
    """{point: (shortest pulse, response offset)} of one run, in seconds.

    The offset is the response of toggle_responses taken from the start of
    the clock period in which the toggle lands."""
    toggles, t_stop = schedule(points)
    die = copy.copy(corner)
    die.cells = cells
    folder = die.folder(name)
    (folder / DECK).write_text(render(DECK, {"fclk_ghz": FCLK_GHZ, "t_stop": t_stop, "t_step": step}))
    (folder / ENABLE).write_text(enable_source(toggles))
    measure.run_ngspice(DECK, folder, outputs=[DATA])
    minima, responses = file_results(folder / DATA, corner.vdd / 2, [(time, rising) for time, _, rising in toggles],
                                     t_stop)
    return {point: (minimum, response - time + phase)
            for point, (time, phase, _), minimum, response in zip(points, toggles, minima, responses)}


def circuit_sweep(corner, name, cells, step):
    """{point: shortest pulse} of one circuit, from the coarse run and the refined one."""
    coarse = run_points(corner, name, cells, coarse_points(), step)
    fine = refined_points({point: offset for point, (_, offset) in coarse.items()})
    found = run_points(corner, f"{name}_fine", cells, run_order(fine, coarse), step)
    found.update(coarse)
    return {point: minimum for point, (minimum, _) in sorted(found.items())}


def sweep(corner, seeds=SEEDS, step=T_STEP):
    """{seed: {point: shortest pulse}} over the nominal circuit and the seeds."""
    sigma = mismatch.sigma_vt_fin(corner.header)
    names = (NOMINAL,) + tuple(seeds)
    texts = {seed: seeded_cells(corner.cells, seed, sigma) for seed in names}

    def run(seed):
        return circuit_sweep(corner, f"gate_{label(seed)}", texts[seed], step)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(names, pool.map(run, names)))


def write_table(path, minima):
    lines = ["point phase_ps en " + " ".join(label(seed) for seed in minima)]
    for point in range(POINTS):
        values = " ".join(f"{minima[seed][point] * 1e12:.2f}" if point in minima[seed] else "-" for seed in minima)
        lines.append(f"{point} {phase_of(point) * 1e12:.2f} {'rise' if rises_at(point) else 'fall'} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def report(corner, step, seeds=SEEDS):
    started = children_cpu()
    sigma = mismatch.sigma_vt_fin(corner.header)
    devices = len(mismatch.offsets(seeded_cells(corner.cells, seeds[0], sigma))) if seeds else 0
    minima = sweep(corner, seeds, step)
    seed, index, value = worst_of({item: list(values.values()) for item, values in minima.items()})
    point = list(minima[seed])[index]
    write_table(corner.work / "gate_phases.txt", minima)

    print(f"min_pulse_ps = {value * 1e12:.3f}")
    print(f"min_pulse_seed = {seed}")
    print(f"min_pulse_phase_ps = {phase_of(point) * 1e12:.2f}")
    print(f"min_pulse_en_rising = {int(rises_at(point))}")
    for item, values in minima.items():
        print(f"min_pulse_{label(item)}_ps = {min(values.values()) * 1e12:.3f}")
    print(f"gate_toggles = {sum(len(values) for values in minima.values())}")
    print(f"gate_offset_devices = {devices}")
    print(f"gate_en toggled at {FCLK_GHZ:g} GHz on a grid of {POINTS} phases, rising at even and falling at odd "
          f"steps of {PHASE_STEP * 1e12:g} ps after the start of a clock source rising edge, at least "
          f"{HOLD * 1e12:g} ps apart, with a {step} step.")
    counts = ", ".join(f"{label(item)} {len(values)}" for item, values in minima.items())
    print(f"Each circuit ran every {COARSE}th phase of each direction first and then every phase between two whose "
          f"out responded on different clock edges, {counts} toggles in all.")
    print(f"Seed 0 is the nominal circuit. Seeds {', '.join(map(str, seeds))} put delvtrand on every device of "
          f"{CELL} at sigma_vt_fin {sigma * 1e3:g} mV over the root of its fins.")
    print(f"bench_cpu_min = {(children_cpu() - started) / 60:.2f}")


def compare(corner, step, at=COMPARE_AT):
    """Each listed point of the nominal coarse run against a run of that point alone."""
    combined = run_points(corner, "gate_nominal", corner.cells, coarse_points(), step)

    def run(point):
        return run_points(corner, f"gate_alone_{point}", corner.cells, [point], step)[point][0]

    with ThreadPoolExecutor(WORKERS) as pool:
        alone = list(pool.map(run, at))
    for point, value in zip(at, alone):
        label = "rise" if rises_at(point) else "fall"
        print(f"alone_t{point}_{label}_ps = {value * 1e12:.3f}")
        print(f"combined_t{point}_{label}_ps = {combined[point][0] * 1e12:.3f}")
        print(f"phase_t{point}_ps = {phase_of(point) * 1e12:.2f}")
    difference = max(abs(value - combined[point][0]) for point, value in zip(at, alone))
    print(f"alone_combined_max_diff_ps = {difference * 1e12:.3f}")
    if difference > COMPARE_BOUND:
        raise BenchError(f"a toggle alone and in the combined run differ by {difference * 1e12:.3f} ps")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", nargs="?", default="sweep", choices=["sweep", "compare"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--step", default=T_STEP, help="largest time step, for step-size studies")
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)), help="mismatch seeds beside the nominal circuit")
    args = parser.parse_args(argv)
    args.stand_in, args.max_step = "", None
    args.dir = args.dir or f"build/gate/{args.corner}"
    try:
        corner = Corner(args, cells=[CELL], tops=())
        seeds = tuple(int(seed) for seed in args.seeds.split(",") if seed)
        if NOMINAL in seeds:
            raise BenchError(f"seed {NOMINAL} names the nominal circuit")
        if args.mode == "sweep":
            report(corner, args.step, seeds)
        else:
            compare(corner, args.step)
    except (BenchError, MeasureError) as error:
        print(f"gate bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
