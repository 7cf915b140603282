# Ratioed NMOS tail mirror
from dataclasses import dataclass

import klayout.db as db

from .. import pcells, place
from ..built import finish
from ..geometry import Box, dbu
from ..netlist import header, um
from ..values import positive, whole
from . import guard_ring
from .xpair import tie_dummy

# Device A is the diode-connected reference, B the output units
NETS = {place.REFERENCE: ("IREF", "IREF"), place.OUTPUT: ("IOUT", "IREF")}
PORTS = ("IREF", "IOUT", "VSS")
DUMMY_FINGERS = 1

# Wiring sizes in um, above the kit's minimums
STRAP_W = 0.29
BUS_W = 1.5
BUS_SPACE = 0.6
RAIL_W = 1.5
RING_CLEARANCE = 1.0


@dataclass(frozen=True)
class TailMirrorParams:
    finger_w_um: float = 5.0
    fingers_per_unit: int = 4
    finger_l_um: float = 1.0
    ratio: int = 8
    dummies_per_side: int = 1
    ring_w_um: float = 0.78

    @property
    def unit_w_um(self):
        return round(self.finger_w_um * self.fingers_per_unit, 6)

    @property
    def output_w_um(self):
        return round(self.unit_w_um * self.ratio, 6)


def check(params, tech):
    # Refuse what cannot be drawn, naming the parameter and the rule
    w = positive("finger_w_um", params.finger_w_um)
    l = positive("finger_l_um", params.finger_l_um)
    pcells.check_finger(tech, "nmos", "finger_w_um", w, "finger_l_um", l)
    fingers = whole("fingers_per_unit", params.fingers_per_unit)
    if fingers % 2:
        raise ValueError(
            f"fingers_per_unit = {fingers} must be a positive even number, so that every "
            f"unit ends on source columns that it shares with its neighbours")
    whole("dummies_per_side", params.dummies_per_side, least=0)
    guard_ring.check_width(params.ring_w_um, tech)
    return place.mirror_pattern(params.ratio)


