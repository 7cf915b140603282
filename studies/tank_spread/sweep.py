# Tank-only .ac of the switched tank with the varactor, over VTUNE, corner and band
import numpy as np

import tank  # sets the paths of the band switch study and the project
import common  # noqa: E402
import netlists  # noqa: E402
import sizing  # noqa: E402
from osstank import crossings  # noqa: E402

# Grids: 241 points across the band's window (0.2 % steps), 400 a decade from 0.3 to 15 GHz at the ends
WINDOW_POINTS = 241
SPAN_PER_DECADE = 400


def deck(args, folder, coil, corner, band, r_add_ohm):
    # Coil, band switch behind its added resistors, junctions, varactor branch and the biased pair
    state = tank.BANDS[band]
    paths = tank.extracted(tank.cells_of(args))
    lines = [f"tank spread, {tank.describe(args)}, {corner}, band {band} (switch {state})"]
    lines += common.model_lines(corner)
    lines += common.coil_lines(**coil)
    lines += netlists.band_switch_lines("real", folder)
    lines += netlists.xpair_lines("real")
    lines += [f".include {paths[tank.COUPLING_CELL]}", f".include {paths[tank.BIAS_OHM_CELL]}"]
    lines += tank.varactor_lines(args, paths)
    lines += ["", "* supplies, band control, tuning and varactor bias", f"Vdd vdd 0 dc {common.VDD:g}"]
    lines += netlists.state_sources(state)
    lines += ["Vtune vtune 0 dc 0", f"Vbias vbias 0 dc {args.vbias:g}"]
    lines += ["", "* coil with CT on VDD", "Xcoil outp outn tp tn vdd coil"]
    lines += ["", "* band switch behind the added series resistors",
              f"Raddp tp tpa {r_add_ohm:.6g}", f"Raddn tn tna {r_add_ohm:.6g}",
              "Xbs tpa tna band bandb 0 band_switch"]
    lines += ["", "* junctions"] + netlists.well_lines(netlists.drawn("real"))
    lines += ["", "* varactor behind the coupling capacitors, gates held at VBIAS"] + tank.varactor_branch()
    lines += ["", "* pair on the ideal tail", "Xpair outp outn pvss xpair", f"Itail pvss 0 dc {tank.TAIL_A:g}"]
    lines += ["", "* differential drive", "Idrv outn outp dc 0 ac 1"]

    # Sweep VTUNE inside one run, on the band's window at every step and over the whole span at both ends;
    # the fixed capacitor is added to Y afterwards
    low, high = tank.WINDOWS_HZ[band]
    lines += ["", ".option klu", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "save outp outn gp gn vtune"]
    files = {}
    for vtune in tank.VTUNE_V:
        step = int(round(vtune * 10))
        lines += [f"alter vtune dc = {vtune:g}", "op", f"let gate_{step} = v(gp)",
                  f'echo "gate_v_{step} = $&gate_{step}"']
        sweeps = [("window", f"ac lin {WINDOW_POINTS} {low:g} {high:g}")]
        if vtune in (tank.VTUNE_V[0], tank.VTUNE_V[-1]):
            sweeps.append(("span", f"ac dec {SPAN_PER_DECADE} {netlists.F_START_HZ:g} {netlists.F_STOP_HZ:g}"))
        for grid, command in sweeps:
            name = f"y_{grid}_{vtune:.1f}.txt"
            files[grid, vtune] = folder / name
            lines += [command, "let y = 1/(v(outp)-v(outn))", f"wrdata {name} y", "destroy"]
    lines += [".endc"]
    return lines, files


