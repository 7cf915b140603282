# Varactor windows of both bands at every corner, and the coil split that one varactor covers
import itertools

import numpy as np

import common
import netlists
import network
import ports

VARACTOR_RANGE = 1.2 / 0.9
RATIOS = tuple(round(0.35 + 0.025 * step, 3) for step in range(17))
COUPLINGS = tuple(round(0.50 + 0.025 * step, 3) for step in range(9))
HOLD_GRID_HZ = np.linspace(2.6e9, 12e9, 4000)
DETAIL_ROWS = 10
F_HOLD_HZ = 4.9e9
LOSS_LIMIT_S = 5.2e-3
SWITCH_ON_GRID_HZ = np.linspace(0.35e9, 1.85e9, 1500)
SCALES = tuple(round(0.9 + 0.05 * step, 2) for step in range(7))


class Blocks:
    # Measured two-ports of one variant, at every corner and state
    def __init__(self, variant):
        self.switch = {(corner, state): network.TwoPort(*ports.load(variant, "switch", corner, state))
                       for corner in common.CORNERS for state in netlists.STATES}
        self.pair = {corner: network.TwoPort(*ports.load(variant, "pair", corner)) for corner in common.CORNERS}
        self.pair_vss = {corner: network.TwoPort(*ports.load(variant, "pair_vss", corner)) for corner in common.CORNERS}

    def total(self, f_hz, corner, state, c_var_f=0.0, pair=True, **coil):
        return network.composite(f_hz, self.switch[corner, state], self.pair[corner] if pair else None,
                                 c_var_f, netlists.LOSS_OHM, **coil)


def band_windows(blocks, coil):
    # Varactor for each band edge, by bisection on the small-signal crossing with the pair
    windows = {}
    for corner in common.CORNERS:
        for state in netlists.STATES:
            grid = network.window_grid(state)
            rest = blocks.total(grid, corner, state, **coil)
            f_bottom, f_top = network.EDGES_HZ[state]
            c_top, closed_top = network.capacitance_for(f_top, grid, rest, state)
            c_bottom, closed_bottom = network.capacitance_for(f_bottom, grid, rest, state)
            windows[corner, state] = {"c_top": c_top, "c_bottom": c_bottom,
                                      "check": max(abs(c_top / closed_top - 1), abs(c_bottom / closed_bottom - 1))}
    low = min(window["c_top"] for window in windows.values())
    high = max(window["c_bottom"] for window in windows.values())
    return windows, low, high


def hold_band(blocks, ratio, coupling, c_ref_f, corner="tt"):
    # Scale the coil so that the high band sits at F_HOLD_HZ on the reference varactor; the high band is
    # the lowest rising crossing above 2.6 GHz, which lies above the switch-on mode and the low band
    low, high = 0.4, 2.5
    for _ in range(40):
        scale = (low + high) / 2
        coil = split_coil(ratio, coupling, scale)
        y = blocks.total(HOLD_GRID_HZ, corner, "on", c_ref_f, **coil)
        found, _ = network.crossings.find(HOLD_GRID_HZ, y.real, y.imag)
        rising = [c for c in found if c.sense == "rising"]
        if rising and rising[0].frequency_hz > F_HOLD_HZ:
            low = scale
        else:
            high = scale
    coil = split_coil(ratio, coupling, (low + high) / 2)
    if not 0.41 < coil["l_outer"] / common.COIL["l_outer"] < 2.49:
        raise RuntimeError(f"no scale holds the high band at {F_HOLD_HZ / 1e9:g} GHz")
    return coil


def resplit_choice(variant, coil):
    # Choice record of a re-split: its coil and its nominal varactor, union bottom / 0.9 as main() takes it
    _, low, _ = band_windows(Blocks(variant), coil)
    return {"coil": coil, "nominal_f": low / 0.9}


def split_coil(ratio, coupling, scale):
    l_outer = common.COIL["l_outer"] * scale
    return {"l_outer": l_outer, "l_inner": l_outer * ratio, "k_coil": coupling}


def high_band_loss(blocks, coil, c_var_f, corner="ss"):
    # Tank loss at the wanted crossing of the whole network, and the pair with its bulk on VSS there
    grid = network.window_grid("on")
    found = network.wanted(grid, blocks.total(grid, corner, "on", c_var_f, **coil), "on")
    tank = blocks.total(np.array([found.frequency_hz]), corner, "on", c_var_f, pair=False, **coil)[0].real
    pair = -blocks.pair_vss[corner].differential(found.frequency_hz)[0].real
    return found.frequency_hz, tank, pair


