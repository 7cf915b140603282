# Ratioed NMOS tail mirror
from dataclasses import dataclass

from .. import nmos_row, pcells, place
from ..built import finish
from ..netlist import header, um
from ..values import positive, whole
from . import guard_ring

# Device A is the diode-connected reference, B the output units
NETS = {place.REFERENCE: ("IREF", "IREF"), place.OUTPUT: ("IOUT", "IREF")}
PORTS = ("IREF", "IOUT", "VSS")
WIRING = nmos_row.Wiring(bus_w_um=1.5, rail_w_um=1.5)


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
    pattern = check(params, canvas.tech)
    cell = canvas.layout.create_cell(name)
    slots, pitch, ports = nmos_row.draw(
        canvas, cell, pattern, params.dummies_per_side, params.fingers_per_unit, params.finger_w_um,
        params.finger_l_um, NETS, ("IOUT", "IREF"), WIRING, params.ring_w_um)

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

    # Write one instance a device
    lines.append(f"XMA IREF IREF VSS VSS sg13_lv_nmos "
                 f"w={um(params.unit_w_um)} l={um(params.finger_l_um)} ng={params.fingers_per_unit}")
    lines.append(f"XMB IOUT IREF VSS VSS sg13_lv_nmos "
                 f"w={um(params.output_w_um)} l={um(params.finger_l_um)} ng={params.fingers_per_unit * params.ratio}")
    lines += nmos_row.dummy_lines(params.finger_w_um, params.finger_l_um, params.dummies_per_side)
    lines.append(".ends")
    return lines
