"""Picture of a drawn block's GDS, drawn by KLayout with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(block="srx_core", width=480):
    gds, png = Path(f"build/layout/{block}.gds"), Path(f"doc/{block}_layout.png")
    width = int(width)
    if not Path(gds).is_file():
        print(f"plot_layout: no layout at {gds}; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    print(f"{png}: {width} x {height} pixels of {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
