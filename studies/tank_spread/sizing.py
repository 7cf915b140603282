# Tuning ratio each band needs and whether the varactor holds it
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from osstank.tuning import VTUNE_V  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BANDS = ("high", "low")
EDGES_HZ = {"high": (4.80e9, 5.00e9), "low": (2.40e9, 2.48e9)}


class TableError(ValueError):
    pass


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}:{number}: {text!r} is not finite")
    return value


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise TableError(f"{path}: empty table")
    return path, lines


def read_resonances(path):
    # Read 'corner band vtune f_GHz Re(Y)_mS' rows; every corner, band and VTUNE exactly once
    path, lines = _lines(path)
    found, header = {}, False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "c_fix_fF":
            continue
        if fields[0] == "corner":
            header = True
            continue
        if not header:
            raise TableError(f"{path}:{number}: row before the header line: {line.strip()!r}")
        if len(fields) != 5:
            raise TableError(f"{path}:{number}: expected 5 columns, found {len(fields)}")
        corner, band = fields[0], fields[1]
        if corner not in CORNERS or band not in BANDS:
            raise TableError(f"{path}:{number}: unknown corner or band {corner} {band}")
        vtune = _number(fields[2], path, number)
        f_hz = _number(fields[3], path, number) * 1e9
        _number(fields[4], path, number)
        if round(vtune, 1) not in VTUNE_V or abs(vtune - round(vtune, 1)) > 1e-9:
            raise TableError(f"{path}:{number}: VTUNE {vtune:g} V is not on the 0.1 V grid from 0 to 1.2 V")
        if f_hz <= 0:
            raise TableError(f"{path}:{number}: frequency {fields[3]} GHz is not positive")
        rows = found.setdefault((corner, band), {})
        if round(vtune, 1) in rows:
            raise TableError(f"{path}:{number}: {corner} {band} at {vtune:g} V appears twice")
        rows[round(vtune, 1)] = f_hz
    if not header:
        raise TableError(f"{path}: no header line beginning with 'corner'")
    for corner in CORNERS:
        for band in BANDS:
            missing = [v for v in VTUNE_V if v not in found.get((corner, band), {})]
            if missing:
                raise TableError(f"{path}: {corner} {band} lacks VTUNE {', '.join(f'{v:g}' for v in missing)} V")
    return {key: sorted(rows.items()) for key, rows in found.items()}


def read_offsets(path):
    # Read the closed-loop table: 'band corner vtune_V f_ac_GHz f_closed_GHz offset_%', one row a band
    path, lines = _lines(path)
    offsets, header = {}, False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "band":
            header = True
            continue
        if not header:
            raise TableError(f"{path}:{number}: row before the header line: {line.strip()!r}")
        if len(fields) != 6:
            raise TableError(f"{path}:{number}: expected 6 columns, found {len(fields)}")
        band = fields[0]
        if band not in BANDS:
            raise TableError(f"{path}:{number}: unknown band {band}")
        if band in offsets:
            raise TableError(f"{path}:{number}: band {band} appears twice")
        f_ac, f_closed = (_number(text, path, number) for text in fields[3:5])
        if f_ac <= 0 or f_closed <= 0:
            raise TableError(f"{path}:{number}: frequencies must be positive")
        offsets[band] = f_closed / f_ac - 1
        printed = _number(fields[5], path, number)
        if abs(printed - offsets[band] * 100) > 0.01:
            raise TableError(f"{path}:{number}: offset {printed:g} % does not match {f_closed:g} / {f_ac:g} GHz")
    missing = [band for band in BANDS if band not in offsets]
    if missing:
        raise TableError(f"{path}: no closed-loop row for {', '.join(missing)}")
    return offsets


