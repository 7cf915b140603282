# Netlists of the band switch study: stand-in or real band_switch and the decks around it
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

import common

EXTRACTED = common.ROOT / "build" / "extracted"
CELLS = {"standin": ("mos_cap_array", "rppd_array", "xpair"), "real": ("band_switch", "xpair")}
STATES = ("on", "off")
CELL_PORTS = "TP TN BAND BANDB VSS"

# Stand-in switch and bias, as the plan's first cut
STANDIN_SWITCH = {"w_um": 900.0, "l_um": 0.13, "fingers": 180}

# Sweep grids: 2354 points a decade from 0.3 to 15 GHz gives 4001 points; the blocks without a coil are
# smooth and take 400 a decade
F_START_HZ, F_STOP_HZ, PER_DECADE, PORT_PER_DECADE = 0.3e9, 15e9, 2354, 400

# Tank parts around the switch
TAIL_A = 2.6e-3
LOSS_OHM = 2000.0
BIAS_V = 1.2


@dataclass(frozen=True)
class Drawn:
    gate_area_um2: float
    finger_w_um: float
    gate_l_um: float
    fingers: int
    nwell_area_um2: float
    nwell_edge_um: float
    r_poly_ohm_sq: float
    r_contact_ohm: float
    switch_w_um: float
    switch_l_um: float
    switch_fingers: int


def check_variant(variant):
    if variant not in CELLS:
        raise ValueError(f"unknown variant {variant!r}; known: {', '.join(CELLS)}")
    return variant


def lib_params(path, prefix):
    # Read '.param NAME=VALUE' lines whose name starts with prefix
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} is missing; run make in the project first")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        found = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip())
        if found and found[1].startswith(prefix):
            try:
                values[found[1][len(prefix):]] = float(found[2])
            except ValueError:
                raise RuntimeError(f"{path}:{number}: {found[1]} = {found[2]} is not a number") from None
    return values


def drawn(variant):
    # Drawn values of the blocking capacitor and the switch
    check_variant(variant)
    keys = ("gate_area_um2", "finger_w_um", "gate_l_um", "fingers", "nwell_area_um2", "nwell_edge_um",
            "r_poly_ohm_sq", "r_contact_ohm")
    if variant == "standin":
        capacitor = lib_params(common.ROOT / "models" / "mos_cap_array.lib", "mos_cap_array_")
        switch = STANDIN_SWITCH
        source = "models/mos_cap_array.lib"
    else:
        lib = common.ROOT / "models" / "band_switch.lib"
        capacitor = lib_params(lib, "band_switch_capacitor_")
        switch = lib_params(lib, "band_switch_switch_")
        source = "models/band_switch.lib"
    missing = [key for key in keys if key not in capacitor] + [key for key in ("w_um", "l_um", "fingers") if key not in switch]
    if missing:
        raise RuntimeError(f"{source} lacks {', '.join(missing)}")
    return Drawn(**{key: capacitor[key] for key in keys}, switch_w_um=switch["w_um"], switch_l_um=switch["l_um"],
                 switch_fingers=int(switch["fingers"]))


def added_resistance(parts, r_sq_ohm, state):
    # Series resistance that neither the model nor the extraction holds: channel when inverted, poly always
    channel = r_sq_ohm * parts.gate_l_um ** 2 / (12 * parts.gate_area_um2)
    poly = parts.r_poly_ohm_sq * parts.finger_w_um ** 2 / (3 * parts.gate_area_um2)
    return (channel if state == "on" else 0.0) + poly


def extracted(variant):
    paths = [EXTRACTED / f"{cell}.spice" for cell in CELLS[check_variant(variant)]]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"missing {', '.join(missing)}; run make extract VARIANT={variant}")
    return dict(zip(CELLS[variant], paths))


