# Tank spread decision: ranges, ratios, margins and the tables it reads
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "tank_spread"))
import sizing  # noqa: E402

CASES = Path(__file__).parent / "cases" / "tank_spread"
NO_OFFSET = {"high": 0.0, "low": 0.0}


def linear(low_hz, high_hz):
    # Frequency falling linearly from high_hz at VTUNE 0 to low_hz at 1.2 V
    return [(vtune, high_hz - (high_hz - low_hz) * vtune / 1.2) for vtune in sizing.VTUNE_V]


def ranges(high=None, low=None):
    # Every corner covers both bands by 1 % at each edge unless a corner is given its own range
    found = {}
    for corner in sizing.CORNERS:
        found[corner, "high"] = linear(4.80e9 / 1.01, 5.00e9 * 1.01)
        found[corner, "low"] = linear(2.40e9 / 1.01, 2.48e9 * 1.01)
    for band, given in (("high", high or {}), ("low", low or {})):
        for corner, (f_low, f_high) in given.items():
            found[corner, band] = linear(f_low, f_high)
    return found


def write_table(path, found):
    lines = ["c_fix_fF 350.00", "corner band   vtune_V     f_GHz  Re(Y)_mS"]
    for (corner, band), rows in found.items():
        lines += [f"{corner:<6} {band:<5} {vtune:7.1f} {f_hz / 1e9:9.5f} {-3.0:9.3f}" for vtune, f_hz in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def shown(capsys):
    # Return what the test printed so far, and print it again past the capture
    out = capsys.readouterr().out
    with capsys.disabled():
        print(out, end="")
    return out


def test_every_band_holds_with_room():
    print("both bands covered by 1 % at every corner")
    study = sizing.Study(ranges(), NO_OFFSET)
    assert study.passed()
    assert study.worst_margin("bottom") == pytest.approx(0.01)
    assert study.worst_margin("top") == pytest.approx(0.01)


@pytest.mark.parametrize("band, edge", [("high", "bottom"), ("high", "top"), ("low", "bottom"), ("low", "top")])
def test_just_past_an_edge_fails(band, edge):
    print(f"ss {band} band just inside, on and just past its {edge} edge")
    f_low, f_high = sizing.EDGES_HZ[band]
    for step, holds in ((1e-6, True), (0.0, True), (-1e-6, False)):
        given = (f_low * (1 - step), f_high * 1.01) if edge == "bottom" else (f_low / 1.01, f_high * (1 + step))
        study = sizing.Study(ranges(**{band: {"ss": given}}), NO_OFFSET)
        assert study.holds("ss", band) is holds
        assert study.holds("tt", band)
        assert study.passed() is holds
        bottom, top = study.margins("ss", band)
        assert (bottom if edge == "bottom" else top) == pytest.approx(step, abs=1e-9)


@pytest.mark.parametrize("band, sign", [("high", +1), ("high", -1), ("low", +1), ("low", -1)])
def test_offset_moves_a_band_past_an_edge(band, sign):
    print(f"{band} band with a closed-loop offset of {sign * 1.1:+.1f} %")
    offsets = dict(NO_OFFSET, **{band: sign * 0.011})
    study = sizing.Study(ranges(), offsets)
    assert not study.holds("ss", band)
    bottom, top = study.margins("ss", band)
    assert (bottom < 0) if sign > 0 else (top < 0)
    assert sizing.Study(ranges(), dict(NO_OFFSET, **{band: sign * 0.009})).holds("ss", band)


@pytest.mark.parametrize("fast, slow", [("ff", "ss"), ("ss", "ff")])
def test_spread_takes_the_wider_corner_pair_in_either_order(fast, slow):
    print(f"{fast} 3 % above {slow} in the high band")
    base = (4.80e9 / 1.01, 5.00e9 * 1.01)
    high = {fast: (base[0] * 1.03, base[1] * 1.03), slow: base}
    study = sizing.Study(ranges(high=high), NO_OFFSET)
    spread, _ = study.spread("high")
    assert spread == pytest.approx(1.03)
    assert study.needed("high") == pytest.approx(5.00 / 4.80 * 1.03)
    assert study.spread("low")[0] == pytest.approx(1.0)


@pytest.mark.parametrize("at_low, at_high, vtune", [(1.03, 1.01, 0.0), (1.01, 1.03, 1.2)])
def test_spread_takes_the_worst_vtune_in_either_order(at_low, at_high, vtune):
    print(f"ff above ss by {at_low - 1:.0%} at 0 V and by {at_high - 1:.0%} at 1.2 V in the high band")
    found = ranges()
    found["ff", "high"] = [(v, f_hz * (at_low + (at_high - at_low) * v / 1.2)) for v, f_hz in found["ss", "high"]]
    study = sizing.Study(found, NO_OFFSET)
    spread, at_v = study.spread("high")
    print(f"spread {spread:.5f} at {at_v:.1f} V")
    assert spread == pytest.approx(1.03)
    assert at_v == vtune
    assert study.needed("high") == pytest.approx(5.00 / 4.80 * 1.03)


@pytest.mark.parametrize("narrow, wide", [("ss", "ff"), ("ff", "ss")])
def test_least_given_ratio_in_either_order(narrow, wide):
    print(f"{narrow} tunes less than {wide} in the low band")
    low = {narrow: (2.40e9 / 1.005, 2.48e9 * 1.005), wide: (2.40e9 / 1.02, 2.48e9 * 1.02)}
    study = sizing.Study(ranges(low=low), NO_OFFSET)
    least, corner = study.least_given("low")
    assert corner == narrow
    assert least == pytest.approx(2.48 / 2.40 * 1.005 ** 2)


@pytest.mark.parametrize("stretch, reaches", [(1.0005, True), (0.9995, False)])
def test_given_against_needed(stretch, reaches):
    print(f"every corner tunes {stretch:g} times the ratio that a 1 % corner spread needs")
    # ff runs 1 % above tt and ss at every VTUNE, and each spans the needed ratio times stretch
    f_low, f_high = sizing.EDGES_HZ["high"]
    need = f_high / f_low * 1.01
    slow = (4.75e9, 4.75e9 * need * stretch)
    high = {"tt": slow, "ss": slow, "ff": (slow[0] * 1.01, slow[1] * 1.01)}
    study = sizing.Study(ranges(high=high), NO_OFFSET)
    assert study.needed("high") == pytest.approx(need)
    assert study.least_given("high")[0] == pytest.approx(need * stretch)
    assert study.reaches("high") is reaches


def test_table_round_trip(tmp_path):
    print("writing a resonance table and reading it back")
    found = ranges()
    read = sizing.read_resonances(write_table(tmp_path / "resonance.txt", found))
    assert read.keys() == found.keys()
    for key, rows in found.items():
        assert [vtune for vtune, _ in read[key]] == list(sizing.VTUNE_V)
        assert [f for _, f in read[key]] == pytest.approx([f for _, f in rows], rel=1e-5)


def test_command_passes_and_fails(tmp_path):
    print("running the command on a good table and on one that misses the ss high band")
    good = write_table(tmp_path / "good.txt", ranges())
    assert sizing.main([str(good), "--no-offsets"]) == 0
    bad = write_table(tmp_path / "bad.txt", ranges(high={"ss": (4.81e9, 5.05e9)}))
    assert sizing.main([str(bad), "--offsets", str(CASES / "offsets.txt")]) == 1


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "garbled.txt:5: '5.04x00' is not a number"),
    ("short_row.txt", "short_row.txt:3: expected 5 columns, found 4"),
    ("missing_vtune.txt", "missing_vtune.txt: tt high lacks VTUNE 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2"),
    ("no_header.txt", "no_header.txt:2: row before the header line"),
    ("off_grid.txt", "off_grid.txt:3: VTUNE 0.05 V is not on the 0.1 V grid from 0 to 1.2 V"),
    ("empty.txt", "empty.txt: empty table"),
    ("absent.txt", "absent.txt: no such table"),
])
def test_unreadable_resonance_table_fails(name, message, capsys):
    print(f"reading {name}")
    with pytest.raises(sizing.TableError) as error:
        sizing.read_resonances(CASES / name)
    print(error.value)
    assert message in str(error.value)
    assert sizing.main([str(CASES / name), "--no-offsets"]) == 2
    assert f"unreadable: {error.value}" in shown(capsys).splitlines()


