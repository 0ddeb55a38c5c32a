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

import blockdecks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
from bench_common import WORKERS, BenchError, Corner, children_cpu, run_deck, split_subcircuits  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CELL           = "clock_gate"
FLOP           = "clock_gate_flop"
DECK           = "gate_sweep.sp"
DATA           = "gate.dat"
FCLK_GHZ       = 4.0
PERIOD         = 1e-9 / FCLK_GHZ
PHASES         = 20
PHASE_STEP     = PERIOD / (2 * PHASES)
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
HOLD           = 5 * PERIOD + PHASE_STEP

# gate_en must follow its source edge within one clock period. Its own
# delay only shifts every phase alike, and the toggles lie HOLD apart, so a
# crossing can still belong to one toggle alone. At ss with the wire loads
# doubled the minimum logic inverter takes 107 ps.
EN_DELAY_MAX   = PERIOD

# Toggles rerun alone for the comparison with the combined run, and the
# largest difference allowed there.
COMPARE_AT     = (0, 7, 14, 21, 28, 35)
COMPARE_BOUND  = 0.1e-12


# ----------------------------------------------------------------------------
# Toggle plan
# ----------------------------------------------------------------------------
def plan():
    """(time, phase, rising) of every toggle of the combined run.

    Rising and falling toggles alternate, and each lands one PHASE_STEP
    later in the clock period than the one before, so the rising ones take
    the even steps and the falling ones the odd steps."""
    t_first = LEAD_PERIODS * PERIOD
    return [(t_first + index * HOLD, index * PHASE_STEP, index % 2 == 0) for index in range(2 * PHASES)]


def deck_params(t_first, toggles, rising, step):
    return {"fclk_ghz": FCLK_GHZ, "t_first": t_first, "hold": HOLD, "en_first": int(rising),
            "t_stop": t_first + toggles * HOLD, "t_step": step}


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


def worst_of(minima):
    """(seed, toggle, value) of the shortest pulse over {seed: [minimum per toggle]}.

    Equal values go to the lower seed, then the earlier toggle."""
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
    value, seed, index = min(entries)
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


def file_minima(path, level, toggles, t_stop):
    """Shortest pulse per toggle, in seconds, from a wrdata file of out and en."""
    data = measure.read_wrdata(path)
    check_enable(data["time"], data["v(en)"], level, toggles)
    return toggle_minima(data["time"], data["v(out)"], level, toggles, t_stop)


def run_toggles(corner, name, cells, params, toggles):
    """Shortest pulse per toggle of one run, in seconds."""
    die = copy.copy(corner)
    die.cells = cells
    folder, _ = run_deck(die, name, DECK, params, t_stop=params["t_stop"], outputs=[DATA])
    return file_minima(folder / DATA, corner.vdd / 2, [(time, rising) for time, _, rising in toggles],
                       params["t_stop"])


def sweep(corner, seeds=SEEDS, step=T_STEP):
    """{seed: [shortest pulse per toggle]} over the nominal circuit and the seeds."""
    sigma = mismatch.sigma_vt_fin(corner.header)
    toggles = plan()
    params = deck_params(toggles[0][0], len(toggles), True, step)
    names = (NOMINAL,) + tuple(seeds)
    texts = {seed: seeded_cells(corner.cells, seed, sigma) for seed in names}

    def run(seed):
        return run_toggles(corner, f"gate_{label(seed)}", texts[seed], params, toggles)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(names, pool.map(run, names)))


def write_table(path, minima):
    lines = ["toggle phase_ps en " + " ".join(label(seed) for seed in minima)]
    for index, (_, phase, rising) in enumerate(plan()):
        values = " ".join(f"{minima[seed][index] * 1e12:.2f}" for seed in minima)
        lines.append(f"{index} {phase * 1e12:.2f} {'rise' if rising else 'fall'} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def report(corner, step, seeds=SEEDS):
    started = children_cpu()
    sigma = mismatch.sigma_vt_fin(corner.header)
    devices = len(mismatch.offsets(seeded_cells(corner.cells, seeds[0], sigma))) if seeds else 0
    minima = sweep(corner, seeds, step)
    seed, index, value = worst_of(minima)
    _, phase, rising = plan()[index]
    write_table(corner.work / "gate_phases.txt", minima)

    print(f"min_pulse_ps = {value * 1e12:.3f}")
    print(f"min_pulse_seed = {seed}")
    print(f"min_pulse_phase_ps = {phase * 1e12:.2f}")
    print(f"min_pulse_en_rising = {int(rising)}")
    for item, values in minima.items():
        print(f"min_pulse_{label(item)}_ps = {min(values) * 1e12:.3f}")
    print(f"gate_toggles = {len(plan())}")
    print(f"gate_offset_devices = {devices}")
    print(f"gate_en toggled {2 * PHASES} times per run at {FCLK_GHZ:g} GHz, rising at even and falling at odd "
          f"steps of {PHASE_STEP * 1e12:g} ps after the start of a clock source rising edge, "
          f"{HOLD * 1e12:g} ps apart, with a {step} step.")
    print(f"Seed 0 is the nominal circuit. Seeds {', '.join(map(str, seeds))} put delvtrand on every device of "
          f"{CELL} at sigma_vt_fin {sigma * 1e3:g} mV over the root of its fins.")
    print(f"bench_cpu_min = {(children_cpu() - started) / 60:.2f}")


def compare(corner, step, at=COMPARE_AT):
    """Each listed toggle of the nominal combined run against a run of that toggle alone."""
    combined = sweep(corner, seeds=(), step=step)[NOMINAL]
    toggles = plan()

    def run(index):
        _, phase, rising = toggles[index]
        params = deck_params(LEAD_PERIODS * PERIOD + phase, 1, rising, step)
        alone = [(params["t_first"], phase, rising)]
        return run_toggles(corner, f"gate_alone_{index}", corner.cells, params, alone)[0]

    with ThreadPoolExecutor(WORKERS) as pool:
        alone = list(pool.map(run, at))
    for index, value in zip(at, alone):
        _, phase, rising = toggles[index]
        label = "rise" if rising else "fall"
        print(f"alone_t{index}_{label}_ps = {value * 1e12:.3f}")
        print(f"combined_t{index}_{label}_ps = {combined[index] * 1e12:.3f}")
        print(f"phase_t{index}_ps = {phase * 1e12:.2f}")
    difference = max(abs(value - combined[index]) for index, value in zip(at, alone))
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
