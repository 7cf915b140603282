# Inversion-mode sg13_lv_pmos capacitor array
import math
from dataclasses import dataclass
from numbers import Integral, Real

import klayout.db as db

from .. import pcells
from ..built import finish
from ..geometry import CUT_ABOVE, Box, dbu
from ..netlist import header, um

PORTS = ("GATE", "TAP")
MODEL = "sg13_lv_pmos"
GENERATOR = "osstank.primitives.mos_cap_array"

# sg13_lv_pmos at -1.2 V, tt, 27 C: 12.32 fF/um2 measured on 40 fingers of 5 um x 0.5 um (100 um2)
INVERSION_FF_UM2 = 12.3

# Longest finger whose gate may be contacted at one end only
ONE_END_MAX_W_UM = 5.0

# Spines over the rows' ends, a sixth of the well's width each; a quarter lowered Magic's grid resistance by under 1 %
SPINE_FRACTION = 1 / 6
SPINE_MIN_W_UM = 2.0
SPINE_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")

# Vias along a rail go in short groups: Magic's resistance extraction joins a merged run of vias at one point
VIA_GROUP_UM = 1.5
VIA_GROUP_PITCH_UM = 2.0


@dataclass(frozen=True)
class MosCapArrayParams:
    capacitance_pf: float = 64.0
    cap_per_area_ff_um2: float = INVERSION_FF_UM2
    gate_l_um: float = 0.5
    finger_w_um: float = 5.0
    fingers_per_row: int = 116

    @property
    def fingers_needed(self):
        area_um2 = self.capacitance_pf * 1000.0 / self.cap_per_area_ff_um2
        return max(1, math.ceil(area_um2 / (self.finger_w_um * self.gate_l_um) - 1e-6))

    @property
    def rows(self):
        # Rows come in mirrored pairs around a shared gate rail
        rows = math.ceil(self.fingers_needed / self.fingers_per_row)
        return rows + rows % 2

    @property
    def fingers(self):
        return self.rows * self.fingers_per_row

    @property
    def gate_area_um2(self):
        return round(self.fingers * self.finger_w_um * self.gate_l_um, 6)


def _real(params, name):
    value = getattr(params, name)
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not finite")
    if value <= 0:
        raise ValueError(f"{name} = {value} is not positive")


