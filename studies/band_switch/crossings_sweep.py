# Every crossing of the whole network in both states, at every varactor setting and corner
import numpy as np

import common
import netlists
import network
import windows
from osstank import crossings


def whole_jobs(variant, parts, choice, tag, pair=True, skin=False, corners=common.CORNERS, states=netlists.STATES):
    # One ngspice run a corner and state; the other varactor settings are added to its Y
    jobs, files = [], {}
    for corner in corners:
        for state in states:
            folder = common.variant_folder(variant, f"{tag}_{corner}_{state}")
            lines, paths = netlists.network_deck(
                variant, folder, corner, state, parts["corners"][corner][state]["r_add_ohm"], choice["nominal_f"],
                scales=windows.SCALES, pair=pair, coil=choice["coil"], skin=skin)
            jobs.append((f"{tag} {corner} {state}", folder, lines))
            files[corner, state] = paths
    return jobs, files


def main():
    variant = common.variant_of(description="Crossings of Y = I / (V(OUTP) - V(OUTN)) of the whole network")
    parts = common.load_json(variant, "parts", "parts")
    choice = common.load_json(variant, "choice", "windows")
    jobs, files = whole_jobs(variant, parts, choice, "whole")
    logs = common.run_decks(jobs)
    blocks = windows.Blocks(variant)

    coil = choice["coil"]
    lines = ["# Y = I / (V(OUTP) - V(OUTN)) of coils, band_switch, added resistors, junctions, ideal varactor",
             "# (one capacitor from OUTP to OUTN), 2 kohm from OUTP to OUTN for varactor and buffer loss, and the",
             "# extracted xpair on an ideal 2.6 mA tail into its VSS port (sources and ring ride together, so the",
             "# pair has no body effect)",
             f"# coil: l_outer {coil['l_outer'] * 1e9:.4f} nH, l_inner {coil['l_inner'] * 1e9:.4f} nH, "
             f"k {coil['k_coil']:.2f}, {common.q_text(coil)}; "
             f"varactor nominal {choice['nominal_f'] * 1e12:.4f} pF",
             f"# grid: ac dec {netlists.PER_DECADE} from 0.3 to 15 GHz ({{points}} points to {{f_last}} GHz, steps of "
             f"{(10 ** (1 / netlists.PER_DECADE) - 1) * 100:.3f} %); one ngspice run a corner and state at the",
             "# nominal, each other setting added to Y as j w (s - 1) C_nominal, exact for a branch across the port",
             "# wanted windows: low band (switch off) 1.9 to 3.1 GHz, high band (switch on) 3.9 to 6.1 GHz",
             "# verdict from osstank.crossings: one rising crossing in the window, the pair sustains it, and every",
             "# other crossing has a positive real part", ""]
    lines.append(f"{'corner':<6} {'state':<5} {'scale':>5} {'kind':<8} {'sense':<7} {'f_GHz':>8} {'Re(Y)_mS':>10}  role")
    failures, checks = [], []
    for (corner, state), paths in files.items():
        figures = common.figures(logs[f"whole {corner} {state}"])
        for scale, path in paths.items():
            sweep = crossings.read_sweep(path)
            found, poles = crossings.find(sweep.frequency_hz, sweep.real_s, sweep.imag_s, sweep.path)
            verdict = crossings.judge(found, *network.WINDOWS_HZ[state])
            rows = [(c.frequency_hz, c.sense, "crossing", f"{c.real_s * 1e3:10.3f}", crossings.role(c, verdict))
                    for c in found]
            rows += [(p.frequency_hz, "falling", "pole", f"{p.resistance_ohm:8.3f} ohm", "series resonance") for p in poles]
            for f_hz, sense, kind, value, role in sorted(rows):
                lines.append(f"{corner:<6} {state:<5} {scale:5.2f} {kind:<8} {sense:<7} {f_hz / 1e9:8.4f} {value:>10}  {role}")
            text = "PASS" if verdict.passed else "FAIL: " + "; ".join(verdict.reasons)
            lines.append(f"{corner:<6} {state:<5} {scale:5.2f} verdict {text}")
            if not verdict.passed:
                failures.append(f"{corner} {state} {scale:.2f}: {'; '.join(verdict.reasons)}")

            # Compare the wanted crossing with the two-port composite once a corner and state
            if scale == 1.0 and verdict.wanted is not None:
                grid = network.window_grid(state)
                predicted = network.wanted(grid, blocks.total(grid, corner, state, choice["nominal_f"], **coil), state)
                checks.append((corner, state, verdict.wanted, predicted))
        lines.append(f"{corner:<6} {state:<5} op: v(SP) {figures['op_v_xbs_sp']:.4f} V, v(TP) {figures['op_v_tp']:.4f} V, "
                     f"v(OUTP) {figures['op_v_outp']:.4f} V, pair sources {figures['op_v_pvss']:.4f} V")

    lines += ["", "two-port composite (windows.py) against this run, wanted crossing at the nominal:",
              f"{'corner':<6} {'state':<5} {'f_whole_GHz':>11} {'f_composite':>11} {'df_%':>7} {'G_whole_mS':>10} "
              f"{'G_composite':>11}"]
    for corner, state, whole, predicted in checks:
        lines.append(f"{corner:<6} {state:<5} {whole.frequency_hz / 1e9:11.4f} {predicted.frequency_hz / 1e9:11.4f} "
                     f"{(predicted.frequency_hz / whole.frequency_hz - 1) * 100:7.3f} {whole.real_s * 1e3:10.3f} "
                     f"{predicted.real_s * 1e3:11.3f}")
    lines += ["", f"{len(failures)} of {sum(len(p) for p in files.values())} cases fail"] + [f"fail: {text}" for text in failures]
    lines = [line.format(points=len(sweep.frequency_hz), f_last=f"{sweep.frequency_hz[-1] / 1e9:.3f}")
             if line.startswith("# grid") else line for line in lines]
    common.write_table(variant, "crossings", "crossings_sweep.py", lines)


if __name__ == "__main__":
    main()
