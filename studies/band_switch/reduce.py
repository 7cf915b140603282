# Reduced band switch netlist for transients
import argparse
import concurrent.futures
import json
import re
import shutil
import sys

import numpy as np

import common

sys.path.insert(0, str(common.ROOT))
from osstank.tech.sg13g2 import KitError, parse_si  # noqa: E402

FOLDER = common.RUNS / "reduce"
RESULTS = common.HERE / "results"
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
PORTS = "TP TN BAND BANDB VSS"
FREQUENCIES = (2.4e9, 4.9e9)
TAIL_A = 2.6e-3

# Stand-in switch of the band_switch cell
SWITCH = "XMS SP BAND SN VSS sg13_lv_nmos w=900u l=0.13u ng=180"


def study_config(folder):
    # Copy the sign-off configuration with parasitics "c" in every cell
    source = (common.ROOT / common.CONFIG).read_text()
    changed, count = re.subn(r'(?m)^parasitics\s*=\s*"rc"\s*$', 'parasitics = "c"', source)
    if not count:
        raise RuntimeError(f"{common.CONFIG} has no parasitics = \"rc\" line to change")
    path = folder / "lc_vco_c.toml"
    path.write_text(changed)
    return path, count


def extract_copies(cells, config, folder, suffix):
    # Copy each extraction at once, because both settings write the same build/extracted path
    copies = {}
    for cell, path in zip(cells, common.extract(cells, str(config))):
        copies[cell] = folder / f"{cell}_{suffix}.spice"
        shutil.copyfile(path, copies[cell])
    return copies


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    # Give {name: (ports, element lines)} for every .subckt in a netlist
    subckts, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current:
                raise ValueError(f"nested .subckt at: {line}")
            fields = line.split()
            current = fields[1]
            subckts[current] = (fields[2:], [])
        elif word == ".ends":
            if not current:
                raise ValueError(f".ends outside a .subckt: {line}")
            current = None
        elif current:
            subckts[current][1].append(line)
        elif not word.startswith("."):
            raise ValueError(f"element outside a .subckt: {line}")
    if current:
        raise ValueError(f".subckt {current} has no .ends")
    if not subckts:
        raise ValueError("no .subckt in the netlist")
    return subckts


def merge_devices(lines, mode="m"):
    """Merge MOS devices with the same four nodes, model and l.

    Mode "m" joins devices whose parameters are all equal into one device with m set to their
    count, which the model treats exactly as parallel devices. Mode "sum" gives one device with
    the summed w, ng, ad, as, pd and ps, which the kit's model does not treat as the parallel
    devices (its capacitance depends on ng), and is kept to show that error.
    """
    if mode not in ("m", "sum"):
        raise ValueError(f"unknown merge mode {mode!r}")
    kept, groups = [], {}
    for line in lines:
        fields = line.split()
        split = next((index for index, field in enumerate(fields) if "=" in field), None)
        if fields[0][0] not in "xX" or split is None or fields[split - 1].lower() not in MOS_MODELS:
            kept.append(line)
            continue
        model, nodes = fields[split - 1].lower(), tuple(fields[1:split - 1])
        if len(nodes) != 4:
            raise ValueError(f"{model} with {len(nodes)} nodes: {line}")
        params = {}
        for field in fields[split:]:
            key, _, value = field.partition("=")
            if not key or not value:
                raise ValueError(f"parameter without a value: {field} in {line}")
            params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise ValueError(f"device without w or l: {line}")
        multiple = parse_si(params.pop("m", "1"), "m")
        if mode == "m":
            key = (model, nodes, tuple(sorted((name, _normal(value)) for name, value in params.items())))
            if key in groups:
                groups[key]["m"] += multiple
            else:
                groups[key] = {"params": params, "m": multiple}
            continue
        if multiple != 1:
            raise ValueError(f"m other than 1 is not summed: {line}")
        sums = {name: parse_si(params.pop(name, "1" if name == "ng" else "0"), name) for name in SUMMED}
        key = (model, nodes, tuple(sorted((name, _normal(value)) for name, value in params.items())))
        if key in groups:
            groups[key] = {name: groups[key][name] + sums[name] for name in SUMMED}
        else:
            groups[key] = sums
    merged = []
    for index, ((model, nodes, rest), group) in enumerate(groups.items()):
        if mode == "m":
            values = [f"{name}={value}" for name, value in group["params"].items()]
            count = round(group["m"])
            values += [f"m={count}"] if count != 1 else []
        else:
            values = [f"w={group['w']:.6g}", f"ng={round(group['ng'])}"]
            values += [f"{name}={group[name]:.6g}" for name in ("ad", "as", "pd", "ps")]
            values += [f"{name}={value}" for name, value in rest]
        merged.append(f"XMERGED{index} {' '.join(nodes)} {model} " + " ".join(values))
    return merged + kept


