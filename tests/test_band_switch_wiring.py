# Band switch wiring study: readers, solver and verdict
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("wiring", ROOT / "studies" / "band_switch_wiring" / "wiring.py")
wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wiring)

# Two capacitor fingers on each net, 4 um outside the switch's axis, and two switch fingers of 5 um
NETLIST = """* small network in the form of an extracted netlist
.subckt cell TP TN BAND BANDB VSS
X1 TP sp__at1 TP TP sg13_lv_pmos w=5u l=0.5u
X2 TP sp__at2 TP TP sg13_lv_pmos w=5u l=0.5u
X3 TN sn__bt1 TN TN sg13_lv_pmos w=5u l=0.5u
X4 TN sn__bt2 TN TN sg13_lv_pmos w=5u l=0.5u
X5 sp__at3 BAND sn__bt3 VSS sg13_lv_nmos w=5u l=0.13u
X6 sp__at3 BAND sn__bt3 VSS sg13_lv_nmos w=5u l=0.13u
Rw1 sp__at1 sp__an1 0.2
Rw2 sp__at2 sp__an1 0.2
Rw3 sp__an1 sp__at3 0.05
Rw4 sn__bt1 sn__bn1 0.2
Rw5 sn__bt2 sn__bn1 0.2
Rw6 sn__bn1 sn__bt3 0.05
Cw1 sp__an1 VSS 1e-15
Cw2 sp__an1 sn__bn1 2e-15
Cw3 sn__bt3 sp__at3 0.5e-15
.ends
"""

NODES = """scale 1000 1 0.5
rnode "a.t1" 0 1 -1000 0 0
rnode "a.t2" 0 1 -1000 200 0
rnode "a.n1" 0 1 -400 100 0
rnode "a.t3" 0 1 -200 100 0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_small_network_by_hand(tmp_path):
    # Each capacitor finger carries 0.5 A through 0.2 ohm from x = -5 um to -2 um, outside the 2 um edge:
    # 2 x 0.25 x 0.2 = 0.1 W; the 0.05 ohm run from -2 um to -1 um carries 1 A inside it; the fingers share
    # 0.7 ohm; the TN side has no places, so all of its 0.15 W is unplaced
    resistors, devices = wiring.read_netlist(write(tmp_path, "cell.spice", NETLIST))
    nodes = wiring.read_nodes(write(tmp_path, "flat.res.ext", NODES))
    assert nodes["an1"] == pytest.approx((-2.0, 0.5))
    power, unplaced, fingers, capacitors = wiring.solve(resistors, devices, nodes, edge_um=2.0)
    print(power, unplaced)
    assert (fingers, capacitors) == (2, 4)
    assert power["fingers"] == pytest.approx(0.7)
    assert power["sn unplaced"] == pytest.approx(0.15)
    assert unplaced == 3

    assert power["sp capacitor"] == pytest.approx(0.1)
    assert power["sp switch"] == pytest.approx(0.05)


def test_coupling_between_the_two_sides(tmp_path):
    path = write(tmp_path, "cell.spice", NETLIST)
    found = wiring.coupling_ff(path)
    print(f"SP to SN: {found} fF")
    assert found == pytest.approx(2.5)
    assert wiring.coupling_ff(path, "sp", "vss") == pytest.approx(1.0)


def test_capacitor_without_a_value_is_refused(tmp_path):
    path = write(tmp_path, "cell.spice", NETLIST.replace("Cw2 sp__an1 sn__bn1 2e-15", "Cw2 sp__an1 sn__bn1"))
    print("summing a Cw2 line without its value: expect 'capacitor line without a value'")
    with pytest.raises(ValueError, match="capacitor line without a value"):
        wiring.coupling_ff(path)


@pytest.mark.parametrize("x_a, x_b, share", [
    (-5.0, -2.0, 1 / 3), (-5.0, -3.0, 0.0), (-3.0, -2.0, 1.0), (-4.0, -2.0, 0.5), (2.0, 4.0, 0.5), (-4.0, 4.0, 0.75), (-3.0, -3.0, 0.0),
    (-2.9, -2.9, 1.0),
])
def test_share_inside_the_edges(x_a, x_b, share):
    found = wiring.inner_share(x_a, x_b, 3.0)
    print(f"run from {x_a} to {x_b} um: {found:.3f} inside 3 um")
    assert found == pytest.approx(share)


@pytest.mark.parametrize("extracted, result", [(1.49, True), (1.51, False), (0.67, True), (0.66, False)])
def test_agreement_just_inside_and_past_the_factor(extracted, result):
    print(f"extracted {extracted} against a hand figure of 1.0")
    assert wiring.agrees(extracted, 1.0) is result


def test_agreement_refuses_a_hand_figure_of_zero():
    print("extracted 1.0 against a hand figure of 0: expect 'not positive'")
    with pytest.raises(ValueError, match="not positive"):
        wiring.agrees(1.0, 0.0)


@pytest.mark.parametrize("old, new, message", [
    ("Rw3 sp__an1 sp__at3 0.05", "Rw3 sp__an1 sp__at3 0.o5", r"cell.spice:11: resistance '0.o5' is not a number"),
    ("Rw3 sp__an1 sp__at3 0.05", "Rw3 sp__an1 sp__at3", r"cell.spice:11: resistor with 3 fields"),
    ("Rw3 sp__an1 sp__at3 0.05", "Rw3 sp__an1 sp__at3 -0.05", r"resistance -0.05 is not positive"),
    ("Rw3 sp__an1 sp__at3 0.05", "Rw3 sp__an1 sp__at3 nan", r"resistance nan is not positive"),
    ("w=5u l=0.13u\nX6", "l=0.13u\nX6", r"device without w"),
])
def test_garbled_netlist_is_refused(tmp_path, old, new, message):
    assert old in NETLIST
    path = write(tmp_path, "cell.spice", NETLIST.replace(old, new, 1))
    print(f"replacing '{old}' with '{new}'")
    with pytest.raises(ValueError, match=message):
        wiring.read_netlist(path)


def test_netlist_without_resistors_is_refused(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Rw"))
    print("reading the netlist with its six Rw lines taken out: expect '0 resistors'")
    with pytest.raises(ValueError, match="0 resistors"):
        wiring.read_netlist(write(tmp_path, "cell.spice", text))


@pytest.mark.parametrize("text, message", [
    (NODES.replace("scale 1000 1 0.5\n", ""), "no scale line"),
    ("scale 1000 1 0.5\n", "no rnode line"),
])
def test_garbled_node_file_is_refused(tmp_path, text, message):
    print(f"reading a garbled node file: expect '{message}'")
    with pytest.raises(ValueError, match=message):
        wiring.read_nodes(write(tmp_path, "flat.res.ext", text))


def test_missing_run_fails(tmp_path, capsys):
    status = wiring.main(["--run", str(tmp_path / "nothing")])
    print(capsys.readouterr().err)
    assert status == 2