def switch_on_mode(blocks, coil, nominal_f, corner="ff"):
    # Least ratio of the switch-on mode's tank loss to the pair's (gm - gds)/2, over the varactor range
    worst = None
    for scale in SCALES:
        tank = blocks.total(SWITCH_ON_GRID_HZ, corner, "on", nominal_f * scale, pair=False, **coil)
        found, _ = network.crossings.find(SWITCH_ON_GRID_HZ, tank.real, tank.imag)
        rising = [c for c in found if c.sense == "rising"]
        if not rising:
            continue
        mode = rising[0]
        pair = -blocks.pair[corner].differential(mode.frequency_hz)[0].real
        ratio = mode.real_s / pair
        if worst is None or ratio < worst[0]:
            worst = (ratio, mode.frequency_hz, mode.real_s, pair)
    return worst


def matrix(rows, cell):
    # Lay out one figure of every split with l_inner/l_outer down and k across
    by_split = {(row[0], row[1]): row for row in rows}
    lines = [f"{'Li/Lo':>6} " + " ".join(f"{coupling:>6.3f}" for coupling in COUPLINGS)]
    for ratio in RATIOS:
        cells = []
        for coupling in COUPLINGS:
            row = by_split.get((ratio, coupling))
            cells.append(cell(row) if row and row[2] is not None else f"{'-':>6}")
        lines.append(f"{ratio:6.3f} " + " ".join(cells))
    return lines


def window_lines(windows, low, high):
    lines = [f"{'corner':<6} {'band':<5} {'C(top edge)_pF':>14} {'C(bottom edge)_pF':>17} {'ratio':>6} {'bisect/closed':>13}"]
    for (corner, state), window in windows.items():
        band = "high" if state == "on" else "low"
        lines.append(f"{corner:<6} {band:<5} {window['c_top'] * 1e12:14.4f} {window['c_bottom'] * 1e12:17.4f} "
                     f"{window['c_bottom'] / window['c_top']:6.4f} {window['check']:13.1e}")
    ratio = high / low
    lines.append(f"union {low * 1e12:.4f} to {high * 1e12:.4f} pF, ratio {ratio:.4f}, "
                 f"room {VARACTOR_RANGE / ratio:.4f} against {VARACTOR_RANGE:.4f}")
    return lines


