# Band switch mode study

The dual-band VCO uses one spiral whose inner turns (taps TP and TN) are shorted by an sg13_lv_nmos switch in the high band. The switch sits behind two cap_cmim blocking capacitors, and rppd bias resistors hold its drain and source at BANDB. The decks in this folder check the four cases raised on the first-cut numbers of the tank, using ideal coupled coils and, for the transients, the IHP SG13G2 PSP models at the ss corner. Every figure below is a study value, not a sign-off figure.

## Running the studies

Run `./run.sh` in this folder. It copies the PDK `.spiceinit` (which loads the PSP OSDI model), appends `set num_threads=1`, sets `PDK=ihp-sg13g2` and `PDK_ROOT` (default `/opt/pdk`), and runs each deck as `ngspice -b DECK.sp`. The `name = number` lines of all decks are collected in `logs/results.txt`, the full ngspice output of each deck in `logs/DECK.log`, and the hand figures from `python3 hand.py` in `logs/hand.txt`. No waveform files are written. Everything in `logs/` is regenerated on each run and is not tracked.

| Deck | Content | Run time (s) |
| --- | --- | --- |
| `tank_case1.sp` | Case 1 tank, switch on and off, C_blk sweep, case 4 | 0.47 |
| `tank_case2.sp` | Case 2, tap leads in the switch path | 0.23 |
| `tank_case3.sp` | Case 3 tank, k sweep, retuned coils for larger C_blk | 0.79 |
| `tank_switch_ss.sp` | Case 1 tank with the real switch at ss | 0.21 |
| `pair_ss.sp`, `pair_tt.sp`, `pair_ff.sp` | Small-signal admittance of the cross-coupled pair | 0.11 to 0.13 each |
| `vco_band_change.sp` | Transient, BAND raised at 40 ns | 2.30 |
| `vco_band_on.sp` | Transient, BAND high from the start | 2.08 |
| `vco_band_on_3m8.sp` | As above with a 3.8 mA tail | 2.31 |
| `vco_band_on_seeded.sp` | As above with a 4.83 GHz seed burst | 2.35 |
| `vco_fix_band_change.sp` | Retuned tank with 48 pF, BAND raised at 40 ns | 2.21 |
| `vco_fix_band_on.sp` | Retuned tank with 48 pF, BAND high from the start | 2.35 |
| `vco_fix_band_on_3m8.sp` | As above with a 3.8 mA tail | 2.53 |

The whole run takes about 20 s on one thread. Run times vary by about 10 % between runs.

## Models

The coil (`coil.inc`) is split into two outer and two inner halves so that CT exists. For a differential drive only the totals matter: outer L1, inner L2 and their mutual M, with L_lo = L1 + L2 + 2M. The coupling between the two halves of one coil (`k_half`) sets only the common mode. Series resistance is 3.5 ohm outer and 2.3 ohm inner throughout.

The tank decks drive 1 A AC between A and B with CT at AC ground. The switch is a resistor (1.5 ohm on, 1 Gohm off) between the two blocking capacitors, and both bias resistors (20 kohm) return to AC ground. A resonance is taken where Im Z falls through zero, and the loss conductance there is G = 1/Re Z. Series resonances (Im Z rising through zero, |Z| minimum) are skipped.

The transients (`vco_core.inc`) use two sg13_lv_nmos of w=200u l=0.13u ng=40 with an ideal 2.6 mA tail, an ideal 0.497 pF across A and B (the pair adds 253 fF at ss, so the total stays at 0.75 pF), and the switch as sg13_lv_nmos w=450u l=0.13u ng=90 with ideal capacitors and resistors around it. All transients run at ss and 27 C from the DC operating point, with a 1 mA, 20 ps current kick across the tank at 0.2 ns, a 5 ps step limit and 300 ns stop time. `windows.inc` counts zero crossings of V(A) minus V(B) in 20 ns windows and times the first and last crossing, so the frequency is good to well under 1 MHz.

## Pair strength

The pair conductance is flat from 1.67 to 4.83 GHz to within 0.3 %, so a margin ratio between two modes carries over directly to the pair. The .ac figure agrees with (gm - gds) / 2 from the operating point within 0.5 %.

| Corner, tail | Width (um) | (gm-gds)/2 (mS) | Capacitance at 4.83 GHz (fF) | Deck |
| --- | --- | --- | --- | --- |
| ss, 2.6 mA | 100 | 7.20 | | `pair_ss.sp` |
| ss, 2.6 mA | 160 | 8.24 | 206 | `pair_ss.sp` |
| ss, 2.6 mA | 200 | 8.84 | 253 | `pair_ss.sp` |
| ss, 2.6 mA | 320 | 10.28 | 392 | `pair_ss.sp` |
| ss, 2.6 mA | 640 | 12.88 | 753 | `pair_ss.sp` |
| tt, 2.6 mA | 200 | 8.48 | 258 | `pair_tt.sp` |
| ff, 2.6 mA | 200 | 8.48 | 265 | `pair_ff.sp` |
| ss, 3.8 mA | 200 | 11.53 | 259 | `pair_ss.sp` |