def _normal(value):
    try:
        return f"{parse_si(value):.9g}"
    except KitError:
        return value


def subckt_text(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"])


def count(lines, letter):
    return sum(1 for line in lines if line[0].lower() == letter)


def compose(files, mode, real):
    # Write the band switch (real or stand-in) and its parts as one netlist text
    blocks, counts = [], {"devices": 0, "resistors": 0, "capacitors": 0}
    cells = ["band_switch"] if real else ["mos_cap_array", "rppd_array"]
    for cell in cells:
        subckts = read_subckts(files[cell].read_text())
        if cell not in subckts:
            raise ValueError(f"{files[cell]} holds no .subckt {cell}")
        ports, lines = subckts[cell]
        lines = merge_devices(lines, mode) if mode else lines
        weight = 1 if real else 2
        counts["devices"] += weight * count(lines, "x")
        counts["resistors"] += weight * count(lines, "r")
        counts["capacitors"] += weight * count(lines, "c")
        blocks.append(subckt_text(cell, ports, lines))
    if not real:
        counts["devices"] += 1
        blocks.append(subckt_text("band_switch", PORTS.split(), [
            "XCP SP TP mos_cap_array", "XCN SN TN mos_cap_array",
            "XRP SP BANDB VSS rppd_array", "XRN SN BANDB VSS rppd_array", SWITCH]))
    elif not all(re.search(rf"(?i)\b{node}\b", blocks[0]) for node in ("SP", "SN")):
        raise ValueError("the extracted band_switch has no net SP or SN")
    return "\n\n".join(blocks) + "\n", counts


def net_of(node, ports):
    # Magic names a port's pieces PORT__...; anything else is an inner net
    net = node.split("__")[0]
    if net not in ports:
        raise ValueError(f"node {node} belongs to no port of {' '.join(ports)}")
    return net


def device_fields(line):
    # Give (nodes, model) of a MOS line, or None for any other line
    fields = line.split()
    split = next((index for index, field in enumerate(fields) if "=" in field), None)
    if fields[0][0] not in "xX" or split is None or fields[split - 1].lower() not in MOS_MODELS:
        return None
    return fields[1:split - 1], fields[split - 1].lower()


def terminal_group(nodes, position, ports):
    # Name a terminal by its net, its kind and the device it belongs to (gate net, channel nets)
    nets = [net_of(node, ports) for node in nodes]
    kind = {0: "sd", 1: "g", 2: "sd", 3: "b"}[position]
    device = f"{nets[1]}_{'_'.join(sorted({nets[0], nets[2]}))}"
    return nets[position], f"{nets[position]}_{kind}_{device}"


def reduce_net(resistors, port, groups):
    """Kron-reduce one net's resistors to the port and its terminal groups, each group joined.

    Gives (node, node, ohm) for every pair of the kept nodes that the network joins. Parts
    not joined to the port are dropped.
    """
    member = {node: name for name, nodes in groups.items() for node in nodes}
    edges = [(member.get(a, a), member.get(b, b), ohm) for a, b, ohm in resistors]
    reached, frontier = {port}, [port]
    while frontier:
        node = frontier.pop()
        for a, b, _ in edges:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    missing = [name for name in groups if name not in reached and name != port]
    if missing:
        raise ValueError(f"no resistor path from {port} to {', '.join(missing)}")
    kept = [port] + sorted(name for name in groups if name != port)
    inner = sorted(reached - set(kept))
    order = kept + inner
    index = {node: position for position, node in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for a, b, ohm in edges:
        if a not in reached or a == b:
            continue
        if ohm <= 0:
            raise ValueError(f"resistor of {ohm} ohm between {a} and {b}")
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohm
        matrix[j, j] += 1 / ohm
        matrix[i, j] -= 1 / ohm
        matrix[j, i] -= 1 / ohm
    size = len(kept)
    reduced = matrix[:size, :size]
    if inner:
        reduced = reduced - matrix[:size, size:] @ np.linalg.solve(matrix[size:, size:], matrix[size:, :size])
    mesh = []
    for i in range(size):
        for j in range(i + 1, size):
            if -reduced[i, j] > 1e-9:
                mesh.append((kept[i], kept[j], -1 / reduced[i, j]))
    return mesh


def lumped_pair(rc_path, c_path):
    # Merge the "c" pair's devices and put back each net's wiring as a mesh between terminal groups
    ports, rc_lines = read_subckts(rc_path.read_text())["xpair"]
    c_ports, c_lines = read_subckts(c_path.read_text())["xpair"]
    if ports != c_ports:
        raise ValueError(f"xpair ports differ: rc {ports}, c {c_ports}")
    resistors, groups = {}, {}
    for line in rc_lines:
        fields = line.split()
        if fields[0][0] in "rR":
            net = net_of(fields[1], ports)
            if net_of(fields[2], ports) != net:
                raise ValueError(f"resistor joins two nets: {line}")
            resistors.setdefault(net, []).append((fields[1], fields[2], parse_si(fields[3])))
        elif device_fields(line):
            nodes, _ = device_fields(line)
            for position, node in enumerate(nodes):
                net, group = terminal_group(nodes, position, ports)
                groups.setdefault(net, {}).setdefault(group, set()).add(node)
    mesh = [edge for net in ports for edge in reduce_net(resistors.get(net, []), net, groups.get(net, {}))]
    merged = []
    for line in merge_devices(c_lines, "m"):
        found = device_fields(line)
        if found:
            nodes, _ = found
            fields = line.split()
            named = [terminal_group(nodes, position, ports)[1] for position in range(4)]
            line = " ".join([fields[0], *named, *fields[5:]])
        merged.append(line)
    merged += [f"RL{index} {a} {b} {ohm:.6g}" for index, (a, b, ohm) in enumerate(mesh)]
    return subckt_text("xpair", ports, merged) + "\n", mesh


def pair_text(path, mode):
    ports, lines = read_subckts(path.read_text())["xpair"]
    lines = merge_devices(lines, mode) if mode else lines
    counts = {"devices": count(lines, "x"), "resistors": count(lines, "r"), "capacitors": count(lines, "c")}
    return subckt_text("xpair", ports, lines) + "\n", counts


def ac_deck(netlist, corner, state, grid_ohm=0.0):
    # Drive TP and TN in antiphase about the tap's 1.2 V, the switch in one state
    on = 1 if state == "on" else 0
    lines = [f"band switch impedance, {state}, {corner}", *common.model_lines(corner), f".include {netlist}",
             f"Vtp tp 0 dc {common.VDD} ac 0.5", f"Vtn tn 0 dc {common.VDD} ac 0.5 180",
             f"Vband band 0 {common.VDD * on}", f"Vbandb bandb 0 {common.VDD * (1 - on)}"]
    if grid_ohm:
        lines += [f"Rgp tp tpi {grid_ohm:.6g}", f"Rgn tn tni {grid_ohm:.6g}", "Xbs tpi tni band bandb 0 band_switch"]
    else:
        lines += ["Xbs tp tn band bandb 0 band_switch"]
    lines += [".control", "op", "ac lin 3 2.4e9 4.9e9", "let z = 1/(-i(vtp))",
             "let c_pf = real(-1/(2*pi*frequency*imag(z))*1e12)", "let r_ohm = real(z)"]
    for index, frequency in ((0, FREQUENCIES[0]), (2, FREQUENCIES[1])):
        tag = f"{frequency / 1e9:.1f}".replace(".", "g")
        lines += [f"let c_{tag} = c_pf[{index}]", f"let r_{tag} = r_ohm[{index}]",
                  f'echo "c_{tag}_pf = $&c_{tag}"', f'echo "r_{tag}_ohm = $&r_{tag}"']
    return lines + [".endc"]


def pair_deck(netlist, corner, state, _):
    # Drive OUTP and OUTN in antiphase about VDD, the pair on its ideal tail
    lines = [f"xpair admittance, {corner}", *common.model_lines(corner), f".include {netlist}",
             f"Vp outp 0 dc {common.VDD} ac 0.5", f"Vn outn 0 dc {common.VDD} ac 0.5 180",
             "Xpair outp outn tail xpair", f"Itail tail 0 {TAIL_A:g}",
             ".control", "op", "ac lin 3 2.4e9 4.9e9", "let y = -i(vp)",
             "let g_ms = real(y)*1e3", "let c_ff = imag(y)/(2*pi*frequency)*1e15"]
    for index, frequency in ((0, FREQUENCIES[0]), (2, FREQUENCIES[1])):
        tag = f"{frequency / 1e9:.1f}".replace(".", "g")
        lines += [f"let g_{tag} = g_ms[{index}]", f"let c_{tag} = c_ff[{index}]",
                  f'echo "g_{tag}_ms = $&g_{tag}"', f'echo "c_{tag}_ff = $&c_{tag}"']
    return lines + [".endc"]


def run_ac(job):
    name, netlist, corner, state, grid_ohm = job
    folder = common.run_folder(f"reduce_ac/{name}_{state}_{corner}")
    deck = pair_deck if state == "pair" else ac_deck
    log = common.run_ngspice(folder, deck(netlist, corner, state, grid_ohm))
    figures = common.figures(log, str(folder / "run.log"))
    print(f"  done {name} {state} {corner}", flush=True)
    return name, state, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--real", action="store_true", help="use the drawn band_switch cell, not the stand-in")
    parser.add_argument("--corner", default="ss", choices=sorted(common.CORNERS))
    parser.add_argument("--skip-extract", action="store_true", help="reuse the copies in the run folder")
    parser.add_argument("--table", action="store_true",
                        help="also write the committed table in studies/band_switch/results")
    options = parser.parse_args()
    source = "real" if options.real else "stand-in"
    cells = ["band_switch", "xpair"] if options.real else ["mos_cap_array", "rppd_array", "xpair"]

    # Extract with c and with rc, keeping copies
    if not options.skip_extract:
        if FOLDER.exists():
            shutil.rmtree(FOLDER)
        FOLDER.mkdir(parents=True)
        config, changed = study_config(FOLDER)
        print(f"study configuration {config}: {changed} cells set to parasitics \"c\"", flush=True)
        # Extract with "c" first, so that build/extracted keeps the rc netlists that other runs read
        extract_copies(cells, config, FOLDER, "c")
        extract_copies(cells, common.CONFIG, FOLDER, "rc")
    rc = {cell: FOLDER / f"{cell}_rc.spice" for cell in cells}
    c = {cell: FOLDER / f"{cell}_c.spice" for cell in cells}
    for path in [*rc.values(), *c.values()]:
        if not path.is_file():
            raise RuntimeError(f"no extraction copy {path}; run without --skip-extract")

    # Write the three band switch netlists and both pairs
    netlists, sizes = {}, {}
    for name, files, mode in (("rc", rc, None), ("c", c, None), ("reduced", c, "m"), ("summed", c, "sum")):
        text, sizes[name] = compose(files, mode, options.real)
        netlists[name] = FOLDER / f"band_switch_{name}.spice"
        netlists[name].write_text(f"* band_switch ({source}), {name} netlist written by studies/band_switch/reduce.py\n"
                                  + text)
        print(f"band_switch {name}: {sizes[name]}", flush=True)
    pairs = {}
    for name, mode in (("rc", None), ("reduced", "m")):
        text, pair_sizes = pair_text(rc["xpair"] if name == "rc" else c["xpair"], mode)
        pairs[name] = FOLDER / f"xpair_{name}.spice"
        pairs[name].write_text(f"* xpair, {name} netlist written by studies/band_switch/reduce.py\n" + text)
        print(f"xpair {name}: {pair_sizes}", flush=True)
    text, lumped = lumped_pair(rc["xpair"], c["xpair"])
    pairs["lumped"] = FOLDER / "xpair_lumped.spice"
    pairs["lumped"].write_text("* xpair, lumped netlist written by studies/band_switch/reduce.py\n" + text)
    print(f"xpair lumped: {len(lumped)} wiring resistors", flush=True)

    # Compare the impedances, two ngspice runs at a time
    print(f"running .ac of each netlist in both states at {options.corner}", flush=True)
    jobs = [(name, netlists[name], options.corner, state, 0.0) for name in netlists for state in ("on", "off")]
    jobs += [(name, pairs[name], options.corner, "pair", 0.0) for name in pairs]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = {(name, state): figures for name, state, figures in pool.map(run_ac, jobs)}

    # Put the grid back as one resistor a capacitor, from the on state at 4.9 GHz
    grid_ohm = (found["rc", "on"]["r_4g9_ohm"] - found["reduced", "on"]["r_4g9_ohm"]) / 2
    if not 0 < grid_ohm < 1:
        raise RuntimeError(f"grid resistance {grid_ohm:.4g} ohm a capacitor is outside 0 to 1 ohm")
    print(f"grid resistance {grid_ohm:.4f} ohm a capacitor", flush=True)
    jobs = [("reduced+grid", netlists["reduced"], options.corner, state, grid_ohm) for state in ("on", "off")]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found.update({(name, state): figures for name, state, figures in pool.map(run_ac, jobs)})

    # Tabulate and keep the paths for the transients
    table = table_text(found, sizes, grid_ohm, source, options.corner)
    table += pair_table(found, lumped, options.corner)
    print(table, flush=True)
    (FOLDER / "reduce.txt").write_text(table)
    if options.table:
        RESULTS.mkdir(exist_ok=True)
        (RESULTS / f"reduce_{'real' if options.real else 'stand_in'}.txt").write_text(table)
    (FOLDER / "reduced.json").write_text(json.dumps({
        "source": source, "corner": options.corner, "grid_ohm": grid_ohm,
        "band_switch": str(netlists["reduced"]), "band_switch_rc": str(netlists["rc"]),
        "xpair_rc": str(pairs["rc"]), "xpair_reduced": str(pairs["reduced"]), "xpair_lumped": str(pairs["lumped"])},
        indent=1))


def table_text(found, sizes, grid_ohm, source, corner):
    rows = [f"# Band switch impedance TP to TN, {source} netlist, {corner}, 27 C",
            "# Written by studies/band_switch/reduce.py ("
            + " ".join(["python3 studies/band_switch/reduce.py", *sys.argv[1:]]) + ")",
            "# rc and c: the extractions; summed: c with devices merged by summed w, ng, ad, as, pd, ps; reduced: c "
            "with equal devices merged by m; reduced+grid: reduced with the grid resistor at TP and TN",
            f"# Grid resistance that rc holds and c does not (metal grid and gate contacts): {grid_ohm:.4f} ohm a "
            "capacitor, half the rc minus reduced series resistance, switch on, 4.9 GHz",
            "# Sizes (devices, resistors, capacitors): " + "; ".join(
                f"{name} {size['devices']}, {size['resistors']}, {size['capacitors']}" for name, size in sizes.items()),
            f"{'netlist':<14}{'state':<7}{'C 2.4G pF':>11}{'R 2.4G ohm':>12}{'C 4.9G pF':>11}{'R 4.9G ohm':>12}"
            f"{'dC 2.4G %':>11}{'dR 2.4G ohm':>13}{'dC 4.9G %':>11}{'dR 4.9G ohm':>13}"]
    for name in ("rc", "c", "summed", "reduced", "reduced+grid"):
        for state in ("on", "off"):
            value, base = found[name, state], found["rc", state]
            row = f"{name:<14}{state:<7}"
            row += "".join(f"{value[f'c_{tag}_pf']:>11.4f}{value[f'r_{tag}_ohm']:>12.4f}" for tag in ("2g4", "4g9"))
            row += "".join(f"{(value[f'c_{tag}_pf'] / base[f'c_{tag}_pf'] - 1) * 100:>11.3f}"
                           f"{value[f'r_{tag}_ohm'] - base[f'r_{tag}_ohm']:>13.4f}" for tag in ("2g4", "4g9"))
            rows.append(row)
    return "\n".join(rows) + "\n"


def pair_table(found, lumped, corner):
    rows = [f"# xpair differential admittance at OUTP and OUTN, {corner}, {TAIL_A * 1e3:g} mA tail, drains at "
            f"{common.VDD} V",
            f"# lumped: the reduced pair with each net's rc wiring reduced to {len(lumped)} resistors between its "
            "port and its terminal groups (each device's gates, channel ends and bulk)",
            f"{'netlist':<14}{'G 2.4G mS':>11}{'C 2.4G fF':>11}{'G 4.9G mS':>11}{'C 4.9G fF':>11}"
            f"{'dG 2.4G %':>11}{'dC 2.4G %':>11}{'dG 4.9G %':>11}{'dC 4.9G %':>11}"]
    base = found["rc", "pair"]
    for name in ("rc", "reduced", "lumped"):
        value = found[name, "pair"]
        row = f"{name:<14}" + "".join(f"{value[f'g_{tag}_ms']:>11.3f}{value[f'c_{tag}_ff']:>11.1f}"
                                      for tag in ("2g4", "4g9"))
        row += "".join(f"{(value[f'g_{tag}_ms'] / base[f'g_{tag}_ms'] - 1) * 100:>11.2f}"
                       f"{(value[f'c_{tag}_ff'] / base[f'c_{tag}_ff'] - 1) * 100:>11.2f}" for tag in ("2g4", "4g9"))
        rows.append(row)
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    main()
