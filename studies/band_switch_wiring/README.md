# Band switch wiring against its extraction

The band switch reports a hand estimate of the wiring between each blocking capacitor and the
switch's columns (`wiring_sp_ohm`, `wiring_sn_ohm`), and of the switch's diffusion contacts
(`contact_ohm`). This study checks both against Magic's rc extraction of the same cell.

`wiring.py` reads the extracted netlist and Magic's node file from a pex run of signoff. It keeps
the resistors of the nets SP and SN, gives each switch finger an equal share of a 0.7 ohm on-resistance,
and drives 1 A from the gates of the TP capacitor's fingers to those of the TN capacitor, shared
evenly as a uniform displacement current would be. The network is solved at DC. The power in each
resistor is then split by the share of its run that lies between the capacitors' inner edges (the
switch side) or beyond them (the capacitor side). Power over 1 A squared gives a series resistance
for each part.

Magic joins the diffusion contacts (17 ohm a cut) to each finger's terminal, so the switch side
holds contacts and wiring together. That sum is compared with the hand figures, and the script
prints `WIRING AGREES` when both sides lie within a factor of 1.5 either way. Note that the hand
wiring is an upper bound. It counts the plate's cuts between metals as if the stripes had none of
their own, and it leaves out the bridges that join the capacitor's GATE straps to the plate on
Metal2 to Metal5.

## Running it

Run `signoff run signoff/lc_vco.toml --only drc,lvs,pex` first. Then run
`.venv/bin/python studies/band_switch_wiring/wiring.py` (about 10 s), or add
`--cell band_switch_small`. A later signoff run empties its folder, so you can copy it and pass
`--run` with the copy.

## Results

| cell | side | hand wiring (ohm) | hand contacts (ohm) | extracted wiring and contacts (ohm) | extracted / hand |
|---|---|---|---|---|---|
| band_switch | SP | 0.02467 | 0.01349 | 0.02939 | 0.770 |
| band_switch | SN | 0.02456 | 0.01349 | 0.02904 | 0.763 |
| band_switch_small | SP | 0.35099 | 0.24286 | 0.31492 | 0.530 |
| band_switch_small | SN | 0.32141 | 0.24286 | 0.32042 | 0.568 |

In the full-size cell the extraction lies 23 % below the hand sum, and the fingers share the
current evenly (0.70001 ohm against 0.7). The capacitor side, from its fingers to its inner edge,
comes to 0.0196 ohm (TP) and 0.0198 ohm (TN). The small cell fails the factor of 1.5, with the
hand sum 1.8 to 1.9 times the extraction. Its plates hold only 24 TopVia1 cuts each, so the
bridges from the capacitor's straps carry most of the current, and the hand figure leaves them out.
