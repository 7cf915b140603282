# Netlist reduction and helpers of the band switch transients
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "band_switch"))
import coil  # noqa: E402
import common  # noqa: E402
import loss  # noqa: E402
import netlists  # noqa: E402
import network  # noqa: E402
import ports  # noqa: E402
import reduce  # noqa: E402
import transient  # noqa: E402

_spec = importlib.util.spec_from_file_location("raw_files", Path(__file__).parent / "cases" / "raw_files.py")
raw_files = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(raw_files)

FINGER = "sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u"


def test_equal_devices_become_one_with_m():
    print("merging three equal fingers, one of them already m=2")
    lines = [f"X0 T G T T {FINGER}", f"X1 T G T T {FINGER}", f"X2 T G T T {FINGER} m=2", "Cw0 G T 1p"]
    merged = reduce.merge_devices(lines)
    assert merged == [f"XMERGED0 T G T T {FINGER} m=4", "Cw0 G T 1p"]


@pytest.mark.parametrize("other", [
    "X1 T G T T sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=1u",
    "X1 S G T T sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u",
    "X1 T G S T sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u",
])
def test_devices_that_differ_stay_apart(other):
    print(f"merging a finger with {other}")
    assert len(reduce.merge_devices([f"X0 T G T T {FINGER}", other])) == 2


def test_summed_merge_adds_sizes():
    print("summing two fingers into w, ng, ad, as, pd and ps")
    lines = [f"X0 D G S B {FINGER}", "X1 D G S B sg13_lv_pmos ad=0.5p pd=2u as=0.95p ps=5.38u w=5u l=0.5u ng=2"]
    (line,) = reduce.merge_devices(lines, "sum")
    values = dict(field.split("=") for field in line.split()[6:])
    assert float(values["w"]) == pytest.approx(10e-6)
    assert values["ng"] == "3"
    assert float(values["ad"]) == pytest.approx(1.45e-12)
    assert float(values["as"]) == pytest.approx(0.95e-12)
    assert float(values["pd"]) == pytest.approx(7.38e-6)
    assert float(values["ps"]) == pytest.approx(5.38e-6)


@pytest.mark.parametrize("lines, mode, message", [
    ([f"X0 T G T {FINGER}"], "m", "3 nodes"),
    (["X0 T G T T sg13_lv_pmos w= l=0.5u"], "m", "without a value"),
    (["X0 T G T T sg13_lv_pmos l=0.5u"], "m", "without w or l"),
    ([f"X0 T G T T {FINGER} m=2"], "sum", "not summed"),
    ([f"X0 T G T T {FINGER}"], "half", "unknown merge mode"),
])
def test_garbled_devices_fail(lines, mode, message):
    print(f"merging a bad line ({message})")
    with pytest.raises(ValueError, match=message):
        reduce.merge_devices(lines, mode)


def test_subckt_reading():
    print("reading a netlist with a continuation line, and two broken ones")
    ports, lines = reduce.read_subckts(".subckt a P N\nR1 P N\n+ 5\n.ends a\n")["a"]
    assert ports == ["P", "N"] and lines == ["R1 P N 5"]
    with pytest.raises(ValueError, match="no .ends"):
        reduce.read_subckts(".subckt a P N\nR1 P N 5\n")
    with pytest.raises(ValueError, match="no .subckt"):
        reduce.read_subckts("* nothing\n")


def test_series_and_parallel_wiring():
    print("port to a group through 1 + 2 ohm, and to two joined nodes through 2 ohm each")
    assert reduce.reduce_net([("P", "x", 1.0), ("x", "g", 2.0)], "P", {"G": {"g"}}) == [("P", "G", pytest.approx(3.0))]
    assert reduce.reduce_net([("P", "a", 2.0), ("P", "b", 2.0)], "P", {"G": {"a", "b"}}) == [
        ("P", "G", pytest.approx(1.0))]


