# Band switch bench on the extracted cell, against the kit's model and hand values
import re

import pytest

from benches import CORNERS, bench_figures, hand_ratio
from osstank.build import CELLS, build_cell


# Extracted resistance of one blocking capacitor's grid and gate contacts at ss, from the capacitor
# bench of step 2 (series resistance 0.106 ohm less the added 0.0728 ohm)
CAPACITOR_GRID_OHM = 0.033
SWITCH_NETS = re.compile(r"^(sp|sn)(__\S*)?$", re.IGNORECASE)


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("switch")


@pytest.fixture(scope="module")
def figures(run_folder):
    return bench_figures("switch", run_folder)


@pytest.fixture(scope="module")
def drawn():
    return build_cell("band_switch").figures


def coupling_ff(netlist_text, first, second):
    # Sum the extracted capacitors between the pieces of two nets
    total = 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        nets = []
        for node in fields[1:3]:
            found = SWITCH_NETS.match(node)
            nets.append(found.group(1).lower() if found else None)
        if sorted(nets, key=str) == sorted([first, second]):
            total += float(fields[3]) * 1e15
    return total


@pytest.mark.parametrize("corner", CORNERS)
def test_series_resistance_is_the_model_plus_the_wiring(figures, drawn, corner):
    # Each side adds the drawn wiring and the device's contacts (hand count) and a capacitor's grid
    values = figures[corner]
    extracted = values["r_cell_on_4g9_ohm"] - 2 * values["esr_added_on_ohm"]
    hand = values["r_on_model_ohm"] + 2 * (drawn["wiring_ohm"] + drawn["contact_ohm"] + CAPACITOR_GRID_OHM)
    print(f"{corner}: model R_on {values['r_on_model_ohm']:.4f} ohm, a side {drawn['wiring_ohm']:.4f} ohm wiring, "
          f"{drawn['contact_ohm']:.4f} ohm contacts and {CAPACITOR_GRID_OHM} ohm grid; ratio limits 0.95 to 1.08")
    assert 0.95 <= hand_ratio(f"{corner} series resistance TP to TN", extracted, hand) <= 1.08


