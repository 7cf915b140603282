# Coil re-split: inner coils against the worst margin of both bands
import subprocess
import sys

import tank  # sets the paths of the band switch study and the project
import common  # noqa: E402
import network  # noqa: E402
import sizing  # noqa: E402

BAND_SWITCH_RUNS = tank.ROOT / "build" / "study" / "band_switch"
F_HOLD_HZ = 4.9e9


def blocks_of(variant):
    # The band switch study's two-ports, read from its own run folders
    import windows
    moved, common.RUNS = common.RUNS, BAND_SWITCH_RUNS
    try:
        return windows.Blocks(variant)
    finally:
        common.RUNS = moved


def reference_capacitor(blocks):
    # Varactor that puts the first cut's high band at 4.90 GHz at tt, as windows.py takes it
    first = {key: common.COIL[key] for key in ("l_outer", "l_inner", "k_coil")}
    grid = network.window_grid("on")
    c_ref, _ = network.capacitance_for(F_HOLD_HZ, grid, blocks.total(grid, "tt", "on", **first), "on")
    return c_ref


def high_band(blocks, coil, c_ref):
    grid = network.window_grid("on")
    found = network.wanted(grid, blocks.total(grid, "tt", "on", c_ref, **coil), "on")
    if found is None:
        raise RuntimeError(f"no wanted high-band crossing for l_outer {coil['l_outer'] * 1e9:.4f} nH")
    return found.frequency_hz


def hold_outer(blocks, l_inner, k_coil, c_ref, f_hold_hz):
    # Outer coil that keeps the high band at f_hold_hz at tt on the reference varactor, by bisection
    low, high = 1.0e-9, 3.5e-9
    for _ in range(40):
        middle = (low + high) / 2
        coil = {"l_outer": middle, "l_inner": l_inner, "k_coil": k_coil}
        if high_band(blocks, coil, c_ref) > f_hold_hz:
            low = middle
        else:
            high = middle
    l_outer = (low + high) / 2
    if not 1.01e-9 < l_outer < 3.49e-9:
        raise RuntimeError(f"l_inner {l_inner * 1e9:.4f} nH: no outer coil from 1 to 3.5 nH holds the high band")
    return l_outer


def band_shift(blocks, coil, c_ref):
    # Low band's crossing over the high band's at tt, both on the reference varactor
    found = {}
    for state in ("on", "off"):
        grid = network.window_grid(state)
        wanted = network.wanted(grid, blocks.total(grid, "tt", state, c_ref, **coil), state)
        if wanted is None:
            raise RuntimeError(f"no wanted crossing with the switch {state} for l_inner {coil['l_inner'] * 1e9:.4f} nH")
        found[state] = wanted.frequency_hz
    return found["off"] / found["on"]


def edge_loss(blocks, coil):
    # High band's tank loss at ss with the varactor at the 4.80 GHz edge
    import windows
    edges, _, _ = windows.band_windows(blocks, coil)
    _, loss, _ = windows.high_band_loss(blocks, coil, edges["ss", "on"]["c_bottom"])
    return loss


def predicted_worst(found, offsets, shift):
    # Worst margin of a measured table with the low band moved by shift and both bands re-centred together
    moved = {key: [(vtune, f_hz * (1 + shift if key[1] == "low" else 1)) for vtune, f_hz in rows]
             for key, rows in found.items()}

    def study(scale):
        return sizing.Study({key: [(v, f * scale) for v, f in rows] for key, rows in moved.items()}, offsets)

    low, high = 0.8, 1.25
    for _ in range(60):
        middle = (low + high) / 2
        balance = study(middle)
        if balance.worst_margin("bottom") > balance.worst_margin("top"):
            low = middle
        else:
            high = middle
    centred = study((low + high) / 2)
    return min(centred.worst_margin("bottom"), centred.worst_margin("top"))


class Split:
    def __init__(self, l_outer, l_inner, k_coil, resonances=None, offsets=None, error=None):
        self.l_outer, self.l_inner, self.k_coil = l_outer, l_inner, k_coil
        self.error = error
        self.study = None
        self.c_fix_ff = None
        if error is None:
            try:
                found = sizing.read_resonances(resonances)
                self.study = sizing.Study(found, offsets)
                fixed = [line.split() for line in resonances.read_text().splitlines() if line.startswith("c_fix_fF")]
                if len(fixed) != 1 or len(fixed[0]) != 2:
                    raise sizing.TableError(f"{resonances}: no single c_fix_fF line")
                self.c_fix_ff = float(fixed[0][1])
            except (sizing.TableError, ValueError) as failure:
                self.error = str(failure)
                self.study = None

    def worst(self):
        # Least margin over both edges, bands and corners; a split without figures has none
        if self.study is None:
            return None
        return min(self.study.worst_margin("bottom"), self.study.worst_margin("top"))


