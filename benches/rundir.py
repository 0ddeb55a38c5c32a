#!/usr/bin/env python3
# ============================================================================
# rundir.py  Run folder for one corner outside signoff
# ============================================================================
# The header follows what signoff hands a command bench, so a deck that runs
# in such a folder runs unchanged under `signoff sim` too.

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
TOP = ["vco", "pll"]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SystemExit("rundir: PDK_ROOT does not hold asap7")
    return root


def header_text(corner, overrides=None):
    params = dict(corner["params"])
    params.update(overrides or {})
    lines = [
        f"* {corner['name']}",
        f".include {pdk_root()}/asap7/models/ngspice/{MODELS[corner['process']]}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    return (
        "set num_threads=1\n"
        "set ngbehavior=hs\n"
        f"osdi {OSDI.replace('$PDK_ROOT', pdk_root())}\n"
    )


def cells_text(names):
    parts = []
    for name in names:
        path = ROOT / "spice" / f"{name}.sp"
        if not path.is_file():
            raise SystemExit(f"rundir: no cell file {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def top_text(exclude=()):
    """The levels above the leaf cells, which signoff does not supply."""
    parts = [(ROOT / "spice" / f"{name}.sp").read_text() for name in TOP if name not in exclude]
    return "\n".join(parts)


def make(out, corner_name, names, overrides=None):
    table = corners()
    if corner_name not in table:
        raise SystemExit(f"rundir: no corner {corner_name}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(header_text(table[corner_name], overrides))
    (out / "cells.spice").write_text(cells_text(names))
    (out / "top.spice").write_text(top_text(exclude=names))
    (out / ".spiceinit").write_text(spiceinit_text())
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--at", default="", help="name=value,... over the corner's params")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    overrides = {}
    for item in filter(None, args.at.split(",")):
        name, value = item.split("=")
        overrides[name.strip()] = value.strip()
    make(args.out, args.corner, args.cells, overrides)


if __name__ == "__main__":
    sys.exit(main())