def main():
    variant = common.variant_of(description="Band windows of the varactor and the coil split")
    blocks = Blocks(variant)
    first = {key: common.COIL[key] for key in ("l_outer", "l_inner", "k_coil")}

    # Find the first cut's windows and its reference varactor for the high band at 4.9 GHz, tt
    print("progress: first-cut windows", flush=True)
    windows, low, high = band_windows(blocks, first)
    grid = network.window_grid("on")
    c_ref, _ = network.capacitance_for(F_HOLD_HZ, grid, blocks.total(grid, "tt", "on", **first), "on")
    lines = ["# varactor: an ideal capacitor from OUTP to OUTN; the pair (xpair as drawn, bulk on its sources), 2 kohm,",
             "# junctions and added resistors are in the network; two-ports of the switch block and of the pair from",
             "# ngspice (ports.py), coil solved in Python as coil.inc draws it; bisection on the wanted crossing",
             "# (pair included), checked against C = -Im(Y_rest)/w at the edge (column bisect/closed)",
             "# edges: low band 2.40/2.48 GHz (switch off), high band 4.80/5.00 GHz (switch on)", "",
             f"first cut: l_outer {first['l_outer'] * 1e9:.3f} nH, l_inner {first['l_inner'] * 1e9:.3f} nH, "
             f"k {first['k_coil']:.2f}, {common.q_text()}"]
    lines += window_lines(windows, low, high)
    lines += [f"reference varactor: {c_ref * 1e12:.4f} pF puts the high band at 4.90 GHz at tt", ""]

    # Sweep the split, holding the high band at 4.9 GHz at tt on the reference varactor
    first_ratio = round(first["l_inner"] / first["l_outer"], 4)
    rows = []
    for ratio, coupling in [(first_ratio, first["k_coil"])] + list(itertools.product(RATIOS, COUPLINGS)):
        try:
            coil = hold_band(blocks, ratio, coupling, c_ref)
            split_windows, split_low, split_high = band_windows(blocks, coil)
        except RuntimeError as error:
            print(f"split {ratio} {coupling}: {error}", flush=True)
            rows.append((ratio, coupling, None, None, None, None))
            continue
        nominal = split_low / 0.9
        f_loss, loss, pair = high_band_loss(blocks, coil, split_windows["ss", "on"]["c_bottom"])
        mode = switch_on_mode(blocks, coil, nominal)
        rows.append((ratio, coupling, coil, split_low, split_high, (f_loss, loss, pair, mode)))
        print(f"split {ratio} {coupling}: scale {coil['l_outer'] / common.COIL['l_outer']:.4f}, "
              f"ratio {split_high / split_low:.4f}, loss {loss * 1e3:.3f} mS", flush=True)

    lines += ["coil splits (l_inner/l_outer down, k across), each scaled so that the high band sits at 4.90 GHz",
              "at tt on the reference varactor; '-' where no scale holds it", "",
              "room: 1.3333 / union ratio (above 1 fits one varactor)"]
    lines += matrix(rows[1:], lambda row: f"{VARACTOR_RANGE * row[3] / row[4]:6.3f}")
    lines += ["", "loss_mS: Re(Y_tank) at ss with the varactor at the 4.80 GHz edge"]
    lines += matrix(rows[1:], lambda row: f"{row[5][1] * 1e3:6.3f}")
    lines += ["", f"the first cut and the {DETAIL_ROWS} splits with the most room",
              "pair: -Re(Y_pair) at ss at 4.80 GHz with the pair's bulk on VSS; on_mode: least Re(Y_tank) / -Re(Y_pair)",
              "of the switch-on mode at ff over 0.90 to 1.20 of the split's nominal, the pair's bulk on its sources",
              f"{'Li/Lo':>6} {'k':>6} {'Lo_nH':>6} {'Li_nH':>6} {'union_pF':>15} {'ratio':>6} {'room':>6} "
              f"{'loss_mS':>7} {'pair_mS':>7} {'on_mode_GHz':>11} {'on_ratio':>8}"]
    fitted = [row for row in rows[1:] if row[2] is not None]
    if not fitted:
        raise SystemExit("no split holds the high band")
    fitted.sort(key=lambda row: row[3] / row[4], reverse=True)
    for ratio, coupling, coil, split_low, split_high, extra in [rows[0]] + fitted[:DETAIL_ROWS]:
        f_loss, loss, pair, mode = extra
        mode_text = f"{mode[1] / 1e9:11.3f} {mode[0]:8.3f}" if mode else f"{'none':>11} {'':>8}"
        lines.append(f"{ratio:6.3f} {coupling:6.3f} {coil['l_outer'] * 1e9:6.3f} {coil['l_inner'] * 1e9:6.3f} "
                     f"{split_low * 1e12:7.4f}-{split_high * 1e12:7.4f} {split_high / split_low:6.4f} "
                     f"{VARACTOR_RANGE / (split_high / split_low):6.4f} {loss * 1e3:7.3f} {pair * 1e3:7.3f} {mode_text}")

    # Name the split of least loss among those within 1 % of the most room, beside the choice
    ridge = [row for row in fitted if row[3] / row[4] >= 0.99 * fitted[0][3] / fitted[0][4]]
    least = min(ridge, key=lambda row: row[5][1])
    lines += ["", f"within 1 % of the most room, the least loss at 4.80 GHz is {least[5][1] * 1e3:.3f} mS at "
                  f"l_inner/l_outer {least[0]:.3f}, k {least[1]:.3f} (room {VARACTOR_RANGE * least[3] / least[4]:.4f}, "
                  f"start-up margin {least[5][2] / least[5][1]:.3f} with the pair's bulk on VSS)"]

    # Choose the split with the most room
    ratio, coupling, coil, split_low, split_high, extra = fitted[0]
    nominal = split_low / 0.9
    chosen_windows, _, _ = band_windows(blocks, coil)
    lines += ["", f"chosen: l_inner/l_outer {ratio:.3f}, k {coupling:.2f} (l_outer {coil['l_outer'] * 1e9:.4f} nH, "
                  f"l_inner {coil['l_inner'] * 1e9:.4f} nH), the most room"]
    lines += window_lines(chosen_windows, split_low, split_high)
    fits = split_high <= 1.2 * nominal * (1 + 1e-9)
    lines += [f"nominal varactor {nominal * 1e12:.4f} pF (union bottom / 0.9); 0.9 to 1.2 of it spans "
              f"{0.9 * nominal * 1e12:.4f} to {1.2 * nominal * 1e12:.4f} pF, "
              f"{'covering' if fits else 'NOT covering'} the union"]
    common.save_json(variant, "choice", {"coil": coil, "nominal_f": nominal, "fits": bool(fits), "c_ref_f": c_ref,
                                         "first_nominal_f": low / 0.9})
    common.write_table(variant, "windows", "windows.py", lines)


if __name__ == "__main__":
    main()
