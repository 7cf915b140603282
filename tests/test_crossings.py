# Crossing finder: reader, finder, judgement and command line
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from osstank import crossings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"

# Same values as tests/cases/crossings/rlc.sp
R1, C1, L1 = 1e3, 3.2e-12, 2e-9
R2, L2, C2 = 0.5, 10e-9, 0.1e-12

# Lossless Foster network: C0 beside L0, and two series branches at 2 and 6 GHz
C0, L0 = 1e-12, 2e-9
BRANCHES = ((20e-9, 1 / ((2 * math.pi * 2e9) ** 2 * 20e-9)), (20e-9, 1 / ((2 * math.pi * 6e9) ** 2 * 20e-9)))
POLES_HZ = tuple(1 / (2 * math.pi * math.sqrt(l * c)) for l, c in BRANCHES)


def rlc_admittance(f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    tank = 1 / R1 + 1j * w * C1 + 1 / (1j * w * L1)
    series = 1 / (R2 + 1j * w * L2 + 1 / (1j * w * C2))
    return tank + series


def foster_susceptance(f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    total = w * C0 - 1 / (w * L0)
    for inductance, capacitance in BRANCHES:
        total = total + w * capacitance / (1 - w * w * inductance * capacitance)
    return total


def foster_zeros():
    # One zero of the susceptance lies between each pair of poles
    edges = (0.2e9, *POLES_HZ, 30e9)
    return [brentq(foster_susceptance, low * 1.0001, high * 0.9999, xtol=1e-3) for low, high in zip(edges, edges[1:])]


def foster_sweep(tmp_path, conductance_by_region, points=4000, name="foster.txt"):
    # Write a wrdata file whose real part is constant within each region between poles
    f = np.logspace(np.log10(0.3e9), np.log10(15e9), points)
    region = np.searchsorted(np.array(POLES_HZ), f)
    real = np.array(conductance_by_region)[region]
    return write_sweep(tmp_path / name, f, real + 1j * foster_susceptance(f))


def write_sweep(path, f, y):
    lines = [" frequency       y               y"]
    lines += [f" {fi:.10e}  {yi.real:.10e}  {yi.imag:.10e}" for fi, yi in zip(f, y)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, low, high):
    sweep = crossings.read_sweep(path)
    found, poles = crossings.find(sweep.frequency_hz, sweep.real_s, sweep.imag_s, sweep.path)
    return found, poles, crossings.judge(found, low, high)


# Reader

@pytest.mark.parametrize("name, where, what", [
    ("empty.txt", "empty.txt", "empty file"),
    ("no_header.txt", "no_header.txt:1:", "header"),
    ("two_vectors.txt", "two_vectors.txt:1:", "one vector"),
    ("garbled.txt", "garbled.txt:4:", "not a number"),
    ("short_line.txt", "short_line.txt:4:", "expected 3 columns"),
    ("nan.txt", "nan.txt:4:", "not finite"),
    ("not_increasing.txt", "not_increasing.txt:4:", "does not increase"),
    ("zero_frequency.txt", "zero_frequency.txt:2:", "frequency 0 Hz is not positive"),
    ("few_points.txt", "few_points.txt", "3 points"),
])
def test_bad_input_names_file_and_line(name, where, what):
    print(f"reading {name}", flush=True)
    with pytest.raises(ValueError) as error:
        crossings.read_sweep(CASES / name)
    assert where in str(error.value)
    assert what in str(error.value)


def test_missing_file_fails(tmp_path):
    print("reading a sweep that is absent: expect 'absent.txt: no such file'")
    with pytest.raises(ValueError, match="absent.txt: no such file"):
        crossings.read_sweep(tmp_path / "absent.txt")


def test_finder_refuses_short_arrays():
    print("finding crossings on 3 points: expect '3 points, at least'")
    with pytest.raises(ValueError, match="at least"):
        crossings.find([1e9, 2e9, 3e9], [0, 0, 0], [-1, 0, 1])


# RLC network with a parallel and a series resonance

def analytic_roots():
    imag = lambda f: rlc_admittance(f).imag
    parallel = brentq(imag, 1.5e9, 2.5e9, xtol=1e-3)
    series = brentq(imag, 4.9e9, 5.08e9, xtol=1e-3)
    upper = brentq(imag, 5.08e9, 6e9, xtol=1e-3)
    return parallel, series, upper


def check_rlc(found, poles):
    parallel, series, upper = analytic_roots()
    print(f"analytic: parallel {parallel / 1e9:.6f} GHz, series {series / 1e9:.6f} GHz, upper {upper / 1e9:.6f} GHz")
    print(f"found: {found}, poles {poles}")
    assert [c.sense for c in found] == ["rising", "rising"]
    assert len(poles) == 1
    assert found[0].frequency_hz == pytest.approx(parallel, rel=1e-4)
    assert found[0].real_s == pytest.approx(1 / R1, rel=0.01)
    # The series resonance is narrower than the grid step, so Z is interpolated to a sixth of a step
    assert poles[0].frequency_hz == pytest.approx(series, rel=1e-3)
    assert poles[0].frequency_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(L2 * C2)), rel=0.01)
    assert poles[0].resistance_ohm == pytest.approx(R2, rel=0.05)
    assert found[1].frequency_hz == pytest.approx(upper, rel=1e-4)