def run(args):
    # One ngspice run a coil, corner and band; returns the Y file of each VTUNE
    resistance = {}
    jobs, files = [], {}
    for corner in common.CORNERS:
        for band, state in tank.BANDS.items():
            resistance[corner, band], r_sq = tank.switch_resistance(corner, state)
            print(f"{corner} {band}: added series resistance {resistance[corner, band]:.4f} ohm (R_sq {r_sq:.0f} ohm)",
                  flush=True)
    for coil_name in args.coils:
        coil = tank.COILS[coil_name]
        for corner in common.CORNERS:
            for band in tank.BANDS:
                folder = tank.run_folder(f"{args.name}/sweep_{coil_name}_{corner}_{band}")
                lines, paths = deck(args, folder, coil, corner, band, resistance[corner, band])
                jobs.append((f"{coil_name} {corner} {band}", folder, lines))
                files[coil_name, corner, band] = {f"{grid} {vtune:.1f}": str(path) for (grid, vtune), path in paths.items()}
    logs = common.run_decks(jobs)
    gates = {}
    for name, log in logs.items():
        figures = common.figures(log, name)
        gates[name] = [figures[f"gate_v_{int(round(vtune * 10))}"] for vtune in tank.VTUNE_V]
    return files, gates, resistance


def judge(path, band, c_fix_f):
    # Every crossing of Y plus the fixed capacitor, judged by osstank.crossings against the band's window
    sweep = load_sweep(path)
    imag = sweep.imag + 2 * np.pi * sweep.frequency * c_fix_f
    found, _ = crossings.find(sweep.frequency, sweep.real, imag, sweep.path)
    return found, crossings.judge(found, *tank.WINDOWS_HZ[band])


def resonances(files, coil_name, c_fix_f, judged=False):
    # Wanted crossing of each corner, band and VTUNE with the fixed capacitor added to Y
    found, verdicts = {}, {}
    for corner in common.CORNERS:
        for band in tank.BANDS:
            rows = []
            runs = files[coil_name, corner, band]
            for vtune in tank.VTUNE_V:
                path = runs[f"window {vtune:.1f}"]
                if not judged:
                    sweep = load_sweep(path)
                    rows.append((vtune, quick_crossing(sweep, sweep.imag + 2 * np.pi * sweep.frequency * c_fix_f, band)))
                    continue
                for grid in ("window", "span"):
                    if f"{grid} {vtune:.1f}" in runs:
                        verdicts[corner, band, vtune, grid] = judge(runs[f"{grid} {vtune:.1f}"], band, c_fix_f)
                _, verdict = verdicts[corner, band, vtune, "window"]
                if verdict.wanted is None:
                    raise RuntimeError(f"{path}: {'; '.join(verdict.reasons)}")
                rows.append((vtune, verdict.wanted.frequency_hz))
            found[corner, band] = rows
    return found, verdicts


class Loaded:
    def __init__(self, path):
        sweep = crossings.read_sweep(path)
        self.path = sweep.path
        self.frequency = np.array(sweep.frequency_hz)
        self.real = np.array(sweep.real_s)
        self.imag = np.array(sweep.imag_s)


_CACHE = {}


def load_sweep(path):
    if path not in _CACHE:
        _CACHE[path] = Loaded(path)
    return _CACHE[path]


class OutsideWindow(RuntimeError):
    def __init__(self, path, band, side):
        super().__init__(f"{path}: the {band} band's crossing lies {'above' if side > 0 else 'below'} its window")
        self.side = side


def quick_crossing(sweep, imag, band):
    # The rising zero of Im(Y) inside the band's window, for the search of the fixed capacitor
    low, high = tank.WINDOWS_HZ[band]
    inside = np.nonzero((sweep.frequency >= low) & (sweep.frequency <= high))[0]
    b = imag[inside]
    if np.all(b < 0):
        raise OutsideWindow(sweep.path, band, +1)
    if np.all(b > 0):
        raise OutsideWindow(sweep.path, band, -1)
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if len(rising) != 1:
        raise RuntimeError(f"{sweep.path}: {len(rising)} rising crossings in the {band} band's window")
    index = inside[rising[0]]
    f0, f1 = sweep.frequency[index], sweep.frequency[index + 1]
    return f0 + (f1 - f0) * -imag[index] / (imag[index + 1] - imag[index])


