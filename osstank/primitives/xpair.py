# Common-centroid cross-coupled NMOS pair
from dataclasses import dataclass

import klayout.db as db

from .. import pcells, place
from ..built import finish
from ..geometry import Box, dbu
from ..netlist import header, um
from ..values import positive, text, whole
from . import guard_ring

# Device A drives OUTP from gate OUTN; device B is its mirror image
NETS = {"A": ("OUTP", "OUTN"), "B": ("OUTN", "OUTP")}
PORTS = ("OUTP", "OUTN", "VSS")
UNIT_FINGERS = 2
DUMMY_FINGERS = 1

# Wiring sizes in um, above the kit's minimums
STRAP_W = 0.29
BUS_W = 1.0
BUS_SPACE = 0.6
RAIL_W = 1.0
RING_CLEARANCE = 1.0


@dataclass(frozen=True)
class XpairParams:
    finger_w_um: float = 5.0
    finger_l_um: float = 0.13
    fingers_per_device: int = 32
    dummies_per_side: int = 2
    pattern: str = "ABBA"
    ring_w_um: float = 0.78

    @property
    def units_per_device(self):
        return self.fingers_per_device // UNIT_FINGERS

    @property
    def device_w_um(self):
        return round(self.finger_w_um * self.fingers_per_device, 6)


def check(params, tech):
    # Refuse what cannot be drawn, naming the parameter and the rule
    w = positive("finger_w_um", params.finger_w_um)
    l = positive("finger_l_um", params.finger_l_um)
    pcells.check_finger(tech, "nmos", "finger_w_um", w, "finger_l_um", l)
    whole("dummies_per_side", params.dummies_per_side, least=0)
    fingers = whole("fingers_per_device", params.fingers_per_device)
    if fingers % UNIT_FINGERS:
        raise ValueError(
            f"fingers_per_device = {fingers} must be a positive multiple of "
            f"{UNIT_FINGERS}, the fingers of one source-drain-source unit")
    guard_ring.check_width(params.ring_w_um, tech)
    if set(text("pattern", params.pattern)) != set(NETS):
        raise ValueError(f"pattern = '{params.pattern}' must hold exactly the devices A and B")
    try:
        order = place.repeat_pattern(params.pattern, params.units_per_device)
    except ValueError as error:
        raise ValueError(f"fingers_per_device = {params.fingers_per_device}: {error}") from None
    slots = place.place_row(order, 0, UNIT_FINGERS, 1.0)
    if not place.is_common_centroid(slots, "AB"):
        raise ValueError(f"pattern = '{params.pattern}' does not give A and B a common centroid")
    return order


def tie_dummy(canvas, cell, slot, pitch, gate_offset, gate_l, rail):
    # Tie a dummy's gate and both columns to the VSS rail below the row
    left = slot.x_um
    for index in range(slot.fingers + 1):
        x = left + index * pitch
        canvas.rect(cell, "Metal1", Box(x - 0.08, rail[1] - 0.01, x + 0.08, 0.0))
    for offset in gate_offset[:slot.fingers]:
        gate_x = left + offset + gate_l / 2
        pad = Box(gate_x - 0.15, rail[0] + 0.3, gate_x + 0.15, rail[1] - 0.3)
        canvas.rect(cell, "GatPoly", Box(left + offset, pad.y1, left + offset + gate_l, 0.0))
        canvas.rect(cell, "GatPoly", pad)
        canvas.cut_array(cell, "Cont", pad.grown(-canvas.tech.rule("Cnt_d")))


def build(canvas, params, name="xpair"):
    tech = canvas.tech
    order = check(params, tech)
    cell = canvas.layout.create_cell(name)
    w = params.finger_w_um

    # Measure the unit's columns and gates from the PCell itself
    unit, column_x, pitch, gate_offset, gate_l = pcells.row_unit(canvas, "nmos", w, params.finger_l_um, UNIT_FINGERS)
    dummy = pcells.nmos(canvas, w, params.finger_l_um, DUMMY_FINGERS)

    # Place units along the row, the first column centre at x = 0
    slots = place.place_row(order, params.dummies_per_side, UNIT_FINGERS, pitch, DUMMY_FINGERS)
    for slot in slots:
        pcell = dummy if slot.device == place.DUMMY else unit
        origin = slot.x_um - column_x
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(dbu(origin), 0)))

    # Stack the rows above the diffusion: poly bar, gate jog, OUTP bus, OUTN bus
    half = STRAP_W / 2
    bar = (w + 0.12, w + 0.52)
    jog = (w + 0.19, w + 0.45)
    low_bus = (jog[1] + 0.6, jog[1] + 0.6 + BUS_W)
    high_bus = (low_bus[1] + BUS_SPACE, low_bus[1] + BUS_SPACE + BUS_W)
    rail = (-0.4 - RAIL_W, -0.4)
    bus_y = {"OUTP": low_bus, "OUTN": high_bus}
    cont = tech.rule("Cnt_a")
    poly_enclosure = tech.rule("Cnt_d")

    for slot in slots:
        left = slot.x_um
        if slot.device == place.DUMMY:
            tie_dummy(canvas, cell, slot, pitch, gate_offset, gate_l, rail)
            continue

        drain_net, gate_net = NETS[slot.device]

        # Sources down to the rail
        for index in (0, 2):
            x = left + index * pitch
            canvas.rect(cell, "Metal1", Box(x - 0.08, rail[1] - 0.01, x + 0.08, 0.0))

        # Drain up on Metal2 to its bus
        drain_x = left + pitch
        strap = Box(drain_x - half, 0.0, drain_x + half, w)
        canvas.rect(cell, "Metal1", strap)
        canvas.rect(cell, "Metal2", Box(strap.x1, 0.0, strap.x2, bus_y[drain_net][1]))
        canvas.cut_array(cell, "Via1", strap.grown(-0.05))
        canvas.cut_array(cell, "Via2", Box(strap.x1, bus_y[drain_net][0], strap.x2, bus_y[drain_net][1]).grown(-0.05))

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
    ports = [vss]
    for net in ("OUTP", "OUTN"):
        y1, y2 = bus_y[net]
        canvas.rect(cell, "Metal3", Box(outer.x1, y1, outer.x2, y2))
        ports.append(canvas.label(cell, "Metal3", net, Box(outer.x1, y1, outer.x1 + BUS_W, y2)))

    return finish(cell, ports, slots=slots)


def netlist_lines(cell, params, tech):
    check(params, tech)
    lines = header(cell, params)
    lines.append(f".subckt {cell} {' '.join(PORTS)}")

    # Write one instance a device; the kit's model takes the total width and the finger count
    for device, (drain, gate) in sorted(NETS.items()):
        lines.append(f"XM{device} {drain} {gate} VSS VSS sg13_lv_nmos "
                     f"w={um(params.device_w_um)} l={um(params.finger_l_um)} ng={params.fingers_per_device}")

    # Tie every terminal of the dummies to VSS
    for side in ("L", "R"):
        if params.dummies_per_side:
            fingers = params.dummies_per_side * DUMMY_FINGERS
            lines.append(f"XMD{side} VSS VSS VSS VSS sg13_lv_nmos "
                         f"w={um(params.finger_w_um * fingers)} l={um(params.finger_l_um)} ng={fingers}")
    lines.append(".ends")
    return lines
