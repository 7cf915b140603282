# Closed p+ substrate guard ring
from dataclasses import dataclass

import klayout.db as db

from .. import pcells
from ..built import finish
from ..geometry import Box, dbu
from ..values import number, text


@dataclass(frozen=True)
class GuardRingParams:
    inner_w_um: float
    inner_h_um: float
    ring_w_um: float = 0.78
    net: str = "VSS"


def check_width(ring_w_um, tech):
    ring_w = number("ring_w_um", ring_w_um)
    minimum = tech.device_um("ptap1_minLW")
    if ring_w < minimum - 1e-9:
        raise ValueError(f"ring_w_um = {ring_w} is below the ptap1 minimum of {minimum} um (ptap1_minLW)")
    if not tech.on_grid(ring_w):
        raise ValueError(f"ring_w_um = {ring_w} is off the {tech.grid_um} um grid")
    return ring_w


def check(params, tech):
    check_width(params.ring_w_um, tech)
    text("net", params.net)

    # Keep the inner opening wider than one contact pitch, so the side taps hold a contact
    smallest = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    for name in ("inner_w_um", "inner_h_um"):
        value = number(name, getattr(params, name))
        if value < smallest:
            raise ValueError(f"{name} = {value} is below {smallest:.2f} um, the smallest tap that holds a contact (Cnt_a, Cnt_c)")
        if not tech.on_grid(value):
            raise ValueError(f"{name} = {value} is off the {tech.grid_um} um grid")


def draw(canvas, parent, params, origin=(0.0, 0.0)):
    # Draw the ring into parent, its opening's lower left corner at origin
    check(params, canvas.tech)
    x0, y0 = origin
    ring = params.ring_w_um
    inner = Box(x0, y0, x0 + params.inner_w_um, y0 + params.inner_h_um)
    outer = inner.grown(ring)

    # Place taps: full-width bottom and top, sides between them
    across = pcells.ptap1(canvas, outer.width, ring)
    side = pcells.ptap1(canvas, ring, inner.height)
    for cell, x, y in ((across, outer.x1, outer.y1), (across, outer.x1, inner.y2),
                       (side, outer.x1, inner.y1), (side, inner.x2, inner.y1)):
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))

    # Join the taps' Metal1 into one closed frame
    sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
             Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    for box in sides:
        canvas.rect(parent, "Metal1", box)
    port = canvas.label(parent, "Metal1", params.net, sides[0])
    return inner, outer, port


def build(canvas, params, name="guard_ring"):
    cell = canvas.layout.create_cell(name)
    _, outer, port = draw(canvas, cell, params)
    return finish(cell, [port])
