# Switch-on mode near 0.9 GHz at ff against the pair, with a fixed-Q and a skin-effect coil
import numpy as np

import common
import crossings_sweep
import netlists
import network
import nodal
import ports
import windows
from osstank import crossings

CORNER = "ff"
RULE = 1.2
MODE_HZ = (0.4e9, 1.9e9)


def mode_of(path):
    # The rising crossing below the low band's window, from a whole run's file
    sweep = crossings.read_sweep(path)
    try:
        return nodal.rising_in(sweep.frequency_hz, np.asarray(sweep.real_s) + 1j * np.asarray(sweep.imag_s), MODE_HZ)
    except RuntimeError as error:
        raise RuntimeError(f"{path}: {error}") from None


def main():
    variant, resplit = common.variant_and_coil(description="Switch-on mode near 0.9 GHz against (gm - gds) / 2 at ff")
    parts = common.load_json(variant, "parts", "parts")
    choice = windows.resplit_choice(variant, resplit) if resplit else common.load_json(variant, "choice", "windows")
    coil = choice["coil"]

    # Check the skin coil's resistance against the skin formula
    folder = common.variant_folder(variant, "coil_check")
    check = common.figures(common.run_ngspice(folder, netlists.coil_check_deck(coil)))
    thickness_um, rho = netlists.topmetal2()
    f_q = common.COIL["f_q_hz"]
    formula = {tag: netlists.skin_ratio(f, thickness_um, rho) / netlists.skin_ratio(f_q, thickness_um, rho)
               for tag, f in (("0g9", 0.9e9), ("4g9", 4.9e9))}

    jobs = []
    files = {}
    for skin in (False, True):
        for pair in (True, False):
            tag = f"mode_{'skin' if skin else 'fixed'}_{'total' if pair else 'tank'}"
            more, paths = crossings_sweep.whole_jobs(variant, parts, choice, tag, pair=pair, skin=skin,
                                                    corners=(CORNER,), states=("on",))
            jobs += more
            files[skin, pair] = paths[CORNER, "on"]
    common.run_decks(jobs)
    pair_port = network.TwoPort(*ports.load(variant, "pair", CORNER))
    op = parts["corners"][CORNER]["on"]
    half_op = (op["pair_gm_ms"] - op["pair_gds_ms"]) / 2e3

    lines = [f"# whole network at ff, switch on, {'re-split' if resplit else 'chosen split'}, varactor 0.90 to 1.20 of the nominal; Y_tank from a",
             "# run without the pair; the mode is the rising crossing of Y_tank between 0.4 and 1.9 GHz",
             f"# pair: -Re(Y_pair) of the extracted pair at the mode (two-port run), and (gm - gds)/2 = "
             f"{half_op * 1e3:.3f} mS from the .op of one drawn device (gm {op['pair_gm_ms']:.3f} mS, "
             f"gds {op['pair_gds_ms']:.3f} mS)",
             f"# rule: Re(Y_tank) >= {RULE} (gm - gds)/2 at ff, judged on -Re(Y_pair) at the mode",
             f"# skin coil: each half an R-L ladder ({netlists.SKIN_RUNGS} rungs) in series with the coupled inductor,",
             f"# fitted to t/delta / (1 - exp(-t/delta)) of TopMetal2 ({thickness_um:g} um, {rho * 1e9:.1f} nohm m),",
             f"# equal to the fixed coil at {f_q / 1e9:g} GHz", "",
             "coil resistance A to B (taps open), ngspice:",
             f"{'coil':<6} {'R_0.9GHz_ohm':>12} {'R_4.9GHz_ohm':>12} {'L_0.9GHz_nH':>11} {'L_4.9GHz_nH':>11}"]
    for name in ("fixed", "skin"):
        lines.append(f"{name:<6} {check[f'r_{name}_0g9_ohm']:12.4f} {check[f'r_{name}_4g9_ohm']:12.4f} "
                     f"{check[f'l_{name}_0g9_nh']:11.4f} {check[f'l_{name}_4g9_nh']:11.4f}")
    for tag, f_text in (("0g9", "0.9"), ("4g9", "4.9")):
        lines.append(f"skin / fixed at {f_text} GHz: ngspice {check[f'r_skin_{tag}_ohm'] / check[f'r_fixed_{tag}_ohm']:.4f}, "
                     f"formula {formula[tag]:.4f}")
    lines += ["", f"{'coil':<6} {'scale':>5} {'f_mode_GHz':>10} {'Re(Y_tank)_mS':>13} {'-Re(Y_pair)_mS':>14} "
                  f"{'ratio':>6} {'ratio_op':>8} {'f_total_GHz':>11} {'Re(Y_total)_mS':>14}  verdict"]
    failures = 0
    for skin in (False, True):
        for scale in windows.SCALES:
            mode = mode_of(files[skin, False][scale])
            total = mode_of(files[skin, True][scale])
            pair = -pair_port.differential(mode.frequency_hz)[0].real
            ratio = mode.real_s / pair
            passed = ratio >= RULE
            failures += not passed
            lines.append(f"{'skin' if skin else 'fixed':<6} {scale:5.2f} {mode.frequency_hz / 1e9:10.4f} "
                         f"{mode.real_s * 1e3:13.3f} {pair * 1e3:14.3f} {ratio:6.3f} {mode.real_s / half_op:8.3f} "
                         f"{total.frequency_hz / 1e9:11.4f} {total.real_s * 1e3:14.3f}  {'PASS' if passed else 'FAIL'}")
            print(lines[-1], flush=True)
    lines += ["", f"{failures} of {2 * len(windows.SCALES)} cases below {RULE} times the pair"]
    if resplit:
        lines.insert(0, f"# re-split: l_outer {coil['l_outer'] * 1e9:.4f} nH, l_inner {coil['l_inner'] * 1e9:.4f} nH, "
                        f"k {coil['k_coil']:.2f}, nominal varactor {choice['nominal_f'] * 1e12:.4f} pF")
    common.write_table(variant, "switch_on_mode_resplit" if resplit else "switch_on_mode", "switch_on_mode.py", lines)


if __name__ == "__main__":
    main()