@pytest.mark.parametrize("arms", [(2.0, 3.0), (3.0, 2.0)])
def test_star_becomes_a_delta(arms):
    print(f"a star of 1 ohm to the port and {arms} ohm to the groups")
    first, second = arms
    mesh = reduce.reduce_net([("P", "c", 1.0), ("c", "a", first), ("c", "b", second)], "P",
                             {"A": {"a"}, "B": {"b"}})
    total = 1 + 1 / first + 1 / second
    expected = {("P", "A"): total * first, ("P", "B"): total * second, ("A", "B"): total * first * second}
    assert {(a, b): ohm for a, b, ohm in mesh} == pytest.approx(expected)


def test_unjoined_group_and_bad_resistor_fail():
    print("a group with no path from the port, and a resistor of 0 ohm")
    with pytest.raises(ValueError, match="no resistor path"):
        reduce.reduce_net([("P", "x", 1.0)], "P", {"G": {"g"}})
    with pytest.raises(ValueError, match="0.0 ohm"):
        reduce.reduce_net([("P", "g", 0.0)], "P", {"G": {"g"}})


def test_terminal_groups_follow_the_device():
    print("naming the terminals of both pair devices")
    assert reduce.terminal_group(["OUTP__a", "OUTN__b", "VSS__c", "VSS__d"], 2, ["OUTP", "OUTN", "VSS"]) == (
        "VSS", "VSS_sd_OUTN_OUTP_VSS")
    assert reduce.terminal_group(["VSS__c", "OUTP__a", "OUTN__b", "VSS__d"], 1, ["OUTP", "OUTN", "VSS"]) == (
        "OUTP", "OUTP_g_OUTP_OUTN_VSS")
    with pytest.raises(ValueError, match="no port"):
        reduce.net_of("TAIL__x", ["OUTP", "OUTN", "VSS"])


def test_added_resistance_by_hand():
    print("series terms of the 64 pF array at R_sq 15400 ohm")
    drawn = {"gate_area_um2": 5220, "gate_l_um": 0.5, "finger_w_um": 5, "r_poly_ohm_sq": 7}
    parts = transient.added_resistance(drawn, 15400, 0.0331)
    assert parts["channel"] == pytest.approx(15400 * 0.25 / 62640)
    assert parts["channel"] == pytest.approx(0.0615, abs=1e-4)
    assert parts["poly"] == pytest.approx(0.0112, abs=1e-4)
    assert parts["grid"] == 0.0331


def test_susceptance_crossings():
    print("rising crossings of B(f) only")
    frequency = np.linspace(3e9, 6e9, 31)
    rising = transient.crossings(frequency, (frequency - 4.9e9) * 1e-12)
    falling = transient.crossings(frequency, (4.9e9 - frequency) * 1e-12)
    assert rising == [pytest.approx(4.9e9)]
    assert falling == []


def test_drawn_cell_is_merged_whole(tmp_path):
    print("composing a small flat band_switch as the drawn cell would come")
    path = tmp_path / "band_switch_c.spice"
    path.write_text("\n".join([
        ".subckt band_switch TP TN BAND BANDB VSS",
        f"X0 TP SP TP TP {FINGER}", f"X1 TP SP TP TP {FINGER}", f"X2 TN SN TN TN {FINGER}",
        "X3 SP BAND SN VSS sg13_lv_nmos w=5u l=0.13u", "X4 SP BANDB VSS rppd w=0.5u l=5u", "C0 SP VSS 1f",
        ".ends band_switch", ""]))
    text, counts = reduce.compose({"band_switch": path}, "m", real=True)
    assert counts == {"devices": 4, "resistors": 0, "capacitors": 1}
    assert f"TP SP TP TP {FINGER} m=2" in text
    path.write_text(path.read_text().replace("SP", "SX"))
    with pytest.raises(ValueError, match="no net SP"):
        reduce.compose({"band_switch": path}, "m", real=True)


