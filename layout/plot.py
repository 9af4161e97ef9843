"""Writes doc/CELL.png, a picture of each cell named (default: all) as drawn in build/layout/CELL.gds."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = {"rampnet": (900, 900), "cmp": (1000, 500)}   # pixels


def picture(name):
    gds = Path(f"build/layout/{name}.gds")
    if not gds.exists():
        raise SystemExit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    target = Path(f"doc/{name}.png")
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), *SIZE[name])


def main():
    for name in sys.argv[1:] or SIZE:
        picture(name)


if __name__ == "__main__":
    main()
