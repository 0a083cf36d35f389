# ----------------------------------------------------------------------
# leaves/pcell.py  Draw one SG13_dev PCell into one GDS file
# ----------------------------------------------------------------------
# Runs inside `klayout -zz -r` with KLAYOUT_PATH at the kit's klayout
# folder. Variables come from -rd: device, cell, out and the parameters.

import sys

import pya

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "SalBlock":  (28, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "Vmim":      (129, 0),
}

REQUIRED = {
    "nmos": ["Activ", "GatPoly", "Cont", "Metal1"],
    "pmos": ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"],
    "cmim": ["MIM", "Metal5", "TopMetal1", "Vmim"],
    "rppd": ["GatPoly", "Cont", "Metal1", "pSD", "SalBlock"],
}

KEYS = {"nmos": ["w", "l", "ng"], "pmos": ["w", "l", "ng"], "cmim": ["w", "l"], "rppd": ["w", "l", "b"]}


def fail(message):
    print("LEAF ERROR: " + message)
    sys.exit(1)


def run():
    names = globals()
    for key in ("device", "cell", "out"):
        if key not in names:
            fail("missing -rd " + key)
    device_name = names["device"]
    if device_name not in KEYS:
        fail("unknown device " + device_name)
    params = {}
    for key in KEYS[device_name]:
        if key not in names:
            fail("missing -rd " + key)
        params[key] = names[key]
    if device_name == "rppd":
        params["ps"] = "0.18u"

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        fail("the SG13_dev library is not loaded; is KLAYOUT_PATH the kit's klayout folder?")
    if library.layout().pcell_declaration(device_name) is None:
        fail("SG13_dev has no PCell " + device_name)

    top = layout.create_cell(names["cell"])
    variant = layout.create_cell(device_name, "SG13_dev", params)
    if variant is None:
        fail("the PCell " + device_name + " returned no cell")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)

    # PCell exceptions end up as text in the layout
    present = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text() and "error" in shape.text.string.lower():
                fail("PCell reported: " + shape.text.string)
            if not shape.is_text():
                present.add((info.layer, info.datatype))
    missing = [name for name in REQUIRED[device_name] if LAYERS[name] not in present]
    if missing:
        fail("the drawn " + device_name + " lacks " + ", ".join(missing))

    for other in [c for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(other.cell_index())
    # no time in the header, so a rebuilt leaf is equal byte for byte
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(names["out"], options)
    print("LEAF OK " + names["cell"])


run()