At 1.3 mA a device the pair sits near weak inversion, so (gm - gds) / 2 grows only slowly with width while the pair's capacitance grows in proportion and takes the tank's 0.65 to 0.9 pF. Margin 2 against the 5.61 mS high-band loss of case 1 needs 11.2 mS, which a pair reaches at 2.6 mA only from about 430 um (about 0.5 pF, interpolated), and that leaves little of the tank capacitance for the varactor. The transients use w=200u, which gives margin 1.58 in the high band at 2.6 mA and 2.05 at 3.8 mA.

## Case 1, lower mode with the switch on

Hand values come from `hand.py`, simulated values from `tank_case1.sp` and `tank_switch_ss.sp`.

| Quantity | Claimed | Hand | Simulated |
| --- | --- | --- | --- |
| Switch off, f (GHz) | 2.47 | 2.469 | 2.463 |
| Switch off, G (mS) | | 0.785 | 0.789 |
| Switch on, upper f (GHz) | 4.94 | 4.938 lossless, 4.829 with losses | 4.829 |
| Switch on, upper G (mS) | 5.6 | 5.612 | 5.612 |
| Switch on, lower f (GHz) | 1.67 | 1.667 lossless, 1.670 with losses | 1.670 |
| Switch on, lower G (mS) | 3.1 | 3.124 | 3.124 |
| Lower-mode margin for margin 2 in the high band | 3.6 | 3.59 | 3.59 |
| Real switch at ss, R_on (ohm) | 1.5 | | 1.43 |
| Real switch at ss, upper and lower f (GHz) | | | 4.836 and 1.669 |
| Real switch at ss, upper and lower G (mS) | | | 5.49 and 3.09 |

The claimed frequencies are those of the lossless tank. With the coil and switch losses the upper mode sits 110 MHz lower, below the 4.80 to 5.00 GHz band edge before any tuning. Note also that with the inner turns ideally shorted (no blocking capacitors) this coil gives only 4.01 GHz in closed form (`hand.py`). The 8 pF blocking capacitors are a resonant part of the high-band tank.

The blocking capacitance moves the lower mode as follows (switch on, `tank_case1.sp`).

| C_blk each (pF) | Lower f (GHz) | Lower G (mS) | Upper f (GHz) | Upper G (mS) | Lower-mode margin at high-band margin 2 |
| --- | --- | --- | --- | --- | --- |
| 4 | 1.983 | 1.62 | 5.692 | 10.03 | 12.4 |
| 8 | 1.670 | 3.12 | 4.829 | 5.61 | 3.59 |
| 16 | 1.323 | 6.81 | 4.382 | 3.94 | 1.16 |
| 32 | 1.021 | 14.92 | 4.163 | 3.25 | 0.44 |

### Transients at ss

| Deck | Condition | Window (ns) | f (GHz) | Swing (Vpp diff) |
| --- | --- | --- | --- | --- |
| `vco_band_change.sp` | Low band before the change | 20 to 40 | 2.333 | 3.71 |
| `vco_band_change.sp` | During the change | 180 to 200 | 1.801 | 0.54 |
| `vco_band_change.sp` | End | 280 to 300 | 1.683 | 0.90 |
| `vco_band_on.sp` | BAND high from the start | every window, 20 to 300 | 1.677 | 1.08 |
| `vco_band_on_3m8.sp` | Same, 3.8 mA tail (margin 2.05) | every window, 20 to 300 | 1.676 | 1.51 |
| `vco_band_on_seeded.sp` | Same, 2.6 mA, seeded at 4.83 GHz | every window, 20 to 300 | 4.891 | 0.63 |

After BAND rises the oscillation leaves the low band and settles in the lower mode at 1.68 GHz. The VCO also starts in the lower mode with BAND high from power-up, at 2.6 mA and at 3.8 mA. When the high band is established first by a seed burst it persists for the full 300 ns, so the two switch-on modes are both stable and the one that grows first wins. The broadband kick always lets the lower mode win. Because a fresh start also ends at 1.68 GHz, restarting the tail on a band change does not recover the high band.

The switch closes slowly in `vco_band_change.sp`. BANDB falls to 0 V, but drain and source follow only through 20 kohm and 8 pF (160 ns), so V(sd) is still 0.27 V in the last window and the switch is not yet fully on at 300 ns.

## Case 3, switch resistance and coupling