def band_switch_lines(variant, folder, probe=False):
    # Define band_switch, or band_switch_probe with SP and SN as extra ports
    paths = extracted(variant)
    name = "band_switch_probe" if probe else "band_switch"
    ports = CELL_PORTS + (" SP SN" if probe else "")
    if variant == "standin":
        parts = drawn(variant)
        return [
            f".include {paths['mos_cap_array']}",
            f".include {paths['rppd_array']}",
            f".subckt {name} {ports}",
            "XCP SP TP mos_cap_array",
            "XCN SN TN mos_cap_array",
            "XRP SP BANDB VSS rppd_array",
            "XRN SN BANDB VSS rppd_array",
            f"XMS SP BAND SN VSS sg13_lv_nmos w={parts.switch_w_um:g}u l={parts.switch_l_um:g}u ng={parts.switch_fingers}",
            ".ends",
        ]
    if not probe:
        return [f".include {paths['band_switch']}"]

    # Copy the extracted cell under a new name with its inner nets as ports. Magic's rc extraction
    # splits SP and SN into resistor meshes whose label node hangs on branches of tens of ohms, so
    # the switch's own terminals on each net are joined into one node; the meshes stay.
    text = paths["band_switch"].read_text()
    header = re.compile(r"^\.subckt\s+band_switch\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    found = header.search(text)
    if not found or found[1].split() != CELL_PORTS.split():
        raise RuntimeError(f"{paths['band_switch']}: no '.subckt band_switch {CELL_PORTS}' line")
    body, joined, dropped = join_switch_nodes(text[found.end():], ("SP", "SN"), paths["band_switch"])
    print(f"probe: {joined} switch terminals joined into SP and SN, {dropped} resistors between them left out",
          flush=True)
    probe_path = Path(folder) / "band_switch_probe.spice"
    probe_path.write_text(text[:found.start()] + f".subckt band_switch_probe {ports}" + body)
    return [f".include {probe_path}"]


def element_nodes(tokens, source):
    # Node positions of an extracted element line: two for R and C, up to the model for X
    kind = tokens[0][0].upper()
    if kind in "RC":
        return range(1, 3)
    if kind == "X":
        model = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens)) - 1
        return range(1, model)
    raise RuntimeError(f"{source}: element {tokens[0]} of an unexpected kind")


def join_switch_nodes(body, nets, source, device="sg13_lv_nmos"):
    # Rename each node of NET (NET or NET__suffix) that is a terminal of the switch to NET
    def net_of(node):
        name = node.lower()
        return next((net for net in nets if name == net.lower() or name.startswith(net.lower() + "__")), None)

    rows = [line.split() for line in body.splitlines()]
    joined = {}
    for tokens in rows:
        if tokens and tokens[0][0] in "Xx":
            positions = element_nodes(tokens, source)
            if tokens[positions[-1] + 1] == device:
                for index in positions:
                    if net_of(tokens[index]):
                        joined[tokens[index]] = net_of(tokens[index])
    missing = [net for net in nets if net not in joined.values()]
    if missing:
        raise RuntimeError(f"{source}: no {device} terminal on {', '.join(missing)}")

    lines, dropped = [], 0
    for tokens in rows:
        if not tokens or tokens[0][0] in "*.":
            lines.append(" ".join(tokens))
            continue
        for index in element_nodes(tokens, source):
            tokens[index] = joined.get(tokens[index], tokens[index])
        if tokens[0][0] in "RCrc" and tokens[1] == tokens[2] and tokens[1] in nets:
            dropped += 1
            continue
        lines.append(" ".join(tokens))
    return "\n".join(lines) + "\n", len(joined), dropped


def xpair_lines(variant):
    return [f".include {extracted(variant)['xpair']}"]


def body_on_vss(text, source="xpair"):
    """Give the extracted xpair as xpair_body_vss OUTP OUTN TAIL VSS, each device's bulk on VSS.

    The extraction joins sources, dummies and ring in one VSS net. Every node of that net becomes a
    node of TAIL, with its wiring, and only the devices' bulk terminals stay on VSS, as in a core whose
    tail sits between the sources and VSS. Capacitance to the VSS port stays on VSS.
    """
    import reduce

    subckts = reduce.read_subckts(text)
    if "xpair" not in subckts or subckts["xpair"][0] != ["OUTP", "OUTN", "VSS"]:
        raise ValueError(f"{source}: no '.subckt xpair OUTP OUTN VSS'")

    def tail(node):
        return "TAIL" + node[3:] if node == "VSS" or node.startswith("VSS__") else node

    lines, moved = [], 0
    for line in subckts["xpair"][1]:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            found = reduce.device_fields(line)
            if not found or len(found[0]) != 4:
                raise ValueError(f"{source}: not a four-terminal MOS device: {line}")
            nodes = found[0]
            if tail(nodes[3]) == nodes[3]:
                raise ValueError(f"{source}: a device's bulk is not on VSS: {line}")
            moved += sum(tail(node) != node for node in nodes[:3])
            fields[1:5] = [tail(node) for node in nodes[:3]] + ["VSS"]
        elif kind == "R":
            fields[1:3] = [tail(node) for node in fields[1:3]]
        elif kind == "C":
            fields[1:3] = [node if node == "VSS" else tail(node) for node in fields[1:3]]
        else:
            raise ValueError(f"{source}: element of an unexpected kind: {line}")
        lines.append(" ".join(fields))
    if not moved:
        raise ValueError(f"{source}: no device terminal on VSS to move onto TAIL")
    return reduce.subckt_text("xpair_body_vss", ["OUTP", "OUTN", "TAIL", "VSS"], lines) + "\n"


