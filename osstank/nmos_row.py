# Wired NMOS row in a guard ring
from dataclasses import dataclass

import klayout.db as db

from . import pcells, place
from .geometry import CUT_ENCLOSURE_UM, Box, dbu
from .netlist import um
from .primitives import guard_ring

DUMMY_FINGERS = 1

# Keep the gate jog at least M1_b above the diffusion, because it reaches over the ends of the drain straps
JOG_SPACE = 0.19
BAR_H = 0.4

# Rail and dummy pads
RAIL_SPACE = 0.4
RAIL_OVERLAP = 0.01
PAD_INSET = 0.3


@dataclass(frozen=True)
class Wiring:
    # Wiring sizes in um
    bus_w_um: float
    rail_w_um: float
    strap_w_um: float = 0.29
    bus_space_um: float = 0.6
    ring_clearance_um: float = 1.0


def _source_strap(canvas, cell, x, rail):
    half = canvas.tech.rule("M1_a") / 2
    canvas.rect(cell, "Metal1", Box(x - half, rail[1] - RAIL_OVERLAP, x + half, 0.0))


def _tie_dummy(canvas, cell, slot, pitch, gate_offset, gate_l, rail):
    # Tie dummies to the rail
    tech = canvas.tech
    left = slot.x_um
    for index in range(slot.fingers + 1):
        _source_strap(canvas, cell, left + index * pitch, rail)
    half_pad = tech.rule("Cnt_a") / 2 + tech.rule("Cnt_d")
    for offset in gate_offset[:slot.fingers]:
        gate_x = left + offset + gate_l / 2
        pad = Box(gate_x - half_pad, rail[0] + PAD_INSET, gate_x + half_pad, rail[1] - PAD_INSET)
        canvas.rect(cell, "GatPoly", Box(left + offset, pad.y1, left + offset + gate_l, 0.0))
        canvas.rect(cell, "GatPoly", pad)
        canvas.cut_array(cell, "Cont", pad.grown(-tech.rule("Cnt_d")))


def draw(canvas, cell, pattern, dummies_per_side, unit_fingers, finger_w_um, finger_l_um, nets, buses, wiring,
         ring_w_um):
    # Draw the row into cell, with each device's drain and gate nets and the lower bus first in buses
    tech = canvas.tech
    w = finger_w_um

    # Measure the unit PCell
    unit, column_x, pitch, gate_offset, gate_l = pcells.row_unit(canvas, "nmos", w, finger_l_um, unit_fingers)
    dummy = pcells.nmos(canvas, w, finger_l_um, DUMMY_FINGERS)

    # Place units
    slots = place.place_row(pattern, dummies_per_side, unit_fingers, pitch, DUMMY_FINGERS)
    for slot in slots:
        pcell = dummy if slot.device == place.DUMMY else unit
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(dbu(slot.x_um - column_x), 0)))

    # Size the tracks
    cont, poly_enclosure, m1_endcap = tech.rule("Cnt_a"), tech.rule("Cnt_d"), tech.rule("M1_c1")
    half = wiring.strap_w_um / 2
    contact_y = w + JOG_SPACE + m1_endcap
    jog = (w + JOG_SPACE, contact_y + cont + m1_endcap)
    bar = (contact_y - (BAR_H - cont) / 2, contact_y + cont + (BAR_H - cont) / 2)
    low_bus = (jog[1] + wiring.bus_space_um, jog[1] + wiring.bus_space_um + wiring.bus_w_um)
    high_bus = (low_bus[1] + wiring.bus_space_um, low_bus[1] + wiring.bus_space_um + wiring.bus_w_um)
    rail = (-RAIL_SPACE - wiring.rail_w_um, -RAIL_SPACE)
    bus_y = dict(zip(buses, (low_bus, high_bus)))

    for slot in slots:
        left = slot.x_um
        if slot.device == place.DUMMY:
            _tie_dummy(canvas, cell, slot, pitch, gate_offset, gate_l, rail)
            continue
        drain_net, gate_net = nets[slot.device]

        # Drop sources to the rail
        for index in range(0, unit_fingers + 1, 2):
            _source_strap(canvas, cell, left + index * pitch, rail)

        # Take drains to their bus
        for index in range(1, unit_fingers, 2):
            drain_x = left + index * pitch
            strap = Box(drain_x - half, 0.0, drain_x + half, w)
            top = bus_y[drain_net]
            canvas.rect(cell, "Metal1", strap)
            canvas.rect(cell, "Metal2", Box(strap.x1, 0.0, strap.x2, top[1]))
            canvas.cut_array(cell, "Via1", strap.grown(-CUT_ENCLOSURE_UM))
            canvas.cut_array(cell, "Via2", Box(strap.x1, top[0], strap.x2, top[1]).grown(-CUT_ENCLOSURE_UM))

        # Join gates on poly
        bar_box = Box(left + gate_offset[0], bar[0], left + gate_offset[-1] + gate_l, bar[1])
        canvas.rect(cell, "GatPoly", bar_box)
        contact_x = bar_box.x1 + poly_enclosure
        contact = Box(contact_x, contact_y, contact_x + cont, contact_y + cont)
        canvas.rect(cell, "Cont", contact)

        # Route gate to its bus
        canvas.rect(cell, "Metal1", Box(left - half, jog[0], contact.x2 + m1_endcap, jog[1]))
        top = bus_y[gate_net]
        canvas.rect(cell, "Metal1", Box(left - half, jog[0], left + half, top[1]))
        canvas.via_stack(cell, Box(left - half, top[0], left + half, top[1]), "Metal1", "Metal3")

    # Ring the row
    clearance = wiring.ring_clearance_um
    row_right = slots[-1].x_um + slots[-1].fingers * pitch + column_x
    content = Box(slots[0].x_um - column_x, rail[0], row_right, high_bus[1])
    ring = guard_ring.GuardRingParams(
        inner_w_um=tech.snap(content.width + 2 * clearance),
        inner_h_um=tech.snap(content.height + 2 * clearance),
        ring_w_um=ring_w_um)
    inner, outer, vss = guard_ring.draw(
        canvas, cell, ring, origin=(tech.snap(content.x1 - clearance), tech.snap(content.y1 - clearance)))

    # Join rail to ring
    canvas.rect(cell, "Metal1", Box(inner.x1, rail[0], inner.x2, rail[1]))

    # Run buses across the ring
    ports = {"VSS": vss}
    for net in buses:
        y1, y2 = bus_y[net]
        canvas.rect(cell, "Metal3", Box(outer.x1, y1, outer.x2, y2))
        ports[net] = canvas.label(cell, "Metal3", net, Box(outer.x1, y1, outer.x1 + wiring.bus_w_um, y2))
    return slots, pitch, ports


def dummy_lines(finger_w_um, finger_l_um, dummies_per_side):
    # Tie dummies to VSS
    lines = []
    for side in ("L", "R"):
        if dummies_per_side:
            fingers = dummies_per_side * DUMMY_FINGERS
            lines.append(f"XMD{side} VSS VSS VSS VSS sg13_lv_nmos "
                         f"w={um(finger_w_um * fingers)} l={um(finger_l_um)} ng={fingers}")
    return lines
