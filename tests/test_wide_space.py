# Tests of the wide-line space check, and the check on every cell

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from osstank import build
from osstank.tech import load

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "checks" / "wide_space.py"
TECH = load()

_spec = importlib.util.spec_from_file_location("wide_space_layouts", HERE / "cases" / "wide_space_layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)


def run_check(*arguments, env=None):
    command = [sys.executable, str(SCRIPT), *[str(argument) for argument in arguments]]
    print("running:", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    print(result.stdout, end="")
    if result.stderr:
        print("stderr:", result.stderr, end="")
    print("exit code:", result.returncode)
    assert "Traceback" not in result.stdout + result.stderr
    return result


@pytest.fixture
def rules(tmp_path):
    return layouts.write_rules(tmp_path / "rules.json")


def one(tmp_path, rules, boxes, name="lines"):
    return run_check(layouts.write(tmp_path / f"{name}.gds", boxes, name), "--rules", rules)


def passes(result):
    return result.returncode == 0 and result.stdout.splitlines()[-1] == "WIDE SPACE PASS" \
        and "MISS" not in result.stdout


def misses(result):
    return result.returncode == 1 and result.stdout.splitlines()[-1].startswith("WIDE SPACE FAIL") \
        and "WIDE SPACE PASS" not in result.stdout


def least(result, label):
    # The least space that the check reports for one cell, layer and rule
    for line in result.stdout.splitlines():
        if line.startswith(label + ": least space "):
            return float(line.split()[5])
    raise AssertionError(f"no least space for {label}")


def test_issue_geometry_is_a_miss(tmp_path, rules):
    # Two Metal3 spines 0.57 um wide and 9.66 um long, 0.22 um apart
    result = one(tmp_path, rules, layouts.side_by_side("Metal3", 570, 570, 220, 9660))
    assert misses(result)
    assert "lines Metal3 M3.e: MISS space 0.220 um at (0.680, 4.830)" in result.stdout
    assert result.stdout.count("MISS") == 1


@pytest.mark.parametrize("layer, rule, width, space, run, caught", [
    # Space: the limit and one nm under it
    ("Metal2", "M2.e", 500, 240, 5000, False),
    ("Metal2", "M2.e", 500, 239, 5000, True),
    ("Metal1", "M1.e", 310, 220, 5000, False),
    ("Metal1", "M1.e", 310, 219, 5000, True),
    ("Metal4", "M4.f", 10010, 600, 10100, False),
    ("Metal4", "M4.f", 10010, 599, 10100, True),
    ("Metal1", "M1.f", 10010, 599, 10100, True),
    # Width: a line of exactly W is not wider than W, one nm more is
    ("Metal3", "M3.e", 390, 220, 5000, False),
    ("Metal3", "M3.e", 391, 220, 5000, True),
    ("Metal1", "M1.e", 300, 200, 5000, False),
    ("Metal1", "M1.e", 301, 200, 5000, True),
    ("Metal5", "M5.f", 10000, 300, 10100, False),
    ("Metal5", "M5.f", 10001, 300, 10100, True),
])
def test_limits_of_space_and_width(tmp_path, rules, layer, rule, width, space, run, caught):
    # A wide line beside a narrow one (Mn_a or M1_a wide), so that only the wide line can trigger
    narrow = 200 if layer != "Metal1" else 160
    result = one(tmp_path, rules, layouts.side_by_side(layer, width, narrow, space, run))
    assert (misses if caught else passes)(result)
    if caught:
        assert f"lines {layer} {rule}: MISS space {space / 1000:.3f} um" in result.stdout


@pytest.mark.parametrize("space, caught", [(240, False), (220, True)])
def test_notch_in_one_polygon(tmp_path, rules, space, caught):
    # 0.57 um arms of one polygon, 4 um of them side by side above a 1 um bar
    result = one(tmp_path, rules, layouts.notch("Metal3", 570, space, 5000, 1000))
    assert (misses if caught else passes)(result)
    if caught:
        assert "lines Metal3 M3.e: MISS space 0.220 um at (0.680, 3.000)" in result.stdout


@pytest.mark.parametrize("layer, width, space, length, offset, caught", [
    # Lines shifted by the offset run side by side for length - offset: the run limit, then one nm more
    ("Metal2", 500, 230, 2000, 1000, False),
    ("Metal2", 500, 230, 2000, 999, True),
    ("Metal1", 310, 210, 2000, 1000, False),
    ("Metal1", 310, 210, 2000, 999, True),
    ("Metal4", 10010, 590, 12000, 2000, False),
    ("Metal4", 10010, 590, 12000, 1999, True),
    ("Metal1", 10010, 590, 12000, 2000, False),
    ("Metal1", 10010, 590, 12000, 1999, True),
])
def test_limit_of_run(tmp_path, rules, layer, width, space, length, offset, caught):
    result = one(tmp_path, rules, layouts.side_by_side(layer, width, width, space, length, offset))
    assert (misses if caught else passes)(result)


def test_rule_values_come_from_the_file(tmp_path):
    # The same 0.25 um space passes at Mn_e 0.24 and misses at 0.26
    gds = layouts.write(tmp_path / "lines.gds", layouts.side_by_side("Metal2", 500, 500, 250, 5000))
    assert passes(run_check(gds, "--rules", layouts.write_rules(tmp_path / "a.json")))
    assert misses(run_check(gds, "--rules", layouts.write_rules(tmp_path / "b.json", change={"Mn_e": 0.26})))


@pytest.mark.parametrize("gaps", [(300, 250), (250, 300)])
def test_least_space_in_both_orders(tmp_path, rules, gaps):
    # Three wide lines with unequal gaps: the least is 0.25 um whichever gap comes first
    x, boxes = 0, []
    for gap in (0, *gaps):
        x += gap
        boxes.append(("Metal3", x, 0, x + 500, 5000))
        x += 500
    result = one(tmp_path, rules, boxes)
    assert passes(result)
    assert least(result, "lines Metal3 M3.e") == pytest.approx(0.250, abs=1e-9)


@pytest.mark.parametrize("order", ["clean first", "miss first"])
def test_a_miss_in_any_file_fails(tmp_path, rules, order):
    clean = layouts.write(tmp_path / "clean.gds", layouts.side_by_side("Metal2", 500, 500, 300, 5000), "clean")
    bad = layouts.write(tmp_path / "bad.gds", layouts.side_by_side("Metal2", 500, 500, 230, 5000), "bad")
    files = [clean, bad] if order == "clean first" else [bad, clean]
    result = run_check(*files, "--rules", rules)
    assert misses(result)
    assert "bad Metal2 M2.e: MISS space 0.230 um" in result.stdout
    assert "clean Metal2 M2.e: least space 0.300 um" in result.stdout


def cannot_run(result, words):
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1].startswith("WIDE SPACE FAIL:")
    assert words in result.stdout
    assert "WIDE SPACE PASS" not in result.stdout


def test_missing_gds_fails(tmp_path, rules):
    cannot_run(run_check(tmp_path / "none.gds", "--rules", rules), "does not exist")


def test_garbled_gds_fails(tmp_path, rules):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream\n" * 8)
    cannot_run(run_check(garbled, "--rules", rules), "cannot read")


def test_two_top_cells_fail(tmp_path, rules):
    gds = layouts.write(tmp_path / "two.gds", layouts.side_by_side("Metal2", 500, 500, 300, 5000), extra_top=True)
    cannot_run(run_check(gds, "--rules", rules), "2 top cells")


def test_no_metal_fails(tmp_path, rules):
    gds = layouts.write(tmp_path / "bare.gds", [("Activ", 0, 0, 1000, 1000)])
    cannot_run(run_check(gds, "--rules", rules), "no shape on Metal1 to Metal5")


def test_odd_width_fails(tmp_path):
    gds = layouts.write(tmp_path / "lines.gds", layouts.side_by_side("Metal2", 500, 500, 300, 5000))
    rules = layouts.write_rules(tmp_path / "odd.json", change={"Mn_e_w": 0.391})
    cannot_run(run_check(gds, "--rules", rules), "odd")


@pytest.mark.parametrize("case, words", [("missing", "cannot read the rule values"),
                                         ("garbled", "cannot read the rule values"),
                                         ("no Mn_e_cr", "has no numeric Mn_e"),
                                         ("zero M1_f", "must be positive"),
                                         ("text Mn_f_w", "has no numeric Mn_f")])
def test_bad_rule_file_fails(tmp_path, case, words):
    gds = layouts.write(tmp_path / "lines.gds", layouts.side_by_side("Metal2", 500, 500, 300, 5000))
    path = tmp_path / "rules.json"
    if case == "garbled":
        path.write_text("{drc_rules: ")
    elif case == "no Mn_e_cr":
        layouts.write_rules(path, drop="Mn_e_cr")
    elif case == "zero M1_f":
        layouts.write_rules(path, change={"M1_f": 0})
    elif case == "text Mn_f_w":
        layouts.write_rules(path, change={"Mn_f_w": "wide"})
    cannot_run(run_check(gds, "--rules", path), words)


def test_no_pdk_root_and_no_rules_fails(tmp_path):
    gds = layouts.write(tmp_path / "lines.gds", layouts.side_by_side("Metal2", 500, 500, 300, 5000))
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    cannot_run(run_check(gds, env=env), "PDK_ROOT is not set")


def test_every_cell_keeps_the_wide_line_spaces(tmp_path):
    # The kit's rule file under PDK_ROOT, on every cell as built now
    for name in build.CELLS:
        build.build_cell(name, gds_folder=tmp_path, tech=TECH)
    result = run_check(*sorted(tmp_path.glob("*.gds")))
    assert passes(result)
    assert result.stdout.count(": least space ") + result.stdout.count(": no space under ") > 0
    # Hand figure of the small varactor's Metal3 spines: 7 finger pitches of 0.68 um over six spines put their
    # centres 0.793 um apart, and 0.54 um spines leave 0.253 um, give or take the 5 nm snap of each edge
    assert least(result, "varactor_array_small Metal3 M3.e") == pytest.approx(0.253, abs=0.005)
