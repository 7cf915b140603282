# Whole-coil Q of the study's coil and the high band's loss against k_half
import math
import sys

import numpy as np

import common
import crossings_sweep
import loss
import netlists

K_HALVES = (0.3, 0.5, 0.7)
CORNER = "ss"
FORMER_HALF_Q = 15.0
Q_TOLERANCE = 1e-4


def former_q_whole(k_half):
    # Q 15 on each half's own inductance is Q 15 (1 + k_half) for the whole coil
    return FORMER_HALF_Q * (1 + k_half)


def holds(found, name, inductance, q_whole):
    # Hold one whole coil's L and Q to the hand values; a missing figure fails
    missing = [key for key in (f"l_{name}_nh", f"q_{name}") if key not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the coil run")
    return (abs(found[f"q_{name}"] / q_whole - 1) <= Q_TOLERANCE
            and abs(found[f"l_{name}_nh"] / (inductance * 1e9) - 1) <= Q_TOLERANCE)


def whole_coils(coil, folder_name):
    # Read L, R and Q of each whole coil from one ngspice run
    with common.own_folder(folder_name) as folder:
        return common.figures(common.run_ngspice(folder, netlists.whole_coil_deck(coil)), folder_name)


def main():
    variant = common.variant_of(description="Whole-coil Q and the high band's loss against k_half")
    parts = common.load_json(variant, "parts", "parts")
    choice = common.load_json(variant, "choice", "windows")
    chosen = choice["coil"]
    f_q = common.COIL["f_q_hz"]
    q_whole = common.COIL["q_whole"]

    # Measure each whole coil alone and compare with the hand values
    lines = [f"# whole coils of coil.inc alone at {f_q / 1e9:g} GHz (ngspice .ac, 1 A through one coil, none in the "
             "other); Q = Im Z / Re Z",
             f"# hand: L as given, Q = q_whole = {q_whole:g}, R = w L / Q; former rule: Q {FORMER_HALF_Q:g} on each "
             "half's own inductance, which is Q 15 (1 + k_half) a whole coil",
             f"# coil: l_outer {chosen['l_outer'] * 1e9:.4f} nH, l_inner {chosen['l_inner'] * 1e9:.4f} nH, "
             f"k {chosen['k_coil']:.2f}", "",
             f"{'k_half':>6} {'coil':<6} {'L_nH':>7} {'R_ohm':>7} {'Q':>7} {'hand_Q':>6} {'hand_R':>7} "
             f"{'former_Q':>8}  verdict"]
    failures = 0
    for k_half in K_HALVES:
        found = whole_coils(dict(chosen, k_half=k_half), f"coil_q_{k_half:g}")
        for name in ("outer", "inner"):
            inductance = chosen[f"l_{name}"]
            hand_r = 2 * math.pi * f_q * inductance / q_whole
            passed = holds(found, name, inductance, q_whole)
            failures += not passed
            lines.append(f"{k_half:6.2f} {name:<6} {found[f'l_{name}_nh']:7.4f} {found[f'r_{name}_ohm']:7.4f} "
                         f"{found[f'q_{name}']:7.3f} {q_whole:6g} {hand_r:7.4f} {former_q_whole(k_half):8.2f}  "
                         f"{'PASS' if passed else 'FAIL'}")
            print(lines[-1], flush=True)

    # Read the high band's tank loss at each k_half, with the whole-coil Q and with the former rule
    cases = [(k_half, q_whole, "whole") for k_half in K_HALVES]
    cases += [(k_half, former_q_whole(k_half), "former") for k_half in K_HALVES]
    jobs, files = [], {}
    for k_half, q, rule in cases:
        at_case = dict(choice, coil=dict(chosen, k_half=k_half, q_whole=q))
        more, paths = crossings_sweep.whole_jobs(variant, parts, at_case, f"coil_loss_{rule}_k{k_half:g}", pair=False,
                                                corners=(CORNER,), states=("on",))
        jobs += more
        files[k_half, rule] = paths[CORNER, "on"][1.0]
    common.run_decks(jobs)

    lines += ["", f"# high band's tank loss Re(Y_tank) at {CORNER}, switch on, whole network without the pair (as loss.py);",
              "# an ideal varactor adds no real part, so the loss at a frequency holds for any varactor",
              f"{'k_half':>6} {'rule':<7} {'Q_whole':>7} " + " ".join(f"{f'{f / 1e9:.2f}GHz_mS':>11}" for f in loss.TARGETS_HZ)]
    spread = {}
    for k_half, q, rule in cases:
        f, y = loss.sweep_of(files[k_half, rule])
        values = [float(np.interp(target, f, y.real)) for target in loss.TARGETS_HZ]
        spread.setdefault(rule, []).append(values)
        lines.append(f"{k_half:6.2f} {rule:<7} {q:7.2f} " + " ".join(f"{value * 1e3:11.3f}" for value in values))
        print(lines[-1], flush=True)
    for rule in ("whole", "former"):
        table = np.array(spread[rule])
        lines.append(f"{rule}: loss spread over k_half {(table.max(axis=0) / table.min(axis=0) - 1).max() * 100:.3f} %")
    lines += ["", f"COIL {'FAIL' if failures else 'PASS'}: {failures} of {2 * len(K_HALVES)} whole coils away from "
                  f"the hand L and Q by more than {Q_TOLERANCE:.0e}"]
    common.write_table(variant, "coil", "coil.py", lines)
    print(lines[-1], flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
