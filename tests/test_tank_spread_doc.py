# Tank-only figures of the LC VCO design notes against the committed tank spread tables
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "studies" / "tank_spread"
sys.path.insert(0, str(STUDY))
import sizing  # noqa: E402

NOTES = ROOT / "doc" / "lc_vco_design.rst"
NO_OFFSET = {"high": 0.0, "low": 0.0}

SECTION = re.compile(r"^Tank spread\n-+\n(?P<intro>.*?)^Tank-only ranges\n~+\n(?P<ranges>.*?)^\S[^\n]*\n~+\n", re.M | re.S)
TABLE = re.compile(r"`python3 sizing\.py\s+(?P<path>results/\S+\.txt)\s+--no-offsets")
FIXED = re.compile(r"fixed capacitor is (?P<value>\d+\.\d) fF")
UNWANTED = re.compile(r"least real part of an unwanted crossing is (?P<value>\d+\.\d\d mS \((?:tt|ss|ff), (?:high|low) band, "
                      r"VTUNE [\d.]+ V\))")
ROW = re.compile(r"^\s*\* - (?P<band>high|low)\n" + r"".join(
    rf"\s+- (?P<{corner}>\d\.\d\d\d to \d\.\d\d\d) GHz\n" for corner in sizing.CORNERS)
                 + r"\s+- (?P<least>\d\.\d\d % \((?:bottom|top), (?:tt|ss|ff)\))", re.M)
SPREAD = re.compile(r"corner spread at a fixed VTUNE \((?P<high>\d\.\d\d) % in the high band and "
                    r"(?P<low>\d\.\d\d) % in the low band, both at (?P<vtune>\d\.\d) V\)")
TABLE_UNWANTED = re.compile(r"^# least real part of an unwanted crossing: (?P<value>\d+\.\d\d) mS "
                            r"\((?P<corner>tt|ss|ff), (?P<band>high|low), (?P<vtune>[\d.]+) V\)$", re.M)


def doc_figures(text):
    # Figures that the notes print, keyed as table_figures keys them, and the table they name
    section = SECTION.search(text)
    if section is None:
        raise ValueError("the notes have no 'Tank spread' section with a 'Tank-only ranges' part")
    intro, ranges = (" ".join(section.group(part).split()) for part in ("intro", "ranges"))
    found = {}
    for name, pattern, part in (("table", TABLE, ranges), ("fixed capacitor", FIXED, ranges),
                                ("least unwanted", UNWANTED, intro)):
        matches = [match.group(1) for match in pattern.finditer(part)]
        if len(matches) != 1:
            raise ValueError(f"the notes give the {name} {len(matches)} times, not once")
        found[name] = matches[0]
    rows = {match.group("band"): match for match in ROW.finditer(section.group("ranges"))}
    if sorted(rows) != sorted(sizing.BANDS):
        raise ValueError(f"the ranges table has rows for {', '.join(sorted(rows)) or 'no band'}, not both bands")
    for band, match in rows.items():
        found.update({f"{band} {corner}": match.group(corner) for corner in sizing.CORNERS})
        found[f"{band} least margin"] = match.group("least")
    spread = SPREAD.search(ranges)
    if spread is None:
        raise ValueError("the notes give no corner spread at a fixed VTUNE for both bands")
    found.update({f"{band} spread": f"{spread.group(band)} % at {spread.group('vtune')} V" for band in sizing.BANDS})
    return found


def table_figures(path):
    # The same figures from a tank-only resonance table, as sizing.py reads it
    text = Path(path).read_text() if Path(path).is_file() else ""
    study = sizing.Study(sizing.read_resonances(path), NO_OFFSET)
    fixed = re.findall(r"^c_fix_fF (\S+)$", text, re.M)
    unwanted = TABLE_UNWANTED.findall(text)
    if len(fixed) != 1 or len(unwanted) != 1:
        raise sizing.TableError(f"{path}: no single c_fix_fF line and least unwanted real part")
    value, corner, band, vtune = unwanted[0]
    found = {"fixed capacitor": f"{float(fixed[0]):.1f}",
             "least unwanted": f"{value} mS ({corner}, {band} band, VTUNE {float(vtune):g} V)"}
    for band in sizing.BANDS:
        for corner in sizing.CORNERS:
            low, high = study.range(corner, band)
            found[f"{band} {corner}"] = f"{low / 1e9:.3f} to {high / 1e9:.3f}"
        least = min((study.margins(corner, band)[index], edge, corner)
                    for corner in sizing.CORNERS for index, edge in enumerate(("bottom", "top")))
        found[f"{band} least margin"] = f"{least[0] * 100:.2f} % ({least[1]}, {least[2]})"
        ratio, vtune = study.spread(band)
        found[f"{band} spread"] = f"{(ratio - 1) * 100:.2f} % at {vtune:.1f} V"
    return found


