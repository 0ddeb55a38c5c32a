#!/usr/bin/env python3
# ============================================================================
# mismatch.py  Fixed-seed threshold mismatch of the pump and PFD
# ============================================================================

import argparse
import copy
import hashlib
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blockdecks  # noqa: E402
import measure  # noqa: E402
from bench_common import WORKERS, BenchError, Corner, children_cpu, run_deck  # noqa: E402
from measure import MeasureError  # noqa: E402
from netrules import spice_number  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
SEEDS          = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10)
CELLS          = ("cp", "pfd")
PFD_STEP       = blockdecks.STEP
POINT_VOLTS    = dict(zip(blockdecks.POINTS, (blockdecks.WINDOW_LOW, blockdecks.WINDOW_MID, blockdecks.WINDOW_HIGH)))
DEVICE_MODEL   = re.compile(r"^[np]mos_(lvt|slvt|rvt|sram)$", re.I)
OTHER_ELEMENTS = "rcx"

# Codes 4 to 7 only, at a sixth of the cost of 4 to 31. A sweep of 4 to 31
# over these seeds put the worst of all seeds there at tt, ss and ff.
PUMP_FIRST     = 4
PUMP_LAST      = 7


class MismatchError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------
def sigma_vt_fin(header):
    """sigma_vt_fin of a corner header, the last .param line that sets it."""
    values = re.findall(r"^\.param\s+sigma_vt_fin\s*=\s*(\S+)", header, flags=re.M | re.I)
    if not values:
        raise MismatchError("the corner header sets no sigma_vt_fin")
    value = spice_number(values[-1])
    if value is None or not value > 0:
        raise MismatchError(f"sigma_vt_fin {values[-1]!r} is not a positive number")
    return value


def device_key(subcircuit, device):
    """A 64-bit word from the subcircuit and device names, case folded.

    signoff prefixes N only to a device name that lacks it, and every device
    of spice/ already starts with N, so the cells from signoff and from
    rundir.py give each device the same key."""
    text = f"{subcircuit.lower()}/{device.lower()}".encode()
    return int.from_bytes(hashlib.sha256(text).digest()[:8], "big")


def offset(seed, subcircuit, device, nfin, sigma):
    """Threshold offset of one device, N(0, sigma/sqrt(nfin)).

    The draw is keyed on the seed, the subcircuit and the device name alone,
    so a device keeps its offset whatever else the netlist holds."""
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed {seed!r} is not a non-negative integer")
    rng = np.random.default_rng([int(seed), device_key(subcircuit, device)])
    return sigma / math.sqrt(nfin) * rng.standard_normal()


def _code(line):
    """The line without its inline comment."""
    cut = min([index for index in (line.find("$"), line.find(";")) if index >= 0], default=len(line))
    return line[:cut], line[cut:]


def parse_device(lines, subcircuit):
    """(name, nfin) of one device, given as its line and continuation lines."""
    parts = []
    for index, line in enumerate(lines):
        code = _code(line)[0]
        parts.append(code.lstrip()[1:] if index else code)
    text = re.sub(r"\s*=\s*", "=", " ".join(parts))
    words = text.split()
    nodes = [word for word in words if "=" not in word]
    if len(nodes) != 6 or not DEVICE_MODEL.match(nodes[5]):
        raise MismatchError(f"{subcircuit}: cannot read device line {lines[0].strip()!r}")
    name = nodes[0]
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            if key.lower() in values:
                raise MismatchError(f"{subcircuit}: {name} sets {key} twice")
            values[key.lower()] = value
    if "delvtrand" in values:
        raise MismatchError(f"{subcircuit}: {name} already carries delvtrand")
    if "nfin" not in values:
        raise MismatchError(f"{subcircuit}: {name} has no nfin")
    nfin = spice_number(values["nfin"])
    if nfin is None or nfin < 1 or nfin != int(nfin):
        raise MismatchError(f"{subcircuit}: {name} has nfin={values['nfin']}, not a whole number of fins")
    return name, int(nfin)


def _with_offset(line, value):
    code, comment = _code(line)
    bare = code.rstrip()
    return f"{bare} delvtrand={value:.6g}{code[len(bare):] or ' '}{comment}".rstrip()


