# huscal_array plot

import os
import sys
from pathlib import Path

import klayout.lay as lay


def plot(gds, png, width=800, height=620):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)

    # Kit colours where the PDK is at hand
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if colours.exists():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "build/gds/huscal_array.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/huscal_array.png")
