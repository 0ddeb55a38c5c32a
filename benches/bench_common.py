# ============================================================================
# bench_common.py  Run folders, deck rendering and netlist checks
# ============================================================================

import os
import re
import resource
import shutil
import threading
from pathlib import Path

import measure
import netrules
import rundir

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
BIAS_DECK = "bias_op.sp"
CELLS = ["bias", "vco_stage", "d2s", "prescaler", "counter", "pfd", "cp", "filter", "clock_gate"]

# Parallel ngspice runs of one bench. BENCH_WORKERS=1 lets several corners
# run side by side on a shared machine, and leaves the CPU time unchanged.
WORKERS = int(os.environ.get("BENCH_WORKERS", "2"))
if WORKERS < 1:
    raise SystemExit(f"BENCH_WORKERS must be 1 or more, is {WORKERS}")

# A 5 ps step moved lock_error and spur_dbc at tt (doc/notes/loop-time-step.md).
MAX_STEP = "2p"


class BenchError(Exception):
    pass


def children_cpu():
    """User and system CPU seconds of every finished child process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
    """Header and cells of one corner, from signoff or from rundir.py.

    cells are the leaf cells that the bench's decks take, and tops the
    levels above them that rundir.py adds."""

    def __init__(self, args, cells=CELLS, tops=rundir.TOP):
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
            self.cells = rundir.cells_text(cells)
            self.name = args.corner
            self.vdd = float(table[args.corner]["vdd"])
        self.work.mkdir(parents=True, exist_ok=True)
        self.has_bias = "bias" in cells
        self.vbn_start = None
        self._bias_lock = threading.Lock()
        self.top = rundir.top_text(exclude=[name for name in rundir.TOP if name not in tops])
        check_transistor_netlist(self.cells + "\n" + self.top, list(cells) + list(tops))
        if self.stand_ins:
            blocks = split_subcircuits(self.cells)
            for name in self.stand_ins:
                if name in blocks:
                    self.cells = self.cells.replace(blocks[name], "")
            if "vco" in self.stand_ins:
                self.top = rundir.top_text(exclude=["vco"])
            self.cells += stand_in_text(self.stand_ins)

    def folder(self, name):
        """A clean run folder holding the corner's header, cells, top and,
        where the bench takes the bias cell, the bias's settled vbn. A bench
        without the bias (the clock gate's) gets no bias.spice, so a deck of
        it that includes one stops on the missing file."""
        path = self._bare_folder(name)
        if self.has_bias:
            (path / "bias.spice").write_text(self.bias_spice())
        return path

    def bias_spice(self):
        # Parallel runs of one bench share the corner, so the first to ask
        # runs the operating point and the others wait for it.
        with self._bias_lock:
            if self.vbn_start is None:
                self.vbn_start = self._settled_vbn()
        return f".param vbn_start={self.vbn_start:.6f}\n"

    def _bare_folder(self, name):
        path = self.work / name
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
        (path / "header.spice").write_text(self.header)
        (path / "cells.spice").write_text(self.cells)
        (path / "top.spice").write_text(self.top)
        (path / ".spiceinit").write_text(rundir.spiceinit_text())
        return path

    def _settled_vbn(self):
        """vbn of the enabled bias from an operating point.

        Decks that start from zero would otherwise wait out the vbn filter's
        microseconds, so they set vbn to this value at the start."""
        folder = self._bare_folder("bias_op")
        (folder / BIAS_DECK).write_text((DECKS / BIAS_DECK).read_text())
        try:
            figures = measure.parse_figures(measure.run_ngspice(BIAS_DECK, folder))
        except measure.MeasureError as error:
            raise BenchError(f"bias operating point: {error}") from None
        level = figures.get("vbn_op_v")
        if not isinstance(level, float) or not 0.0 < level < self.vdd:
            raise BenchError(f"bias operating point gives vbn = {level!r}")
        return level


def set_header(header, passives=None, temp=None, vdd=None):
    """header with rscale and cscale, the temperature or the supply replaced,
    each line found exactly once."""
    changes = []
    if passives is not None:
        changes += [(r"\.param\s+rscale\s*=\s*\S+", f".param rscale={passives}"),
                    (r"\.param\s+cscale\s*=\s*\S+", f".param cscale={passives}")]
    if temp is not None:
        changes.append((r"\.temp\s+\S+", f".temp {temp}"))
    if vdd is not None:
        changes.append((r"\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}"))
    for pattern, line in changes:
        header, count = re.subn(rf"^{pattern}[ \t]*$", line, header, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"header holds {count} lines that match {pattern}")
    return header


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