def apply(cells_text, seed, cells, sigma_vt_fin):
    """cells_text with delvtrand on every device inside the named subcircuits."""
    wanted = {name.lower() for name in cells}
    if not wanted:
        raise MismatchError("no subcircuits named for mismatch")
    if not sigma_vt_fin > 0:
        raise MismatchError(f"sigma_vt_fin {sigma_vt_fin!r} is not positive")
    lines = cells_text.split("\n")
    result = []
    devices = {}
    subcircuit = None
    index = 0
    while index < len(lines):
        line = lines[index]
        words = line.split()
        head = words[0].lower() if words else ""

        # subcircuit bounds
        if head == ".subckt":
            if subcircuit is not None or len(words) < 2:
                raise MismatchError(f"cannot read {line.strip()!r} inside {subcircuit}")
            subcircuit = words[1].lower()
            if subcircuit in wanted:
                if subcircuit in devices:
                    raise MismatchError(f"{subcircuit} is defined twice")
                devices[subcircuit] = 0
        elif head.startswith(".ends"):
            subcircuit = None

        # devices of a named subcircuit
        elif subcircuit in wanted and head and head[0] not in "*+.":
            if head[0] != "n" and head[0] not in OTHER_ELEMENTS:
                raise MismatchError(f"{subcircuit}: {words[0]} is no device that can take an offset")
            if head[0] == "n":
                end = index + 1
                while end < len(lines) and lines[end].lstrip().startswith("+"):
                    end += 1
                group = lines[index:end]
                name, nfin = parse_device(group, subcircuit)
                group[-1] = _with_offset(group[-1], offset(seed, subcircuit, name, nfin, sigma_vt_fin))
                result.extend(group)
                devices[subcircuit] += 1
                index = end
                continue
        result.append(line)
        index += 1

    missing = sorted(wanted - set(devices))
    if missing:
        raise MismatchError(f"the netlist defines no subcircuit {', '.join(missing)}")
    empty = sorted(name for name, count in devices.items() if count == 0)
    if empty:
        raise MismatchError(f"subcircuit {', '.join(empty)} holds no device to offset")
    return "\n".join(result)


def offsets(cells_text):
    """{(subcircuit, device): delvtrand} of every device that carries one."""
    logical = []
    for line in cells_text.split("\n"):
        code = _code(line)[0]
        if code.lstrip().startswith("+") and logical:
            logical[-1] += " " + code.lstrip()[1:]
        else:
            logical.append(code)
    found = {}
    subcircuit = None
    for line in logical:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subcircuit = words[1].lower()
        elif words[0].lower().startswith(".ends"):
            subcircuit = None
        for word in words:
            if word.lower().startswith("delvtrand="):
                found[(subcircuit, words[0].lower())] = float(word.split("=", 1)[1])
    return found


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------
def pump_seed(text, first=PUMP_FIRST, last=PUMP_LAST):
    """(mismatch, code, point) of largest magnitude in a pump log."""
    codes = range(first, last + 1)
    table = blockdecks.pump_figures(text, codes=codes, codes_in_use=codes, with_compliance=False)["mismatch_by_code"]
    entries = [(value, code, point) for code, row in table.items() for point, value in zip(blockdecks.POINTS, row)]
    return max(entries, key=lambda entry: abs(entry[0]))


def pump_at(text, code, point):
    """(up, dn, mismatch) of one code at one window point in a pump log."""
    first = code - code % 2
    blockdecks.pump_figures(text, codes=[first, first + 1], codes_in_use=[code], with_compliance=False)
    figures = measure.parse_figures(text)
    up = blockdecks.number(figures, f"iup_{point}_c{code}")
    down = blockdecks.number(figures, f"idn_{point}_c{code}")
    return up, down, blockdecks.mismatch(up, down)


def pfd_seed(text):
    """UP pulse width less DN pulse width in a PFD log, in seconds."""
    figures = blockdecks.pfd_figures(text)
    return figures["up_width_s"] - figures["dn_width_s"]


def worst_of_seeds(values):
    """(seed, value) of largest magnitude. Equal magnitudes go to the lower seed."""
    if not values:
        raise MeasureError("no seeds to pick from")
    for seed, value in values.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise MeasureError(f"seed {seed} gave {value!r}")
    return max(sorted(values.items()), key=lambda item: (abs(item[1]), -item[0]))


