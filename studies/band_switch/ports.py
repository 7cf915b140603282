# Two-ports of the switch block and the pair at each corner and state
import numpy as np

import common
import netlists

# Pair two-ports: xpair as extracted (bulk on the sources through its ring), and with its bulk on VSS
PAIRS = {"pair": "the sources", "pair_vss": "VSS"}


def port_folder(variant, block, corner, state=None):
    return common.RUNS / variant / (f"ports_{block}_{corner}" + (f"_{state}" if state else ""))


def load(variant, block, corner, state=None):
    # Read a two-port that make ports wrote
    folder = port_folder(variant, block, corner, state)
    paths = [folder / "ports_1.txt", folder / "ports_2.txt"]
    if not all(path.is_file() for path in paths):
        raise RuntimeError(f"{folder} holds no two-port; run make -C studies/band_switch ports VARIANT={variant}")
    return netlists.read_ports(paths)


def main():
    variant = common.variant_of(description="Two-ports of the switch block and the pair over 0.3 to 15 GHz")
    parts = common.load_json(variant, "parts", "parts")
    jobs = []
    for corner in common.CORNERS:
        for state in netlists.STATES:
            folder = common.variant_folder(variant, f"ports_switch_{corner}_{state}")
            r_add = parts["corners"][corner][state]["r_add_ohm"]
            lines, _ = netlists.ports_deck(variant, folder, corner, "switch", state, r_add)
            jobs.append((f"switch block {corner} {state}", folder, lines))
        for block in PAIRS:
            folder = common.variant_folder(variant, f"ports_{block}_{corner}")
            lines, _ = netlists.ports_deck(variant, folder, corner, block)
            jobs.append((f"{block} {corner}", folder, lines))
    common.run_decks(jobs)

    # Check every two-port reads back on one grid
    for corner in common.CORNERS:
        for state in netlists.STATES:
            f, y = load(variant, "switch", corner, state)
            print(f"switch block {corner} {state}: {f.size} points, Y11 at 2.4 GHz "
                  f"{np.interp(2.4e9, f, y[:, 0, 0].real) * 1e3:.3f} mS", flush=True)
        for block, bulk in PAIRS.items():
            f, y = load(variant, block, corner)
            diff = (y[:, 0, 0] - y[:, 0, 1] - y[:, 1, 0] + y[:, 1, 1]) / 4
            print(f"pair {corner}, bulk on {bulk}: -Re(Y_diff) at 2.4 GHz {-np.interp(2.4e9, f, diff.real) * 1e3:.3f} mS, "
                  f"at 4.8 GHz {-np.interp(4.8e9, f, diff.real) * 1e3:.3f} mS", flush=True)


if __name__ == "__main__":
    main()