def xpair_body_vss_lines(variant, folder):
    # Write the extracted pair with its bulk on VSS into the run's folder
    path = extracted(variant)["xpair"]
    target = Path(folder) / "xpair_body_vss.spice"
    target.write_text(f"* xpair from {path.name}, bulk on VSS, written by studies/band_switch/netlists.py\n"
                      + body_on_vss(path.read_text(), str(path)))
    return [f".include {target}"]


def ac_line(per_decade=PER_DECADE):
    return f"ac dec {per_decade} {F_START_HZ:g} {F_STOP_HZ:g}"


def state_sources(state):
    # BAND on the gate, BANDB on the switch's drain and source through the bias resistors
    band = BIAS_V if state == "on" else 0.0
    return [f"Vband band 0 dc {band:g}", f"Vbandb bandb 0 dc {BIAS_V - band:g}"]


def well_lines(parts):
    # N-well junction of each capacitor on the coil's tap, outside the added resistor
    area, edge = parts.nwell_area_um2 * 1e-12, parts.nwell_edge_um * 1e-6
    return [f"Xwellp tp 0 ddnwpsub ab={area:.6g} pb={edge:.6g}",
            f"Xwelln tn 0 ddnwpsub ab={area:.6g} pb={edge:.6g}"]


# Skin-effect coil: each half is a coupled inductor in series with an R-L ladder

SKIN_RUNGS = 3


def skin_ratio(f_hz, thickness_um, rho_ohm_m):
    # Resistance of a strip thick t against its DC value, t/delta / (1 - exp(-t/delta))
    depth_um = np.sqrt(rho_ohm_m / (np.pi * np.asarray(f_hz) * 4e-7 * np.pi)) * 1e6
    ratio = thickness_um / depth_um
    return ratio / (1 - np.exp(-ratio))


def topmetal2():
    from osstank.tech import layer_data, load
    conductor = layer_data.load(load()).conductor("TopMetal2")
    return conductor.thickness_um, conductor.sheet_ohm * conductor.thickness_um * 1e-6


def ladder_impedance(f_hz, r0, rungs):
    w = 2 * np.pi * np.asarray(f_hz)
    z = np.full(w.shape, r0, dtype=complex)
    for resistance, inductance in rungs:
        z += 1 / (1 / resistance + 1 / (1j * w * inductance))
    return z


def fit_ladder(r_ref_ohm, f_ref_hz):
    # Fit R0 and the rungs so that R(f) follows the skin formula, scaled to r_ref at f_ref
    thickness_um, rho = topmetal2()
    f_fit = np.logspace(np.log10(F_START_HZ), np.log10(F_STOP_HZ), 200)
    target = r_ref_ohm * skin_ratio(f_fit, thickness_um, rho) / skin_ratio(f_ref_hz, thickness_um, rho)

    def residual(x):
        values = np.exp(x)
        rungs = list(zip(values[1::2], values[2::2]))
        return ladder_impedance(f_fit, values[0], rungs).real / target - 1

    corners = np.geomspace(0.5e9, 10e9, SKIN_RUNGS)
    start = [np.log(target[0] * 0.9)]
    for f_corner in corners:
        start += [np.log(r_ref_ohm / SKIN_RUNGS), np.log(r_ref_ohm / SKIN_RUNGS / (2 * np.pi * f_corner))]
    fitted = np.exp(least_squares(residual, start).x)
    return fitted[0], list(zip(fitted[1::2], fitted[2::2]))