def nearest_point(vctrl):
    """The pump deck's window point nearest vctrl."""
    if not blockdecks.WINDOW_LOW - 0.1 <= vctrl <= blockdecks.WINDOW_HIGH + 0.1:
        raise MismatchError(f"vctrl {vctrl:g} V lies far outside the pump deck's window")
    return min(POINT_VOLTS, key=lambda point: abs(POINT_VOLTS[point] - vctrl))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def seeded(corner, seed, work=None):
    """A copy of corner whose cp and pfd carry the seed's offsets."""
    other = copy.copy(corner)
    other.cells = apply(corner.cells, seed, CELLS, sigma_vt_fin(corner.header))
    if work is not None:
        other.work = Path(work)
        other.work.mkdir(parents=True, exist_ok=True)
    return other


def each_seed(function, seeds=SEEDS):
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(seeds, pool.map(function, seeds)))


def blocks_figures(corner, seeds=SEEDS):
    """Worst pump mismatch and PFD skew over the seeds, as (figures, lines)."""
    started = children_cpu()
    params = {"code_first": PUMP_FIRST, "code_last": PUMP_LAST, "compliance": 0}

    def run(seed):
        die = seeded(corner, seed)
        pump_log = blockdecks.run_pump(die, f"mismatch_pump_s{seed}", params, run_deck)
        _, pfd_log = run_deck(die, f"mismatch_pfd_s{seed}", "pfd.sp", {"t_step": PFD_STEP})
        return pump_seed(pump_log), pfd_seed(pfd_log)

    results = each_seed(run, seeds)
    pump_seed_number, pump_worst = worst_of_seeds({seed: result[0][0] for seed, result in results.items()})
    pfd_seed_number, pfd_worst = worst_of_seeds({seed: result[1] for seed, result in results.items()})
    _, code, point = results[pump_seed_number][0]
    cpu = children_cpu() - started

    figures = {
        "pump_mismatch_seeds_pct": 100 * pump_worst,
        "pump_mismatch_seed": pump_seed_number,
        "pfd_skew_seeds_ps": pfd_worst * 1e12,
    }
    lines = [
        f"Mismatch seeds {', '.join(map(str, seeds))} at sigma_vt_fin {sigma_vt_fin(corner.header) * 1e3:g} mV "
        f"on every device of cp and pfd.",
        f"pump_mismatch_seeds_pct is the worst over codes {PUMP_FIRST} to {PUMP_LAST} at 0.20, 0.325 and 0.45 V, "
        f"at seed {pump_seed_number}, code {code}, {POINT_VOLTS[point]:g} V.",
        f"pfd_skew_seeds_ps is the UP less the DN pulse width with both inputs in phase, worst at seed {pfd_seed_number}.",
        f"The mismatch runs took {cpu:.1f} s of CPU.",
    ]
    return figures, lines


def print_blocks(corner):
    figures, lines = blocks_figures(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for line in lines:
        print(line)


def worst_seed(corner, trim_code, work, vctrl=blockdecks.WINDOW_MID, seeds=SEEDS):
    """(seed, figures) of the worst pump mismatch at trim_code and the
    pump deck's window point nearest vctrl, over the seeds."""
    if not 0 <= trim_code <= 31:
        raise MismatchError(f"trim code {trim_code} outside 0 to 31")
    point = nearest_point(vctrl)
    first = trim_code - trim_code % 2
    params = {"code_first": first, "code_last": first + 1, "compliance": 0}

    def run(seed):
        log = blockdecks.run_pump(seeded(corner, seed, work), f"mismatch_trim_s{seed}", params, run_deck)
        return pump_at(log, trim_code, point)

    results = each_seed(run, seeds)
    seed, value = worst_of_seeds({seed: result[2] for seed, result in results.items()})
    return seed, {
        "pump_mismatch": value,
        "pump_up_a": results[seed][0],
        "pump_dn_a": results[seed][1],
        "vctrl_v": POINT_VOLTS[point],
        "mismatch_by_seed": {item: result[2] for item, result in results.items()},
    }


def loop_cells(cells_text, seed, sigma):
    """The loop deck's cells with the seed's offsets on cp and pfd."""
    return apply(cells_text, seed, CELLS, sigma)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["blocks", "trim"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--code", type=int, default=16)
    args = parser.parse_args(argv)
    args.mode, args.stand_in, args.max_step = "mismatch", "", None
    try:
        corner = Corner(args)
        if args.what == "blocks":
            print_blocks(corner)
        else:
            seed, figures = worst_seed(corner, args.code, corner.work)
            print(f"trim_seed = {seed}")
            for item, value in figures["mismatch_by_seed"].items():
                print(f"trim_mismatch_s{item}_pct = {100 * value:.4f}")
    except (BenchError, MeasureError) as error:
        print(f"mismatch failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
