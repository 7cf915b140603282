# Band switch transients on the reduced netlist
import argparse
import concurrent.futures
import json
import math
import re
import sys
import time

import numpy as np

import common
import reduce

sys.path.insert(0, str(common.ROOT))
from osstank import waveform  # noqa: E402

RESULTS = common.HERE / "results"
TAIL_A = 2.6e-3
LOAD_OHM = 2e3
EDGE_S = 1e-9
KICK = "pulse(0 1m 0.2n 10p 10p 20p)"
CYCLES = 50
FLOOR_VPP = 0.1
TOLERANCE = 0.01
MAX_STEP_S = 2.5e-12
QUIET_WINDOW_S = 5e-9
HIGH_BAND_HZ = (4.0e9, 6.0e9)
LOW_BAND_HZ = (1.8e9, 3.0e9)

# Cases: BAND before and after the edge, edge time, stop time
CASES = {
    "fresh_on": dict(before=1, after=1, edge_s=None, stop_s=1.0e-6),
    "fresh_off": dict(before=0, after=0, edge_s=None, stop_s=1.0e-6),
    "change_up": dict(before=0, after=1, edge_s=0.4e-6, stop_s=5.4e-6),
    "change_down": dict(before=1, after=0, edge_s=0.4e-6, stop_s=3.9e-6),
}

# Drawn values of each netlist: the stand-in's array, or the drawn cell's own
DRAWN = {
    "stand-in": ("mos_cap_array.lib", "mos_cap_array_"),
    "real": ("band_switch.lib", "band_switch_capacitor_"),
}


def drawn_values(source):
    # Read the capacitor's drawn values from the generated model lines
    name, prefix = DRAWN[source]
    path = common.ROOT / "models" / name
    if not path.is_file():
        raise RuntimeError(f"no {path}; run make")
    values = {}
    for match in re.finditer(rf"(?m)^\.param\s+{prefix}(\w+)\s*=\s*(\S+)\s*$", path.read_text()):
        values[match.group(1)] = float(match.group(2))
    needed = ("gate_area_um2", "finger_w_um", "gate_l_um", "fingers", "nwell_area_um2", "nwell_edge_um",
              "r_poly_ohm_sq")
    missing = [key for key in needed if key not in values]
    if missing:
        raise RuntimeError(f"{path} has no {', '.join(prefix + key for key in missing)}")
    return values


def channel_sheet(corner, drawn):
    # Measure R_sq of one finger at -1.2 V on the gate with 5 mV across it, as the mos_cap bench does
    width, length = drawn["finger_w_um"], drawn["gate_l_um"]
    with common.own_folder(f"rsq_{corner}") as folder:
        log = common.run_ngspice(folder, [
            f"channel sheet resistance, {corner}", *common.model_lines(corner),
            f"vtap tap 0 dc {common.VDD}", "vgate gate 0 dc 0", f"vdrain drain 0 dc {common.VDD - 0.005}",
            f"xsq drain gate tap tap sg13_lv_pmos w={width}u l={length}u ng=1",
            ".control", "op", f"let r_sq = 0.005*{width}/({length}*abs(i(vdrain)))", 'echo "r_sq_ohm = $&r_sq"',
            ".endc"])
    return common.figures(log)["r_sq_ohm"]


def case_folder(source, name):
    # Keep the stand-in's and the drawn cell's transients apart, so that --compare and --trace find their own
    return common.RUNS / ("real" if source == "real" else "standin") / "transient" / name


def added_resistance(drawn, r_sq, grid_ohm):
    # Series terms that neither extraction holds: channel (on state), poly, and the grid that "c" drops
    area = drawn["gate_area_um2"]
    return {"channel": r_sq * drawn["gate_l_um"] ** 2 / (12 * area),
            "poly": drawn["r_poly_ohm_sq"] * drawn["finger_w_um"] ** 2 / (3 * area),
            "grid": grid_ohm}


