import sys

import klayout.lay as lay

LYP = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def picture(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    picture(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))
