# Inversion-mode sg13_lv_pmos capacitor array
import math
from dataclasses import dataclass

import klayout.db as db

from .. import pcells, pmos_rows
from ..built import finish
from ..geometry import CUT_ABOVE, CUT_ENCLOSURE_UM, Box, dbu
from ..netlist import header, um
from ..values import positive, whole

PORTS = ("GATE", "TAP")
MODEL = "sg13_lv_pmos"
GENERATOR = "osstank.primitives.mos_cap_array"

# Inversion capacitance of sg13_lv_pmos at -1.2 V, tt, 27 C (12.32 fF/um2 on 40 fingers of 5 um x 0.5 um)
INVERSION_FF_UM2 = 12.3

# One-end gate contact limit
ONE_END_MAX_W_UM = 5.0

# Rail straps and TopMetal1 spines
STRAP_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
SPINE_MIN_W_UM = 2.0

# Spine strips and bridges
SLIT_MARGIN_UM = 2.0
BRIDGE_H_UM = 10.0
BRIDGE_PITCH_UM = 30.0

# Put the vias along a rail in short groups, because Magic's resistance extraction joins a merged run of vias
# at one point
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
        # Round up to mirrored pairs
        rows = math.ceil(self.fingers_needed / self.fingers_per_row)
        return rows + rows % 2

    @property
    def fingers(self):
        return self.rows * self.fingers_per_row

    @property
    def gate_area_um2(self):
        return round(self.fingers * self.finger_w_um * self.gate_l_um, 6)


def check(params, tech):
    # Refuse what cannot be drawn, naming the parameter and the rule
    for name in ("capacitance_pf", "cap_per_area_ff_um2", "gate_l_um", "finger_w_um"):
        positive(name, getattr(params, name))
    whole("fingers_per_row", params.fingers_per_row)

    l, w = params.gate_l_um, params.finger_w_um
    pcells.check_finger(tech, "pmos", "finger_w_um", w, "gate_l_um", l)
    if w > ONE_END_MAX_W_UM + 1e-9:
        raise ValueError(
            f"finger_w_um = {w} is above {ONE_END_MAX_W_UM} um: each gate is contacted at one end only, "
            f"where its poly (GatPoly RPSQ) adds R_poly W_f^2 / (3 A) to the series resistance and its "
            f"RC grows as W_f^2; a wider finger needs a contact at both ends, which this array does not draw")

    # Leave room between the two spines for TopMetal1's space
    well_w = well_width_um(params, tech)
    if spine_width_um(well_w, tech) < SPINE_MIN_W_UM - 1e-9:
        raise ValueError(
            f"fingers_per_row = {params.fingers_per_row} gives a well {well_w:.3f} um wide, too narrow for two "
            f"{SPINE_MIN_W_UM:.2f} um spines and the TopMetal1 space between them (TM1_b = {tech.rule('TM1_b')} um)")


def well_width_um(params, tech):
    # Columns, end diffusions and well
    column = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    pitch = pmos_rows.finger_pitch_um(params.gate_l_um, tech)
    return round(params.fingers_per_row * pitch + column + 2 * tech.rule("NW_c"), 6)


def spine_width_um(well_w, tech):
    return tech.snap_down((well_w - tech.rule("TM1_b")) / 2)


def row_instances(params, tech):
    # Split rows within pmos_maxNG
    most = int(tech.defaults["pmos_maxNG"])
    count = math.ceil(params.fingers_per_row / most)
    base, extra = divmod(params.fingers_per_row, count)
    return [base + 1] * extra + [base] * (count - extra)


def _via_groups(canvas, cell, cut, box):
    x = box.x1
    while x + VIA_GROUP_UM <= box.x2 + 1e-9:
        canvas.cut_array(cell, cut, Box(x, box.y1, x + VIA_GROUP_UM, box.y2))
        x = round(x + VIA_GROUP_PITCH_UM, 6)


