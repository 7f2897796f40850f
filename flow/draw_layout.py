#!/usr/bin/env python3
"""Draws the routed control logic from the flow's GDS into a PNG (run with $PYTHON_EXE, which has klayout)."""

import argparse
import datetime
import hashlib
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
FLOW_INPUTS = [ROOT / "flow" / name for name in ("run.sh", "config.mk", "snalp_ctrl.sdc")]
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "snalp_ctrl" / "base" / "6_final.gds"
# Only the routing above the cells is drawn, each layer in a strong colour of its own. Fill and decap
# cells cover the rows, and at this size the cells' layers and M1 would turn the core into one square.
COLOURS = {"M2": 0x3a78ff, "M3": 0xff4a4a, "M4": 0x3ccf4e, "M5": 0xffc400, "M6": 0xc850d8, "M7": 0x34d8e0}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "logic_layout.png")
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("draw_layout: FLOW_HOME is not set", file=sys.stderr)
        return 1
    properties = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (args.gds, properties):
        if not path.exists():
            print(f"draw_layout: {path} is missing", file=sys.stderr)
            return 1

    # The caption names the run by a hash of what the flow reads, so a GDS older than any of it is refused.
    sources = sorted(path for path in (ROOT / "rtl").rglob("*") if path.is_file()) + FLOW_INPUTS
    built = args.gds.stat().st_mtime
    if any(path.stat().st_mtime > built for path in sources):
        print(f"draw_layout: {args.gds} is older than rtl/ or the flow's setup; run the flow again", file=sys.stderr)
        return 1
    digest = hashlib.sha256()
    for path in sources:
        digest.update(path.relative_to(ROOT).as_posix().encode() + b"\0" + path.read_bytes())
    state = digest.hexdigest()
    when = datetime.datetime.fromtimestamp(built, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    caption = [f"snalp_ctrl by flow/run.sh (stock asap7 flow), inputs {state[:12]}", f"GDS of {when}"]

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "1.0")
    view.set_config("text-font", "0")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # caption below the die, on a layer of its own
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    label = layout.layer(255, 0)
    for row, line in enumerate(caption):
        top.shapes(label).insert(db.DText(line, db.DTrans(box.left, box.bottom - 2.0 - 1.6 * row)))
    view.add_missing_layers()
    for layer in view.each_layer():
        # names read like "19 / 0 M1 drawing"
        words = layer.name.split()
        shown = len(words) == 5 and words[4] == "drawing" and words[3] in COLOURS
        layer.visible = shown or layer.source_layer == 255
        if shown:
            layer.fill_color = layer.frame_color = COLOURS[words[3]]
            layer.dither_pattern = 0
        elif layer.source_layer == 255:
            layer.frame_color = layer.text_color = 0xffffff
    view.zoom_fit()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.out), args.size, args.size, 0, 0, 0, db.DBox(), False)
    print(f"{args.out}: {args.out.stat().st_size} bytes from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