Hand values come from `hand.py`, simulated values from `tank_case3.sp`. The deck holds L_lo at 5.33 nH with k = 0.6, so M is 0.972 nH instead of 0.97 nH.

| Quantity | Claimed | Hand | Simulated |
| --- | --- | --- | --- |
| L_hi with inner turns shorted (nH) | 1.40 | 1.406 | |
| f_hi without blocking capacitors (GHz) | 4.9 | 4.901 lossless | 4.750 |
| Switch resistance factor (1 + M/L2)^2 | 3.3 | 3.27 | 3.25 |
| 1.5 ohm seen at the port (ohm) | 5 | 4.91 | 4.87 |
| f_hi with 8 pF blocking capacitors (GHz) | 6.4 | 6.398 lossless, 6.06 with losses | 6.413 lossless, 6.072 with losses |
| G at that f_hi (mS) | | 12.6 | 12.7 |
| Lower mode with 8 pF, f (GHz) and G (mS) | | 1.761 and 2.89 | 1.761 and 2.89 |
| k that restores 4.9 GHz with 8 pF | 0.4 | 0.406 | 0.40 to 0.41 |

The k sweep keeps the outer to inner ratio at 2.19 to 1.20 and L_lo at 5.33 nH (switch on, 8 pF, 0.75 pF). L_hi effective is 1/(w^2 C) at f_hi.

| k | f_hi (GHz) | L_hi effective (nH) | G_hi (mS) | Lower f (GHz) | Lower G (mS) |
| --- | --- | --- | --- | --- | --- |
| 0.30 | 4.434 | 1.717 | 4.46 | 1.719 | 3.43 |
| 0.35 | 4.643 | 1.567 | 5.21 | 1.728 | 3.31 |
| 0.40 | 4.871 | 1.423 | 6.12 | 1.736 | 3.21 |
| 0.45 | 5.124 | 1.286 | 7.23 | 1.743 | 3.11 |
| 0.50 | 5.405 | 1.156 | 8.61 | 1.750 | 3.03 |
| 0.55 | 5.719 | 1.032 | 10.38 | 1.756 | 2.96 |
| 0.60 | 6.072 | 0.916 | 12.72 | 1.761 | 2.89 |
| 0.65 | 6.467 | 0.807 | 16.00 | 1.767 | 2.83 |
| 0.70 | 6.894 | 0.711 | 21.12 | 1.772 | 2.78 |

The lower mode is present at every k, with 2.8 to 3.4 mS, always below G_hi.

## Case 2, tap leads in the switch path

The leads from TP and TN to the switch cross the outer turns, the clearance and the ring, so they
add inductance in series with the switch that RC extraction does not give. `tank_case2.sp` puts
50 pH in that path on the plan's coil (L_lo 5.33 nH, outer to inner 2.19 to 1.20), once with the
switch straight across the taps at k = 0.6 and once behind 8 pF blocking capacitors at k = 0.4.
Hand values come from `hand.py`.

| Quantity | Claimed | Hand | Simulated |
| --- | --- | --- | --- |
| One 60 um lead, 5 um wide, 3 um thick (pH) | 25 (50 for two) | 39 | |
| 50 pH seen at the port, k = 0.6 (nH) | 0.17 | 0.164 | |
| High band shift, switch across the taps (MHz) | about -180 | -288 lossless, first order | 4.750 to 4.535 GHz, -215 |
| High band shift, 8 pF at k = 0.4 (MHz) | | | 4.871 to 4.708 GHz, -163 |

The case holds. Two 60 um leads move the high band by 160 to 215 MHz, most of the 200 MHz band.

## Case 4, loss across the high band

`tank_case1.sp` sets the tank capacitance from the coil admittance at each frequency and then finds the resonance. The hand rule is G proportional to 1/f^2.

| Tank | C at 4.8 / 5.4 GHz (fF) | G at 4.8 / 5.2 / 5.4 GHz (mS) | G ratio 4.8 to 5.2 | Margin at 4.8 GHz from 2.1 at 5.2 GHz |
| --- | --- | --- | --- | --- |
| Hand rule | ratio 1.254 | | 1.174 | 1.79 |
| Case 1 coil, 8 pF | 763 / 546 | 5.77 / 3.97 / 3.38 | 1.456 | 1.44 |
| Case 1 coil, no blocking capacitors | 512 / 406 | 1.82 / 1.56 / 1.45 | 1.170 | 1.80 |
| Retuned coil, 48 pF (`tank_case3.sp`) | 781 / 614 | 6.14 / 5.09 / not printed | 1.205 | 1.74 |

With 8 pF the blocking capacitors make the effective high-band inductance fall with frequency, so covering 4.8 to 5.4 GHz needs a capacitance ratio of 1.40 instead of 1.25.

## Verdicts