def skin_coil(**overrides):
    # Values of the skin-effect coil: ladders, and the coupled inductors that keep L and M at f_q
    values = dict(common.COIL, **overrides)
    k_half = values["k_half"]
    l_oh = values["l_outer"] / (2 * (1 + k_half))
    l_ih = values["l_inner"] / (2 * (1 + k_half))
    f_q = values["f_q_hz"]
    halves = {}
    for name, inductance, whole in (("outer", l_oh, values["l_outer"]), ("inner", l_ih, values["l_inner"])):
        r_ref = 2 * math.pi * f_q * whole / (2 * values["q_whole"])
        r0, rungs = fit_ladder(r_ref, f_q)
        ladder_l = ladder_impedance([f_q], r0, rungs)[0].imag / (2 * math.pi * f_q)
        halves[name] = {"l_half": inductance, "l_coupled": inductance - ladder_l, "r0": r0, "rungs": rungs}
    return values, halves


def skin_coil_lines(**overrides):
    values, halves = skin_coil(**overrides)
    l_oc, l_ic = halves["outer"]["l_coupled"], halves["inner"]["l_coupled"]
    l_oh, l_ih = halves["outer"]["l_half"], halves["inner"]["l_half"]

    # Keep the mutual inductances of the fixed coil on the smaller coupled parts
    m_coil = values["k_coil"] * math.sqrt(values["l_outer"] * values["l_inner"])
    k_out = values["k_half"] * l_oh / l_oc
    k_in = values["k_half"] * l_ih / l_ic
    k_cross = m_coil / 4 / math.sqrt(l_oc * l_ic)
    lines = ["* skin-effect coil: coupled halves, each in series with an R-L ladder",
             ".subckt coil_skin a b tp tn ct"]
    for half, (start, end), which in (("oa", ("a", "tp"), "outer"), ("ob", ("tn", "b"), "outer"),
                                      ("ia", ("tp", "ct"), "inner"), ("ib", ("ct", "tn"), "inner")):
        part = halves[which]
        lines.append(f"L{half} {start} x{half}0 {part['l_coupled']:.6e}")
        lines.append(f"R{half}0 x{half}0 x{half}1 {part['r0']:.6e}")
        for rung, (resistance, inductance) in enumerate(part["rungs"], start=1):
            node_in = f"x{half}{rung}"
            node_out = end if rung == len(part["rungs"]) else f"x{half}{rung + 1}"
            lines.append(f"R{half}{rung} {node_in} {node_out} {resistance:.6e}")
            lines.append(f"L{half}r{rung} {node_in} {node_out} {inductance:.6e}")
    lines += [f"Kout Loa Lob {k_out:.6f}", f"Kin Lia Lib {k_in:.6f}",
              f"Kaa Loa Lia {k_cross:.6f}", f"Kab Loa Lib {k_cross:.6f}",
              f"Kba Lob Lia {k_cross:.6f}", f"Kbb Lob Lib {k_cross:.6f}", ".ends"]
    return lines


def network_deck(variant, folder, corner, state, r_add_ohm, c_var_f, scales=(1.0,), pair=True,
                 coil=None, skin=False, title=""):
    # Whole network: coil, band switch, added resistors, junctions, varactor, loss and the biased pair
    parts = drawn(variant)
    coil = coil or {}
    lines = [f"band switch study, whole network, {variant}, {corner}, switch {state}{title}"]
    lines += common.model_lines(corner)
    if skin:
        lines += skin_coil_lines(**coil)
    else:
        lines += common.coil_lines(**coil)
    lines += band_switch_lines(variant, folder)
    if pair:
        lines += xpair_lines(variant)
    lines += ["", "* supply and band control", f"Vdd vdd 0 dc {BIAS_V:g}"] + state_sources(state)
    lines += ["", "* coil with CT on VDD", f"Xcoil outp outn tp tn vdd {'coil_skin' if skin else 'coil'}"]
    lines += ["", "* band switch behind the added series resistors",
              f"Raddp tp tpa {r_add_ohm:.6g}", f"Raddn tn tna {r_add_ohm:.6g}",
              "Xbs tpa tna band bandb 0 band_switch"]
    lines += ["", "* junctions"] + well_lines(parts)
    lines += ["", "* ideal varactor across the tank and the varactor and buffer loss",
              f"Cvar outp outn {c_var_f:.6e}", f"Rloss outp outn {LOSS_OHM:g}"]
    if pair:
        lines += ["", "* pair with its sources and ring on the ideal tail", "Xpair outp outn pvss xpair",
                  f"Itail pvss 0 dc {TAIL_A:g}"]
    lines += ["", "* differential drive", "Idrv outn outp dc 0 ac 1"]

    lines += ["", ".option klu", ".control", "set num_threads=1", "op"]
    probes = ["v(outp)", "v(tp)", "v(xbs.sp)", "v(xbs.sn)"] + (["v(pvss)"] if pair else [])
    for probe in probes:
        name = "op_" + re.sub(r"\W", "_", probe).strip("_")
        lines += [f"let {name} = {probe}", f'echo "{name} = $&{name}"']
    lines += [ac_line(), "let y = 1/(v(outp)-v(outn))", "let w = 2*pi*real(frequency)",
              "set wr_vecnames", "set wr_singlescale"]
    files = {}
    for scale in scales:
        name = f"y_{scale:.4f}.txt"
        lines += [f"let ys = y + j(w*{(scale - 1) * c_var_f:.6e})", f"wrdata {name} ys"]
        files[scale] = Path(folder) / name
    lines += [".endc"]
    return lines, files


