# High-band tank loss at ss with the drawn varactor branch, from a sweep's resonance table
import argparse
import sys
from pathlib import Path

import numpy as np

import tank  # sets the paths of the band switch study and the project
import common  # noqa: E402
import network  # noqa: E402
import sizing  # noqa: E402

CORNER = "ss"
TARGETS_HZ = (4.80e9, 4.90e9, 5.00e9)
BUDGET_S = (4.5e-3, 5.2e-3)
BAND_SWITCH_RUNS = tank.ROOT / "build" / "study" / "band_switch"


def read_total(path):
    # Crossing frequency and Re(Y_tank + Y_pair) of every VTUNE at ss in the high band
    path = Path(path)
    sizing.read_resonances(path)
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == CORNER and fields[1] == "high":
            rows.append((float(fields[3]) * 1e9, float(fields[4]) * 1e-3))
    return np.array(rows)


def pair_conductance(variant):
    # Re(Y_pair) of the extracted pair at ss, from the band switch study's two-port run
    import ports
    moved, common.RUNS = common.RUNS, BAND_SWITCH_RUNS
    try:
        pair = network.TwoPort(*ports.load(variant, "pair", CORNER))
    finally:
        common.RUNS = moved
    return lambda f_hz: pair.differential(np.atleast_1d(f_hz))[0].real


def losses(rows, pair_real):
    # Tank loss at each target: Re(Y_total) - Re(Y_pair) at each crossing, interpolated in frequency
    f_hz, total = rows[:, 0], rows[:, 1]
    order = np.argsort(f_hz)
    f_hz, total = f_hz[order], total[order]
    if np.any(np.diff(f_hz) <= 0):
        raise ValueError("two VTUNE steps share one crossing frequency")
    loss = total - np.array([pair_real(f) for f in f_hz])
    found = []
    for target in TARGETS_HZ:
        if not f_hz[0] <= target <= f_hz[-1]:
            raise ValueError(f"{target / 1e9:.2f} GHz lies outside the swept {f_hz[0] / 1e9:.4f} to "
                             f"{f_hz[-1] / 1e9:.4f} GHz")
        value = float(np.interp(target, f_hz, loss))
        found.append((target, value, -float(pair_real(target))))
    return found


def within(loss_s):
    return loss_s <= BUDGET_S[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 loss_drawn.py",
                                     description="High-band tank loss at ss with the drawn varactor branch")
    parser.add_argument("resonances", help="resonance table written by sweep.py")
    parser.add_argument("--variant", choices=("real", "standin"), default="real")
    parser.add_argument("--out", help="name of the table in results/")
    args = parser.parse_args(argv)
    command = " ".join(["python3 loss_drawn.py"] + list(argv if argv is not None else sys.argv[1:]))
    rows = read_total(args.resonances)
    found = losses(rows, pair_conductance(args.variant))

    lines = [f"# resonances: {args.resonances}, ss, high band",
             "# loss: Re(Y_tank + Y_pair) at each VTUNE's crossing less Re(Y_pair) of the band switch study's pair",
             "# two-port at the same frequency, interpolated to the target; the varactor is the drawn branch",
             "# (extracted varactor_array, cmim_array and rppd_array), no buffer load",
             f"# budget: {BUDGET_S[0] * 1e3:.1f} to {BUDGET_S[1] * 1e3:.1f} mS; the loss must not exceed "
             f"{BUDGET_S[1] * 1e3:.1f} mS",
             f"{'target_GHz':>10} {'Re(Y_tank)_mS':>13} {'-Re(Y_pair)_mS':>14} {'pair/loss':>9}  verdict"]
    failures = 0
    for target, loss, pair in found:
        passed = within(loss)
        failures += not passed
        note = "" if loss >= BUDGET_S[0] else ", below the budget's floor"
        lines.append(f"{target / 1e9:10.2f} {loss * 1e3:13.3f} {pair * 1e3:14.3f} {pair / loss:9.3f}  "
                     f"{'PASS' if passed else 'FAIL'}{note}")
        print(lines[-1], flush=True)
    lines.append(f"{failures} of {len(TARGETS_HZ)} points exceed {BUDGET_S[1] * 1e3:.1f} mS")
    if args.out:
        tank.write_table(args.out, "loss_drawn.py", command, lines)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
