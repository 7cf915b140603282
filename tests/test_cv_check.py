# C-V slope check: reader, judgement and command line
import subprocess
import sys
from pathlib import Path

import pytest

from osstank import cv
from osstank.tuning import VTUNE_V

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cv"


def judged(name, **options):
    print(f"reading {name}", flush=True)
    return [cv.judge(curve, **options) for curve in cv.read_log(CASES / name)]


# Curves that pass

def test_rising_curves_pass_and_other_figures_are_skipped():
    verdicts = judged("rising.log")
    print(f"curves {[v.curve.name for v in verdicts]}, {[v.direction for v in verdicts]}, "
          f"c_gp_2g4_ff from {verdicts[1].curve.c_min_ff} to {verdicts[1].curve.c_max_ff} fF against 100 to 460 fF")
    assert [v.curve.name for v in verdicts] == ["c_gn_2g4_ff", "c_gp_2g4_ff", "cs_gn_2g4_ff", "cs_gp_2g4_ff"]
    assert all(v.passed and v.direction == "rising" for v in verdicts)
    gp = verdicts[1].curve
    assert gp.vtune_v == pytest.approx(VTUNE_V)
    assert (gp.c_min_ff, gp.c_max_ff) == (100.0, 460.0)


def test_falling_curve_passes():
    (verdict,) = judged("falling.log")
    print(f"falling.log: {verdict.direction}, passed {verdict.passed}, worst {verdict.worst}")
    assert verdict.passed
    assert verdict.direction == "falling"
    assert verdict.worst is None


# Reversed steps

@pytest.mark.parametrize("name, from_v, step_ff", [
    ("reversed_middle.log", 0.5, -10.0),
    ("reversed_first.log", 0.0, -5.0),
    ("reversed_last.log", 1.1, -5.0),
])
def test_one_reversed_step_fails(name, from_v, step_ff):
    (verdict,) = judged(name)
    print(f"{name}: worst {verdict.worst}, expect {step_ff} fF from {from_v} V")
    assert not verdict.passed
    assert verdict.direction == "rising"
    assert len(verdict.reversals) == 1
    assert verdict.worst.from_v == pytest.approx(from_v)
    assert verdict.worst.to_v == pytest.approx(from_v + 0.1)
    assert verdict.worst.step_ff == pytest.approx(step_ff)


@pytest.mark.parametrize("name, passes", [
    ("flat_inside.log", True), ("flat_past.log", False),
    ("flat_inside_falling.log", True), ("flat_past_falling.log", False),
])
def test_reversed_step_just_inside_and_just_past_the_flat_tolerance(name, passes):
    # The swing is 360 fF, so 0.1 % of it is 0.36 fF; the cases step back by 0.359 and 0.361 fF
    (verdict,) = judged(name)
    print(f"{name}: flat below {verdict.flat_ff:.4f} fF, reversals {verdict.reversals}")
    assert verdict.flat_ff == pytest.approx(0.36)
    assert verdict.passed is passes


def test_tolerance_is_a_fraction_of_the_swing():
    (verdict,) = judged("flat_past.log", flat_fraction=2e-3)
    print(f"flat_past.log at a flat fraction of 2e-3: flat below {verdict.flat_ff:.4f} fF, passed {verdict.passed}; "
          "a fraction of 1.0 must be refused")
    assert verdict.passed
    with pytest.raises(ValueError, match="flat fraction"):
        judged("flat_past.log", flat_fraction=1.0)


@pytest.mark.parametrize("fraction", [-1e-3, -0.0001])
def test_negative_flat_fraction_is_refused(fraction):
    print(f"judging rising.log with a flat fraction of {fraction:g}")
    curve = cv.read_log(CASES / "rising.log")[0]
    assert cv.judge(curve, flat_fraction=0.0).passed
    with pytest.raises(ValueError) as error:
        cv.judge(curve, flat_fraction=fraction)
    print(error.value)
    assert str(error.value) == f"flat fraction {fraction:g} must lie in [0, 1)"


@pytest.mark.parametrize("values, from_v", [((100.0, 200.0, 100.0), 0.1), ((200.0, 100.0, 200.0), 0.0)])
def test_equal_rise_and_fall_count_as_rising(values, from_v):
    # A tie between the summed rises and falls is called rising, so the fall is the reversal
    verdict = cv.judge(cv.Curve("c_gp_2g4_ff", (0.0, 0.1, 0.2), values))
    print(f"{values}: {verdict.direction}, reversals {verdict.reversals}")
    assert verdict.direction == "rising"
    assert not verdict.passed
    assert len(verdict.reversals) == 1
    assert (verdict.worst.from_v, verdict.worst.to_v) == pytest.approx((from_v, from_v + 0.1))
    assert verdict.worst.step_ff == -100.0
    assert verdict.worst.fraction == 1.0


def test_curve_that_does_not_move_fails():
    (verdict,) = judged("no_tuning.log")
    print(f"no_tuning.log: {verdict.direction}, passed {verdict.passed}")
    assert verdict.direction == "flat"
    assert not verdict.passed


# Worst step, in both orders