def _on_step(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def check(params, tech):
    # Refuse what cannot be drawn, naming the parameter and the rule
    for name in ("capacitance_pf", "cap_per_area_ff_um2", "gate_l_um", "finger_w_um"):
        _real(params, name)
    if isinstance(params.fingers_per_row, bool) or not isinstance(params.fingers_per_row, Integral):
        raise ValueError(f"fingers_per_row = {params.fingers_per_row!r} is not a whole number")
    if params.fingers_per_row < 1:
        raise ValueError(f"fingers_per_row = {params.fingers_per_row} is below 1")

    l, w = params.gate_l_um, params.finger_w_um
    min_l, max_l = tech.device_um("pmos_minL"), tech.device_um("pmos_maxL")
    min_w = tech.device_um("pmos_minW")
    contact_w = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    if l < min_l - 1e-9:
        raise ValueError(f"gate_l_um = {l} is below the PDK minimum of {min_l} um (pmos_minL)")
    if l > max_l + 1e-9:
        raise ValueError(f"gate_l_um = {l} is above the PCell maximum of {max_l} um (pmos_maxL)")
    if w < min_w - 1e-9:
        raise ValueError(f"finger_w_um = {w} is below the PDK minimum of {min_w} um (pmos_minW)")
    if w < contact_w - 1e-9:
        raise ValueError(
            f"finger_w_um = {w} is below {contact_w:.2f} um, the narrowest diffusion that holds a "
            f"source or drain contact (Cnt_a + 2 Cnt_c)")
    if w > ONE_END_MAX_W_UM + 1e-9:
        raise ValueError(
            f"finger_w_um = {w} is above {ONE_END_MAX_W_UM} um: each gate is contacted at one end only, "
            f"where its poly (GatPoly RPSQ) adds R_poly W_f^2 / (3 A) to the series resistance and its "
            f"RC grows as W_f^2; a wider finger needs a contact at both ends, which this array does not draw")

    # Keep sizes on a 10 nm step, which the PCell needs to place its contacts
    for name in ("gate_l_um", "finger_w_um"):
        if not _on_step(getattr(params, name), 0.01):
            raise ValueError(f"{name} = {getattr(params, name)} is not a multiple of 0.01 um (PCell contact placement)")

    # Leave room between the two spines for TopMetal1's space
    well_w = well_width_um(params, tech)
    spine_w = spine_width_um(well_w, tech)
    if well_w - 2 * spine_w < tech.rule("TM1_b") - 1e-9:
        raise ValueError(
            f"fingers_per_row = {params.fingers_per_row} gives a well {well_w:.3f} um wide, too narrow for two "
            f"{spine_w:.2f} um spines and the TopMetal1 space between them (TM1_b = {tech.rule('TM1_b')} um)")


def finger_pitch_um(params, tech):
    return round(params.gate_l_um + 2 * tech.rule("Cnt_f") + tech.rule("Cnt_a"), 6)


def well_width_um(params, tech):
    # Columns at the finger pitch, a contacted diffusion at each end, the n-well around them
    column = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    return round(params.fingers_per_row * finger_pitch_um(params, tech) + column + 2 * tech.rule("NW_c"), 6)


def spine_width_um(well_w, tech):
    return max(SPINE_MIN_W_UM, tech.snap(well_w * SPINE_FRACTION))


def row_instances(params, tech):
    # Split a row into PCell instances of at most pmos_maxNG gates each
    most = int(tech.defaults["pmos_maxNG"])
    count = math.ceil(params.fingers_per_row / most)
    base, extra = divmod(params.fingers_per_row, count)
    return [base + 1] * extra + [base] * (count - extra)


def _snap_up(tech, value_um):
    return round(math.ceil(value_um / tech.grid_um - 1e-6) * tech.grid_um, 6)


def _snap_down(tech, value_um):
    return round(math.floor(value_um / tech.grid_um + 1e-6) * tech.grid_um, 6)


def _via_groups(canvas, cell, cut, box):
    x = box.x1
    while x + VIA_GROUP_UM <= box.x2 + 1e-9:
        canvas.cut_array(cell, cut, Box(x, box.y1, x + VIA_GROUP_UM, box.y2))
        x = round(x + VIA_GROUP_PITCH_UM, 6)


def _via_grid(canvas, cell, cut, box):
    y = box.y1
    while y + VIA_GROUP_UM <= box.y2 + 1e-9:
        _via_groups(canvas, cell, cut, Box(box.x1, y, box.x2, y + VIA_GROUP_UM))
        y = round(y + VIA_GROUP_PITCH_UM, 6)


def _top_vias(canvas, cell, box):
    # Place single TopVia1 cuts on the via grid, each inside the kit's Metal5 and TopMetal1 enclosures
    tech = canvas.tech
    size = tech.rule("TV1_a")
    inner = box.grown(-max(tech.rule("TV1_c"), tech.rule("TV1_d")))
    y = inner.y1
    while y + size <= inner.y2 + 1e-9:
        x = inner.x1
        while x + size <= inner.x2 + 1e-9:
            canvas.rect(cell, "TopVia1", Box(x, y, x + size, y + size))
            x = round(x + VIA_GROUP_PITCH_UM, 6)
        y = round(y + VIA_GROUP_PITCH_UM, 6)


def build(canvas, params, name="mos_cap_array"):
    tech = canvas.tech
    check(params, tech)
    cell = canvas.layout.create_cell(name)
    w, l = params.finger_w_um, params.gate_l_um
    sizes = row_instances(params, tech)
    variants = {size: pcells.pmos(canvas, w, l, size) for size in sorted(set(sizes))}

    # Measure columns, gates and implant from the PCell itself
    probe = variants[sizes[0]]
    columns = pcells.shapes_um(canvas, probe, "Metal1")
    gates = pcells.shapes_um(canvas, probe, "GatPoly")
    activ = pcells.shapes_um(canvas, probe, "Activ")
    implant = pcells.shapes_um(canvas, probe, "pSD")
    if len(columns) != sizes[0] + 1 or len(gates) != sizes[0] or len(activ) != 1 or len(implant) != 1:
        raise RuntimeError(f"pmos PCell gave {len(columns)} columns and {len(gates)} gates for ng={sizes[0]}")
    activ, implant = activ[0], implant[0]
    if abs(activ.x1) > 1e-9 or abs(activ.y1) > 1e-9:
        raise RuntimeError(f"pmos PCell diffusion does not start at the origin: {activ}")
    pitch = round(columns[1].center[0] - columns[0].center[0], 6)
    if abs(pitch - finger_pitch_um(params, tech)) > 1e-6:
        raise RuntimeError(f"pmos PCell finger pitch {pitch} um differs from l + 2 Cnt_f + Cnt_a")
    row_x2 = round(params.fingers_per_row * pitch + activ.width - sizes[0] * pitch, 6)
    endcap = round(activ.y1 - gates[0].y1, 6)
    implant_over = round(activ.y1 - implant.y1, 6)
    column_top = round(columns[0].y2 - activ.y2, 6)

    # Size the gaps between rows from the kit's rules
    cont, cont_space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    poly_enclosure, m1_endcap = tech.rule("Cnt_d"), tech.rule("M1_c1")
    tap_w = max(tech.rule("NBL_a"), tech.device_um("ntap1_minLW"))
    tap_gap = _snap_up(tech, max(endcap + tech.rule("Gat_d"), implant_over + tech.rule("pSD_d1"), tech.rule("Act_b")))
    contact_low = _snap_up(tech, max(column_top + tech.rule("M1_b") + m1_endcap, tech.rule("Cnt_e")))
    contact_space = max(cont_space, 2 * poly_enclosure + tech.rule("Gat_b"))
    gate_gap = round(2 * contact_low + 2 * cont + contact_space, 6)

    # Stack the rows: tap rail, row, gate rail, row, tap rail, ...
    tap_rails, gate_rails, row_y = [], [], []
    y = 0.0
    for _ in range(params.rows // 2):
        tap_rails.append((y, round(y + tap_w, 6)))
        lower = round(y + tap_w + tap_gap, 6)
        upper = round(lower + w + gate_gap, 6)
        row_y += [lower, upper]
        gate_rails.append((round(lower + w, 6), upper))
        y = round(upper + w + tap_gap, 6)
    tap_rails.append((y, round(y + tap_w, 6)))

    # Place the rows, neighbouring instances sharing their end columns
    for y_row in row_y:
        start = 0
        for size in sizes:
            cell.insert(db.CellInstArray(variants[size].cell_index(), db.Trans(dbu(start * pitch), dbu(y_row))))
            start += size

    # Contact each finger's gate once, on its own poly pad, under the pair's Metal1 rail
    gate_x = [round(gates[0].center[0] + index * pitch, 6) for index in range(params.fingers_per_row)]
    half_cont = cont / 2
    half_pad = max(l, cont + 2 * poly_enclosure) / 2
    gate_metal = []
    for low, high in gate_rails:
        for x in gate_x:
            lower = Box(x - half_cont, low + contact_low, x + half_cont, low + contact_low + cont)
            upper = Box(x - half_cont, high - contact_low - cont, x + half_cont, high - contact_low)
            for contact, finger in ((lower, Box(x - l / 2, low, x + l / 2, lower.y2)),
                                    (upper, Box(x - l / 2, upper.y1, x + l / 2, high))):
                canvas.rect(cell, "Cont", contact)
                canvas.rect(cell, "GatPoly", finger)
                canvas.rect(cell, "GatPoly", Box(x - half_pad, contact.y1 - poly_enclosure,
                                                 x + half_pad, contact.y2 + poly_enclosure))
        rail = Box(gate_x[0] - half_cont - m1_endcap, low + contact_low - m1_endcap,
                   gate_x[-1] + half_cont + m1_endcap, high - contact_low + m1_endcap)
        gate_metal.append(canvas.rect(cell, "Metal1", rail))

        # Keep the gate rail p-type, merged with the rows' implant
        canvas.rect(cell, "pSD", Box(implant.x1, low, row_x2 - activ.x2 + implant.x2, high))

    # Tie source, drain and well to an n+ strip between each pair of rows
    strip = pcells.ntap1(canvas, row_x2, tap_w)
    tap_metal = []
    for index, (low, high) in enumerate(tap_rails):
        cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(0, dbu(low))))
        below = low - tap_gap if index > 0 else low
        above = high + tap_gap if index < len(tap_rails) - 1 else high
        tap_metal.append(canvas.rect(cell, "Metal1", Box(columns[0].x1, below, row_x2 - columns[0].x1, above)))

    # Cover rows and strips with one n-well
    margin = tech.rule("NW_c")
    well = Box(activ.x1 - margin, tap_rails[0][0] - margin, row_x2 + margin, tap_rails[-1][1] + margin)
    canvas.rect(cell, "NWell", well)

    # Strap every rail on Metal2 to Metal5, as wide as the rail pitch allows, from its own spine to short of the other
    gap = tech.rule("Mn_f")
    rail_pitch = round(w + tap_gap + tap_w / 2 + gate_gap / 2, 6)
    strap_half = _snap_down(tech, (rail_pitch - gap) / 2)
    if abs(well.width - well_width_um(params, tech)) > 1e-6:
        raise RuntimeError(f"n-well {well.width} um wide, not the {well_width_um(params, tech)} um that check() assumed")
    spine_w = spine_width_um(well.width, tech)
    left = Box(well.x1, well.y1, well.x1 + spine_w, well.y2)
    right = Box(well.x2 - spine_w, well.y1, well.x2, well.y2)
    # Each net's strap span, then the part of it that holds the strap's own vias
    reach = {"TAP": (well.x1, right.x1 - gap, left.x2, right.x1 - gap),
             "GATE": (left.x2 + gap, well.x2, left.x2 + gap, right.x1)}
    for net, metals in (("TAP", tap_metal), ("GATE", gate_metal)):
        x1, x2, band_x1, band_x2 = reach[net]
        for rail in metals:
            middle = rail.center[1]
            strap = Box(x1, max(middle - strap_half, well.y1), x2, min(middle + strap_half, well.y2))
            for metal in SPINE_METALS:
                canvas.rect(cell, metal, strap)
            shared = Box(max(rail.x1, strap.x1), rail.y1, min(rail.x2, strap.x2), rail.y2)
            _via_groups(canvas, cell, "Via1", shared.grown(-0.05))

            # Join the strap's metals all over, clear of the spine's own vias
            band = Box(band_x1, strap.y1, band_x2, strap.y2).grown(-0.05)
            for metal in SPINE_METALS[:-1]:
                _via_grid(canvas, cell, CUT_ABOVE[metal], band)

    # Join each net's straps by a spine over one end of the rows, labelled at its middle
    ports = []
    for net, spine in (("GATE", right), ("TAP", left)):
        for metal in SPINE_METALS:
            canvas.rect(cell, metal, spine)
        for metal in SPINE_METALS[:-1]:
            _via_grid(canvas, cell, CUT_ABOVE[metal], spine.grown(-0.05))
        _top_vias(canvas, cell, spine)
        canvas.rect(cell, "TopMetal1", spine)
        ports.append(canvas.label(cell, "TopMetal1", net, spine))

    # Measure the merged n-well that the junction model needs
    nwell = db.Region(cell.begin_shapes_rec(canvas.index("NWell"))).merged()
    figures = {
        "gate_area_um2": params.gate_area_um2,
        "fingers": params.fingers,
        "rows": params.rows,
        "instances": params.rows * len(sizes),
        "gate_capacitance_pf": round(params.gate_area_um2 * params.cap_per_area_ff_um2 / 1000, 4),
        "nwell_area_um2": round(nwell.area() * canvas.layout.dbu ** 2, 4),
        "nwell_edge_um": round(nwell.perimeter() * canvas.layout.dbu, 4),
        "nwell_pieces": nwell.count(),
    }
    return finish(cell, ports, figures=figures)