def swept_shift(found, reference):
    # Low over high band at tt and VTUNE 0.6 V of a swept table, against the same ratio of the reference table
    def ratio(table):
        middle = dict(table["tt", "low"])[0.6] / dict(table["tt", "high"])[0.6]
        return middle
    return ratio(found) / ratio(reference)


def pick(splits):
    # The split of the largest worst margin; a split without figures is never picked
    scored = [split for split in splits if split.worst() is not None]
    if not scored:
        raise RuntimeError("no split has figures")
    return max(scored, key=lambda split: split.worst())


def table(splits, picked, offsets_path, command):
    lines = [f"# offsets from {offsets_path}, as sizing.py takes them; every split centred by its own fixed capacitor",
             "# l_outer: the outer coil that keeps the high band at 4.90 GHz at tt on the band switch study's reference",
             "# varactor (two-port network of windows.py); worst: least of every bottom and top margin",
             "# margins in %, as sizing.py gives them (bottom edge over lowest frequency - 1, highest over top edge - 1)",
             f"{'Li_nH':>6} {'Lo_nH':>7} {'k':>5} {'c_fix_fF':>8} {'hi_bot':>6} {'hi_top':>6} {'lo_bot':>6} "
             f"{'lo_top':>6} {'hi_given':>8} {'hi_need':>7} {'lo_given':>8} {'lo_need':>7} {'worst':>6}  verdict"]
    for split in sorted(splits, key=lambda split: split.l_inner):
        head = f"{split.l_inner * 1e9:6.4f} {split.l_outer * 1e9:7.4f} {split.k_coil:5.2f}"
        if split.study is None:
            lines.append(f"{head} no figures: {split.error}")
            continue
        study = split.study
        margins = {}
        for band in sizing.BANDS:
            for edge in ("bottom", "top"):
                margins[band, edge] = study.worst_margin(edge, bands=(band,)) * 100
        lines.append(f"{head} {split.c_fix_ff:8.2f} {margins['high', 'bottom']:6.2f} {margins['high', 'top']:6.2f} "
                     f"{margins['low', 'bottom']:6.2f} {margins['low', 'top']:6.2f} "
                     f"{study.least_given('high')[0]:8.4f} {study.needed('high'):7.4f} "
                     f"{study.least_given('low')[0]:8.4f} {study.needed('low'):7.4f} {split.worst() * 100:6.2f}  "
                     f"{'PASS' if study.passed() else 'FAIL'}")
    lines += ["", f"picked: l_inner {picked.l_inner * 1e9:.4f} nH, l_outer {picked.l_outer * 1e9:.4f} nH, "
                  f"k {picked.k_coil:.2f}, worst margin {picked.worst() * 100:.2f} %, "
                  f"SIZING {'PASS' if picked.study.passed() else 'FAIL'}"]
    return lines


