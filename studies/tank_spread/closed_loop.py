# Closed-loop frequency at ss against the tank-only resonance of the same netlist
import concurrent.futures
import json
import time

import tank  # sets the paths of the band switch study and the project
import common  # noqa: E402
import netlists  # noqa: E402
import transient  # noqa: E402
from osstank import crossings, waveform  # noqa: E402

CORNER = "ss"
STOP_S = {"high": 1.0e-6, "low": 1.0e-6}
MAX_STEP_S = transient.MAX_STEP_S
SAVED = "v(outp) v(outn) v(gp) v(gn)"


def reduced_netlists():
    # Band switch and pair as the band switch study reduces them for its transients
    if not tank.REDUCED.is_file():
        raise RuntimeError(f"no {tank.REDUCED}; run python3 reduce.py --real in studies/band_switch")
    record = json.loads(tank.REDUCED.read_text())
    if record["source"] != "real":
        raise RuntimeError(f"{tank.REDUCED} is for the {record['source']} netlist; rerun reduce.py --real")
    return record


def circuit(args, record, band, vtune, c_fix_f):
    # The tank of the sweep on the reduced band switch and lumped pair, with the grid that "c" drops
    state = tank.BANDS[band]
    drawn = transient.drawn_values("real")
    resistance = transient.added_resistance(drawn, record["r_sq_ohm"], record["grid_ohm"])
    series = resistance["grid"] + resistance["poly"] + (resistance["channel"] if state == "on" else 0.0)
    paths = tank.extracted(tank.cells_of(args))
    band_v, bandb_v = (common.VDD, 0.0) if state == "on" else (0.0, common.VDD)
    well = f"ab={drawn['nwell_area_um2'] * 1e-12:.6g} pb={drawn['nwell_edge_um'] * 1e-6:.6g}"
    lines = [*common.model_lines(CORNER), *common.coil_lines(**tank.COILS[args.coil]),
             f".include {record['band_switch']}", f".include {record['xpair_lumped']}",
             f".include {paths[tank.COUPLING_CELL]}", f".include {paths[tank.BIAS_OHM_CELL]}",
             *tank.varactor_lines(args, paths),
             f"Vdd vdd 0 {common.VDD:g}", f"Vband band 0 {band_v:g}", f"Vbandb bandb 0 {bandb_v:g}",
             f"Vtune vtune 0 {vtune:g}", f"Vbias vbias 0 {args.vbias:g}",
             "Xcoil outp outn tp tn vdd coil",
             f"Rap tp tpi {series:.6g}", f"Ran tn tni {series:.6g}", "Xbs tpi tni band bandb 0 band_switch",
             f"Xwp tp 0 ddnwpsub {well}", f"Xwn tn 0 ddnwpsub {well}",
             *tank.varactor_branch(), f"Cfix outp outn {c_fix_f:.6g}",
             "Xpair outp outn tail xpair", f"Itail tail 0 {tank.TAIL_A:g}"]
    return lines, series


def small_signal(args, record, band, vtune, c_fix_f):
    # Wanted crossing of the same circuit's Y, judged by osstank.crossings
    folder = tank.run_folder(f"{args.name}/closed_loop/ac_{band}_{vtune:.1f}")
    lines, _ = circuit(args, record, band, vtune, c_fix_f)
    lines = [f"closed-loop netlist, small signal, band {band}, {CORNER}, VTUNE {vtune:g} V", *lines,
             "Idrv outn outp dc 0 ac 1", ".option klu", ".control", "set num_threads=1", "set wr_vecnames",
             "set wr_singlescale", "save outp outn", "op", netlists.ac_line(), "let y = 1/(v(outp)-v(outn))",
             "wrdata y.txt y", ".endc"]
    common.run_ngspice(folder, lines)
    sweep = crossings.read_sweep(folder / "y.txt")
    found, _ = crossings.find(sweep.frequency_hz, sweep.real_s, sweep.imag_s, sweep.path)
    verdict = crossings.judge(found, *tank.WINDOWS_HZ[band])
    if verdict.wanted is None:
        raise RuntimeError(f"{sweep.path}: {'; '.join(verdict.reasons)}")
    return verdict


