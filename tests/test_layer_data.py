# Layer resistance from the kit's ITF file
import pytest

from osstank.tech import KitError, load
from osstank.tech import layer_data

GOOD = """TECHNOLOGY = sg13g2
CONDUCTOR Metal1            {THICKNESS=0.420  WMIN=0.16 SMIN=0.18 RPSQ=0.110 }
CONDUCTOR GatPoly           {THICKNESS=0.160  WMIN=0.13 SMIN=0.18 RPSQ=7.0 LAYER_TYPE=GATE}
VIA Cont                    { FROM=GatPoly	 TO=Metal1 	   AREA=0.0256 RPV=15.0 }
"""


def test_kit_file_gives_poly_and_contact():
    print("reading the kit's ITF file")
    data = layer_data.load(load())
    assert data.conductor("GatPoly").sheet_ohm == pytest.approx(7.0)
    assert data.conductor("GatPoly").thickness_um == pytest.approx(0.16)
    assert data.conductor("Metal1").sheet_ohm == pytest.approx(0.110)
    cont = data.via("Cont")
    assert (cont.lower, cont.upper, cont.ohm, cont.area_um2) == ("GatPoly", "Metal1", 15.0, pytest.approx(0.0256))
    assert data.via("Via1").ohm == pytest.approx(9.0)
    assert not data.garbled


def test_missing_file_is_refused(tmp_path):
    print("reading an ITF file that is not there")
    with pytest.raises(KitError, match="ITF file missing"):
        layer_data.read(tmp_path / "none.itf")


def test_missing_statement_is_refused(tmp_path):
    path = tmp_path / "short.itf"
    path.write_text(GOOD)
    data = layer_data.read(path)
    print("asking a short ITF file for Metal5 and Via1: expect 'has no CONDUCTOR Metal5' and 'has no VIA Via1'")
    with pytest.raises(KitError, match="has no CONDUCTOR Metal5"):
        data.conductor("Metal5")
    with pytest.raises(KitError, match="has no VIA Via1"):
        data.via("Via1")


@pytest.mark.parametrize("line, reason", [
    ("CONDUCTOR GatPoly {THICKNESS=0.160 RPSQ=seven }", "not a number"),
    ("CONDUCTOR GatPoly {THICKNESS=0.160 RPSQ=-7.0 }", "no length or resistance"),
    ("CONDUCTOR GatPoly {THICKNESS=0.160 RPSQ=nan }", "no length or resistance"),
    ("CONDUCTOR GatPoly {THICKNESS=0.160 WMIN=0.13 }", "no RPSQ"),
    ("CONDUCTOR GatPoly {THICKNESS=0.160 RPSQ 7.0 }", "no KEY=VALUE"),
    ("CONDUCTOR GatPoly {THICKNESS=0.160 RPSQ=7.0", "no closing brace"),
])
def test_garbled_conductor_fails_only_its_caller(tmp_path, line, reason):
    print(f"reading a file with: {line}")
    path = tmp_path / "garbled.itf"
    path.write_text(GOOD.replace(GOOD.splitlines()[2], line))
    data = layer_data.read(path)
    assert data.conductor("Metal1").sheet_ohm == pytest.approx(0.110)
    with pytest.raises(KitError, match=rf"garbled.itf:3: cannot read CONDUCTOR GatPoly \(.*{reason}"):
        data.conductor("GatPoly")


def test_garbled_via_is_refused(tmp_path):
    path = tmp_path / "garbled.itf"
    print("reading VIA Cont with RPV=fifteen, then without TO: expect 'not a number', then '(no TO)'")
    path.write_text(GOOD.replace("RPV=15.0", "RPV=fifteen"))
    with pytest.raises(KitError, match=r"garbled.itf:4: cannot read VIA Cont \(.*not a number"):
        layer_data.read(path).via("Cont")
    path.write_text(GOOD.replace("TO=Metal1", ""))
    with pytest.raises(KitError, match=r"cannot read VIA Cont \(no TO\)"):
        layer_data.read(path).via("Cont")