@pytest.mark.parametrize("corner", CORNERS)
def test_r_on_between_its_probes_lies_between_the_model_and_the_cell(figures, corner):
    # The SP and SN probes sit somewhere on their plates, so part of the wiring counts as R_on
    values = figures[corner]
    print(f"{corner}: R_on {values['r_on_4g9_ohm']:.4f} ohm at 4.9 GHz and {values['r_on_2g4_ohm']:.4f} ohm "
          f"at 2.4 GHz, model {values['r_on_model_ohm']:.4f} ohm, cell less its added ESR "
          f"{values['r_cell_on_4g9_ohm'] - 2 * values['esr_added_on_ohm']:.4f} ohm")
    hand_ratio(f"{corner} R_on at 4.9 GHz", values["r_on_4g9_ohm"], values["r_on_model_ohm"])
    assert values["r_on_model_ohm"] <= values["r_on_4g9_ohm"]
    assert values["r_on_4g9_ohm"] <= values["r_cell_on_4g9_ohm"] - 2 * values["esr_added_on_ohm"]
    assert values["r_on_2g4_ohm"] == pytest.approx(values["r_on_4g9_ohm"], rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("state, low, high", [("on", 0.94, 1.01), ("off", 1.0, 1.10)])
def test_blocking_capacitance_is_gate_area_times_the_model(figures, corner, state, low, high):
    # Extraction writes pre_layout=0, which drops part of the overlap in the on state (step 2)
    values = figures[corner]
    name = "on_2g4" if state == "on" else "off_2g4"
    area = CELLS["band_switch"][1].capacitor.gate_area_um2
    hand = area * values[f"cpa_{state}_ff_um2"] / 1000
    print(f"{corner} {state}: {area} um2 of gate at {values[f'cpa_{state}_ff_um2']} fF/um2 gives {hand:.4f} pF; "
          f"ratio limits {low} to {high}")
    assert low <= hand_ratio(f"{corner} C_block {state}", values[f"c_block_{name}_pf"], hand) <= high


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("state", ["on", "off"])
def test_node_capacitance_is_near_the_model_alone(figures, corner, state):
    # The reference device takes the model's default diffusion areas with pre_layout=1, and the
    # extraction the drawn shared diffusions with pre_layout=0, so the on state may read lower
    values = figures[corner]
    print(f"{corner} {state}: reference device alone {values[f'c_node_model_{state}_2g4_ff']:.3f} fF, "
          "ratio limits 0.9 to 1.5")
    ratio = hand_ratio(f"{corner} C_node {state}", values[f"c_node_{state}_2g4_ff"],
                   values[f"c_node_model_{state}_2g4_ff"])
    assert 0.9 <= ratio <= 1.5


@pytest.mark.parametrize("corner", CORNERS)
def test_off_switch_is_its_two_nodes_in_series_and_the_wiring_across(figures, run_folder, corner):
    # Across the off switch sit the two nodes to ground in series and the stripes' coupling
    values = figures[corner]
    netlist = run_folder / "switch" / "spec" / "switch" / corner / "cells.spice"
    across = coupling_ff(netlist.read_text(), "sp", "sn")
    assert across > 0, f"{netlist}: no capacitor between SP and SN"
    hand = values["c_node_off_2g4_ff"] / 2 + across
    print(f"{corner}: nodes {values['c_node_off_2g4_ff']:.3f} fF each in series and {across:.3f} fF of coupling "
          f"give {hand:.3f} fF; ratio limits 0.95 to 1.05")
    assert 0.95 <= hand_ratio(f"{corner} C across the off switch", values["c_switch_off_2g4_ff"], hand) <= 1.05


def test_coupling_sum_reads_both_orders_and_skips_other_nets():
    text = "\n".join(["* deck", "Cw0 sp__a1 SN 1e-15", "Cw1 SN__b sp 2e-15", "Cw2 sp TP 4e-15",
                      "Cw3 spare sn 8e-15", "R1 sp sn 5"])
    print(f"SP to SN in a small deck: {coupling_ff(text, 'sp', 'sn'):.3f} fF against 3.0 fF")
    assert coupling_ff(text, "sp", "sn") == pytest.approx(3.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_lifts_the_node_through_its_resistor(figures, drawn, corner):
    # The resistor's value at the corner comes from the kit's sheet values (rppd bench, step 2)
    values = figures[corner]
    resistor_kohm = drawn[f"resistor_nominal_{corner}_kohm"]
    hand = values["i_gate_cap_ua"] * resistor_kohm
    print(f"{corner}: {values['i_gate_cap_ua']:.4g} uA of gate leakage through {resistor_kohm} kohm "
          f"gives {hand:.4g} mV; ratio limits 0.8 to 1.1")
    assert 0.8 <= hand_ratio(f"{corner} switch node on", values["v_node_on_mv"], hand) <= 1.1


@pytest.mark.parametrize("corner", CORNERS)
def test_off_switch_nodes_sit_at_vdd(figures, corner):
    print(f"{corner}: off switch node at {figures[corner]['v_node_off_v']:.4f} V against 1.2 V, within 5 mV")
    assert figures[corner]["v_node_off_v"] == pytest.approx(1.2, abs=0.005)


def test_channel_term_follows_the_measured_sheet(figures):
    params = CELLS["band_switch"][1].capacitor
    for corner in CORNERS:
        values = figures[corner]
        hand = values["r_sq_on_ohm"] * params.gate_l_um ** 2 / (12 * params.gate_area_um2)
        print(f"{corner}: channel term {values['esr_channel_ohm']:.5f} ohm against {hand:.5f} ohm "
              f"from {values['r_sq_on_ohm']:.1f} ohm/sq")
        assert values["esr_channel_ohm"] == pytest.approx(hand, rel=1e-3)
        assert values["esr_added_on_ohm"] == pytest.approx(hand + values["esr_poly_ohm"], rel=1e-3)
