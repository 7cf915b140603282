# Coil re-split: the pick of the largest worst margin and the coil options
import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "tank_spread"))
import loss_drawn  # noqa: E402
import resplit  # noqa: E402
import sizing  # noqa: E402
import tank  # noqa: E402

CASES = Path(__file__).parent / "cases" / "tank_spread"
NO_OFFSET = {"high": 0.0, "low": 0.0}


def linear(low_hz, high_hz):
    return [(vtune, high_hz - (high_hz - low_hz) * vtune / 1.2) for vtune in sizing.VTUNE_V]


def table(path, room_high, room_low):
    # Every corner covers the high band by room_high and the low band by room_low at both edges
    lines = ["c_fix_fF 300.00", "corner band   vtune_V     f_GHz  Re(Y)_mS"]
    for corner in sizing.CORNERS:
        for band, room in (("high", room_high), ("low", room_low)):
            f_low, f_high = sizing.EDGES_HZ[band]
            rows = linear(f_low / (1 + room), f_high * (1 + room))
            lines += [f"{corner:<6} {band:<5} {vtune:7.1f} {f_hz / 1e9:9.5f} {-3.0:9.3f}" for vtune, f_hz in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def split(path, l_inner_nh=0.8):
    return resplit.Split(2.0e-9, l_inner_nh * 1e-9, 0.55, path, NO_OFFSET)


def test_worst_is_the_least_margin(tmp_path):
    print("high band 2 % of room, low band 0.5 %")
    found = split(table(tmp_path / "a.txt", 0.02, 0.005))
    assert found.worst() == pytest.approx(0.005, rel=1e-3)
    assert found.c_fix_ff == pytest.approx(300.0)
    assert found.study.passed()


def test_just_past_an_edge_is_a_negative_worst(tmp_path):
    print("low band 0.01 % short at both edges")
    found = split(table(tmp_path / "a.txt", 0.02, -1e-4))
    assert found.worst() < 0
    assert not found.study.passed()


@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_pick_takes_the_larger_worst_margin_in_either_order(tmp_path, first, second):
    print(f"worst margins {first * 100:g} % then {second * 100:g} %")
    splits = [split(table(tmp_path / "a.txt", 0.02, first), 0.75),
              split(table(tmp_path / "b.txt", 0.02, second), 0.85)]
    picked = resplit.pick(splits)
    assert picked.worst() == pytest.approx(max(first, second), rel=1e-3)
    assert picked.l_inner == pytest.approx((0.75 if first > second else 0.85) * 1e-9)


@pytest.mark.parametrize("first, second", [(-0.01, -0.003), (-0.003, -0.01)])
def test_pick_among_failing_splits_takes_the_least_short(tmp_path, first, second):
    print(f"two failing splits, {first * 100:g} % and {second * 100:g} %")
    splits = [split(table(tmp_path / "a.txt", 0.02, first)), split(table(tmp_path / "b.txt", 0.02, second))]
    assert resplit.pick(splits).worst() == pytest.approx(-0.003, rel=1e-2)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "missing_vtune.txt", "empty.txt", "absent.txt"])
def test_unreadable_table_gives_no_figures(name):
    print(f"a split whose resonance table is {name}")
    broken = split(CASES / name)
    assert broken.worst() is None
    assert broken.error


def test_garbled_fixed_capacitor_gives_no_figures(tmp_path):
    print("a table whose c_fix_fF line is not a number")
    path = table(tmp_path / "a.txt", 0.02, 0.02)
    path.write_text(path.read_text().replace("c_fix_fF 300.00", "c_fix_fF 3O0.00"))
    assert split(path).worst() is None


def test_pick_never_takes_a_split_without_figures(tmp_path):
    print("a failed sweep beside a split with figures, and failed sweeps alone")
    good = split(table(tmp_path / "a.txt", 0.02, -0.02))
    failed = resplit.Split(2.0e-9, 0.8e-9, 0.55, error="sweep.py exit 1")
    assert resplit.pick([failed, good]) is good
    with pytest.raises(RuntimeError):
        resplit.pick([failed])


@pytest.mark.parametrize("outer, inner, k, message", [
    (2.0, None, 0.55, "both"), (None, 0.8, 0.55, "both"), (2.0, 0.05, 0.55, "--l-inner-nh"),
    (12.0, 0.8, 0.55, "--l-outer-nh"), (2.0, 0.8, 1.0, "--k-coil"), (2.0, 0.8, 0.0, "--k-coil")])
