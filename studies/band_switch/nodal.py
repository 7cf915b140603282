# Second method: modes of the tank from ngspice against a lumped nodal solve
import sys

import numpy as np

import common
import crossings_sweep
import network
from osstank import crossings

CORNER = "ss"
F_LIMIT = 0.02
G_LIMIT = 0.20

# Mode, state and the span it is sought in; without the pair's capacitance the bands sit higher
MODES = (("switch-on mode", "on", (0.45e9, 1.9e9)), ("high band", "on", (3.9e9, 7.5e9)),
         ("low band", "off", (1.9e9, 3.9e9)))


def reim(y):
    return y.real, y.imag


def rising_in(f, y, span):
    found, _ = crossings.find(f, y.real, y.imag)
    inside = [c for c in found if c.sense == "rising" and span[0] <= c.frequency_hz <= span[1]]
    if len(inside) != 1:
        raise RuntimeError(f"{len(inside)} rising crossings in {span[0] / 1e9:.2f} to {span[1] / 1e9:.2f} GHz")
    return inside[0]


def main():
    variant = common.variant_of(description="Tank modes from ngspice against the lumped nodal solve")
    parts = common.load_json(variant, "parts", "parts")
    choice = common.load_json(variant, "choice", "windows")
    jobs, files = crossings_sweep.whole_jobs(variant, parts, choice, "nodal_tank", pair=False, corners=(CORNER,))
    common.run_decks(jobs)

    coil = choice["coil"]
    nominal = choice["nominal_f"]
    measured = parts["corners"][CORNER]
    lines = ["# tank without the pair at ss, varactor at the nominal, chosen split",
             "# ngspice: the whole network with the extracted cells; nodal: six nodes (OUTP, OUTN, TP, TN, SP, SN)",
             "# with the coil of coil.inc, and the lumped parts of parts.py at the solve's frequency: C_b and its",
             "# extracted ESR plus the added resistor, the switch's admittance, SP's and SN's admittance to VSS,",
             "# BAND and BANDB, and the n-well junction on each tap",
             f"# limits: frequency within {F_LIMIT * 100:.0f} %, loss within {G_LIMIT * 100:.0f} %; the last column "
             "solves with the other state's parts", "",
             f"{'mode':<15} {'f_ngspice_GHz':>13} {'f_nodal_GHz':>11} {'df_%':>7} {'G_ngspice_mS':>12} "
             f"{'G_nodal_mS':>10} {'dG_%':>7}  verdict  swapped state: rising crossings in the span"]
    failures = 0
    for name, state, span in MODES:
        sweep = crossings.read_sweep(files[CORNER, state][1.0])
        f = np.array(sweep.frequency_hz)
        keep = (f >= span[0]) & (f <= span[1])
        y_spice = (np.array(sweep.real_s) + 1j * np.array(sweep.imag_s))[keep]
        spice = rising_in(f[keep], y_spice, span)

        grid = np.linspace(span[0], span[1], 2000)
        nodal = rising_in(grid, network.composite(grid, network.LumpedSwitch(measured[state]), None, nominal, **coil), span)
        other = "off" if state == "on" else "on"
        found, _ = crossings.find(grid, *reim(network.composite(grid, network.LumpedSwitch(measured[other]), None,
                                                                 nominal, **coil)))
        swapped = [c for c in found if c.sense == "rising"]
        swapped_text = ", ".join(f"{c.frequency_hz / 1e9:.3f} GHz {c.real_s * 1e3:.2f} mS" for c in swapped) or "none"
        df = nodal.frequency_hz / spice.frequency_hz - 1
        dg = nodal.real_s / spice.real_s - 1
        passed = abs(df) <= F_LIMIT and abs(dg) <= G_LIMIT
        failures += not passed
        lines.append(f"{name:<15} {spice.frequency_hz / 1e9:13.4f} {nodal.frequency_hz / 1e9:11.4f} {df * 100:7.3f} "
                     f"{spice.real_s * 1e3:12.3f} {nodal.real_s * 1e3:10.3f} {dg * 100:7.2f}  {'PASS' if passed else 'FAIL':<7}  "
                     f"{swapped_text}")
        print(lines[-1], flush=True)
    lines += ["", f"NODAL {'PASS' if not failures else 'FAIL'}: {failures} of {len(MODES)} modes outside the limits"]
    common.write_table(variant, "nodal", "nodal.py", lines)
    print(lines[-1], flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
