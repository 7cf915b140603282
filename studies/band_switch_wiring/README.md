# Band switch wiring against its extraction

The band switch reports a hand estimate of the wiring between each blocking capacitor and the
switch's columns (`wiring_sp_ohm`, `wiring_sn_ohm`), and of the switch's diffusion contacts
(`contact_ohm`). This study checks both against Magic's rc extraction of the same cell, and sums
the wiring capacitance that the extraction puts between SP and SN.

`wiring.py` reads the extracted netlist and Magic's node file from a pex run of signoff. It keeps
the resistors of the nets SP and SN, gives each switch finger an equal share of a 0.7 ohm
on-resistance, and drives 1 A from the gates of the TP capacitor's fingers to those of the TN
capacitor, shared evenly as a uniform displacement current would be. The network is solved at DC.
The power in each resistor is then split by the share of its run that lies between the
capacitors' inner edges (the switch side) or beyond them (the capacitor side). Power over 1 A
squared gives a series resistance for each part.

Magic joins the diffusion contacts (17 ohm a cut) to each finger's terminal, so the switch side
holds contacts and wiring together. That sum is compared with the hand figures, and the script
prints `WIRING AGREES` when both sides lie within a factor of 1.5 either way. The hand wiring
takes two feeds into each plate in parallel: bridges from the capacitor's GATE straps on Metal2 to
Metal5, and TopMetal1 through TopVia1.

## Running it

Run `signoff run signoff/lc_vco.toml --only drc,lvs,pex` first. Then run
`.venv/bin/python studies/band_switch_wiring/wiring.py` (about 10 s), or add
`--cell band_switch_small`. A later signoff run empties its folder, so you can copy it and pass
`--run` with the copy.

## Results

| cell | side | hand wiring (ohm) | hand contacts (ohm) | extracted wiring and contacts (ohm) | extracted / hand |
|---|---|---|---|---|---|
| band_switch | SP | 0.02059 | 0.01349 | 0.03662 | 1.075 |
| band_switch | SN | 0.02044 | 0.01349 | 0.03632 | 1.070 |
| band_switch_small | SP | 0.32028 | 0.24286 | 0.51034 | 0.906 |
| band_switch_small | SN | 0.27816 | 0.24286 | 0.40313 | 0.774 |

The fingers share the current evenly (0.70002 ohm against 0.7 in the full-size cell). The
capacitor side, from its fingers to its inner edge, comes to 0.0214 ohm (TP) and 0.0215 ohm (TN).

The extraction puts 263.8 fF of wiring capacitance between SP and SN in the full-size cell and
14.9 fF in the small one. The switch's stripes run on Metal1 and Metal2 only over the diffusion,
0.21 um wide. An earlier arrangement (commit f05c1f7) ran stripes of 0.27 um on Metal1 to Metal5
there. It gave 895.0 fF between SP and SN and 0.02939 ohm (SP) and 0.02904 ohm (SN) of wiring and
contacts by the same script. The 0.63 pF that it added across the off switch would sit across the
inner turns in the low band, so the lower capacitance was chosen for about 7 mohm more a side.