def centre(files, coil_name, offsets):
    # Fixed capacitor at which the worst bottom margin equals the worst top margin over both bands
    def balance(c_fix_f):
        # A band above its window wants more capacitance, one below it less
        try:
            found, _ = resonances(files, coil_name, c_fix_f)
        except OutsideWindow as outside:
            return -outside.side
        study = sizing.Study(found, offsets)
        return study.worst_margin("bottom") - study.worst_margin("top")

    low, high = 0.0, 2e-12
    if balance(low) > 0:
        raise RuntimeError(f"{coil_name}: the tank is already too low without a fixed capacitor")
    if balance(high) < 0:
        raise RuntimeError(f"{coil_name}: 2 pF of fixed capacitance does not centre the bands")
    for _ in range(40):
        middle = (low + high) / 2
        if balance(middle) < 0:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 18)


def collect(args, coil_name):
    # Read the Y files and gate voltages that a run of this name left in its folders
    files, gates = {}, {}
    for corner in common.CORNERS:
        for band in tank.BANDS:
            folder = tank.RUNS / args.name / f"sweep_{coil_name}_{corner}_{band}"
            log = folder / "run.log"
            if not log.is_file():
                raise RuntimeError(f"{log} is missing; run sweep.py without --collect")
            text = log.read_text(errors="replace")
            runs = {}
            for vtune in tank.VTUNE_V:
                grids = ("window", "span") if vtune in (tank.VTUNE_V[0], tank.VTUNE_V[-1]) else ("window",)
                for grid in grids:
                    path = folder / f"y_{grid}_{vtune:.1f}.txt"
                    if not path.is_file():
                        raise RuntimeError(f"{path} is missing; the run did not finish")
                    runs[f"{grid} {vtune:.1f}"] = str(path)
            files[coil_name, corner, band] = runs
            figures = common.figures(text, str(log))
            gates[f"{coil_name} {corner} {band}"] = [figures[f"gate_v_{int(round(vtune * 10))}"] for vtune in tank.VTUNE_V]
    return files, gates