def ports_deck(variant, folder, corner, block, state=None, r_add_ohm=None):
    # Two-port Y of the switch block (added resistors, band_switch, junctions) or of the biased pair
    parts = drawn(variant)
    first, second = ("tp", "tn") if block == "switch" else ("outp", "outn")
    lines = [f"band switch study, two-port of the {block} block, {variant}, {corner}"
             + (f", switch {state}" if state else "")]
    lines += common.model_lines(corner)
    if block == "switch":
        lines += band_switch_lines(variant, folder)
        lines += ["", "* band control"] + state_sources(state)
        lines += ["", "* band switch behind the added series resistors",
                  f"Raddp tp tpa {r_add_ohm:.6g}", f"Raddn tn tna {r_add_ohm:.6g}",
                  "Xbs tpa tna band bandb 0 band_switch", "", "* junctions"] + well_lines(parts)
    elif block == "pair":
        lines += xpair_lines(variant)
        lines += ["", "* pair with its sources and ring on the ideal tail", "Xpair outp outn pvss xpair",
                  f"Itail pvss 0 dc {TAIL_A:g}"]
    elif block == "pair_vss":
        lines += xpair_body_vss_lines(variant, folder)
        lines += ["", "* pair with its sources and wiring on the ideal tail and its bulk on VSS",
                  "Xpair outp outn ptail 0 xpair_body_vss", f"Itail ptail 0 dc {TAIL_A:g}"]
    else:
        raise ValueError(f"unknown block {block!r}")
    lines += ["", "* ports at the tank's common mode",
              f"V{first} {first} 0 dc {BIAS_V:g} ac 1", f"V{second} {second} 0 dc {BIAS_V:g} ac 0"]

    lines += ["", ".option klu", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for drive, held, label in ((first, second, "1"), (second, first, "2")):
        lines += [f"alter @v{drive}[acmag] = 1", f"alter @v{held}[acmag] = 0", ac_line(PORT_PER_DECADE),
                  f"let y1{label} = -i(v{first})", f"let y2{label} = -i(v{second})",
                  f"wrdata ports_{label}.txt y1{label} y2{label}"]
    lines += [".endc"]
    return lines, [Path(folder) / "ports_1.txt", Path(folder) / "ports_2.txt"]


def read_ports(paths):
    # Read the two drives into Y[f, i, j]: row i is the port's current, column j the driven port
    columns = []
    frequency = None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise RuntimeError(f"{path}: missing")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != 5 or not np.all(np.isfinite(data)):
            raise RuntimeError(f"{path}: expected 5 finite columns, found shape {data.shape}")
        if frequency is None:
            frequency = data[:, 0]
        elif data.shape[0] != frequency.size or not np.allclose(data[:, 0], frequency, rtol=1e-12):
            raise RuntimeError(f"{path}: frequency grid differs from {paths[0]}")
        columns.append(np.stack([data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]], axis=1))
    return frequency, np.stack(columns, axis=2)


# Parts of the switch block, one at a time, for the lumped solve and the tables

