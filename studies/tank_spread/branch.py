# Varactor branch alone, and the tank's tuning predicted from it as a second method
import numpy as np

import tank  # sets the paths of the band switch study and the project
import common  # noqa: E402
import sizing  # noqa: E402
import sweep  # noqa: E402
from osstank import crossings  # noqa: E402

BAND_HZ = {"low": 2.44e9, "high": 4.90e9}
COUPLING_F = 3e-12
LIMIT = 0.002


def deck(args, corner):
    # Differential admittance of the branch at both band centres over VTUNE
    paths = tank.extracted(tank.cells_of(args))
    lines = [f"varactor branch alone, {tank.describe(args)}, {corner}", *common.model_lines(corner),
             f".include {paths[tank.COUPLING_CELL]}", f".include {paths[tank.BIAS_OHM_CELL]}",
             *tank.varactor_lines(args, paths),
             f"Vdd vdd 0 dc {common.VDD:g}", "Vtune vtune 0 dc 0", f"Vbias vbias 0 dc {args.vbias:g}",
             f"Voutp outp 0 dc {common.VDD:g} ac 0.5", f"Voutn outn 0 dc {common.VDD:g} ac 0.5 180",
             *tank.varactor_branch(),
             ".control", "set num_threads=1"]
    for vtune in tank.VTUNE_V:
        step = int(round(vtune * 10))
        lines += [f"alter vtune dc = {vtune:g}", "op", f"ac lin 3 {BAND_HZ['low']:g} {BAND_HZ['high']:g}",
                  "let yb = -i(voutp)/(v(outp)-v(outn))", "let cb = imag(yb)/(2*pi*real(frequency))",
                  "let gb = real(yb)"]
        for index, band in ((0, "low"), (2, "high")):
            lines += [f"let c_{band}_{step} = cb[{index}]", f"let g_{band}_{step} = gb[{index}]",
                      f'echo "c_{band}_{step} = $&c_{band}_{step}"', f'echo "g_{band}_{step} = $&g_{band}_{step}"']
        lines.append("destroy")
    lines.append(".endc")
    return lines


def predicted(path, c_fix_f, delta_f, band):
    # Wanted crossing of the VTUNE 0 tank with the branch's change of capacitance added
    loaded = sweep.load_sweep(path)
    imag = loaded.imag + 2 * np.pi * loaded.frequency * (c_fix_f + delta_f)
    found, _ = crossings.find(loaded.frequency, loaded.real, imag, loaded.path)
    verdict = crossings.judge(found, *tank.WINDOWS_HZ[band])
    if verdict.wanted is None:
        raise RuntimeError(f"{path}: {'; '.join(verdict.reasons)}")
    return verdict.wanted.frequency_hz


def main():
    def extra(parser):
        parser.add_argument("--resonances", required=True, help="resonance table of the chosen coil (sweep.py)")

    args = tank.options("Varactor branch alone and the tuning it predicts", extra)
    record = tank.load(f"{args.name}/sweep_chosen", "sweep")
    files = {tuple(key.split()): value for key, value in record["files"].items()}
    found = sizing.read_resonances(args.resonances)
    c_fix = [float(line.split()[1]) * 1e-15 for line in open(args.resonances) if line.startswith("c_fix_fF")][0]

    jobs = [(corner, tank.run_folder(f"{args.name}/branch_{corner}"), deck(args, corner)) for corner in common.CORNERS]
    logs = common.run_decks(jobs)
    lines = [f"# {tank.describe(args)}; branch: two coupling capacitors, two bias resistors and the varactor, driven",
             "# differentially from OUTP to OUTN at 1.2 V common mode; C and G of Y = I / (V(OUTP) - V(OUTN))",
             f"# hand: one half's C in series with {COUPLING_F * 1e12:g} pF, halved for the two halves in series",
             f"# predicted: crossing of the sweep's VTUNE 0 tank plus the branch's change of C at the band centre",
             f"#   (chosen coil, fixed capacitor {c_fix * 1e15:.2f} fF), against the sweep's own crossing; limit "
             f"{LIMIT * 100:g} %",
             f"{'corner':<6} {'vtune_V':>7} {'C_2G44_fF':>9} {'C_4G9_fF':>8} {'G_4G9_uS':>8} {'half_fF':>8} "
             f"{'f_low_pred':>10} {'d_low_%':>7} {'f_high_pred':>11} {'d_high_%':>8}"]
    worst = 0.0
    for corner, _, _ in jobs:
        figures = common.figures(logs[corner], corner)
        base = {band: figures[f"c_{band}_0"] for band in BAND_HZ}
        for vtune in tank.VTUNE_V:
            step = int(round(vtune * 10))
            c_low, c_high, g_high = figures[f"c_low_{step}"], figures[f"c_high_{step}"], figures[f"g_high_{step}"]
            # One half's own C from the differential branch, undoing the series coupling capacitor
            series = 2 * c_high
            half = series * COUPLING_F / (COUPLING_F - series)
            row = f"{corner:<6} {vtune:7.1f} {c_low * 1e15:9.2f} {c_high * 1e15:8.2f} {g_high * 1e6:8.1f} {half * 1e15:8.1f}"
            for band in ("low", "high"):
                delta = figures[f"c_{band}_{step}"] - base[band]
                f_pred = predicted(files["chosen", corner, band]["window 0.0"], c_fix, delta, band)
                f_sweep = dict(found[corner, band])[vtune]
                error = f_pred / f_sweep - 1
                worst = max(worst, abs(error))
                row += f" {f_pred / 1e9:10.5f} {error * 100:7.3f}" if band == "low" else \
                    f" {f_pred / 1e9:11.5f} {error * 100:8.3f}"
            lines.append(row)
    lines.append(f"largest difference {worst * 100:.3f} % against {LIMIT * 100:g} %: "
                 + ("BRANCH PASS" if worst <= LIMIT else "BRANCH FAIL"))
    tank.write_table(f"branch_{args.name}", "branch.py", args.command, lines)
    if worst > LIMIT:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
