# DC-blocked NMOS band switch
import math
from dataclasses import dataclass
from types import SimpleNamespace

import klayout.db as db

from .. import pcells
from ..built import finish
from ..geometry import Box, dbu
from ..netlist import header, um
from ..tech import layer_data
from ..values import number, whole
from . import guard_ring, mos_cap_array, rppd_array

PORTS = ("TP", "TN", "BAND", "BANDB", "VSS")
MODEL = "sg13_lv_nmos"
GENERATOR = "osstank.primitives.band_switch"

# Keep the stripes over the diffusion on Metal1 and Metal2 and as narrow as Via1 allows, because every metal
# there adds drain-source capacitance across the off switch
STRIPE_W_UM = 0.21
STRIPE_METALS = ("Metal2",)
PLATE_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
STRIPE_CUTS = ("Via1", "Via2", "Via3", "Via4")

# Plate gap and wire widths
PLATE_GAP_UM = 0.3
JOIN_W_UM = 0.5
BAND_W_UM = 0.5

# Ring, well and resistor clearances
RING_CLEARANCE_UM = 1.0
WELL_CLEARANCE_UM = 0.6
RESISTOR_GAP_UM = 0.5

# Space cuts wider than Magic's merge distance (0.22 um for Via1 to Via4, 0.42 um for TopVia1), so that its
# resistance extraction sees every cut where it is drawn
STRIPE_CUT_SPACE_UM = 0.23
TOP_CUT_SPACE_UM = 0.45

# TopVia1 columns over each plate
TOP_CUT_COLUMNS = 3


@dataclass(frozen=True)
class BandSwitchParams:
    finger_w_um: float = 5.0
    fingers: int = 180
    gate_l_um: float = 0.13
    capacitor: mos_cap_array.MosCapArrayParams = mos_cap_array.MosCapArrayParams(
        capacitance_pf=64.0, gate_l_um=0.5, finger_w_um=5.0, fingers_per_row=116)
    resistor: rppd_array.RppdArrayParams = rppd_array.RppdArrayParams(target_kohm=20.0, w_um=0.5, units=3)
    ring_w_um: float = 0.78

    @property
    def switch_w_um(self):
        return round(self.finger_w_um * self.fingers, 6)


def _part(name, check, *arguments):
    # Name the part in a refusal from its own generator
    try:
        return check(*arguments)
    except ValueError as error:
        raise ValueError(f"{name}.{error}") from None


def check(params, tech):
    # Refuse what cannot be drawn, naming the parameter and the rule
    w = number("finger_w_um", params.finger_w_um)
    l = number("gate_l_um", params.gate_l_um)
    fingers = whole("fingers", params.fingers)
    pcells.check_finger(tech, "nmos", "finger_w_um", w, "gate_l_um", l)
    if fingers % 2:
        raise ValueError(
            f"fingers = {fingers} is odd: both outer columns must be sources, so that the PCell instances "
            f"share source columns and the drains all face the TP side")
    guard_ring.check_width(params.ring_w_um, tech)

    # Check each part with its own generator's rules
    if not isinstance(params.capacitor, mos_cap_array.MosCapArrayParams):
        raise ValueError(f"capacitor = {params.capacitor!r} is not a MosCapArrayParams")
    if not isinstance(params.resistor, rppd_array.RppdArrayParams):
        raise ValueError(f"resistor = {params.resistor!r} is not a RppdArrayParams")
    _part("capacitor", mos_cap_array.check, params.capacitor, tech)
    layout = _part("resistor", rppd_array.check, params.resistor, tech)
    if layout.units % 2 == 0:
        raise ValueError(
            f"resistor.units = {layout.units} is even: A and B must sit at opposite ends of the array, "
            f"A towards the switch and B towards the cell's lower edge")
    return instance_sizes(params, tech)


