# ---------------------------------------------------------------------------
# render.py    PNG of the drawn core for the documents
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

LAYOUT = "build/gds/core.gds"
IMAGE = "doc/core_layout.png"
WIDTH = 1000
HEIGHT = 800


def main():
    if not os.path.exists(LAYOUT):
        sys.exit(f"{LAYOUT} is missing: run make layout first")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(LAYOUT, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(IMAGE, WIDTH, HEIGHT)
    print(f"wrote {IMAGE} ({os.path.getsize(IMAGE)} bytes)")


if __name__ == "__main__":
    main()
