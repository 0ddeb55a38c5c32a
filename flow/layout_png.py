#!/usr/bin/env python3
# ============================================================================
# layout_png.py  Picture of the routed logic from the flow's GDS
# ============================================================================
# Generates doc/plots/logic_layout.png. Needs the klayout module, which the
# interpreter in $PYTHON_EXE has.

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYERS = FLOW_HOME / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
GDS = Path("results") / "asap7" / "pll_ctrl" / "base" / "6_final.gds"
PIXELS = 640

# routing layers above the cells and their colours
METALS = {
    (20, 0): 0x3070ff,
    (30, 0): 0xff5030,
    (40, 0): 0x30d060,
    (50, 0): 0xffd030,
    (60, 0): 0xd040ff,
    (70, 0): 0x40e0e0,
}


def main():
    parser = argparse.ArgumentParser(description="Draws the routed logic into a PNG.")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "flow", help="build folder of the flow")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "logic_layout.png")
    args = parser.parse_args()

    gds = args.dir / GDS
    if not gds.is_file():
        raise SystemExit(f"layout_png: no layout at {gds}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        layer = (props.source_layer, props.source_datatype)
        props.visible = layer in METALS
        if props.visible:
            props.fill_color = props.frame_color = METALS[layer]
            props.dither_pattern = 0
        view.set_layer_properties(entry, props)
        entry.next()

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(args.out), PIXELS, PIXELS)
    print(f"wrote {args.out} ({args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
