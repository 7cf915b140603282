# rppd array generator, netlister and bench
import math
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from benches import CORNERS, bench_figures
from osstank import build, netlist
from osstank.geometry import Box, Canvas
from osstank.primitives import rppd_array
from osstank.primitives.rppd_array import RppdArrayParams
from osstank.tech import KitError, load

TECH = load()
ROOT = Path(__file__).resolve().parent.parent
VARIANTS = ("rppd_array", "rppd_array_small")

# Kit values: rsh_rppd of res_typ, res_wcs and res_bcs in cornerRES.lib, and from subckt rppd in
# resistors_mod.lib weff = w + 0.006u, which res_rppd widens again by xw = 0.006 um
SHEET_OHM = {"tt": 260.0, "ss": 286.0, "ff": 234.0}
WIDTH_OFFSET_UM = 0.012
HEAD_OHM_UM = 35.0
HEAD_LENGTH_UM = 0.86
AREA_CAP_F_UM2 = 90e-18
PERIMETER_CAP_F_UM = 25e-18

# Drawn sizes: the PCell's SalBlock and head reach, the ring's gap, width and pSD overhang
SALBLOCK_REACH_UM = 0.2
HEAD_REACH_UM = 0.61
RING_GAP_UM = 0.6
RING_PSD_UM = 0.03


def params_of(name):
    return build.CELLS[name][1]


def hand_kohm(units, l_um, w_um, corner):
    squares = units * l_um / (w_um + WIDTH_OFFSET_UM)
    return (SHEET_OHM[corner] * squares + 2 * units * HEAD_OHM_UM / w_um) / 1e3


def target_for_length(l_um, w_um=0.5):
    # One unit whose derived length is l_um at tt
    return hand_kohm(1, l_um, w_um, "tt")


def hand_cap_ff(units, l_um, w_um, corner, frequency=2.4e9):
    # Drive A with B on ground through the model's pi sections: head, end capacitance, body,
    # end capacitance, head; the model puts half the body and one head length at each end
    omega = 2 * math.pi * frequency
    head = HEAD_OHM_UM / w_um
    body = SHEET_OHM[corner] * l_um / (w_um + WIDTH_OFFSET_UM)
    length = l_um + HEAD_LENGTH_UM
    end_cap = AREA_CAP_F_UM2 * 0.5 * length * w_um + PERIMETER_CAP_F_UM * (length + w_um)
    impedance = 0j
    for _ in range(units):
        impedance += head
        impedance = 1 / (1 / impedance + 1j * omega * end_cap) if impedance else 0j
        impedance += body
        impedance = 1 / (1 / impedance + 1j * omega * end_cap)
        impedance += head
    admittance = 1 / impedance
    return admittance.imag / omega * 1e15


def drawn(name):
    canvas = Canvas(TECH)
    return canvas, rppd_array.build(canvas, params_of(name), name)


# Kit model values

def test_model_values_come_from_the_kit():
    print("reading rppd model values from the PDK")
    model = rppd_array.load_model(TECH)
    print(model)
    assert model.sheet_ohm == SHEET_OHM
    assert model.width_offset_um == pytest.approx(WIDTH_OFFSET_UM)
    assert model.head_ohm_um == pytest.approx(HEAD_OHM_UM)
    assert model.head_length_um == pytest.approx(HEAD_LENGTH_UM)
    assert model.area_cap_f_um2 == pytest.approx(AREA_CAP_F_UM2)
    assert model.perimeter_cap_f_um == pytest.approx(PERIMETER_CAP_F_UM)


def kit_texts():
    return ((TECH.root / rppd_array.MODEL_FILE).read_text(), (TECH.root / rppd_array.CORNER_FILE).read_text())


@pytest.mark.parametrize("damage, message", [
    (("model", "rzspec=35e-6", "rz_spec=35e-6"), r"no match for rzspec"),
    (("model", ".subckt rppd", ".subckt rppd_other"), r"no \.subckt rppd"),
    (("model", "weff=w+0.006e-6", "weff=w+abc"), r"'abc' is not a number"),
    (("corner", ".param rsh_rppd  = 286.0", ".param rsh_rppd  = 2x"), r"'2x' is not a number"),
    (("corner", ".LIB res_bcs\n", ".LIB res_other\n"), r"no \.LIB res_bcs"),
    (("corner", ".param rsh_rppd  = 234.0", ".param rsh_rppd  = -234.0"), r"at ff is not positive"),
])
def test_garbled_model_files_are_refused(damage, message):
    which, old, new = damage
    print(f"replacing '{old}' with '{new}' in the {which} file")
    model_text, corner_text = kit_texts()
    if which == "model":
        assert old in model_text
        model_text = model_text.replace(old, new)
    else:
        assert old in corner_text
        corner_text = corner_text.replace(old, new)
    with pytest.raises(KitError, match=message):
        rppd_array.parse_model(model_text, corner_text)


