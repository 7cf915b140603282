# Common-centroid cross-coupled NMOS pair
from dataclasses import dataclass

from .. import nmos_row, pcells, place
from ..built import finish
from ..netlist import header, um
from ..values import positive, text, whole
from . import guard_ring

# Device A drives OUTP from gate OUTN, and B is its mirror image
NETS = {"A": ("OUTP", "OUTN"), "B": ("OUTN", "OUTP")}
PORTS = ("OUTP", "OUTN", "VSS")
UNIT_FINGERS = 2
WIRING = nmos_row.Wiring(bus_w_um=1.0, rail_w_um=1.0)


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


def build(canvas, params, name="xpair"):
    order = check(params, canvas.tech)
    cell = canvas.layout.create_cell(name)
    slots, _, ports = nmos_row.draw(
        canvas, cell, order, params.dummies_per_side, UNIT_FINGERS, params.finger_w_um, params.finger_l_um,
        NETS, ("OUTP", "OUTN"), WIRING, params.ring_w_um)
    return finish(cell, [ports[net] for net in PORTS], slots=slots)


def netlist_lines(cell, params, tech):
    check(params, tech)
    lines = header(cell, params)
    lines.append(f".subckt {cell} {' '.join(PORTS)}")

    # Write one instance a device
    for device, (drain, gate) in sorted(NETS.items()):
        lines.append(f"XM{device} {drain} {gate} VSS VSS sg13_lv_nmos "
                     f"w={um(params.device_w_um)} l={um(params.finger_l_um)} ng={params.fingers_per_device}")
    lines += nmos_row.dummy_lines(params.finger_w_um, params.finger_l_um, params.dummies_per_side)
    lines.append(".ends")
    return lines
