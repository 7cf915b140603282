# Varactor array generator and netlister
import hashlib
import re
import subprocess
import sys
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import pytest

from osstank import build, netlist
from osstank.geometry import Canvas, write_gds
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
    ({"fingers_per_row": 37}, "fingers_per_row = 37 does not fill whole pairs of rows"),
    ({"fingers_per_half": 97, "fingers_per_row": 97}, "exceeds 100 gates in one PCell (pmos_maxNG)"),
    ({"pattern": "ABC"}, "pattern = 'ABC' must hold exactly the halves A and B"),
    ({"pattern": ""}, "pattern = '' must hold exactly the halves A and B"),
    ({"pattern": "AABB"}, "pattern = 'AABB' with fingers_per_row = 38 does not give A and B a common centroid"),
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
    # 38 columns a pair: ABBA nine times and AB, then the swapped pair; both halves sit at column 18.5 and row 1.5
    found = varactor_array.centroids(FIRST_CUT)
    print(f"A at {found['A']}, B at {found['B']}")
    assert found["A"] == found["B"] == (Fraction(37, 2), Fraction(3, 2))
    assert varactor_array.columns(FIRST_CUT) == ["ABBA" * 9 + "AB", "BAAB" * 9 + "BA"]

    # Take the swap away and the tail AB leaves the B sum one column larger, 1/19 of a pitch on 19 columns
    single = replace(FIRST_CUT, fingers_per_half=38, fingers_per_row=38)
    found = varactor_array.centroids(single)
    print(f"one pair: A at {found['A']}, B at {found['B']}")
    assert found["B"][0] - found["A"][0] == Fraction(1, 19)
    assert found["A"][1] == found["B"][1]


def test_centroid_script_agrees_with_hand(tmp_path):
    # Gate centres: first gate at 0.49 um, pitch 0.68 um, so the halves sit 2 + 18.5 pitches in at 14.43 um.
    # Row centres: 1 um strip, 0.33 um tap gap, 2 um rows and a 1.43 um gate gap put them at
    # 2.33, 5.76, 9.42 and 12.85 um, whose mean is 7.59 um.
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
        assert values[f"centroid_x_um.{key}"] == pytest.approx(14.43, abs=1e-3)
        assert values[f"centroid_y_um.{key}"] == pytest.approx(7.59, abs=1e-3)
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
    assert [port.name for port in result.ports] == list(varactor_array.PORTS)
    texts = {}
    for layer in ("Metal1", "Metal3"):
        for shape in result.cell.shapes(canvas.index(layer, "text")).each():
            texts[shape.text.string] = layer
    assert texts == {"GP": "Metal3", "GN": "Metal3", "VTUNE": "Metal3", "VDD": "Metal1"}
    assert result.figures["nwell_pieces"] == 1
    assert result.figures["gate_area_um2"] == pytest.approx(8 * 2.0 * 0.3)


def test_same_parameters_give_the_same_bytes(tmp_path):
    print("writing the first cut twice")
    digests = []
    for run in range(2):
        canvas = Canvas(TECH)
        cell = varactor_array.build(canvas, FIRST_CUT, "varactor_array").cell
        path = tmp_path / f"run{run}.gds"
        write_gds(canvas.layout, cell, path)
        digests.append(hashlib.sha256(path.read_bytes()).hexdigest())
    assert digests[0] == digests[1]


def test_committed_netlists_are_current():
    for name in ("varactor_array", "varactor_array_small"):
        params = build.CELLS[name][1]
        committed = (ROOT / "cells" / f"{name}.spice").read_text()
        assert committed == "\n".join(varactor_array.netlist_lines(name, params, TECH)) + "\n"
