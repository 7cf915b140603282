# osstank

osstank draws layout primitives for the IHP SG13G2 PDK, and its goal is two oscillators built
from them. The central block is to be a dual-band cross-coupled NMOS LC VCO with a bottom tail
source. Its single spiral gives the low band (2.40 to 2.48 GHz) with every turn in the tank and
the high band (4.80 to 5.00 GHz) when a DC-blocked sg13_lv_nmos switch shorts the inner turns. A
current-starved ring VCO beside it is to be the wide-range calibration clock. The supply is
1.2 V, and every row of the specification must hold at the tt, ss and ff corners after
extraction.

Today the library holds the 14 primitive cells listed below, each signed off in DRC, LVS and
extraction, and three planted faults that signoff catches. The spiral, the LC VCO core, the whole
LC VCO and the ring VCO are not built yet, so every row of the specification is still open.
signoff/pending lists each open row with its reason, and `make test` prints it.

Every primitive is a Python generator. A parameter dataclass is checked against the kit's rules,
drawn into build/gds/CELL.gds with IHP's SG13_dev PCells for the transistors, and netlisted into
cells/CELL.spice from the same object. A generator returns its cell, its ports and its bounding
area, and it refuses a parameter that cannot be drawn legally with a message that names the
parameter and the rule.

## Cells

| cell | contents | ports |
|---|---|---|
| xpair | common-centroid cross-coupled pair of sg13_lv_nmos, 2-finger units in ABBA groups, dummies at both ends, closed p+ guard ring | OUTP, OUTN (Metal3), VSS (Metal1) |
| xpair_small | the same generator at 1 um fingers, 4 fingers a device | OUTP, OUTN, VSS |
| cmim_array | 3 pF coupling capacitor, 2 x 2 cap_cmim units of 22.3 um, plates strapped by one Metal5 and one TopMetal1 sheet | PLUS (TopMetal1, top plate), MINUS (Metal5) |
| cmim_array_small | 0.3 pF, 1 x 2 units of 10 um | PLUS, MINUS |
| rppd_array | 30 kohm bias resistor, 10 straight rppd units of 5.63 x 0.5 um in series, closed p+ ring | A, B (Metal1 heads), VSS (Metal1 ring, the bulk) |
| rppd_array_small | 4 kohm, 3 units of 2.35 x 0.5 um | A, B, VSS |
| mos_cap_array | 64 pF band switch blocking capacitor, sized at 12.3 fF/um2 (inversion at tt): 18 rows of 116 sg13_lv_pmos fingers of 5 x 0.5 um in one n-well, an ntap1 strip between row pairs, Metal2 to Metal5 straps under TopMetal1 spines | GATE, TAP (TopMetal1) |
| mos_cap_array_small | 1.5 pF, 2 rows of 25 fingers | GATE, TAP |
| band_switch | DC-blocked sg13_lv_nmos switch of 180 fingers of 5 x 0.13 um (900 um) between two 64 pF mos_cap_array blocking capacitors, with a 20 kohm rppd bias resistor from each switch node to BANDB, closed p+ ring | TP, TN (TopMetal1, outer edges), BAND (Metal3), BANDB (Metal2), VSS (Metal1) |
| band_switch_small | the same generator with a 50 um switch, 1.5 pF capacitors and 4 kohm resistors | TP, TN, BAND, BANDB, VSS |
| tail_mirror | 1:8 tail mirror of sg13_lv_nmos units of 4 fingers of 5 x 1 um in one row, DBBBBABBBBD with the diode-connected reference at the centre, closed p+ guard ring | IREF, IOUT (Metal3), VSS (Metal1) |
| tail_mirror_small | the same generator at 1:2, 2 fingers of 2 x 0.5 um a unit | IREF, IOUT, VSS |
| varactor_array | inversion-mode varactor pair: two halves of 80 sg13_lv_pmos fingers of 2 x 0.3 um in one n-well on VDD, S and D on VTUNE, four rows in ABBA columns with the second pair swapped, two dummy columns at each row end (gates on VDD), Metal3 spines VTUNE, GP, GN, GP, GN, VTUNE with each gate's pair joined by a Metal4 strap, so that a half turn takes GP's wiring onto GN's. 0.25 to 0.59 pF and 1.04 ohm at 4.9 GHz a half on the extracted cell at tt (`python3 array_cv.py` in studies/varactor_unit, `signoff sim signoff/lc_vco.toml varactor_cv --corner tt,ss,ff -j 1`) | GP, GN (Metal4), VTUNE (Metal3), VDD (Metal1) |
| varactor_array_small | the same generator with 8 fingers a half in one pair of rows | GP, GN, VTUNE, VDD |

