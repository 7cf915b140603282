# osstank

osstank draws layout primitives for the IHP SG13G2 PDK and builds two oscillators from them. The
central block is a dual-band cross-coupled NMOS LC VCO with a bottom tail source. Its single
spiral gives the low band (2.40 to 2.48 GHz) with every turn in the tank and the high band (4.80
to 5.00 GHz) when a DC-blocked sg13_lv_nmos switch shorts the inner turns. A current-starved ring
VCO beside it is the wide-range calibration clock. The supply is 1.2 V, and every row of the
specification holds at the tt, ss and ff corners after extraction.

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

The first-cut xpair has 5 um by 0.13 um fingers, 32 a device (160 um each), and 2 dummies a side.
Device A has its drain on OUTP and its gate on OUTN, and device B is its mirror image. Sources and
dummies are on VSS, which is the guard ring.

## Set-up

On a machine with the tools below, these two commands are the whole set-up:

    make          # creates .venv if it is missing, then builds every cell
    make test     # pytest, then signoff on signoff/lc_vco.toml, then prints signoff/pending

`make test` fails when pytest fails or when signoff ends in FAIL or ERROR.

## Sign-off

The project is signed off by `signoff`, a command installed on the machine (read `signoff help`).
It runs the kit's DRC, LVS with Magic and netgen, parasitic extraction, the testbenches at every
corner, and the planted faults. The project configures it in signoff/lc_vco.toml, which includes
the locked specification in signoff/lc_vco.limits.toml. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, which
`make test` prints.

## Own checks

| command | what it checks |
|---|---|
| `python checks/centroid.py GDS --match GATE:SD1,SD2 --match ... --tol-um T` | area-weighted centroid of each matched device and the bounding area of each cell, traced from the GDS alone with gdstk |

## Tools

| tool | use |
|---|---|
| signoff | sign-off (DRC, LVS, extraction, benches, faults) |
| ngspice | simulation, with the PDK's OSDI models |
| Magic and netgen | extraction and LVS, called by signoff |
| KLayout | the kit's DRC deck, and klayout.db for drawing |
| IHP SG13G2 PDK | under PDK_ROOT (ihp-sg13g2) |
| Python 3.11 | numpy, scipy, klayout, gdstk, spicelib, matplotlib and pytest, installed into .venv from PyPI |

Every package that the project names is served by PyPI, so none is replaced.
