# DC-blocked band switch: generator, netlist, include and planted fault
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from osstank import build, netlist
from osstank.geometry import Box, Canvas
from osstank.primitives import band_switch, mos_cap_array, rppd_array
from osstank.tech import layer_data, load

TECH = load()
ITF = layer_data.load(TECH)
ROOT = Path(__file__).resolve().parent.parent
VARIANTS = [name for name, (generator, _) in build.CELLS.items() if generator is band_switch]
PORT_LAYERS = {"TP": "TopMetal1", "TN": "TopMetal1", "BAND": "Metal3", "BANDB": "Metal2", "VSS": "Metal1"}


def params_of(name="band_switch"):
    return build.CELLS[name][1]


def drawn(name):
    canvas = Canvas(TECH)
    print(f"building {name}", flush=True)
    return canvas, band_switch.build(canvas, params_of(name), name)


@pytest.fixture(scope="module")
def cells():
    return {name: drawn(name) for name in VARIANTS}


def region(canvas, cell, layer, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(canvas.index(layer, purpose))).merged()


def mirrored(region_in):
    return region_in.transformed(db.Trans(db.Trans.M90, 0, 0))


def um(value):
    return value * 0.001


# Refusals, each just past its rule
CAPACITOR = params_of().capacitor
RESISTOR = params_of().resistor


