# cap_cmim array generator, netlister and bench
import math
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from benches import bench_figures
from osstank import build, netlist
from osstank.geometry import Box, Canvas
from osstank.primitives import cmim_array
from osstank.tech import layer_data, load

TECH = load()
ROOT = Path(__file__).resolve().parent.parent
MODELS = TECH.root / "libs.tech" / "ngspice" / "models"
ITF = layer_data.load(TECH)
VARIANTS = ("cmim_array", "cmim_array_small")
CORNER_LIBRARY = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}


def params(name):
    return build.CELLS[name][1]


def built(value, name="cmim_test"):
    canvas = Canvas(TECH)
    return canvas, cmim_array.build(canvas, value, name)


# Kit data read from the model files, apart from the generator's PCell values

def product(expression):
    return math.prod(float(factor) for factor in expression.split("*"))


def corner_area_ff_per_um2(library):
    text = (MODELS / "cornerCAP.lib").read_text()
    section = re.search(rf"^\.LIB {library}\s*$(.*?)^\.ENDL {library}", text, re.M | re.S | re.I)
    if section is None:
        raise RuntimeError(f"cornerCAP.lib has no section {library}")
    found = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", section.group(1))
    return product(found.group(1)) * 1e15


def perimeter_ff_per_um():
    text = (MODELS / "capacitors_mod.lib").read_text()
    found = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW=([0-9.eE+-]+)", text, re.I)
    return float(found.group(1)) * 1e15


def model_series_ohm():
    text = (MODELS / "capacitors_mod.lib").read_text()
    body = re.search(r"\.subckt cap_cmim PLUS MINUS(.*?)\.ends cap_cmim", text, re.S).group(1)
    return float(re.search(r"^R1 PLUS 1 r=([0-9.]+)m", body, re.M).group(1)) * 1e-3


def sheet_ohm(layer):
    return ITF.conductor(layer).sheet_ohm


def hand_c_pf(value, corner):
    # Only the area term moves with the corner; the model's CJSW is fixed
    rows, columns = cmim_array.check(value, TECH)
    side = value.unit_um
    unit_ff = corner_area_ff_per_um2(CORNER_LIBRARY[corner]) * side ** 2 + perimeter_ff_per_um() * 4 * side
    return rows * columns * unit_ff / 1e3


def hand_esr_ohm(value):
    # Plates fed from opposite edges, charge spread evenly: each sheet counts a third of its end-to-end R
    rows, columns = cmim_array.check(value, TECH)
    _, result = built(value)
    squares = result.box.width / result.box.height
    plates = (sheet_ohm("Metal5") + sheet_ohm("TopMetal1")) * squares / 3
    return model_series_ohm() / (rows * columns) + plates


def test_kit_data_agree():
    print(f"area {corner_area_ff_per_um2('cap_typ')} fF/um2, PCell {cmim_array.area_ff_per_um2(TECH)}")
    print(f"perimeter {perimeter_ff_per_um()} fF/um, PCell {cmim_array.perimeter_ff_per_um(TECH)}")
    assert corner_area_ff_per_um2("cap_typ") == pytest.approx(cmim_array.area_ff_per_um2(TECH))
    assert perimeter_ff_per_um() == pytest.approx(cmim_array.perimeter_ff_per_um(TECH))
    for corner, factor in (("ss", 1.1), ("ff", 0.9)):
        ratio = corner_area_ff_per_um2(CORNER_LIBRARY[corner]) / corner_area_ff_per_um2("cap_typ")
        print(f"{corner}: {CORNER_LIBRARY[corner]} scales the area capacitance by {ratio:.3f}")
        assert ratio == pytest.approx(factor)


# Refusals

