# Varactor C-V bench on the extracted cells, against hand values from the kit's model card
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from benches import CORNERS, bench_figures, hand_ratio, parse_figures
from osstank import build, cv
from osstank.tuning import VBIAS_V, VTUNE_V
from osstank.tech import load
from test_cmim_array import hand_c_pf

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cv"
MODELS = load().root / "libs.tech" / "ngspice" / "models"
HALVES = ("gp", "gn")
BANDS = ("2g4", "4g9")
POINTS = tuple(f"v{vtune:.1f}".replace(".", "p") for vtune in VTUNE_V)
VDD_V = 1.2
VTUNE_LOW_V = 0.0
ESR_MISMATCH_MAX = 0.10

# Physical constants, SI
EPSILON_0 = 8.8542e-12
EPSILON_SI = 11.7 * EPSILON_0
CHARGE = 1.602e-19
THERMAL_V = 0.025852
INTRINSIC_M3 = 1.0e16
LENGTH_UNIT_M = 1e-6

INSTANCE = re.compile(r"^X\S*\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+sg13_lv_pmos\s+(?P<rest>.*)$", re.I)


# Kit data

def model_card(corner, pre_layout=1):
    # sg13g2_lv_pmos_psp of sg13g2_moslv_parm.lib, with the corner's factors of cornerMOSlv.lib
    corners = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.LIB mos_{corner}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if section is None:
        raise RuntimeError(f"cornerMOSlv.lib has no section mos_{corner}")
    factors = {name: float(value) for name, value
               in re.findall(r"^\s*\.param\s+(sg13g2_lv_pmos_\w+)\s*=\s*([-0-9.eE+]+)", section.group(1), re.M)}
    parameters = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    body = re.search(r"^\.model sg13g2_lv_pmos_psp psp103va(.*?)(?=^\.model|\Z)", parameters, re.M | re.S)
    if body is None:
        raise RuntimeError("sg13g2_moslv_parm.lib has no model sg13g2_lv_pmos_psp")
    expressions = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", body.group(1)))
    return {name.lower(): expression.strip("'") for name, expression in expressions.items()}, factors, pre_layout


def value(card, name, ng=1):
    expressions, factors, pre_layout = card
    names = {**factors, "pre_layout": pre_layout, "ng": ng}
    return float(eval(expressions[name], {"__builtins__": {}}, names))


@dataclass(frozen=True)
class Device:
    gate: str
    w_um: float
    l_um: float
    ng: int
    pre_layout: int = 1