@pytest.mark.parametrize("change, message", [
    ({"finger_w_um": 0.14}, "finger_w_um = 0.14 is below the PDK minimum of 0.15 um (nmos_minW)"),
    ({"finger_w_um": 0.29}, "finger_w_um = 0.29 is below 0.30 um, the narrowest diffusion"),
    ({"finger_w_um": 10.01}, "finger_w_um = 10.01 is above the PCell maximum of 10.0 um (nmos_maxW)"),
    ({"finger_w_um": 5.005}, "finger_w_um = 5.005 is not a multiple of 0.01 um"),
    ({"finger_w_um": "5"}, "finger_w_um = '5' is not a number"),
    ({"gate_l_um": 0.12}, "gate_l_um = 0.12 is below the PDK minimum of 0.13 um (nmos_minL, Gat_a)"),
    ({"gate_l_um": 10.01}, "gate_l_um = 10.01 is above the PCell maximum of 10.0 um (nmos_maxL)"),
    ({"gate_l_um": 0.135}, "gate_l_um = 0.135 is not a multiple of 0.01 um"),
    ({"gate_l_um": float("nan")}, "gate_l_um = nan is not finite"),
    ({"fingers": 181}, "fingers = 181 is odd"),
    ({"fingers": 0}, "fingers = 0 is below 1"),
    ({"fingers": 180.0}, "fingers = 180.0 is not a whole number"),
    ({"ring_w_um": 0.775}, "ring_w_um = 0.775 is below the ptap1 minimum of 0.78 um (ptap1_minLW)"),
    ({"ring_w_um": None}, "ring_w_um = None is not a number"),
    ({"capacitor": replace(CAPACITOR, finger_w_um=5.01)}, "capacitor.finger_w_um = 5.01 is above 5.0 um"),
    ({"capacitor": replace(CAPACITOR, gate_l_um=0.12)},
     "capacitor.gate_l_um = 0.12 is below the PDK minimum of 0.13 um (pmos_minL, Gat_a)"),
    ({"capacitor": replace(CAPACITOR, capacitance_pf=-64.0)}, "capacitor.capacitance_pf = -64.0 is not positive"),
    ({"capacitor": None}, "capacitor = None is not a MosCapArrayParams"),
    ({"resistor": replace(RESISTOR, w_um=0.495)},
     "resistor.w_um = 0.495 is below the kit minimum of 0.5 um (rppd_minW, Rppd_a)"),
    ({"resistor": replace(RESISTOR, target_kohm=0.0)}, "resistor.target_kohm = 0.0 is not positive"),
    ({"resistor": replace(RESISTOR, units=4)}, "resistor.units = 4 is even"),
    ({"resistor": "rppd"}, "resistor = 'rppd' is not a RppdArrayParams"),
])
def test_illegal_input_is_refused(change, message):
    print(f"refusing {change}")
    with pytest.raises(ValueError) as error:
        band_switch.check(replace(params_of(), **change), TECH)
    print(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("change", [
    {"finger_w_um": 0.3}, {"finger_w_um": 10.0}, {"gate_l_um": 0.13}, {"gate_l_um": 10.0}, {"fingers": 2},
    {"fingers": 202}, {"ring_w_um": 0.78}, {"resistor": replace(RESISTOR, units=5)},
])
def test_limits_themselves_are_legal(change):
    print(f"accepting {change}")
    band_switch.check(replace(params_of(), **change), TECH)


def test_netlister_and_builder_refuse_too():
    bad = replace(params_of("band_switch_small"), fingers=11)
    print("netlisting and drawing 11 fingers")
    with pytest.raises(ValueError, match="fingers = 11 is odd"):
        band_switch.netlist_lines("bad", bad, TECH)
    with pytest.raises(ValueError, match="fingers = 11 is odd"):
        band_switch.build(Canvas(TECH), bad, "bad")


@pytest.mark.parametrize("fingers, sizes", [
    (2, [2]), (10, [10]), (100, [100]), (180, [90, 90]), (200, [100, 100]), (202, [68, 68, 66]),
])
def test_switch_splits_into_even_instances(fingers, sizes):
    found = band_switch.instance_sizes(replace(params_of(), fingers=fingers), TECH)
    print(f"{fingers} fingers: {found}")
    assert found == sizes


# Drawn layout
@pytest.mark.parametrize("name", VARIANTS)
def test_ports_and_their_layers(cells, name):
    canvas, result = cells[name]
    bbox = result.box
    ports = {port.name: port for port in result.ports}
    print(f"{name}: {bbox}")
    for port in result.ports:
        print(f"  {port.name} on {port.layer}: {port.box}")
    assert list(ports) == list(band_switch.PORTS)
    assert {name: port.layer for name, port in ports.items()} == PORT_LAYERS

    # Put TP and TN at the outer edges, the rest on the lower edge between the capacitors
    assert ports["TP"].box.x1 == pytest.approx(bbox.x1) and ports["TN"].box.x2 == pytest.approx(bbox.x2)
    edge = result.figures["capacitor_edge_um"]
    for port in ("BAND", "BANDB", "VSS"):
        box = ports[port].box
        assert box.y1 - bbox.y1 < params_of(name).ring_w_um + 0.1
        assert -edge < box.x1 < box.x2 < edge


@pytest.mark.parametrize("name", VARIANTS)
def test_labels_are_in_the_top_cell_only_and_on_their_metal(cells, name):
    canvas, result = cells[name]
    layout = canvas.layout
    labels = {}
    for layer in set(PORT_LAYERS.values()):
        for shape in result.cell.shapes(canvas.index(layer, "text")).each():
            labels[shape.text.string] = (layer, shape.text)
    print(f"{name}: top-cell labels {sorted(labels)}")
    assert sorted(labels) == sorted(band_switch.PORTS)

    # Leave no port label in the parts, whose ports are inner nets here
    for part in (f"{name}_capacitor", f"{name}_resistor"):
        cell = layout.cell(part)
        for layer in ("Metal1", "TopMetal1"):
            assert cell.shapes(canvas.index(layer, "text")).is_empty(), f"{part} keeps a {layer} label"

    for port, (layer, text) in labels.items():
        spot = db.Region(db.Box(text.x - 10, text.y - 10, text.x + 10, text.y + 10))
        assert not (region(canvas, result.cell, layer) & spot).is_empty(), f"{port} label is off {layer}"


@pytest.mark.parametrize("name", VARIANTS)
def test_two_sides_mirror_about_the_switch_axis(cells, name):
    canvas, result = cells[name]
    grid = int(round(TECH.grid_um / canvas.layout.dbu))
    instances = {}
    for instance in result.cell.each_inst():
        instances.setdefault(instance.cell.name, []).append(instance.bbox())
    for part in (f"{name}_capacitor", f"{name}_resistor"):
        left, right = sorted(instances[part], key=lambda box: box.left)
        print(f"{part}: {left} and {right}")
        assert abs(left.left + right.right) <= grid and abs(left.right + right.left) <= grid
        assert abs(left.bottom - right.bottom) <= grid and abs(left.top - right.top) <= grid

    # Mirror every TopMetal1 and TopVia1 shape, and Metal5 outside the diffusion, where the stripes alternate
    half = int(round((params_of(name).finger_w_um / 2 + band_switch.PLATE_GAP_UM) / canvas.layout.dbu))
    column = db.Region(db.Box(-half, result.cell.bbox().bottom, half, result.cell.bbox().top))
    for layer, keep in (("TopMetal1", None), ("TopVia1", None), ("Metal5", column)):
        shapes = region(canvas, result.cell, layer)
        if keep is not None:
            shapes -= keep
        difference = shapes ^ mirrored(shapes)
        print(f"{name} {layer}: {shapes.count()} pieces, {difference.count()} unmatched after mirroring")
        assert difference.is_empty()


@pytest.mark.parametrize("name", VARIANTS)
def test_area_figure_is_the_bounding_box(cells, name):
    canvas, result = cells[name]
    everything = db.Region()
    for index in canvas.layout.layer_indexes():
        everything += db.Region(result.cell.begin_shapes_rec(index))
    box = Box.from_db(everything.bbox())
    print(f"{name}: area_um2 = {result.figures['area_um2']}, shapes {box.width:.3f} x {box.height:.3f} um")
    assert result.figures["area_um2"] == pytest.approx(box.area, abs=1e-3)
    assert result.area_um2 == pytest.approx(box.area, abs=1e-3)

    # Sum the two capacitors and the middle column
    capacitor = mos_cap_array.well_width_um(params_of(name).capacitor, TECH)
    hand = 2 * (capacitor + result.figures["capacitor_edge_um"])
    print(f"{name}: width {box.width:.3f} um, hand sum {hand:.3f} um")
    assert box.width == pytest.approx(hand, abs=1e-3)


def test_full_switch_stays_within_its_capacitors_height(cells):
    canvas, result = cells["band_switch"]
    height = result.figures["capacitor_nwell_area_um2"] / mos_cap_array.well_width_um(params_of().capacitor, TECH)
    print(f"cell {result.box.height:.3f} um tall, capacitor {height:.3f} um")
    assert result.box.height == pytest.approx(height, abs=1e-3)


@pytest.mark.parametrize("name", VARIANTS)
def test_switch_gates_match_the_parameters(cells, name):
    canvas, result = cells[name]
    params = params_of(name)
    gates = region(canvas, result.cell, "GatPoly") & region(canvas, result.cell, "Activ")
    gates -= region(canvas, result.cell, "NWell")
    area = gates.area() * um(1) ** 2
    hand = params.fingers * params.finger_w_um * params.gate_l_um
    print(f"{name}: {gates.count()} switch gates, {area:.3f} um2, hand {hand:.3f} um2")
    assert gates.count() == params.fingers
    assert area == pytest.approx(hand, abs=1e-3)
    assert result.figures["switch_w_um"] == pytest.approx(params.fingers * params.finger_w_um)
    assert result.figures["switch_fingers"] == params.fingers


@pytest.mark.parametrize("name", VARIANTS)
def test_every_nplus_diffusion_is_near_a_substrate_tie(cells, name):
    # The kit's LU.b, which its deck does not check here: n+ outside a well within LU_b of a p+ tie
    canvas, result = cells[name]
    activ, implant = region(canvas, result.cell, "Activ"), region(canvas, result.cell, "pSD")
    well = region(canvas, result.cell, "NWell")
    nplus, ties = activ - implant - well, (activ & implant) - well
    limit = TECH.rule("LU_b")
    far = nplus - ties.sized(int(round(limit / canvas.layout.dbu)))
    print(f"{name}: {nplus.count()} n+ pieces, {ties.count()} ties, beyond {limit} um (LU_b): {far.count()}")
    assert not nplus.is_empty() and far.is_empty()

    # A tie reach shorter than the switch's half width leaves n+ uncovered, so the measure can fail
    assert not (nplus - ties.sized(int(round(1.0 / canvas.layout.dbu)))).is_empty()


@pytest.mark.parametrize("name", VARIANTS)
def test_top_metal_needs_no_slit(cells, name):
    # Keep every merged TopMetal1 piece within the strip width that the capacitor keeps
    canvas, result = cells[name]
    limit = TECH.rule("Slt_c") - mos_cap_array.SLIT_MARGIN_UM
    shrink = int(round(limit / 2 / canvas.layout.dbu)) + 1
    top = region(canvas, result.cell, "TopMetal1")
    wide = top.sized(-shrink)
    print(f"{name}: {top.count()} TopMetal1 pieces, {wide.count()} wider than {limit} um")
    assert wide.is_empty()

    # A square piece one grid step wider than the limit is found, so the measure can fail
    side = int(round((limit + TECH.grid_um) / canvas.layout.dbu))
    assert not db.Region(db.Box(0, 0, side, side)).sized(-shrink).is_empty()
    assert db.Region(db.Box(0, 0, side - 10, side - 10)).sized(-shrink).is_empty()


@pytest.mark.parametrize("name", VARIANTS)
def test_parts_keep_their_own_figures(cells, name):
    canvas, result = cells[name]
    params = params_of(name)
    capacitor = mos_cap_array.build(Canvas(TECH), params.capacitor, "capacitor")
    resistor = rppd_array.build(Canvas(TECH), params.resistor, "resistor")
    for prefix, part in (("capacitor", capacitor), ("resistor", resistor)):
        for key, value in part.figures.items():
            assert result.figures[f"{prefix}_{key}"] == value, f"{prefix}_{key}"
    print(f"{name}: capacitor {capacitor.figures['gate_capacitance_pf']} pF, "
          f"resistor {resistor.figures['nominal_tt_kohm']} kohm")


def test_bias_resistor_within_its_window_at_every_corner(cells):
    # B-3: 15 to 30 kohm at every corner
    figures = cells["band_switch"][1].figures
    for corner in ("tt", "ss", "ff"):
        value = figures[f"resistor_nominal_{corner}_kohm"]
        print(f"resistor at {corner}: {value} kohm")
        assert 15.0 <= value <= 30.0
    assert figures["resistor_nominal_ss_kohm"] > figures["resistor_nominal_tt_kohm"] > figures["resistor_nominal_ff_kohm"]


# Wiring estimate
def hand_wiring_ohm(params, via_column, top_cuts, plate_cuts, bridge_h_um, tm1_run_um, tm1_length_um):
    # The drain side written out: Metal1 and Metal2 stripes, Via1, and two feeds into a plate of Metal2 to Metal5;
    # from TopVia1 all the current crosses Via4, Via3 and Via2, from the bridges a quarter arrives on each metal
    # and three quarters, a half and a quarter cross Via2, Via3 and Via4
    columns = params.fingers // 2
    m1, m2, tm1 = (ITF.conductor(metal).sheet_ohm for metal in ("Metal1", "Metal2", "TopMetal1"))
    stripe_w = band_switch.STRIPE_W_UM
    stripes = (m2 * band_switch.PLATE_GAP_UM + (m1 * m2 / (m1 + m2)) * params.finger_w_um / 3) / stripe_w / columns
    via1 = 9.0 / (via_column * columns)
    top = tm1 * tm1_run_um / 2 / tm1_length_um + 2.2 / top_cuts + 3 * 9.0 / plate_cuts
    bridge = (m2 / 4) * TECH.rule("Mn_f") / bridge_h_um + (9 + 4 + 1) / 16 * 9.0 / plate_cuts
    feed = top * bridge / (top + bridge)
    return {"stripes": stripes, "via1": via1, "top_path": top, "bridge_path": bridge, "feed": feed,
            "total": stripes + via1 + feed}


@pytest.mark.parametrize("name", VARIANTS)
def test_wiring_terms_by_hand(cells, name):
    canvas, result = cells[name]
    figures, params = result.figures, params_of(name)
    cell_box = result.cell.bbox()
    left = db.Region(db.Box(cell_box.left, cell_box.bottom, 0, cell_box.top))
    edge = int(round(figures["capacitor_edge_um"] / canvas.layout.dbu))

    # Count the Via1 cuts over the switch's columns from the layout
    via1 = db.Region(result.cell.begin_shapes_rec(canvas.index("Via1")))
    nplus = region(canvas, result.cell, "Activ") - region(canvas, result.cell, "NWell") - region(
        canvas, result.cell, "pSD")
    per_column = (via1 & nplus).count() / (params.fingers + 1)

    # Count the TP side's TopVia1 and Via2 cuts in the top cell, and measure its bridges on Metal5
    own = {layer: db.Region(result.cell.shapes(canvas.index(layer))) & left for layer in ("TopVia1", "Via2", "Metal5")}
    plate_cuts = (own["Via2"] - db.Region(db.Box(-edge // 2, cell_box.bottom, 0, cell_box.top))).count()
    gap = db.Region(db.Box(-edge, cell_box.bottom, -edge + int(round(TECH.rule("Mn_f") / canvas.layout.dbu)),
                           cell_box.top))
    bridges = (own["Metal5"] & gap).merged()
    bridge_h = sum(piece.bbox().height() for piece in bridges.each()) * canvas.layout.dbu
    extension = list((db.Region(result.cell.shapes(canvas.index("TopMetal1"))) & left).each())
    assert len(extension) == 1
    tm1_run = (extension[0].bbox().right + edge) * canvas.layout.dbu
    tm1_length = extension[0].bbox().height() * canvas.layout.dbu
    print(f"{name}: {per_column} Via1 a column, {own['TopVia1'].count()} TopVia1, {plate_cuts} Via2 in the plate, "
          f"{bridges.count()} bridges {bridge_h:.3f} um tall")
    assert per_column == int(per_column)
    assert own["TopVia1"].count() == figures["top_cuts_sp"]
    assert plate_cuts == figures["plate_cuts_sp"]
    assert bridge_h == pytest.approx(figures["bridge_sp_um"], abs=1e-3)

    # Compare every term with the figure
    hand = hand_wiring_ohm(params, per_column, own["TopVia1"].count(), plate_cuts, bridge_h, tm1_run, tm1_length)
    for key, value in hand.items():
        print(f"  {key}: hand {value:.5f}, figure {figures[f'wiring_sp_{key}_ohm']}")
        assert figures[f"wiring_sp_{key}_ohm"] == pytest.approx(value, rel=0.02)
    assert figures["wiring_ohm"] == max(figures["wiring_sp_ohm"], figures["wiring_sn_ohm"])


def test_only_metal1_and_metal2_run_over_the_switch(cells):
    # Each metal above Metal2 over the diffusion would add drain-source capacitance across the off switch
    for name, (canvas, result) in cells.items():
        nplus = region(canvas, result.cell, "Activ") - region(canvas, result.cell, "NWell") - region(
            canvas, result.cell, "pSD")
        for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
            over = region(canvas, result.cell, layer) & nplus
            print(f"{name}: {layer} over the switch's diffusion: {over.area() * um(1) ** 2:.3f} um2")
            assert over.is_empty()
        stripes = region(canvas, result.cell, "Metal2") & nplus
        widths = {piece.bbox().height() for piece in stripes.each()}
        print(f"{name}: {stripes.count()} Metal2 stripes, {sorted(widths)} nm wide")
        assert stripes.count() == params_of(name).fingers + 1
        assert widths == {int(round(band_switch.STRIPE_W_UM / canvas.layout.dbu))}


def test_full_switch_wiring_is_far_below_its_on_resistance(cells):
    # R_on about 0.7 ohm at ss; aim for under 0.03 ohm a side
    figures = cells["band_switch"][1].figures
    print(f"wiring {figures['wiring_ohm']} ohm a side, device contacts {figures['contact_ohm']} ohm a side")
    assert figures["wiring_ohm"] < 0.03


def test_wiring_estimate_refuses_a_side_without_cuts():
    cuts = {"Via2": 1000, "Via3": 1000, "Via4": 1000}
    print("estimating with no TopVia1, then with a plate that lacks Via3 and Via4")
    with pytest.raises(ZeroDivisionError):
        band_switch.wiring_ohm(ITF, 5.0, 0.21, 90, 12, 0, cuts, 0.3, 3.0, 90.0, 45.0, 0.6)
    with pytest.raises(KeyError):
        band_switch.wiring_ohm(ITF, 5.0, 0.21, 90, 12, 330, {"Via2": 1000}, 0.3, 3.0, 90.0, 45.0, 0.6)


def test_wiring_without_bridges_takes_the_top_path_alone():
    cuts = {"Via2": 1000, "Via3": 1000, "Via4": 1000}
    bridged = band_switch.wiring_ohm(ITF, 5.0, 0.21, 90, 12, 330, cuts, 0.3, 3.0, 90.0, 45.0, 0.6)
    alone = band_switch.wiring_ohm(ITF, 5.0, 0.21, 90, 12, 330, cuts, 0.3, 3.0, 90.0, 0.0, 0.6)
    print(f"feed with bridges {bridged['feed']:.5f} ohm, without {alone['feed']:.5f} ohm")
    assert alone["feed"] == pytest.approx(alone["top_path"])
    assert bridged["feed"] < min(bridged["top_path"], bridged["bridge_path"])


# Netlists and the include
@pytest.mark.parametrize("name", VARIANTS)
def test_netlist_holds_the_parts_and_the_switch(name, tmp_path):
    params = params_of(name)
    lines = netlist.write(name, band_switch.netlist_lines(name, params, TECH), tmp_path).read_text().splitlines()
    print("\n".join(line for line in lines if not line.startswith(("XM", "XR"))))
    assert lines[0].startswith(f"* {name}: generated by osstank.netlist from BandSwitchParams")
    subckts = [line for line in lines if line.startswith(".subckt")]
    assert subckts == [f".subckt {name}_capacitor GATE TAP", f".subckt {name}_resistor A B VSS",
                       f".subckt {name} TP TN BAND BANDB VSS"]

    # Take each part's body from its own generator
    for part, generator, part_params in ((f"{name}_capacitor", mos_cap_array, params.capacitor),
                                         (f"{name}_resistor", rppd_array, params.resistor)):
        own = [line for line in generator.netlist_lines(part, part_params, TECH) if not line.startswith("*")]
        start = lines.index(own[0])
        assert lines[start:start + len(own)] == own

    # Join the parts and the switch on SP and SN
    top = lines[lines.index(subckts[-1]) + 1:lines.index(".ends", lines.index(subckts[-1]))]
    assert top[:4] == [f"XCP SP TP {name}_capacitor", f"XCN SN TN {name}_capacitor",
                       f"XRP SP BANDB VSS {name}_resistor", f"XRN SN BANDB VSS {name}_resistor"]
    switches = top[4:]
    widths, fingers = 0.0, 0
    for index, line in enumerate(switches, start=1):
        found = re.fullmatch(rf"XSW{index} SP BAND SN VSS sg13_lv_nmos w=(\S+)u l=0.13u ng=(\d+)", line)
        assert found, line
        widths += float(found[1])
        fingers += int(found[2])
    assert widths == pytest.approx(params.switch_w_um) and fingers == params.fingers
    assert not any(" m=" in line for line in lines)


def test_header_names_the_parts_parameters():
    line = band_switch.netlist_lines("band_switch", params_of(), TECH)[1]
    print(line)
    assert "capacitor.capacitance_pf=64.0" in line and "resistor.target_kohm=20.0" in line


def test_include_holds_the_drawn_values(cells):
    text = (ROOT / "models" / "band_switch.lib").read_text()
    values = {name: float(value) for name, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.M)}
    for name in VARIANTS:
        params, figures = params_of(name), cells[name][1].figures
        expected = {
            "capacitor_gate_area_um2": params.capacitor.gate_area_um2,
            "capacitor_finger_w_um": params.capacitor.finger_w_um,
            "capacitor_gate_l_um": params.capacitor.gate_l_um,
            "capacitor_fingers": params.capacitor.fingers,
            "capacitor_nwell_area_um2": figures["capacitor_nwell_area_um2"],
            "capacitor_nwell_edge_um": figures["capacitor_nwell_edge_um"],
            "capacitor_r_poly_ohm_sq": ITF.conductor("GatPoly").sheet_ohm,
            "capacitor_r_contact_ohm": ITF.via("Cont").ohm,
            "switch_w_um": params.switch_w_um,
            "switch_l_um": params.gate_l_um,
            "switch_fingers": params.fingers,
        }
        for key, value in expected.items():
            print(f"{name}_{key} = {values[f'{name}_{key}']} (drawn {value})")
            assert values[f"{name}_{key}"] == pytest.approx(value, rel=1e-9)
    assert len(values) == 11 * len(VARIANTS)


def test_include_of_the_full_capacitor_matches_the_listed_array():
    # The full switch uses the listed 64 pF capacitor, so its bench figures carry over
    text = (ROOT / "models" / "band_switch.lib").read_text()
    listed = (ROOT / "models" / "mos_cap_array.lib").read_text()
    ours = dict(re.findall(r"^\.param band_switch_capacitor_(\w+)=(\S+)$", text, re.M))
    theirs = {key: value for key, value in re.findall(r"^\.param mos_cap_array_(\w+)=(\S+)$", listed, re.M)
              if not key.startswith("small_")}
    print(f"{len(ours)} values compared")
    assert ours and ours == theirs


def test_include_refuses_a_variant_without_capacitor_figures():
    print("writing an include from a result that lacks the capacitor's n-well")
    built = type("Built", (), {"figures": {"capacitor_nwell_area_um2": 1.0}})()
    with pytest.raises(KeyError, match="capacitor_nwell_edge_um"):
        band_switch.model_lines([("broken", params_of(), built)], ITF)


# Planted fault
FAULT = ROOT / "tests" / "faults" / "switch_shorted.patch"


def copy_of_the_product(folder):
    for part in ("osstank", "tests", "cells", "models", "signoff"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return folder


def test_fault_says_what_it_is():
    head = FAULT.read_text().splitlines()[0]
    print(head)
    assert "deliberate test bug" in head.lower()


def test_fault_applies_to_a_copy_and_draws_the_strap(tmp_path):
    copy = copy_of_the_product(tmp_path)
    dry = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    print(dry.stdout, dry.stderr)
    assert dry.returncode == 0 and "FAILED" not in dry.stdout and "offset" not in dry.stdout.lower()
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0

    # Build the small switch from the patched copy and count the Metal1 pieces that join columns
    script = (
        "import klayout.db as db\n"
        "from osstank.build import build_cell\n"
        "built = build_cell('band_switch_small', 'gds')\n"
        "layout = db.Layout(); layout.read('gds/band_switch_small.gds')\n"
        "cell = layout.top_cell()\n"
        "print('metal1_pieces =', db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged().count())\n")
    for folder, label in ((copy, "patched"), (ROOT, "clean")):
        work = tmp_path / f"run_{label}"
        work.mkdir()
        environment = dict(os.environ, PYTHONPATH=str(folder))
        run = subprocess.run([sys.executable, "-c", script], cwd=work, capture_output=True, text=True, env=environment)
        print(label, run.stdout.strip(), run.stderr[-500:])
        assert run.returncode == 0
        pieces = int(re.search(r"metal1_pieces = (\d+)", run.stdout)[1])
        if label == "patched":
            patched = pieces
        else:
            clean = pieces
    # One strap joins two column pieces into one
    assert patched == clean - 1

    # Leave the netlist as it was
    assert (copy / "cells" / "band_switch.spice").read_text() == (ROOT / "cells" / "band_switch.spice").read_text()
