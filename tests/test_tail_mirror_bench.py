# Tail mirror bench on the extracted cell, against the kit's model and the sizing study
import re

import pytest

from benches import CORNERS, bench_figures, hand_ratio
from osstank.build import CELLS

RATIO = CELLS["tail_mirror"][1].ratio

# Kit model alone at the drawn sizes, 0.325 mA in, from studies/tail_mirror/results.md (4 fingers, l 1 um):
# V(IREF) in V, IOUT over IREF at 0.6 V, compliance in V, and V_th + 2 I/gm from the model's operating point
STUDY = {
    "tt": (0.5476, 8.090, 0.388, 0.5595),
    "ss": (0.5950, 8.008, 0.388, 0.6082),
    "ff": (0.5023, 8.174, 0.389, 0.5133),
}


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("tail_mirror")


@pytest.fixture(scope="module")
def figures(run_folder):
    return bench_figures("tail_mirror", run_folder)


def net_of(node):
    # Name the net of an extracted node, whose other pieces are NET__*
    return re.sub(r"__.*$", "", node).upper()


def wiring_ff(netlist_text, net):
    # Sum the extracted capacitors from the pieces of one net to any other net
    total = 0.0
    found = 0
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line '{line}' has no value")
        nets = [net_of(node) for node in fields[1:3]]
        if nets.count(net) != 1:
            continue
        try:
            total += float(fields[3]) * 1e15
        except ValueError:
            raise ValueError(f"capacitor line '{line}' has the value {fields[3]}") from None
        found += 1
    if not found:
        raise ValueError(f"no extracted capacitor on {net}")
    return total


@pytest.mark.parametrize("corner", CORNERS)
def test_current_ratio_is_n_within_three_percent(figures, corner):
    print(f"{corner}: IOUT/IREF {figures[corner]['ratio_06']:.4f} against N = {RATIO}, within 3 %")
    assert 0.97 <= hand_ratio(f"{corner} IOUT/IREF at 0.6 V", figures[corner]["ratio_06"], RATIO) <= 1.03


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_voltage_is_the_study_value(figures, corner):
    # The bench's own model pair must repeat the study, and the cell add only its VSS rail's drop
    values = figures[corner]
    hand = STUDY[corner][0]
    assert 0.998 <= hand_ratio(f"{corner} V(IREF) of the model pair", values["v_iref_model_v"], hand) <= 1.002
    assert 0.98 <= hand_ratio(f"{corner} V(IREF) of the cell", values["v_iref_v"], hand) <= 1.02
    rise_mv = (values["v_iref_v"] - values["v_iref_model_v"]) * 1000
    print(f"{corner}: the cell's V(IREF) sits {rise_mv:.2f} mV above the model's")
    assert 0 < rise_mv < 10


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_voltage_against_the_square_law(figures, corner):
    # V_th + 2 I/gm reads a little high, since the reference sits near moderate inversion
    hand = STUDY[corner][3]
    print(f"{corner}: V(IREF) {figures[corner]['v_iref_v']:.4f} V against V_th + 2 I/gm {hand:.4f} V, "
          "ratio limits 0.95 to 1.0")
    assert 0.95 <= hand_ratio(f"{corner} V(IREF) against V_th + 2 I/gm", figures[corner]["v_iref_v"], hand) <= 1.0


@pytest.mark.parametrize("corner", CORNERS)
def test_ratio_of_the_model_pair_is_the_study_value(figures, corner):
    print(f"{corner}: model pair IOUT/IREF {figures[corner]['ratio_06_model']:.4f} against the study's "
          f"{STUDY[corner][1]:.3f}, within 0.2 %")
    assert 0.998 <= hand_ratio(f"{corner} model IOUT/IREF", figures[corner]["ratio_06_model"], STUDY[corner][1]) <= 1.002


@pytest.mark.parametrize("corner", CORNERS)
def test_output_stays_in_saturation_at_the_pair_source(figures, corner):
    # The pair's sources sit near 0.45 V at ss; the compliance must stay below that
    values = figures[corner]
    print(f"{corner}: compliance {values['compliance_v']:.3f} V, study {STUDY[corner][2]:.3f} V")
    assert values["compliance_v"] < 0.45
    assert values["compliance_v"] == pytest.approx(STUDY[corner][2], abs=0.01)
    assert values["ratio_045"] >= 0.95 * values["ratio_06"]


@pytest.mark.parametrize("corner", CORNERS)
def test_output_capacitance_is_the_model_plus_the_wiring(figures, run_folder, corner):
    # IREF is an AC ground at 9.8 GHz behind the gates of nine units, so all of IOUT's wiring counts
    values = figures[corner]
    netlist = run_folder / "tail_mirror" / "spec" / "tail_mirror" / corner / "cells.spice"
    wiring = wiring_ff(netlist.read_text(), "IOUT")
    hand = values["c_iout_model_9g8_ff"] + wiring
    print(f"{corner}: IOUT wiring {wiring:.2f} fF")
    assert 0.95 <= hand_ratio(f"{corner} C at IOUT at 9.8 GHz", values["c_iout_9g8_ff"], hand) <= 1.05


def test_wiring_sum_reads_both_ends_and_skips_other_nets():
    text = "\n".join(["* deck", "Cw0 IOUT__a1 IREF 1e-15", "Cw1 VSS IOUT__b 2e-15", "Cw2 IREF VSS 4e-15",
                      "Cw3 IOUTX VSS 8e-15", "Cw4 IOUT IOUT__c 16e-15", "R1 IOUT VSS 5"])
    print(f"small deck: IOUT {wiring_ff(text, 'IOUT'):.3f} fF against 3.0 fF, "
          f"IREF {wiring_ff(text, 'IREF'):.3f} fF against 5.0 fF")
    assert wiring_ff(text, "IOUT") == pytest.approx(3.0)
    assert wiring_ff(text, "IREF") == pytest.approx(5.0)


@pytest.mark.parametrize("text, message", [
    ("* deck\nR1 IOUT VSS 5", "no extracted capacitor on IOUT"),
    ("Cw0 IOUT VSS 1f5", "has the value 1f5"),
    ("Cw0 IOUT VSS", "has no value"),
])
def test_wiring_sum_refuses_a_missing_or_garbled_capacitor(text, message):
    print(f"summing IOUT over {text.splitlines()[-1]!r}: expect '{message}'")
    with pytest.raises(ValueError, match=message):
        wiring_ff(text, "IOUT")