def netlist_lines(cell, params, tech):
    check(params, tech)
    lines = header(cell, params)
    lines.append(f".subckt {cell} {' '.join(PORTS)}")

    # Write one instance a PCell instance; source, drain and body all sit on TAP
    index = 1
    for _ in range(params.rows):
        for size in row_instances(params, tech):
            lines.append(f"XM{index} TAP GATE TAP TAP {MODEL} "
                         f"w={um(params.finger_w_um * size)} l={um(params.gate_l_um)} ng={size}")
            index += 1
    lines.append(".ends")
    return lines


def model_lines(variants, layer_data):
    # Write the drawn values of each variant as .param lines for the benches
    poly = layer_data.conductor("GatPoly").sheet_ohm
    contact = layer_data.via("Cont")
    if contact.lower != "GatPoly":
        raise ValueError(f"{layer_data.path}: VIA Cont joins {contact.lower}, not GatPoly")
    lines = [f"* models/mos_cap_array.lib: generated by {GENERATOR} via osstank.build; edit the parameters, not this file",
             f"* R_poly and R_contact from {layer_data.path.name}"]
    for name, params, built in variants:
        values = {
            "gate_area_um2": params.gate_area_um2,
            "finger_w_um": params.finger_w_um,
            "gate_l_um": params.gate_l_um,
            "fingers": params.fingers,
            "nwell_area_um2": built.figures["nwell_area_um2"],
            "nwell_edge_um": built.figures["nwell_edge_um"],
            "r_poly_ohm_sq": poly,
            "r_contact_ohm": contact.ohm,
        }
        lines.append(f"* {name}")
        lines += [f".param {name}_{key}={value:.10g}" for key, value in values.items()]
    return lines
