"""Picture of the drawn skimming core for the README.

    $PYTHON_EXE layout/plot.py [GDSDIR] [PNG]   (default build/layout doc/layout.png)

Reads GDSDIR/skim_sink.gds and GDSDIR/mirror_array.gds (written by
layout/draw.py), places the sink to the left of the array, and renders them
with KLayout's LayoutView in the kit's layer colours (only the layers that
show the structure: diffusion, tap, poly, li, met1-met4 and capm).
"""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
    top = db.Layout()
    top.dbu = 0.001
    core = top.create_cell("skim_core")
    x = 0.0
    for name in ("skim_sink", "mirror_array"):
        ly = db.Layout()
        ly.read(os.path.join(src, name + ".gds"))
        c = ly.top_cell()
        b = c.dbbox()
        new = top.create_cell(name)
        new.copy_tree(c)
        # align the tops of the two cells
        core.insert(db.DCellInstArray(new.cell_index(), db.DTrans(db.DVector(x - b.left, -b.top))))
        x += b.width() + 10.0
    for li in list(top.layer_indexes()):
        info = top.get_info(li)
        if (info.layer, info.datatype) not in SHOWN:
            top.clear_layer(li)
    with tempfile.TemporaryDirectory() as tmp:
        gds = os.path.join(tmp, "skim_core.gds")
        top.write(gds)
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(gds, False)
        lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
        if os.path.exists(lyp):
            view.load_layer_props(lyp)
        view.max_hier()
        view.zoom_fit()
        os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
        view.save_image(png, 700, 1300)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