# 0.4 to 7.9 GHz in steps of 0.5 GHz holds 0.9, 2.4 and 4.9 GHz
PART_SWEEP = "ac lin 16 0.4e9 7.9e9"
PART_DRIVES = (("tp", ("vtp", "vug", "vwell"), ("vsp", "vvss", "vug", "vwell")),
               ("sp", ("vsp",), ("vsn", "vbandb", "vband", "vvss", "vtp")))


def pair_device():
    # The pair's device as cells/xpair.spice draws it
    from osstank import build
    params = build.CELLS["xpair"][1]
    return params.finger_w_um * params.fingers_per_device, params.finger_l_um, params.fingers_per_device


def unit_fingers(parts):
    return max(1, round(100 / (parts.finger_w_um * parts.gate_l_um)))


def unit_area_um2(parts):
    return unit_fingers(parts) * parts.finger_w_um * parts.gate_l_um


def parts_deck(variant, folder, corner, state):
    parts = drawn(variant)
    node_dc = 0.0 if state == "on" else BIAS_V
    gate_dc = node_dc
    unit_area = unit_area_um2(parts)
    pair_w, pair_l, pair_ng = pair_device()
    area, edge = parts.nwell_area_um2 * 1e-12, parts.nwell_edge_um * 1e-6
    lines = [f"band switch study, parts of the switch block, {variant}, {corner}, switch {state}"]
    lines += common.model_lines(corner)
    lines += band_switch_lines(variant, folder, probe=True)
    lines += ["", "* cell with every node held; one drive at a time"] + state_sources(state)
    lines += [f"Vtp tp 0 dc {BIAS_V:g} ac 0", f"Vtn tn 0 dc {BIAS_V:g} ac 0",
              f"Vsp sp 0 dc {node_dc:g} ac 0", f"Vsn sn 0 dc {node_dc:g} ac 0", "Vvss vss 0 dc 0",
              "Xbs tp tn band bandb vss sp sn band_switch_probe"]
    lines += ["", "* channel sheet: one finger at the capacitor's gate bias, 5 mV across",
              f"Vsqs sqs 0 dc {BIAS_V:g}", f"Vsqd sqd 0 dc {BIAS_V - 0.005:g}", f"Vsqg sqg 0 dc {gate_dc:g}",
              f"Xsq sqd sqg sqs sqs sg13_lv_pmos w={parts.finger_w_um:g}u l={parts.gate_l_um:g}u ng=1"]
    lines += ["", f"* capacitance per gate area: {unit_area:g} um2 of the same fingers",
              f"Vug ug 0 dc {gate_dc:g} ac 0", f"Vut ut 0 dc {BIAS_V:g}",
              f"Xunit ut ug ut ut sg13_lv_pmos w={unit_fingers(parts) * parts.finger_w_um:g}u l={parts.gate_l_um:g}u ng={unit_fingers(parts)}"]
    lines += ["", "* n-well junction at 1.2 V of reverse bias",
              f"Vwell well 0 dc {BIAS_V:g} ac 0", f"Xwell well 0 ddnwpsub ab={area:.6g} pb={edge:.6g}"]
    lines += ["", "* pair devices as drawn, drains at VDD, on the ideal tail",
              f"Vdp dp 0 dc {BIAS_V:g}", f"Vdn dn 0 dc {BIAS_V:g}",
              f"XMA dp dn ps ps sg13_lv_nmos w={pair_w:g}u l={pair_l:g}u ng={pair_ng}",
              f"XMB dn dp ps ps sg13_lv_nmos w={pair_w:g}u l={pair_l:g}u ng={pair_ng}",
              f"Itail ps 0 dc {TAIL_A:g}"]
    lines += ["", "* the same with the bulk on VSS, as in the core",
              f"Vdq dq 0 dc {BIAS_V:g}", f"Vdr dr 0 dc {BIAS_V:g}",
              f"XMC dq dr pt 0 sg13_lv_nmos w={pair_w:g}u l={pair_l:g}u ng={pair_ng}",
              f"XMD dr dq pt 0 sg13_lv_nmos w={pair_w:g}u l={pair_l:g}u ng={pair_ng}",
              f"Itailv pt 0 dc {TAIL_A:g}"]

    lines += ["", ".option klu", ".control", "set num_threads=1", "op"]
    lines += [f"let r_sq_ohm = {0.005 * parts.finger_w_um / parts.gate_l_um:g}/abs(i(vsqd))",
              "let pair_gm_ms = 1e3*@n.xma.nsg13_lv_nmos[gm]", "let pair_gds_ms = 1e3*@n.xma.nsg13_lv_nmos[gds]",
              "let pair_vs = v(ps)", "let switch_leak_ua = 1e6*(i(vsp)+i(vsn))/2",
              "let pair_vss_gm_ms = 1e3*@n.xmc.nsg13_lv_nmos[gm]", "let pair_vss_gds_ms = 1e3*@n.xmc.nsg13_lv_nmos[gds]",
              "let pair_vss_vs = v(pt)"]
    lines += [f'echo "{name} = $&{name}"' for name in ("r_sq_ohm", "pair_gm_ms", "pair_gds_ms", "pair_vs", "switch_leak_ua",
                                                       "pair_vss_gm_ms", "pair_vss_gds_ms", "pair_vss_vs")]
    sources = ("vtp", "vtn", "vsp", "vsn", "vug", "vwell")
    lines += ["set wr_vecnames", "set wr_singlescale"]
    for drive, driven, probes in PART_DRIVES:
        lines += [f"* drive {drive}"]
        lines += [f"alter @{source}[acmag] = {1 if source in driven else 0}" for source in sources]
        lines += [PART_SWEEP, f"wrdata parts_{drive}.txt " + " ".join(f"i({probe})" for probe in probes)]
    lines += [".endc"]
    return lines


