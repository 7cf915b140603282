# Varactor array generator and netlister
import re
import subprocess
import sys
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from osstank import build, netlist
from osstank.geometry import Canvas
from osstank.primitives import varactor_array
from osstank.tech import load

TECH = load()
ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = build.CELLS["varactor_array"][1]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                continue
    return values


@pytest.mark.parametrize("change, message", [
    ({"finger_w_um": 0.1}, "finger_w_um = 0.1 is below the PDK minimum"),
    ({"finger_w_um": 0.29}, "finger_w_um = 0.29 is below 0.30 um"),
    ({"finger_w_um": 5.01}, "finger_w_um = 5.01 is above 5.0 um"),
    ({"finger_w_um": 2.005}, "finger_w_um = 2.005 is not a multiple of 0.01"),
    ({"gate_l_um": 0.12}, "gate_l_um = 0.12 is below the PDK minimum"),
    ({"gate_l_um": 10.01}, "gate_l_um = 10.01 is above the PCell maximum"),
    ({"gate_l_um": -0.3}, "gate_l_um = -0.3 is not positive"),
    ({"fingers_per_half": 0}, "fingers_per_half = 0 is below 1"),
    ({"fingers_per_half": 7.5}, "fingers_per_half = 7.5 is not a whole number"),
    ({"dummies": -1}, "dummies = -1 is below 0"),
    ({"fingers_per_row": 30}, "fingers_per_row = 30 does not fill whole pairs of rows"),
    ({"fingers_per_half": 97, "fingers_per_row": 97}, "exceeds 100 gates in one PCell (pmos_maxNG)"),
    ({"pattern": "ABC"}, "pattern = 'ABC' must hold exactly the halves A and B"),
    ({"pattern": ""}, "pattern = '' is empty"),
    ({"pattern": "AABB", "fingers_per_half": 60, "fingers_per_row": 20},
     "pattern = 'AABB' with fingers_per_row = 20 does not give A and B a common centroid"),
    ({"fingers_per_half": 4, "fingers_per_row": 4}, "too narrow for Via2"),
])
def test_illegal_input_is_refused(change, message):
    print(f"refusing {change}")
    with pytest.raises(ValueError) as error:
        varactor_array.check(replace(FIRST_CUT, **change), TECH)
    assert message in str(error.value)


def test_limits_themselves_are_accepted():
    # Check the values at each limit that the refusals step past
    for change in ({"finger_w_um": 5.0}, {"finger_w_um": 0.3}, {"gate_l_um": 0.13}, {"dummies": 0},
                   {"fingers_per_half": 96, "fingers_per_row": 96}):
        print(f"accepting {change}")
        varactor_array.check(replace(FIRST_CUT, **change), TECH)


def test_pattern_centroids_by_hand():
    # 40 columns a pair: ABBA ten times, then the swapped pair; both halves sit at column 19.5 and row 1.5
    found = varactor_array.centroids(FIRST_CUT)
    print(f"A at {found['A']}, B at {found['B']}")
    assert found["A"] == found["B"] == (Fraction(39, 2), Fraction(3, 2))
    assert varactor_array.columns(FIRST_CUT) == ["ABBA" * 10, "BAAB" * 10]

    # With 42 columns a pair and one pair, the tail AB leaves the B sum one column larger, 1/21 of a pitch on 21 columns
    single = replace(FIRST_CUT, fingers_per_half=42, fingers_per_row=42)
    found = varactor_array.centroids(single)
    print(f"one pair: A at {found['A']}, B at {found['B']}")
    assert found["B"][0] - found["A"][0] == Fraction(1, 21)
    assert found["A"][1] == found["B"][1]