def circuit(setup, corner, band, c_side, resistance, pair=True):
    # Write the VCO around the band switch; band is a BAND level or a pwl text
    drawn = setup["drawn"]
    lines = [*common.model_lines(corner), *common.coil_lines(**setup["coil"]),
             f".include {setup['band_switch']}", f".include {setup['xpair']}",
             f"Vdd vdd 0 {common.VDD}", "Xcoil outp outn tp tn vdd coil",
             f"Cvp outp 0 {c_side:.6g}", f"Cvn outn 0 {c_side:.6g}", f"Rload outp outn {LOAD_OHM:g}",
             f"Vband band 0 {band[0]}", f"Vbandb bandb 0 {band[1]}"]
    if pair:
        lines += ["Xpair outp outn tail xpair", f"Itail tail 0 {TAIL_A:g}"]

    # Added series resistance; the channel term follows BAND, since it exists only in inversion
    fixed = resistance["grid"] + resistance["poly"]
    value = f"r = {{{fixed:.6g} + {resistance['channel']:.6g}*v(band)/{common.VDD}}}"
    lines += [f"Rap tp tpi {value}", f"Ran tn tni {value}", "Xbs tpi tni band bandb 0 band_switch"]

    # N-well junction of each capacitor on the coil's tap
    well = f"ab={drawn['nwell_area_um2'] * 1e-12:.6g} pb={drawn['nwell_edge_um'] * 1e-6:.6g}"
    lines += [f"Xwp tp 0 ddnwpsub {well}", f"Xwn tn 0 ddnwpsub {well}"]
    return lines


def small_signal(setup, c_side, corner="tt", on=True, pair=True):
    # Differential admittance at OUTP and OUTN, with the pair biased or left out
    state = "on" if on else "off"
    span = (3e9, 6e9) if on else (1.5e9, 3.5e9)
    band = (common.VDD, 0) if on else (0, common.VDD)
    lines = [f"small-signal admittance, BAND {state}, {corner}",
             *circuit(setup, corner, band, c_side, setup["resistance"][corner], pair),
             "Iin outn outp dc 0 ac 1", ".control", "op", f"ac lin 601 {span[0]:g} {span[1]:g}",
             "let y = 1/(v(outp)-v(outn))", "let g_s = real(y)", "let b_s = imag(y)",
             "wrdata admittance.txt g_s b_s", ".endc"]
    with common.own_folder(f"small_{corner}_{state}_{'pair' if pair else 'tank'}") as folder:
        common.run_ngspice(folder, lines)
        data = np.loadtxt(folder / "admittance.txt")
    return data[:, 0], data[:, 1], data[:, 3]


def find_varactor(setup, target_hz=4.9e9):
    # Solve B(f) + w C/2 = 0 at the target from one run without a varactor, then check it
    print("finding the varactor for a small-signal high band at 4.9 GHz, tt", flush=True)
    tiny = 1e-18
    frequency, _, susceptance = small_signal(setup, tiny)
    b_target = float(np.interp(target_hz, frequency, susceptance))
    c_side = -2 * b_target / (2 * math.pi * target_hz)
    if not 0 < c_side < 5e-12:
        raise RuntimeError(f"varactor of {c_side:.3g} F a side is out of range; B at 4.9 GHz is {b_target:.3g} S")
    frequency, conductance, susceptance = small_signal(setup, c_side)
    crossing = crossings(frequency, susceptance)
    if not crossing:
        raise RuntimeError("no susceptance crossing from 3 to 6 GHz with the varactor in place")
    found = crossing[-1]
    g_found = float(np.interp(found, frequency, conductance))
    print(f"varactor {c_side * 1e15:.1f} fF a side: susceptance crosses at {found / 1e9:.4f} GHz, "
          f"G {g_found * 1e3:.2f} mS", flush=True)
    return c_side, found, g_found