def _top_vias(canvas, cell, box):
    # Place TopVia1 groups
    tech = canvas.tech
    size, space = tech.rule("TV1_a"), tech.rule("TV1_b")
    inner = box.grown(-max(tech.rule("TV1_c"), tech.rule("TV1_d")))
    rows = int((inner.height + space + 1e-9) // (size + space))
    group_w = 2 * size + space
    x = inner.x1
    while x + group_w <= inner.x2 + 1e-9:
        for column in range(2):
            for row in range(rows):
                x1 = round(x + column * (size + space), 6)
                y1 = round(inner.y1 + row * (size + space), 6)
                canvas.rect(cell, "TopVia1", Box(x1, y1, x1 + size, y1 + size))
        x = round(x + VIA_GROUP_PITCH_UM, 6)


def strip_limit_um(tech):
    # Widest TopMetal1 without slits
    return tech.rule("Slt_c") - SLIT_MARGIN_UM


def spine_pieces(tech, spine):
    # Split spine into strips
    limit = strip_limit_um(tech)
    space = tech.rule("TM1_b")
    count = math.ceil((spine.width + space) / (limit + space) - 1e-9)
    if count == 1:
        return [spine], []
    strip_w = tech.snap_down((spine.width - (count - 1) * space) / count)
    strips = []
    for k in range(count):
        x1 = round(spine.x1 + k * (strip_w + space), 6)
        strips.append(Box(x1, spine.y1, spine.x2 if k == count - 1 else round(x1 + strip_w, 6), spine.y2))

    # Repeat bridges from the centre
    centre = spine.center[1]
    half = BRIDGE_H_UM / 2
    bridges = []
    offset = 0.0
    while centre + offset + half <= spine.y2 + 1e-9:
        for y in ((centre,) if offset == 0 else (centre + offset, centre - offset)):
            low = tech.snap_down(y - half)
            bridges.append(Box(spine.x1, low, spine.x2, round(low + BRIDGE_H_UM, 6)))
        offset += BRIDGE_PITCH_UM
    return strips, bridges


def gate_spine(built):
    # GATE spine, full height
    label = built.port("GATE").box
    return Box(label.x1, built.box.y1, label.x2, built.box.y2)


def gate_straps(canvas, built):
    # Find straps under GATE TopVia1
    spine = gate_spine(built)
    cuts = db.Region(built.cell.begin_shapes_rec(canvas.index("TopVia1"))) & db.Region(spine.to_db())
    straps = db.Region(built.cell.begin_shapes_rec(canvas.index("Metal5"))).merged()
    return sorted((Box.from_db(piece.bbox()) for piece in straps.interacting(cuts).each()), key=lambda box: box.y1)


def build(canvas, params, name="mos_cap_array"):
    tech = canvas.tech
    check(params, tech)
    cell = canvas.layout.create_cell(name)
    w, l = params.finger_w_um, params.gate_l_um
    sizes = row_instances(params, tech)
    variants = {size: pcells.pmos(canvas, w, l, size) for size in sorted(set(sizes))}

    # Measure the row PCell
    shapes = pmos_rows.measure(canvas, variants[sizes[0]], sizes[0], l)
    columns, gates, pitch = shapes.columns, shapes.gates, shapes.pitch
    row_x2 = shapes.row_end_um(params.fingers_per_row)

    # Size the gaps
    cont, cont_space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    poly_enclosure, m1_endcap = tech.rule("Cnt_d"), tech.rule("M1_c1")
    tap_w = pmos_rows.tap_width_um(tech)
    tap_gap = pmos_rows.tap_gap_um(tech, shapes)
    contact_low = tech.snap_up(max(shapes.column_top_um + tech.rule("M1_b") + m1_endcap, tech.rule("Cnt_e")))
    contact_space = max(cont_space, 2 * poly_enclosure + tech.rule("Gat_b"))
    gate_gap = round(2 * contact_low + 2 * cont + contact_space, 6)

    # Stack taps, rows, rails
    tap_rails, gate_rails, row_y = pmos_rows.stack(params.rows // 2, tap_w, tap_gap, w, gate_gap)

    # Place the rows
    for y_row in row_y:
        start = 0
        for size in sizes:
            cell.insert(db.CellInstArray(variants[size].cell_index(), db.Trans(dbu(start * pitch), dbu(y_row))))
            start += size

    # Contact each gate once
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

        # Keep the gap p-type
        pmos_rows.gap_implant(canvas, cell, shapes, row_x2, (low, high))

    # Tie columns to tap strips
    pmos_rows.place_taps(canvas, cell, row_x2, tap_w, tap_rails)
    tap_metal = []
    for index, (low, high) in enumerate(tap_rails):
        below = low - tap_gap if index > 0 else low
        above = high + tap_gap if index < len(tap_rails) - 1 else high
        tap_metal.append(canvas.rect(cell, "Metal1", Box(columns[0].x1, below, row_x2 - columns[0].x1, above)))

    # Cover with one n-well
    well = pmos_rows.cover_well(canvas, cell, shapes, row_x2, tap_rails)

    # Strap every rail
    if abs(well.width - well_width_um(params, tech)) > 1e-6:
        raise RuntimeError(f"n-well {well.width} um wide, not the {well_width_um(params, tech)} um that check() assumed")
    rails = sorted([((low + high) / 2, "TAP", metal) for (low, high), metal in zip(tap_rails, tap_metal)]
                   + [(metal.center[1], "GATE", metal) for metal in gate_metal], key=lambda rail: rail[0])

    # Space the straps by Mn_f although Mn_e would do, because closer sidewalls add capacitance across the
    # array and raise the off-state series resistance
    gap = tech.rule("Mn_f")
    edges = [well.y1] + [(lower[0] + upper[0]) / 2 for lower, upper in zip(rails, rails[1:])] + [well.y2]
    straps = {"TAP": [], "GATE": []}
    for index, (_, net, rail) in enumerate(rails):
        low = edges[index] if index == 0 else tech.snap_up(edges[index] + gap / 2)
        high = edges[index + 1] if index == len(rails) - 1 else tech.snap_down(edges[index + 1] - gap / 2)
        strap = Box(well.x1, low, well.x2, high)
        for metal in STRAP_METALS:
            canvas.rect(cell, metal, strap)
        shared = Box(max(rail.x1, strap.x1), max(rail.y1, strap.y1), min(rail.x2, strap.x2), min(rail.y2, strap.y2))
        _via_groups(canvas, cell, "Via1", shared.grown(-CUT_ENCLOSURE_UM))
        for metal in STRAP_METALS[:-1]:
            _via_groups(canvas, cell, CUT_ABOVE[metal], strap.grown(-CUT_ENCLOSURE_UM))
        straps[net].append(strap)

    # Feed nets from spines
    spine_w = spine_width_um(well.width, tech)
    middle = well.center[0]
    tap_x2 = tech.snap_down(middle - tech.rule("TM1_b") / 2)
    gate_x1 = tech.snap_up(middle + tech.rule("TM1_b") / 2)
    spines = {"TAP": Box(round(tap_x2 - spine_w, 6), well.y1, tap_x2, well.y2),
              "GATE": Box(gate_x1, well.y1, round(gate_x1 + spine_w, 6), well.y2)}
    ports = []
    for net in ("GATE", "TAP"):
        strips, bridges = spine_pieces(tech, spines[net])
        for strip in strips:
            for strap in straps[net]:
                _top_vias(canvas, cell, Box(strip.x1, strap.y1, strip.x2, strap.y2))
        for piece in strips + bridges:
            canvas.rect(cell, "TopMetal1", piece)
        ports.append(canvas.label(cell, "TopMetal1", net, bridges[0] if bridges else strips[0]))

    figures = {
        "gate_area_um2": params.gate_area_um2,
        "fingers": params.fingers,
        "rows": params.rows,
        "instances": params.rows * len(sizes),
        "gate_capacitance_pf": round(params.gate_area_um2 * params.cap_per_area_ff_um2 / 1000, 4),
        **pmos_rows.well_figures(canvas, cell),
    }
    return finish(cell, ports, figures=figures)


def netlist_lines(cell, params, tech):
    check(params, tech)
    lines = header(cell, params)
    lines.append(f".subckt {cell} {' '.join(PORTS)}")

    # Write one instance a PCell
    index = 1
    for _ in range(params.rows):
        for size in row_instances(params, tech):
            lines.append(f"XM{index} TAP GATE TAP TAP {MODEL} "
                         f"w={um(params.finger_w_um * size)} l={um(params.gate_l_um)} ng={size}")
            index += 1
    lines.append(".ends")
    return lines


def model_lines(variants, layer_data):
    # Write drawn values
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