The first-cut xpair has 5 um by 0.13 um fingers, 32 a device (160 um each), and 2 dummies a side.
Device A has its drain on OUTP and its gate on OUTN, and device B is its mirror image. Sources and
dummies are on VSS, which is the guard ring. The ring contacts the substrate, so this xpair cannot
sit on a tail source until it takes a source net of its own (design review, S-4).

A generator sizes an array from its target (capacitance or resistance) and unit, and refuses a
target that its units cannot reach. The arrays report their figures beside the bounding area, for
example the MIM area of cmim_array, the squares and heads of rppd_array, and the gate area and
the n-well's area and edge of mos_cap_array.

## Testbenches

Each bench is a plain ngspice deck in benches/ that instantiates the cells by name and prints
its figures as `name = number`. signoff supplies the models, the corner and the extracted
netlists, so you run a bench with `signoff sim signoff/lc_vco.toml BENCH --corner tt,ss,ff`, or
with `--schematic` on the netlists in cells/. pytest runs each bench this way at tt, ss and ff and
holds every figure to a hand calculation from the kit's data. `signoff run` runs only the benches
that a row of the specification uses, and no row uses these yet, so its log lists them as not
run. Their figures come from pytest alone.

| bench | figures |
|---|---|
| cmim.sp | C and series resistance of both cmim arrays at 2.4 GHz |
| rppd.sp | DC resistance of both rppd arrays, and the capacitance of rppd_array to VSS at 2.4 GHz |
| mos_cap.sp | C and series resistance of mos_cap_array at 2.4 and 4.9 GHz with GATE 1.2 V below TAP and at TAP, each term of the added series resistor, a sectioned ladder of one finger, and the n-well junction at 1.2 V |
| switch.sp | band_switch at the switch's real bias (switch nodes at VSS when on, at VDD when off): R_on at 2.4 and 4.9 GHz against the kit's model alone, each blocking capacitor's C in both states, the node capacitance to ground and the capacitance across the off switch, the switch node's DC voltage lifted by gate leakage, with the capacitors' channel and poly resistance added outside each tap |
| tail_mirror.sp | tail_mirror with 0.325 mA into IREF: IOUT over IREF at V(IOUT) 0.6 V, V(IREF), the compliance (the lowest V(IOUT) with IOUT within 5 % of its value at 0.6 V) r_out at 0.45 V and the capacitance at IOUT at 9.8 GHz, beside the kit's devices alone at the drawn sizes |
| varactor_cv.sp | varactor_array behind a 3 pF cmim_array and a 30 kohm rppd_array to VBIAS (0.2 V) a side. Each half's C, the series C that the tank sees and the C between the tank nodes in antiphase at 2.4 and 4.9 GHz over VTUNE from 0 to 1.2 V in 0.1 V steps, their Cmax, Cmin and ratio, each half's Q and ESR at 4.9 GHz, and the coupling capacitor, bias resistor and tank-side plate at both ends of the sweep |

## Set-up

On a machine with the tools below, these two commands are the whole set-up:

    make          # creates .venv if it is missing, then builds every cell
    make test     # builds every cell, runs pytest, then signoff on signoff/lc_vco.toml, then prints signoff/pending

`make` also writes models/mos_cap_array.lib and models/band_switch.lib, the drawn values that the
capacitor and switch benches read through the include of signoff/lc_vco.toml (gate area,
fingers, n-well area and edge, the switch's width and fingers, and the PDK's poly and contact
resistance).

`make test` shows each test by name as it runs, with the figures that it prints, and fails when
pytest fails or when signoff ends in FAIL or ERROR. CI (`.ci/run`) checks the tools and calls
`make test`.

## Sign-off

The project needs `signoff`, a sign-off command installed on the machine (read `signoff help`).
It runs the kit's DRC, LVS with Magic and netgen, parasitic extraction, the benches that the
specification's rows use at every corner, and the planted faults. The project configures it in
signoff/lc_vco.toml, which includes the locked specification in signoff/lc_vco.limits.toml. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the open list in signoff/pending, which `make test` prints. Today's runs end SIGNOFF OPEN.

## Own checks