def compare(setup):
    """Set each fresh start's final frequency and swing beside a second simulation and a hand value.

    The frequency is compared with the small-signal crossing of the whole circuit at the same
    corner. The swing is compared with 4/pi I_tail / G_tank of a current-switched pair, with
    G_tank from the same circuit without the pair at the transient's frequency.
    """
    rows = []
    for corner in ("ss", "ff"):
        for case, on in (("fresh_on", True), ("fresh_off", False)):
            raw = case_folder(setup["source"], f"{case}_{corner}") / "run.raw"
            stamp, differential = waveform.read_raw(raw, "v(outp)", "v(outn)")
            result = waveform.measure(stamp, differential, cycles=CYCLES, min_amplitude_vpp=FLOOR_VPP,
                                      stop_s=CASES[case]["stop_s"])
            if not result.oscillating:
                raise RuntimeError(f"{case} at {corner}: {result.describe()}")
            frequency, _, susceptance = small_signal(setup, setup["c_side"], corner, on)
            found = crossings(frequency, susceptance)
            if not found:
                raise RuntimeError(f"no small-signal crossing for {case} at {corner}")
            tank_frequency, tank_conductance, _ = small_signal(setup, setup["c_side"], corner, on, pair=False)
            g_tank = float(np.interp(result.frequency_hz, tank_frequency, tank_conductance))
            hand_vpp = 4 / math.pi * TAIL_A / g_tank
            rows.append((case, corner, result.frequency_hz, found[-1], result.amplitude_vpp, g_tank, hand_vpp))
            print(f"  {case} {corner}: {result.frequency_hz / 1e9:.4f} GHz against {found[-1] / 1e9:.4f} GHz, "
                  f"{result.amplitude_vpp:.3f} Vpp against {hand_vpp:.3f} Vpp", flush=True)
    return rows


def compare_table(rows, setup, command):
    lines = [f"# Fresh starts against a second simulation and a hand value, {setup['source']} netlist",
             f"# Written by studies/band_switch/transient.py ({command}), from the runs of the transient table",
             "# small-signal: rising zero of the differential susceptance with the pair biased (.ac, same corner)",
             f"# hand swing: 4/pi x {TAIL_A * 1e3:g} mA / G_tank, G_tank the differential conductance without the "
             "pair at the transient's frequency (.ac)",
             f"{'case':<11}{'corner':<7}{'f GHz':>8}{'small GHz':>10}{'offset %':>9}{'Vpp':>7}{'G_tank mS':>10}"
             f"{'hand Vpp':>9}{'ratio':>7}"]
    for case, corner, frequency, small, swing, g_tank, hand in rows:
        lines.append(f"{case:<11}{corner:<7}{frequency / 1e9:>8.4f}{small / 1e9:>10.4f}"
                     f"{(frequency / small - 1) * 100:>9.2f}{swing:>7.3f}{g_tank * 1e3:>10.3f}{hand:>9.3f}"
                     f"{swing / hand:>7.3f}")
    return "\n".join(lines) + "\n"


def trace(source, every_s=250e-9, width_s=20e-9):
    # Follow each band change of the full set in short windows: frequency, swing and switch node
    rows = []
    for case in ("change_up", "change_down"):
        for corner in ("ss", "ff"):
            raw = case_folder(source, f"{case}_{corner}") / "run.raw"
            stamp, differential = waveform.read_raw(raw, "v(outp)", "v(outn)")
            _, node = waveform.read_raw(raw, "v(xbs.sp)")
            ends, frequencies = waveform.cycle_frequencies(waveform.rising_crossings(stamp, differential))
            for start in np.arange(CASES[case]["edge_s"] - every_s, stamp[-1] - width_s, every_s):
                inside = (stamp >= start) & (stamp < start + width_s)
                cycles = frequencies[(ends >= start) & (ends < start + width_s)]
                swing = float(differential[inside].max() - differential[inside].min())
                frequency = float(np.median(cycles)) if swing >= FLOOR_VPP and len(cycles) else None
                rows.append((case, corner, start, frequency, swing, float(node[inside].mean())))
            print(f"  traced {case} {corner}", flush=True)
    return rows


def trace_table(rows, setup, command, width_s=20e-9):
    lines = [f"# Band changes in {width_s * 1e9:g} ns windows, {setup['source']} netlist, from the runs of the "
             "transient table",
             f"# Written by studies/band_switch/transient.py ({command})",
             f"# f: median cycle frequency (none under {FLOOR_VPP:g} Vpp); SP: mean switch node; edge at "
             f"{CASES['change_up']['edge_s'] * 1e9:g} ns",
             f"{'t ns':>6}" + "".join(f"{case + ' ' + corner:>26}" for case in ("change_up", "change_down")
                                      for corner in ("ss", "ff")),
             f"{'':>6}" + f"{'f GHz':>10}{'Vpp':>8}{'SP V':>8}" * 4]
    columns = {}
    for case, corner, start, frequency, swing, node in rows:
        columns.setdefault(round(start * 1e9), {})[case, corner] = (frequency, swing, node)
    for start, found in sorted(columns.items()):
        line = f"{start:>6}"
        for key in [(case, corner) for case in ("change_up", "change_down") for corner in ("ss", "ff")]:
            if key not in found:
                line += f"{'':>26}"
                continue
            frequency, swing, node = found[key]
            line += f"{frequency / 1e9 if frequency else float('nan'):>10.4f}{swing:>8.3f}{node:>8.3f}"
        lines.append(line.replace("nan", "none").rstrip())
    return "\n".join(lines) + "\n"


