Band switch study
=================

The study holds the switched tank of the LC VCO to the rules of the band switch (LC VCO design
notes, section "Rules of the switched tank") before the spiral exists. The tank is built from
the extracted band_switch cell, the extracted xpair on an ideal 2.6 mA tail, ideal coupled coils
in place of the spiral and an ideal capacitor in place of the varactor. The ideal parts stay in
the study and never reach a signed-off cell.

.. list-table::
   :header-rows: 1

   * - part
     - in the study
   * - spiral
     - ideal coupled coils (studies/band_switch/coil.inc): outer coil from OUTP to TP and from TN
       to OUTN, inner coil from TP through CT to TN, CT on VDD, each whole coil at Q 22.5 at 5 GHz
       with half of its fixed series resistance in each half, and a skin-effect variant for the
       switch-on mode
   * - band switch
     - band_switch as signoff extracts it (rc for the small-signal runs; parasitics "c" with equal
       devices merged, plus the rc grid resistance, for the transients)
   * - capacitor series resistance
     - the channel term R_sq l^2 / (12 A) in the on state and the poly term R_poly W_f^2 / (3 A),
       added as a resistor outside TP and TN, because neither model nor extraction holds them
   * - n-well junction
     - the kit's ddnwpsub at the drawn n-well's area and edge (11995 um2, 439 um) on each tap
   * - varactor
     - an ideal capacitor, swept over 0.9 to 1.2 times its nominal value
   * - varactor and buffer loss
     - 2 kohm from OUTP to OUTN
   * - pair
     - xpair as signoff extracts it, biased from an ideal 2.6 mA tail into its VSS port, and for
       the start-up margin the same netlist with its bulk on VSS

xpair ties its sources to its ring, so in the network the tail drives the ring as well and the
pair has no body effect. The core's pair will have its bulk on VSS (S-4), which gives about
5 % less (gm - gds) / 2. The start-up margin therefore takes the pair with its bulk on VSS: its
source net, wiring and dummies go onto a tail port and every device's bulk onto VSS, while the
rest of the extracted netlist stays as it is. The crossings, the windows and the switch-on mode
keep xpair as drawn, which is the stronger pair and the harder case for the switch-on mode's
rule.

The coil's Q is given for each whole coil. k_half, the coupling between the two halves of one
coil, sets only the common mode, and the differential loss does not depend on it (section
"Coil").

You run the study from studies/band_switch with `make VARIANT=real` (the small-signal tables),
`python3 reduce.py --real --table` (the reduced netlists) and `python3 transient.py` (the
transients). Every script takes `--real` for the drawn cell and `--standin` for a cell composed
from the extracted capacitor and resistor arrays and a kit switch, which served while the cell
was drawn. Each writes its table into studies/band_switch/results with the command that made it,
except reduce.py, which writes its committed table only with `--table` and otherwise into its run
folder. `make` runs loss.py last, and loss.py exits with an error while the start-up margin is
below 2, so `make` fails until the pair is sized. Runs go in build/study/band_switch, one folder
and one ngspice thread a run. A run whose files are read at once (the channel sheet and the
small-signal checks of the transients) takes a new folder under build/study/band_switch/own,
which is removed when the run succeeds and kept when it fails, so two workers never share one.

Every figure below is from the drawn cell (`--real`) at 27 C unless a row says otherwise. The
coil's losses are assumed, so the figures are study values and not sign-off figures.

Parts at their bias
-------------------

The switch bench gives the band switch's parts at their real bias (LC VCO design notes, section
"Switch cell"). At ss the switch and its wiring hold 0.86 ohm between the taps, and 1.01 ohm
with the capacitors' added channel and poly terms. Each blocking capacitor holds 60.3 pF on and
19.5 pF off, and the off cell puts 0.53 pF across the inner turns, of which 264 fF is the
coupling of the switch's source and drain stripes.

The 160 um pair at 2.6 mA and ss reads as follows with its bulk on its sources (as xpair ties
it) and on VSS (as the core will have it). The figures of the kit's devices are at the drawn size
(32 fingers of 5 x 0.13 um a device) without extraction.