@pytest.mark.parametrize("vtune", ["0.65", "1.3"])
def test_full_table_with_one_row_off_the_grid_fails(tmp_path, vtune, capsys):
    print(f"a full resonance table with one more tt high row at {vtune} V")
    path = write_table(tmp_path / "one_off.txt", ranges())
    lines = path.read_text().splitlines() + [f"tt     high  {vtune:>7} {4.9:9.5f} {-3.0:9.3f}"]
    path.write_text("\n".join(lines) + "\n")
    message = f"{path}:{len(lines)}: VTUNE {vtune} V is not on the 0.1 V grid from 0 to 1.2 V"
    with pytest.raises(sizing.TableError) as error:
        sizing.read_resonances(path)
    print(error.value)
    assert str(error.value) == message
    assert sizing.main([str(path), "--no-offsets"]) == 2
    assert f"unreadable: {message}" in shown(capsys).splitlines()


def test_duplicate_row_fails(tmp_path):
    print("a table with one row twice")
    path = write_table(tmp_path / "twice.txt", ranges())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(sizing.TableError, match="twice"):
        sizing.read_resonances(path)


def test_offsets_are_read_from_the_frequencies():
    print("reading the closed-loop table")
    offsets = sizing.read_offsets(CASES / "offsets.txt")
    assert offsets["high"] == pytest.approx(5.0 / 4.9 - 1)
    assert offsets["low"] == pytest.approx(2.42 / 2.44 - 1)


