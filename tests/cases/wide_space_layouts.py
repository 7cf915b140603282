# Metal line layouts for the wide-line space check, drawn in nm on a 1 nm database unit

import json

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "Activ": (1, 0)}

# The deck's values of the four rules, as its rule file spells them
RULES = {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
         "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}


def write(path, boxes, name="lines", extra_top=False):
    # boxes: (layer, x1, y1, x2, y2) in nm
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))
    if extra_top:
        layout.create_cell(name + "_loose").shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


def side_by_side(layer, width1, width2, space, run, offset=0):
    # Two vertical lines, the second beside the first and shifted up by offset, so that they run side by side
    # for run - offset
    return [(layer, 0, 0, width1, run), (layer, width1 + space, offset, width1 + space + width2, run + offset)]


def write_rules(path, drop=None, change=None):
    values = dict(RULES)
    if drop:
        values.pop(drop)
    values.update(change or {})
    path.write_text(json.dumps({"drc_rules": values}))
    return path


def notch(layer, width, space, run, bar):
    # One U-shaped polygon: two arms of the width, space apart, joined by a bar across their feet
    return [(layer, 0, 0, width, run), (layer, width + space, 0, 2 * width + space, run),
            (layer, 0, 0, 2 * width + space, bar)]