.. list-table::
   :header-rows: 1

   * - pair
     - bulk
     - figure
     - value
     - run
   * - kit's devices
     - sources
     - (gm - gds) / 2 from the .op
     - 8.72 mS
     - `python3 parts.py --real`
   * - kit's devices
     - VSS
     - (gm - gds) / 2 from the .op
     - 8.26 mS
     - `python3 parts.py --real`
   * - kit's devices
     - VSS
     - -Re(Y_pair) at 4.83 GHz
     - 8.24 mS
     - pair_ss.sp in studies/review2
   * - extracted xpair
     - sources
     - -Re(Y_pair) at 4.80 GHz
     - 8.61 mS
     - `python3 loss.py --real` (column pair_src)
   * - extracted xpair
     - VSS
     - -Re(Y_pair) at 4.80 GHz
     - 8.15 mS
     - `python3 loss.py --real` (column pair_vss)

Every start-up margin below takes the last figure. The extraction costs about 1 % of the pair's
conductance at 4.80 GHz, and the body effect about 5 %.

Band windows and the coil split
-------------------------------

Both bands share one varactor, so its range must cover the tank capacitance that each band
needs at each corner (B-1). For each corner and band, `windows.py` finds the varactor that puts
the small-signal crossing of Y_tank + Y_pair (pair included) at the band's two edges. On the
plan's first-cut coil the low band needs much less capacitance than the high band, because the
off switch and the n-well junctions already load the taps.

.. list-table::
   :header-rows: 1

   * - coil (outer, inner, k)
     - high band, tt / ss / ff
     - low band, tt / ss / ff
     - union
     - ratio
   * - first cut: 2.19 nH, 1.22 nH, 0.60
     - 0.469-0.536 / 0.472-0.539 / 0.464-0.530 pF
     - 0.330-0.382 / 0.331-0.384 / 0.326-0.378 pF
     - 0.326-0.539 pF
     - 1.653
   * - chosen: 2.015 nH, 1.008 nH, 0.55
     - 0.469-0.536 / 0.472-0.539 / 0.464-0.530 pF
     - 0.474-0.535 / 0.475-0.536 / 0.470-0.531 pF
     - 0.464-0.539 pF
     - 1.163

