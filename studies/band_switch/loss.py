# High-band tank loss at ss across the band
import numpy as np

import common
import crossings_sweep
import network
import ports
import windows
from osstank import crossings

TARGETS_HZ = (4.80e9, 4.90e9, 5.00e9)
BUDGET_S = (4.5e-3, 5.2e-3)
CORNER = "ss"


def sweep_of(path):
    sweep = crossings.read_sweep(path)
    f = np.array(sweep.frequency_hz)
    return f, np.array(sweep.real_s) + 1j * np.array(sweep.imag_s)


def in_window(f, y, state):
    low, high = network.WINDOWS_HZ[state]
    keep = (f >= low) & (f <= high)
    return f[keep], y[keep]


def main():
    variant, resplit = common.variant_and_coil(description="High-band tank loss at ss, 4.80 to 5.00 GHz")
    parts = common.load_json(variant, "parts", "parts")
    choice = windows.resplit_choice(variant, resplit) if resplit else common.load_json(variant, "choice", "windows")
    jobs, total_files = crossings_sweep.whole_jobs(variant, parts, choice, "loss_total", corners=(CORNER,), states=("on",))
    tank_jobs, tank_files = crossings_sweep.whole_jobs(variant, parts, choice, "loss_tank", pair=False,
                                                       corners=(CORNER,), states=("on",))
    common.run_decks(jobs + tank_jobs)
    pair = network.TwoPort(*ports.load(variant, "pair", CORNER))

    nominal = choice["nominal_f"]
    f_total, y_total = sweep_of(total_files[CORNER, "on"][1.0])
    f_tank, y_tank = sweep_of(tank_files[CORNER, "on"][1.0])
    if f_total.shape != f_tank.shape or not np.allclose(f_total, f_tank):
        raise RuntimeError("the runs with and without the pair have different grids")
    w = 2 * np.pi * f_total
    f_band, rest = in_window(f_total, y_total - 1j * w * nominal, "on")

    coil = choice["coil"]
    lines = ["# Y_tank: the whole network without the pair, from its own ngspice run; Y_total - Y_pair, with",
             "# Y_pair the extracted pair's differential admittance from its two-port run (ports.py), is the check",
             "# varactor: bisection on the wanted crossing of Y_total (pair included) for each frequency",
             f"# coil: l_outer {coil['l_outer'] * 1e9:.4f} nH, l_inner {coil['l_inner'] * 1e9:.4f} nH, k {coil['k_coil']:.2f}",
             f"# budget: {BUDGET_S[0] * 1e3:.1f} to {BUDGET_S[1] * 1e3:.1f} mS; the loss must not exceed "
             f"{BUDGET_S[1] * 1e3:.1f} mS", "",
             f"{'target_GHz':>10} {'C_var_pF':>8} {'f_cross_GHz':>11} {'Re(Y_tank)_mS':>13} {'Y_total-Y_pair':>14} "
             f"{'-Re(Y_pair)_mS':>14} {'pair/loss':>9}  verdict"]
    failures = 0
    for target in TARGETS_HZ:
        c_var, _ = network.capacitance_for(target, f_band, rest, "on")
        total = y_total + 1j * w * (c_var - nominal)
        found = network.wanted(*in_window(f_total, total, "on"), "on")
        loss = np.interp(found.frequency_hz, f_tank, y_tank.real)
        y_pair = pair.differential(found.frequency_hz)[0]
        check = np.interp(found.frequency_hz, f_total, y_total.real) - y_pair.real
        passed = loss <= BUDGET_S[1]
        failures += not passed
        note = "" if loss >= BUDGET_S[0] else ", below the budget's floor"
        lines.append(f"{target / 1e9:10.2f} {c_var * 1e12:8.4f} {found.frequency_hz / 1e9:11.4f} {loss * 1e3:13.3f} "
                     f"{check * 1e3:14.3f} {-y_pair.real * 1e3:14.3f} {-y_pair.real / loss:9.3f}  "
                     f"{'PASS' if passed else 'FAIL'}{note}")
        print(lines[-1], flush=True)
    lines += ["", "pair/loss is the small-signal start-up margin, -Re(Y_pair) / Re(Y_tank) at the crossing (the",
              "specification's start-up row wants 2.0 at ss)",
              f"{failures} of {len(TARGETS_HZ)} points exceed {BUDGET_S[1] * 1e3:.1f} mS"]
    common.write_table(variant, "loss_resplit" if resplit else "loss", "loss.py", lines)


if __name__ == "__main__":
    main()
