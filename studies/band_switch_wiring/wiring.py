# Band switch wiring from Magic's extraction
import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from osstank import build  # noqa: E402

RUN = ROOT / "build" / "signoff" / "lc_vco"

# Switch on-resistance given to the fingers, spread evenly by width; it only sets how the current divides
R_ON_OHM = 0.7


def read_netlist(path):
    # Keep the resistors and the devices of the extracted netlist, refusing a line that cannot be read
    resistors, devices = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0][0] in "Cc+":
            continue
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise ValueError(f"{path}:{number}: resistor with {len(words)} fields: '{line}'")
            try:
                value = float(words[3])
            except ValueError:
                raise ValueError(f"{path}:{number}: resistance '{words[3]}' is not a number") from None
            if not value > 0:
                raise ValueError(f"{path}:{number}: resistance {value} is not positive")
            resistors.append((words[1], words[2], value))
        elif words[0][0] in "Xx" and len(words) >= 6 and words[5].startswith("sg13_lv_"):
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in sizes:
                raise ValueError(f"{path}:{number}: device without w: '{line}'")
            devices.append((words[5], words[1:5], float(sizes["w"].rstrip("u"))))
    if not resistors or not devices:
        raise ValueError(f"{path}: {len(resistors)} resistors and {len(devices)} devices; is it an rc extraction?")
    return resistors, devices


def coupling_ff(path, first="sp", second="sn"):
    # Sum the extracted capacitance between two nets, each named by its root before Magic's node suffix
    total = 0.0
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc" or words[0].startswith("*"):
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: capacitor line without a value: '{line}'") from None
        nets = {word.split("__", 1)[0].lower() for word in words[1:3]}
        if nets == {first, second}:
            total += value
    return total * 1e15


def read_nodes(path):
    # Read each node's place in um from Magic's resistance file
    text = Path(path).read_text()
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not scale:
        raise ValueError(f"{path}: no scale line")
    unit_um = float(scale[1]) * 0.01
    nodes = {}
    for found in re.finditer(r'^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)', text, re.M):
        nodes[found[1].replace(".", "")] = (int(found[2]) * unit_um, int(found[3]) * unit_um)
    if not nodes:
        raise ValueError(f"{path}: no rnode line")
    return nodes


def place(name, nodes):
    # Find a netlist node's place: the part after the net's name is Magic's node without its dot
    if "__" not in name:
        return None
    return nodes.get(name.split("__", 1)[1])


def inner_share(x_a, x_b, edge_um):
    # Share of a straight run from x_a to x_b that lies between the capacitors' inner edges
    if abs(x_b - x_a) < 1e-9:
        return 1.0 if abs(x_a) < edge_um else 0.0
    low, high = sorted((x_a, x_b))
    inside = max(0.0, min(high, edge_um) - max(low, -edge_um))
    return inside / (high - low)


