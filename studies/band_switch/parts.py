# Parts of the switch block and the pair at each corner and state
import numpy as np

import common
import netlists

DC_NAMES = ("r_sq_ohm", "pair_gm_ms", "pair_gds_ms", "pair_vs", "switch_leak_ua", "pair_vss_gm_ms", "pair_vss_gds_ms",
            "pair_vss_vs")
TABLE_HZ = (0.9e9, 2.4e9, 4.9e9)


def lumped(folder):
    # Turn the two drives into branch admittances at each frequency
    f, (cap, tap_vss, unit, well) = common.read_columns(folder / "parts_tp.txt", 4)
    f_b, (switch, bias, gate, node_vss, cap_back) = common.read_columns(folder / "parts_sp.txt", 5)
    if f.shape != f_b.shape or not np.allclose(f, f_b):
        raise RuntimeError(f"{folder}: the two drives have different grids")
    w = 2 * np.pi * f
    both = lambda y: [[value.real, value.imag] for value in y]
    return {"f_hz": f.tolist(), "cap_y": both(cap), "tap_vss_y": both(tap_vss), "unit_y": both(-unit),
            "well_y": both(-well), "switch_y": both(switch), "bias_y": both(bias), "gate_y": both(gate),
            "node_vss_y": both(node_vss), "cap_back_y": both(cap_back), "w": w.tolist()}


def complex_of(pairs):
    values = np.array(pairs)
    return values[:, 0] + 1j * values[:, 1]


def at(data, key, f_hz):
    # Interpolate a branch admittance at f_hz
    f = np.array(data["f_hz"])
    if not f[0] <= f_hz <= f[-1]:
        raise ValueError(f"{f_hz / 1e9:.3f} GHz lies outside the parts sweep {f[0] / 1e9:.1f} to {f[-1] / 1e9:.1f} GHz")
    y = complex_of(data[key])
    return np.interp(f_hz, f, y.real) + 1j * np.interp(f_hz, f, y.imag)