def main():
    def extra(parser):
        parser.add_argument("--offsets", help="closed-loop table (closed_loop.py) whose offsets enter the centring")
        parser.add_argument("--reuse", action="store_true", help="read the Y files of the last run of this name")
        parser.add_argument("--collect", action="store_true",
                            help="take the Y files that an interrupted run of this name finished")
        parser.add_argument("--coils", help="comma-separated, from " + ", ".join(tank.COILS)
                            + " (default all of them, or the re-split alone)")
        parser.add_argument("--out", help="name of the table, for a run beside the one that the Makefile writes (one coil)")
        tank.coil_options(parser)

    args = tank.options("Tank-only resonance over VTUNE, corner and band, and the fixed capacitor", extra)
    resplit = tank.resplit_coil(args)
    if resplit and args.coils:
        raise SystemExit("give either --coils or the coil options of a re-split")
    args.coils = [resplit] if resplit else (args.coils or ",".join(tank.COILS)).split(",")
    unknown = [name for name in args.coils if name not in tank.COILS]
    if unknown:
        raise SystemExit(f"unknown coil {', '.join(unknown)}; known: {', '.join(tank.COILS)}")
    if args.out and len(args.coils) != 1:
        raise SystemExit("--out names one table, so give one coil")

    # One record a coil, so that each coil can be run, collected or reused on its own
    files, gates = {}, {}
    if args.reuse:
        for coil_name in args.coils:
            record = tank.load(f"{args.name}/sweep_{coil_name}", "sweep")
            files.update({tuple(key.split()): value for key, value in record["files"].items()})
            gates.update(record["gates"])
    else:
        if args.collect:
            for coil_name in args.coils:
                found, found_gates = collect(args, coil_name)
                files.update(found)
                gates.update(found_gates)
        else:
            files, gates, _ = run(args)
        for coil_name in args.coils:
            tank.save(f"{args.name}/sweep_{coil_name}",
                      {"files": {" ".join(key): value for key, value in files.items() if key[0] == coil_name},
                       "gates": {key: value for key, value in gates.items() if key.startswith(coil_name + " ")},
                       "size": tank.size_record(args)})
    offsets = sizing.read_offsets(args.offsets) if args.offsets else {band: 0.0 for band in tank.BANDS}

    for coil_name in args.coils:
        coil = tank.COILS[coil_name]
        print(f"centring {coil_name}", flush=True)
        least = []
        c_fix = centre(files, coil_name, offsets)
        found, verdicts = resonances(files, coil_name, c_fix, judged=True)
        failed = [f"{corner} {band} {vtune:.1f} V {grid}: {'; '.join(v.reasons)}"
                  for (corner, band, vtune, grid), (_, v) in verdicts.items() if not v.passed]
        lines = [f"# {tank.describe(args)}",
                 f"# coil {coil_name}: l_outer {coil['l_outer'] * 1e9:.4f} nH, l_inner {coil['l_inner'] * 1e9:.4f} nH, "
                 f"k {coil['k_coil']:.2f}, {common.q_text()}",
                 "# tank: ideal coils, extracted band_switch behind its added series resistance and junctions, varactor",
                 "# branch (each half behind a 3 pF cmim_array, gates at VBIAS through a 30 kohm rppd_array, both extracted),",
                 f"# extracted xpair on an ideal {tank.TAIL_A * 1e3:g} mA tail, and one ideal fixed capacitor OUTP to OUTN",
                 f"# fixed capacitor: one value for every corner and both bands, set so that the worst bottom-edge margin",
                 "# equals the worst top-edge margin after the closed-loop offsets",
                 "# offsets: " + ", ".join(f"{band} {value * 100:+.3f} %" for band, value in offsets.items())
                 + (f" from {args.offsets}" if args.offsets else " (none given)"),
                 "# f: wanted rising crossing of Im(Y_tank + Y_pair), judged by osstank.crossings on the band's window",
                 f"# ({WINDOW_POINTS} points, 3.9 to 6.1 GHz high, 1.9 to 3.1 GHz low); at VTUNE 0 and 1.2 V also over 0.3",
                 f"# to 15 GHz ({SPAN_PER_DECADE} points a decade), where every other crossing must have a positive real part",
                 f"# {len(verdicts) - len(failed)} of {len(verdicts)} sets pass the crossing rules",
                 f"c_fix_fF {c_fix * 1e15:.2f}",
                 f"{'corner':<6} {'band':<5} {'vtune_V':>7} {'f_GHz':>9} {'Re(Y)_mS':>9}"]
        span_checks = []
        for (corner, band), rows in found.items():
            for vtune, f_hz in rows:
                _, verdict = verdicts[corner, band, vtune, "window"]
                lines.append(f"{corner:<6} {band:<5} {vtune:7.1f} {f_hz / 1e9:9.5f} {verdict.wanted.real_s * 1e3:9.3f}")
                span_found, span = verdicts.get((corner, band, vtune, "span"), ([], None))
                if span is not None and span.wanted is not None:
                    span_checks.append(abs(span.wanted.frequency_hz / f_hz - 1))
                    unwanted = [c.real_s for c in span_found if c is not span.wanted]
                    if unwanted:
                        least.append((min(unwanted), corner, band, vtune))
        lines += [f"# fail: {text}" for text in failed]
        lines.append(f"# wanted crossing on the span grid against the window grid: at most {max(span_checks) * 100:.3f} % apart")
        if least:
            value, corner, band, vtune = min(least)
            lines.append(f"# least real part of an unwanted crossing: {value * 1e3:.2f} mS ({corner}, {band}, {vtune:.1f} V)")
        gate_low = min(min(values) for values in gates.values())
        gate_high = max(max(values) for values in gates.values())
        lines.append(f"# varactor gate DC over every run: {gate_low:.4f} to {gate_high:.4f} V")
        tank.write_table(args.out or f"resonance_{coil_name}_{args.name}", "sweep.py", args.command, lines)


if __name__ == "__main__":
    main()