def solve(resistors, devices, nodes, edge_um):
    # Drive a current of 1 A from the TP capacitor's gates to the TN capacitor's gates through the switch
    switch = [(terminals, w) for model, terminals, w in devices if model == "sg13_lv_nmos"]
    capacitors = [terminals for model, terminals, _ in devices if model == "sg13_lv_pmos"]
    total_w = sum(w for _, w in switch)
    if not switch or not capacitors:
        raise ValueError(f"{len(switch)} switch fingers and {len(capacitors)} capacitor fingers found")
    names = {}

    def index(name):
        return names.setdefault(name, len(names))

    branches = [(index(a), index(b), 1 / value, a, b, "wire") for a, b, value in resistors
                if a.lower().startswith(("sp", "sn")) and b.lower().startswith(("sp", "sn"))]
    for (drain, _, source, _), w in switch:
        branches.append((index(drain), index(source), w / (R_ON_OHM * total_w), drain, source, "finger"))
    sources = {}
    for sign, net in ((1.0, "sp"), (-1.0, "sn")):
        gates = [terminals[1] for terminals in capacitors if terminals[1].lower().startswith(net)]
        if not gates:
            raise ValueError(f"no capacitor gate on {net}")
        for gate in gates:
            sources[index(gate)] = sources.get(index(gate), 0.0) + sign / len(gates)

    # Assemble the conductance matrix and hold the last node at 0 V
    size = len(names)
    rows, columns, values = [], [], []
    for a, b, g, *_ in branches:
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [g, g, -g, -g]
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()[:-1, :-1]
    current = np.zeros(size)
    for node, value in sources.items():
        current[node] = value
    volts = np.append(spsolve(matrix.tocsc(), current[:-1]), 0.0)

    # Split the dissipated power by net and by side of the capacitors' inner edges
    power = {}
    unplaced = 0
    for a, b, g, name_a, name_b, kind in branches:
        watts = (volts[a] - volts[b]) ** 2 * g
        if kind == "finger":
            key = "fingers"
        else:
            net = name_a[:2].lower()
            ends = [where for where in (place(name_a, nodes), place(name_b, nodes)) if where is not None]
            if not ends:
                unplaced += 1
                power[f"{net} unplaced"] = power.get(f"{net} unplaced", 0.0) + watts
                continue
            share = inner_share(ends[0][0], ends[-1][0], edge_um)
            power[f"{net} switch"] = power.get(f"{net} switch", 0.0) + share * watts
            power[f"{net} capacitor"] = power.get(f"{net} capacitor", 0.0) + (1 - share) * watts
            continue
        power[key] = power.get(key, 0.0) + watts
    return power, unplaced, len(switch), len(capacitors)


def agrees(extracted, hand, factor=1.5):
    # Hold the extraction within a factor of the hand figure either way
    if not hand > 0:
        raise ValueError(f"hand figure {hand} is not positive")
    return 1 / factor <= extracted / hand <= factor


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiring.py")
    parser.add_argument("--cell", default="band_switch")
    parser.add_argument("--run", default=str(RUN), help="signoff's run folder of a pex run")
    args = parser.parse_args(argv)
    run = Path(args.run)
    netlist = run / "netlists" / f"{args.cell}.spice"
    magic = run / "cells" / args.cell / "rc" / "flat.res.ext"
    for path in (netlist, magic):
        if not path.is_file():
            print(f"missing {path}; run: signoff run signoff/lc_vco.toml --only pex", file=sys.stderr)
            return 2

    # Build the cell for its hand figures and the capacitors' inner edge
    print(f"building {args.cell}", flush=True)
    built = build.build_cell(args.cell)
    figures = built.figures
    print(f"reading {netlist} and {magic}", flush=True)
    resistors, devices = read_netlist(netlist)
    nodes = read_nodes(magic)
    power, unplaced, fingers, cells = solve(resistors, devices, nodes, figures["capacitor_edge_um"])
    print(f"{len(resistors)} resistors, {fingers} switch fingers, {cells} capacitor fingers, "
          f"{unplaced} resistors without a place")
    for key in sorted(power):
        print(f"{key.replace(' ', '_')}_ohm = {power[key]:.5f}")
    print(f"sp_sn_wiring_ff = {coupling_ff(netlist):.1f}")

    # Compare each side with the hand figures: Magic's network holds the diffusion contacts as well, joined at
    # each finger's terminal, so the sum of wiring and contacts is compared, within a factor of 1.5 either way
    status = 0
    for net in ("sp", "sn"):
        hand = figures[f"wiring_{net}_ohm"] + figures["contact_ohm"]
        extracted = power.get(f"{net} switch", 0.0) + power.get(f"{net} unplaced", 0.0)
        ratio = extracted / hand
        print(f"{net}_hand_wiring_ohm = {figures[f'wiring_{net}_ohm']:.5f}")
        print(f"{net}_hand_contacts_ohm = {figures['contact_ohm']:.5f}")
        print(f"{net}_extracted_wiring_and_contacts_ohm = {extracted:.5f}")
        print(f"{net}_extracted_over_hand = {ratio:.3f}")
        if not agrees(extracted, hand):
            status = 1
    print("WIRING AGREES" if status == 0 else "WIRING DIFFERS")
    return status


if __name__ == "__main__":
    sys.exit(main())
