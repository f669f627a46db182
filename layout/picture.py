import sys

import klayout.db as db
import klayout.lay as lay

LYP = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def picture(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1, 1)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


# Makes doc/layout_residue_amp.png and doc/layout_cmfb.png through make pictures.
if __name__ == "__main__":
    picture(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))
