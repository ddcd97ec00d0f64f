#!/usr/bin/env python3
"""Draws the built layout of the filter as a small PNG with the kit's layer colours.

Needs KLayout's Python module ($PYTHON_EXE has it): $PYTHON_EXE tools/layout_plot.py
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "hosbiq.gds")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "layout.png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"layout_plot: no {arguments.gds}; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.output), arguments.width, height)
    print(f"wrote {arguments.output} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
