# Resized drawn varactor: the record's readers and the tank's varactor cell
import json
import sys
from argparse import Namespace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "tank_spread"))
import drawn_resize  # noqa: E402
import sizing  # noqa: E402
import tank  # noqa: E402

CASES = Path(__file__).parent / "cases" / "tank_spread"


def test_cv_table_gives_both_ends_and_the_loss():
    print("reading the 80-finger C-V table")
    ends, loss = drawn_resize.read_cv(CASES / "cv_80.txt")
    assert ends["tt"] == {"cmin": 245.9, "cmax": 593.0}
    assert ends["ss"]["cmax"] == 578.7
    assert loss["ss"] == {"ohm": 4.16, "ms": 0.464}


@pytest.mark.parametrize("name", ["cv_garbled.txt", "cv_no_ff_loss.txt", "cv_missing.txt"])
def test_unreadable_cv_table_fails(name):
    print(f"reading {name}")
    with pytest.raises(sizing.TableError):
        drawn_resize.read_cv(CASES / name)


def write_report(path, checks):
    path.write_text(json.dumps({"checks": {name: {"status": status} for name, status in checks.items()}}))
    return path


def test_checks_are_read_from_the_report(tmp_path):
    print("drc pass, lvs fail")
    found = drawn_resize.read_checks(write_report(tmp_path / "report.json", {"drc": "pass", "lvs": "fail"}))
    assert found == {"drc": "PASS", "lvs": "FAIL"}


@pytest.mark.parametrize("checks", [{"drc": "pass"}, {"lvs": "pass"}, None])
def test_missing_check_or_report_fails(tmp_path, checks):
    print(f"report with {checks}")
    path = tmp_path / "report.json"
    if checks is not None:
        write_report(path, checks)
    with pytest.raises(RuntimeError):
        drawn_resize.read_checks(path)


def test_other_cell_stands_as_varactor_array(tmp_path):
    print("wrapping varactor_array_resize under the branch's name")
    args = Namespace(variant="real", varactor_cell="varactor_array_resize")
    assert tank.cells_of(args)[0] == "varactor_array_resize"
    assert "varactor_array" not in tank.cells_of(args)
    path = tmp_path / "varactor_array_resize.spice"
    path.write_text(".subckt varactor_array_resize GP GN VTUNE VDD\n.ends\n")
    lines = tank.varactor_lines(args, {"varactor_array_resize": path})
    assert lines[1:] == [".subckt varactor_array GP GN VTUNE VDD", "Xcell GP GN VTUNE VDD varactor_array_resize",
                         ".ends"]


def test_cell_with_other_ports_fails(tmp_path):
    print("extracted cell whose ports differ")
    args = Namespace(variant="real", varactor_cell="varactor_array_resize")
    path = tmp_path / "varactor_array_resize.spice"
    path.write_text(".subckt varactor_array_resize GN GP VTUNE VDD\n.ends\n")
    with pytest.raises(RuntimeError):
        tank.varactor_lines(args, {"varactor_array_resize": path})


def test_varactor_cell_is_refused_with_the_stand_in(monkeypatch):
    print("--varactor-cell with --standin")
    monkeypatch.setattr(sys, "argv", ["sweep.py", "--standin", "--varactor-cell", "varactor_array_resize"])
    with pytest.raises(SystemExit):
        tank.options("test")


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_record_takes_the_worse_edge_in_either_order(tmp_path, edge):
    print(f"ss high band 0.2 % past its {edge} edge, every other edge 1 % inside")
    import test_tank_spread as cases

    f_low, f_high = sizing.EDGES_HZ["high"]
    given = (f_low * 1.002, f_high * 1.01) if edge == "bottom" else (f_low / 1.01, f_high * 0.998)
    table = cases.write_table(tmp_path / "resonances.txt", cases.ranges(high={"ss": given}))
    offsets = tmp_path / "offsets.txt"
    offsets.write_text("band corner vtune_V f_ac_GHz f_closed_GHz offset_%\n"
                       "high ss 0.6 4.9 4.9 0.000\nlow ss 0.6 2.44 2.44 0.000\n")
    found = drawn_resize.read_sizing(table, offsets)
    assert found["worst"] == pytest.approx(1 / 1.002 - 1 if edge == "bottom" else -0.002)
    assert found["passed"] is False
    assert found["c_fix_ff"] == 350.0


def test_record_without_a_fixed_capacitor_fails(tmp_path):
    print("resonance table without its c_fix_fF line")
    import test_tank_spread as cases

    table = cases.write_table(tmp_path / "resonances.txt", cases.ranges())
    table.write_text("\n".join(line for line in table.read_text().splitlines() if not line.startswith("c_fix")) + "\n")
    with pytest.raises(sizing.TableError):
        drawn_resize.read_sizing(table, CASES / "offsets.txt")
