# Tail mirror generator, netlister and centroid check
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from osstank import build, netlist, place
from osstank.geometry import Canvas
from osstank.primitives import tail_mirror
from osstank.tech import load

TECH = load()
ROOT = Path(__file__).resolve().parent.parent
PARAMS = build.CELLS["tail_mirror"][1]
MATCHES = ["--match", "IREF:IREF,VSS", "--match", "IREF:IOUT,VSS"]
REFERENCE = "IREF:IREF,VSS"
OUTPUT = "IREF:IOUT,VSS"


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


def hand_pitch_um(params):
    return params.finger_l_um + 2 * TECH.rule("Cnt_f") + TECH.rule("Cnt_a")


@pytest.fixture(scope="module")
def gds_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("gds")


@pytest.fixture(scope="module")
def first_cut(gds_folder):
    print(f"building tail_mirror into {gds_folder}")
    return build.build_cell("tail_mirror", gds_folder=gds_folder, tech=TECH)


@pytest.fixture(scope="module")
def centroid_run(first_cut, gds_folder):
    command = [sys.executable, str(ROOT / "checks" / "centroid.py"), str(gds_folder / "tail_mirror.gds"),
               *MATCHES, "--tol-um", "0.001"]
    print("running:", " ".join(command))
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(run.stdout.splitlines()[-1] if run.stdout else run.stderr)
    return run


def test_centroid_check_passes_within_one_nm(centroid_run):
    assert centroid_run.returncode == 0, centroid_run.stdout + centroid_run.stderr
    assert "CENTROID PASS" in centroid_run.stdout
    values = figures(centroid_run.stdout)
    offset = abs(values[f"centroid_x_um.{REFERENCE}"] - values[f"centroid_x_um.{OUTPUT}"])
    print(f"reference and output centroids {offset * 1000:.3f} nm apart")
    assert offset <= 0.001
    assert values[f"offset_nm.{REFERENCE}~{OUTPUT}"] <= 1.0


def test_centroids_and_fingers_against_hand(centroid_run):
    # Every finger counts once, so both centroids sit at half the row's gate count in pitches
    values = figures(centroid_run.stdout)
    gates = 2 * PARAMS.dummies_per_side + (PARAMS.ratio + 1) * PARAMS.fingers_per_unit
    hand_x = gates / 2 * hand_pitch_um(PARAMS)
    hand_y = PARAMS.finger_w_um / 2
    print(f"hand centroid ({hand_x:.3f}, {hand_y:.3f}) um from {gates} gates")
    for device, fingers in ((REFERENCE, PARAMS.fingers_per_unit), (OUTPUT, PARAMS.ratio * PARAMS.fingers_per_unit)):
        assert values[f"centroid_x_um.{device}"] == pytest.approx(hand_x, abs=0.001)
        assert values[f"centroid_y_um.{device}"] == pytest.approx(hand_y, abs=0.001)
        assert values[f"fingers.{device}"] == fingers
        assert values[f"gate_area_um2.{device}"] == pytest.approx(fingers * PARAMS.finger_w_um * PARAMS.finger_l_um)


def test_row_order_and_placement(first_cut):
    figures = first_cut.figures
    print(f"row {''.join(slot.device for slot in first_cut.slots)}, pitch {figures['pitch_um']} um "
          f"against the hand pitch {hand_pitch_um(PARAMS):.3f} um, centroid offset {figures['centroid_offset_um']:.1e} um")
    assert "".join(slot.device for slot in first_cut.slots) == "DBBBBABBBBD"
    assert first_cut.figures["pitch_um"] == pytest.approx(hand_pitch_um(PARAMS), abs=1e-6)
    assert first_cut.figures["centroid_offset_um"] == pytest.approx(0.0, abs=1e-9)


def test_area_against_the_script_and_hand(first_cut, centroid_run):
    # Hand box: the row, the ring's clearance and width on each side; the tap's implant adds a little
    values = figures(centroid_run.stdout)
    pitch = hand_pitch_um(PARAMS)
    gates = 2 * PARAMS.dummies_per_side + (PARAMS.ratio + 1) * PARAMS.fingers_per_unit
    wiring = tail_mirror.WIRING
    side = 2 * (wiring.ring_clearance_um + PARAMS.ring_w_um)
    width = gates * pitch + 0.3 + side
    height = (PARAMS.finger_w_um + 0.45 + 0.6 + 2 * wiring.bus_w_um + wiring.bus_space_um
              + 0.4 + wiring.rail_w_um + side)
    print(f"area: generator {first_cut.area_um2:.3f}, script {values['area_um2.tail_mirror']:.3f}, "
          f"hand {width:.2f} x {height:.2f} = {width * height:.1f} um2")
    assert values["area_um2.tail_mirror"] == pytest.approx(first_cut.area_um2, rel=0.001)
    assert first_cut.area_um2 == pytest.approx(width * height, rel=0.01)