def test_centroid_script_agrees_with_hand(tmp_path):
    # Gate centres: first gate at 0.49 um, pitch 0.68 um, so the halves sit 2 + 19.5 pitches in at 15.11 um.
    # Row centres: 1 um strip, 0.33 um tap gap, 2 um rows and a 3.0 um gate gap (two 0.8 um rails 0.6 um apart,
    # 0.4 um from each row) put them at 2.33, 7.33, 10.99 and 15.99 um, whose mean is 9.16 um.
    build.build_cell("varactor_array", gds_folder=tmp_path, tech=TECH)
    run = subprocess.run(
        [sys.executable, str(ROOT / "checks" / "centroid.py"), str(tmp_path / "varactor_array.gds"),
         "--match", "GP:VTUNE,VTUNE", "--match", "GN:VTUNE,VTUNE", "--tol-um", "0.001"],
        capture_output=True, text=True)
    print(run.stdout.splitlines()[-1])
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().endswith("CENTROID PASS")
    values = figures(run.stdout)
    for half in ("GP", "GN"):
        key = f"{half}:VTUNE,VTUNE"
        assert values[f"fingers.{key}"] == FIRST_CUT.fingers_per_half
        assert values[f"gate_area_um2.{key}"] == pytest.approx(FIRST_CUT.gate_area_um2, abs=1e-3)
        assert values[f"centroid_x_um.{key}"] == pytest.approx(15.11, abs=1e-3)
        assert values[f"centroid_y_um.{key}"] == pytest.approx(9.16, abs=1e-3)
    assert values["offset_nm.GP:VTUNE,VTUNE~GN:VTUNE,VTUNE"] <= 1.0


def test_netlist_gate_width_per_half(tmp_path):
    for name in ("varactor_array", "varactor_array_small"):
        params = build.CELLS[name][1]
        path = netlist.write(name, varactor_array.netlist_lines(name, params, TECH), tmp_path)
        lines = path.read_text().splitlines()
        print(f"{name}: {lines[3]}")
        assert lines[0].startswith(f"* {name}: generated by osstank.netlist")
        assert f".subckt {name} GP GN VTUNE VDD" in lines
        assert not any(" m=" in line for line in lines)

        # Sum W and count fingers by gate net; S and D on VTUNE, body on VDD
        widths, fingers = {}, {}
        for line in lines:
            if not line.startswith("X"):
                continue
            drain, gate, source, body = line.split()[1:5]
            assert (drain, source, body) == ("VTUNE", "VTUNE", "VDD")
            w = float(re.search(r" w=([0-9.]+)u", line).group(1))
            ng = int(re.search(r" ng=(\d+)", line).group(1))
            assert re.search(r" l=([0-9.]+)u", line).group(1) == f"{params.gate_l_um:g}"
            widths[gate] = widths.get(gate, 0) + w
            fingers[gate] = fingers.get(gate, 0) + ng
        half_w = params.fingers_per_half * params.finger_w_um
        assert widths["GP"] == pytest.approx(half_w) and widths["GN"] == pytest.approx(half_w)
        assert fingers["GP"] == fingers["GN"] == params.fingers_per_half
        assert fingers["VDD"] == 2 * params.dummies * params.rows


def test_ports_are_labelled_on_metal_in_order():
    canvas = Canvas(TECH)
    result = varactor_array.build(canvas, build.CELLS["varactor_array_small"][1], "varactor_array_small")
    print(f"varactor_array_small: ports {[port.name for port in result.ports]}, "
          f"{result.figures['nwell_pieces']} n-well piece, gate area {result.figures['gate_area_um2']} um2 "
          f"against the hand value {8 * 2.0 * 0.3:.1f} um2")
    assert [port.name for port in result.ports] == list(varactor_array.PORTS)
    texts = {}
    for layer in ("Metal1", "Metal3", "Metal4"):
        for shape in result.cell.shapes(canvas.index(layer, "text")).each():
            texts[shape.text.string] = layer
    print(f"top-cell labels {texts}, expect GP and GN on Metal4, VTUNE on Metal3, VDD on Metal1")
    assert texts == {"GP": "Metal4", "GN": "Metal4", "VTUNE": "Metal3", "VDD": "Metal1"}
    assert result.figures["nwell_pieces"] == 1
    assert result.figures["gate_area_um2"] == pytest.approx(8 * 2.0 * 0.3)