def _um(text):
    scale = {"u": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def net(node):
    # Extraction splits a net into NET__piece nodes
    return node.split("__")[0].upper()


def subcircuit(netlist_text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if found is None:
        raise RuntimeError(f"no subcircuit {name}")
    return found.group(0)


def devices(netlist_text):
    # sg13_lv_pmos instances with their gate net, from a drawn or an extracted netlist
    found = []
    for line in netlist_text.splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        options = dict(re.findall(r"(\w+)=(\S+)", match["rest"]))
        found.append(Device(net(match["g"]), _um(options["w"]), _um(options["l"]), int(options.get("ng", 1)),
                            int(options.get("pre_layout", 1))))
    return found


def wiring_ff(netlist_text, gate, other=None):
    # Sum the extracted capacitors from the pieces of one net to any other net, or to one other net
    total = 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        nets = {net(fields[1]), net(fields[2])}
        if gate in nets and len(nets) == 2 and (other is None or other in nets):
            total += float(fields[3]) * 1e15
    return total


def finger_ff(card, device, state):
    # One finger of PSP 103 (PSP103_module.include in the kit's verilog-a/psp103): LEcv and WEcv,
    # COX_p = eps_ox WEcv LEcv / TOXO, CGOV_p = eps_ox WEcv LOV / TOXOVO a side, CFR_p = CFRW Wcv / WEN
    # a side and CGBOV_p = CGBOVL Lcv / LEN; MULT_i = MULT NF counts every finger
    l_m = device.l_um * 1e-6
    w_m = device.w_um * 1e-6 / device.ng
    get = lambda name: value(card, name, device.ng)
    lengthening = get("lvaro") * (1 + get("lvarl") * LENGTH_UNIT_M / l_m) * (1 + get("lvarw") * LENGTH_UNIT_M / w_m)
    widening = get("wvaro") * (1 + get("wvarl") * LENGTH_UNIT_M / l_m) * (1 + get("wvarw") * LENGTH_UNIT_M / w_m)
    le_cv = l_m + lengthening - 2 * get("lap") + get("dlq")
    we_cv = w_m + widening - 2 * get("wot") + get("dwq")
    l_cv = l_m + lengthening + get("dlq")
    w_cv = w_m + widening + get("dwq")
    epsilon_ox = EPSILON_0 * get("epsroxo")
    cox = epsilon_ox / get("toxo")
    overlap = 2 * epsilon_ox * we_cv * get("lov") / get("toxovo")
    fringe = 2 * get("cfrw") * w_cv / LENGTH_UNIT_M
    gate_bulk = get("cgbovl") * l_cv / LENGTH_UNIT_M
    area = we_cv * le_cv
    if state == "inversion":
        return 1e15 * (cox * area + overlap + fringe + gate_bulk)

    # Deep depletion under the gate at VTUNE 0: psi + gamma sqrt(psi) = V_GB - V_FB in PSP's
    # n-channel frame, and the channel stays empty while psi is below 2 phi_B + V_SB
    nsub = get("nsubo")
    gamma = math.sqrt(2 * CHARGE * EPSILON_SI * nsub) / cox
    drive = (VDD_V - VBIAS_V) - get("vfbo")
    root = (-gamma + math.sqrt(gamma ** 2 + 4 * drive)) / 2
    psi = root ** 2
    inversion = 2 * THERMAL_V * math.log(nsub / INTRINSIC_M3) + (VDD_V - VTUNE_LOW_V)
    assert psi < inversion, f"surface potential {psi:.3f} V reaches inversion at {inversion:.3f} V"
    depletion = math.sqrt(CHARGE * EPSILON_SI * nsub / (2 * psi))
    series = cox * depletion / (cox + depletion)
    return 1e15 * (series * area + overlap + fringe + gate_bulk)


def hand_ff(corner, netlist_text, gate, state):
    # Each extracted finger at its own pre_layout, plus the extracted wiring on the gate net
    found = [device for device in devices(netlist_text) if device.gate == gate]
    assert found, f"no sg13_lv_pmos with its gate on {gate}"
    cards = {flag: model_card(corner, flag) for flag in {device.pre_layout for device in found}}
    intrinsic = sum(device.ng * finger_ff(cards[device.pre_layout], device, state) for device in found)
    return intrinsic + wiring_ff(netlist_text, gate)


def extracted(run_folder, corner):
    path = run_folder / "varactor_cv" / "spec" / "varactor_cv" / corner / "cells.spice"
    return subcircuit(path.read_text(), "varactor_array")


def series_ff(first, second):
    return first * second / (first + second)


# Bench

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("varactor_cv")


@pytest.fixture(scope="module")
def figures(run_folder):
    return bench_figures("varactor_cv", run_folder)


def test_bench_biases_the_gates_as_the_hand_values_do(figures):
    for corner in CORNERS:
        print(f"{corner}: bench VBIAS {figures[corner]['vbias_v']} V against {VBIAS_V} V of the hand values")
        assert figures[corner]["vbias_v"] == pytest.approx(VBIAS_V)


def deck_values(text):
    # VBIAS, the VTUNE points and their step as benches/varactor_cv.sp writes them
    vbias = re.findall(r"^\.param\s+vbias\s*=\s*(\S+)\s*$", text, re.M)
    points = re.findall(r"^foreach point ((?:v\dp\d ?)+)$", text, re.M)
    count = re.findall(r"^let points = (\d+)$", text, re.M)
    step = re.findall(r"^\s*let const\.vtune_v = const\.vtune_v\+(\S+)$", text, re.M)
    if len(vbias) != 1 or len(points) != 1 or len(count) != 1 or len(step) != 1:
        raise ValueError("the deck lacks one of .param vbias, the foreach point list, 'let points' and the VTUNE step")
    grid = tuple(float(point[1:].replace("p", ".")) for point in points[0].split())
    return float(vbias[0]), grid, int(count[0]), float(step[0])


def deck_mismatches(text):
    # Where the deck departs from the package's VBIAS and VTUNE grid
    vbias, grid, count, step = deck_values(text)
    found = []
    if vbias != VBIAS_V:
        found.append(f"VBIAS {vbias:g} V against {VBIAS_V:g} V")
    if grid != VTUNE_V:
        found.append(f"points {grid[0]:g} to {grid[-1]:g} V ({len(grid)}) against the package's grid")
    if count != len(VTUNE_V):
        found.append(f"{count} curve points against {len(VTUNE_V)}")
    if tuple(round(step * index, 1) for index in range(count)) != VTUNE_V:
        found.append(f"VTUNE step {step:g} V does not walk the package's grid")
    return found


def test_deck_writes_the_package_bias_and_grid():
    # The deck cannot import the package, so it keeps its own copy of VBIAS and the VTUNE grid
    text = (ROOT / "benches" / "varactor_cv.sp").read_text()
    vbias, grid, count, step = deck_values(text)
    print(f"deck: VBIAS {vbias:g} V, {count} points {grid[0]:g} to {grid[-1]:g} V in {step:g} V steps; "
          f"package: VBIAS {VBIAS_V:g} V, {len(VTUNE_V)} points {VTUNE_V[0]:g} to {VTUNE_V[-1]:g} V")
    assert deck_mismatches(text) == []


@pytest.mark.parametrize("old, new, named", [
    (".param vbias=0.2", ".param vbias=0.3", "VBIAS 0.3 V"),
    ("v1p1 v1p2", "v1p1 v1p3", "points 0 to 1.3 V"),
    ("let points = 13", "let points = 12", "12 curve points"),
    ("const.vtune_v+0.1", "const.vtune_v+0.05", "VTUNE step 0.05 V"),
])
def test_deck_check_catches_a_changed_value(old, new, named):
    text = (ROOT / "benches" / "varactor_cv.sp").read_text()
    assert old in text
    found = deck_mismatches(text.replace(old, new))
    print(f"{old!r} -> {new!r}: {'; '.join(found)}")
    assert any(item.startswith(named) for item in found)


@pytest.mark.parametrize("missing", [".param vbias=0.2\n", "foreach point", "let points = 13\n"])
def test_deck_check_refuses_a_deck_without_its_values(missing):
    text = (ROOT / "benches" / "varactor_cv.sp").read_text().replace(missing, "")
    print(f"deck without {missing.strip()!r}")
    with pytest.raises(ValueError, match="the deck lacks one of"):
        deck_values(text)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("half", HALVES)
def test_extracted_gate_area_is_the_drawn_one(run_folder, figures, corner, half):
    def area(text):
        return sum(device.w_um * device.l_um for device in devices(text) if device.gate == half.upper())
    drawn = area(subcircuit((ROOT / "cells" / "varactor_array.spice").read_text(), "varactor_array"))
    print(f"{corner} {half}: drawn gate {drawn:.2f} um2, extracted wiring {wiring_ff(extracted(run_folder, corner), half.upper()):.2f} fF")
    assert drawn == pytest.approx(build.CELLS["varactor_array"][1].gate_area_um2)
    assert area(extracted(run_folder, corner)) == pytest.approx(drawn)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("half", HALVES)
def test_cmax_against_the_oxide(run_folder, figures, corner, half):
    # The oxide value is an upper bound. Poly depletion and the inversion layer's depth take about
    # 30 % of it at 1 V of gate drive (mos_cap_array reads 12.3 against 17.3 fF/um2), so the bench
    # must lie between 0.60 and 0.90 of it; a factor of 2 either way falls outside
    values = figures[corner]
    hand = hand_ff(corner, extracted(run_folder, corner), half.upper(), "inversion")
    print(f"{corner} {half}: oxide bound {hand:.2f} fF, ratio limits 0.60 to 0.90")
    for band in BANDS:
        ratio = hand_ratio(f"{corner} {half} Cmax {band}", values[f"c_{half}_{band}_max_ff"], hand)
        assert 0.60 <= ratio <= 0.90


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("half", HALVES)
def test_cmin_against_depletion_and_overlap(run_folder, figures, corner, half):
    # The depletion layer's value rests on the card's flat-band voltage and bulk doping alone, so
    # the bench must lie within 25 % of it
    values = figures[corner]
    hand = hand_ff(corner, extracted(run_folder, corner), half.upper(), "depletion")
    print(f"{corner} {half}: depletion and overlap {hand:.2f} fF, ratio limits 0.75 to 1.25")
    for band in BANDS:
        ratio = hand_ratio(f"{corner} {half} Cmin {band}", values[f"c_{half}_{band}_min_ff"], hand)
        assert 0.75 <= ratio <= 1.25


@pytest.mark.parametrize("corner", CORNERS)
def test_halves_match_at_every_point(figures, corner):
    # The cell is drawn as mirror halves, so more than 1 % between them is a wiring asymmetry
    values = figures[corner]
    worst = max((abs(values[f"c_gp_{band}_ff_{point}"] / values[f"c_gn_{band}_ff_{point}"] - 1), band, point)
                for band in BANDS for point in POINTS)
    print(f"{corner}: largest GP to GN difference {100 * worst[0]:.3f} % at {worst[1]} {worst[2]}")
    assert worst[0] <= 0.01


def esr_mismatch(values, point):
    # The larger half's ESR at 4.9 GHz over the smaller one's, less 1, whichever half is larger
    gp, gn = values[f"esr_gp_4g9_ohm_{point}"], values[f"esr_gn_4g9_ohm_{point}"]
    if not (gp > 0 and gn > 0):
        raise ValueError(f"ESR at {point} not positive: GP {gp}, GN {gn}")
    return max(gp, gn) / min(gp, gn) - 1


@pytest.mark.parametrize("corner", CORNERS)
def test_halves_match_in_series_resistance(figures, corner):
    # Unequal loss in the halves turns differential swing into common mode
    values = figures[corner]
    for point in ("v0p0", "v1p2"):
        mismatch = esr_mismatch(values, point)
        print(f"{corner} at {point}: ESR GP {values[f'esr_gp_4g9_ohm_{point}']:.4g} ohm, "
              f"GN {values[f'esr_gn_4g9_ohm_{point}']:.4g} ohm, {100 * mismatch:.2f} % apart")
        assert mismatch <= ESR_MISMATCH_MAX


def test_esr_mismatch_in_both_orders():
    # Just inside and just past the limit with either half the larger, then a missing and a garbled input
    for gp, gn in ((1.099, 1.0), (1.0, 1.099), (1.101, 1.0), (1.0, 1.101)):
        mismatch = esr_mismatch({"esr_gp_4g9_ohm_v1p2": gp, "esr_gn_4g9_ohm_v1p2": gn}, "v1p2")
        print(f"GP {gp}, GN {gn}: {100 * mismatch:.2f} %")
        assert (mismatch <= ESR_MISMATCH_MAX) == (max(gp, gn) < 1.1)
    with pytest.raises(KeyError):
        esr_mismatch({"esr_gp_4g9_ohm_v1p2": 1.0}, "v1p2")
    with pytest.raises(ValueError, match="not positive"):
        esr_mismatch({"esr_gp_4g9_ohm_v1p2": 1.0, "esr_gn_4g9_ohm_v1p2": -1.0}, "v1p2")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("half", HALVES)
def test_series_capacitance_is_the_coupling_capacitor_in_series(figures, corner, half):
    # The tank sees the MINUS plate to ground beside the series part of the coupling capacitor,
    # which meets the half, the bias resistor's own capacitance and the PLUS plate
    values = figures[corner]
    print(f"{corner} {half}: MINUS plate {values['mim_minus_plate_2g4_ff']:.3f} fF beside "
          f"{values['mim_series_2g4_ff']:.3f} fF in series with the gate node, ratio limits 0.995 to 1.005")
    for point in ("v0p0", "v1p2"):
        gate_node = (values[f"c_{half}_2g4_ff_{point}"] + values[f"bias_{half}_2g4_ff_{point}"]
                     + values["mim_plus_plate_2g4_ff"])
        hand = values["mim_minus_plate_2g4_ff"] + series_ff(values["mim_series_2g4_ff"], gate_node)
        ratio = hand_ratio(f"{corner} {half} series at {point}", values[f"cs_{half}_2g4_ff_{point}"], hand)
        assert 0.995 <= ratio <= 1.005


@pytest.mark.parametrize("corner", CORNERS)
def test_differential_capacitance_counts_the_gp_to_gn_coupling_twice(run_folder, figures, corner):
    # In antiphase the extracted GP to GN capacitance hangs on each gate node twice over, once of
    # which the single-ended halves already hold; the two sides then meet in series
    values = figures[corner]
    cross = wiring_ff(extracted(run_folder, corner), "GP", "GN")
    print(f"{corner}: extracted GP to GN {cross:.3f} fF on each gate node, ratio limits 0.995 to 1.005")
    assert cross > 0, "no extracted capacitance between GP and GN"
    for point in ("v0p0", "v1p2"):
        sides = []
        for half in HALVES:
            gate_node = (values[f"c_{half}_2g4_ff_{point}"] + values[f"bias_{half}_2g4_ff_{point}"]
                         + values["mim_plus_plate_2g4_ff"] + cross)
            sides.append(values["mim_minus_plate_2g4_ff"] + series_ff(values["mim_series_2g4_ff"], gate_node))
        hand = series_ff(*sides)
        ratio = hand_ratio(f"{corner} differential at {point}", values[f"c_diff_2g4_ff_{point}"], hand)
        assert 0.995 <= ratio <= 1.005


@pytest.mark.parametrize("corner", CORNERS)
def test_coupling_capacitor_is_the_cmim_hand_value(figures, corner):
    # Driven from PLUS with MINUS grounded as in the cmim bench, and held to the same 3 %
    values = figures[corner]
    hand = hand_c_pf(build.CELLS["cmim_array"][1], corner) * 1e3
    measured = values["mim_series_2g4_ff"] + values["mim_plus_plate_2g4_ff"]
    print(f"{corner}: series {values['mim_series_2g4_ff']:.2f} fF and PLUS plate "
          f"{values['mim_plus_plate_2g4_ff']:.3f} fF against the cmim hand value {hand:.2f} fF within 3 %, "
          f"MINUS plate {values['mim_minus_plate_2g4_ff']:.3f} fF")
    assert 0.97 <= hand_ratio(f"{corner} coupling capacitor", measured, hand) <= 1.03
    assert 0 < values["mim_plus_plate_2g4_ff"] < values["mim_minus_plate_2g4_ff"]


@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_is_the_same_at_both_frequencies(figures, corner):
    values = figures[corner]
    worst = max((abs(values[f"c_{half}_4g9_ff_{point}"] / values[f"c_{half}_2g4_ff_{point}"] - 1), half, point)
                for half in HALVES for point in POINTS)
    print(f"{corner}: largest 4.9 to 2.4 GHz difference {100 * worst[0]:.3f} % at {worst[1]} {worst[2]}, limit 1 %")
    for half in HALVES:
        for point in POINTS:
            assert values[f"c_{half}_4g9_ff_{point}"] == pytest.approx(values[f"c_{half}_2g4_ff_{point}"], rel=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_q_at_4g9_is_positive(figures, corner):
    # Only the extracted wiring is lossy here; the quasi-static model holds no channel or gate resistance
    for half in HALVES:
        q = figures[corner][f"q_{half}_4g9_min"]
        print(f"{corner} {half}: least Q at 4.9 GHz {q:.4g}")
        assert q > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_slope_never_changes_sign(run_folder, figures, corner):
    log = run_folder / "varactor_cv" / "spec" / "varactor_cv" / corner / "run.log"
    verdicts = [cv.judge(curve) for curve in cv.read_log(log)]
    for verdict in verdicts:
        print(cv.report(verdict))
    assert len(verdicts) == (2 * len(HALVES) + 1) * len(BANDS)
    assert all(verdict.direction == "rising" for verdict in verdicts)
    assert all(verdict.passed for verdict in verdicts), cv.worst_of(verdicts)


# Hand calculation

def test_card_reads_the_corner_factors():
    print(f"toxo at tt {value(model_card('tt'), 'toxo'):.5g} m against 1.9704e-09 m, at ss "
          f"{value(model_card('ss'), 'toxo'):.5g} m against {1.9704e-9 * 1.04:.5g} m; "
          "section mos_nokit must be refused")
    assert value(model_card("tt"), "toxo") == pytest.approx(1.9704e-9)
    assert value(model_card("ss"), "toxo") == pytest.approx(1.9704e-9 * 1.04)
    assert value(model_card("ff"), "toxovo") == pytest.approx(1.9704e-9 * 0.96)
    assert value(model_card("tt", pre_layout=0), "lov") == pytest.approx(2.5254e-8 - 8.85e-9)
    assert value(model_card("tt"), "cfrw", ng=4) == pytest.approx(0.25e-16)
    with pytest.raises(RuntimeError, match="no section mos_nokit"):
        model_card("nokit")


def test_netlist_reader_takes_each_gate():
    text = "\n".join([".subckt varactor_array GP GN VTUNE VDD",
                      "XP1 VTUNE GP VTUNE VDD sg13_lv_pmos w=4u l=0.3u ng=2",
                      "XN1 VTUNE__a1 GN__b2 VTUNE VDD sg13_lv_pmos w=2.0u l=300n pre_layout=0",
                      "XD1 VTUNE VDD VTUNE VDD sg13_lv_pmos w=2u l=0.3u ng=1", ".ends"])
    print(f"three instances read as {devices(text)}")
    assert devices(text) == [Device("GP", 4.0, 0.3, 2), Device("GN", 2.0, 0.3, 1, 0), Device("VDD", 2.0, 0.3, 1)]


def test_wiring_sum_takes_the_pieces_of_one_net_to_others():
    text = "\n".join(["C0 GP__a1 GN__b1 1e-15", "C1 VTUNE__x GP 2e-15", "C2 GP__a1 GP__a2 4e-15",
                      "C3 GN VDD 8e-15", "R0 GP GN 5"])
    print(f"GP to other nets {wiring_ff(text, 'GP'):.3f} fF against 3.0 fF, to GN {wiring_ff(text, 'GP', 'GN'):.3f} fF "
          "against 1.0 fF")
    assert wiring_ff(text, "GP") == pytest.approx(3.0)
    assert wiring_ff(text, "GP", "GN") == pytest.approx(1.0)


def finger_deck(corner, folder):
    # One 2 x 0.3 um finger of the kit's model alone, gate at VBIAS, at VTUNE 0 and 1.2 V
    osdi = MODELS.parent / "osdi"
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {osdi / 'psp103.osdi'}\n")
    lines = [f"one varactor finger at {corner}",
             f".lib {MODELS / 'cornerMOSlv.lib'} mos_{corner}",
             f"vvdd vdd 0 dc {VDD_V}", "vtune tune 0 dc 0", f"vgate gate 0 dc {VBIAS_V} ac 1",
             "xfinger tune gate tune vdd sg13_lv_pmos w=2u l=0.3u ng=1",
             ".control", "set num_threads=1"]
    for point, vtune in (("v0p0", 0.0), ("v1p2", VDD_V)):
        lines += [f"alter vtune dc = {vtune}", "ac lin 1 4.9e9 4.9e9",
                  "let c = abs(imag(i(vgate)))/(2*pi*4.9e9)*1e15", f'echo "c_finger_{point} = $&c"']
    lines += [".endc", ".end"]
    deck = folder / f"finger_{corner}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_finger_against_the_kit_model_alone(tmp_path, corner):
    # The same windows as the bench's, on one finger of the model with no layout around it
    print(f"running ngspice on one finger at {corner}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(finger_deck(corner, tmp_path))], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1000:] + done.stderr[-1000:]
    model = parse_figures(done.stdout, f"finger at {corner}")
    card = model_card(corner)
    finger = Device("GP", 2.0, 0.3, 1)
    inverted = hand_ratio(f"{corner} finger at VTUNE 1.2", model["c_finger_v1p2"], finger_ff(card, finger, "inversion"))
    depleted = hand_ratio(f"{corner} finger at VTUNE 0", model["c_finger_v0p0"], finger_ff(card, finger, "depletion"))
    assert 0.60 <= inverted <= 0.90
    assert 0.75 <= depleted <= 1.25


def test_slope_check_catches_the_review_wiring(tmp_path):
    # DR-5: with S, D and the n-well on VTUNE and the gate at 0.6 V the kit's device falls from
    # 26.3 fF at VTUNE 0 to 19.7 fF at 0.7 V and rises to 60.1 fF; in inversion mode it only rises
    print("running ngspice on both wirings at tt", flush=True)
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {MODELS.parent / 'osdi' / 'psp103.osdi'}\n")
    lines = (CASES / "wiring.sp").read_text().splitlines()
    deck = tmp_path / "wiring.sp"
    deck.write_text("\n".join([lines[0], f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt", *lines[1:]]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1000:] + done.stderr[-1000:]
    log = tmp_path / "wiring.log"
    log.write_text(done.stdout)
    verdicts = {verdict.curve.name: verdict for verdict in (cv.judge(curve) for curve in cv.read_log(log))}
    for verdict in verdicts.values():
        print(cv.report(verdict))
    tied = verdicts["c_tied_2g4_ff"]
    assert verdicts["c_inversion_2g4_ff"].passed
    assert not tied.passed
    assert tied.direction == "rising"
    assert [step.from_v for step in tied.reversals] == pytest.approx(VTUNE_V[:7])
    assert tied.curve.c_ff.index(tied.curve.c_min_ff) == 7