def test_rlc_analytic_parallel_and_series(tmp_path):
    f = np.logspace(np.log10(0.5e9), np.log10(10e9), 521)
    path = write_sweep(tmp_path / "rlc.txt", f, rlc_admittance(f))
    found, poles, verdict = run(path, 1.5e9, 2.5e9)
    print(f"RLC network on 521 points, window 1.5 to 2.5 GHz: {verdict.reasons}")
    check_rlc(found, poles)

    # A lossy tank alone does not start
    assert not verdict.passed
    assert verdict.wanted is found[0]
    assert not verdict.sustained


def test_rlc_from_ngspice(tmp_path):
    print("running ngspice on rlc.sp", flush=True)
    done = subprocess.run(["ngspice", "-b", str(CASES / "rlc.sp")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1000:] + done.stderr[-1000:]
    found, poles, _ = run(tmp_path / "rlc.txt", 1.5e9, 2.5e9)
    check_rlc(found, poles)


# Judgement

def test_foster_network_has_poles_between_zeros(tmp_path):
    found, poles, _ = run(foster_sweep(tmp_path, (1e-3, 1e-3, 1e-3)), 0.3e9, 15e9)
    zeros = foster_zeros()
    print(f"zeros by brentq: {', '.join(f'{zero / 1e9:.6f}' for zero in zeros)} GHz")
    print(f"found: {', '.join(f'{c.frequency_hz / 1e9:.6f} {c.sense}' for c in found)}; "
          f"poles {', '.join(f'{p.frequency_hz / 1e9:.4f}' for p in poles)} GHz against "
          f"{', '.join(f'{pole / 1e9:.4f}' for pole in POLES_HZ)} GHz")
    assert [c.sense for c in found] == ["rising"] * 3
    for crossing, zero in zip(found, zeros):
        assert crossing.frequency_hz == pytest.approx(zero, rel=1e-4)
    assert [p.frequency_hz for p in poles] == pytest.approx(list(POLES_HZ), rel=1e-3)


@pytest.mark.parametrize("unwanted, passes", [(1e-6, True), (-1e-6, False)])
def test_unwanted_just_past_zero(tmp_path, unwanted, passes):
    zeros = foster_zeros()
    found, _, verdict = run(foster_sweep(tmp_path, (unwanted, -1e-3, 1e-3)), zeros[1] * 0.95, zeros[1] * 1.05)
    print(f"unwanted {unwanted * 1e6:+.0f} uS: {verdict.reasons}")
    assert verdict.wanted is found[1]
    assert verdict.sustained
    assert verdict.passed is passes
    if not passes:
        assert verdict.worst is found[0]
        assert "with -0.0010 mS" in verdict.reasons[0]


@pytest.mark.parametrize("wanted, passes", [(-1e-6, True), (1e-6, False)])
def test_wanted_just_past_zero(tmp_path, wanted, passes):
    zeros = foster_zeros()
    _, _, verdict = run(foster_sweep(tmp_path, (1e-3, wanted, 1e-3)), zeros[1] * 0.95, zeros[1] * 1.05)
    print(f"wanted {wanted * 1e6:+.0f} uS: {verdict.reasons}")
    assert verdict.sustained is passes
    assert verdict.passed is passes


@pytest.mark.parametrize("low_mode, high_mode", [(-2e-3, -5e-3), (-5e-3, -2e-3)])
def test_worst_unwanted_is_named(tmp_path, low_mode, high_mode):
    zeros = foster_zeros()
    found, _, verdict = run(foster_sweep(tmp_path, (low_mode, -1e-3, high_mode)), zeros[1] * 0.95, zeros[1] * 1.05)
    worst = found[0] if low_mode < high_mode else found[2]
    print(f"unwanted modes {low_mode * 1e3:+.0f} and {high_mode * 1e3:+.0f} mS: worst expected at "
          f"{worst.frequency_hz / 1e9:.4f} GHz, {verdict.reasons}")
    assert not verdict.passed
    assert len(verdict.failing) == 2
    assert verdict.worst is worst
    assert f"{worst.frequency_hz / 1e9:.4f} GHz with -5.0000 mS" in verdict.reasons[0]


def test_window_with_no_rising_crossing(tmp_path):
    zeros = foster_zeros()
    _, _, verdict = run(foster_sweep(tmp_path, (1e-3, -1e-3, 1e-3)), zeros[1] * 1.02, zeros[1] * 1.05)
    print(f"window 1.02 to 1.05 times the {zeros[1] / 1e9:.4f} GHz zero: {verdict.reasons}")
    assert verdict.wanted is None
    assert not verdict.passed
    assert "no rising crossing" in verdict.reasons[0]


def test_window_with_two_rising_crossings(tmp_path):
    zeros = foster_zeros()
    _, _, verdict = run(foster_sweep(tmp_path, (1e-3, -1e-3, 1e-3)), zeros[0] * 0.95, zeros[1] * 1.05)
    print(f"window over the zeros at {zeros[0] / 1e9:.4f} and {zeros[1] / 1e9:.4f} GHz: {verdict.reasons}")
    assert verdict.wanted is None
    assert len(verdict.in_window) == 2
    assert not verdict.passed
    assert "2 rising crossings" in verdict.reasons[0]
    # The negative one in the window is unwanted too
    assert "worst at" in verdict.reasons[1]


def test_falling_zero_is_a_crossing(tmp_path):
    f = np.linspace(1e9, 2e9, 101)
    path = write_sweep(tmp_path / "falling.txt", f, -1e-3 - 1j * (f - 1.505e9) * 1e-12)
    found, poles, verdict = run(path, 1.9e9, 2e9)
    print(f"falling zero at 1.505 GHz: found {[(c.frequency_hz, c.sense) for c in found]}, {verdict.reasons}")
    assert poles == []
    assert [c.sense for c in found] == ["falling"]
    assert found[0].frequency_hz == pytest.approx(1.505e9, rel=1e-9)
    assert verdict.worst is found[0]


def test_zero_sample_is_the_crossing(tmp_path):
    f = np.linspace(1e9, 2e9, 11)
    path = write_sweep(tmp_path / "exact.txt", f, -2e-3 + 1j * (f - 1.5e9) * 1e-12)
    found, _, verdict = run(path, 1.4e9, 1.6e9)
    print(f"zero on the 1.5 GHz sample: found {[c.frequency_hz for c in found]} Hz, {verdict.reasons}")
    assert len(found) == 1
    assert found[0].frequency_hz == 1.5e9
    assert verdict.passed


@pytest.mark.parametrize("low, high, wanted", [(1.5e9, 1.6e9, True), (1.4e9, 1.5e9, True),
                                               (1.5e9 * (1 + 1e-9), 1.6e9, False), (1.4e9, 1.5e9 * (1 - 1e-9), False)])
def test_crossing_on_the_window_edge_is_inside(tmp_path, low, high, wanted):
    # The rising crossing falls on the 1.5 GHz sample exactly
    f = np.linspace(1e9, 2e9, 11)
    path = write_sweep(tmp_path / "edge.txt", f, -2e-3 + 1j * (f - 1.5e9) * 1e-12)
    found, _, verdict = run(path, low, high)
    print(f"crossing at {found[0].frequency_hz:.10g} Hz, window {low:.10g} to {high:.10g} Hz: {verdict.reasons}")
    assert found[0].frequency_hz == 1.5e9
    assert verdict.passed is wanted
    assert (verdict.wanted is found[0]) is wanted
    if not wanted:
        assert verdict.reasons[0] == f"no rising crossing in {low / 1e9:.3f} to {high / 1e9:.3f} GHz"


def test_empty_window_is_refused():
    print("judging a window from 5 to 4 GHz: expect 'empty'")
    with pytest.raises(ValueError, match="empty"):
        crossings.judge([], 5e9, 4e9)


# Command line

def cli(*args):
    done = subprocess.run([sys.executable, "-m", "osstank.crossings", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout.strip().splitlines(), done.stderr


def test_cli_pass_fail_and_unreadable(tmp_path):
    zeros = foster_zeros()
    window = f"{zeros[1] * 0.95:.6g}:{zeros[1] * 1.05:.6g}"
    print(f"window {window} Hz: expect status 0 on pass.txt, 1 on fail.txt, 2 on garbled.txt and on an absent file",
          flush=True)
    status, lines, _ = cli(foster_sweep(tmp_path, (1e-6, -1e-3, 1e-3), name="pass.txt"), "--wanted", window)
    assert (status, lines[-1]) == (0, "CROSSINGS PASS")
    status, lines, _ = cli(foster_sweep(tmp_path, (-1e-6, -1e-3, 1e-3), name="fail.txt"), "--wanted", window)
    assert (status, lines[-1]) == (1, "CROSSINGS FAIL")
    status, lines, _ = cli(CASES / "garbled.txt", "--wanted", window)
    assert (status, lines[-1]) == (2, "CROSSINGS FAIL")
    assert "garbled.txt:4:" in lines[0]
    status, lines, _ = cli(tmp_path / "absent.txt", "--wanted", window)
    assert (status, lines) == (2, [f"unreadable: {tmp_path / 'absent.txt'}: no such file", "CROSSINGS FAIL"])


@pytest.mark.parametrize("window", ["5e9:4e9", "5e9:5e9", "0:5e9"])
def test_cli_refuses_bad_window(tmp_path, window):
    # The sweep passes with a good window, so only the window can fail it
    zeros = foster_zeros()
    path = foster_sweep(tmp_path, (1e-6, -1e-3, 1e-3))
    print(f"refusing window '{window}' on a sweep that passes: expect 'needs 0 < F_LOW < F_HIGH' and status 2",
          flush=True)
    status, lines, _ = cli(path, "--wanted", f"{zeros[1] * 0.95:.6g}:{zeros[1] * 1.05:.6g}")
    assert (status, lines[-1]) == (0, "CROSSINGS PASS")
    status, lines, errors = cli(path, "--wanted", window)
    assert status == 2
    assert lines == []
    assert f"argument --wanted: window '{window}' needs 0 < F_LOW < F_HIGH" in errors