def crossings(frequency, susceptance):
    # Rising zero crossings of the susceptance, interpolated
    found = []
    for index in range(len(frequency) - 1):
        low, high = susceptance[index], susceptance[index + 1]
        if low < 0 <= high:
            found.append(frequency[index] + (frequency[index + 1] - frequency[index]) * -low / (high - low))
    return found


def band_source(case):
    # Give BAND and BANDB as levels or as one complementary edge
    spec = CASES[case]
    vdd = common.VDD
    if spec["edge_s"] is None:
        return f"{vdd * spec['before']:g}", f"{vdd * (1 - spec['before']):g}"
    edge, end = spec["edge_s"], spec["edge_s"] + EDGE_S

    def pwl(before, after):
        return f"pwl(0 {before:g} {edge:.6g} {before:g} {end:.6g} {after:g})"

    return (pwl(vdd * spec["before"], vdd * spec["after"]),
            pwl(vdd * (1 - spec["before"]), vdd * (1 - spec["after"])))


def run_case(job):
    setup, case, corner = job
    spec = CASES[case]
    trial = "" if setup["default"] else (f"_{setup['pair']}_{setup['max_step_s'] * 1e12:g}ps_"
                                         f"{spec['stop_s'] * 1e6:g}us_trial")
    folder = common.run_folder(case_folder(setup["source"], f"{case}_{corner}{trial}").relative_to(common.RUNS))
    saved = "v(outp) v(outn) v(tpi) v(tni) v(xbs.sp) v(xbs.sn) v(band)"
    lines = [f"band switch transient {case}, {corner}",
             *circuit(setup, corner, band_source(case), setup["c_side"], setup["resistance"][corner]),
             f"Ikick outp outn {KICK}", ".control", "op",
             'echo "op_sp = $&v(xbs.sp)"', 'echo "op_tp = $&v(tp)"', 'echo "op_tail = $&v(tail)"',
             f"save {saved}", f"tran 1p {spec['stop_s']:.6g} 0 {setup['max_step_s']:g}",
             "let points = length(time)", 'echo "points = $&points"',
             f"write run.raw {saved}", ".endc"]
    print(f"  start {case} {corner}", flush=True)
    began = time.monotonic()
    log = common.run_ngspice(folder, lines)
    seconds = time.monotonic() - began
    figures = common.figures(log, str(folder / "run.log"))
    row = measure_case(folder / "run.raw", case, spec)
    row.update(corner=corner, pair=setup["pair"], step_ps=setup["max_step_s"] * 1e12, points=int(figures["points"]),
               seconds=seconds, op_sp=figures["op_sp"],
               op_tp=figures["op_tp"], op_tail=figures["op_tail"])
    print(f"  done {case} {corner}: {row['points']} points in {seconds:.0f} s; {row['result']}", flush=True)
    return row


