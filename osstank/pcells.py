# SG13_dev PCells from standalone klayout.db
import sys

import klayout.db as db

LIBRARY_NAME = "SG13_dev"


def library(tech):
    # Load IHP's PyCell library once; it registers itself as SG13_dev
    found = db.Library.library_by_name(LIBRARY_NAME)
    if found is not None:
        return found
    for path in tech.pcell_paths():
        if path not in sys.path:
            sys.path.append(path)
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise RuntimeError(f"cannot load the {LIBRARY_NAME} PCells from {tech.pcell_paths()}: {error}")
    found = db.Library.library_by_name(LIBRARY_NAME)
    if found is None:
        raise RuntimeError(f"sg13g2_pycell_lib loaded but registered no {LIBRARY_NAME} library")
    return found


def _length(value_um):
    return f"{round(value_um, 4):g}u"


def _variant(canvas, name, parameters):
    library(canvas.tech)
    cell = canvas.layout.create_cell(name, LIBRARY_NAME, parameters)
    if cell is None:
        raise RuntimeError(f"{LIBRARY_NAME} has no PCell {name}")
    return cell


def nmos(canvas, finger_w_um, l_um, fingers):
    return _variant(canvas, "nmos", {
        "w": _length(finger_w_um * fingers),
        "l": _length(l_um),
        "ng": str(int(fingers)),
    })


def pmos(canvas, finger_w_um, l_um, fingers):
    return _variant(canvas, "pmos", {
        "w": _length(finger_w_um * fingers),
        "l": _length(l_um),
        "ng": str(int(fingers)),
    })


def ptap1(canvas, w_um, l_um):
    return _variant(canvas, "ptap1", {"w": _length(w_um), "l": _length(l_um)})


def ntap1(canvas, w_um, l_um):
    return _variant(canvas, "ntap1", {"w": _length(w_um), "l": _length(l_um)})


def cmim(canvas, w_um, l_um):
    return _variant(canvas, "cmim", {"w": _length(w_um), "l": _length(l_um)})


def rppd(canvas, w_um, l_um, bends=0):
    # Unbent units only by default; the kit's LVS reads a bent body longer than drawn
    return _variant(canvas, "rppd", {"w": _length(w_um), "l": _length(l_um), "b": str(int(bends))})


def shapes_um(canvas, cell, name, purpose="drawing"):
    # List a PCell's rectangles on one layer, in um, left to right
    from .geometry import Box
    region = db.Region(cell.begin_shapes_rec(canvas.index(name, purpose)))
    boxes = [Box.from_db(polygon.bbox()) for polygon in region.merged().each()]
    return sorted(boxes, key=lambda box: (box.x1, box.y1))
