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

Band switch
-----------

The switch is not built yet. It must meet these rules, from the second review's cases and their
study, before its cell is drawn.

* The tank must have no resonance other than the wanted band that the pair can sustain, in
  either switch state, over the whole VTUNE range and at every corner. The switch study runs a
  .ac of the tank with the pair biased (Y_tank + Y_pair, blocking capacitors at each state's
  bias), finds every frequency where Im Y crosses zero, and fails any crossing other than the
  wanted band where Re Y is negative. It also runs two transients at ss: one that raises BAND
  while the low band is running, and one that starts with BAND on. Note that NMOS blocking
  capacitors, the only kind dense enough for the core strip, gave a switch-off resonance near
  7 GHz that a margin-2 pair can sustain (blocking_caps.py in studies/review3).
* With the plan's 8 pF blocking capacitors this rule fails. The switch-on tank has a second
  resonance at 1.67 GHz with 3.1 mS of loss, against 5.6 mS at the high band, and the VCO both
  started and ended there (tank_case1.sp, vco_band_on.sp, vco_band_change.sp). With ideal
  elements, at least 32 pF a capacitor was needed to make that mode die, and 48 pF gave a margin
  of 0.58 in it. Two such MIM capacitors take 43000 to 64000 um2, which the 27500 um2 core strip
  cannot hold. MIM over MOS adds only about 12 % (1.5 against 12 fF/um2), and MOS capacitors fail the switch-off case
  above. No arrangement is known yet that passes these rules on the plan's coil, so step 2 must
  first show one that does, with its own review, before the switch cell is drawn.
* The switch carries the outer coil's current plus the current induced in the inner coil, so at
  the tank port its impedance counts (1 + M / L_inner)^2 times (3.25 at k = 0.6, tank_case3.sp).
  The blocking capacitors' reactance is scaled the same way and is a resonant part of the
  high-band tank. Before the switch is sized, the whole coupled network (both coils, M, R_on, the
  blocking capacitors and their bottom-plate capacitance) is solved for both bands and for the
  loss at ss, and the coil split, k, switch width and capacitor size are derived from it.
* The bias resistors must be at least 100 times the reactance of the switch's drain and source
  nodes at 2.4 GHz, which is 30 kohm or more at 0.22 pF. The bias time constant then sets the
  band-change time (1 to 1.4 us with 32 to 48 pF). The specification gives no limit on it, so the
  switch study measures it, from the BAND edge to the high band within 1 % of its final
  frequency, and the datasheet states it. With 20 kohm and 8 pF the switch was not fully on
  260 ns after BAND rose.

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
  320 um, 12.9 mS with 0.75 pF at 640 um. The case-1 tank (5.6 mS in the high band) needed about
  3.8 mA for a margin of 2 with a 200 um pair, above the 3.0 mA limit, and gave 0.58 Vpp at 2.6 mA
  (pair_ss.sp, vco_fix_band_on.sp). The high-band tank loss must therefore come down to about
  4.5 to 5.2 mS at ss over the band, depending on how much of the tank capacitance the pair may
  take. The switch alone, at 3.28 x 1.43 ohm seen across 1.4 nH, costs 2.6 mS of that at 4.8 GHz.
* The swing bench also prints the largest drain-to-source and drain-to-gate voltage of the pair.
  In the low band at ss with an ideal 2.6 mA tail each drain swung from 0.25 to 2.16 V, beyond the
  1.6 V that the sg13_lv_nmos model allows (vco_band_change.sp). The low band needs amplitude
  control or less current.