def measure_case(raw, case, spec):
    # Final frequency and swing, band-change time, oxide and switch node extremes
    stamp, differential = waveform.read_raw(raw, "v(outp)", "v(outn)")
    result = waveform.measure(stamp, differential, cycles=CYCLES, min_amplitude_vpp=FLOOR_VPP,
                              stop_s=spec["stop_s"])
    edge = spec["edge_s"] if spec["edge_s"] is not None else 0.0
    settle = waveform.settling(result, edge, tolerance=TOLERANCE)
    quiet = waveform.quiet_time(stamp, differential, start_s=edge, window_s=QUIET_WINDOW_S,
                                min_amplitude_vpp=FLOOR_VPP)

    # Extremes across each capacitor, the switch's gate to each node, each node and each tap
    across, gate, nodes, taps = {}, {}, {}, {}
    for side in ("p", "n"):
        _, oxide = waveform.read_raw(raw, f"v(t{side}i)", f"v(xbs.s{side})")
        across[f"C{side} low"], across[f"C{side} high"] = waveform.excursion(stamp, oxide)
        _, drive = waveform.read_raw(raw, "v(band)", f"v(xbs.s{side})")
        gate[f"s{side} low"], gate[f"s{side} high"] = waveform.excursion(stamp, drive)
        _, node = waveform.read_raw(raw, f"v(xbs.s{side})")
        nodes[side] = waveform.excursion(stamp, node)
        _, tap = waveform.read_raw(raw, f"v(t{side}i)")
        taps[side] = waveform.excursion(stamp, tap)
    worst, oxide_v = waveform.largest_magnitude(across)
    _, gate_v = waveform.largest_magnitude(gate)
    band = "none"
    if result.oscillating:
        for name, (low, high) in (("high", HIGH_BAND_HZ), ("low", LOW_BAND_HZ)):
            if low <= result.frequency_hz <= high:
                band = name
    wanted = "high" if spec["after"] else "low"
    return {"case": case, "oscillation": result, "settling": settle, "band": band, "wanted": wanted,
            "oxide_v": oxide_v, "oxide_at": worst, "gate_v": gate_v, "quiet_s": quiet,
            "node_low": min(nodes["p"][0], nodes["n"][0]), "node_high": max(nodes["p"][1], nodes["n"][1]),
            "tap_low": min(taps["p"][0], taps["n"][0]), "tap_high": max(taps["p"][1], taps["n"][1]),
            "result": f"{result.describe()}, {band} band (wanted {wanted}), "
                      f"{'change' if spec['edge_s'] is not None else 'start'} {settle.describe()}"}


def against_fresh(rows):
    # Time each band change against the fresh start of its wanted band at the same corner
    fresh = {(row["corner"], row["wanted"]): row["oscillation"] for row in rows if CASES[row["case"]]["edge_s"] is None}
    for row in rows:
        reference = fresh.get((row["corner"], row["wanted"]))
        if CASES[row["case"]]["edge_s"] is None:
            row["fresh"] = None
        elif reference is None or not reference.oscillating:
            row["fresh"] = waveform.Settling(False, "no fresh start to compare with", None)
        else:
            row["fresh"] = waveform.settling(row["oscillation"], CASES[row["case"]]["edge_s"], tolerance=TOLERANCE,
                                             reference_hz=reference.frequency_hz)