One varactor that spans 0.9 to 1.2 times its nominal covers a ratio of 1.333, so the first cut
misses by 24 % and the chosen split fits with 14.6 % of room. The split was chosen from a sweep
of inner-to-outer ratio (0.35 to 0.75) and k (0.50 to 0.70), each scaled to put the high band at
4.90 GHz at tt, as the one with the most room. Its nominal varactor is 0.515 pF from OUTP to
OUTN (the union's bottom divided by 0.9). Splits with lower loss and almost the same room exist,
for example 1.868 nH and 1.167 nH at k 0.50 (room 1.139, 4.37 mS, a start-up margin of 1.87
with the pair's bulk on VSS), so the spiral step may trade a little room for loss. These windows
are at one VTUNE-free capacitor and 27 C. The tank spread (step 4) adds the varactor's own C-V
and the closed-loop offset.

Run: `python3 windows.py --real`.

Crossings of the switched tank
------------------------------

`crossings_sweep.py` finds every zero of Im(Y) of the whole network with the pair biased, from
0.3 to 15 GHz (4001 log points to 15.015 GHz, 0.098 % steps), in both switch states, at varactor scales 0.90 to
1.20 in steps of 0.05, at tt, ss and ff, on the chosen split. osstank.crossings judges each set:
exactly one rising crossing must lie in the wanted window (1.9 to 3.1 GHz off, 3.9 to 6.1 GHz on)
with a negative real part, and every other crossing must have a positive real part. All 42 sets
pass.

.. list-table::
   :header-rows: 1

   * - corner, state
     - wanted band over the sweep
     - its Re(Y)
     - other crossings (sense, frequency, Re(Y))
   * - tt, on
     - 4.586 to 5.018 GHz
     - -3.75 to -2.84 mS
     - rising 0.907 to 0.917 GHz, 12.1 to 12.5 mS; falling 1.54 to 1.55 GHz, 71 mS
   * - ss, on
     - 4.594 to 5.028 GHz
     - -4.02 to -3.10 mS
     - rising 0.917 to 0.928 GHz, 11.4 to 11.9 mS; falling 1.56 to 1.57 GHz, 70 mS
   * - ff, on
     - 4.571 to 5.000 GHz
     - -3.75 to -2.85 mS
     - rising 0.898 to 0.908 GHz, 12.6 to 13.0 mS; falling 1.52 to 1.53 GHz, 71 mS
   * - tt, off
     - 2.302 to 2.494 GHz
     - -7.17 to -7.04 mS
     - falling 10.02 to 10.05 GHz, 110 to 119 mS; rising 10.50 to 10.68 GHz, 11.2 to 21.3 mS
   * - ss, off
     - 2.304 to 2.496 GHz
     - -7.49 to -7.37 mS
     - falling 10.00 to 10.03 GHz, 110 to 119 mS; rising 10.48 to 10.67 GHz, 10.7 to 20.6 mS
   * - ff, off
     - 2.298 to 2.489 GHz
     - -7.19 to -7.07 mS
     - falling 10.04 to 10.07 GHz, 109 to 119 mS; rising 10.51 to 10.69 GHz, 11.6 to 21.8 mS

The rising crossing near 0.9 GHz is the switch-on mode, the inner coil with the two blocking
capacitors in series. With the switch off no mode but the low band lies below 10 GHz. The
crossings near 10.5 GHz are the inner turns with the 0.53 pF of the off cell, and they keep
more than 10 mS of net loss with the pair in place.

Run: `python3 crossings_sweep.py --real`.

High band's tank loss and start-up margin
-----------------------------------------

`loss.py` sets the varactor so that the wanted crossing (pair included) falls at 4.80, 4.90 and
5.00 GHz at ss, and reads Re(Y_tank) of the network without the pair at that frequency. The
same figure taken as Y_total - Y_pair agrees to the last digit. The start-up margin is the
pair's -Re(Y_pair) with its bulk on VSS over that loss, and the specification's start-up row
wants at least 2 at ss. Each point gets PASS at 2 or more and FAIL below, and the run ends
with STARTUP PASS or STARTUP FAIL. The study's coil (Q 22.5 for each whole coil) comes first,
and the same tank at whole-coil Q 18 and 15 shows what a poorer spiral costs.

.. list-table::
   :header-rows: 1

   * - whole-coil Q
     - frequency
     - varactor
     - tank loss
     - -Re(Y_pair), bulk on VSS
     - margin
   * - 22.5
     - 4.80 GHz
     - 0.5391 pF
     - 5.04 mS
     - 8.15 mS
     - 1.62
   * - 22.5
     - 4.90 GHz
     - 0.5045 pF
     - 4.82 mS
     - 8.14 mS
     - 1.69
   * - 22.5
     - 5.00 GHz
     - 0.4721 pF
     - 4.62 mS
     - 8.13 mS
     - 1.76
   * - 18
     - 4.80 GHz
     - 0.5304 pF
     - 5.57 mS
     - 8.15 mS
     - 1.46
   * - 18
     - 4.90 GHz
     - 0.4966 pF
     - 5.34 mS
     - 8.14 mS
     - 1.53
   * - 18
     - 5.00 GHz
     - 0.4649 pF
     - 5.12 mS
     - 8.13 mS
     - 1.59
   * - 15
     - 4.80 GHz
     - 0.5210 pF
     - 6.09 mS
     - 8.15 mS
     - 1.34
   * - 15
     - 4.90 GHz
     - 0.4880 pF
     - 5.83 mS
     - 8.14 mS
     - 1.40
   * - 15
     - 5.00 GHz
     - 0.4570 pF
     - 5.59 mS
     - 8.13 mS
     - 1.45

Every point fails the start-up row. The 160 um xpair at 2.6 mA gives 8.15 mS with its bulk on
VSS, which is 1.62 times the loss at 4.80 GHz on the study's coil. With its bulk on its sources,
as xpair ties it today, it gives 8.61 mS and 1.71. A margin of 2 at 4.80 GHz needs 10.1 mS from
the pair at whole-coil Q 22.5, 11.1 mS at Q 18 and 12.2 mS at Q 15, so the pair's sizing
(step 5) must close it, together with the spiral's Q. On the stand-in, with the kit switch alone
and no switch wiring, its own split (1.863 nH, 1.304 nH, k 0.50) gave 4.16 mS at 4.80 GHz
(`python3 loss.py --standin`).

Run: `python3 loss.py --real` (its last line is STARTUP PASS or STARTUP FAIL).

Coil
----

`coil.py` holds the study's coil to its hand values. Each whole coil alone, driven by 1 A with
no current in the other coil, reads L as given and Q = Im Z / Re Z = 22.5 at 5 GHz at k_half
0.3, 0.5 and 0.7 (outer 2.0154 nH and 2.814 ohm, inner 1.0077 nH and 1.407 ohm). The high
band's tank loss at ss reads 5.036, 4.821 and 4.621 mS at 4.80, 4.90 and 5.00 GHz at each of
the three k_half. The earlier coil put Q 15 on each half's own inductance, which is Q 15 (1 +
k_half) for the whole coil, so its loss at 4.80 GHz moved with k_half (5.369, 5.036 and
4.776 mS). At k_half 0.5 both give the same resistances, so the tables of this study keep their
figures.

Run: `python3 coil.py --real` (its last line is COIL PASS or COIL FAIL).

Switch-on mode
--------------

With the switch on, the inner coil resonates with the two blocking capacitors in series near
0.9 GHz. `switch_on_mode.py` reads that mode's Re(Y_tank) at ff, switch on, on the chosen split
at each varactor scale, and sets it against the pair's (gm - gds) / 2, taken as -Re(Y_pair) of
the extracted pair at the mode's frequency with its bulk on its sources (8.57 mS; one drawn
device's .op gives 8.44 mS). With its bulk on VSS the pair gives about 6 % less at ff (8.01
against 8.51 mS at 2.4 GHz, `python3 ports.py --real`), so the rule is judged on the stronger
pair. The rule wants at least 1.2 times. The coil's fixed
resistance overstates its loss at 0.9 GHz, so the mode is also solved with a skin-effect coil,
each half an R-L ladder in series with its inductor. That coil keeps each whole coil at Q 22.5
at 5 GHz, and its resistance at 0.9 GHz is 0.612 times the
fixed one, against 0.611 from the skin-depth formula for 3 um of TopMetal2.