def test_missing_model_file_is_refused(tmp_path):
    print("loading rppd model values from an empty kit folder")
    with pytest.raises(KitError, match="file missing"):
        rppd_array.load_model(replace(TECH, root=tmp_path))


# Refusals

@pytest.mark.parametrize("change, message", [
    ({"w_um": 0.495}, "w_um = 0.495 is below the kit minimum of 0.5 um (rppd_minW, Rppd_a)"),
    ({"w_um": 1000.005}, "w_um = 1000.005 is above the kit maximum of 1000.0 um (rppd_maxW)"),
    ({"units": None, "unit_l_um": 0.495}, "unit_l_um = 0.495 is below the kit minimum of 0.5 um (rppd_minL)"),
    ({"units": None, "unit_l_um": 1000.005}, "unit_l_um = 1000.005 is above the kit maximum of 1000.0 um (rppd_maxL)"),
    ({"units": 1, "target_kohm": target_for_length(0.495)}, "needs unit_l_um = 0.495, below the kit minimum of 0.5 um (rppd_minL)"),
    ({"units": 1, "target_kohm": target_for_length(1000.005)}, "needs unit_l_um = 1000.005, above the kit maximum of 1000.0 um (rppd_maxL)"),
    ({"ring_w_um": 0.775}, "ring_w_um = 0.775 is below the ptap1 minimum of 0.78 um (ptap1_minLW)"),
])
def test_case_past_each_rule_is_refused(change, message):
    print(f"refusing {change}")
    with pytest.raises(ValueError) as error:
        rppd_array.check(replace(RppdArrayParams(), **change), TECH)
    print(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("change", [
    {"w_um": 0.5},
    {"units": None, "unit_l_um": 0.5, "target_kohm": target_for_length(0.5)},
    {"units": 1, "target_kohm": target_for_length(0.5)},
    {"units": 1, "target_kohm": target_for_length(1000.0)},
    {"ring_w_um": 0.78},
])
def test_case_at_each_rule_is_accepted(change):
    print(f"accepting {change}")
    layout = rppd_array.check(replace(RppdArrayParams(), **change), TECH)
    print(layout)
    assert layout.unit_l_um >= 0.5


@pytest.mark.parametrize("change, message", [
    ({"target_kohm": "30"}, "target_kohm = '30' is not a number"),
    ({"target_kohm": float("nan")}, "target_kohm = nan is not finite"),
    ({"target_kohm": float("inf")}, "target_kohm = inf is not finite"),
    ({"target_kohm": -30.0}, "target_kohm = -30.0 is not positive"),
    ({"target_kohm": 0.0}, "target_kohm = 0.0 is not positive"),
    ({"w_um": "0.5"}, "w_um = '0.5' is not a number"),
    ({"w_um": float("nan")}, "w_um = nan is not finite"),
    ({"w_um": -0.5}, "w_um = -0.5 is below the kit minimum"),
    ({"w_um": 0.502}, "w_um = 0.502 is off the 0.005 um grid"),
    ({"units": 0}, "units = 0 is below 1"),
    ({"units": -3}, "units = -3 is below 1"),
    ({"units": 2.5}, "units = 2.5 is not a whole number"),
    ({"units": True}, "units = True is not a whole number"),
    ({"units": "10"}, "units = '10' is not a whole number"),
    ({"units": 10, "unit_l_um": 5.0}, "unit_l_um = 5.0 is given with units = 10: give exactly one of them"),
    ({"units": None}, "units = None and unit_l_um = None: give exactly one of them"),
    ({"units": None, "unit_l_um": float("nan")}, "unit_l_um = nan is not finite"),
    ({"units": None, "unit_l_um": -5.0}, "unit_l_um = -5.0 is below the kit minimum"),
    ({"units": None, "unit_l_um": 3.002}, "unit_l_um = 3.002 is off the 0.005 um grid"),
    ({"ring_w_um": float("nan")}, "ring_w_um = nan is not finite"),
    ({"ring_w_um": "0.78"}, "ring_w_um = '0.78' is not a number"),
    ({"ring_w_um": 0.782}, "ring_w_um = 0.782 is off the 0.005 um grid"),
])
def test_garbled_parameters_are_refused(change, message):
    print(f"refusing {change}")
    with pytest.raises(ValueError) as error:
        rppd_array.check(replace(RppdArrayParams(), **change), TECH)
    print(error.value)
    assert message in str(error.value)


def test_netlister_and_builder_refuse_too():
    bad = replace(RppdArrayParams(), w_um=0.45)
    print("netlisting and drawing w_um = 0.45")
    with pytest.raises(ValueError, match="rppd_minW"):
        rppd_array.netlist_lines("bad", bad, TECH)
    with pytest.raises(ValueError, match="rppd_minW"):
        rppd_array.build(Canvas(TECH), bad, "bad")


# Sizes and figures

@pytest.mark.parametrize("name", VARIANTS)
def test_nominal_lands_on_the_target(name):
    params = params_of(name)
    layout = rppd_array.check(params, TECH)
    hand = hand_kohm(layout.units, layout.unit_l_um, params.w_um, "tt")
    print(f"{name}: {layout.units} units of {layout.unit_l_um} um, hand {hand:.4f} kohm, target {params.target_kohm}")
    assert layout.units == params.units
    assert TECH.on_grid(layout.unit_l_um)
    # Half a grid step of length on every unit is the most the snap can move it
    step = layout.units * SHEET_OHM["tt"] * TECH.grid_um / 2 / (params.w_um + WIDTH_OFFSET_UM) / 1e3
    assert abs(hand - params.target_kohm) <= step + 1e-9


def test_count_from_a_unit_length():
    params = RppdArrayParams(target_kohm=10.0, w_um=0.6, units=None, unit_l_um=3.0)
    layout = rppd_array.check(params, TECH)
    per_unit = hand_kohm(1, 3.0, 0.6, "tt")
    hand = hand_kohm(layout.units, layout.unit_l_um, 0.6, "tt")
    print(f"3.0 um units give {per_unit:.4f} kohm each; {layout.units} units trimmed to {layout.unit_l_um} um give {hand:.4f} kohm")
    assert layout.units == round(10.0 / per_unit) == 7
    # Rounding the count moves each unit by half a unit's resistance at most
    trimmed = hand_kohm(1, layout.unit_l_um, 0.6, "tt")
    assert abs(trimmed - per_unit) <= per_unit / (2 * layout.units)
    assert hand == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("name", VARIANTS)
def test_reported_figures_agree_with_hand(name):
    params = params_of(name)
    _, result = drawn(name)
    figures = result.figures
    units, length, w = figures["units"], figures["unit_l_um"], figures["w_um"]
    print(f"{name}: {figures}")
    assert units == params.units and w == params.w_um
    assert figures["heads"] == 2 * units
    assert figures["squares"] == pytest.approx(units * length / (w + WIDTH_OFFSET_UM), abs=1e-3)
    for corner in CORNERS:
        assert figures[f"nominal_{corner}_kohm"] == pytest.approx(hand_kohm(units, length, w, corner), abs=1e-4)
    hand_cap = units * 2 * (AREA_CAP_F_UM2 * 0.5 * (length + HEAD_LENGTH_UM) * w
                            + PERIMETER_CAP_F_UM * (length + HEAD_LENGTH_UM + w)) * 1e15
    assert figures["model_c_ff"] == pytest.approx(hand_cap, abs=1e-4)


@pytest.mark.parametrize("name", VARIANTS)
def test_area_is_the_drawn_bounding_box(name):
    params = params_of(name)
    canvas, result = drawn(name)
    layout = rppd_array.check(params, TECH)
    everything = db.Region()
    for index in canvas.layout.layer_indexes():
        everything += db.Region(result.cell.begin_shapes_rec(index))
    box = Box.from_db(everything.bbox())
    pitch = params.w_um + TECH.device_um("rppd_minPS")
    margin = RING_GAP_UM + params.ring_w_um + RING_PSD_UM
    hand_w = (layout.units - 1) * pitch + params.w_um + 2 * SALBLOCK_REACH_UM + 2 * margin
    hand_h = layout.unit_l_um + 2 * HEAD_REACH_UM + 2 * margin
    print(f"{name}: built {result.area_um2:.3f} um2, shapes {box.area:.3f} um2, hand {hand_w:.3f} x {hand_h:.3f} um")
    assert result.area_um2 == pytest.approx(box.area, abs=1e-6)
    assert (box.width, box.height) == pytest.approx((hand_w, hand_h), abs=1e-6)


@pytest.mark.parametrize("name", VARIANTS)
def test_ports_are_labelled_on_metal1_in_the_top_cell(name):
    canvas, result = drawn(name)
    texts = {shape.text.string for shape in result.cell.shapes(canvas.index("Metal1", "text")).each()}
    print(f"{name}: labels {sorted(texts)}")
    assert texts == {"A", "B", "VSS"}
    assert [port.name for port in result.ports] == list(rppd_array.PORTS)
    assert all(port.layer == "Metal1" for port in result.ports)


@pytest.mark.parametrize("name", VARIANTS)
def test_straps_chain_the_units_from_a_to_b(name):
    # Find which units' heads each merged piece of Metal1 touches
    canvas, result = drawn(name)
    layout = rppd_array.check(params_of(name), TECH)
    heads = []
    for instance in result.cell.each_inst():
        if instance.cell.name.startswith("rppd"):
            unit_heads = db.Region(instance.cell.begin_shapes_rec(canvas.index("Metal1"))).transformed(instance.trans)
            heads += [(instance.trans.disp.x, piece) for piece in unit_heads.each()]
    order = sorted({x for x, _ in heads})
    assert len(order) == layout.units
    metal = db.Region(result.cell.begin_shapes_rec(canvas.index("Metal1"))).merged()
    groups = []
    for piece in metal.each():
        touched = sorted(order.index(x) for x, head in heads if db.Region(piece).interacting(db.Region(head)).count())
        if touched:
            groups.append(tuple(touched))
    print(f"{name}: Metal1 groups {sorted(groups)}")
    expected = [(0,), (layout.units - 1,)] + [(k, k + 1) for k in range(layout.units - 1)]
    assert sorted(groups) == sorted(expected)

    a_port, b_port = result.port("A").box, result.port("B").box
    lowest = min(head.bbox().bottom for _, head in heads) * 0.001
    assert a_port.y1 == pytest.approx(lowest)
    assert (b_port.y1 == pytest.approx(lowest)) == (layout.units % 2 == 0)


# Netlists

def test_netlist_is_a_series_chain_of_unbent_units(tmp_path):
    params = params_of("rppd_array")
    layout = rppd_array.check(params, TECH)
    lines = netlist.write("rppd_array", rppd_array.netlist_lines("rppd_array", params, TECH), tmp_path).read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("* rppd_array: generated by osstank.netlist")
    assert ".subckt rppd_array A B VSS" in lines
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) == layout.units == 10
    for index, (name, first, second, bulk, model, *values) in enumerate(instances):
        assert name == f"XR{index + 1}"
        assert (bulk, model) == ("VSS", "rppd")
        assert values == ["w=0.5u", f"l={layout.unit_l_um:g}u", "b=0"]
    assert not any(" m=" in line for line in lines)

    # Walk the chain from A to B through every unit once
    nodes = [(first, second) for _, first, second, *_ in instances]
    assert nodes[0][0] == "A" and nodes[-1][1] == "B"
    assert all(nodes[k][1] == nodes[k + 1][0] for k in range(len(nodes) - 1))
    inner = [second for _, second in nodes[:-1]]
    assert len(set(inner)) == len(inner) and not {"A", "B", "VSS"} & set(inner)