def table(rows, setup, command):
    lines = [f"# Band switch transients, {setup['source']} netlist (reduced, parasitics \"c\" with devices merged)",
             f"# Written by studies/band_switch/transient.py ({command})",
             f"# Coil {setup['coil_text']}; varactor {setup['c_side'] * 1e15:.1f} fF from each of OUTP and OUTN "
             f"to VSS (small-signal high band {setup['small_signal_hz'] / 1e9:.4f} GHz at tt)",
             f"# Load {LOAD_OHM:g} ohm differential; ideal tail {TAIL_A * 1e3:g} mA into xpair's VSS port, so the "
             "pair's bulk rides with its source (no body effect)",
             f"# Start from the operating point with a {KICK} differential kick; BAND edge {EDGE_S * 1e9:g} ns, "
             "BANDB its complement; pair: xpair netlist (lumped: merged with its wiring as resistors); step: "
             "largest time step",
             f"# Final figures over the last {CYCLES} cycles; no oscillation below {FLOOR_VPP:g} Vpp",
             f"# settle: time to stay within {TOLERANCE:.0%} of the run's final frequency, from the edge (from t = 0 "
             "for a fresh start); vs fresh: the same against the fresh start of the wanted band",
             f"# quiet: time after the edge (or t = 0) in {QUIET_WINDOW_S * 1e9:g} ns windows under {FLOOR_VPP:g} Vpp",
             "# oxide: largest V(TP or TN) - V(SP or SN); gate: largest V(BAND) - V(SP or SN); node: SP and SN; "
             "tap: TP and TN at band_switch"]
    for corner, parts in setup["resistance"].items():
        lines.append(f"# Added series resistance a capacitor at {corner}: channel {parts['channel']:.4f} ohm "
                     f"(on state, R_sq {setup['r_sq'][corner]:.0f} ohm), poly {parts['poly']:.4f} ohm, grid "
                     f"{parts['grid']:.4f} ohm")
    lines.append(f"{'case':<12}{'corner':<7}{'pair':>8}{'step ps':>8}{'f GHz':>8}{'Vpp':>7}{'band':>6}"
                 f"{'settle ns':>10}{'vs fresh':>9}"
                 f"{'quiet ns':>9}{'oxide V':>8}{'gate V':>8}{'node V':>15}{'tap V':>14}{'op SP V':>8}"
                 f"{'points':>9}{'run s':>7}")
    for row in rows:
        result, settle, fresh = row["oscillation"], row["settling"], row["fresh"]
        frequency = f"{result.frequency_hz / 1e9:.4f}" if result.oscillating else "none"
        swing = f"{result.amplitude_vpp:.3f}" if result.amplitude_vpp is not None else "none"
        change = f"{settle.time_s * 1e9:.0f}" if settle.settled else "unset"
        versus = "-" if fresh is None else f"{fresh.time_s * 1e9:.0f}" if fresh.settled else "unset"
        node = f"{row['node_low']:.3f} {row['node_high']:.3f}"
        tap = f"{row['tap_low']:.3f} {row['tap_high']:.3f}"
        lines.append(f"{row['case']:<12}{row['corner']:<7}{row['pair']:>8}{row['step_ps']:>8g}{frequency:>8}{swing:>7}"
                     f"{row['band']:>6}{change:>10}"
                     f"{versus:>9}{row['quiet_s'] * 1e9:>9.0f}{row['oxide_v']:>8.3f}{row['gate_v']:>8.3f}{node:>15}"
                     f"{tap:>14}{row['op_sp']:>8.3f}{row['points']:>9}{row['seconds']:>7.0f}")
    for row in rows:
        missed = row["band"] != row["wanted"] or not row["settling"].settled
        if missed or (row["fresh"] is not None and not row["fresh"].settled):
            reason = row["fresh"].describe() if row["fresh"] is not None else ""
            lines.append(f"# Miss: {row['case']} at {row['corner']}: {row['result']}; against the fresh start {reason}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Band switch transients at ss and ff")
    parser.add_argument("--real", action="store_true", help="use the drawn band_switch cell, not the stand-in")
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated, from " + ", ".join(CASES))
    parser.add_argument("--corners", default="ss,ff")
    parser.add_argument("--varactor-ff", type=float, help="varactor a side; found by .ac at tt when left out")
    parser.add_argument("--l-outer-nh", type=float, default=common.COIL["l_outer"] * 1e9)
    parser.add_argument("--l-inner-nh", type=float, default=common.COIL["l_inner"] * 1e9)
    parser.add_argument("--k-coil", type=float, default=common.COIL["k_coil"])
    parser.add_argument("--jobs", type=int, default=2, help="transients run at once, one thread each")
    parser.add_argument("--pair", default="lumped", help="xpair netlists, comma-separated, from rc, reduced, lumped")
    parser.add_argument("--stop-us", type=float, help="shorter stop time for every case, for a trial")
    parser.add_argument("--max-step-ps", default=f"{MAX_STEP_S * 1e12:g}", help="comma-separated")
    parser.add_argument("--compare", action="store_true",
                        help="only set the fresh starts of the last full run beside .ac and hand values")
    parser.add_argument("--trace", action="store_true", help="only follow the last full run's band changes")
    parser.add_argument("--out", help="name of the results table for a partial or trial run")
    options = parser.parse_args()
    cases = options.cases.split(",")
    corners = options.corners.split(",")
    for case in cases:
        if case not in CASES:
            raise SystemExit(f"unknown case {case}; known: {', '.join(CASES)}")
    if options.stop_us:
        for case in cases:
            CASES[case]["stop_s"] = options.stop_us * 1e-6
    source = "real" if options.real else "stand-in"

    # Take the reduced netlists and the grid resistance from reduce.py
    record_path = reduce.FOLDER / "reduced.json"
    if not record_path.is_file():
        raise SystemExit(f"no {record_path}; run studies/band_switch/reduce.py{' --real' if options.real else ''}")
    record = json.loads(record_path.read_text())
    if record["source"] != source:
        raise SystemExit(f"{record_path} is for the {record['source']} netlist; rerun reduce.py for the {source} one")
    drawn = drawn_values(source)
    coil = {"l_outer": options.l_outer_nh * 1e-9, "l_inner": options.l_inner_nh * 1e-9, "k_coil": options.k_coil}
    pairs = options.pair.split(",")
    steps = [float(step) * 1e-12 for step in options.max_step_ps.split(",")]
    for pair in pairs:
        if f"xpair_{pair}" not in record:
            raise SystemExit(f"unknown pair netlist {pair}; known: rc, reduced, lumped")
    setup = {"source": source, "drawn": drawn, "max_step_s": steps[0], "coil": coil, "pair": pairs[0],
             "default": (pairs[0], steps[0]) == ("lumped", MAX_STEP_S), "band_switch": record["band_switch"],
             "xpair": record[f"xpair_{pairs[0]}"],
             "coil_text": f"outer {options.l_outer_nh:g} nH, inner {options.l_inner_nh:g} nH, "
                          f"k {options.k_coil:g}, {common.q_text()}"}

    # Measure R_sq at each corner in use
    setup["r_sq"], setup["resistance"] = {}, {}
    for corner in sorted(set(corners) | {"tt", "ss", "ff"} if options.compare else set(corners) | {"tt"}):
        setup["r_sq"][corner] = channel_sheet(corner, drawn)
        setup["resistance"][corner] = added_resistance(drawn, setup["r_sq"][corner], record["grid_ohm"])
        print(f"{corner}: R_sq {setup['r_sq'][corner]:.0f} ohm, added "
              + ", ".join(f"{name} {value:.4f}" for name, value in setup["resistance"][corner].items()) + " ohm",
              flush=True)

    # Set the varactor, then run two transients at a time
    if options.varactor_ff:
        setup["c_side"] = options.varactor_ff * 1e-15
        frequency, _, susceptance = small_signal(setup, setup["c_side"])
        setup["small_signal_hz"] = crossings(frequency, susceptance)[-1]
    else:
        setup["c_side"], setup["small_signal_hz"], _ = find_varactor(setup)
    command = ("python3 studies/band_switch/transient.py " + " ".join(sys.argv[1:])).strip()
    tag = "real" if options.real else "stand_in"
    full = not options.stop_us and cases == list(CASES) and corners == ["ss", "ff"] and setup["default"] and (
        len(pairs) == 1 and len(steps) == 1)
    RESULTS.mkdir(exist_ok=True)

    # Read the last full set only when every run of it holds this varactor
    if options.trace or options.compare:
        for case in CASES:
            for corner in ("ss", "ff"):
                deck = (case_folder(source, f"{case}_{corner}") / "run.sp").read_text()
                if f"Cvp outp 0 {setup['c_side']:.6g}\n" not in deck:
                    raise SystemExit(f"the {case} {corner} run holds another varactor; rerun the transients first")
    if options.trace:
        text = trace_table(trace(source), setup, command)
        print(text, flush=True)
        (RESULTS / f"{options.out or 'transient_trace_' + tag}.txt").write_text(text)
        return
    if options.compare:
        text = compare_table(compare(setup), setup, command)
        print(text, flush=True)
        (RESULTS / f"{options.out or 'transient_check_' + tag}.txt").write_text(text)
        return

    # Give runs other than the full default set folders of their own, so that --compare finds the full set
    variants = [dict(setup, pair=pair, xpair=record[f"xpair_{pair}"], max_step_s=step,
                     default=(pair, step) == ("lumped", MAX_STEP_S) and not options.stop_us)
                for pair in pairs for step in steps]
    jobs = [(variant, case, corner) for variant in variants for case in cases for corner in corners]
    if options.jobs < 1:
        raise SystemExit(f"--jobs {options.jobs}: at least one run must go at a time")
    print(f"running {len(jobs)} transients, {options.jobs} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        rows = list(pool.map(run_case, jobs))
    against_fresh(rows)
    text = table(rows, setup, command)
    print(text, flush=True)
    if full or options.out:
        (RESULTS / f"{options.out or 'transient_' + tag}.txt").write_text(text)


if __name__ == "__main__":
    main()