@pytest.mark.parametrize("swap", [False, True])
def test_case_extremes_whichever_side_is_larger(tmp_path, swap):
    print(f"measuring a synthetic high-band run, {'N' if swap else 'P'} side larger")
    time = np.linspace(0, 40e-9, 20001)
    wave = np.sin(2 * np.pi * 5e9 * time)
    large = {"tap": 1.2 + 0.3 * wave, "node": -0.2 + 0.05 * wave}
    small = {"tap": 1.2 - 0.2 * wave, "node": 0.1 * wave}
    p_side, n_side = (small, large) if swap else (large, small)
    path = tmp_path / "run.raw"
    raw_files.write_raw(path, time, {
        "v(outp)": 1.2 + 0.3 * wave, "v(outn)": 1.2 - 0.3 * wave, "v(band)": np.full(len(time), 1.2),
        "v(tpi)": p_side["tap"], "v(tni)": n_side["tap"], "v(xbs.sp)": p_side["node"], "v(xbs.sn)": n_side["node"]})
    row = transient.measure_case(path, "fresh_on", dict(before=1, after=1, edge_s=None, stop_s=40e-9))
    assert row["oscillation"].frequency_hz == pytest.approx(5e9, rel=1e-5)
    assert row["band"] == row["wanted"] == "high"
    assert row["node_low"] == pytest.approx(-0.25, abs=1e-4)
    assert row["node_high"] == pytest.approx(0.1, abs=1e-4)
    assert (row["tap_low"], row["tap_high"]) == pytest.approx((0.9, 1.5), abs=1e-4)
    assert row["oxide_v"] == pytest.approx(1.65, abs=1e-4)
    assert row["oxide_at"] == ("Cn high" if swap else "Cp high")
    assert row["gate_v"] == pytest.approx(1.45, abs=1e-4)


def test_case_without_a_trace_fails(tmp_path):
    print("measuring a run that saved no switch node")
    time = np.linspace(0, 40e-9, 20001)
    wave = np.sin(2 * np.pi * 5e9 * time)
    path = tmp_path / "run.raw"
    traces = {name: wave for name in ("v(outp)", "v(band)", "v(tpi)", "v(tni)")}
    raw_files.write_raw(path, time, dict(traces, **{"v(outn)": -wave}))
    with pytest.raises(ValueError, match="no trace v\\(xbs.sp\\)"):
        transient.measure_case(path, "fresh_on", dict(before=1, after=1, edge_s=None, stop_s=40e-9))


@pytest.mark.parametrize("pair_ms, loss_ms, wanted", [(8.16, 4.08, "PASS"), (8.1602, 4.08, "PASS"), (8.1598, 4.08, "FAIL"),
                                                     (8.16, 4.0798, "PASS"), (8.16, 4.0802, "FAIL")])
def test_startup_margin_on_each_side_of_two(pair_ms, loss_ms, wanted):
    margin = loss.startup_margin(pair_ms * 1e-3, loss_ms * 1e-3)
    print(f"pair {pair_ms} mS over loss {loss_ms} mS: margin {margin:.5f}, {loss.verdict(margin)} (wanted {wanted})")
    assert margin == pytest.approx(pair_ms / loss_ms)
    assert loss.verdict(margin) == wanted


@pytest.mark.parametrize("pair_s, loss_s, message", [
    (None, 4e-3, "pair conductance None"), (float("nan"), 4e-3, "pair conductance nan"),
    ("8.16m", 4e-3, "pair conductance '8.16m'"), (8e-3, None, "tank loss None"),
    (8e-3, float("inf"), "tank loss inf"), (8e-3, 0.0, "not a loss"), (8e-3, -4e-3, "not a loss"),
    (True, 4e-3, "pair conductance True"),
])
def test_startup_margin_refuses_missing_or_garbled_figures(pair_s, loss_s, message):
    print(f"margin of pair {pair_s!r} over loss {loss_s!r}")
    with pytest.raises(ValueError, match=message):
        loss.startup_margin(pair_s, loss_s)


def test_pair_that_gives_no_negative_conductance_fails():
    margin = loss.startup_margin(-1e-3, 4e-3)
    print(f"pair of +1 mS over 4 mS: margin {margin:.3f}, {loss.verdict(margin)}")
    assert loss.verdict(margin) == "FAIL"


def test_missing_or_garbled_pair_two_port_fails(tmp_path, monkeypatch):
    print("reading a pair two-port that no run wrote, then one with a garbled line")
    monkeypatch.setattr(common, "RUNS", tmp_path)
    with pytest.raises(RuntimeError, match="holds no two-port; run make -C studies/band_switch ports"):
        ports.load("real", "pair_vss", "ss")
    folder = ports.port_folder("real", "pair_vss", "ss")
    folder.mkdir(parents=True)
    rows = "frequency y11 y11i y21 y21i\n1e9 1 0 -1 0\n2e9 1 0 -1 0\n"
    (folder / "ports_1.txt").write_text(rows)
    (folder / "ports_2.txt").write_text(rows.replace("2e9 1 0", "2e9 x 0"))
    with pytest.raises(ValueError, match="could not convert string 'x'"):
        ports.load("real", "pair_vss", "ss")


