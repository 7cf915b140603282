LC VCO design notes
===================

The LC VCO is a cross-coupled sg13_lv_nmos pair with a bottom tail source. Its spiral runs from
OUTP to OUTN with the centre tap on VDD, so the tank's common mode is 1.2 V. An sg13_lv_nmos switch
across the inner-turn taps TP and TN selects the high band. These notes give each part's design
rules as they stand, including the rules that the design reviews added to parts that are not
built yet. The figures of the band switch study name their deck in studies/review2.

Cross-coupled pair
------------------

xpair places 2-finger source-drain-source units of the SG13_dev nmos PCell in ABBA groups along
one diffusion row, with 1-finger dummies at both ends. Neighbouring units share a source column,
so every diffusion break is a VSS column. Each unit's gates are joined by a poly bar above the row
and taken on Metal1 to the bus of the other device's drain, and each drain goes up on Metal2.
OUTP and OUTN run on Metal3 across the whole cell. Sources and dummy gates go down to a Metal1 rail
that joins the closed p+ guard ring (VSS).

.. list-table::
   :header-rows: 1

   * - cell
     - finger w x l (um)
     - fingers a device
     - dummies a side
     - area (um2)
   * - xpair
     - 5 x 0.13
     - 32
     - 2
     - 527.7
   * - xpair_small
     - 1 x 0.13
     - 4
     - 1
     - 87.2

The areas are those that `python -m osstank.build` prints. Note that OUTN is the upper bus, so
its drains and gates cross the OUTP bus. That adds a little capacitance to OUTN only, which the
imbalance study must see.

Tail mirror
-----------

The tail source is tail_mirror, a 1:8 mirror of sg13_lv_nmos units of one size in one diffusion
row. The diode-connected reference unit A (gate and drain on IREF) sits at the centre of the eight
output units B (drains on IOUT, gates on IREF), with a 1-finger dummy at each end, so the row
reads DBBBBABBBBD and both devices share one centroid. Every unit has an even number of fingers,
so it begins and ends on a VSS source column that it shares with its neighbours. Sources, dummy
gates and dummy columns go down to a Metal1 rail that joins the closed p+ guard ring (VSS). Each
drain goes up on Metal2 to its Metal3 bus, and each unit's gates are taken on Metal1 to the IREF
bus. IOUT is the lower bus, so the reference's drains cross it.

The pattern comes from ``place.mirror_pattern``. An odd ratio cannot put the reference between
two equal halves in one row, so it is refused with a message that names ``ratio``.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - use
   * - IREF
     - Metal3
     - bias current in, gates and the reference's drain
   * - IOUT
     - Metal3
     - output current, to the pair's common source, which the drawn xpair does not have yet (S-4)
   * - VSS
     - Metal1
     - sources, dummies and the guard ring

The unit was sized on the kit's model with 0.325 mA into IREF (``.venv/bin/python
studies/tail_mirror/sizing.py``, which writes studies/tail_mirror/results.md). The pair's sources
sit near 0.45 V at ss, so the compliance, the lowest V(IOUT) at which IOUT is within 5 % of its
value at 0.6 V, must stay well below that. At l 0.5 um the output conductance alone takes 5 % of
the current before the knee, and longer gates fix that.

.. list-table::
   :header-rows: 1

   * - unit (5 um fingers)
     - V(IREF) at ss (V)
     - ratio at 0.6 V, tt
     - compliance at ss (V)
     - r_out at 0.45 V, ss (kohm)
   * - 4 x 0.5 um
     - 0.542
     - 8.292
     - 0.450
     - 1.05
   * - 4 x 0.75 um
     - 0.567
     - 8.169
     - 0.415
     - 1.32
   * - 4 x 1 um (first cut)
     - 0.595
     - 8.090
     - 0.388
     - 1.54
   * - 4 x 1.5 um
     - 0.648
     - 7.998
     - 0.358
     - 1.85

The first cut has units of 4 fingers of 5 x 1 um (160 um at the output). A 1.5 um gate gains
30 mV of compliance for a row that is 36 % longer, and it is the fallback if the start-up bench
shows the tail leaving saturation at the bottom of the swing. Note that r_out is only about
1.5 kohm at 0.45 V, which the swing and phase noise benches must see.

The mirror bench (``signoff sim signoff/lc_vco.toml tail_mirror --corner tt,ss,ff -j 1``) runs the
extracted tail_mirror with 0.325 mA into IREF and IOUT at 0.6 V, beside a pair of the kit's
devices at the drawn sizes. The hand value of V(IREF) is V_th + 2 I/gm from the model's operating
point, which reads high as the reference nears moderate inversion.

.. list-table::
   :header-rows: 1

   * - corner
     - V(IREF) (V)
     - model alone (V)
     - V_th + 2 I/gm (V)
     - IOUT/IREF
     - model alone
     - compliance (V)
   * - tt
     - 0.5519
     - 0.5476
     - 0.5595
     - 8.114
     - 8.090
     - 0.390
   * - ss
     - 0.5992
     - 0.5950
     - 0.6082
     - 8.032
     - 8.008
     - 0.389
   * - ff
     - 0.5066
     - 0.5023
     - 0.5133
     - 8.199
     - 8.174
     - 0.390

V(IREF) of the cell is 4.3 mV above the model's. Of that, 3.5 mV is the drop along the VSS rail
from the reference at the centre of the row to the ring. That figure comes from a single run at tt
of the bench's run.sp with v() printed at the reference's extracted source nodes, which the bench
itself does not print. The ratio is 0.3 % above the model's, probably because the output units
nearer the ring see less of that drop.

