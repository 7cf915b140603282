# SG13_dev PCells from standalone klayout.db
import shutil
import sys
import tempfile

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
    # Give the library a temporary folder of this process: it writes its preprocessed modules to fixed names
    # there, and two builds at once (the fault lanes of signoff) read each other's half-written files
    shared_tempdir = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="osstank-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise RuntimeError(f"cannot load the {LIBRARY_NAME} PCells from {tech.pcell_paths()}: {error}")
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared_tempdir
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


def check_finger(tech, kind, w_name, w, l_name, l):
    # Refuse a finger that the kit's PCell cannot draw, naming the parameter and the rule
    min_w, max_w = tech.device_um(f"{kind}_minW"), tech.device_um(f"{kind}_maxW")
    min_l, max_l = tech.device_um(f"{kind}_minL"), tech.device_um(f"{kind}_maxL")
    contact_w = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    if w < min_w - 1e-9:
        raise ValueError(f"{w_name} = {w} is below the PDK minimum of {min_w} um ({kind}_minW)")
    if w < contact_w - 1e-9:
        raise ValueError(
            f"{w_name} = {w} is below {contact_w:.2f} um, the narrowest diffusion that holds a source or "
            f"drain contact (Cnt_a + 2 Cnt_c)")
    if w > max_w + 1e-9:
        raise ValueError(f"{w_name} = {w} is above the PCell maximum of {max_w} um ({kind}_maxW)")
    if l < min_l - 1e-9:
        raise ValueError(f"{l_name} = {l} is below the PDK minimum of {min_l} um ({kind}_minL, Gat_a)")
    if l > max_l + 1e-9:
        raise ValueError(f"{l_name} = {l} is above the PCell maximum of {max_l} um ({kind}_maxL)")

    # Keep sizes on a 10 nm step, which the PCell needs to place its contacts
    for name, value in ((w_name, w), (l_name, l)):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise ValueError(f"{name} = {value} is not a multiple of 0.01 um (PCell contact placement)")


def row_unit(canvas, kind, w, l, fingers):
    # Measure a unit's diffusion columns and gates from the PCell itself
    unit = nmos(canvas, w, l, fingers) if kind == "nmos" else pmos(canvas, w, l, fingers)
    columns = shapes_um(canvas, unit, "Metal1")
    gates = shapes_um(canvas, unit, "GatPoly")
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{kind} PCell gave {len(columns)} columns and {len(gates)} gates for ng={fingers}")
    column_x = columns[0].center[0]
    pitch = round(columns[1].center[0] - column_x, 6)
    gate_offset = [round(gate.x1 - column_x, 6) for gate in gates]
    return unit, column_x, pitch, gate_offset, gates[0].width
