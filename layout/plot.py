"""Picture of the seven drawn cells for the README (doc/layout.png; generated, committed).

    $PYTHON_EXE layout/plot.py [GDSDIR] [PNG]   (default build/layout doc/layout.png)
"""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LEFT = ("skim_sink", "integrator", "di_input", "strongarm", "reset_ref", "bias")
GAP = 10.0
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}


def place(top, parent, src, name, x, y, right=False):
    """Copy GDSDIR/name.gds into top and place its top-left corner at (x, y)
    (its top-right corner with right=True); returns its box."""
    ly = db.Layout()
    ly.read(os.path.join(src, name + ".gds"))
    c = ly.top_cell()
    b = c.dbbox()
    new = top.create_cell(name)
    new.copy_tree(c)
    dx = (x - b.right) if right else (x - b.left)
    parent.insert(db.DCellInstArray(new.cell_index(), db.DTrans(db.DVector(dx, y - b.top))))
    return b


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
    top = db.Layout()
    top.dbu = 0.001
    column = top.create_cell("column")
    # the array on the right, the other six stacked on its left, tops aligned
    y = 0.0
    for name in LEFT:
        b = place(top, column, src, name, -GAP, y, right=True)
        y -= b.height() + GAP
    place(top, column, src, "mirror_array", 0.0, 0.0)
    for li in list(top.layer_indexes()):
        info = top.get_info(li)
        if (info.layer, info.datatype) not in SHOWN:
            top.clear_layer(li)
    with tempfile.TemporaryDirectory() as tmp:
        gds = os.path.join(tmp, "column.gds")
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
        bb = column.dbbox()
        h = 1300
        view.save_image(png, max(200, int(h * bb.width() / bb.height())), h)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
