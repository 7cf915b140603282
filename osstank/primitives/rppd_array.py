# Series array of rppd resistors
import re
from dataclasses import dataclass

import klayout.db as db

from .. import pcells
from ..built import finish
from ..geometry import Box, dbu
from ..netlist import header, um
from ..values import number, positive, whole
from ..tech import KitError
from . import guard_ring

PORTS = ("A", "B", "VSS")
MODEL_FILE = "libs.tech/ngspice/models/resistors_mod.lib"
CORNER_FILE = "libs.tech/ngspice/models/cornerRES.lib"
CORNER_LIBRARIES = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}

# Gap from the units' implant and blocking layers to the ring's opening
RING_CLEARANCE = 0.6


@dataclass(frozen=True)
class RppdArrayParams:
    target_kohm: float = 30.0
    w_um: float = 0.5
    units: int | None = 10
    # Give unit_l_um instead of units to choose the count from a wanted length; the length is then
    # trimmed so that the nominal lands on the target
    unit_l_um: float | None = None
    ring_w_um: float = 0.78


@dataclass(frozen=True)
class RppdModel:
    sheet_ohm: dict
    width_offset_um: float
    head_ohm_um: float
    head_length_um: float
    area_cap_f_um2: float
    perimeter_cap_f_um: float

    def head_ohm(self, w_um):
        return self.head_ohm_um / w_um

    def squares(self, l_um, w_um):
        return l_um / (w_um + self.width_offset_um)

    def unit_ohm(self, l_um, w_um, corner="tt"):
        return self.sheet_ohm[corner] * self.squares(l_um, w_um) + 2 * self.head_ohm(w_um)

    def unit_cap_f(self, l_um, w_um):
        # Count the body and one head length, as the schematic model does before extraction
        length = l_um + self.head_length_um
        return self.area_cap_f_um2 * length * w_um + 2 * self.perimeter_cap_f_um * (length + w_um)


@dataclass(frozen=True)
class Layout:
    units: int
    unit_l_um: float


def _kit_number(text, pattern, source):
    found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise KitError(f"{source}: no match for {pattern}")
    try:
        return float(found.group(1))
    except ValueError:
        raise KitError(f"{source}: '{found.group(1)}' is not a number") from None


