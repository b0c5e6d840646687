"""PNG of a built layout for the datasheet, drawn with the kit's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HIDDEN = ("areaid", "boundary", "prBoundary", "res", "cut")


def render(gds, out, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-show-ruler", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    # marker layers would hide the drawing under hatching
    for layer in view.each_layer():
        if any(word in layer.name for word in HIDDEN):
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--width", type=int, default=500)
    parser.add_argument("--height", type=int, default=1100)
    options = parser.parse_args(argv)
    if not Path(options.gds).is_file():
        print(f"error: {options.gds} is not built (make layout)", file=sys.stderr)
        return 1
    render(options.gds, options.out, options.width, options.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