@pytest.mark.parametrize("name, worst_from_v", [
    ("two_steps_larger_first.log", 0.2),
    ("two_steps_larger_last.log", 0.8),
])
def test_worst_of_two_steps_in_one_curve(name, worst_from_v):
    (verdict,) = judged(name)
    print(f"{name}: reversals {verdict.reversals}, worst expected from {worst_from_v} V")
    assert len(verdict.reversals) == 2
    assert verdict.worst.from_v == pytest.approx(worst_from_v)
    assert verdict.worst.step_ff == pytest.approx(-10.0)


@pytest.mark.parametrize("name, worst_curve", [
    ("two_curves_gp_worse.log", "c_gp_2g4_ff"),
    ("two_curves_gn_worse.log", "c_gn_2g4_ff"),
])
def test_worst_of_two_curves(name, worst_curve):
    verdicts = judged(name)
    worst = cv.worst_of(verdicts)
    print(f"{name}: worst {worst}, expect {worst_curve} at -10 fF of 360 fF")
    assert not any(v.passed for v in verdicts)
    assert worst.curve == worst_curve
    assert worst.step_ff == pytest.approx(-10.0)
    assert worst.fraction == pytest.approx(10.0 / 360.0)


def test_worst_is_taken_against_each_curve_own_swing():
    # A 4 fF reversal on a 40 fF swing is worse than 10 fF on 360 fF
    small = cv.Curve("c_gn_2g4_ff", (0.0, 0.1, 0.2, 0.3), (10.0, 30.0, 26.0, 50.0))
    large = cv.Curve("c_gp_2g4_ff", (0.0, 0.1, 0.2, 0.3), (100.0, 250.0, 240.0, 460.0))
    for order in ([small, large], [large, small]):
        worst = cv.worst_of([cv.judge(curve) for curve in order])
        print(f"{[curve.name for curve in order]}: worst {worst.curve} at {worst.step_ff} fF, "
              f"{100 * worst.fraction:.2f} % of its swing")
        assert cv.worst_of([cv.judge(curve) for curve in order]).curve == "c_gn_2g4_ff"


# Garbled and missing inputs

@pytest.mark.parametrize("name, what", [
    ("garbled.log", "garbled.log:18: garbled curve point"),
    ("not_a_number.log", "not_a_number.log:17: not a number"),
    ("not_finite.log", "not_finite.log:17: value not finite"),
    ("missing_point.log", "c_gp_2g4_ff has no point at 0.5 V"),
    ("missing_grid_point.log", "missing point between 0.4 and 0.6 V"),
    ("repeated_point.log", "second point at 0.5 V"),
    ("two_points.log", "2 VTUNE points, at least 3 needed"),
    ("empty.log", "empty, no curve point"),
])
def test_bad_log_fails(name, what):
    with pytest.raises(ValueError) as error:
        judged(name)
    print(error.value)
    assert what in str(error.value)


def test_missing_file_fails(tmp_path):
    print("reading a log that is absent: expect 'absent.log: no such file'")
    with pytest.raises(ValueError, match="absent.log: no such file"):
        cv.read_log(tmp_path / "absent.log")


def test_judge_refuses_a_short_curve():
    print("judging a curve of 2 points: expect 'at least 3'")
    with pytest.raises(ValueError, match="at least 3"):
        cv.judge(cv.Curve("c_gp_2g4_ff", (0.0, 0.1), (1.0, 2.0)))


def test_named_curve_that_is_absent_fails():
    curves = cv.read_log(CASES / "falling.log")
    print(f"asking falling.log, which holds {[curve.name for curve in curves]}, for c_gn_4g9_ff: "
          "expect 'no curve named c_gn_4g9_ff'")
    with pytest.raises(ValueError, match="no curve named c_gn_4g9_ff"):
        cv.select(curves, ["c_gn_4g9_ff"])


# Command line

def cli(*args):
    done = subprocess.run([sys.executable, "-m", "osstank.cv", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout.strip().splitlines()


def test_cli_pass_fail_and_unreadable(tmp_path):
    print("expect status 0 on passing logs, 1 on a reversal or no tuning, 2 on an unreadable log, "
          "an absent curve or a bad --flat", flush=True)
    assert cli(CASES / "rising.log", CASES / "falling.log")[0] == 0
    status, lines = cli(CASES / "rising.log", CASES / "two_curves_gn_worse.log")
    assert (status, lines[-1]) == (1, "CV SLOPE FAIL")
    assert lines[-2].startswith("worst: c_gn_2g4_ff -10.0000 fF from 0.5 to 0.6 V")
    status, lines = cli(CASES / "garbled.log")
    assert (status, lines[-1]) == (2, "CV SLOPE FAIL")
    absent = tmp_path / "absent.log"
    assert cli(absent) == (2, [f"unreadable: {absent}: no such file", "CV SLOPE FAIL"])
    status, lines = cli(CASES / "falling.log", "--curve", "c_gp_2g4_ff")
    assert (status, lines) == (2, ["unreadable: no curve named c_gp_2g4_ff (found c_gp_4g9_ff)", "CV SLOPE FAIL"])
    assert cli(CASES / "flat_past.log", "--flat", "2e-3")[0] == 0
    status, lines = cli(CASES / "rising.log", "--flat", "-0.001")
    assert (status, lines) == (2, ["unreadable: flat fraction -0.001 must lie in [0, 1)", "CV SLOPE FAIL"])
    assert cli(CASES / "no_tuning.log")[0] == 1