# Bench on the extracted cells and on the schematics

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return bench_figures("rppd", tmp_path_factory.mktemp("rppd"))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return bench_figures("rppd", tmp_path_factory.mktemp("rppd"), schematic=True)


def compare(figure, value, hand, tolerance):
    difference = (value - hand) / hand
    print(f"{figure}: bench {value:.4f}, hand {hand:.4f}, difference {100 * difference:+.2f} %")
    assert abs(difference) <= tolerance


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", VARIANTS)
def test_resistance_at_each_corner(name, corner, extracted, schematic):
    layout = rppd_array.check(params_of(name), TECH)
    hand = hand_kohm(layout.units, layout.unit_l_um, params_of(name).w_um, corner)
    figure = f"{name}_r_kohm"
    print(f"{name} at {corner}: {layout.units} units of {layout.unit_l_um} um, hand {hand:.4f} kohm, "
          "limits 5 % extracted and 1 % schematic")
    compare(f"{figure} at {corner}, extracted", extracted[corner][figure], hand, 0.05)
    compare(f"{figure} at {corner}, schematic", schematic[corner][figure], hand, 0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_at_each_corner(corner, extracted, schematic):
    # With postsim=1 on the extracted units the model leaves out the heads' share, and Magic's wiring
    # gives back less of it, so the extracted figure reads about a fifth below the schematic's
    params = params_of("rppd_array")
    layout = rppd_array.check(params, TECH)
    hand = hand_cap_ff(layout.units, layout.unit_l_um, params.w_um, corner)
    print(f"rppd_array at {corner}: hand {hand:.4f} fF at 2.4 GHz through the model's pi sections, "
          "limits 2 % schematic and 30 % extracted")
    compare(f"rppd_array_c_ff at {corner}, schematic", schematic[corner]["rppd_array_c_ff"], hand, 0.02)
    compare(f"rppd_array_c_ff at {corner}, extracted", extracted[corner]["rppd_array_c_ff"], hand, 0.30)