def test_half_turn_takes_gp_onto_gn():
    # Turn the cell half about its centre; the pins of VTUNE and VDD and the PCell's substrate marker may move
    canvas = Canvas(TECH)
    cell = varactor_array.build(canvas, FIRST_CUT, "varactor_array").cell
    box = cell.bbox()
    turn = db.Trans(2, False, box.left + box.right, box.bottom + box.top)
    allowed = {canvas.index("Metal1", "pin"), canvas.index("Metal3", "pin"), canvas.index("Substrate")}
    moved = []
    for index in canvas.layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if index not in allowed and not (region ^ region.transformed(turn)).is_empty():
            moved.append(str(canvas.layout.get_info(index)))
    print(f"layers that the half turn moves: {moved or 'none'}")
    assert moved == []

    # Find GP's text where GN's is after the turn
    texts = {}
    for index in canvas.layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    print(f"GP at {texts['GP']}, GN at {texts['GN']}")
    assert turn * texts["GP"] == texts["GN"]
    assert texts["GP"] != texts["GN"]


def test_nwell_by_hand():
    # 44 gates give a 30.22 um diffusion, and two pairs of rows with three 1 um strips are 18.32 um tall;
    # the well adds 0.31 um a side: 30.84 x 18.94 um
    result = varactor_array.build(Canvas(TECH), FIRST_CUT, "varactor_array")
    print(f"n-well {result.figures['nwell_area_um2']} um2, edge {result.figures['nwell_edge_um']} um")
    assert result.figures["nwell_area_um2"] == pytest.approx(30.84 * 18.94, abs=1e-3)
    assert result.figures["nwell_edge_um"] == pytest.approx(2 * (30.84 + 18.94), abs=1e-3)
    assert result.figures["nwell_pieces"] == 1


def test_committed_netlists_are_current():
    for name in ("varactor_array", "varactor_array_small"):
        params = build.CELLS[name][1]
        committed = (ROOT / "cells" / f"{name}.spice").read_text()
        print(f"comparing cells/{name}.spice with a fresh netlist")
        assert committed == "\n".join(varactor_array.netlist_lines(name, params, TECH)) + "\n"


@pytest.mark.parametrize("fingers_per_row, fingers_per_half", [(6, 12), (8, 8), (10, 20), (20, 20)])
def test_spines_keep_the_wide_line_space(fingers_per_row, fingers_per_half):
    # Spines wider than Mn_e_w run side by side over the whole array, so they keep Mn_e between them; narrower
    # spines keep Mn_b. 6 fingers a row give 0.345 um spines, 8 give 0.54 um, 10 give 0.77 um, 20 give 1.9 um
    params = replace(FIRST_CUT, fingers_per_row=fingers_per_row, fingers_per_half=fingers_per_half, dummies=1)
    canvas = Canvas(TECH)
    cell = varactor_array.build(canvas, params, "varactor_array").cell
    metal3 = db.Region(cell.begin_shapes_rec(canvas.index("Metal3"))).merged()
    spines = sorted((polygon.bbox().left, polygon.bbox().right) for polygon in metal3.each())
    widths = [round((x2 - x1) * canvas.layout.dbu, 3) for x1, x2 in spines]
    gaps = [round((spines[i + 1][0] - spines[i][1]) * canvas.layout.dbu, 3) for i in range(len(spines) - 1)]
    wide = max(widths) > TECH.rule("Mn_e_w") + 1e-9
    limit = TECH.rule("Mn_e") if wide else TECH.rule("Mn_b")
    print(f"{fingers_per_row} fingers a row: spines {widths} um, gaps {gaps} um, at least {limit} um")
    assert len(spines) == len(varactor_array.SPINE_ORDER)
    assert min(gaps) >= limit - 1e-9
    assert not wide or min(widths) > TECH.rule("Mn_e_w")