XPAIR = """* xpair, extracted
.subckt xpair OUTP OUTN VSS
X0 VSS__a VSS__b VSS__a VSS__c sg13_lv_nmos w=5u l=0.13u
X1 OUTP__d OUTN__e VSS__f VSS__g sg13_lv_nmos w=5u l=0.13u
Rw0 VSS VSS__a 0.5
Rw1 VSS__a VSS__f 0.2
Rw2 OUTP OUTP__d 0.3
Cw0 OUTP__d VSS 1f
Cw1 OUTN__e VSS__f 2f
.ends xpair
"""


def test_pair_bulk_moves_to_vss_and_wiring_to_the_tail():
    print("moving a small extracted pair's source net onto TAIL with each bulk on VSS")
    ports_line, *body = netlists.body_on_vss(XPAIR).splitlines()[:-1]
    print("\n".join([ports_line] + body))
    assert ports_line == ".subckt xpair_body_vss OUTP OUTN TAIL VSS"
    assert body == ["X0 TAIL__a TAIL__b TAIL__a VSS sg13_lv_nmos w=5u l=0.13u",
                    "X1 OUTP__d OUTN__e TAIL__f VSS sg13_lv_nmos w=5u l=0.13u",
                    "Rw0 TAIL TAIL__a 0.5", "Rw1 TAIL__a TAIL__f 0.2", "Rw2 OUTP OUTP__d 0.3",
                    "Cw0 OUTP__d VSS 1f", "Cw1 OUTN__e TAIL__f 2f"]


@pytest.mark.parametrize("change, message", [
    (("X1 OUTP__d OUTN__e VSS__f VSS__g", "X1 OUTP__d OUTN__e VSS__f OUTN__g"), "bulk is not on VSS"),
    (("Rw2 OUTP OUTP__d 0.3", "Lw2 OUTP OUTP__d 1p"), "unexpected kind"),
    (("X1 OUTP__d OUTN__e VSS__f VSS__g sg13_lv_nmos", "X1 OUTP__d OUTN__e VSS__f sg13_lv_nmos"), "four-terminal"),
    ((".subckt xpair OUTP OUTN VSS", ".subckt xpair OUTP OUTN GND"), "no '.subckt xpair OUTP OUTN VSS'"),
    (("X0 VSS__a VSS__b VSS__a VSS__c", "X0 OUTP__a OUTP__b OUTP__a VSS__c"), None),
])
def test_pair_bulk_move_refuses_an_odd_netlist(change, message):
    text = XPAIR.replace(*change)
    if message is None:
        text = text.replace("X1 OUTP__d OUTN__e VSS__f", "X1 OUTP__d OUTN__e OUTN__f")
        message = "no device terminal on VSS"
    print(f"moving the bulk of a netlist with {change[1]!r}")
    with pytest.raises(ValueError, match=message):
        netlists.body_on_vss(text)


