"""A small PNG of a layout, rendered from its GDS by the klayout module with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path


def render(gds, png, width, height):
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"{gds}: no GDS")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not colours.is_file():
        raise SystemExit(f"{colours}: the kit's layer colours are missing")
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not Path(png).is_file() or Path(png).stat().st_size == 0:
        raise SystemExit(f"{png}: klayout wrote no picture")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
