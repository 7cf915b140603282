# Inversion-mode sg13_lv_pmos varactor pair
import math
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from .. import pcells, pmos_rows
from ..built import finish
from ..geometry import CUT_ENCLOSURE_UM, Box, dbu
from ..netlist import header, um
from ..values import positive, text, whole

PORTS = ("GP", "GN", "VTUNE", "VDD")
MODEL = "sg13_lv_pmos"
GATE_NETS = {"A": "GP", "B": "GN"}
SWAP = {"A": "B", "B": "A"}

# One-end gate contact limit
ONE_END_MAX_W_UM = 5.0

# Wiring sizes in um
COLUMN_W = 0.21
BAR_W = 0.5
SPINE_MAX_W = 2.0
VIA2_SPINE_MIN_W = 0.29

# Make the gate rails tall enough for two rows of Via2 under each spine, and space them wider than the minimum
# from each other and from the rows' straps. A single row of Via2 adds series wiring, and the rails' coupling is
# capacitance that does not tune
RAIL_H = 0.8
RAIL_SPACE = 0.6
RAIL_CLEAR = 0.4

# Order the spines so that a half turn about the cell's centre takes each GP spine onto a GN spine, which
# gives both halves the same wiring
SPINE_ORDER = ("VTUNE", "GP", "GN", "GP", "GN", "VTUNE")

# Gate straps across the middle
STRAP_LAYER = "Metal4"
STRAP_H = 3.0
STRAP_SPACE = 0.6


@dataclass(frozen=True)
class VaractorArrayParams:
    finger_w_um: float = 2.0
    gate_l_um: float = 0.3
    fingers_per_half: int = 80
    fingers_per_row: int = 40
    dummies: int = 2
    pattern: str = "ABBA"

    @property
    def rows(self):
        return 2 * self.fingers_per_half // self.fingers_per_row

    @property
    def half_w_um(self):
        return round(self.finger_w_um * self.fingers_per_half, 6)

    @property
    def dummy_fingers(self):
        return 2 * self.dummies * self.rows

    @property
    def gate_area_um2(self):
        return round(self.fingers_per_half * self.finger_w_um * self.gate_l_um, 6)