def main():
    variant = common.variant_of(description="Measure the switch block's parts and the pair at tt, ss and ff")
    drawn = netlists.drawn(variant)
    jobs = []
    for corner in common.CORNERS:
        for state in netlists.STATES:
            folder = common.variant_folder(variant, f"parts_{corner}_{state}")
            jobs.append((f"parts {corner} {state}", folder, netlists.parts_deck(variant, folder, corner, state)))
    logs = common.run_decks(jobs)

    # Collect op figures and lumped branches
    result = {"drawn": drawn.__dict__, "corners": {}}
    for name, folder, _ in jobs:
        _, corner, state = name.split()
        figures = common.figures(logs[name], str(folder / "run.log"))
        missing = [key for key in DC_NAMES if key not in figures]
        if missing:
            raise RuntimeError(f"{folder}/run.log lacks {', '.join(missing)}")
        entry = {key: figures[key] for key in DC_NAMES}
        entry.update(lumped(folder))
        result["corners"].setdefault(corner, {})[state] = entry

    # Add the series resistor from the channel sheet of the on state
    for corner, states in result["corners"].items():
        r_sq = states["on"]["r_sq_ohm"]
        for state, entry in states.items():
            entry["r_add_ohm"] = netlists.added_resistance(drawn, r_sq, state)
            entry["r_channel_ohm"] = entry["r_add_ohm"] - netlists.added_resistance(drawn, r_sq, "off")
    common.save_json(variant, "parts", result)

    lines = [f"# drawn: gate {drawn.gate_area_um2:g} um2 of {drawn.fingers:g} fingers {drawn.finger_w_um:g} x "
             f"{drawn.gate_l_um:g} um, n-well {drawn.nwell_area_um2:g} um2 and {drawn.nwell_edge_um:g} um of edge, "
             f"R_poly {drawn.r_poly_ohm_sq:g} ohm/sq; switch {drawn.switch_w_um:g} / {drawn.switch_l_um:g} um, "
             f"{drawn.switch_fingers} fingers",
             "# every node of the cell held by a source at its state's bias (TP, TN 1.2 V; SP, SN 0 V on, 1.2 V off),",
             "# one node driven at a time; 27 C",
             "# C_b, ESR_ext: blocking capacitor from TP to SP (extracted, so the contacts are in ESR_ext)",
             "# R_add: added series resistor, R_sq l^2/(12 A) when on plus R_poly W_f^2/(3 A); ESR = ESR_ext + R_add",
             "# switch: admittance SP to SN as G and C; node: SP to VSS and BAND; bias: SP to BANDB",
             "# junction: ddnwpsub at the drawn n-well area and edge, 1.2 V reverse",
             "# pair: one sg13_lv_nmos of xpair as drawn, drains at 1.2 V, 1.3 mA each, bulk on the source as xpair",
             "# ties it (columns gm, gds) or on VSS as in the core (columns gm_vss, gds_vss)",
             ""]
    header = (f"{'corner':<6} {'state':<5} {'f_GHz':>5} {'C_b_pF':>7} {'ESR_ext':>8} {'R_add':>7} {'ESR':>7} "
              f"{'sw_mS':>8} {'sw_fF':>7} {'node_fF':>7} {'node_uS':>7} {'bias_kohm':>9} {'well_fF':>7}")
    lines.append(header)
    for corner, states in result["corners"].items():
        for state, entry in states.items():
            for f_hz in TABLE_HZ:
                w = 2 * np.pi * f_hz
                cap = at(entry, "cap_y", f_hz)
                z = 1 / cap
                switch = at(entry, "switch_y", f_hz)
                node = at(entry, "node_vss_y", f_hz) + at(entry, "gate_y", f_hz)
                bias = at(entry, "bias_y", f_hz)
                well = at(entry, "well_y", f_hz)
                lines.append(f"{corner:<6} {state:<5} {f_hz / 1e9:5.1f} {-1e12 / (w * z.imag):7.2f} {z.real:8.4f} "
                             f"{entry['r_add_ohm']:7.4f} {z.real + entry['r_add_ohm']:7.4f} {switch.real * 1e3:8.1f} "
                             f"{switch.imag / w * 1e15:7.1f} {node.imag / w * 1e15:7.1f} {node.real * 1e6:7.2f} "
                             f"{1e-3 / bias.real:9.2f} {well.imag / w * 1e15:7.1f}")
    lines += ["", f"{'corner':<6} {'R_sq_ohm':>9} {'C_on_fF/um2':>11} {'C_off_fF/um2':>12} {'leak_uA':>8} "
              f"{'R_on_ohm':>8} {'gm_mS':>7} {'gds_mS':>7} {'(gm-gds)/2':>10} {'gm_vss':>7} {'gds_vss':>7} "
              f"{'(gm-gds)/2':>10} {'V_S':>6} {'V_S_vss':>7}"]
    for corner, states in result["corners"].items():
        on, off = states["on"], states["off"]
        area = netlists.unit_area_um2(drawn)
        cpa = [at(entry, "unit_y", 2.4e9).imag / (2 * np.pi * 2.4e9) / area * 1e15 for entry in (on, off)]
        r_on = 1 / at(on, "switch_y", 2.4e9).real
        half = (on["pair_gm_ms"] - on["pair_gds_ms"]) / 2
        half_vss = (on["pair_vss_gm_ms"] - on["pair_vss_gds_ms"]) / 2
        lines.append(f"{corner:<6} {on['r_sq_ohm']:9.0f} {cpa[0]:11.3f} {cpa[1]:12.3f} {on['switch_leak_ua']:8.3f} "
                     f"{r_on:8.4f} {on['pair_gm_ms']:7.2f} {on['pair_gds_ms']:7.3f} {half:10.3f} "
                     f"{on['pair_vss_gm_ms']:7.2f} {on['pair_vss_gds_ms']:7.3f} {half_vss:10.3f} {on['pair_vs']:6.3f} "
                     f"{on['pair_vss_vs']:7.3f}")
    lines += ["", "# C per gate area at 2.4 GHz from a 100 um2 unit of the same fingers; leak: gate current of one",
              "# capacitor in the on state (DC into SP); R_on = 1/Re(Y) of the switch at 2.4 GHz"]
    common.write_table(variant, "parts", "parts.py", lines)


if __name__ == "__main__":
    main()