def test_ports_in_order_and_labelled_on_metal_in_the_top_cell():
    canvas = Canvas(TECH)
    result = tail_mirror.build(canvas, build.CELLS["tail_mirror_small"][1], "tail_mirror_small")
    print(f"tail_mirror_small ports {[port.name for port in result.ports]}, expect IREF, IOUT and VSS")
    assert [port.name for port in result.ports] == ["IREF", "IOUT", "VSS"]
    texts = {}
    for name in ("Metal1", "Metal2", "Metal3"):
        for shape in result.cell.shapes(canvas.index(name, "text")).each():
            texts[shape.text.string] = name
    print(f"top-cell labels {texts}, expect VSS on Metal1, IREF and IOUT on Metal3")
    assert texts == {"VSS": "Metal1", "IREF": "Metal3", "IOUT": "Metal3"}


def test_netlist_widths_follow_the_parameters(tmp_path):
    path = netlist.write("tail_mirror", tail_mirror.netlist_lines("tail_mirror", PARAMS, TECH), tmp_path)
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("* tail_mirror: generated by osstank.netlist")
    assert ".subckt tail_mirror IREF IOUT VSS" in lines
    unit_w = PARAMS.finger_w_um * PARAMS.fingers_per_unit
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("XM")}
    assert devices["XMA"][1:5] == ["IREF", "IREF", "VSS", "VSS"]
    assert devices["XMB"][1:5] == ["IOUT", "IREF", "VSS", "VSS"]
    assert devices["XMA"][6:] == [f"w={unit_w:g}u", f"l={PARAMS.finger_l_um:g}u", f"ng={PARAMS.fingers_per_unit}"]
    assert devices["XMB"][6:] == [f"w={unit_w * PARAMS.ratio:g}u", f"l={PARAMS.finger_l_um:g}u",
                                  f"ng={PARAMS.fingers_per_unit * PARAMS.ratio}"]
    for side in ("XMDL", "XMDR"):
        assert devices[side][1:5] == ["VSS"] * 4
    assert not any(" m=" in line for line in lines)


def test_committed_netlists_equal_the_generated_ones(tmp_path):
    for name in ("tail_mirror", "tail_mirror_small"):
        generator, params = build.CELLS[name]
        path = netlist.write(name, generator.netlist_lines(name, params, TECH), tmp_path)
        print(f"comparing cells/{name}.spice with a fresh netlist")
        assert (ROOT / "cells" / f"{name}.spice").read_text() == path.read_text(), f"run make spice for {name}"


@pytest.mark.parametrize("change, message", [
    ({"finger_w_um": 0.14}, "finger_w_um = 0.14 is below the PDK minimum"),
    ({"finger_w_um": 0.29}, "finger_w_um = 0.29 is below 0.30 um"),
    ({"finger_w_um": 10.01}, "finger_w_um = 10.01 is above the PCell maximum"),
    ({"finger_l_um": 0.12}, "finger_l_um = 0.12 is below the PDK minimum"),
    ({"finger_l_um": 10.01}, "finger_l_um = 10.01 is above the PCell maximum"),
    ({"finger_l_um": 1.005}, "finger_l_um = 1.005 is not a multiple of 0.01"),
    ({"fingers_per_unit": 3}, "fingers_per_unit = 3 must be a positive even number"),
    ({"fingers_per_unit": 0}, "fingers_per_unit = 0 is below 1"),
    ({"ratio": 7}, "ratio = 7 is odd"),
    ({"ratio": 1}, "ratio = 1 must be a whole number of at least 2"),
    ({"dummies_per_side": -1}, "dummies_per_side = -1 is below 0"),
    ({"ring_w_um": 0.77}, "ring_w_um = 0.77 is below the ptap1 minimum"),
])
def test_illegal_input_is_refused(change, message):
    print(f"refusing {change}")
    with pytest.raises(ValueError) as error:
        tail_mirror.build(Canvas(TECH), replace(PARAMS, **change), "refused")
    assert message in str(error.value)


def test_limits_themselves_are_drawn():
    # The least finger, the shortest gate and no dummies build
    params = replace(PARAMS, finger_w_um=0.3, finger_l_um=0.13, fingers_per_unit=2, ratio=2, dummies_per_side=0)
    result = tail_mirror.build(Canvas(TECH), params, "least")
    print(f"least mirror: row {''.join(slot.device for slot in result.slots)}, "
          f"centroids {place.centroids_um(result.slots)}")
    assert "".join(slot.device for slot in result.slots) == "BAB"
    assert place.centroids_um(result.slots)["A"] == pytest.approx(place.centroids_um(result.slots)["B"])


def test_netlister_refuses_illegal_parameters():
    print("netlisting a ratio of 5: expect 'ratio = 5 is odd'")
    with pytest.raises(ValueError, match="ratio = 5 is odd"):
        tail_mirror.netlist_lines("bad", replace(PARAMS, ratio=5), TECH)