def test_coil_options_refuse_a_coil_out_of_range(outer, inner, k, message):
    print(f"re-split {outer} nH, {inner} nH, k {k}")
    with pytest.raises(SystemExit, match=message):
        tank.resplit_coil(argparse.Namespace(l_outer_nh=outer, l_inner_nh=inner, k_coil=k))


def test_coil_options_name_and_add_the_split():
    print("re-split 1.9 nH, 0.8 nH, k 0.55")
    name = tank.resplit_coil(argparse.Namespace(l_outer_nh=1.9, l_inner_nh=0.8, k_coil=0.55))
    assert name.startswith("resplit_") and " " not in name
    assert tank.COILS[name] == {"l_outer": pytest.approx(1.9e-9), "l_inner": pytest.approx(0.8e-9), "k_coil": 0.55}
    assert tank.resplit_coil(argparse.Namespace(l_outer_nh=None, l_inner_nh=None, k_coil=0.55)) is None


def pair_flat(f_hz):
    return -8.6e-3


def crossings_rows(descending):
    # Loss rising 0.5 mS a 100 MHz downwards from 4.6 mS at 5.0 GHz, pair at -8.6 mS
    f_hz = np.linspace(5.2e9, 4.7e9, 13)
    rows = np.column_stack([f_hz, 4.6e-3 + (5.0e9 - f_hz) * 5e-12 - 8.6e-3])
    return rows if descending else rows[::-1]


@pytest.mark.parametrize("descending", [True, False])
def test_drawn_loss_interpolates_in_either_order(descending):
    print(f"crossings {'falling' if descending else 'rising'} over VTUNE")
    found = loss_drawn.losses(crossings_rows(descending), pair_flat)
    assert [target for target, _, _ in found] == list(loss_drawn.TARGETS_HZ)
    assert [loss for _, loss, _ in found] == pytest.approx([5.6e-3, 5.1e-3, 4.6e-3])
    assert found[0][2] == pytest.approx(8.6e-3)


@pytest.mark.parametrize("step, passed", [(-1e-9, True), (0.0, True), (1e-9, False)])
def test_drawn_loss_budget_edge(step, passed):
    print(f"loss {step:+g} S from 5.2 mS")
    assert loss_drawn.within(5.2e-3 + step) is passed


def test_drawn_loss_target_outside_the_sweep_fails():
    print("crossings from 4.85 to 5.2 GHz cannot give 4.80 GHz")
    rows = crossings_rows(True)
    with pytest.raises(ValueError, match="outside"):
        loss_drawn.losses(rows[rows[:, 0] >= 4.85e9], pair_flat)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "empty.txt", "absent.txt"])
def test_drawn_loss_unreadable_table_fails(name):
    print(f"reading {name}")
    with pytest.raises(sizing.TableError):
        loss_drawn.read_total(CASES / name)


def test_drawn_loss_reads_the_ss_high_rows(tmp_path):
    print("the ss high-band rows of a whole table")
    rows = loss_drawn.read_total(table(tmp_path / "a.txt", 0.02, 0.02))
    assert rows.shape == (13, 2)
    assert rows[0, 0] == pytest.approx(5.00e9 * 1.02, rel=1e-5)
    assert rows[:, 1] == pytest.approx(-3.0e-3)


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_prediction_recentres_both_bands(tmp_path, shift):
    print(f"both bands with 2 % of room, the low band moved {shift * 100:+g} %")
    found = sizing.read_resonances(table(tmp_path / "a.txt", 0.02, 0.02))
    assert resplit.predicted_worst(found, NO_OFFSET, 0.0) == pytest.approx(0.02, rel=1e-3)
    assert resplit.predicted_worst(found, NO_OFFSET, shift) == pytest.approx(0.015, rel=0.02)


def test_prediction_past_the_room_is_negative(tmp_path):
    print("both bands with 1 % of room, the low band moved 2.1 %")
    found = sizing.read_resonances(table(tmp_path / "a.txt", 0.01, 0.01))
    assert resplit.predicted_worst(found, NO_OFFSET, 0.021) < 0
    assert resplit.predicted_worst(found, NO_OFFSET, 0.019) > 0
