import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = "/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png):
    import os
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + LAYERS)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()

    # sense amplifier, precharge and the two nearest cells
    view.zoom_box(db.DBox(box.left - 0.3, box.bottom - 0.3, box.right + 0.3, 6.4))
    height = 1400
    width = int(height * (box.width() + 0.6) / (6.7 - box.bottom))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