def main():
    def extra(parser):
        parser.add_argument("--l-inner-nh", required=True, help="comma-separated inner coils")
        parser.add_argument("--k-coil", type=float, default=tank.COILS["chosen"]["k_coil"])
        parser.add_argument("--offsets", required=True, help="closed-loop table whose offsets enter every split")
        parser.add_argument("--reuse", action="store_true", help="re-centre on the Y files of the last sweeps")
        parser.add_argument("--predict-nh", default="", help="comma-separated inner coils to predict without a sweep")
        parser.add_argument("--reference", default="results/resonance_chosen_real.txt",
                            help="swept table of the chosen coil that the predictions move")

    args = tank.options("Re-split the coil and judge each split with sizing.py", extra)
    offsets = sizing.read_offsets(args.offsets)
    inner = [float(text) * 1e-9 for text in args.l_inner_nh.split(",")]

    # Outer coil of each split from the band switch study's two-ports
    blocks = blocks_of(args.variant)
    c_ref = reference_capacitor(blocks)
    chosen = tank.COILS["chosen"]
    check = hold_outer(blocks, chosen["l_inner"], chosen["k_coil"], c_ref, F_HOLD_HZ)
    print(f"reference varactor {c_ref * 1e12:.4f} pF; chosen coil held at {check * 1e9:.4f} nH "
          f"against {chosen['l_outer'] * 1e9:.4f} nH", flush=True)
    splits = []
    for l_inner in inner:
        l_outer = round(hold_outer(blocks, l_inner, args.k_coil, c_ref, F_HOLD_HZ) * 1e9, 4)
        print(f"l_inner {l_inner * 1e9:.4f} nH: l_outer {l_outer:.4f} nH", flush=True)

        # Sweep and centre, then judge with the same offsets
        options = [f"--{args.variant}", "--l-outer-nh", f"{l_outer:.4f}", "--l-inner-nh", f"{l_inner * 1e9:.4f}",
                   "--k-coil", f"{args.k_coil:g}", "--offsets", args.offsets]
        if args.tag:
            options += ["--tag", args.tag]
        if args.reuse:
            options.append("--reuse")
        name = tank.resplit_name(l_outer, round(l_inner * 1e9, 4), args.k_coil)
        resonances = tank.RESULTS / f"resonance_{name}_{args.name}.txt"
        print("running: python3 sweep.py " + " ".join(options), flush=True)
        run = subprocess.run([sys.executable, "sweep.py", *options], cwd=tank.HERE)
        if run.returncode != 0:
            splits.append(Split(l_outer * 1e-9, l_inner, args.k_coil, error=f"sweep.py exit {run.returncode}"))
            continue
        judged = subprocess.run([sys.executable, "sizing.py", str(resonances.relative_to(tank.HERE)), "--offsets",
                                 args.offsets, "--out", f"results/sizing_{name}_{args.name}.txt"], cwd=tank.HERE)
        if judged.returncode > 1:
            splits.append(Split(l_outer * 1e-9, l_inner, args.k_coil, error=f"sizing.py exit {judged.returncode}"))
            continue
        splits.append(Split(l_outer * 1e-9, l_inner, args.k_coil, resonances, offsets))

    picked = pick(splits)
    lines = table(splits, picked, args.offsets, args.command)

    # Predict every split from the chosen coil's swept table and the two-port shift of the low band
    reference = sizing.read_resonances(args.reference)
    base = band_shift(blocks, chosen, c_ref)
    swept = {round(split.l_inner * 1e9, 4): split for split in splits}
    predict = sorted({round(float(text), 4) for text in args.predict_nh.split(",") if text} | set(swept))
    lines += ["", f"prediction: the low band of {args.reference} moved by the two-port shift (low over high band at",
              "tt on the reference varactor, against the chosen coil), re-centred together; swept: the figures above;",
              "loss: two-port Re(Y_tank) at ss with the ideal varactor at the 4.80 GHz edge, as windows.py gives it",
              f"{'Li_nH':>6} {'Lo_nH':>7} {'shift_%':>7} {'pred_worst':>10} {'loss_mS':>7} {'swept_worst':>11} "
              f"{'swept_shift_%':>13}"]
    for l_inner_nh in predict:
        l_outer = hold_outer(blocks, l_inner_nh * 1e-9, args.k_coil, c_ref, F_HOLD_HZ)
        coil = {"l_outer": l_outer, "l_inner": l_inner_nh * 1e-9, "k_coil": args.k_coil}
        shift = band_shift(blocks, coil, c_ref) / base - 1
        loss = edge_loss(blocks, coil)
        text = (f"{l_inner_nh:6.4f} {l_outer * 1e9:7.4f} {shift * 100:7.2f} "
                f"{predicted_worst(reference, offsets, shift) * 100:10.2f} {loss * 1e3:7.3f}")
        split = swept.get(l_inner_nh)
        if split is not None and split.study is not None:
            text += f" {split.worst() * 100:11.2f} {(swept_shift(split.study.found, reference) - 1) * 100:13.2f}"
        lines.append(text)
    lines.insert(0, f"# {tank.describe(args)}; reference varactor {c_ref * 1e12:.4f} pF, chosen coil held at "
                    f"{check * 1e9:.4f} nH against {chosen['l_outer'] * 1e9:.4f} nH")
    tank.write_table(f"resplit_{args.name}", "resplit.py", args.command, lines)
    missing = [split for split in splits if split.study is None]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