def instance_sizes(params, tech):
    # Split into even PCell instances
    most = int(tech.defaults["nmos_maxNG"]) // 2
    pairs = params.fingers // 2
    count = math.ceil(pairs / most)
    base, extra = divmod(pairs, count)
    return [2 * (base + 1)] * extra + [2 * base] * (count - extra)


def _cuts(canvas, cell, cut, box, size, space):
    # Centre and count cuts
    tech = canvas.tech
    columns = int((box.width + space + 1e-9) // (size + space))
    rows = int((box.height + space + 1e-9) // (size + space))
    if columns < 1 or rows < 1:
        return 0
    x0 = tech.snap(box.x1 + (box.width - columns * size - (columns - 1) * space) / 2)
    y0 = tech.snap(box.y1 + (box.height - rows * size - (rows - 1) * space) / 2)
    for row in range(rows):
        for column in range(columns):
            x = round(x0 + column * (size + space), 6)
            y = round(y0 + row * (size + space), 6)
            canvas.rect(cell, cut, Box(x, y, x + size, y + size))
    return columns * rows


def _plate_cuts(canvas, cell, box):
    # Space the plate's cuts at Vn_b1, because Magic keeps cuts that far apart as single cuts
    tech = canvas.tech
    size, space = tech.rule("Vn_a"), tech.rule("Vn_b1")
    inner = box.grown(-tech.rule("Mn_c1"))
    return {cut: _cuts(canvas, cell, cut, inner, size, space) for cut in ("Via2", "Via3", "Via4")}


def _strip_labels(canvas, built):
    # Drop the part's labels, because its ports are inner nets of the switch
    for port in built.ports:
        for purpose in ("text", "pin"):
            built.cell.shapes(canvas.index(port.layer, purpose)).clear()


class Frame:
    # Map the switch's frame
    def __init__(self, trans):
        self.trans = trans

    def box(self, box):
        return Box.from_db(box.to_db().transformed(self.trans))

    def rect(self, canvas, cell, layer, box):
        return canvas.rect(cell, layer, self.box(box))


def _region(canvas, cell, layer):
    return db.Region(cell.begin_shapes_rec(canvas.index(layer))).merged()


def _ring_frame(canvas, resistor):
    # Find the resistor's ring box
    vss = resistor.port("VSS").box
    for piece in _region(canvas, resistor.cell, "Metal1").each():
        box = Box.from_db(piece.bbox())
        if box.x1 <= vss.x1 + 1e-6 and box.x2 >= vss.x2 - 1e-6 and box.y1 <= vss.y1 + 1e-6:
            return box
    raise RuntimeError(f"{resistor.cell.name}: no Metal1 ring frame around its VSS label")


def build(canvas, params, name="band_switch"):
    tech = canvas.tech
    sizes = check(params, tech)
    cell = canvas.layout.create_cell(name)
    w, l = params.finger_w_um, params.gate_l_um
    stripe = STRIPE_W_UM

    # Draw capacitor and resistor subcells
    capacitor = mos_cap_array.build(canvas, params.capacitor, f"{name}_capacitor")
    resistor = rppd_array.build(canvas, params.resistor, f"{name}_resistor")
    for part in (capacitor, resistor):
        _strip_labels(canvas, part)

    # Measure the switch PCell
    variants = {size: pcells.nmos(canvas, w, l, size) for size in sorted(set(sizes))}
    probe = variants[sizes[0]]
    columns = pcells.shapes_um(canvas, probe, "Metal1")
    gates = pcells.shapes_um(canvas, probe, "GatPoly")
    activ = pcells.shapes_um(canvas, probe, "Activ")
    if len(columns) != sizes[0] + 1 or len(gates) != sizes[0] or len(activ) != 1:
        raise RuntimeError(f"nmos PCell gave {len(columns)} columns and {len(gates)} gates for ng={sizes[0]}")
    activ = activ[0]
    if abs(activ.x1) > 1e-9 or abs(activ.y1) > 1e-9 or abs(activ.height - w) > 1e-9:
        raise RuntimeError(f"nmos PCell diffusion is not {w} um tall from the origin: {activ}")
    if abs(columns[0].y1) > 1e-9 or abs(columns[0].y2 - w) > 1e-9:
        raise RuntimeError(f"nmos PCell columns do not span the diffusion: {columns[0]}")
    pitch = round(columns[1].center[0] - columns[0].center[0], 6)
    column_x = [round(columns[0].center[0] + k * pitch, 6) for k in range(params.fingers + 1)]
    gate_x = [round(gates[0].center[0] + k * pitch, 6) for k in range(params.fingers)]
    row_x2 = round(params.fingers * pitch + activ.width - sizes[0] * pitch, 6)

    # Size gate bars and rails
    cont, poly_enclosure, m1_endcap = tech.rule("Cnt_a"), tech.rule("Cnt_d"), tech.rule("M1_c1")
    contact_low = max(tech.rule("M1_b") + m1_endcap, tech.rule("Cnt_e"))
    bar = (round(contact_low - poly_enclosure, 6), round(contact_low + cont + poly_enclosure, 6))
    rail = (round(contact_low - m1_endcap, 6), round(contact_low + cont + m1_endcap, 6))

    # Keep the rails' join M1_e from the first column, because it is wider than M1_e_w
    join_x2 = round(column_x[0] - stripe / 2 - tech.rule("M1_e"), 6)
    join_x1 = round(join_x2 - JOIN_W_UM, 6)

    # Size the ring
    content = Box(join_x1, -bar[1], row_x2, w + bar[1])
    inner = content.grown(RING_CLEARANCE_UM)
    inner = Box(tech.snap(inner.x1), tech.snap(inner.y1), tech.snap(inner.x2), tech.snap(inner.y2))
    ring = inner.grown(params.ring_w_um)

    # Set the capacitors' distance
    metal_gap = tech.rule("Mn_f")
    top_size, top_m5, top_tm1 = tech.rule("TV1_a"), tech.rule("TV1_c"), tech.rule("TV1_d")
    landing = metal_gap + top_m5 + TOP_CUT_COLUMNS * top_size + (TOP_CUT_COLUMNS - 1) * TOP_CUT_SPACE_UM + top_tm1
    frame = _ring_frame(canvas, resistor)
    ring_reach = ring.y2 - w + WELL_CLEARANCE_UM
    resistor_reach = frame.width + RESISTOR_GAP_UM / 2 + WELL_CLEARANCE_UM - w / 2
    reach = tech.snap_up(max(landing + PLATE_GAP_UM, ring_reach, resistor_reach))
    plate_w = round(reach - PLATE_GAP_UM - metal_gap, 6)

    # Stack switch over resistors
    resistor_box = resistor.box
    switch_y = round(resistor_box.height + RESISTOR_GAP_UM - ring.x1, 6)
    trans = db.Trans(db.Trans.R90, dbu(w / 2), dbu(switch_y))
    switch = Frame(trans)

    # Place switch instances
    start = 0
    for size in sizes:
        cell.insert(db.CellInstArray(variants[size].cell_index(), trans * db.Trans(dbu(start * pitch), 0)))
        start += size

    # Stripe columns to the plates
    via_column = 0
    for k, x in enumerate(column_x):
        drain = k % 2 == 1
        x1, x2 = round(x - stripe / 2, 6), round(x + stripe / 2, 6)
        switch.rect(canvas, cell, "Metal1", Box(x1, 0.0, x2, w))
        reach_box = Box(x1, 0.0, x2, w + PLATE_GAP_UM + plate_w) if drain else \
            Box(x1, -(PLATE_GAP_UM + plate_w), x2, w)
        for metal in STRIPE_METALS:
            switch.rect(canvas, cell, metal, reach_box)
        via_box = Box(x - tech.rule("V1_a") / 2, tech.rule("V1_c1"), x + tech.rule("V1_a") / 2, w - tech.rule("V1_c1"))
        for cut in STRIPE_CUTS[:len(STRIPE_METALS)]:
            placed = _cuts(canvas, cell, cut, switch.box(via_box), tech.rule("V1_a" if cut == "Via1" else "Vn_a"),
                           STRIPE_CUT_SPACE_UM)
            if cut == "Via1":
                via_column = placed

    # Contact gates at both ends
    for sign in (1, -1):
        def across(low, high):
            return (w + low, w + high) if sign > 0 else (-high, -low)
        poly = across(*bar)
        switch.rect(canvas, cell, "GatPoly", Box(round(gate_x[0] - cont / 2 - poly_enclosure, 6), poly[0],
                                             round(gate_x[-1] + cont / 2 + poly_enclosure, 6), poly[1]))
        contact = across(contact_low, contact_low + cont)
        for x in gate_x:
            switch.rect(canvas, cell, "Cont", Box(x - cont / 2, contact[0], x + cont / 2, contact[1]))
        metal = across(*rail)
        switch.rect(canvas, cell, "Metal1", Box(join_x1, metal[0], round(gate_x[-1] + cont / 2 + m1_endcap, 6), metal[1]))

    # Join the gate rails
    switch.rect(canvas, cell, "Metal1", Box(join_x1, -rail[1], join_x2, w + rail[1]))

    # Stack BAND up to Metal3
    band_x2 = round(column_x[0] - stripe / 2 - tech.rule("Mn_b"), 6)
    band_stack = switch.box(Box(join_x1, w / 2 - BAND_W_UM, band_x2, w / 2 + BAND_W_UM))
    canvas.via_stack(cell, band_stack, "Metal1", "Metal3")

    # Ring the switch
    ring_box = switch.box(ring)
    inner_box = switch.box(inner)
    guard_ring.draw(canvas, cell, guard_ring.GuardRingParams(
        inner_w_um=round(inner_box.width, 6), inner_h_um=round(inner_box.height, 6), ring_w_um=params.ring_w_um),
        origin=(inner_box.x1, inner_box.y1))

    # Lay SP and SN plates
    plates = {"SP": switch.box(Box(ring.x1, w + PLATE_GAP_UM, ring.x2, w + PLATE_GAP_UM + plate_w)),
              "SN": switch.box(Box(ring.x1, -(PLATE_GAP_UM + plate_w), ring.x2, -PLATE_GAP_UM))}
    plate_cuts = {}
    for net, plate in plates.items():
        for metal in PLATE_METALS:
            canvas.rect(cell, metal, plate)
        plate_cuts[net] = _plate_cuts(canvas, cell, plate)

    # Place capacitors, GATE spines inward
    edge = round(w / 2 + reach, 6)
    cap_box = capacitor.box
    left = db.Trans(dbu(-edge - cap_box.x2), dbu(-cap_box.y1))
    right = db.Trans(db.Trans.M90, 0, 0) * left
    for trans_cap in (left, right):
        cell.insert(db.CellInstArray(capacitor.cell.cell_index(), trans_cap))
    spine = mos_cap_array.gate_spine(capacitor)
    strip_w = mos_cap_array.spine_pieces(tech, spine)[0][-1].width
    straps = mos_cap_array.gate_straps(canvas, capacitor)

    # Extend each GATE spine over its plate on TopMetal1. Keep the extension and the spine's last strip within
    # the slit limit together, because they merge into one TopMetal1 shape
    limit = mos_cap_array.strip_limit_um(tech)
    tm1_reach = min(landing - metal_gap, tech.snap_down(limit - strip_w - (cap_box.x2 - spine.x2) - metal_gap))
    if tm1_reach < top_m5 + top_size + top_tm1:
        raise RuntimeError(f"{name}: the capacitor's {strip_w} um strip leaves no room for TopVia1 within the slit limit")
    top_cuts, bridge_h = {}, {}
    for net, trans_cap, sign in (("SP", left, -1), ("SN", right, 1)):
        plate = plates[net]
        placed = Frame(trans_cap).box(spine)
        well_x = sign * edge
        overlap = Box(placed.x1, max(plate.y1, placed.y1), placed.x2, min(plate.y2, placed.y2))
        if overlap.height < 2 * top_tm1 + top_size:
            raise RuntimeError(f"{name}: the capacitor and the {net} plate overlap by only {overlap.height:.3f} um")
        outer = round(well_x - sign * (metal_gap + tm1_reach), 6)
        if sign < 0:
            extension = Box(placed.x2 - strip_w / 2, overlap.y1, outer, overlap.y2)
            cuts_box = Box(plate.x1 + top_m5, overlap.y1 + top_tm1, outer - top_tm1, overlap.y2 - top_tm1)
        else:
            extension = Box(outer, overlap.y1, placed.x1 + strip_w / 2, overlap.y2)
            cuts_box = Box(outer + top_tm1, overlap.y1 + top_tm1, plate.x2 - top_m5, overlap.y2 - top_tm1)
        canvas.rect(cell, "TopMetal1", extension)
        top_cuts[net] = _cuts(canvas, cell, "TopVia1", cuts_box, top_size, TOP_CUT_SPACE_UM)

        # Bridge GATE straps to plate
        bridge_h[net] = 0.0
        for strap in straps:
            placed_strap = Frame(trans_cap).box(strap)
            y1, y2 = max(placed_strap.y1, plate.y1), min(placed_strap.y2, plate.y2)
            if y2 - y1 < tech.rule("Mn_a"):
                continue
            bridge = Box(well_x, y1, plate.x1, y2) if sign < 0 else Box(plate.x2, y1, well_x, y2)
            bridge = Box(min(bridge.x1, bridge.x2), y1, max(bridge.x1, bridge.x2), y2)
            for metal in mos_cap_array.STRAP_METALS:
                canvas.rect(cell, metal, bridge)
            bridge_h[net] += bridge.height

    # Place resistors, RN mirroring RP
    rp = db.Trans(db.Trans.M0, dbu(-RESISTOR_GAP_UM / 2 - frame.x2), dbu(resistor_box.y2))
    rn = db.Trans(db.Trans.M90, 0, 0) * rp
    for trans_res in (rp, rn):
        cell.insert(db.CellInstArray(resistor.cell.cell_index(), trans_res))
    head_a, head_b = resistor.port("A").box, resistor.port("B").box
    via1 = tech.rule("V1_a")

    # Wire resistor heads
    rp_frame = Frame(rp).box(frame)
    bottom_side = Box(rp_frame.x1, rp_frame.y1, -rp_frame.x1, rp_frame.y1 + params.ring_w_um)
    bandb_x = []
    for net, trans_res in (("SP", rp), ("SN", rn)):
        placement = Frame(trans_res)
        a, b = placement.box(head_a), placement.box(head_b)
        plate = plates[net]
        if a.x1 < plate.x1 - 1e-6 or a.x2 > plate.x2 + 1e-6:
            raise RuntimeError(f"{name}: the resistor's A head {a} is not below the {net} plate {plate}")
        for head in (a, b):
            x, y = head.center
            canvas.rect(cell, "Via1", Box(x - via1 / 2, y - via1 / 2, x + via1 / 2, y + via1 / 2))
        canvas.rect(cell, "Metal2", Box(a.x1, a.y1, a.x2, plate.y1 + tech.rule("Mn_a")))
        canvas.rect(cell, "Metal2", Box(b.x1, bottom_side.y1, b.x2, b.y2))
        bandb_x += [b.x1, b.x2]
    bandb = canvas.rect(cell, "Metal2", Box(min(bandb_x), bottom_side.y1, max(bandb_x), bottom_side.y2))

    # Tie the rings together
    canvas.rect(cell, "Metal1", Box(rp_frame.x1, rp_frame.y2 - params.ring_w_um, -rp_frame.x1,
                                    ring_box.y1 + params.ring_w_um))

    # Run BAND down
    band = canvas.rect(cell, "Metal3", Box(-BAND_W_UM / 2, 0.0, BAND_W_UM / 2, band_stack.y2))

    # Label ports
    tap_spine = capacitor.port("TAP").box
    ports = [canvas.label(cell, "TopMetal1", "TP", Frame(left).box(tap_spine)),
             canvas.label(cell, "TopMetal1", "TN", Frame(right).box(tap_spine)),
             canvas.label(cell, "Metal3", "BAND", Box(band.x1, band.y1, band.x2, band.y1 + 2 * BAND_W_UM)),
             canvas.label(cell, "Metal2", "BANDB", bandb),
             canvas.label(cell, "Metal1", "VSS", Box(rp_frame.x1, bottom_side.y1, rp_frame.x1 + 2.0, bottom_side.y2))]

    # Estimate wiring a side
    contacts_per_column = len([shape for shape in pcells.shapes_um(canvas, probe, "Cont")
                               if abs(shape.center[0] - columns[0].center[0]) < 1e-6])
    drains = params.fingers // 2
    sides = {"SP": drains, "SN": drains + 1}
    itf = layer_data.load(tech)
    estimate = {}
    for net, count in sides.items():
        estimate[net] = wiring_ohm(
            itf, finger_w_um=w, stripe_w_um=stripe, columns=count, via_column=via_column,
            top_cuts=top_cuts[net], plate_cuts=plate_cuts[net], plate_gap_um=PLATE_GAP_UM,
            tm1_run_um=round(tm1_reach + metal_gap, 6), tm1_length_um=min(plates[net].height, cap_box.height),
            bridge_h_um=bridge_h[net], bridge_l_um=metal_gap)

    figures = {
        "area_um2": round(cell.bbox().width() * cell.bbox().height() * canvas.layout.dbu ** 2, 4),
        "switch_w_um": params.switch_w_um,
        "switch_l_um": l,
        "switch_fingers": params.fingers,
        "switch_instances": len(sizes),
        "capacitor_edge_um": edge,
        "plate_w_um": plate_w,
        "top_cuts_sp": top_cuts["SP"],
        "top_cuts_sn": top_cuts["SN"],
        "wiring_sp_ohm": round(estimate["SP"]["total"], 5),
        "wiring_sn_ohm": round(estimate["SN"]["total"], 5),
        "wiring_ohm": round(max(estimate["SP"]["total"], estimate["SN"]["total"]), 5),
        "contact_ohm": round(itf.via("ContIntActiv").ohm / (contacts_per_column * drains), 5),
    }
    for key, value in estimate["SP"].items():
        figures[f"wiring_sp_{key}_ohm"] = round(value, 5)
    figures["bridge_sp_um"] = round(bridge_h["SP"], 4)
    figures["plate_cuts_sp"] = plate_cuts["SP"]["Via2"]
    figures.update({f"capacitor_{key}": value for key, value in capacitor.figures.items()})
    figures.update({f"resistor_{key}": value for key, value in resistor.figures.items()})
    return finish(cell, ports, figures=figures)


def _crossing(arrive, leave):
    # Share each cut level
    levels = {}
    for index, cut in enumerate(("Via2", "Via3", "Via4")):
        above = PLATE_METALS[index + 1:]
        levels[cut] = sum(arrive.get(metal, 0.0) - leave.get(metal, 0.0) for metal in above)
    return levels


def wiring_ohm(itf, finger_w_um, stripe_w_um, columns, via_column, top_cuts, plate_cuts, plate_gap_um,
               tm1_run_um, tm1_length_um, bridge_h_um, bridge_l_um):
    # Sum the series terms from a capacitor's inner edge to one side's columns. Note that the bridge and
    # TopMetal1 feeds are taken in parallel as if they met only at the stripes, and that a stripe's current
    # falls to zero at the finger's far end, so the finger counts a third of its length
    sheet = {metal: itf.conductor(metal).sheet_ohm for metal in PLATE_METALS + ("Metal1", "TopMetal1")}
    conductance = {metal: 1 / sheet[metal] for metal in PLATE_METALS}
    plate_sheet = 1 / sum(conductance.values())
    leave = {metal: conductance[metal] / sum(conductance[m] for m in STRIPE_METALS) for metal in STRIPE_METALS}

    def ladder(arrive):
        return sum(share ** 2 * itf.via(cut).ohm / plate_cuts[cut] for cut, share in _crossing(arrive, leave).items())

    terms = {}
    terms["top_path"] = (sheet["TopMetal1"] * tm1_run_um / 2 / tm1_length_um + itf.via("TopVia1").ohm / top_cuts
                         + ladder({"Metal5": 1.0}))
    if bridge_h_um > 0:
        arrive = {metal: conductance[metal] * plate_sheet for metal in PLATE_METALS}
        terms["bridge_path"] = plate_sheet * bridge_l_um / bridge_h_um + ladder(arrive)
        terms["feed"] = 1 / (1 / terms["top_path"] + 1 / terms["bridge_path"])
    else:
        terms["bridge_path"] = math.inf
        terms["feed"] = terms["top_path"]
    upper = 1 / sum(conductance[metal] for metal in STRIPE_METALS)
    whole_stack = 1 / (1 / upper + 1 / sheet["Metal1"])
    terms["stripes"] = (upper * plate_gap_um + whole_stack * finger_w_um / 3) / stripe_w_um / columns
    terms["via1"] = itf.via("Via1").ohm / (via_column * columns)
    terms["total"] = terms["feed"] + terms["stripes"] + terms["via1"]
    return terms


def netlist_lines(cell, params, tech):
    sizes = check(params, tech)
    lines = header(cell, params)

    # Write part subcircuits
    for part in (mos_cap_array.netlist_lines(f"{cell}_capacitor", params.capacitor, tech),
                 rppd_array.netlist_lines(f"{cell}_resistor", params.resistor, tech)):
        lines += [line for line in part if not line.startswith("*")]

    # Write switch instances
    lines.append(f".subckt {cell} {' '.join(PORTS)}")
    lines += [f"XCP SP TP {cell}_capacitor", f"XCN SN TN {cell}_capacitor",
              f"XRP SP BANDB VSS {cell}_resistor", f"XRN SN BANDB VSS {cell}_resistor"]
    for index, size in enumerate(sizes, start=1):
        lines.append(f"XSW{index} SP BAND SN VSS {MODEL} "
                     f"w={um(params.finger_w_um * size)} l={um(params.gate_l_um)} ng={size}")
    lines.append(".ends")
    return lines


def model_lines(variants, itf):
    # Write capacitor and switch values
    capacitors = []
    for name, params, built in variants:
        figures = {key: built.figures[f"capacitor_{key}"] for key in ("nwell_area_um2", "nwell_edge_um")}
        capacitors.append((f"{name}_capacitor", params.capacitor, SimpleNamespace(figures=figures)))
    shared = mos_cap_array.model_lines(capacitors, itf)
    lines = [f"* models/band_switch.lib: generated by {GENERATOR} via osstank.build; edit the parameters, not this file"]
    lines += shared[1:]
    for name, params, _ in variants:
        lines.append(f"* {name} switch")
        lines += [f".param {name}_switch_w_um={params.switch_w_um:.10g}",
                  f".param {name}_switch_l_um={params.gate_l_um:.10g}",
                  f".param {name}_switch_fingers={params.fingers:d}"]
    return lines