def closed(job):
    # Fresh start from the operating point with a kick, bounded by its stop time and largest step
    args, record, band, vtune, c_fix_f = job
    folder = tank.run_folder(f"{args.name}/closed_loop/tran_{band}_{vtune:.1f}")
    lines, _ = circuit(args, record, band, vtune, c_fix_f)
    stop = args.stop_us * 1e-6 if args.stop_us else STOP_S[band]
    lines = [f"closed loop, fresh start, band {band}, {CORNER}, VTUNE {vtune:g} V", *lines,
             f"Ikick outp outn {transient.KICK}", ".control", "set num_threads=1", "op",
             'echo "op_gate = $&v(gp)"', f"save {SAVED}", f"tran 1p {stop:.6g} 0 {MAX_STEP_S:g}",
             "let points = length(time)", 'echo "points = $&points"', f"write run.raw {SAVED}", ".endc"]
    print(f"start {band} transient at {vtune:g} V", flush=True)
    began = time.monotonic()
    log = common.run_ngspice(folder, lines)
    figures = common.figures(log, str(folder / "run.log"))
    stamp, differential = waveform.read_raw(folder / "run.raw", "v(outp)", "v(outn)")
    result = waveform.measure(stamp, differential, cycles=transient.CYCLES,
                              min_amplitude_vpp=transient.FLOOR_VPP, stop_s=stop)
    _, gate = waveform.read_raw(folder / "run.raw", "v(gp)")
    gate_low, gate_high = waveform.excursion(stamp, gate, start_s=stop / 2)
    print(f"done {band}: {result.describe()} in {time.monotonic() - began:.0f} s, {figures['points']:.0f} points",
          flush=True)
    if not result.oscillating:
        raise RuntimeError(f"{band} band at {CORNER}: {result.describe()}")
    return band, vtune, stop, result, figures, (gate_low, gate_high)


def main():
    def extra(parser):
        parser.add_argument("--resonances", required=True, help="resonance table of the chosen coil (sweep.py)")
        parser.add_argument("--vtune", default="0.6", help="comma-separated VTUNE values; one a band feeds sizing.py")
        parser.add_argument("--bands", default=",".join(tank.BANDS))
        parser.add_argument("--stop-us", type=float, help="shorter stop time for every run")
        parser.add_argument("--out", help="name of the table, for runs beside the one that sizing.py reads")
        tank.coil_options(parser)

    args = tank.options("Closed-loop transient at ss in each band against the tank-only resonance", extra)
    args.coil = tank.resplit_coil(args) or "chosen"
    record = reduced_netlists()

    # Measure the channel sheet once, before the runs share the process
    record["r_sq_ohm"] = transient.channel_sheet(CORNER, transient.drawn_values("real"))
    c_fix = [float(line.split()[1]) * 1e-15 for line in open(args.resonances) if line.startswith("c_fix_fF")]
    if len(c_fix) != 1:
        raise SystemExit(f"{args.resonances}: no single c_fix_fF line")
    c_fix_f = c_fix[0]

    # Small signal of the same netlist, then two transients at a time
    points = [(band, float(vtune)) for band in args.bands.split(",") for vtune in args.vtune.split(",")]
    small = {}
    for band, vtune in points:
        small[band, vtune] = small_signal(args, record, band, vtune, c_fix_f)
        print(f"{band} at {vtune:g} V: small-signal crossing {small[band, vtune].wanted.frequency_hz / 1e9:.4f} GHz",
              flush=True)
    jobs = [(args, record, band, vtune, c_fix_f) for band, vtune in points]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(closed, jobs))

    coil = tank.COILS[args.coil]
    coil_text = "chosen coil" if args.coil == "chosen" else (
        f"re-split coil (l_outer {coil['l_outer'] * 1e9:.4f} nH, l_inner {coil['l_inner'] * 1e9:.4f} nH, "
        f"k {coil['k_coil']:.2f})")
    lines = [f"# {tank.describe(args)}; {coil_text}; fixed capacitor {c_fix_f * 1e15:.2f} fF from {args.resonances}",
             f"# netlist: band_switch reduced (\"c\", devices merged, grid resistance added) and xpair lumped, as the",
             "# band switch study's transients; the rest as in sweep.py",
             f"# f_ac: wanted crossing of this netlist's Y (pair biased, .ac); f_closed: fresh start from the operating point",
             f"# with a {transient.KICK} kick, {MAX_STEP_S * 1e12:g} ps largest step, final {transient.CYCLES} cycles",
             f"# corner {CORNER}, one ngspice thread a run",
             f"{'band':<5} {'corner':<6} {'vtune_V':>7} {'f_ac_GHz':>9} {'f_closed_GHz':>12} {'offset_%':>8}"]
    notes = []
    for band, vtune, stop, result, figures, gate in runs:
        f_ac = small[band, vtune].wanted.frequency_hz
        lines.append(f"{band:<5} {CORNER:<6} {vtune:7.1f} {f_ac / 1e9:9.5f} {result.frequency_hz / 1e9:12.5f} "
                     f"{(result.frequency_hz / f_ac - 1) * 100:8.3f}")
        notes.append(f"# {band} at {vtune:g} V: swing {result.amplitude_vpp:.3f} Vpp differential, stop {stop * 1e6:g} us, "
                     f"{figures['points']:.0f} points; varactor gate DC {figures['op_gate']:.3f} V, V_GS "
                     f"{gate[0] - vtune:.3f} to {gate[1] - vtune:.3f} V in the second half; Re(Y) at f_ac "
                     f"{small[band, vtune].wanted.real_s * 1e3:.3f} mS")
    tank.write_table(args.out or f"closed_loop_{args.name}", "closed_loop.py", args.command, lines + notes)


if __name__ == "__main__":
    main()