| Case | Verdict | Reason |
| --- | --- | --- |
| 1 | Holds, and is worse than stated | Lower mode at 1.670 GHz with 3.12 mS against 5.61 mS for the upper mode. The VCO ends there after a band change and also from a fresh start with BAND high. The claimed 4.94 GHz is lossless, the lossy value is 4.83 GHz. |
| 3 | Partly holds | The factor (3.25) and the 4.9 ohm are right. The shift to 6.4 GHz comes from the blocking capacitor reactance, which is scaled by the same factor, not from R_on. With losses f_hi is 6.07 GHz. k = 0.40 does restore 4.87 GHz with 8 pF, but it leaves the lower mode in place. |
| 2 | Holds | 50 pH of lead inductance in the switch path moves the high band by 163 to 215 MHz. |
| 4 | Partly holds | The 1/f^2 rule holds for a coil without blocking capacitors (1.170). With 8 pF in the high band the loss rises faster towards 4.8 GHz, so margin 2.1 at 5.2 GHz becomes 1.44, not 1.8. |

## Suggested fix

The lower mode must have more loss than the pair can supply at any corner. Raising C_blk moves the lower mode down and raises its loss, and k is then reset so that the high band stays at 4.9 GHz with L_lo at 5.33 nH (`tank_case3.sp`, hand values from `hand.py`).

| C_blk each (pF) | k | L1 / L2 / M (nH) | G_hi (mS) | Lower f (GHz) | Lower G (mS) | Lower G over G_hi |
| --- | --- | --- | --- | --- | --- | --- |
| 24 | 0.547 | 2.261 / 1.239 / 0.915 | 5.93 | 1.226 | 9.82 | 1.66 |
| 32 | 0.566 | 2.233 / 1.224 / 0.936 | 5.89 | 1.109 | 13.24 | 2.25 |
| 48 | 0.586 | 2.206 / 1.209 / 0.958 | 5.85 | 0.970 | 20.14 | 3.44 |

A pair with margin 2 in the high band supplies about 11.8 mS, so C_blk must be at least 32 pF. Use 48 pF each with k = 0.586. The lower-mode margin is then 0.58 with margin 2 in the high band, and at the 0.9 cap_cmim corner (43 pF) it lies between the 32 pF and 48 pF rows, still below 1. The 43 pF point itself was not simulated. Each capacitor takes about 32,000 um2 at 1.5 fF/um2.

To keep the bias time constant near 100 ns with 48 pF, the bias resistors drop to 2 kohm. This raises the low-band loss from 0.820 to 0.857 mS (`tank_case3.sp`).

| Deck | Condition | Window (ns) | f (GHz) | Swing (Vpp diff) |
| --- | --- | --- | --- | --- |
| `vco_fix_band_on.sp` | BAND high from the start, 2.6 mA | every window, 20 to 300 | 4.983 | 0.58 |
| `vco_fix_band_on_3m8.sp` | Same, 3.8 mA | every window, 20 to 300 | 5.007 | 0.90 |
| `vco_fix_band_change.sp` | Low band before the change | 20 to 40 | 2.388 | 3.46 |
| `vco_fix_band_change.sp` | During the change | 140 to 160 and 180 to 200 | no oscillation | below 0.1 uV |
| `vco_fix_band_change.sp` | End | 280 to 300 | 4.942 | 0.52 |

With 48 pF the VCO starts in the high band from power-up and after a band change. During the change the oscillation dies while the switch passes through mid resistance, then restarts in the high band. In the simulation the restart grows from numerical residue, in silicon it will grow from noise, so allow for a dead time of the order of 100 ns on a band change.

The larger blocking capacitors do not fix the high-band loss. G_hi stays near 5.9 mS, of which the switch, seen 3.25 times larger at the port, is a large share. The pair reaches margin 2 only at about 3.8 mA, above the 3 mA limit, and at 2.6 mA the high-band swing is 0.58 Vpp, below the required 0.6 Vpp. A wider switch or a smaller transformation factor is needed as well. Note that the high band in the transient runs about 85 MHz above the 4.898 GHz of the tank-only deck, which the tuning range must absorb.

## Other observations

The low-band swing at ss reaches 3.7 Vpp differential with an ideal 2.6 mA tail (`vco_band_change.sp`, 20 to 40 ns). Each drain swings from 0.25 V to 2.16 V, so drain to bulk and drain to gate exceed the 1.6 V limits that the sg13_lv_nmos model declares. The low band will need amplitude control or a lower tail current.

## Not run

No transient was run at tt or ff, or at any temperature other than 27 C. No case was run with extracted parasitics, with the rppd or cap_cmim models (including the MIM bottom-plate capacitance), with a varactor, or with a real tail source. The band change with the plan's 20 kohm bias resistors was not run past 300 ns, so the end state of that switch (V(sd) still 0.27 V) is not shown.
