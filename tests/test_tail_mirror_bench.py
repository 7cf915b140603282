# Tail mirror bench on the extracted cell, against the kit's model and the sizing study
import pytest

from benches import CORNERS, bench_figures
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
def figures(tmp_path_factory):
    return bench_figures("tail_mirror", tmp_path_factory.mktemp("tail_mirror"))


def _ratio(name, value, hand):
    ratio = value / hand
    print(f"{name}: bench {value:.5g}, hand {hand:.5g}, ratio {ratio:.4f}")
    return ratio


@pytest.mark.parametrize("corner", CORNERS)
def test_current_ratio_is_n_within_three_percent(figures, corner):
    assert 0.97 <= _ratio(f"{corner} IOUT/IREF at 0.6 V", figures[corner]["ratio_06"], RATIO) <= 1.03


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_voltage_is_the_study_value(figures, corner):
    # The bench's own model pair must repeat the study, and the cell add only its VSS rail's drop
    values = figures[corner]
    hand = STUDY[corner][0]
    assert 0.998 <= _ratio(f"{corner} V(IREF) of the model pair", values["v_iref_model_v"], hand) <= 1.002
    assert 0.98 <= _ratio(f"{corner} V(IREF) of the cell", values["v_iref_v"], hand) <= 1.02
    rise_mv = (values["v_iref_v"] - values["v_iref_model_v"]) * 1000
    print(f"{corner}: the cell's V(IREF) sits {rise_mv:.2f} mV above the model's")
    assert 0 < rise_mv < 10


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_voltage_against_the_square_law(figures, corner):
    # V_th + 2 I/gm reads a little high, since the reference sits near moderate inversion
    hand = STUDY[corner][3]
    assert 0.95 <= _ratio(f"{corner} V(IREF) against V_th + 2 I/gm", figures[corner]["v_iref_v"], hand) <= 1.0


@pytest.mark.parametrize("corner", CORNERS)
def test_ratio_of_the_model_pair_is_the_study_value(figures, corner):
    assert 0.998 <= _ratio(f"{corner} model IOUT/IREF", figures[corner]["ratio_06_model"], STUDY[corner][1]) <= 1.002


@pytest.mark.parametrize("corner", CORNERS)
def test_output_stays_in_saturation_at_the_pair_source(figures, corner):
    # The pair's sources sit near 0.45 V at ss; the compliance must stay below that
    values = figures[corner]
    print(f"{corner}: compliance {values['compliance_v']:.3f} V, study {STUDY[corner][2]:.3f} V")
    assert values["compliance_v"] < 0.45
    assert values["compliance_v"] == pytest.approx(STUDY[corner][2], abs=0.01)
    assert values["ratio_045"] >= 0.95 * values["ratio_06"]