.. list-table::
   :header-rows: 1

   * - coil
     - mode over the sweep
     - Re(Y_tank)
     - over the pair's (gm - gds) / 2
     - Re(Y_total) with the pair
   * - fixed, Q 22.5 a whole coil
     - 0.917 to 0.928 GHz
     - 22.0 to 22.5 mS
     - 2.57 to 2.63
     - 12.6 to 13.0 mS
   * - skin effect
     - 0.883 to 0.892 GHz
     - 17.2 to 17.6 mS
     - 2.01 to 2.06
     - 8.0 to 8.3 mS

The rule holds with the skin-effect coil by a factor of 1.68 over its 1.2. A pair grown to a
margin of 2 at ss (about 10.1 mS at 4.80 GHz on this tank) would still leave the mode 1.71 times
its (gm - gds) / 2, which is more than 1.2. The pair does not gain from ss to ff at a fixed
tail current (8.72 mS at ss, 8.44 mS at ff from the .op, bulk on the sources).

Run: `python3 switch_on_mode.py --real`.

Transients
----------

`transient.py` runs the closed loop at ss and ff on the chosen split, with the varactor at
1.010 pF from each of OUTP and OUTN to VSS (0.505 pF differential, the small-signal high band at
4.90 GHz at tt). Each run starts from the operating point with a 1 mA kick of 20 ps, runs at a
maximum step of 2.5 ps, and has a fixed stop time (1 us for a fresh start, 5.4 us for a change
up and 3.9 us for a change down, with a BAND edge of 1 ns at 0.4 us). The band switch is the reduced
netlist: the cell extracted with parasitics "c", equal devices merged with m, and the 0.0705 ohm
a capacitor of grid and wiring that the rc extraction holds and "c" does not, added at each tap.
It reads within 0.32 % of the rc netlist in C in both states at 2.4 and 4.9 GHz at ss, and
within 0.001 ohm in series resistance with the switch on. With the switch off its series
resistance reads 0.18 to 0.20 ohm low (0.23 against 0.41 ohm at 4.9 GHz), on a branch of 0.53 pF.
Run: `python3 reduce.py --real --table`. The pair is xpair as drawn (bulk on its sources),
extracted with "c", merged, with each net's rc wiring reduced to resistors, which reads within
0.5 % in G and 1.6 % in C of the rc pair, and 0.18 % in frequency in a 0.1 us start on the
stand-in. The capacitors' channel term
follows V(BAND) through a behavioural resistor, so it is approximate while the switch node moves.

