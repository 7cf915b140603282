# PDK data
import pytest

from osstank.tech import KitError, load
from osstank.tech.sg13g2 import ngspice_folder, parse_length_um, parse_si


def test_layers_and_rules_come_from_the_kit():
    print("reading layers and rules from the PDK")
    tech = load()
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("GatPoly") == (5, 0)
    assert tech.layer("Metal1", "text") == (8, 25)
    assert tech.layer("TopMetal2") == (134, 0)
    assert tech.rule("Cnt_a") == pytest.approx(0.16)
    assert tech.rule("LU_b") == pytest.approx(20.0)
    assert tech.grid_um == pytest.approx(0.005)
    assert tech.device_um("nmos_minW") == pytest.approx(0.15)


def test_wrong_kit_is_refused():
    print("loading the made-up kit nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load("nokit")


def test_missing_pdk_is_refused(tmp_path):
    print("loading from an empty PDK_ROOT")
    with pytest.raises(KitError, match="file missing"):
        load(root=tmp_path)


def test_ngspice_folder_of_the_kit():
    folder = ngspice_folder()
    print(f"ngspice folder {folder}")
    assert (folder / ".spiceinit").is_file()
    assert (folder / "models" / "cornerMOSlv.lib").is_file()


def test_ngspice_folder_without_models_is_refused(tmp_path, monkeypatch):
    print("finding the ngspice folder under an empty PDK_ROOT, and with PDK_ROOT unset")
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    with pytest.raises(KitError, match="no ihp-sg13g2 ngspice models"):
        ngspice_folder(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        ngspice_folder()


def test_unknown_layer_and_rule_are_refused():
    tech = load()
    print("asking the PDK for layer Metal9 and rule M9_a: expect 'no layer' and 'no rule'")
    with pytest.raises(KitError, match="no layer"):
        tech.layer("Metal9")
    with pytest.raises(KitError, match="no rule"):
        tech.rule("M9_a")


def test_length_strings():
    print(f"0.15u is {parse_length_um('0.15u')} um, 10m is {parse_length_um('10m')} um; 'wide' must be refused")
    assert parse_length_um("0.15u") == pytest.approx(0.15)
    assert parse_length_um("10m") == pytest.approx(10000.0)
    with pytest.raises(KitError):
        parse_length_um("wide")


def test_si_values():
    print("reading cmim_caspec and cmim_maxC from the PDK")
    tech = load()
    assert parse_si("1.5m") == pytest.approx(1.5e-3)
    assert parse_si("40p") == pytest.approx(40e-12)
    assert tech.device_value("cmim_maxC") == pytest.approx(8e-12)
    with pytest.raises(KitError, match="is not a number"):
        parse_si("8pF")
    with pytest.raises(KitError, match="no device value"):
        tech.device_value("cmim_nothing")
