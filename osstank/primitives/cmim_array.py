# Array of cap_cmim units
import math
from dataclasses import dataclass
from typing import Optional

import klayout.db as db

from .. import pcells
from ..built import finish
from ..geometry import Box, dbu
from ..netlist import header, um
from ..values import positive, whole

PORTS = ("PLUS", "MINUS")
MODEL = "cap_cmim"


@dataclass(frozen=True)
class CmimArrayParams:
    target_pf: float = 3.0
    unit_um: float = 22.3
    rows: Optional[int] = None
    columns: Optional[int] = None
    tolerance_pct: float = 5.0


def area_ff_per_um2(tech):
    # Convert F/m2 to fF/um2
    return tech.device_value("cmim_caspec") * 1e3


def perimeter_ff_per_um(tech):
    # Convert F/m to fF/um
    return tech.device_value("cmim_cpspec") * 1e9


def unit_pf(side_um, tech):
    return (area_ff_per_um2(tech) * side_um ** 2 + perimeter_ff_per_um(tech) * 4 * side_um) / 1e3


def _squarest(units):
    rows = max(divisor for divisor in range(1, math.isqrt(units) + 1) if units % divisor == 0)
    return rows, units // rows


def check_unit(side, tech):
    # Refuse a unit side that the kit cannot draw, naming the rule
    if not tech.on_grid(side):
        raise ValueError(f"unit_um = {side} is off the {tech.grid_um} um grid")
    via_side = tech.rule("TV1_a") + 2 * tech.rule("Mim_d")
    floors = {"cmim_minLW": tech.device_um("cmim_minLW"), "Mim_a": tech.rule("Mim_a"),
              "TV1_a + 2 Mim_d": via_side}
    smallest = max(floors.values())
    if side < smallest - 1e-9:
        names = ", ".join(name for name, value in floors.items() if abs(value - smallest) < 1e-9)
        raise ValueError(f"unit_um = {side} is below the smallest MIM side of {smallest:g} um ({names})")
    largest = tech.device_um("cmim_maxLW")
    if side > largest + 1e-9:
        raise ValueError(f"unit_um = {side} is above the PCell maximum of {largest:g} um (cmim_maxLW)")
    area = side ** 2
    if area < tech.rule("Mim_f") - 1e-9:
        raise ValueError(f"unit_um = {side} gives {area:.4f} um2 of MIM, below the {tech.rule('Mim_f'):g} um2 "
                         f"minimum (Mim_f)")
    if area > tech.rule("Mim_g") + 1e-9:
        raise ValueError(f"unit_um = {side} gives {area:.1f} um2 of MIM, above the {tech.rule('Mim_g'):g} um2 "
                         f"maximum (Mim_g)")
    most = tech.device_value("cmim_maxC") * 1e12
    if unit_pf(side, tech) > most + 1e-9:
        raise ValueError(f"unit_um = {side} gives {unit_pf(side, tech):.4f} pF a unit, above the {most:g} pF "
                         f"maximum (cmim_maxC)")


def check(params, tech):
    # Refuse garbled or illegal parameters; return the rows and columns
    target = positive("target_pf", params.target_pf)
    side = positive("unit_um", params.unit_um)
    tolerance = positive("tolerance_pct", params.tolerance_pct)
    rows = None if params.rows is None else whole("rows", params.rows)
    columns = None if params.columns is None else whole("columns", params.columns)
    check_unit(side, tech)

    # Derive the counts that land nearest the target
    each = unit_pf(side, tech)
    units = round(target / each)
    if rows is None and columns is None:
        if units < 1:
            raise ValueError(f"target_pf = {target} is below half of one unit of unit_um = {side} "
                             f"({each:.4f} pF)")
        rows, columns = _squarest(units)
    elif rows is None:
        rows = max(1, round(units / columns))
    elif columns is None:
        columns = max(1, round(units / rows))

    total = rows * columns * each
    miss = 100 * (total - target) / target
    if abs(miss) > tolerance + 1e-9:
        raise ValueError(
            f"target_pf = {target} is missed by {miss:+.1f} % with {rows} x {columns} units of "
            f"unit_um = {side} ({total:.4f} pF); tolerance_pct = {tolerance:g}")
    return rows, columns


def build(canvas, params, name="cmim_array"):
    tech = canvas.tech
    rows, columns = check(params, tech)
    cell = canvas.layout.create_cell(name)
    side = params.unit_um

    # Place the units at the kit's MIM space
    unit = pcells.cmim(canvas, side, side)
    pitch = tech.snap(side + tech.rule("Mim_b"))
    for row in range(rows):
        for column in range(columns):
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(dbu(column * pitch), dbu(row * pitch))))
    mim = Box(0.0, 0.0, (columns - 1) * pitch + side, (rows - 1) * pitch + side)

    # Join the plates with one Metal5 sheet and one TopMetal1 sheet over the whole array.
    # One unbroken TopMetal1 sheet has no notch between top plates (TM1_b) and no edge near a MIM (Mim_e).
    sheet = mim.grown(tech.rule("Mim_c"))
    canvas.rect(cell, "Metal5", sheet)
    canvas.rect(cell, "TopMetal1", sheet)

    # Label PLUS on the right edge and MINUS on the left
    strip = tech.rule("TM1_a")
    ports = [
        canvas.label(cell, "TopMetal1", "PLUS", Box(sheet.x2 - strip, sheet.y1, sheet.x2, sheet.y2)),
        canvas.label(cell, "Metal5", "MINUS", Box(sheet.x1, sheet.y1, sheet.x1 + strip, sheet.y2)),
    ]

    units = rows * columns
    figures = {
        "units": units,
        "rows": rows,
        "columns": columns,
        "mim_area_um2": round(units * side ** 2, 6),
        "mim_perimeter_um": round(units * 4 * side, 6),
        "c_nominal_pf": round(units * unit_pf(side, tech), 6),
    }
    return finish(cell, ports, figures=figures)


def netlist_lines(cell, params, tech):
    rows, columns = check(params, tech)
    lines = header(cell, params)
    lines.append(f".subckt {cell} {' '.join(PORTS)}")

    # Repeat the unit; the top plate is PLUS and comes first
    size = um(params.unit_um)
    for index in range(1, rows * columns + 1):
        lines.append(f"XC{index} PLUS MINUS {MODEL} w={size} l={size}")
    lines.append(".ends")
    return lines