@pytest.mark.parametrize("name, message", [
    ("offsets_one_band.txt", "offsets_one_band.txt: no closed-loop row for low"),
    ("offsets_mismatch.txt", "offsets_mismatch.txt:3: offset -2.041 % does not match 5 / 4.9 GHz"),
    ("offsets_garbled.txt", "offsets_garbled.txt:3: 'nan' is not finite"),
    ("empty.txt", "empty.txt: empty table"),
    ("absent.txt", "absent.txt: no such table"),
])
def test_unreadable_offsets_fail(name, message, tmp_path, capsys):
    print(f"reading offsets from {name}")
    with pytest.raises(sizing.TableError) as error:
        sizing.read_offsets(CASES / name)
    print(error.value)
    assert message in str(error.value)
    good = write_table(tmp_path / "good.txt", ranges())
    assert sizing.main([str(good), "--offsets", str(CASES / name)]) == 2
    assert f"unreadable: {error.value}" in shown(capsys).splitlines()


@pytest.mark.parametrize("delta, accepted", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_printed_offset_just_inside_and_just_outside_its_tolerance(tmp_path, delta, accepted):
    # The high band moves from 4.9 to 5.0 GHz, so its offset is 2.0408 %; the printed figure may differ by 0.01 %
    exact = (5.0 / 4.9 - 1) * 100
    printed = round(exact + delta, 4)
    print(f"printed offset {printed:.4f} % against {exact:.6f} %, {abs(printed - exact):.6f} apart")
    path = tmp_path / "offsets.txt"
    path.write_text("band  corner vtune_V  f_ac_GHz f_closed_GHz offset_%\n"
                    f"high  ss         0.6   4.90000      5.00000   {printed:.4f}\n"
                    "low   ss         0.6   2.44000      2.42000   -0.820\n")
    if accepted:
        assert sizing.read_offsets(path)["high"] == pytest.approx(exact / 100)
        return
    with pytest.raises(sizing.TableError) as error:
        sizing.read_offsets(path)
    print(error.value)
    assert str(error.value) == f"{path}:2: offset {printed:g} % does not match 5 / 4.9 GHz"