@pytest.mark.parametrize("unit, message", [
    (1.135, "unit_um = 1.135 is below the smallest MIM side of 1.14 um (cmim_minLW, Mim_a, TV1_a + 2 Mim_d)"),
    (1.14, "unit_um = 1.14 gives 1.2996 um2 of MIM, below the 1.3 um2 minimum (Mim_f)"),
    (1000.005, "unit_um = 1000.005 is above the PCell maximum of 1000 um (cmim_maxLW)"),
    (75.005, "above the 5625 um2 maximum (Mim_g)"),
    (72.98, "unit_um = 72.98 gives 8.0008 pF a unit, above the 8 pF maximum (cmim_maxC)"),
])
def test_unit_just_past_each_rule_is_refused(unit, message):
    print(f"refusing unit_um = {unit}")
    with pytest.raises(ValueError) as error:
        cmim_array.check_unit(unit, TECH)
    print(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("unit", [1.145, 72.975])
def test_unit_just_inside_the_rules_is_taken(unit):
    print(f"taking unit_um = {unit}: {cmim_array.unit_pf(unit, TECH):.5f} pF")
    cmim_array.check_unit(unit, TECH)


@pytest.mark.parametrize("change, message", [
    ({"target_pf": float("nan")}, "target_pf = nan is not finite"),
    ({"target_pf": -3.0}, "target_pf = -3.0 is not positive"),
    ({"target_pf": 0}, "target_pf = 0 is not positive"),
    ({"target_pf": "3p"}, "target_pf = '3p' is not a number"),
    ({"target_pf": True}, "target_pf = True is not a number"),
    ({"unit_um": float("inf")}, "unit_um = inf is not finite"),
    ({"unit_um": -22.3}, "unit_um = -22.3 is not positive"),
    ({"unit_um": "22.3"}, "unit_um = '22.3' is not a number"),
    ({"unit_um": 22.301}, "unit_um = 22.301 is off the 0.005 um grid"),
    ({"rows": 0}, "rows = 0 is below 1"),
    ({"rows": 2.0}, "rows = 2.0 is not a whole number"),
    ({"columns": "2"}, "columns = '2' is not a whole number"),
    ({"columns": -1}, "columns = -1 is below 1"),
    ({"tolerance_pct": float("nan")}, "tolerance_pct = nan is not finite"),
    ({"tolerance_pct": -5.0}, "tolerance_pct = -5.0 is not positive"),
    ({"target_pf": 0.3}, "target_pf = 0.3 is below half of one unit of unit_um = 22.3"),
    ({"rows": 1, "columns": 3}, "target_pf = 3.0 is missed by -25.0 % with 1 x 3 units"),
])
def test_garbled_or_unreachable_parameters_are_refused(change, message):
    print(f"refusing {change}")
    with pytest.raises(ValueError) as error:
        cmim_array.check(replace(params("cmim_array"), **change), TECH)
    print(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("over", [1.0499, 1.0501])
def test_target_just_inside_and_past_the_tolerance(over):
    value = params("cmim_array")
    total = 4 * cmim_array.unit_pf(value.unit_um, TECH)
    target = round(total / over, 6)
    print(f"2 x 2 units give {total:.5f} pF against a target of {target} pF")
    changed = replace(value, target_pf=target, rows=2, columns=2)
    if over < 1.05:
        assert cmim_array.check(changed, TECH) == (2, 2)
    else:
        with pytest.raises(ValueError, match=r"is missed by \+5.0 %.*tolerance_pct = 5"):
            cmim_array.check(changed, TECH)


def test_netlister_refuses_illegal_parameters():
    print("netlisting a 1 um unit: expect 'cmim_minLW'")
    with pytest.raises(ValueError, match="cmim_minLW"):
        cmim_array.netlist_lines("bad", replace(params("cmim_array"), unit_um=1.0), TECH)


# Counts

@pytest.mark.parametrize("change, counts", [
    ({}, (2, 2)),
    ({"rows": 1}, (1, 4)),
    ({"columns": 1}, (4, 1)),
    ({"rows": 2, "columns": 2}, (2, 2)),
    ({"target_pf": 5.25}, (1, 7)),
    ({"target_pf": 6.75}, (3, 3)),
])
def test_counts_land_on_the_target(change, counts):
    value = replace(params("cmim_array"), **change)
    print(f"{change}: {cmim_array.check(value, TECH)}")
    assert cmim_array.check(value, TECH) == counts


def test_variants_land_on_their_targets():
    for name in VARIANTS:
        value = params(name)
        _, result = built(value, name)
        figures = result.figures
        print(f"{name}: {figures['rows']} x {figures['columns']} units, {figures['c_nominal_pf']} pF "
              f"for {value.target_pf} pF")
        assert figures["c_nominal_pf"] == pytest.approx(value.target_pf, rel=0.02)
    assert built(params("cmim_array_small"))[1].figures["units"] == 2


# Drawing

def test_mim_units_and_figures_match_the_drawing():
    for name in VARIANTS:
        value = params(name)
        canvas, result = built(value, name)
        side = value.unit_um
        mim = db.Region(result.cell.begin_shapes_rec(canvas.index("MIM"))).merged()
        boxes = sorted((Box.from_db(polygon.bbox()) for polygon in mim.each()), key=lambda box: (box.y1, box.x1))
        print(f"{name}: {len(boxes)} MIM units")
        assert len(boxes) == result.figures["units"]
        assert all(box.width == pytest.approx(side) and box.height == pytest.approx(side) for box in boxes)
        gaps = {round(right.x1 - left.x2, 4) for left, right in zip(boxes, boxes[1:]) if right.y1 == left.y1}
        print(f"{name}: gaps between units {gaps}")
        assert gaps == {TECH.rule("Mim_b")}
        assert result.figures["mim_area_um2"] == pytest.approx(mim.area() * 1e-6)
        assert result.figures["mim_perimeter_um"] == pytest.approx(mim.perimeter() * 1e-3)
        hand = hand_c_pf(value, "tt")
        assert result.figures["c_nominal_pf"] == pytest.approx(hand)


def test_area_matches_the_written_layout(tmp_path):
    for name in VARIANTS:
        result = build.build_cell(name, gds_folder=tmp_path, tech=TECH)
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        drawn = Box.from_db(layout.top_cell().bbox())
        value = params(name)
        rows, columns = cmim_array.check(value, TECH)
        edge = 2 * TECH.rule("Mim_c") - TECH.rule("Mim_b")
        hand = ((columns * (value.unit_um + TECH.rule("Mim_b")) + edge)
                * (rows * (value.unit_um + TECH.rule("Mim_b")) + edge))
        print(f"{name}: generator {result.area_um2:.3f}, drawn {drawn.area:.3f}, hand {hand:.3f} um2")
        assert result.area_um2 == pytest.approx(drawn.area, abs=1e-6)
        assert drawn.area == pytest.approx(hand, abs=1e-6)


def test_ports_are_labelled_on_their_plates():
    canvas, result = built(params("cmim_array_small"), "cmim_array_small")
    texts = {}
    for layer in ("TopMetal1", "Metal5", "Metal1"):
        for shape in result.cell.shapes(canvas.index(layer, "text")).each():
            texts[shape.text.string] = layer
    print(f"labels {texts}")
    assert texts == {"PLUS": "TopMetal1", "MINUS": "Metal5"}
    assert [port.name for port in result.ports] == ["PLUS", "MINUS"]
    assert db.Region(result.cell.begin_shapes_rec(canvas.index("TopVia1"))).is_empty()


# Netlist

def test_netlist_repeats_the_unit(tmp_path):
    value = params("cmim_array")
    path = netlist.write("cmim_array", cmim_array.netlist_lines("cmim_array", value, TECH), tmp_path)
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("* cmim_array: generated by osstank.netlist")
    assert ".subckt cmim_array PLUS MINUS" in lines
    units = [line for line in lines if line.startswith("XC")]
    assert units == [f"XC{index} PLUS MINUS cap_cmim w=22.3u l=22.3u" for index in range(1, 5)]
    assert not any(" m=" in line for line in lines)
    assert lines[-1] == ".ends"


# Bench at tt, ss and ff on the extracted cells

@pytest.fixture(scope="module")
def cmim_figures(tmp_path_factory):
    return bench_figures("cmim", tmp_path_factory.mktemp("bench"))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("name", VARIANTS)
def test_bench_capacitance_against_hand(cmim_figures, name, corner):
    # Extracted plate wiring adds 0.5 to 1.5 %; 3 % still catches a swapped corner (10 %)
    measured = cmim_figures[corner][f"{name}_c_pf"]
    hand = hand_c_pf(params(name), corner)
    print(f"{name} at {corner}: bench {measured:.4f} pF, hand {hand:.4f} pF, {100 * (measured / hand - 1):+.2f} %")
    assert measured == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("name", VARIANTS)
def test_bench_series_resistance_against_hand(cmim_figures, name, corner):
    measured = cmim_figures[corner][f"{name}_esr_ohm"]
    hand = hand_esr_ohm(params(name))
    print(f"{name} at {corner}: bench {1e3 * measured:.2f} mohm, hand {1e3 * hand:.2f} mohm, "
          f"{100 * (measured / hand - 1):+.1f} %")
    assert measured == pytest.approx(hand, rel=0.15)