class Study:
    # Ranges, ratios and margins of every corner and band, after the closed-loop offset of each band
    def __init__(self, found, offsets):
        missing = [band for band in BANDS if band not in offsets]
        if missing:
            raise ValueError(f"no offset for {', '.join(missing)}")
        self.found = found
        self.offsets = offsets

    def frequencies(self, corner, band):
        rows = self.found[corner, band]
        return [f_hz * (1 + self.offsets[band]) for _, f_hz in rows]

    def range(self, corner, band):
        values = self.frequencies(corner, band)
        return min(values), max(values)

    def given(self, corner, band):
        low, high = self.range(corner, band)
        return high / low

    def least_given(self, band):
        # Least ratio over the corners, with the corner that gives it
        return min((self.given(corner, band), corner) for corner in CORNERS)

    def spread(self, band):
        # Largest ratio of the fastest to the slowest corner at one VTUNE
        worst = None
        for index, (vtune, _) in enumerate(self.found[CORNERS[0], band]):
            values = [self.found[corner, band][index][1] for corner in CORNERS]
            ratio = max(values) / min(values)
            if worst is None or ratio > worst[0]:
                worst = (ratio, vtune)
        return worst

    def needed(self, band):
        low, high = EDGES_HZ[band]
        return high / low * self.spread(band)[0]

    def margins(self, corner, band):
        # Bottom: how far the lowest frequency lies below the bottom edge; top: the highest above the top edge
        low, high = self.range(corner, band)
        edge_low, edge_high = EDGES_HZ[band]
        return edge_low / low - 1, high / edge_high - 1

    def holds(self, corner, band):
        bottom, top = self.margins(corner, band)
        return bottom >= 0 and top >= 0

    def worst_margin(self, edge, bands=BANDS):
        index = {"bottom": 0, "top": 1}[edge]
        return min(self.margins(corner, band)[index] for corner in CORNERS for band in bands)

    def reaches(self, band):
        # The least ratio over the corners against the ratio the band needs
        return self.least_given(band)[0] >= self.needed(band)

    def passed(self):
        return all(self.holds(corner, band) for corner in CORNERS for band in BANDS)


def report(study):
    lines = [f"{'band':<5} {'corner':<6} {'f_low_GHz':>9} {'f_high_GHz':>10} {'given':>7} {'bottom_%':>8} "
             f"{'top_%':>7}  holds"]
    for band in BANDS:
        for corner in CORNERS:
            low, high = study.range(corner, band)
            bottom, top = study.margins(corner, band)
            lines.append(f"{band:<5} {corner:<6} {low / 1e9:9.4f} {high / 1e9:10.4f} {study.given(corner, band):7.4f} "
                         f"{bottom * 100:8.2f} {top * 100:7.2f}  {'yes' if study.holds(corner, band) else 'NO'}")
    lines += ["", f"{'band':<5} {'offset_%':>8} {'own':>7} {'spread':>7} {'at_V':>5} {'needed':>7} {'least':>7} "
              f"{'at':>3} {'short_%':>7}  reaches"]
    for band in BANDS:
        edge_low, edge_high = EDGES_HZ[band]
        spread, vtune = study.spread(band)
        least, corner = study.least_given(band)
        short = max(0.0, study.needed(band) / least - 1)
        lines.append(f"{band:<5} {study.offsets[band] * 100:8.2f} {edge_high / edge_low:7.4f} {spread:7.4f} "
                     f"{vtune:5.1f} {study.needed(band):7.4f} {least:7.4f} {corner:>3} {short * 100:7.2f}  "
                     f"{'yes' if study.reaches(band) else 'NO'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 sizing.py",
                                     description="Judge the varactor's tuning against both bands at every corner")
    parser.add_argument("resonances", help="resonance table written by sweep.py")
    parser.add_argument("--offsets", help="closed-loop table written by closed_loop.py")
    parser.add_argument("--no-offsets", action="store_true", help="judge the tank-only resonance as it is")
    parser.add_argument("--out", help="also write the verdict to this file")
    args = parser.parse_args(argv)
    if bool(args.offsets) == args.no_offsets:
        parser.error("give exactly one of --offsets and --no-offsets")
    head = [f"# written by studies/tank_spread/sizing.py ({' '.join(['python3 sizing.py'] + list(argv or sys.argv[1:]))})",
            "# given: highest over lowest frequency over VTUNE 0 to 1.2 V at one corner, after the offset",
            "# spread: largest fastest-over-slowest corner ratio at one VTUNE; needed: band's own ratio x spread",
            "# bottom: bottom edge over the lowest frequency - 1; top: highest frequency over the top edge - 1;",
            "# a band holds at a corner when both are at least 0; short: needed over the least given - 1;",
            "# the verdict is PASS when every band holds at every corner"]
    try:
        found = read_resonances(args.resonances)
        offsets = read_offsets(args.offsets) if args.offsets else {band: 0.0 for band in BANDS}
    except TableError as error:
        lines = head + [f"unreadable: {error}", "SIZING FAIL"]
        print("\n".join(lines))
        return 2
    study = Study(found, offsets)
    c_fix = [line.split()[1] for line in Path(args.resonances).read_text().splitlines() if line.startswith("c_fix_fF")]
    lines = head + [f"# resonances: {args.resonances}" + (f", fixed capacitor {c_fix[0]} fF" if c_fix else ""),
                    f"# offsets: {args.offsets or 'none'}"]
    lines += report(study)
    lines.append("SIZING PASS" if study.passed() else "SIZING FAIL")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 0 if study.passed() else 1


if __name__ == "__main__":
    sys.exit(main())
