# High-band tank loss and start-up margin at ss across the band
import math
import sys

import numpy as np

import common
import crossings_sweep
import network
import ports
import windows
from osstank import crossings

TARGETS_HZ = (4.80e9, 4.90e9, 5.00e9)
MARGIN_WANTED = 2.0
CORNER = "ss"

# The study's coil first, then the lower Q that the spiral may reach
Q_WHOLE = (common.COIL["q_whole"], 18.0, 15.0)


def startup_margin(pair_s, loss_s):
    # Divide the pair's negative conductance by the tank's loss; a missing or garbled figure fails
    for name, value in (("pair conductance", pair_s), ("tank loss", loss_s)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    if loss_s <= 0:
        raise ValueError(f"tank loss {loss_s!r} S is not a loss")
    return float(pair_s / loss_s)


def verdict(margin):
    return "PASS" if margin >= MARGIN_WANTED else "FAIL"


def sweep_of(path):
    sweep = crossings.read_sweep(path)
    f = np.array(sweep.frequency_hz)
    return f, np.array(sweep.real_s) + 1j * np.array(sweep.imag_s)


def in_window(f, y, state):
    low, high = network.WINDOWS_HZ[state]
    keep = (f >= low) & (f <= high)
    return f[keep], y[keep]


def rows_of(q_whole, total_path, tank_path, nominal, pair, pair_vss):
    # Bisect the varactor to each target on the run with the pair, then read the tank without it
    f_total, y_total = sweep_of(total_path)
    f_tank, y_tank = sweep_of(tank_path)
    if f_total.shape != f_tank.shape or not np.allclose(f_total, f_tank):
        raise RuntimeError("the runs with and without the pair have different grids")
    w = 2 * np.pi * f_total
    f_band, rest = in_window(f_total, y_total - 1j * w * nominal, "on")
    rows = []
    for target in TARGETS_HZ:
        c_var, _ = network.capacitance_for(target, f_band, rest, "on")
        total = y_total + 1j * w * (c_var - nominal)
        found = network.wanted(*in_window(f_total, total, "on"), "on")
        loss = float(np.interp(found.frequency_hz, f_tank, y_tank.real))
        y_pair = pair.differential(found.frequency_hz)[0]
        check = np.interp(found.frequency_hz, f_total, y_total.real) - y_pair.real
        strength = -pair_vss.differential(found.frequency_hz)[0].real
        margin = startup_margin(strength, loss)
        rows.append({"q": q_whole, "target": target, "c_var": c_var, "f": found.frequency_hz, "loss": loss,
                     "check": check, "pair": -y_pair.real, "pair_vss": strength, "margin": margin})
    return rows


def main():
    variant, resplit = common.variant_and_coil(description="High-band tank loss and start-up margin at ss, "
                                                           "4.80 to 5.00 GHz")
    parts = common.load_json(variant, "parts", "parts")
    choice = windows.resplit_choice(variant, resplit) if resplit else common.load_json(variant, "choice", "windows")

    # Run the network with and without the pair at each whole-coil Q
    jobs, files = [], {}
    for q_whole in Q_WHOLE:
        at_q = dict(choice, coil=dict(choice["coil"], q_whole=q_whole))
        for tag, pair in (("total", True), ("tank", False)):
            more, paths = crossings_sweep.whole_jobs(variant, parts, at_q, f"loss_{tag}_q{q_whole:g}", pair=pair,
                                                    corners=(CORNER,), states=("on",))
            jobs += more
            files[q_whole, tag] = paths[CORNER, "on"][1.0]
    common.run_decks(jobs)
    pair = network.TwoPort(*ports.load(variant, "pair", CORNER))
    pair_vss = network.TwoPort(*ports.load(variant, "pair_vss", CORNER))

    rows = []
    for q_whole in Q_WHOLE:
        rows += rows_of(q_whole, files[q_whole, "total"], files[q_whole, "tank"], choice["nominal_f"], pair, pair_vss)
        for row in rows[-len(TARGETS_HZ):]:
            print(f"Q {q_whole:g}, {row['target'] / 1e9:.2f} GHz: loss {row['loss'] * 1e3:.3f} mS, pair "
                  f"{row['pair_vss'] * 1e3:.3f} mS, margin {row['margin']:.3f} {verdict(row['margin'])}", flush=True)

    coil = choice["coil"]
    lines = ["# Y_tank: the whole network without the pair, from its own ngspice run; Y_total - Y_pair, with",
             "# Y_pair the extracted pair's differential admittance from its two-port run (ports.py), is the check",
             "# varactor: bisection on the wanted crossing of Y_total (pair included) for each frequency",
             f"# coil: l_outer {coil['l_outer'] * 1e9:.4f} nH, l_inner {coil['l_inner'] * 1e9:.4f} nH, "
             f"k {coil['k_coil']:.2f}, Q_whole a whole coil at {common.COIL['f_q_hz'] / 1e9:g} GHz "
             f"({common.COIL['q_whole']:g} is the study's coil)",
             "# pair: 160 um xpair at 2.6 mA, -Re(Y_pair) at the crossing; pair_src with its bulk on its sources as",
             "# xpair ties it (the pair inside the network), pair_vss with its bulk on VSS as in the core",
             f"# margin: pair_vss / Re(Y_tank); the specification's start-up row wants at least {MARGIN_WANTED:g} at ss",
             "",
             f"{'Q_whole':>7} {'target_GHz':>10} {'C_var_pF':>8} {'f_cross_GHz':>11} {'Re(Y_tank)_mS':>13} "
             f"{'Y_total-Y_pair':>14} {'pair_src_mS':>11} {'pair_vss_mS':>11} {'margin':>6}  verdict"]
    for row in rows:
        lines.append(f"{row['q']:7g} {row['target'] / 1e9:10.2f} {row['c_var'] * 1e12:8.4f} {row['f'] / 1e9:11.4f} "
                     f"{row['loss'] * 1e3:13.3f} {row['check'] * 1e3:14.3f} {row['pair'] * 1e3:11.3f} "
                     f"{row['pair_vss'] * 1e3:11.3f} {row['margin']:6.3f}  {verdict(row['margin'])}")

    # Give the least margin at each Q, then the count of points below the row
    lines.append("")
    for q_whole in Q_WHOLE:
        least = min((row for row in rows if row["q"] == q_whole), key=lambda row: row["margin"])
        lines.append(f"Q_whole {q_whole:g}: least margin {least['margin']:.3f} at {least['target'] / 1e9:.2f} GHz, "
                     f"{verdict(least['margin'])}")
    failures = sum(verdict(row["margin"]) == "FAIL" for row in rows)
    lines.append(f"STARTUP {'FAIL' if failures else 'PASS'}: {failures} of {len(rows)} points below a margin of "
                 f"{MARGIN_WANTED:g}")
    common.write_table(variant, "loss_resplit" if resplit else "loss", "loss.py", lines)
    print(lines[-1], flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
