#!/usr/bin/env python3
# Wide-line space check: M1.e, M1.f, Mn.e and Mn.f of the IHP SG13G2 rules on Metal1 to Metal5
# Wide lines are the metal shrunk and regrown by half the rule's width, as in the kit's deck, which checks
# them with shielding on, so that two wide lines side by side hide each other; here shielding is off
# Usage: python checks/wide_space.py GDS [GDS ...] [--rules JSON]

import argparse
import json
import math
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("WIDE SPACE FAIL: cannot import klayout.db; install klayout", flush=True)
    sys.exit(2)

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

# Rule name, the prefix of its values in the deck's rule file, and the layers it covers
RULES = [("M1.e", "M1_e", ["Metal1"]), ("M1.f", "M1_f", ["Metal1"]),
         ("Mn.e", "Mn_e", ["Metal2", "Metal3", "Metal4", "Metal5"]),
         ("Mn.f", "Mn_f", ["Metal2", "Metal3", "Metal4", "Metal5"])]

# Report the least space up to this multiple of the limit
REPORT_SPAN = 2.0
DECK_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class CheckError(Exception):
    pass


def read_rules(path):
    # Each rule's space, width and run, from the deck's own rule file
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the rule values in {path}: {error}")
    rules = []
    for name, key, layers in RULES:
        try:
            space, width, run = (float(values[key + suffix]) for suffix in ("", "_w", "_cr"))
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path} has no numeric {key}, {key}_w and {key}_cr")
        if not (space > 0 and width > 0 and run > 0):
            raise CheckError(f"{path} gives {key} = {space}, {key}_w = {width}, {key}_cr = {run}; all must be positive")
        rules.append((name, space, width, run, layers))
    return rules


def read_top(path):
    # Read one GDS with a single top cell
    if not Path(path).is_file():
        raise CheckError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def metal(layout, top, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def least_space(region, space_dbu, width_dbu, run_dbu, limit_dbu):
    # Space of every pair closer than limit_dbu beside a line wider than width_dbu, run over run_dbu
    wide = region.sized(-(width_dbu // 2)).sized(width_dbu // 2)
    pairs = region.separation_check(wide, limit_dbu, metrics=db.Region.Projection, min_projection=run_dbu + 1,
                                    shielded=False)
    # Two wide lines give each space twice, once from each side
    found = {}
    for pair in pairs.each():
        found.setdefault(frozenset((str(pair.first), str(pair.second))), (pair.distance(), pair))
    found = list(found.values())
    misses = [(distance, pair) for distance, pair in found if distance < space_dbu]
    least = min((distance for distance, _ in found), default=None)
    return least, misses


def check(path, rules):
    # Return the report lines and the number of misses of one GDS
    layout, top = read_top(path)
    dbu = layout.dbu
    regions = {layer: metal(layout, top, layer) for layer in LAYERS}
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"{path} has no shape on Metal1 to Metal5")
    lines, count = [], 0
    for name, space, width, run, layers in rules:
        space_dbu, width_dbu, run_dbu = (int(round(value / dbu)) for value in (space, width, run))
        if width_dbu % 2:
            raise CheckError(f"{name}'s width {width} um is an odd number of database units, which cannot be "
                             f"halved on the grid of {path}")
        limit_dbu = int(math.ceil(REPORT_SPAN * space_dbu))
        for layer in layers:
            if regions[layer].is_empty():
                continue
            least, misses = least_space(regions[layer], space_dbu, width_dbu, run_dbu, limit_dbu)
            label = f"{top.name} {layer} {name.replace('n.', layer[-1] + '.')}"
            if least is None:
                lines.append(f"{label}: no space under {limit_dbu * dbu:.3f} um beside a line wider than "
                             f"{width} um over a run of more than {run} um (limit {space} um)")
            else:
                lines.append(f"{label}: least space {least * dbu:.3f} um beside a line wider than {width} um "
                             f"over a run of more than {run} um (limit {space} um)")
            for distance, pair in sorted(misses, key=lambda item: (item[0], str(item[1]))):
                centre = pair.bbox().center()
                lines.append(f"{label}: MISS space {distance * dbu:.3f} um at ({centre.x * dbu:.3f}, "
                             f"{centre.y * dbu:.3f})")
            count += len(misses)
    return lines, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wide-line space check of M1.e, M1.f, Mn.e and Mn.f")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--rules", help="the deck's rule file (default: under $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        rules_path = arguments.rules
        if rules_path is None:
            if not os.environ.get("PDK_ROOT"):
                raise CheckError("PDK_ROOT is not set and no --rules file is given")
            rules_path = Path(os.environ["PDK_ROOT"]) / DECK_RULES
        rules = read_rules(rules_path)
        total = 0
        for path in arguments.gds:
            lines, count = check(path, rules)
            print("\n".join(lines), flush=True)
            total += count
    except CheckError as error:
        print(f"WIDE SPACE FAIL: {error}", flush=True)
        return 2
    if total:
        print(f"WIDE SPACE FAIL: {total} spaces under the limit", flush=True)
        return 1
    print("WIDE SPACE PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