def mismatches(text):
    # Each figure of the notes that its named table does not give
    printed = doc_figures(text)
    table = STUDY / printed.pop("table")
    computed = table_figures(table)
    for name in sorted(printed):
        print(f"{name}: notes {printed[name]}, {table.relative_to(ROOT)} {computed[name]}")
    return [f"{name}: notes {printed[name]}, table {computed[name]}" for name in sorted(printed)
            if printed[name] != computed[name]]


# The notes as committed

def test_notes_give_what_the_tank_only_table_gives():
    assert mismatches(NOTES.read_text()) == []


# A figure one digit off in its last place

@pytest.mark.parametrize("name, context", [("fixed capacitor", "{} fF"), ("high tt", "{} to"), ("low ff", "{} to"),
                                           ("high least margin", "{} % (top"), ("low spread", "{} % in the low band"),
                                           ("least unwanted", "{} mS (ss")])
def test_figure_one_digit_off_fails(name, context):
    text = NOTES.read_text()
    number = re.search(r"\d+\.\d+", doc_figures(text)[name]).group()
    changed = number[:-1] + str((int(number[-1]) + 1) % 10)
    where = text.index(context.format(number), SECTION.search(text).start())
    print(f"{name}: {number} -> {changed}")
    found = mismatches(text[:where] + changed + text[where + len(number):])
    assert any(item.startswith(f"{name}:") for item in found)


# Least margin: the smaller of two unequal margins, in both orders

@pytest.mark.parametrize("bottom_ss, top_ff, named", [(0.02, 0.01, "1.00 % (top, ff)"),
                                                      (0.01, 0.02, "1.00 % (bottom, ss)")])
def test_least_margin_takes_the_smaller_edge(tmp_path, bottom_ss, top_ff, named):
    lines = ["c_fix_fF 300.00", "corner band  vtune_V     f_GHz  Re(Y)_mS"]
    for corner in sizing.CORNERS:
        for band in sizing.BANDS:
            low, high = sizing.EDGES_HZ[band]
            low, high = low / (1 + (bottom_ss if corner == "ss" else 0.03)), high * (1 + (top_ff if corner == "ff" else 0.03))
            lines += [f"{corner:<6} {band:<5} {vtune:7.1f} {(high - (high - low) * vtune / 1.2) / 1e9:9.5f}    -4.000"
                      for vtune in sizing.VTUNE_V]
    lines.append("# least real part of an unwanted crossing: 9.00 mS (ss, low, 0.0 V)")
    path = tmp_path / "resonance.txt"
    path.write_text("\n".join(lines) + "\n")
    found = table_figures(path)
    print(f"bottom at ss {bottom_ss:.2%}, top at ff {top_ff:.2%}: {found['high least margin']}")
    assert found["high least margin"] == named
    assert found["low least margin"] == named


# Inputs that must fail

def test_missing_table_fails(tmp_path):
    print("a table that is not there")
    with pytest.raises(sizing.TableError, match="no such table"):
        table_figures(tmp_path / "absent.txt")


def test_garbled_table_fails():
    print("the garbled case table")
    with pytest.raises(sizing.TableError):
        table_figures(ROOT / "tests" / "cases" / "tank_spread" / "garbled.txt")


def test_table_without_its_fixed_capacitor_fails(tmp_path):
    text = (STUDY / doc_figures(NOTES.read_text())["table"]).read_text()
    path = tmp_path / "resonance.txt"
    path.write_text(re.sub(r"^c_fix_fF .*\n", "", text, flags=re.M))
    print("the named table without its c_fix_fF line")
    with pytest.raises(sizing.TableError, match="no single c_fix_fF line"):
        table_figures(path)


@pytest.mark.parametrize("cut, message", [
    ("Tank-only ranges\n~~~~~~~~~~~~~~~~\n", "no 'Tank spread' section"),
    ("   * - low\n", "not both bands"),
    ("spread at a fixed VTUNE", "no corner spread"),
])
def test_notes_without_a_figure_fail(cut, message):
    text = NOTES.read_text()
    assert cut in text
    print(f"the notes without {cut.strip()!r}")
    with pytest.raises(ValueError, match=message):
        mismatches(text.replace(cut, "", 1))