| command | what it checks |
|---|---|
| `python checks/centroid.py GDS --match GATE:SD1,SD2 --match ... --tol-um T` | area-weighted centroid of each matched device and the bounding area of each cell, traced from the GDS alone with gdstk |
| `python checks/wide_space.py GDS ... [--rules JSON]` | the wide-line spaces of the kit's rules M1.e and M1.f on Metal1 and Mn.e and Mn.f on Metal2 to Metal5, with the values of the kit's DRC rule file under PDK_ROOT: every space under the limit beside a line wider than the rule's width over a run longer than its length, and the least such space up to twice the limit on each layer. It fails on a miss, and on a missing or unreadable GDS or rule file, more than one top cell or no metal |
| `python -m osstank.crossings FILE --wanted F1:F2` | every zero of Im(Y) in an ngspice .ac result (wrdata), with its real part and sense, poles of Y apart; passes when exactly one rising crossing lies in the wanted window with a negative real part and every other crossing has a positive one |
| `python -m osstank.cv LOG ... [--curve NAME] [--flat FRACTION]` | every C-V curve that a bench log prints as `c_..._ff_vXpY = number` (VTUNE X.Y V). It fails when a step runs against the curve's direction by more than 0.1 % of its Cmax - Cmin, when a curve does not move, and on a garbled or repeated line, a missing point, fewer than three points or no curve |

osstank/waveform.py measures a transient's cycle frequencies, its final frequency and swing, and
the band-change time (the BAND edge to the first time after which every cycle stays within 1 % of
the final frequency). It reports a dead run as no oscillation, never as 0 Hz.

## Known issues

- The kit's DRC deck, which signoff runs, finds the lines wider than a rule's width by shrinking and
  regrowing the metal, and checks the metal's separation from them with shielding on. Where the
  lines on both sides of a gap are wide, the edge of each hides the pair, so the deck reports no
  M1.e, M1.f, Mn.e or Mn.f space there. Two Metal3 lines 0.57 um wide and 0.22 um apart, drawn
  as in tests/test_wide_space.py, give no error in the kit's run_drc.py with every rule but density.
  checks/wide_space.py runs the same construction with shielding off, and tests/test_wide_space.py
  runs it on every cell. Every cell keeps these spaces today. The least of them between
  varactor_array_small's Metal3 spines is 0.250 um against 0.24 um, so
  lc_vco:drc:varactor_array_small/M3.e holds.

## Studies

| folder | what it gives |
|---|---|
| studies/band_switch | the switched tank with the extracted band_switch and xpair, ideal coils and an ideal varactor: band windows and the coil split, every crossing in both switch states, the high band's loss and the start-up margin of the 160 um pair with its bulk on VSS (STARTUP FAIL today, 1.62 at 4.80 GHz at ss), the switch-on mode against the pair, transients of both fresh starts and both band changes, and a nodal solve as a second method (`make` there, and `python3 transient.py --real`) |
| studies/tank_spread | the switched tank with the extracted varactor_array behind its coupling capacitors and bias resistors: each band's resonance over VTUNE at tt, ss and ff, the fixed capacitor that centres both bands, the ratio each band needs against the ratio the varactor gives, and the closed-loop offset at ss (`make` there) |
| studies/band_switch_wiring | the band switch's wiring resistance from Magic's extraction against the generator's count |
| studies/tail_mirror | the tail mirror's unit on the kit's model at tt, ss and ff: V(IREF), the ratio, the compliance and r_out of each candidate unit (`.venv/bin/python studies/tail_mirror/sizing.py`) |
| studies/varactor_unit | one varactor finger's C-V, Q and voltage stress at tt, ss and ff for each gate length, width and VBIAS (`python3 unit_cv.py`), and the extracted varactor_array's C-V and series resistance (`python3 array_cv.py`) |
| studies/review2, studies/review3 | the runs behind the second and third review tables |

## Tools

| tool | use |
|---|---|
| signoff | sign-off (DRC, LVS, extraction, benches, faults) |
| ngspice | simulation, with the PDK's OSDI models |
| Magic and netgen | extraction and LVS, called by signoff |
| KLayout | the kit's DRC deck, and klayout.db for drawing |
| IHP SG13G2 PDK | under PDK_ROOT (ihp-sg13g2) |
| Python 3.11 | numpy, scipy, klayout, gdstk, spicelib and pytest, installed into .venv from PyPI |

Every package that the project names is served by PyPI, so none is replaced.
