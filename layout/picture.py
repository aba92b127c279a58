# ==========================================================================
# picture.py    PNG of a drawn block for the documents
# ==========================================================================
# Runs under the Python that has the klayout module ($PYTHON_EXE).
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds_path, png_path, width=800, height=900):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, width, height)
    layout = db.Layout()
    layout.read(gds_path)
    box = layout.top_cell().dbbox()
    print(f"picture: wrote {png_path}, {layout.top_cell().name} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:5]))