The same bench gives the capacitance at IOUT at 9.8 GHz, twice the top of the high band, with
IOUT at 0.45 V. It is 102.2 fF at tt, 103.7 fF at ss and 100.7 fF at ff. The kit's devices alone
give 77.0, 78.1 and 75.9 fF, and the extraction adds 23.7 fF of wiring on IOUT (14.0 fF of it to
IREF, which the reference's gates hold at AC ground), so the cell is within 2 % of the sum. This
capacitance sits on the pair's common source beside the pair's own.

tail_mirror is 56.36 x 15.17 um (855.0 um2), and tail_mirror_small (1:2, 2 fingers of 2 x 0.5 um a
unit) is 10.96 x 12.17 um (133.4 um2), as ``python -m osstank.build`` prints. The centroid check
(``checks/centroid.py build/gds/tail_mirror.gds --match IREF:IREF,VSS --match IREF:IOUT,VSS
--tol-um 0.001``) puts both centroids at (26.220, 2.500) um.

Band switch
-----------

The switch is an sg13_lv_nmos across the inner-turn taps TP and TN, DC-blocked from each tap by
a large capacitor, so that its channel sits at VSS and sees the full gate drive. Its drain and
source are held through rppd bias resistors at BANDB, which is VSS when BAND is high and VDD
when it is low. The off switch then has a negative V_GS and reverse-biased junctions over the
whole cycle.

Blocking capacitors
~~~~~~~~~~~~~~~~~~~

With the switch on, the inner coil resonates with the two blocking capacitors in series near
0.9 GHz. That mode must keep more loss than the pair can cancel, and its loss grows about in
proportion to the blocking capacitance, so the capacitors must be large. MIM at 1.5 fF/um2 would
need 43000 to 64000 um2 for 32 to 48 pF a side, and an NMOS capacitor in the substrate hangs its
gate-to-body capacitance on the tap when the switch is off, which left a 7.2 GHz mode that the
pair sustains (R3-1).

Each blocking capacitor is therefore a mos_cap_array, an array of sg13_lv_pmos fingers in their
own n-well used in inversion. The gate (port GATE) is on the switch node, and S, D and the
n-well (port TAP) are on the tap, which sits at 1.2 V.

.. list-table::
   :header-rows: 1

   * - switch state
     - switch node
     - GATE to TAP
     - capacitor
   * - on (BAND high)
     - VSS
     - -1.2 V
     - inverted, about 12 fF/um2 of gate
   * - off (BAND low)
     - VDD
     - 0 V
     - depleted, about 3.5 fF/um2 of gate at l 0.5 um

The only parasitic to the substrate is the n-well junction on the tap. It is a fixed part of the
tank capacitance in both bands, and it pulls the low band down against the high band (B-1), so it
is taken from the drawn n-well's area and edge, which mos_cap_array reports. A cap_cmim stacked
over the array adds 1.5 fF/um2 on the same footprint and shrinks the n-well for the same
capacitance.

The first cut is 64 pF a side at l 0.5 um. With a 900 um switch and coil sections of Q 15 (Q 22.5
for each whole coil) it puts the switch-on mode at 0.81 GHz with 18.7 mS, against 4.82 mS at
4.90 GHz (14.0 mS with skin effect in the coil, still 1.48 times a pair sized for a margin of 2
at ff). At 48 pF the mode
keeps only 14.1 mS against 5.21 mS, which leaves too little room.

The capacitor's series resistance adds to the switch's in the high band. It has three parts.

.. list-table::
   :header-rows: 1

   * - part
     - resistance
     - design rule
   * - channel, contacted at S and D
     - R_sq l^2 / (12 A)
     - short gates (R_sq is about 15.8 kohm at -1.2 V at ss)
   * - gate poly, contacted at one end
     - R_poly W_f^2 / (3 A)
     - fingers of 5 um or less, or gates contacted at both ends (B-2)
   * - gate contacts, one a finger
     - R_contact / fingers
     - one contact on every finger

A is the gate area, W_f the finger width, R_poly the GatPoly sheet resistance (7 ohm/sq) and
R_contact one contact to poly (15 ohm), both from the PDK's ITF file. Neither model mode gives
a large MOS capacitor this resistance. The quasi-static model (rfmode 0) has none, rfmode 1 adds
about 22 ohm an instance whatever its size, and Magic's extraction adds none inside a device. The
capacitor bench, the switch study and the start-up bench therefore add the channel and poly
terms as a resistor beside each blocking capacitor and state it (Magic's extraction holds the
contacts), and the datasheet will say that the sign-off benches do not see them.

Each thin-oxide capacitor leaks about 1.4 uA at ff in its on state, and the current lifts the
switch node through its bias resistor (B-3). The switch's bias resistors must therefore lie
between 15 kohm (100 times the node's reactance at 2.4 GHz for a 900 um switch) and 30 kohm.

Capacitor and resistor arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

mos_cap_array places the PMOS fingers in rows that come in mirrored pairs. Each pair shares a
gate rail, where every finger has its own poly pad and one contact, and each pair of rows is
separated by a 1 um ntap1 strip under a TAP rail, so no p+ diffusion lies more than 5.3 um from a
well tie. Metal2 to Metal5 straps run over every rail and meet the ports' spines on TopMetal1. Every strap
runs the whole width of the well, and each net's spine covers half the well, so a strap is fed
all along one half of its length. The spines are drawn as strips joined by bridges, because
TopMetal1 wider than 30 um needs a slit. The generator sizes the gate area from the target and a
capacitance per area of 12.3 fF/um2, the sg13_lv_pmos inversion value at -1.2 V at tt.

cmim_array joins the bottom plates of its cap_cmim units with one Metal5 sheet and the top plates
with one TopMetal1 sheet. rppd_array places straight rppd units (no bends, because the PDK's LVS
reads a bent body longer than drawn) side by side and joins their heads with Metal1 straps, inside
a closed p+ ring that holds the resistors' bulk at VSS.

These figures come from the extracted cells at 27 C (`signoff sim signoff/lc_vco.toml cmim rppd
mos_cap --corner tt,ss,ff`). The hand values are the PDK's own numbers. For cap_cmim they are its
area and perimeter capacitance with the corner's area factor, for rppd the corner's sheet
resistance times the squares plus 35 ohm um of head resistance a head, and for the PMOS
capacitor the gate area times the model's capacitance per area, simulated on a 100 um2 device at
the same bias.

.. list-table::
   :header-rows: 1

   * - cell
     - figure
     - tt
     - ss
     - ff
     - hand (tt, ss, ff)
   * - cmim_array (2 x 2 units of 22.3 um, 2153 um2)
     - C at 2.4 GHz
     - 3.012 pF
     - 3.310 pF
     - 2.714 pF
     - 2.998, 3.296, 2.700 pF
   * - cmim_array
     - series resistance at 2.4 GHz
     - 0.053 ohm
     - 0.053 ohm
     - 0.053 ohm
     - 0.049 ohm (model and plates)
   * - rppd_array (10 units of 5.63 x 0.5 um, 95 um2)
     - R
     - 30.11 kohm
     - 32.97 kohm
     - 27.25 kohm
     - 29.99, 32.85, 27.13 kohm
   * - mos_cap_array (18 rows of 116 fingers, 11995 um2)
     - C at -1.2 V, 2.4 GHz
     - 61.85 pF
     - 60.33 pF
     - 63.42 pF
     - 64.30, 62.56, 66.09 pF
   * - mos_cap_array
     - C at 0 V, 2.4 GHz
     - 19.72 pF
     - 19.43 pF
     - 20.02 pF
     - 18.81, 18.42, 19.22 pF
   * - mos_cap_array
     - series resistance at -1.2 V, 2.4 GHz
     - 0.103 ohm
     - 0.106 ohm
     - 0.100 ohm
     - three terms 0.077, 0.080, 0.074 ohm; ladder 0.079, 0.082, 0.076 ohm
   * - mos_cap_array
     - n-well junction at 1.2 V of reverse bias
     - 0.624 pF
     - 0.624 pF
     - 0.624 pF
     - 0.624 pF (the junction model's formula)

The 30 kohm rppd_array reads 33.0 kohm at ss, so it does not meet the switch's 15 to 30 kohm
window at every corner. It serves as the varactor's bias resistor. The band switch draws its own
20 kohm resistors instead (see below).

The extracted PMOS capacitor holds 3.6 % less than its gate area times the model's capacitance
per area, so the 64 pF array holds 60.3 pF at ss. Magic writes the extracted devices with
pre_layout=0, with which the PDK's model drops part of the gate's overlap and fringe capacitance
and expects the extraction to supply it, and the extracted wiring gives back only part of it.
The switch study sweeps the blocking capacitance from 48 to 96 pF on these extracted values. The
off-state capacitance is 3.5 to 3.7 fF/um2 of gate, above the 2.9 fF/um2 that the plan took at
l = 1 um, and it enters the low band's tank capacitance.

Its series resistance at -1.2 V is 0.106 ohm at ss. The bench adds the channel and poly terms
as a resistor (0.073 ohm), and the extracted netlist holds the rest (0.033 ohm). Magic holds each
gate contact at the VIA Cont resistance (0.007 ohm in all), so the bench does not add the contacts
again, and the metal grid gives the other 0.026 ohm, which the plan's budget did not count. The
three intrinsic terms give 0.080 ohm, each within 0.1 % of its formula, and the ladder of eight
sections a finger reads 2.5 % higher, as eight sections should (the channel term by 1/32). A
first layout that fed every strap from one end only held 0.067 ohm of grid and contacts.

The drawn n-well is 11995 um2 with 439 um of edge, 2.3 times the gate area, and its junction
holds 0.624 pF at 1.2 V of reverse bias. The PDK has no plain n-well diode, so the isolbox's
outer junction (ddnwpsub) stands in. The review's case B-1 took 0.52 pF, so the low band moves
further from the high band than it found. The array is 20 % larger than the plan's 10000 um2,
because the gate covers only 43.5 % of it at the 0.88 um finger pitch. Two of them take 24000 of
the core strip's 27500 um2, which the floorplan must resolve. A cap_cmim stacked over the array
would need the grid moved off Metal5 and TopMetal1, where it now lies.

Switch cell
~~~~~~~~~~~

band_switch places the switch in a narrow column between its two blocking capacitors, with the
two bias resistors below it. The capacitors are mos_cap_array cells drawn by their own generator
as the subcells band_switch_capacitor (64 pF, l 0.5 um), the TN one a mirror image of the TP one,
so that their GATE spines face the switch and their TAP spines form the ports TP and TN on
TopMetal1 at the cell's outer edges. The switch is 180 sg13_lv_nmos fingers of 5 x 0.13 um
(900 um) in two rotated PCell instances inside a closed p+ ring. Its drains meet an SP plate on
the TP side and its sources an SN plate on the TN side, each joined to its capacitor's gate
straps both through TopMetal1 and through Metal2 to Metal5 bridges. The gates are contacted at
both ends of the fingers, and BAND leaves on Metal3 on the cell's axis. Each bias resistor
(band_switch_resistor) is three straight rppd units of 12.855 x 0.5 um, 20.0, 22.0 and 18.0
kohm at tt, ss and ff from the kit's sheet values, inside the 15 to 30 kohm window at every corner.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - TP, TN
     - TopMetal1
     - the capacitors' TAP spines at the left and right edges
   * - BAND
     - Metal3
     - on the cell's axis at the lower edge
   * - BANDB
     - Metal2
     - beside BAND at the lower edge
   * - VSS
     - Metal1
     - the resistors' rings at the lower edge

The cell is 218.16 x 116.46 um (25407 um2, from `python -m osstank.build`). That is 92 % of the
plan's 27500 um2 core strip, and the two capacitors alone take 23991 um2, so the strip cannot
hold the rest of the core beside them. The floorplan step must find room, for example by
shrinking the spiral's outside diameter as the plan allows.

The drawn wiring from the switch's columns to the capacitors' inner edges is 0.0206 ohm a side by
a count of the drawn cuts and sheets (the figure wiring_ohm of the generator), and the device's
diffusion contacts add 0.0135 ohm a side, which the model's R_on does not hold. The extracted
network gives 0.0366 ohm a side for the two together, 1.07 times the count
(`studies/band_switch_wiring/wiring.py`). The source and drain stripes run on Metal1 and Metal2
only, 0.21 um wide, because their coupling sits across the off switch and so across the inner
turns in the low band. A first layout with 0.27 um stripes on Metal1 to Metal5 put 895 fF there,
and this one 264 fF, for about 7 mohm more a side.

The switch bench (benches/switch.sp) holds the extracted cell at its real bias and adds the
capacitors' channel and poly terms outside each tap, as the capacitor bench does. These figures
come from `signoff sim signoff/lc_vco.toml switch --corner tt,ss,ff` at 27 C.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - second value
   * - series resistance TP to TN, switch on, 4.9 GHz, added terms excluded
     - 0.840 ohm
     - 0.862 ohm
     - 0.849 ohm
     - 0.827, 0.854, 0.826 ohm (model R_on plus the wiring and contacts counted, plus 0.033 ohm of capacitor grid a side)
   * - R_on between the SP and SN probes
     - 0.812 ohm
     - 0.834 ohm
     - 0.822 ohm
     - 0.693, 0.720, 0.692 ohm (the kit's model alone)
   * - added resistor a side, switch on
     - 0.070 ohm
     - 0.073 ohm
     - 0.067 ohm
     - channel and poly terms from the measured R_sq
   * - blocking capacitor, switch on
     - 61.84 pF
     - 60.31 pF
     - 63.43 pF
     - 64.30, 62.56, 66.09 pF (gate area times the model)
   * - blocking capacitor, switch off
     - 19.78 pF
     - 19.49 pF
     - 20.08 pF
     - 18.81, 18.42, 19.22 pF
   * - switch node to ground, switch on
     - 881 fF
     - 883 fF
     - 880 fF
     - 946, 934, 961 fF (the kit's model alone)
   * - switch node to ground, switch off
     - 570 fF
     - 578 fF
     - 562 fF
     - 441, 446, 435 fF (the kit's model alone)
   * - across the off switch
     - 554 fF
     - 558 fF
     - 551 fF
     - 549, 553, 545 fF (half a node plus the 264 fF of extracted SP to SN coupling)
   * - whole cell TP to TN, switch off, 2.4 GHz
     - 0.525 pF
     - 0.528 pF
     - 0.522 pF
     -
   * - switch node, switch on, DC
     - 8.9 mV
     - 3.2 mV
     - 22.9 mV
     - 9.3, 3.3, 24.8 mV (one capacitor's gate current, 0.46, 0.15 and 1.38 uA, times the resistor)

The switch thus adds 0.14 ohm of wiring, contacts and capacitor grid to the model's 0.72 ohm at
ss, and with the added terms the high band sees 1.01 ohm between the taps where the plan took
about 0.82 ohm. In the low band the off cell puts 0.53 pF across the inner turns. The notes "Band switch
study" take both into the switched tank.

Rules of the switched tank
~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch study holds the arrangement to these rules in both switch states, at every VTUNE and
at every corner, with each capacitor's C-V taken at its state's bias.

* The tank has no resonance other than the wanted band that the pair can sustain. The study
  solves Y_tank + Y_pair with the pair biased, finds every crossing of Im Y, and fails any
  crossing other than the wanted band where Re Y is negative. The tank loss alone leaves the pair
  out (R3-3).
* The switch-on mode near 0.9 GHz has at least 1.2 times the pair's (gm - gds) / 2 at ff as its
  loss, while the pair reaches twice the high band's loss at ss.
* A fresh start with BAND high and a change of BAND while running both end in the wanted band at
  ss and ff.
* The switch carries the outer coil's current plus the current induced in the inner coil, so at
  the tank port its impedance counts (1 + M / L_inner)^2 times (3.25 on the plan's first cut at
  k = 0.6, tank_case3.sp in studies/review2, and 3.16 on the chosen split in closed form,
  (1 + 0.55 sqrt(2.0154 / 1.0077))^2). The blocking capacitors' reactance is scaled the same
  way. The whole coupled network (both coils, M, R_on, the blocking capacitors and their tap
  loads) is solved for both bands and for the loss at ss before the switch is sized.
* The band-change time runs from the BAND edge to the new band within 1 % of its final
  frequency. The specification gives no limit on it, so the study measures it and the datasheet
  states it.

The earlier cut with two 8 pF capacitors fails the first rule. Its switch-on tank has a second
resonance at 1.67 GHz with 3.1 mS of loss, against 5.6 mS at the high band, and the VCO both
started and ended there (tank_case1.sp, vco_band_on.sp and vco_band_change.sp in studies/review2).

Varactor
--------

The varactor is varactor_array, two matched halves of sg13_lv_pmos fingers in one n-well, used in
inversion mode. The n-well (the bulk) is on VDD, source and drain of both halves are on VTUNE, and
each gate is on its coupled node behind a 3 pF coupling capacitor, held at VBIAS through its
30 kohm bias resistor. A higher VTUNE inverts the channel, so the capacitance rises monotonically
from VTUNE 0 to 1.2 V (DR-5). The n-well junction sits on VDD, not on the tank.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connection
   * - GP
     - Metal4
     - gates of half A, from the OUTP coupling capacitor
   * - GN
     - Metal4
     - gates of half B, from the OUTN coupling capacitor
   * - VTUNE
     - Metal3
     - sources and drains of both halves
   * - VDD
     - Metal1
     - n-well ties and the dummies' gates

Unit study
~~~~~~~~~~

studies/varactor_unit/unit_cv.py runs one finger with plain ngspice at tt, ss and ff over VTUNE
in 50 mV steps and reads C from an .ac at 2.4 and 4.9 GHz. The quasi-static model holds no
channel resistance, so Q is taken from R_sq l^2 / (12 A) with R_sq measured at the same bias,
plus R_poly W^2 / (3 A) and one 15 ohm contact a finger. These are figures for a half sized to
0.6 pF at VBIAS 0.2 V at ss, and the loss is the one that half adds to the tank differentially
at 4.9 GHz (`python3 studies/varactor_unit/unit_cv.py`, results/unit_cv.txt).

.. list-table::
   :header-rows: 1

   * - l x w (um)
     - C ratio, VTUNE 1.2 to 0
     - Q at 4.9 GHz
     - tank loss (mS)
   * - 0.13 x 2
     - 1.60
     - 56.3
     - 0.114
   * - 0.25 x 2
     - 2.56
     - 20.3
     - 0.316
   * - 0.30 x 2
     - 2.85
     - 15.1
     - 0.427
   * - 0.35 x 2
     - 3.10
     - 11.7
     - 0.548
   * - 0.30 x 5
     - 2.85
     - 10.8
     - 0.596
   * - 0.50 x 5
     - 3.69
     - 5.2
     - 1.257

A longer gate widens the range and costs Q as l^2. At 5 um the poly term dominates at short
gates, so the fingers are 2 um wide. VBIAS is 0.2 V. At 0 V a tank swing of 0.45 V peak on the
gate at VTUNE 1.2 V gives 1.65 V of peak V_GS and V_GB, above the 1.6 V that the kit's model
allows, and the C-V then falls slightly in its last step at tt and ff for gates of 0.18 um and
longer. At 0.2 V the peak is 1.45 V and C rises at every step at all three corners.

The gate length is 0.3 um, between the range that the tuning needs and the high band's loss
budget. The halves hold 80 fingers each, which puts Cmax at 0.593 pF on the extracted cell at tt,
so the 3 pF coupling capacitor stays 5.1 times larger.

Drawn cell
~~~~~~~~~~

The fingers sit in four rows of 40, in two pairs, with two dummy columns at each row end.
Each column's poly runs across the gap between the rows of a pair, so its two fingers share one
gate and one pad of two contacts, on the GP or the GN rail in that gap. The columns follow ABBA
along a pair, and the second pair swaps A and B, so the two halves share one centroid in both
axes. Every source and drain column is strapped to a Metal2 bar over its row (VTUNE). An ntap1
strip lies below and above each pair, and Metal1 bars at both ends join the strips and the dummy
gates to VDD. The rails are 0.8 um tall and 0.6 um apart, with 0.4 um to the rows. In earlier
layouts (from their `signoff extract` netlists) rails at the minimum spacing held 26 fF from GP to
GN, and 0.4 um rails, which take only two Via2 where a spine crosses them, gave 4.5 ohm of wiring a
half.

Six Metal3 spines cross the rows in the order VTUNE, GP, GN, GP, GN, VTUNE. Each gate's two spines
are joined by a Metal4 strap 3 um tall across the middle of the array, GP's below the centre and
GN's above it, and each spine is doubled in Metal4 from its strap to the outer edge of the array.
A spine takes a sixth of the span between the row's end gates, up to 2 um, less the space to its
neighbour. That space is Mn_e (0.24 um) when the spine is wider than Mn_e_w (0.39 um), since the
spines run beside each other over the whole array, and Mn_b (0.21 um) otherwise. The spines are
2 um wide in varactor_array, and 0.54 um wide and 0.25 to 0.26 um apart in varactor_array_small
(tests/test_varactor_array.py).
The dummies are contacted at GP's height in the lower gap and at GN's in the upper one. A half turn
about the centre of the cell therefore takes every shape onto its own layer again and A onto B, and
the GP port, labelled at the middle of its strap, lands on the GN port. The two gates see the same
wiring from their ports, and no finger lies more than 5/12 of the row along its rail from a spine.
tests/test_varactor_array.py turns the drawn cell and compares it layer by layer.

.. list-table::
   :header-rows: 1

   * - cell
     - fingers a half (w x l)
     - size (um)
     - area (um2)
     - n-well area and edge
   * - varactor_array
     - 80 (2 x 0.3 um)
     - 31.57 x 18.94
     - 597.9
     - 584.1 um2, 99.56 um
   * - varactor_array_small
     - 8 (2 x 0.3 um)
     - 8.45 x 10.28
     - 86.9
     - 79.4 um2, 36.0 um

The sizes come from `python -m osstank.build`. checks/centroid.py traces both halves from the GDS
to 48.0 um2 of gate each, with centroids 0 nm apart.

Extracted figures
~~~~~~~~~~~~~~~~~

studies/varactor_unit/array_cv.py runs the cell from `signoff extract` beside its schematic, at
VBIAS 0.2 V, with GP and GN driven in antiphase as in the tank. Its wiring resistance is taken from
the extracted cell's Q, and the channel and in-device poly terms are added to it, because neither
the extraction nor the quasi-static model holds them. The tank capacitance is that of both halves
in series, each behind an ideal 3 pF (`python3 array_cv.py` in studies/varactor_unit,
results/array_cv.txt).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - C a half, VTUNE 0
     - 0.246 pF
     - 0.243 pF
     - 0.249 pF
   * - C a half, VTUNE 1.2 V
     - 0.593 pF
     - 0.579 pF
     - 0.608 pF
   * - ratio
     - 2.41
     - 2.39
     - 2.44
   * - tank capacitance from the varactor
     - 0.114 to 0.248 pF
     - 0.112 to 0.243 pF
     - 0.115 to 0.253 pF
   * - series resistance a half at Cmax (wiring, channel, poly)
     - 3.88 ohm (0.79, 2.89, 0.19)
     - 4.16 ohm (0.79, 3.18, 0.19)
     - 3.55 ohm (0.79, 2.57, 0.19)
   * - Q at Cmax, 4.9 GHz
     - 14.1
     - 13.5
     - 15.0
   * - loss added to the tank at 4.9 GHz
     - 0.450 mS
     - 0.464 mS
     - 0.430 mS

The schematic gives a ratio of 3.19 at tt. The extracted cell holds Cmax within 2 % of it but
Cmin 32 to 36 % higher. Its wiring holds 80 fF a half in antiphase (20 fF to VTUNE, 18 fF to VDD
and 21 fF to the other gate, which counts twice), and none of it tunes. The extracted devices
carry pre_layout=0, with which the model leaves part of the overlap and fringe capacitance to the
extraction, so the two differences do not simply add. The halves agree within 0.001 %.

The present spines and straps add 3.4 fF from GP to GN. Against the earlier order of the spines
(section "C-V bench"), run through the same study at commit 55caca0, the antiphase ratio falls
from 2.45 to 2.41 at tt, while the swing between the tank nodes stays within 0.4 fF because the
added capacitance sits at both ends of the range. In return the wiring in antiphase falls from
1.51 to 0.79 ohm a half.

As a second method for Q, the kit's rfmode 1 (non-quasi-static channel with its gate network) on
one finger at VTUNE 1.2 V gives Q of 22.1, 21.3 and 23.4 at tt, ss and ff, against 16.1, 15.2 and
17.3 from the hand terms. The hand figure is the lower one because it puts the finger's overlap
and fringe capacitance behind the channel as well. The same mode also gives the finger 37 % more
capacitance than rfmode 0.

Open points
~~~~~~~~~~~

* At ss and its largest capacitance the varactor adds 0.464 mS to the high band's loss at
  4.9 GHz, about 0.45 mS at 4.80 GHz. The band switch study allowed 0.5 mS for varactor and buffer
  together (2 kohm), so about 0.05 mS of that is left for the buffer. The study's start-up margin
  (1.62 at 4.80 GHz with the pair's bulk on VSS) already counts the whole 0.5 mS.
* The sign-off benches see the extracted wiring only. A bench that needs the varactor's loss
  must add the channel and poly terms (3.09, 3.38 and 2.76 ohm a half at tt, ss and ff) in
  series with each half and state it.
* The cmim_array measures 2.714 pF at ff, 4.5 times the varactor's Cmax there.
* The tank spread study decides whether 0.114 to 0.248 pF covers both bands' windows at every
  corner with the other capacitance of the tank fixed.

C-V bench
---------

The C-V bench (benches/varactor_cv.sp) holds the extracted varactor_array as the core will. Each
half's gate is fed from its tank node through a 3 pF cmim_array, with MINUS (the bottom plate) on
the tank and PLUS on the gate, and is held at VBIAS (0.2 V) through a 30 kohm rppd_array. VDD is
1.2 V, and VTUNE runs from 0 to 1.2 V in steps of 0.1 V. Each half is driven alone while the other
half's tank node stays at AC ground. A 0 V probe in series with the varactor's gate pin gives the
half's own capacitance, so the bias resistor and the capacitor's plates are not counted. The
current into the tank node gives the series capacitance that the tank sees, plate included, and a
third run drives both tank nodes in antiphase.

These figures come from `signoff sim signoff/lc_vco.toml varactor_cv --corner tt,ss,ff` at 27 C
on the 80-finger cell. C is read as -1 / (w Im Z), and it is the same at 2.4 and 4.9 GHz to
0.01 %, so the table gives 2.4 GHz. The hand values come from `pytest -s tests/test_varactor_cv.py`.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - hand (tt, ss, ff)
   * - GP half, Cmax (VTUNE 1.2 V)
     - 572.0 fF
     - 557.8 fF
     - 586.7 fF
     - 765.6, 739.7, 793.7 fF (oxide value, ratio 0.747, 0.754, 0.739)
   * - GP half, Cmin (VTUNE 0)
     - 224.8 fF
     - 221.4 fF
     - 228.2 fF
     - 230.0, 226.5, 233.8 fF (depletion value, ratio 0.977, 0.978, 0.976)
   * - GP half, Cmax / Cmin
     - 2.545
     - 2.519
     - 2.571
     -
   * - GN half, Cmax, Cmin and ratio
     - equal to GP
     - equal to GP
     - equal to GP
     - equal to GP
   * - series C seen by the tank, GP, VTUNE 0 and 1.2 V
     - 237.0 to 507.0 fF
     - 235.5 to 503.9 fF
     - 238.2 to 508.4 fF
     - within 0.01 % of the series formula
   * - series C ratio, GP
     - 2.139
     - 2.140
     - 2.135
     -
   * - C between the tank nodes in antiphase, VTUNE 0 and 1.2 V
     - 127.5 to 260.9 fF
     - 126.9 to 259.6 fF
     - 128.0 to 261.3 fF
     - within 0.06 % of both sides in series, GP to GN coupling counted twice
   * - differential ratio
     - 2.046
     - 2.046
     - 2.042
     -
   * - coupling capacitor, series part and plates
     - 3005 fF, 6.9 fF (PLUS), 20.5 fF (MINUS)
     - 3303 fF
     - 2707 fF
     - PLUS driven: 3012, 3310, 2714 fF against 2998, 3296, 2700 fF
   * - Q at 4.9 GHz and VTUNE 1.2 V, GP and GN
     - 54.5, 54.5
     - 56.0, 56.1
     - 52.9, 53.0
     - extracted wiring only
   * - series resistance at 4.9 GHz and VTUNE 1.2 V, GP and GN
     - 1.042, 1.042 ohm
     - 1.039, 1.039 ohm
     - 1.046, 1.045 ohm
     - extracted wiring only
   * - series resistance at 4.9 GHz and VTUNE 0, GP and GN
     - 0.841, 0.841 ohm
     - 0.838, 0.838 ohm
     - 0.844, 0.844 ohm
     - extracted wiring only

The hand values take each extracted finger (2 x 0.3 um, pre_layout=0) from the sg13_lv_pmos model
card at its corner and add the extracted capacitance from the gate net to every other net (58.8 fF
on each gate, of which 21.0 fF is GP to GN). In inversion the finger counts its oxide
capacitance over the CV length and width of PSP 103, its overlap on both sides and the outer
fringe. Poly depletion and the depth of the inversion layer take about a quarter of the oxide
value at 1 V of gate drive, so Cmax must lie between 0.60 and 0.90 of it. One finger of the kit's
model alone gives 0.735 at tt with the same formula. At VTUNE 0 the area under the gate is in deep
depletion. The gate sits 1.89 V from the flat band in PSP's frame, which puts the surface at
1.60 V, and inversion with the source at 0 V needs 2.11 V. Cmin is therefore the oxide in series
with the depletion layer plus the same overlap, fringe and wiring, held within 25 %.

The slope check reads the bench's log and fails when the slope of C against VTUNE changes sign
(DR-5). A step that moves by no more than 0.1 % of the curve's Cmax - Cmin counts as flat, which is
about 0.35 fF for a half here. Every curve rises at every step at all three corners
(`python -m osstank.cv LOG`, run on each corner's log by `pytest tests/test_varactor_cv.py`). The
review's failing wiring, with S, D and the n-well on VTUNE and the gate at 0.6 V, falls from 26.3
to 19.7 fF over the first 0.7 V on the kit's 10 x 0.5 um device and fails the check in the same
test.

GP and GN agree within 0.001 % at every point. The series capacitance is 20.5 fF higher than the
half's share because the MINUS plate sits on the tank node. Driven in antiphase, the tank nodes
see 127.5 to 260.9 fF at tt, a swing of 133 fF, where the band switch study's ideal varactor swung
154 fF. That drive counts the GP to GN coupling twice, while each single-ended half counts it
once, so half of the series capacitance reads 7 to 9 fF low.

The model is quasi-static and Magic's extraction holds no resistance inside a device, so the Q in
the table counts only the extracted gate and tune wiring. Behind the coupling capacitors that
wiring loads the tank with about 0.12 mS differentially at 4.9 GHz and VTUNE 1.2 V at tt
(w^2 C^2 R of each side's series part, the two sides in series). The channel and poly terms of
the section "Varactor" come on top of it. Each half's figure also holds the path to the VTUNE
port, which the antiphase drive of the section "Varactor" mostly leaves out.

The two halves must read the same series resistance within 10 % at both ends of the sweep at
every corner, because a difference turns the differential swing into common mode. The earlier
order of the spines (GP, VTUNE, GN, GN, VTUNE, GP, each port on its first spine) fed half of the
GP fingers through the gate rails from the far edge. The same bench at commit 55caca0 read 1.75
ohm on GP against 1.27 ohm on GN at VTUNE 1.2 V (38 % apart at every corner), and
test_halves_match_in_series_resistance in tests/test_varactor_cv.py fails there.

Tank spread
-----------

The tank spread puts the drawn varactor into the switched tank of the band switch study and asks
whether its range holds both bands at every corner once the closed-loop offset is counted (DR-2,
B-4). The tank is the band switch study's network with the ideal varactor replaced by the
varactor branch of the core. The ideal parts stay in the study.

.. list-table::
   :header-rows: 1

   * - part
     - in the study
   * - spiral
     - ideal coupled coils (studies/band_switch/coil.inc), Q 22.5 for each whole coil at 5 GHz,
       on the chosen split (outer 2.015 nH, inner 1.008 nH, k 0.55) and, as a reference, the
       plan's first cut (2.19 nH, 1.22 nH, k 0.6)
   * - band switch
     - band_switch as signoff extracts it (rc), with the capacitors' channel and poly resistance
       and the n-well junctions added as in the band switch study
   * - varactor
     - varactor_array as signoff extracts it (rc), each half behind a 3 pF cmim_array with MINUS
       on the tank side, and each gate held at VBIAS (0.2 V) by a 30 kohm rppd_array, both
       extracted
   * - pair
     - xpair as signoff extracts it, on an ideal 2.6 mA tail into its VSS port
   * - fixed capacitor
     - one ideal capacitor from OUTP to OUTN

The ideal coils hold no capacitance of their own and there is no buffer yet, so the fixed
capacitor stands for the spiral's winding and substrate capacitance, the buffer's input
capacitance and a trim that takes the rest. It has one value for all corners and both bands,
chosen so that the worst bottom-edge margin over both bands and all corners equals the worst
top-edge margin. When the spiral and the buffer exist, the trim is what is left of it, and if
their capacitance exceeds it the coil must shrink instead.

For each band, corner and VTUNE from 0 to 1.2 V in 0.1 V steps, `sweep.py` finds the wanted rising
crossing of Im(Y_tank + Y_pair) with osstank.crossings on 241 points across the band's window (3.9
to 6.1 GHz high, 1.9 to 3.1 GHz low), and at VTUNE 0 and 1.2 V also from 0.3 to 15 GHz at 400
points a decade. All 90 sets pass the crossing rules with both fixed capacitors below, and the
wanted crossing on the two grids agrees within 0.001 %. The least real part of an unwanted crossing
is 8.94 mS (ss, low band, VTUNE 0 V) tank-only and 7.95 mS at the same point with the offsets
(results/resonance_chosen_real_tank_only.txt and results/resonance_chosen_real.txt). `sizing.py`
then judges the ranges. A band holds at a corner when its lowest frequency is at or below the
bottom edge and its highest at or above the top edge, after the closed-loop offset. The ratio a
band needs is its own ratio (1.0417 high, 1.0333 low) times the largest fastest-to-slowest corner
ratio at one VTUNE.

Tank-only ranges
~~~~~~~~~~~~~~~~

Without the offsets the fixed capacitor is 309.4 fF, and both bands hold at every corner with at
least 1.71 % at each edge. The ranges are nearly the same at the three corners. In the high band
ss runs about 0.25 % above tt and ff 0.35 to 0.4 % below it, and the low band moves about half as
far.

.. list-table::
   :header-rows: 1

   * - band
     - tt
     - ss
     - ff
     - least margin
   * - high
     - 4.706 to 5.105 GHz
     - 4.718 to 5.118 GHz
     - 4.689 to 5.085 GHz
     - 1.71 % (top, ff)
   * - low
     - 2.356 to 2.532 GHz
     - 2.360 to 2.535 GHz
     - 2.351 to 2.526 GHz
     - 1.71 % (bottom, ss)

Runs: `python3 sweep.py --real --coils chosen --out resonance_chosen_real_tank_only`, then
`python3 sizing.py results/resonance_chosen_real_tank_only.txt --no-offsets --out
results/sizing_chosen_real_tank_only.txt`. tests/test_tank_spread_doc.py holds the figures of this
section to that table.

The tuning is steep in the middle and flat at both ends. At tt in the high band, VTUNE 0 to
0.5 V moves the frequency by only 0.26 %, 0.6 to 0.7 V moves it by 4.1 % (about 2.0 GHz/V), and
0.9 to 1.2 V by 0.37 %. The loop's gain therefore changes by more than ten times over VTUNE, and
the corners shift the steep part sideways. That shift, not a change of range, sets the corner
spread at a fixed VTUNE (3.38 % in the high band and 2.77 % in the low band, both at 0.6 V).

Closed-loop offset
~~~~~~~~~~~~~~~~~~

`closed_loop.py` runs each band from a fresh start at ss and VTUNE 0.6 V, with the operating
point and a 1 mA kick of 20 ps, a largest step of 2.5 ps and a stop time of 1 us, one ngspice
thread a run. The band switch and the pair are the reduced netlists of the band switch study's
transients, and the offset is taken against the .ac crossing of the same netlist, which reads
0.25 to 0.28 % above the rc sweep.

.. list-table::
   :header-rows: 1

   * - band
     - varactor cell
     - .ac crossing
     - closed loop
     - offset
     - swing (differential)
     - varactor V_GS
   * - high
     - 76 fingers a half
     - 5.0953 GHz
     - 5.1822 GHz
     - +1.71 %
     - 0.865 Vpp
     - -0.59 to -0.19 V
   * - high
     - 80 fingers a half
     - 5.1038 GHz
     - 5.1884 GHz
     - +1.66 %
     - 0.902 Vpp
     - -0.60 to -0.18 V
   * - low
     - 76 fingers a half
     - 2.5258 GHz
     - 2.4238 GHz
     - -4.04 %
     - 3.290 Vpp
     - -1.22 to +0.33 V
   * - low
     - 80 fingers a half
     - 2.5295 GHz
     - 2.4200 GHz
     - -4.33 %
     - 3.416 Vpp
     - -1.26 to +0.36 V

The offsets that the sizing takes, results/closed_loop_real.txt, were run on the cell of the first
merge (76 fingers a half) with that cell's tank-only table and its fixed capacitor of 311.74 fF.
results/resonance_chosen_real.txt held that table when the run was made (commit e6df69c), and it
is kept as results/resonance_chosen_real_76_fingers.txt. Against it the .ac crossing reads 0.26
to 0.28 % above the sweep. The 80-finger rows come from the same run on today's cell with its
tank-only table (309.38 fF), and read 0.25 to 0.27 % above the sweep.

Runs: `python3 closed_loop.py --real --resonances results/resonance_chosen_real.txt` on the
76-finger cell (results/closed_loop_real.txt), and `python3 closed_loop.py --real --resonances
results/resonance_chosen_real_tank_only.txt --out closed_loop_80_fingers_real`
(results/closed_loop_80_fingers_real.txt). On two ngspice threads the pair of 1 us runs takes about
21 minutes.

The 80-finger cell's low-band offset is 0.29 % larger than the one carried over. The sizing below
still takes the 76-finger offsets, and the section "Needed and given ratios" gives what the
80-finger offsets change.

The band switch study found +2.0 to +2.3 % and -0.2 to -1.1 % with an ideal varactor and 2 kohm
of load.
The low band's offset is four times larger here. Its swing puts 1.55 V peak to peak on each
varactor gate, which sweeps the steep part of the C-V every cycle, so the average capacitance
lies well above the small-signal value at 0.6 V. The tank in this study has no buffer load and
lacks the varactor's channel and poly resistance (0.46 mS at ss, section "Varactor"), so its
swing, and with it the low band's offset, is larger than the core's will be.

The offset depends on VTUNE, because the swing averages the C-V around the operating point. Two
more low-band runs at ss, with the tank-only fixed capacitor (309.4 fF), a stop time of 0.3 us
(which reads within 0.01 % of the 1 us runs above) and the 80-finger cell, give these offsets at
the two ends of the range.

.. list-table::
   :header-rows: 1

   * - VTUNE
     - .ac crossing
     - closed loop
     - offset
     - swing (differential)
     - varactor V_GS
   * - 0 V
     - 2.5415 GHz
     - 2.4848 GHz
     - -2.23 %
     - 3.680 Vpp
     - -0.66 to +1.07 V
   * - 1.2 V
     - 2.3650 GHz
     - 2.3409 GHz
     - -1.02 %
     - 3.339 Vpp
     - -1.71 to -0.27 V

Run: `python3 closed_loop.py --real --resonances results/resonance_chosen_real_tank_only.txt
--bands low --vtune 0,1.2 --stop-us 0.3 --out closed_loop_ends_real`
(results/closed_loop_ends_real.txt).

The low band's edges are set at the ends, where the offset is half or a quarter of the one at
0.6 V, so the single offset that the sizing takes is pessimistic for that band. The closed-loop
low band at ss spans 2.341 to 2.485 GHz, a ratio of 1.0615 against 1.0747 small-signal. At VTUNE
1.2 V the varactor's gate reaches 1.71 V below its source and channel, above the 1.6 V that the
kit's model allows (VGS_MAX), so the low band's swing must come down before VTUNE may reach its
top.

Needed and given ratios
~~~~~~~~~~~~~~~~~~~~~~~

With the offsets, the fixed capacitor is 289.1 fF, and neither band holds at every corner.

.. list-table::
   :header-rows: 1

   * - band
     - needed
     - given (least, at ff)
     - range after the offset, ss
     - worst margins
   * - high
     - 1.0779
     - 1.0868
     - 4.854 to 5.277 GHz
     - bottom -1.11 % (ss), top +4.86 % (ff)
   * - low
     - 1.0626
     - 1.0758
     - 2.288 to 2.462 GHz
     - bottom +4.90 % (ss), top -1.11 % (ff)

Runs: `python3 sweep.py --real --reuse --coils chosen --offsets results/closed_loop_real.txt`,
then `python3 sizing.py results/resonance_chosen_real.txt --offsets results/closed_loop_real.txt`
(results/sizing_chosen_real.txt). The same sweep of today's cells gives every frequency of that
table again within 0.0005 %, with the fixed capacitor at 289.18 fF and the least unwanted real part
at 7.94 mS, because today's extraction differs slightly from the one the table was written on.

The needed ratios take the corner spread of this table, 3.47 % in the high band and 2.83 % in the
low band, both at 0.6 V. That is a little more than tank-only, because the smaller fixed capacitor
leaves more of the tank to the varactor. Each band's range is wide enough on its own, by 0.8 % in
the high band and 1.2 % in the low band. The two bands no longer sit where one fixed capacitor can
place both. After the offsets the low band needs to move 5.7 % up against the high band, and the
coil split was chosen tank-only. The varactor misses by 1.11 % at the high band's bottom edge and
at the low band's top edge. With the tank-only fixed capacitor and the low band's offset at VTUNE 0
on its top edge instead, the high band's bottom edge holds at ss by 0.03 % (4.718 GHz times
1.0171), and the low band's top edge misses by 0.06 % at ss and 0.43 % at ff (2.535 and 2.526 GHz
times 0.9777). These take the frequencies of results/resonance_chosen_real_tank_only.txt and the
offsets of results/closed_loop_real.txt (high band) and results/closed_loop_ends_real.txt (low
band). Centred again, that is about 0.2 % short at both edges. The drawn varactor is therefore
between 0.2 % and 1.1 % short, and the sizing must take the offset at each end of the range before
the margin is known.

With the 80-finger cell's own offsets (section "Closed-loop offset") the fixed capacitor is
286.2 fF, and both bands miss by 1.24 %, at the high band's bottom edge at ss and at the low band's top
edge at ff. Runs: `python3 sweep.py --real --reuse --coils chosen --offsets
results/closed_loop_80_fingers_real.txt --out resonance_chosen_real_own_offsets`, then `python3
sizing.py results/resonance_chosen_real_own_offsets.txt --offsets
results/closed_loop_80_fingers_real.txt --out results/sizing_chosen_real_own_offsets.txt`. The
attempts below all take the 76-finger offsets.

The plan's first cut (2.19 nH, 1.22 nH, k 0.6) already misses by up to 2.48 % tank-only
(fixed capacitor 237.5 fF) and by up to 5.27 % with the offsets (218.0 fF), at the same two edges,
as the band switch study's windows predicted. Runs: `python3 sweep.py --real --coils first_cut
--out resonance_first_cut_real_tank_only`, then `python3 sweep.py --real --reuse --coils
first_cut --offsets results/closed_loop_real.txt`, and `python3 sizing.py` on each table as above
(results/sizing_first_cut_real_tank_only.txt and results/sizing_first_cut_real.txt).

Resized stand-ins
~~~~~~~~~~~~~~~~~

`resize.py` swaps a stand-in varactor (one kit sg13_lv_pmos instance a half, 2 um fingers, VBIAS
0.2 V, the same coupling capacitors and bias resistors) into the drawn cell's sweep. It removes
the drawn branch's admittance at VTUNE 0 and adds the stand-in's at each VTUNE, both from their
own .ac on the sweep's grid, and centres the fixed capacitor again with the same offsets.

.. list-table::
   :header-rows: 1

   * - fingers a half, l
     - Cmax a half (tt)
     - fixed capacitor
     - worst margin
     - holds
   * - 80, 0.3 um (drawn size)
     - 624 fF
     - 304.2 fF
     - -0.48 %
     - no
   * - 100, 0.3 um
     - 773 fF
     - 269.9 fF
     - +0.38 %
     - yes
   * - 120, 0.3 um
     - 922 fF
     - 237.7 fF
     - +1.16 %
     - yes
   * - 140, 0.3 um
     - 1071 fF
     - 207.4 fF
     - +1.88 %
     - yes
   * - 80, 0.4 um
     - 826 fF
     - 265.9 fF
     - +1.11 %
     - yes
   * - 64, 0.5 um
     - 826 fF
     - 270.6 fF
     - +1.38 %
     - yes

Run: `python3 resize.py --size 100:0.3 --size 120:0.3 --size 140:0.3 --size 80:0.4 --size 64:0.5
--offsets results/closed_loop_real.txt` (results/resize.txt).

The stand-in at the drawn size misses by 0.48 % where the drawn cell misses by 1.11 %, because
the extracted wiring holds capacitance that does not tune (section "Varactor"). Taking that
0.63 % as the extraction's cost, 120 fingers of 0.3 um a half close the gap with about 0.5 % to
spare, and 100 fingers do not. Every size that closes it takes Cmax above 0.6 pF, so the 3 pF
coupling capacitor would have to grow to keep its five times, and the varactor's loss grows with
its size (and as l squared for the longer gates) in a high band whose start-up margin is already
below 2 (1.62 at 4.80 GHz at ss, section "Band switch study"). A smaller inner coil moves the low band up and leaves the high band, whose inductance is about
L_outer (1 - k^2), nearly in place. By hand, 0.74 nH in place of 1.008 nH at k 0.55 lowers L_lo by
the 11 % that the 5.7 % needs. That, or a smaller swing in the low band, closes the gap without a
larger varactor, and the band switch study's windows, loss and switch-on mode must then be run
again on the new split.

Resized drawn cell
~~~~~~~~~~~~~~~~~~

The generator also draws the varactor at 120 fingers a half as a study variant
(varactor_array_resize), with 2 x 0.3 um fingers, VBIAS 0.2 V and two pairs of rows of 60, so that
the spines, straps and half-turn symmetry stay as in the 80-finger cell. It is not in the library.
`drawn_resize.py` builds it into build/, lists it alone in a copy of the sign-off configuration
(build/resize/lc_vco_resize.toml) and extracts it. It passes drc and lvs on that copy. The tank
spread then runs on the extracted cell with the chosen coil and the offsets of
results/closed_loop_real.txt, and both bands hold at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - 80 fingers (varactor_array)
     - 120 fingers (varactor_array_resize)
     - run
   * - worst margin
     - -1.11 %
     - +0.27 %
     - tank
   * - given ratio, high band (least, ff)
     - 1.0868 (needs 1.0779)
     - 1.1171 (needs 1.0890)
     - tank
   * - given ratio, low band (least, ff)
     - 1.0758 (needs 1.0626)
     - 1.1020 (needs 1.0719)
     - tank
   * - fixed capacitor
     - 289.1 fF
     - 219.3 fF
     - tank
   * - Cmin to Cmax a half, tt
     - 246 to 593 fF
     - 360 to 881 fF
     - C-V
   * - 3 pF coupling capacitor over Cmax, tt (ss, ff)
     - 5.06 (5.18, 4.94)
     - 3.41 (3.49, 3.32)
     - C-V
   * - series resistance a half, ss
     - 4.16 ohm
     - 3.09 ohm
     - C-V
   * - tank loss at 4.9 GHz, ss (differential)
     - 0.464 mS
     - 0.654 mS
     - C-V
   * - cell area
     - 598 um2
     - 856 um2
     - build

Runs, in studies/tank_spread unless stated (results/resize_drawn_real.txt, written by `python3
drawn_resize.py --record`):

* build: `python3 drawn_resize.py`, then `signoff run build/resize/lc_vco_resize.toml --only
  drc,lvs` from the project's root.
* tank: `python3 sweep.py --real --tag resize --varactor-cell varactor_array_resize --coils chosen
  --offsets results/closed_loop_real.txt`, then `python3 sizing.py
  results/resonance_chosen_real_resize.txt --offsets results/closed_loop_real.txt`
  (results/sizing_chosen_real_resize.txt). The 80-finger column is results/sizing_chosen_real.txt.
* C-V: in studies/varactor_unit, `python3 array_cv.py --config build/resize/lc_vco_resize.toml
  --cell varactor_array_resize --schematic build/resize/varactor_array_resize.spice --out
  results/array_cv_resize.txt`. The 80-finger column is results/array_cv.txt.

The drawn cell tunes by 11.7 % in the high band and 10.2 % in the low band, still short of the
plan's 12 %. Its margin is about half of the 0.5 % that the stand-ins predicted, for two reasons.
The wiring that does not tune grows with the rows, from 62 to 85 fF a half at VTUNE 0. The varactor
is also a larger part of the tank, so the corners' sideways shift of its steep part moves the
frequency further. The spread at 0.6 V grows from 3.47 to 4.54 % in the high band and from 2.83 to
3.73 % in the low band, and the needed ratios grow with it. By hand, 1.5 times the 80-finger
schematic's Cmax plus its extracted excess gives 886 fF against 881 fF at tt. The 80-finger loss at
ss scaled by C_eff squared, with the channel and poly terms scaled by 1/A and the wiring kept,
gives 0.65 mS against 0.654 mS.

The 0.27 % margin does not yet make this size the answer. The offsets are the 76-finger cell's
(section "Closed-loop offset"), and the closed loop was not run on this cell. Because the low
band's offset comes from its swing across the C-V, and the varactor now holds more of the tank,
that offset may grow. To keep the coupling capacitor five times Cmax it must grow to about 4.4 pF,
which the sweep did not try. The loss rises by 0.19 mS at ss, which takes the start-up margin of the
160 um pair with its bulk on VSS from 1.62 to about 1.56 (8.15 mS over 5.23 mS). The smaller
inner coil or a smaller low-band swing therefore remains the first choice, and this cell is the
fallback if neither is taken.

Second method
~~~~~~~~~~~~~

`branch.py` measures the varactor branch alone (coupling capacitors, bias resistors and the
varactor, driven in antiphase) and predicts each crossing from the sweep's VTUNE 0 tank plus the
branch's change of capacitance. The prediction agrees with the sweep within 0.001 % at every
corner, band and VTUNE, so the VTUNE of each step reaches the varactor and the tank is linear in
the branch. The branch holds 127.5 to 260.8 fF at tt and 4.9 GHz, against 114 to 248 fF that the
varactor notes give for the cell behind an ideal 3 pF. The 13 fF between them is the extracted
coupling capacitors and bias resistors. The closed-loop runs above are the second simulation of
the frequency itself. Run: `python3 branch.py --real --resonances
results/resonance_chosen_real_tank_only.txt` (results/branch_real.txt).

Not run here: temperatures other than 27 C, mismatch, a real tail, the buffer's load, the
varactor's channel and poly resistance in the tank, and the offsets at tt and ff and at the high
band's ends. Only one coil split besides the chosen one was swept (section "Coil re-split").

Coil re-split
~~~~~~~~~~~~~

A smaller inner coil moves the low band up against the high band, whose inductance stays close to
L_outer (1 - k^2) while the switch is on. `resplit.py` takes each inner coil at k 0.55 and finds
the outer coil that keeps the high band at 4.90 GHz at tt on the band switch study's reference
varactor (0.5014 pF) in the two-port network of windows.py. For the chosen inner coil this returns
2.0154 nH, the chosen outer coil. A split is then swept by `sweep.py`, centred by its own fixed
capacitor with the offsets of results/closed_loop_real.txt as they stand, and judged by
`sizing.py`.

A sweep of one split takes about 25 minutes on two ngspice threads, so only the 0.80 nH split was
swept. Every other split is predicted. The prediction moves the low band of the chosen coil's swept
table by the two-port shift of the low band against the high band, and centres both bands again
together.

.. list-table::
   :header-rows: 1

   * - inner coil
     - outer coil
     - low band moved (two-port)
     - worst margin, predicted
     - worst margin, swept
   * - 0.70 nH
     - 2.0280 nH
     - +8.77 %
     - +0.57 %
     - not swept
   * - 0.75 nH
     - 2.0256 nH
     - +7.16 %
     - +1.31 %
     - not swept
   * - 0.80 nH
     - 2.0234 nH
     - +5.64 %
     - +1.64 %
     - +1.57 %
   * - 0.85 nH
     - 2.0212 nH
     - +4.18 %
     - +0.93 %
     - not swept
   * - 0.90 nH
     - 2.0192 nH
     - +2.79 %
     - +0.26 %
     - not swept
   * - 0.95 nH
     - 2.0174 nH
     - +1.46 %
     - -0.39 %
     - not swept
   * - 1.0077 nH (chosen)
     - 2.0154 nH
     - 0
     - -1.11 %
     - -1.11 % (results/sizing_chosen_real.txt)

Runs: `python3 resplit.py --real --l-inner-nh 0.80 --offsets results/closed_loop_real.txt`, then
the same with `--reuse --predict-nh 0.70,0.75,0.85,0.90,0.95,1.0077` for the predictions
(results/resplit_real.txt).

The worst margin peaks near a move of 6 %, close to the 5.75 % between the two offsets, and falls
on both sides. 0.80 nH is picked. With ideal coils and the switch taken as a short or an open,
0.80 nH moves the low band by +4.3 % in closed form (L_lo from 4.591 to 4.223 nH). The two-port gives
+5.64 %, because it holds the switch's off-state capacitance and the junctions, which the hand
figure leaves out. The swept tables give +6.08 % at tt and VTUNE 0.6 V, although the two splits
have different fixed capacitors.

With the 0.80 nH split, both bands hold at every corner, so the rule holds on the picked split.

.. list-table::
   :header-rows: 1

   * - band
     - needed
     - given (least, at ff)
     - worst bottom margin
     - worst top margin
   * - high
     - 1.0757
     - 1.0811
     - +1.57 % (ss)
     - +1.57 % (ff)
   * - low
     - 1.0620
     - 1.0740
     - +1.85 % (ss)
     - +1.67 % (ff)

The fixed capacitor is 337.5 fF against 289.1 fF on the chosen split, all 90 sets pass the
crossing rules, and the least real part of an unwanted crossing is 10.49 mS (ss, high band,
VTUNE 1.2 V). The larger fixed capacitor dilutes the varactor, so the high band's given ratio
drops from 1.0868 to 1.0811, which still exceeds the 1.0757 needed
(results/sizing_resplit_o2p0234_i0p8000_k0p550_real.txt).

The switch-on mode moves up with the smaller inner coil, from 0.89 to 1.01 GHz with the skin-effect
coil at ff, and its tank loss stays above the rule of 1.2 times the pair's -Re(Y_pair) at every
varactor setting from 0.90 to 1.20 of the split's nominal (0.5147 pF). The least ratio is 2.058
with the skin-effect coil (2.538 with the fixed-Q coil), against 2.011 on the chosen split. The
coil's inductance A to B reads 4.2229 nH in ngspice, equal to the hand figure above. Run (in
studies/band_switch): `python3 switch_on_mode.py --real --l-outer-nh 2.0234 --l-inner-nh 0.80
--k-coil 0.55` (results/switch_on_mode_resplit_real.txt). The coil options were added to
switch_on_mode.py and loss.py for this run. They replace the chosen split and its nominal
varactor (union bottom over 0.9, as windows.py takes it) and write their own table.

The high band's tank loss at ss rises on the picked split. `loss.py` (ideal varactor with 2 kohm
for the varactor's and the buffer's loss, as in the band switch study) reads 5.369 mS at
4.80 GHz, 5.133 mS at 4.90 GHz and 4.914 mS at 5.00 GHz, against 5.036, 4.821 and 4.621 mS on
the chosen split, so the 160 um pair's start-up margin at 4.80 GHz with its bulk on VSS falls
from 1.62 to 1.52 (both fail the start-up row's 2). With the switch on, the smaller inner coil
reflects more of the switch's resistance into the outer coil. Run (in studies/band_switch):
`python3 loss.py --real --l-outer-nh 2.0234 --l-inner-nh 0.80 --k-coil 0.55`
(results/loss_resplit_real.txt).

The loss was also taken with the drawn varactor branch, from the swept table itself. At each
VTUNE the pair's Re(Y_pair) from the band switch study's two-port is taken off Re(Y) at the
crossing, and the result is interpolated to the target. It reads 4.941, 4.692 and 4.454 mS at
4.80, 4.90 and 5.00 GHz. This figure holds neither the buffer's load nor the varactor's channel
and poly resistance (0.46 mS at ss, section "Varactor"), and with the latter alone it reaches
about 5.40 mS at 4.80 GHz, so the drawn branch confirms the miss. Run: `python3 loss_drawn.py
results/resonance_resplit_o2p0234_i0p8000_k0p550_real.txt --out loss_drawn_resplit_real`
(results/loss_drawn_resplit_real.txt). The loss column of results/resplit_real.txt repeats the
two-port's figure for every split and matches loss.py at 0.80 nH and on the chosen split. It
rises by 0.08 to 0.12 mS for each 0.05 nH taken off the inner coil, so a split near 0.90 nH
(5.190 mS, predicted worst band-edge margin +0.26 %) keeps the loss near the chosen split's.

One closed-loop low-band run at ss and VTUNE 0.6 V on the picked split (stop 0.3 us, fixed
capacitor 337.5 fF) reads 2.5194 GHz against a .ac crossing of 2.6314 GHz, an offset of -4.26 %
against the -4.04 % carried over, with a swing of 3.373 Vpp. Run: `python3 closed_loop.py --real
--resonances results/resonance_resplit_o2p0234_i0p8000_k0p550_real.txt --bands low --stop-us 0.3
--l-outer-nh 2.0234 --l-inner-nh 0.80 --k-coil 0.55 --out closed_loop_resplit_real`
(results/closed_loop_resplit_real.txt). The 0.22 % difference was taken into the sizing, with the
high band's offset kept from results/closed_loop_real.txt (results/closed_loop_resplit_offsets_real.txt,
rows copied unchanged). On the same fixed capacitor both bands still hold, and the worst margin
drops to +1.44 % at the low band's top edge at ff. Run: `python3 sizing.py
results/resonance_resplit_o2p0234_i0p8000_k0p550_real.txt --offsets
results/closed_loop_resplit_offsets_real.txt --out
results/sizing_resplit_o2p0234_i0p8000_k0p550_lowoffset_real.txt`. The high band's offset was not
run again on the new split.

On the picked split the sizing rule holds with the offsets as they stand, and the switch-on mode
holds, but the high band's loss at ss rises to 5.369 mS at 4.80 GHz, 0.17 mS above the notes'
5.2 mS target, and the pair's start-up margin falls from 1.62 to 1.52. A split near
0.90 nH is predicted to place both bands with little to spare at about the chosen split's loss,
and it must be swept before it replaces the chosen split. The prediction assumes that the offsets
carry over unchanged, and the loss assumes the band switch study's 2 kohm for the varactor and the
buffer.

Where the tank spread stands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three attempts were made to hold both bands at every corner with the closed-loop offsets. None
meets every rule yet.

.. list-table::
   :header-rows: 1

   * - attempt
     - worst band-edge margin
     - high band's loss at 4.80 GHz, ss
     - what it costs
   * - drawn varactor_array (80 fingers a half) on the chosen split
     - -1.11 % (fails), -1.24 % with the 80-finger cell's own offsets
     - 5.04 mS (band switch study, 2 kohm for varactor and buffer)
     - tunes 8.7 % (high band) and 7.6 % (low band), short of the plan's 12 %
   * - varactor at 120 fingers a half, drawn, on the chosen split
     - +0.27 %
     - about 0.19 mS more than the 80-finger cell
     - 43 % more area, coupling capacitor only 3.4 times Cmax, offsets not run again
   * - drawn 80-finger varactor on a 0.80 nH inner coil (outer 2.023 nH)
     - +1.57 % (+1.44 % with its own low-band offset)
     - 5.369 mS (start-up margin 1.52, against 1.62 on the chosen split)
     - the switch's resistance counts more with a smaller inner coil

Each band's range on its own covers what the corner spread and the offsets need on every split
tried. What fails is placing both bands with one fixed capacitor on the chosen split, and the
cheapest mend (a smaller inner coil) raises the high band's loss, against which the 160 um xpair
already falls short of a margin of 2 (1.62 at 4.80 GHz with its bulk on VSS). The rows
low_band_top and high_band_bottom therefore stay open with these figures, and the spiral step
takes the split as a joint choice of loss and placement: a split near 0.90 nH (predicted
+0.26 % and 5.19 mS, not swept), a whole-coil Q above 22.5, or a smaller low-band swing (which
shrinks the -4 % offset) are the levers left.

Spiral and its model
--------------------

The spiral is not built yet. Its generated model, which every bench includes, must hold the drawn
tap, output and centre-tap leads (R, L, C and their mutual inductance with the coil), and
checks/spiral_geometry.py must hold the drawn lead lengths to the model. RC extraction gives the
leads no inductance, yet a 60 um TopMetal2 tap lead has about 39 pH, and inductance in the switch
path counts (1 + M / L_inner)^2 times. 50 pH there moved the plan's high band by 163 to 215 MHz
(tank_case2.sp), most of the 200 MHz band.

Start-up, current and swing benches
-----------------------------------

The benches are not built yet. They must keep these rules.

* startup.margin_lo and startup.margin_hi are the least margin over the VTUNE points whose
  frequency lies in the specified band (2.40 to 2.48 and 4.80 to 5.00 GHz), with the margin at
  each band edge interpolated, at each corner. The tank loss rises towards the bottom of a band. With the 8 pF blocking capacitors the high-band loss rose by 1.46 times from 5.2 to
  4.8 GHz, so a margin of 2.1 at 5.2 GHz was 1.44 at 4.8 GHz (tank_case1.sp).
* The start-up margin is the pair's (gm - gds) / 2 over the tank's loss conductance, and the
  tank's loss leaves the pair out, because its gds is already netted in the numerator.
* The start-up margin and the core current must be met together. At ss and 2.6 mA the pair's
  (gm - gds) / 2 grows only slowly with width, because each device sits near weak inversion, and
  its capacitance takes the tank's: 8.24 mS with 0.21 pF at 160 um, 10.3 mS with 0.39 pF at
  320 um, 12.9 mS with 0.75 pF at 640 um (the kit's devices with their bulk on VSS, -Re(Y) at
  4.83 GHz, pair_ss.sp). The extracted 160 um xpair gives 8.15 mS at 4.80 GHz with its bulk on
  VSS and 8.61 mS with its bulk on its sources, as xpair ties it today (notes "Band switch study",
  section "Parts at their bias"). The case-1 tank (5.6 mS in the high band) needed about
  3.8 mA for a margin of 2 with a 200 um pair, above the 3.0 mA limit, and gave 0.58 Vpp at 2.6 mA
  (pair_ss.sp, vco_fix_band_on.sp). The high-band tank loss must therefore come down to about
  4.5 to 5.2 mS at ss over the band, depending on how much of the tank capacitance the pair may
  take. That range is a target for the design, and the studies judge the margin itself: the
  160 um pair at 2.6 mA needs a loss of 4.08 mS or less at 4.80 GHz for a margin of 2. The switch
  alone costs about 2.6 mS of that at 4.8 GHz. This is a hand estimate on the plan's first-cut
  coil (2.19 nH and 1.22 nH at k 0.6), not a run. The 1.43 ohm of a 450 um switch at ss
  (studies/review3, sw.sp) counts (1 + M / L_inner)^2 = 3.25 times, and 4.65 ohm in series with
  L_outer (1 - k^2) = 1.40 nH, which is 42.3 ohm at 4.8 GHz, loads the tank with
  R / (w L)^2 = 2.6 mS.
* The swing bench also prints the largest drain-to-source and drain-to-gate voltage of the pair.
  In the low band at ss with an ideal 2.6 mA tail each drain swung from 0.25 to 2.16 V, beyond the
  1.6 V that the sg13_lv_nmos model allows (vco_band_change.sp). The low band needs amplitude
  control or less current.
