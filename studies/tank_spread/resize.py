# Resized stand-in varactors, by swapping the branch's admittance into the drawn cell's sweep
import argparse
from types import SimpleNamespace

import numpy as np

import tank  # sets the paths of the band switch study and the project
import common  # noqa: E402
import sizing  # noqa: E402
import sweep  # noqa: E402
from osstank import crossings  # noqa: E402


def branch_deck(variant, size, corner, band, folder):
    # Differential Y of one varactor branch on the sweep's window grid, at every VTUNE
    args = SimpleNamespace(variant=variant, standin=size, vbias=size.vbias_v)
    paths = tank.extracted(tank.cells_of(args))
    low, high = tank.WINDOWS_HZ[band]
    lines = [f"varactor branch on the {band} window, {tank.describe(args)}, {corner}", *common.model_lines(corner),
             f".include {paths[tank.COUPLING_CELL]}", f".include {paths[tank.BIAS_OHM_CELL]}",
             *tank.varactor_lines(args, paths),
             f"Vdd vdd 0 dc {common.VDD:g}", "Vtune vtune 0 dc 0", f"Vbias vbias 0 dc {size.vbias_v:g}",
             f"Voutp outp 0 dc {common.VDD:g} ac 0.5", f"Voutn outn 0 dc {common.VDD:g} ac 0.5 180",
             *tank.varactor_branch(), ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    files = {}
    for vtune in tank.VTUNE_V:
        files[vtune] = folder / f"b_{vtune:.1f}.txt"
        lines += [f"alter vtune dc = {vtune:g}", "op", f"ac lin {sweep.WINDOW_POINTS} {low:g} {high:g}",
                  "let y = -i(voutp)/(v(outp)-v(outn))", f"wrdata {files[vtune].name} y", "destroy"]
    lines.append(".endc")
    return lines, files


def read_y(path):
    loaded = crossings.read_sweep(path)
    return np.array(loaded.frequency_hz), np.array(loaded.real_s) + 1j * np.array(loaded.imag_s)


def main():
    parser = argparse.ArgumentParser(description="Resonances of resized stand-in varactors in the drawn cell's tank")
    parser.add_argument("--size", action="append", required=True, metavar="FINGERS:L_UM",
                        help="fingers a half and gate length of a trial, repeatable")
    parser.add_argument("--finger-w-um", type=float, default=tank.DECIDED.finger_w_um)
    parser.add_argument("--offsets", required=True, help="closed-loop table (closed_loop.py)")
    parser.add_argument("--out", default="resize")
    args = parser.parse_args()
    command = "python3 resize.py " + " ".join(f"--size {size}" for size in args.size) + f" --offsets {args.offsets}"
    offsets = sizing.read_offsets(args.offsets)
    record = tank.load("real/sweep_chosen", "sweep")
    sizes = [tank.DECIDED]
    for text in args.size:
        fingers, length = text.split(":")
        sizes.append(tank.StandIn(args.finger_w_um, float(length), int(fingers), tank.DECIDED.vbias_v).refuse())

    # Branch of the drawn cell and of each size, on every corner and band
    jobs, files = [], {}
    for corner in common.CORNERS:
        for band in tank.BANDS:
            for index, size in enumerate(["real"] + sizes):
                variant = "real" if size == "real" else "standin"
                size = tank.DECIDED if size == "real" else size
                folder = tank.run_folder(f"resize/{corner}_{band}_{index}")
                lines, paths = branch_deck(variant, size, corner, band, folder)
                jobs.append((f"{corner} {band} {index}", folder, lines))
                files[corner, band, index] = paths
    common.run_decks(jobs)

    lines = [f"# tank of the drawn cell's sweep (chosen coil) with the varactor branch swapped: Y(VTUNE) =",
             "# Y_sweep(VTUNE 0) - Y_branch,drawn(VTUNE 0) + Y_branch,trial(VTUNE); trial: kit sg13_lv_pmos, one",
             f"# instance a half, {args.finger_w_um:g} um fingers, VBIAS {tank.DECIDED.vbias_v:g} V, behind the same 3 pF "
             "cmim_array and 30 kohm rppd_array",
             "# offsets of the drawn cell carried over: " + ", ".join(f"{b} {v * 100:+.3f} %" for b, v in offsets.items()),
             "# fixed capacitor re-centred for each trial; trial 1 is the drawn size, as a check of the swap",
             f"{'trial':>5} {'fingers':>7} {'l_um':>5} {'Cmax_half_fF':>12} {'c_fix_fF':>8} {'worst_bottom_%':>14} "
             f"{'worst_top_%':>11} {'high_ratio':>10} {'low_ratio':>9}  verdict"]
    for index, size in enumerate(sizes, start=1):
        found = {}
        for corner in common.CORNERS:
            for band in tank.BANDS:
                base = sweep.load_sweep(record["files"][f"chosen {corner} {band}"]["window 0.0"])
                _, drawn_y = read_y(files[corner, band, 0][0.0])
                rows = []
                for vtune in tank.VTUNE_V:
                    frequency, trial_y = read_y(files[corner, band, index][vtune])
                    if not np.allclose(frequency, base.frequency, rtol=1e-9):
                        raise RuntimeError(f"{files[corner, band, index][vtune]}: grid differs from the sweep")
                    y = base.real + 1j * base.imag - drawn_y + trial_y
                    rows.append((vtune, y))
                found[corner, band] = (base.frequency, rows)

        # Centre the fixed capacitor for this trial as the sweep does
        def resonances(c_fix_f):
            result = {}
            for (corner, band), (frequency, rows) in found.items():
                values = []
                for vtune, y in rows:
                    holder = SimpleNamespace(path=f"trial {index}", frequency=frequency, real=y.real, imag=y.imag)
                    values.append((vtune, sweep.quick_crossing(holder, y.imag + 2 * np.pi * frequency * c_fix_f, band)))
                result[corner, band] = values
            return result

        def balance(c_fix_f):
            try:
                study = sizing.Study(resonances(c_fix_f), offsets)
            except sweep.OutsideWindow as outside:
                return -outside.side
            return study.worst_margin("bottom") - study.worst_margin("top")

        low, high = 0.0, 2e-12
        if balance(low) > 0:
            lines.append(f"{index:>5} {size.fingers_per_half:>7} {size.gate_l_um:5.2f}  no fixed capacitor is small enough")
            continue
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if balance(middle) < 0 else (low, middle)
        c_fix = (low + high) / 2
        study = sizing.Study(resonances(c_fix), offsets)
        c_max = half_cmax(files, index)
        lines.append(f"{index:>5} {size.fingers_per_half:>7} {size.gate_l_um:5.2f} {c_max * 1e15:12.0f} {c_fix * 1e15:8.1f} "
                     f"{study.worst_margin('bottom') * 100:14.2f} {study.worst_margin('top') * 100:11.2f} "
                     f"{study.least_given('high')[0]:10.4f} {study.least_given('low')[0]:9.4f}  "
                     f"{'PASS' if study.passed() else 'FAIL'}")
    tank.write_table(args.out, "resize.py", command, lines)


def half_cmax(files, index, corner="tt", band="high", coupling_f=3e-12):
    # One half's own C at VTUNE 1.2 and 4.9 GHz, undoing the coupling capacitor
    frequency, y = read_y(files[corner, band, index][tank.VTUNE_V[-1]])
    series = 2 * np.interp(4.9e9, frequency, y.imag) / (2 * np.pi * 4.9e9)
    return series * coupling_f / (coupling_f - series)


if __name__ == "__main__":
    main()