.. list-table::
   :header-rows: 1

   * - case
     - corner
     - final frequency
     - final swing (differential)
     - band-change time
     - no oscillation after the edge
   * - fresh start, BAND on
     - ss
     - 5.0203 GHz
     - 0.726 Vpp
     -
     -
   * - fresh start, BAND on
     - ff
     - 4.9829 GHz
     - 0.715 Vpp
     -
     -
   * - fresh start, BAND off
     - ss
     - 2.4401 GHz
     - 2.411 Vpp
     -
     -
   * - fresh start, BAND off
     - ff
     - 2.4106 GHz
     - 2.332 Vpp
     -
     -
   * - BAND raised
     - ss
     - 5.0173 GHz
     - 0.717 Vpp
     - 1896 ns
     - 575 ns
   * - BAND raised
     - ff
     - 4.9820 GHz
     - 0.711 Vpp
     - 1411 ns
     - 470 ns
   * - BAND lowered
     - ss
     - 2.4401 GHz
     - 2.411 Vpp
     - 2 ns
     - 0 ns
   * - BAND lowered
     - ff
     - 2.4106 GHz
     - 2.332 Vpp
     - 2 ns
     - 0 ns

Every run ends in its wanted band. The band-change time runs from the BAND edge to the first
time after which every cycle stays within 1 % of the run's final frequency. After BAND is raised
the switch nodes must discharge through the 22 kohm bias resistors into the 60 pF capacitors
(1.3 us at ss). The low band dies out within about 0.5 us, nothing oscillates for 0.58 us in
all at ss, and the high band starts near 4.87 GHz when the switch node has fallen to about
0.35 V and climbs to its final frequency as the node settles. It is still 0.07 % below the fresh start's
frequency 5 us after the edge. After BAND is lowered the low band takes over at once, with the
switch node pulled to -0.24 V (ss) for a moment, and the low band drifts up 0.6 % over 3 us while
the node recovers to VDD.

The largest voltage across a blocking capacitor's oxide is 1.209 V, and the taps never fall
below 0.95 V, so the n-well junction stays reverse-biased. The switch's own gate sees up to
1.43 V (ss) from its drain and source while BAND is low, because the switch nodes ride at VDD with
the low band's swing on them. That is above the 1.2 V supply but within the 1.6 V that the
kit's sg13_lv_nmos model sets as its limit (VGD_MAX).

The closed-loop frequency sits 2.25 % (ss) and 2.04 % (ff) above the small-signal crossing in
the high band, and 0.21 % and 1.13 % below it in the low band, the offset of B-4 that the tank
spread carries into the varactor's sizing. The swing agrees with 4/pi times the tail current
over the tank's conductance within 0.96 to 1.01. A run at 5, 2.5 and 1.25 ps of maximum step on
the stand-in gave 5.0068, 5.0143 and 5.0162 GHz, so the 2.5 ps step reads about 0.05 % low.

Runs: `python3 transient.py --real --l-outer-nh 2.0154 --l-inner-nh 1.0077 --k-coil 0.55
--jobs 2`, then the same with `--compare` and `--trace`; the step check `--cases fresh_on,fresh_off
--stop-us 0.1 --max-step-ps 5,2.5,1.25` on the stand-in.

Second method
-------------

