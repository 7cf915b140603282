# Tail mirror sizing study: reading its runs
import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "studies" / "tail_mirror" / "sizing.py"
SPEC = importlib.util.spec_from_file_location("tail_mirror_sizing", PATH)
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)


def run_text(skip=None, garble=None, value="nan3"):
    # Write every candidate's figures as ngspice echoes them, less one or with one garbled
    lines = ["Circuit: tail mirror unit sizing at tt"]
    for index in range(len(sizing.CANDIDATES)):
        lines.append(f"candidate = {index}")
        for name in sizing.NAMES:
            if (index, name) == skip:
                continue
            text = value if (index, name) == garble else f"{0.5 + index / 100:.4f}"
            lines.append(f"{name} = {text}")
    return "\n".join(lines)


def test_every_candidate_is_read():
    results = sizing.parse(run_text(), "tt")
    print(f"read {len(results)} candidates")
    assert len(results) == len(sizing.CANDIDATES)
    assert results[3]["compliance_v"] == pytest.approx(0.53)


def test_missing_figure_fails():
    print("reading a run whose candidate 2 lacks compliance_v: expect 'candidate 2 lacks compliance_v'")
    with pytest.raises(RuntimeError, match="candidate 2 lacks compliance_v"):
        sizing.parse(run_text(skip=(2, "compliance_v")), "tt")


@pytest.mark.parametrize("value", ["nan3", "nan", "-inf"])
def test_garbled_figure_fails(value):
    print(f"reading a run with ratio_06 = {value} at candidate 4: expect 'candidate 4 gives ratio_06 = {value}'")
    with pytest.raises(RuntimeError, match=f"candidate 4 gives ratio_06 = {value}"):
        sizing.parse(run_text(garble=(4, "ratio_06"), value=value), "tt")


def test_figure_before_any_candidate_fails():
    print("reading a run that starts with v_iref_v = 0.5: expect 'before any candidate'")
    with pytest.raises(RuntimeError, match="before any candidate"):
        sizing.parse("v_iref_v = 0.5\n" + run_text(), "ss")


def test_square_law_by_hand():
    # V_th 0.25 V, 0.325 mA and 2.6 mS give 0.25 + 2 x 0.325 / 2.6 = 0.5 V
    print(f"square law at V_th 0.25 V and 2.6 mS: {sizing.square_law_v({'vth_v': 0.25, 'gm_ms': 2.6}):.4f} V "
          "against the hand value 0.5 V")
    assert sizing.square_law_v({"vth_v": 0.25, "gm_ms": 2.6}) == pytest.approx(0.5)