def parse_model(model_text, corner_text, source="rppd model"):
    # Cut out the rppd subcircuit, which holds the res_rppd model
    block = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", model_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise KitError(f"{source}: no .subckt rppd")
    body = block.group(1)
    number = r"(\S+)"

    # Read the widths in m; the subcircuit widens w and the model widens it again by xw in um
    subckt_offset = _kit_number(body, rf"weff\s*=\s*w\s*\+\s*{number}", source) * 1e6
    model_offset = _kit_number(body, rf"^\+\s*xw\s*=\s*{number}", source)
    head_ohm_um = _kit_number(body, rf"rzspec\s*=\s*{number}", source) * 1e6
    head_length_um = _kit_number(body, rf"lhead\s*=\s*{number}", source) * 1e6
    area_cap = _kit_number(body, rf"cax\s*=\s*{number}", source)
    perimeter_cap = _kit_number(body, rf"cpx\s*=\s*{number}", source)

    # Take each corner's sheet resistance from its library section
    sheet = {}
    for corner, library in CORNER_LIBRARIES.items():
        section = re.search(rf"^\.lib\s+{library}\s*$(.*?)^\.endl\s+{library}\b", corner_text,
                            re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not section:
            raise KitError(f"{source}: no .LIB {library}")
        sheet[corner] = _kit_number(section.group(1), rf"\.param\s+rsh_rppd\s*=\s*{number}", f"{source} {library}")
    for corner, value in sheet.items():
        if not value > 0:
            raise KitError(f"{source}: rsh_rppd = {value} at {corner} is not positive")
    return RppdModel(sheet, subckt_offset + model_offset, head_ohm_um, head_length_um, area_cap, perimeter_cap)


def load_model(tech):
    paths = [tech.root / MODEL_FILE, tech.root / CORNER_FILE]
    for path in paths:
        if not path.is_file():
            raise KitError(f"{tech.name} file missing: {path}")
    return parse_model(paths[0].read_text(), paths[1].read_text(), str(paths[0].parent))


def _length(name, value, tech, minimum, maximum, rule_min, rule_max):
    value = number(name, value)
    if value < minimum - 1e-9:
        raise ValueError(f"{name} = {value} is below the kit minimum of {minimum} um ({rule_min})")
    if value > maximum + 1e-9:
        raise ValueError(f"{name} = {value} is above the kit maximum of {maximum} um ({rule_max})")
    if not tech.on_grid(value):
        raise ValueError(f"{name} = {value} is off the {tech.grid_um} um grid")
    return value


def check(params, tech, model=None):
    # Refuse what cannot be drawn, naming the parameter and the rule
    model = model or load_model(tech)
    target = positive("target_kohm", params.target_kohm)
    min_l, max_l = tech.device_um("rppd_minL"), tech.device_um("rppd_maxL")
    w = _length("w_um", params.w_um, tech, tech.device_um("rppd_minW"), tech.device_um("rppd_maxW"),
                "rppd_minW, Rppd_a", "rppd_maxW")
    guard_ring.check_width(params.ring_w_um, tech)

    # Take the count as given, or round it from the wanted unit length
    if params.units is None and params.unit_l_um is None:
        raise ValueError("units = None and unit_l_um = None: give exactly one of them")
    if params.units is not None and params.unit_l_um is not None:
        raise ValueError(
            f"unit_l_um = {params.unit_l_um!r} is given with units = {params.units!r}: give exactly one of them")
    if params.units is None:
        wanted = _length("unit_l_um", params.unit_l_um, tech, min_l, max_l, "rppd_minL", "rppd_maxL")
        units = max(1, round(target * 1e3 / model.unit_ohm(wanted, w)))
    else:
        units = whole("units", params.units)

    # Derive the unit length that puts the nominal on the target, on the grid
    body_ohm = target * 1e3 / units - 2 * model.head_ohm(w)
    length = tech.snap(body_ohm * (w + model.width_offset_um) / model.sheet_ohm["tt"])
    if length < min_l - 1e-9:
        raise ValueError(
            f"target_kohm = {target} over {units} units needs unit_l_um = {length}, below the kit minimum "
            f"of {min_l} um (rppd_minL)")
    if length > max_l + 1e-9:
        raise ValueError(
            f"target_kohm = {target} over {units} units needs unit_l_um = {length}, above the kit maximum "
            f"of {max_l} um (rppd_maxL)")
    return Layout(units, length)


def build(canvas, params, name="rppd_array"):
    tech = canvas.tech
    model = load_model(tech)
    layout = check(params, tech, model)
    cell = canvas.layout.create_cell(name)
    w, length = params.w_um, layout.unit_l_um

    # Space the bodies as the kit's bent rppd does, so that pSD, EXTBlock and SalBlock merge across them
    pitch = tech.snap(w + tech.device_um("rppd_minPS"))

    # Measure the unit's heads from the PCell itself
    unit = pcells.rppd(canvas, w, length, 0)
    heads = pcells.shapes_um(canvas, unit, "Metal1")
    if len(heads) != 2:
        raise RuntimeError(f"rppd PCell gave {len(heads)} Metal1 heads for b=0")
    bottom, top = sorted(heads, key=lambda box: box.y1)

    # Place the units side by side, each body's lower left corner on the row
    for index in range(layout.units):
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(dbu(index * pitch), 0)))

    # Join neighbours at the top, then the bottom, in turn
    for index in range(layout.units - 1):
        head = top if index % 2 == 0 else bottom
        canvas.rect(cell, "Metal1", Box(head.x1 + index * pitch, head.y1, head.x2 + (index + 1) * pitch, head.y2))

    # Label the free heads of the first and last units
    last = layout.units - 1
    end = top if last % 2 == 0 else bottom
    ports = [canvas.label(cell, "Metal1", "A", bottom),
             canvas.label(cell, "Metal1", "B", end.shifted(last * pitch, 0))]

    # Ring the units as their bulk
    unit_box = Box.from_db(unit.bbox())
    content = Box(unit_box.x1, unit_box.y1, unit_box.x2 + last * pitch, unit_box.y2)
    ring = guard_ring.GuardRingParams(
        inner_w_um=tech.snap(content.width + 2 * RING_CLEARANCE),
        inner_h_um=tech.snap(content.height + 2 * RING_CLEARANCE),
        ring_w_um=params.ring_w_um)
    _, _, vss = guard_ring.draw(canvas, cell, ring,
                                origin=(tech.snap(content.x1 - RING_CLEARANCE), tech.snap(content.y1 - RING_CLEARANCE)))
    ports.append(vss)

    # Report the sizes, the model's capacitance and the nominal at each corner
    squares = layout.units * model.squares(length, w)
    figures = {
        "units": layout.units,
        "unit_l_um": length,
        "w_um": w,
        "squares": round(squares, 3),
        "heads": 2 * layout.units,
        "model_c_ff": round(layout.units * model.unit_cap_f(length, w) * 1e15, 4),
    }
    for corner in CORNER_LIBRARIES:
        figures[f"nominal_{corner}_kohm"] = round(layout.units * model.unit_ohm(length, w, corner) / 1e3, 4)
    return finish(cell, ports, figures=figures)


def netlist_lines(cell, params, tech):
    layout = check(params, tech)
    lines = header(cell, params)
    lines.append(f".subckt {cell} {' '.join(PORTS)}")

    # Chain the units from A to B, one instance each
    nodes = ["A"] + [f"n{index}" for index in range(1, layout.units)] + ["B"]
    for index in range(layout.units):
        lines.append(f"XR{index + 1} {nodes[index]} {nodes[index + 1]} VSS rppd "
                     f"w={um(params.w_um)} l={um(layout.unit_l_um)} b=0")
    lines.append(".ends")
    return lines
