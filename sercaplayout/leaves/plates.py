# ----------------------------------------------------------------------
# leaves/plates.py  TopMetal1 plate of cmim PCells over sides
# ----------------------------------------------------------------------
# Runs inside `klayout -zz -r` with KLAYOUT_PATH at the kit's klayout
# folder. Variables come from -rd: first, last and step, square sides in
# database units.

import sys

import pya

TOPMETAL1 = (126, 0)
MIM       = (36, 0)


def fail(message):
    print("PLATES ERROR: " + message)
    sys.exit(1)


def run():
    names = globals()
    for key in ("first", "last", "step"):
        if key not in names or not names[key].isdigit():
            fail("missing or malformed -rd " + key)
    first, last, step = int(names["first"]), int(names["last"]), int(names["step"])
    if step < 1 or last < first:
        fail("empty range of sides")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        fail("the SG13_dev library is not loaded; is KLAYOUT_PATH the kit's klayout folder?")
    plate = layout.layer(*TOPMETAL1)
    mim = layout.layer(*MIM)
    print("PLATES DBU %g" % layout.dbu)

    for side in range(first, last + 1, step):
        size = "%gu" % (side * layout.dbu)
        cell = layout.create_cell("cmim", "SG13_dev", {"w": size, "l": size})
        if cell is None:
            fail("the PCell cmim returned no cell for side " + size)
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text() and "error" in shape.text.string.lower():
                    fail("PCell reported for side " + size + ": " + shape.text.string)
        top, body = cell.bbox_per_layer(plate), cell.bbox_per_layer(mim)
        if top.empty() or body.empty():
            fail("the cmim of side " + size + " lacks TopMetal1 or MIM")
        print("PLATE %d %d %d %d %d %d %d %d %d" % (side, top.left, top.bottom, top.right, top.top,
                                                     body.left, body.bottom, body.right, body.top))
        layout.delete_cell(cell.cell_index())
    print("PLATES OK")


run()
