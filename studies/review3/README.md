# Review of the band switch rules

These runs back the third table of the design review, which checked the band switch rules of the
LC VCO design notes. They use ideal coupled coils (outer 2.19 nH, inner 1.22 nH, k 0.6, each
section with Q 12 at 5 GHz) and a 2 kohm differential tank loss for the varactor and buffer,
solved as a nodal network in `tank.py`. The transistor figures come from the PDK's models at ss.
Every figure is a study value with assumed coil losses, not a sign-off figure.

Run `python3 blocking_caps.py` (about 10 s) and `python3 tank_sweep.py` (about 14 s) with numpy.
For the two decks, copy the PDK's `libs.tech/ngspice/.spiceinit` here, add `set num_threads=1`,
and run `PDK=ihp-sg13g2 ngspice -b moscap.sp` and `ngspice -b sw.sp`.

| Figure | Value | Run |
| --- | --- | --- |
| NMOS capacitor, gate to S/D, switch on (V_SD 0) | 12.0 fF/um2 | `moscap.sp` |
| NMOS capacitor, switch off (V_SD 1.2 V): gate to S/D, gate to body | 0.82, 0.90 fF/um2 | `moscap.sp` |
| 450 um switch at ss: on conductance, node capacitance | 0.697 S (1.43 ohm), 0.41 pF | `sw.sp` |
| 48 pF NMOS blocking capacitors (4000 um2 each), switch off: resonances | 1.95 GHz at 1.99 mS, 7.17 GHz at 9.59 mS | `blocking_caps.py` |
| 32 pF NMOS blocking capacitors, switch off: second resonance | 8.11 GHz at 14.51 mS | `blocking_caps.py` |
| 48 pF MIM blocking capacitors, switch on: resonances | 0.95 GHz at 18.75 mS, 4.90 GHz at 6.85 mS | `blocking_caps.py` |
| 48 pF NMOS, tank capacitance 0.9 to 1.2 times: switch-off mode | 7.34 to 6.91 GHz, 8.0 to 13.4 mS | `tank_sweep.py` |

With NMOS blocking capacitors the switch-off tank has a second resonance near 7 GHz. A pair with
margin 2 in the high band (about 14 mS of (gm - gds) / 2 on this tank) can sustain it, and it
pulls the low band from 2.43 to 1.95 GHz at the same tank capacitance.