def coil_check_deck(coil=None):
    # Both coils in series from A through CT to B, driven by 1 A, taps open
    coil = coil or {}
    lines = ["band switch study, fixed and skin-effect coil in series from A to B"]
    lines += common.coil_lines(**coil) + skin_coil_lines(**coil)
    lines += ["Ifix 0 afix dc 0 ac 1", "Xfix afix 0 tpf tnf ctf coil",
              "Iskin 0 askin dc 0 ac 1", "Xskin askin 0 tps tns cts coil_skin"]
    lines += ["", ".control", "set num_threads=1", "ac lin 9 0.9e9 4.9e9", "let w = 2*pi*real(frequency)"]
    for name, node in (("fixed", "afix"), ("skin", "askin")):
        lines += [f"let r_{name} = real(v({node}))", f"let l_{name} = imag(v({node}))/w"]
        for index, tag in ((0, "0g9"), (8, "4g9")):
            lines += [f"let r_{name}_{tag} = r_{name}[{index}]", f"let l_{name}_{tag} = 1e9*l_{name}[{index}]",
                      f'echo "r_{name}_{tag}_ohm = $&r_{name}_{tag}"', f'echo "l_{name}_{tag}_nh = $&l_{name}_{tag}"']
    lines += [".endc"]
    return lines


def whole_coil_deck(coil=None, f_hz=None):
    # Each whole coil of coil.inc alone, driven by 1 A with no current in the other coil
    values = dict(common.COIL, **(coil or {}))
    f_hz = f_hz or values["f_q_hz"]
    lines = ["band switch study, whole coils of coil.inc alone"]
    lines += common.coil_lines(**(coil or {}))
    lines += ["", "* outer halves in series through the sources, taps otherwise open",
              "Xouter oa ob otp otn oct coil", "Iouta otp oa dc 0 ac 1", "Ioutb ob otn dc 0 ac 1",
              "", "* inner coil from TP to TN, outer halves open", "Xinner ia ib itp itn ict coil",
              "Iinner itn itp dc 0 ac 1", "", "* hold every node at DC"]
    lines += [f"Rdc{node} {node} 0 1e12" for node in ("oa", "ob", "otp", "otn", "oct", "ia", "ib", "itp", "itn", "ict")]
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {f_hz:g} {f_hz:g}", "let w = 2*pi*real(frequency)",
              "let z_outer = v(oa)-v(otp)+v(otn)-v(ob)", "let z_inner = v(itp)-v(itn)"]
    for name in ("outer", "inner"):
        lines += [f"let r_{name}_ohm = real(z_{name})", f"let l_{name}_nh = 1e9*imag(z_{name})/w",
                  f"let q_{name} = imag(z_{name})/real(z_{name})"]
        lines += [f'echo "{figure} = $&{figure}"' for figure in (f"r_{name}_ohm", f"l_{name}_nh", f"q_{name}")]
    return lines + [".endc"]