@pytest.mark.parametrize("k_half", [0.3, 0.5, 0.7])
def test_whole_coil_q_from_ngspice_by_hand(tmp_path, k_half):
    coil = {"l_outer": 2.0154e-9, "l_inner": 1.0077e-9, "k_coil": 0.55, "k_half": k_half}
    (tmp_path / "coil.sp").write_text("\n".join(netlists.whole_coil_deck(coil)) + "\n.end\n")
    print(f"running ngspice on the whole coils at k_half {k_half}", flush=True)
    done = subprocess.run(["ngspice", "-b", "coil.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-500:]
    # ngspice prints six digits, so the figures agree to about 1e-6 at best
    found = common.figures(done.stdout)
    w = 2 * math.pi * common.COIL["f_q_hz"]
    for name in ("outer", "inner"):
        inductance = coil[f"l_{name}"]
        hand_r = w * inductance / common.COIL["q_whole"]
        print(f"{name}: L {found[f'l_{name}_nh']:.4f} nH (hand {inductance * 1e9:.4f}), R {found[f'r_{name}_ohm']:.4f} "
              f"ohm (hand {hand_r:.4f}), Q {found[f'q_{name}']:.3f} (hand {common.COIL['q_whole']:g})")
        assert found[f"l_{name}_nh"] == pytest.approx(inductance * 1e9, rel=1e-5)
        assert found[f"r_{name}_ohm"] == pytest.approx(hand_r, rel=1e-5)
        assert found[f"q_{name}"] == pytest.approx(common.COIL["q_whole"], rel=1e-5)


def differential_loss(k_half, q_whole, f_hz=4.8e9):
    # Coil with CT at AC ground and a 1 ohm switch across the taps, seen from OUTP and OUTN
    coil = {"l_outer": 2.0154e-9, "l_inner": 1.0077e-9, "k_coil": 0.55, "k_half": k_half, "q_whole": q_whole}
    y = network.coil_admittance(np.array([f_hz]), **coil).astype(complex)
    network.add_branch(y, network.TP, network.TN, 1.0)
    return network.differential(y)[0].real


def test_coil_loss_does_not_depend_on_k_half():
    print("differential loss at 4.8 GHz with a 1 ohm switch, k_half 0.3 and 0.7")
    whole = [differential_loss(k_half, 22.5) for k_half in (0.3, 0.7)]
    former = [differential_loss(k_half, 15 * (1 + k_half)) for k_half in (0.3, 0.7)]
    print(f"whole-coil Q 22.5: {whole[0] * 1e3:.4f} and {whole[1] * 1e3:.4f} mS; Q 15 a half: "
          f"{former[0] * 1e3:.4f} and {former[1] * 1e3:.4f} mS")
    assert whole[0] == pytest.approx(whole[1], rel=1e-9)
    assert former[0] > 1.1 * former[1]
    assert differential_loss(0.5, 22.5) == pytest.approx(differential_loss(0.5, 15 * 1.5), rel=1e-12)


def test_own_folders_are_apart_and_kept_only_on_failure(tmp_path, monkeypatch):
    print("taking two run folders of the same name at once, then one whose run fails")
    monkeypatch.setattr(common, "RUNS", tmp_path)
    with common.own_folder("rsq_ss") as first, common.own_folder("rsq_ss") as second:
        assert first != second and (first / ".spiceinit").is_file() and (second / ".spiceinit").is_file()
    assert not first.exists() and not second.exists()
    with pytest.raises(RuntimeError, match="failed run"):
        with common.own_folder("rsq_ss") as failed:
            raise RuntimeError("failed run")
    assert failed.is_dir()


def test_transients_of_each_cell_keep_their_own_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "RUNS", tmp_path)
    real, standin = transient.case_folder("real", "fresh_on_ss"), transient.case_folder("stand-in", "fresh_on_ss")
    print(f"fresh start at ss: {real.relative_to(tmp_path)} and {standin.relative_to(tmp_path)}")
    assert real != standin
    assert real.parent == tmp_path / "real" / "transient"


@pytest.mark.parametrize("q, l_nh, wanted", [(22.5 * (1 + 0.99e-4), 2.0154, True), (22.5 * (1 + 1.01e-4), 2.0154, False),
                                             (22.5 * (1 - 1.01e-4), 2.0154, False),
                                             (22.5, 2.0154 * (1 - 0.99e-4), True), (22.5, 2.0154 * (1 + 1.01e-4), False)])
def test_whole_coil_held_to_its_hand_values(q, l_nh, wanted):
    held = coil.holds({"q_outer": q, "l_outer_nh": l_nh}, "outer", 2.0154e-9, 22.5)
    print(f"outer coil at Q {q:.5f} and {l_nh:.6f} nH: {'holds' if held else 'fails'}")
    assert held == wanted


def test_whole_coil_without_its_figures_fails():
    print("holding a coil run that printed no Q")
    with pytest.raises(ValueError, match="no q_outer"):
        coil.holds({"l_outer_nh": 2.0154}, "outer", 2.0154e-9, 22.5)