def build(canvas, params, name="tail_mirror"):
    tech = canvas.tech
    pattern = check(params, tech)
    cell = canvas.layout.create_cell(name)
    w = params.finger_w_um
    fingers = params.fingers_per_unit

    # Measure the unit's columns and gates from the PCell itself
    unit, column_x, pitch, gate_offset, gate_l = pcells.row_unit(canvas, "nmos", w, params.finger_l_um, fingers)
    dummy = pcells.nmos(canvas, w, params.finger_l_um, DUMMY_FINGERS)

    # Place units along the row, the first column centre at x = 0
    slots = place.place_row(pattern, params.dummies_per_side, fingers, pitch, DUMMY_FINGERS)
    for slot in slots:
        pcell = dummy if slot.device == place.DUMMY else unit
        origin = slot.x_um - column_x
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(dbu(origin), 0)))

    # Stack the rows above the diffusion: poly bar, gate jog, IOUT bus, IREF bus
    half = STRAP_W / 2
    bar = (w + 0.12, w + 0.52)
    jog = (w + 0.19, w + 0.45)
    low_bus = (jog[1] + 0.6, jog[1] + 0.6 + BUS_W)
    high_bus = (low_bus[1] + BUS_SPACE, low_bus[1] + BUS_SPACE + BUS_W)
    rail = (-0.4 - RAIL_W, -0.4)
    bus_y = {"IOUT": low_bus, "IREF": high_bus}
    cont = tech.rule("Cnt_a")
    poly_enclosure = tech.rule("Cnt_d")

    for slot in slots:
        left = slot.x_um
        if slot.device == place.DUMMY:
            tie_dummy(canvas, cell, slot, pitch, gate_offset, gate_l, rail)
            continue

        drain_net, gate_net = NETS[slot.device]

        # Sources down to the rail
        for index in range(0, fingers + 1, 2):
            x = left + index * pitch
            canvas.rect(cell, "Metal1", Box(x - 0.08, rail[1] - 0.01, x + 0.08, 0.0))

        # Drains up on Metal2 to their bus
        for index in range(1, fingers, 2):
            drain_x = left + index * pitch
            strap = Box(drain_x - half, 0.0, drain_x + half, w)
            top = bus_y[drain_net]
            canvas.rect(cell, "Metal1", strap)
            canvas.rect(cell, "Metal2", Box(strap.x1, 0.0, strap.x2, top[1]))
            canvas.cut_array(cell, "Via1", strap.grown(-0.05))
            canvas.cut_array(cell, "Via2", Box(strap.x1, top[0], strap.x2, top[1]).grown(-0.05))

        # Gates joined by a poly bar, contacted at its left end
        bar_box = Box(left + gate_offset[0], bar[0], left + gate_offset[-1] + gate_l, bar[1])
        canvas.rect(cell, "GatPoly", bar_box)
        contact_x = bar_box.x1 + poly_enclosure
        contact = Box(contact_x, bar[0] + 0.12, contact_x + cont, bar[0] + 0.12 + cont)
        canvas.rect(cell, "Cont", contact)

        # Gate over to the unit's left source column and up to its bus
        gate_x = left
        canvas.rect(cell, "Metal1", Box(gate_x - half, jog[0], contact.x2 + 0.05, jog[1]))
        top = bus_y[gate_net]
        canvas.rect(cell, "Metal1", Box(gate_x - half, jog[0], gate_x + half, top[1]))
        canvas.via_stack(cell, Box(gate_x - half, top[0], gate_x + half, top[1]), "Metal1", "Metal3")

    # Size the ring around the row and its wiring
    row_left = slots[0].x_um - 0.15
    row_right = slots[-1].x_um + slots[-1].fingers * pitch + 0.15
    content = Box(row_left, rail[0], row_right, high_bus[1])
    ring = guard_ring.GuardRingParams(
        inner_w_um=tech.snap(content.width + 2 * RING_CLEARANCE),
        inner_h_um=tech.snap(content.height + 2 * RING_CLEARANCE),
        ring_w_um=params.ring_w_um)
    inner, outer, vss = guard_ring.draw(
        canvas, cell, ring, origin=(tech.snap(content.x1 - RING_CLEARANCE), tech.snap(content.y1 - RING_CLEARANCE)))

    # Join the rail to the ring's sides
    canvas.rect(cell, "Metal1", Box(inner.x1, rail[0], inner.x2, rail[1]))

    # Run both buses across the ring to the cell's edges, labelled there
    ports = {"VSS": vss}
    for net in ("IOUT", "IREF"):
        y1, y2 = bus_y[net]
        canvas.rect(cell, "Metal3", Box(outer.x1, y1, outer.x2, y2))
        ports[net] = canvas.label(cell, "Metal3", net, Box(outer.x1, y1, outer.x1 + BUS_W, y2))

    centres = place.centroids_um(slots)
    figures = {
        "pitch_um": pitch,
        "row_um": place.row_width_um(slots),
        "centroid_offset_um": centres[place.OUTPUT] - centres[place.REFERENCE],
    }
    return finish(cell, [ports[net] for net in PORTS], figures=figures, slots=slots)


def netlist_lines(cell, params, tech):
    check(params, tech)
    lines = header(cell, params)
    lines.append(f".subckt {cell} {' '.join(PORTS)}")

    # Write one instance a device; the kit's model takes the total width and the finger count
    lines.append(f"XMA IREF IREF VSS VSS sg13_lv_nmos "
                 f"w={um(params.unit_w_um)} l={um(params.finger_l_um)} ng={params.fingers_per_unit}")
    lines.append(f"XMB IOUT IREF VSS VSS sg13_lv_nmos "
                 f"w={um(params.output_w_um)} l={um(params.finger_l_um)} ng={params.fingers_per_unit * params.ratio}")

    # Tie every terminal of the dummies to VSS
    for side in ("L", "R"):
        if params.dummies_per_side:
            fingers = params.dummies_per_side * DUMMY_FINGERS
            lines.append(f"XMD{side} VSS VSS VSS VSS sg13_lv_nmos "
                         f"w={um(params.finger_w_um * fingers)} l={um(params.finger_l_um)} ng={fingers}")
    lines.append(".ends")
    return lines
