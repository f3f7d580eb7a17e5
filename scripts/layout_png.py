# ==============================================================================
# layout_png.py  pictures of the drawn leaf cells
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def picture(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pictures of drawn cells")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--width", type=int, default=480)
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    for gds in args.gds:
        if not gds.exists():
            print(f"layout_png.py: there is no {gds}", file=sys.stderr)
            return 1
        picture(gds, args.out / f"{gds.stem}_layout.png", args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