`nodal.py` solves one mode of each kind a second way and compares it with the ngspice .ac of the
whole network (tank without the pair, ss, varactor at its nominal, chosen split). The second
method is a nodal solve in Python on six nodes (OUTP, OUTN, TP, TN, SP and SN) with the coil as
coil.inc draws it and the band switch as lumped parts, each measured by `parts.py` on the
extracted cell at the solve's frequency and its state's bias: each blocking capacitor with its
extracted and added series resistance, the switch's own admittance, each switch node's
admittance to VSS, BAND and BANDB, and the n-well junctions. The limits are 2 % in frequency and
20 % in loss, which a factor of 2 or a swapped state would break. The last check solves each
mode with the other state's parts, and then no crossing lies in its span.

.. list-table::
   :header-rows: 1

   * - mode
     - ngspice
     - nodal solve
     - difference
   * - switch-on mode
     - 0.9443 GHz, 21.43 mS
     - 0.9443 GHz, 21.43 mS
     - -0.006 %, -0.02 %
   * - high band
     - 6.0119 GHz, 3.206 mS
     - 6.0116 GHz, 3.199 mS
     - -0.005 %, -0.21 %
   * - low band
     - 2.8993 GHz, 1.115 mS
     - 2.9028 GHz, 1.211 mS
     - 0.117 %, 8.54 %

The varactor sits at its nominal here without the pair's capacitance, so the high and low
bands read above their windows. The low band's loss differs most (8.6 %), within the limit,
and its cause was not traced.

Run: `python3 nodal.py --real` (its last line is NODAL PASS or NODAL FAIL).

Rules that hold and rules that do not
-------------------------------------

.. list-table::
   :header-rows: 1

   * - rule
     - result on the drawn cell
     - holds
   * - every crossing of Y_tank + Y_pair other than the wanted band has a positive real part, in
       both states, over the varactor sweep, at tt, ss and ff
     - 42 of 42 sets pass; the least unwanted real part is 10.7 mS (ss, off, 10.5 GHz)
     - yes
   * - the pair's -Re(Y_pair) with its bulk on VSS is at least twice the high band's tank loss at
       ss from 4.80 to 5.00 GHz (the specification's start-up row)
     - 1.62 to 1.76 at whole-coil Q 22.5 (5.04 to 4.62 mS), 1.46 to 1.59 at Q 18, 1.34 to 1.45 at
       Q 15
     - no
   * - one varactor range (0.9 to 1.2 of its nominal) covers both bands at every corner
     - not on the first-cut coil (ratio 1.653); yes on the chosen split (1.163)
     - with the chosen split
   * - the switch-on mode keeps at least 1.2 times the pair's (gm - gds) / 2 at ff
     - 2.01 with the skin-effect coil, 2.57 with the fixed one
     - yes
   * - a fresh start with BAND on or off and a change of BAND while running end in the wanted band
       at ss and ff, and the band-change time is stated
     - all eight runs end in the wanted band; raising BAND takes 1.90 us at ss and 1.41 us at ff,
       lowering it 2 ns
     - yes

The start-up rule fails. The 160 um xpair at 2.6 mA with its bulk on VSS reaches only 1.62
times the high band's loss at 4.80 GHz at ss (1.71 with its bulk on its sources), so the
start-up row needs a larger pair, a lower loss or a better spiral. It stays open in the pending
row startup_high until the pair is sized.

Three findings go beyond the rules.

- The switch's gate sees up to 1.43 V from its drain and source in the low band, above the
  supply and within the model's 1.6 V. A lower BANDB in the off state would cut it, and the
  swing bench should print it beside the pair's drain voltage.
- xpair ties its sources to its p+ ring, which also contacts the substrate. In the core the tail
  sits between the sources and VSS, so the pair must take a source net apart from its ring
  before the core is assembled (step 7). The study drives the ring from its ideal tail, which
  only a study can do.
- The chosen split (inner coil half the outer, k 0.55) departs from the plan's first cut. The
  spiral step must draw a coil with that ratio, and its segment-sum k decides the final windows.

Not run here: tt transients, temperatures other than 27 C, mismatch, a supply-ramp start, a real
varactor or tail mirror, and the blocking capacitance, switch width and gate length levers.
The levers were left because the one rule that fails, the start-up margin, waits for the pair's
sizing and the spiral's Q.
