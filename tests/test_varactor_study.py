# Varactor study's log readers and summary
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "varactor_unit"))

import array_cv  # noqa: E402
import unit_cv  # noqa: E402

STEPS = unit_cv.STEPS + 1


def unit_log(c_values=None, skip=None, garble=None):
    # Write a log in the deck's own form, one block a VTUNE step
    c_values = c_values or [5.0 + step for step in range(STEPS)]
    lines = ["Circuit: varactor unit"]
    for step, c in enumerate(c_values):
        values = {"vtune": 1.2 * step / unit_cv.STEPS, "gate_v": 1e-7, "r_sq_ohm": 2e4, "c_2g4_ff": c,
                  "c_4g9_ff": c, "c_sd_4g9_ff": c - 0.5, "q_model_2g4": 8000.0, "q_model_4g9": 4000.0,
                  "rs_4g9_ohm": 0.05}
        lines.append(f"step = {step}")
        for name, value in values.items():
            if (step, name) == skip:
                continue
            text = garble if (step, name) == (3, "c_4g9_ff") and garble else f"{value:g}"
            lines.append(f"{name} = {text}")
    return "\n".join(lines)


def test_complete_log_is_read():
    rows = unit_cv.parse(unit_log(), "case")
    print(f"{len(rows)} steps")
    assert len(rows) == STEPS
    assert rows[-1]["c_4g9_ff"] == pytest.approx(5.0 + unit_cv.STEPS)


@pytest.mark.parametrize("garble", ["5.3e", "nan", "inf", "Error"])
def test_garbled_value_fails(garble):
    print(f"reading c_4g9_ff = {garble} at step 3: expect 'c_4g9_ff'")
    with pytest.raises(ValueError, match="c_4g9_ff"):
        unit_cv.parse(unit_log(garble=garble), "case")


def test_missing_value_or_step_fails():
    print(f"reading a log without r_sq_ohm at step 7, one with {STEPS - 1} of {STEPS} steps and an empty one: "
          "expect 'complete VTUNE steps', 'found 24' and 'found 0'")
    with pytest.raises(ValueError, match="complete VTUNE steps"):
        unit_cv.parse(unit_log(skip=(7, "r_sq_ohm")), "case")
    with pytest.raises(ValueError, match="found 24"):
        unit_cv.parse(unit_log(c_values=[5.0 + step for step in range(STEPS - 1)]), "case")
    with pytest.raises(ValueError, match="found 0"):
        unit_cv.parse("", "case")


@pytest.mark.parametrize("where", [1, STEPS - 1])
def test_slope_change_is_caught_at_either_end(where):
    # Put one falling step first or last; both must read as not rising
    values = [5.0 + step for step in range(STEPS)]
    values[where] = values[where - 1] - 0.01
    result = unit_cv.summarize(("tt", 0.3, 0.2, 2.0), unit_cv.parse(unit_log(values), "case"), 7.0, 15.0)
    print(f"dip at step {where}: rising = {result['rising']}, least step {result['min_step_ff']:.3f} fF")
    assert not result["rising"]
    assert result["min_step_ff"] == pytest.approx(-0.01)


@pytest.mark.parametrize("small", [1, STEPS - 1])
def test_least_step_is_found_in_both_orders(small):
    values = [5.0 + step for step in range(STEPS)]
    for index in range(small, STEPS):
        values[index] -= 0.9
    result = unit_cv.summarize(("tt", 0.3, 0.2, 2.0), unit_cv.parse(unit_log(values), "case"), 7.0, 15.0)
    print(f"0.1 fF step at step {small}: rising = {result['rising']}, least step {result['min_step_ff']:.3f} fF")
    assert result["rising"]
    assert result["min_step_ff"] == pytest.approx(0.1)


def test_series_terms_by_hand():
    # 20 kohm/sq at l 0.3 um and w 2 um: channel 250 ohm, poly 7 x 2 / 0.9 = 15.56 ohm, one 15 ohm contact
    result = unit_cv.summarize(("tt", 0.3, 0.2, 2.0), unit_cv.parse(unit_log(), "case"), 7.0, 15.0, fingers=80)
    print(f"channel {result['channel']:.3f} ohm against 250 ohm, poly {result['poly']:.3f} ohm against 15.556 ohm, "
          f"series {result['series_ohm']:.5f} ohm for 80 fingers")
    assert result["channel"] == pytest.approx(250.0)
    assert result["poly"] == pytest.approx(15.556, abs=1e-3)
    assert result["series_ohm"] == pytest.approx((250 + 14 / 0.9 + 15) / 80 + 1 / (4000 * 2 * 3.14159265 * 4.9e9 * 80 * 29e-15),
                                                 rel=1e-6)


def array_log(names=array_cv.NAMES, steps=STEPS, first=""):
    lines = [first] if first else []
    for step in range(steps):
        lines.append(f"step = {step}")
        lines += [f"{name} = {100.0 + step}" for name in names]
    return "\n".join(lines)


def test_array_log_is_read_and_refused():
    print(f"reading a {STEPS}-step array log, then one with a figure before the first step, one without "
          f"{array_cv.NAMES[-1]} and one with a nan: expect 'before the first step', 'complete VTUNE steps' "
          "and 'is not finite'")
    assert len(array_cv.parse(array_log(), "case")) == STEPS
    with pytest.raises(ValueError, match="before the first step"):
        array_cv.parse(array_log(first="c_gp_ext_ff = 1.0"), "case")
    with pytest.raises(ValueError, match="complete VTUNE steps"):
        array_cv.parse(array_log(names=array_cv.NAMES[:-1]), "case")
    with pytest.raises(ValueError, match="is not finite"):
        array_cv.parse(array_log().replace("q_antiphase_ext = 110.0", "q_antiphase_ext = nan"), "case")


def test_fingers_come_from_the_schematic(tmp_path):
    print("fingers a half from the generator's parameter line, and a schematic without one")
    assert array_cv.fingers_of(Path(__file__).parent.parent / "cells" / "varactor_array.spice") == 80
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt varactor_array GP GN VTUNE VDD\n.ends\n")
    with pytest.raises(RuntimeError):
        array_cv.fingers_of(bare)