def columns(params):
    # Pattern pairs, alternately swapped
    base = params.pattern
    repeated = (base * math.ceil(params.fingers_per_row / len(base)))[:params.fingers_per_row]
    pairs = []
    for pair in range(params.rows // 2):
        pairs.append(repeated if pair % 2 == 0 else "".join(SWAP[letter] for letter in repeated))
    return pairs


def centroids(params):
    # Find the halves' centroids
    sums = {"A": [Fraction(0), Fraction(0), 0], "B": [Fraction(0), Fraction(0), 0]}
    for pair, sequence in enumerate(columns(params)):
        for index, half in enumerate(sequence):
            for row in (2 * pair, 2 * pair + 1):
                total = sums[half]
                total[0] += index
                total[1] += row
                total[2] += 1
    return {half: (x / count, y / count) for half, (x, y, count) in sums.items()}


def check(params, tech):
    # Refuse what cannot be drawn, naming the parameter and the rule
    positive("finger_w_um", params.finger_w_um)
    positive("gate_l_um", params.gate_l_um)
    whole("fingers_per_half", params.fingers_per_half)
    whole("fingers_per_row", params.fingers_per_row, least=2)
    whole("dummies", params.dummies, least=0)
    l, w = params.gate_l_um, params.finger_w_um
    pcells.check_finger(tech, "pmos", "finger_w_um", w, "gate_l_um", l)
    if w > ONE_END_MAX_W_UM + 1e-9:
        raise ValueError(
            f"finger_w_um = {w} is above {ONE_END_MAX_W_UM} um: each gate is contacted at one end only, and its "
            f"poly adds R_poly W_f^2 / (3 A) to the series resistance")

    # Keep rows in pairs around a gate gap and each PCell within its finger limit
    if (2 * params.fingers_per_half) % (2 * params.fingers_per_row):
        raise ValueError(
            f"fingers_per_row = {params.fingers_per_row} does not fill whole pairs of rows with "
            f"2 x {params.fingers_per_half} fingers (rows come in pairs that share a gate gap)")
    most = int(tech.defaults["pmos_maxNG"])
    if params.fingers_per_row + 2 * params.dummies > most:
        raise ValueError(
            f"fingers_per_row = {params.fingers_per_row} with {params.dummies} dummies a side exceeds "
            f"{most} gates in one PCell (pmos_maxNG)")

    # Need one common centroid of the two halves
    if set(text("pattern", params.pattern)) != {"A", "B"}:
        raise ValueError(f"pattern = '{params.pattern}' must hold exactly the halves A and B")
    counts = {half: sum(sequence.count(half) for sequence in columns(params)) for half in "AB"}
    if counts["A"] != counts["B"]:
        raise ValueError(f"pattern = '{params.pattern}' gives the halves unequal columns {counts}")
    found = centroids(params)
    if found["A"] != found["B"]:
        raise ValueError(
            f"pattern = '{params.pattern}' with fingers_per_row = {params.fingers_per_row} does not give "
            f"A and B a common centroid (A at {tuple(map(float, found['A']))}, B at {tuple(map(float, found['B']))})")

    # Leave room for the spines' Via2 between their neighbours
    if spine_width_um(params, tech) < VIA2_SPINE_MIN_W - 1e-9:
        raise ValueError(
            f"fingers_per_row = {params.fingers_per_row} leaves spines narrower than {VIA2_SPINE_MIN_W} um, "
            f"too narrow for Via2 (Vn_a + 2 x 0.05 um) with Metal3 space Mn_b between six spines")


def spine_width_um(params, tech):
    # Spines run side by side over the whole array: Mn_e beside a spine wider than Mn_e_w, else Mn_b.
    # The 0.01 um leaves room for snapping each edge
    pitch = (params.fingers_per_row - 1) * pmos_rows.finger_pitch_um(params.gate_l_um, tech) / 6
    wide = tech.snap_down(pitch - tech.rule("Mn_e") - 0.01)
    if wide > tech.rule("Mn_e_w") + 1e-9:
        return min(SPINE_MAX_W, wide)
    return min(tech.rule("Mn_e_w"), tech.snap_down(pitch - tech.rule("Mn_b") - 0.01))


def build(canvas, params, name="varactor_array"):
    tech = canvas.tech
    check(params, tech)
    cell = canvas.layout.create_cell(name)
    w, l = params.finger_w_um, params.gate_l_um
    total = params.fingers_per_row + 2 * params.dummies
    row_cell = pcells.pmos(canvas, w, l, total)

    # Measure the row PCell
    shapes = pmos_rows.measure(canvas, row_cell, total, l)
    metal, gates, pitch = shapes.columns, shapes.gates, shapes.pitch
    row_x2 = shapes.row_end_um(total)

    # Size the gaps
    cont, poly_enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_d")
    tap_w = pmos_rows.tap_width_um(tech)
    tap_gap = pmos_rows.tap_gap_um(tech, shapes)
    rail_clear = tech.snap_up(max(RAIL_CLEAR, tech.rule("M1_b"), tech.rule("Mn_b"), tech.rule("Cnt_e") - (RAIL_H - cont) / 2))
    rail_space = tech.snap_up(max(RAIL_SPACE, tech.rule("M1_b"), tech.rule("Mn_b")))
    gate_gap = round(2 * rail_clear + 2 * RAIL_H + rail_space, 6)

    # Stack taps, rows and gaps
    tap_rails, gaps, row_y = pmos_rows.stack(params.rows // 2, tap_w, tap_gap, w, gate_gap)

    # Place one PCell a row
    for y_row in row_y:
        cell.insert(db.CellInstArray(row_cell.cell_index(), db.Trans(0, dbu(y_row))))

    # Strap columns to VTUNE bars
    column_x = [metal[0].center[0] + index * pitch for index in range(total + 1)]
    half_column = COLUMN_W / 2
    tune_straps = []
    for y_row in row_y:
        for x in column_x:
            strap = canvas.rect(cell, "Metal1", Box(x - half_column, y_row, x + half_column, round(y_row + w, 6)))
            canvas.cut_array(cell, "Via1", strap.grown(-tech.rule("V1_c"), -tech.rule("V1_c1")))
        tune_straps.append(canvas.rect(
            cell, "Metal2", Box(column_x[0] - half_column, y_row, column_x[-1] + half_column, round(y_row + w, 6))))

    # Size gate pads
    gate_x = [round(gates[0].center[0] + index * pitch, 6) for index in range(total)]
    m1_endcap = tech.rule("M1_c1")
    half_pad = max(l, cont + 2 * poly_enclosure) / 2

    # Stack two contacts on each pad, because one pad feeds both fingers of its column and a single contact is
    # a large share of the series resistance
    cont_space = tech.rule("Cnt_b")
    stacked = round(2 * cont + cont_space, 6)
    if stacked + 2 * poly_enclosure > RAIL_H - 2 * m1_endcap + 1e-9:
        raise RuntimeError(f"two contacts need {stacked + 2 * poly_enclosure} um of pad, more than the {RAIL_H} um rail holds")

    active = gate_x[params.dummies:params.dummies + params.fingers_per_row]
    rails = {"GP": [], "GN": []}
    dummy_stubs = []
    for pair, (low, high) in enumerate(gaps):
        rail_y = {"GP": round(low + rail_clear, 6), "GN": round(low + rail_clear + RAIL_H + rail_space, 6)}
        sequence = "D" * params.dummies + columns(params)[pair] + "D" * params.dummies

        # Contact gates and dummies
        dummy_net = "GP" if pair % 2 == 0 else "GN"
        for x, half in zip(gate_x, sequence):
            net = dummy_net if half == "D" else GATE_NETS[half]
            contact_y = round(rail_y[net] + (RAIL_H - stacked) / 2, 6)
            contacts = [Box(x - cont / 2, contact_y, x + cont / 2, contact_y + cont),
                        Box(x - cont / 2, contact_y + cont + cont_space, x + cont / 2, contact_y + stacked)]
            pad = Box(x - half_pad, contact_y - poly_enclosure, x + half_pad, contact_y + stacked + poly_enclosure)
            canvas.rect(cell, "GatPoly", Box(x - l / 2, low, x + l / 2, high))
            canvas.rect(cell, "GatPoly", pad)
            for contact in contacts:
                canvas.rect(cell, "Cont", contact)
        for net, y1 in rail_y.items():
            rail = Box(active[0] - cont / 2 - m1_endcap, y1, active[-1] + cont / 2 + m1_endcap, round(y1 + RAIL_H, 6))
            canvas.rect(cell, "Metal1", rail)
            canvas.rect(cell, "Metal2", rail)
            canvas.cut_array(cell, "Via1", rail.grown(-CUT_ENCLOSURE_UM))
            rails[net].append(rail)
        if params.dummies:
            y1 = rail_y[dummy_net]
            dummy_stubs.append((y1, round(y1 + RAIL_H, 6)))

        # Keep the gap p-type
        pmos_rows.gap_implant(canvas, cell, shapes, row_x2, (low, high))

    # Place n+ tap strips
    pmos_rows.place_taps(canvas, cell, row_x2, tap_w, tap_rails)

    # Wire VDD bars
    bar_space = max(tech.rule("M1_b"), tech.rule("M1_e"))
    left_x2 = tech.snap_down(column_x[0] - half_column - bar_space)
    right_x1 = tech.snap_up(column_x[-1] + half_column + bar_space)
    bars = [Box(round(left_x2 - BAR_W, 6), tap_rails[0][0], left_x2, tap_rails[-1][1]),
            Box(right_x1, tap_rails[0][0], round(right_x1 + BAR_W, 6), tap_rails[-1][1])]
    for bar in bars:
        canvas.rect(cell, "Metal1", bar)
    for low, high in tap_rails:
        canvas.rect(cell, "Metal1", Box(bars[0].x1, low, bars[1].x2, high))
    if params.dummies:
        inner_left = gate_x[params.dummies - 1] + cont / 2 + m1_endcap
        inner_right = gate_x[-params.dummies] - cont / 2 - m1_endcap
        for y1, y2 in dummy_stubs:
            canvas.rect(cell, "Metal1", Box(bars[0].x1, y1, inner_left, y2))
            canvas.rect(cell, "Metal1", Box(inner_right, y1, bars[1].x2, y2))

    # Cover with one n-well
    pmos_rows.cover_well(canvas, cell, shapes, row_x2, tap_rails)

    # Run spines, right half mirrored
    spine_w = spine_width_um(params, tech)
    span = (active[0], active[-1])
    middle_x = (span[0] + span[1]) / 2
    spines = {"GP": [], "GN": [], "VTUNE": []}
    bottom, top = tap_rails[0][0], tap_rails[-1][1]
    placed = []
    for index in range(len(SPINE_ORDER) // 2):
        centre = span[0] + (span[1] - span[0]) * (2 * index + 1) / (2 * len(SPINE_ORDER))
        x1 = tech.snap_down(centre - spine_w / 2)
        placed.append((x1, round(x1 + spine_w, 6)))
    placed += [(round(2 * middle_x - x2, 6), round(2 * middle_x - x1, 6)) for x1, x2 in reversed(placed)]
    for (x1, x2), net in zip(placed, SPINE_ORDER):
        spine = canvas.rect(cell, "Metal3", Box(x1, bottom, x2, top))
        spines[net].append(spine)
        lands = tune_straps if net == "VTUNE" else rails[net]
        for land in lands:
            canvas.cut_array(cell, "Via2", Box(spine.x1, land.y1, spine.x2, land.y2).grown(-CUT_ENCLOSURE_UM))

    # Join each gate's spines on Metal4. Double each spine in Metal4 from its strap to the array's edge, because
    # the Via3 under the strap alone adds series resistance
    middle_y = (bottom + top) / 2
    low_y2 = tech.snap_down(middle_y - STRAP_SPACE / 2)
    low = (round(low_y2 - STRAP_H, 6), low_y2)
    straps = {}
    for net, (y1, y2) in {"GP": low, "GN": (round(2 * middle_y - low[1], 6), round(2 * middle_y - low[0], 6))}.items():
        joined = spines[net]
        strap = canvas.rect(cell, STRAP_LAYER, Box(joined[0].x1, y1, joined[-1].x2, y2))
        for spine in joined:
            doubled = Box(spine.x1, bottom, spine.x2, y2) if net == "GP" else Box(spine.x1, y1, spine.x2, top)
            canvas.rect(cell, STRAP_LAYER, doubled)
            canvas.cut_array(cell, "Via3", doubled.grown(-CUT_ENCLOSURE_UM))
        straps[net] = strap

    # Label ports
    ports = [canvas.label(cell, STRAP_LAYER, net, straps[net]) for net in ("GP", "GN")]
    ports.append(canvas.label(cell, "Metal3", "VTUNE", spines["VTUNE"][0]))
    ports.append(canvas.label(cell, "Metal1", "VDD", bars[0]))

    figures = {
        "gate_area_um2": params.gate_area_um2,
        "fingers_per_half": params.fingers_per_half,
        "dummy_fingers": params.dummy_fingers,
        "rows": params.rows,
        **pmos_rows.well_figures(canvas, cell),
    }
    return finish(cell, ports, figures=figures)


def netlist_lines(cell, params, tech):
    check(params, tech)
    lines = header(cell, params)
    lines.append(f".subckt {cell} {' '.join(PORTS)}")

    # Write one instance a half
    for half, gate in GATE_NETS.items():
        lines.append(f"XM{half} VTUNE {gate} VTUNE VDD {MODEL} "
                     f"w={um(params.half_w_um)} l={um(params.gate_l_um)} ng={params.fingers_per_half}")

    # Hold dummies off
    if params.dummies:
        lines.append(f"XMD VTUNE VDD VTUNE VDD {MODEL} w={um(params.finger_w_um * params.dummy_fingers)} "
                     f"l={um(params.gate_l_um)} ng={params.dummy_fingers}")
    lines.append(".ends")
    return lines
