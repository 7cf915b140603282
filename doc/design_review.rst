Design review
=============

The plan of the LC VCO was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below keeps its failing case, its severity, the fix,
and the test or run that covers it. Where that test is not built yet, the table says so and names
the step of the order of work that builds it. The steps are numbered as the plan's order of work
now stands (architecture, section "Order of work"), in which the spiral is step 5.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A band switch whose channel sits at the tank's common mode keeps about 0.13 V of
       overdrive at ss, so R_on W is 6.1 to 6.45 kohm um against 0.645 kohm um with the channel
       at VSS. A 300 or 600 um switch left the high band dead at ss. These are the plan
       review's own runs, which the project does not hold.
     - blocks the high band
     - The switch is DC-blocked by capacitors from TP and TN (sg13_lv_pmos capacitors in their
       own n-well since R3-4), and rppd holds its drain and source at BANDB. The tail is at the
       bottom and the centre tap on VDD. The start-up margin is (gm - gds) / 2 over a tank loss
       that counts coil, switch, varactor and buffer.
     - The switch bench holds the DC-blocked switch at its real bias at tt, ss and ff
       (benches/switch.sp with tests/test_switch_bench.py; see B-3 for R_on). The start-up and
       band rows at ss come in step 9.
   * - DR-2
     - A 7 % tuning range centred at tt gave 4.94 GHz at ss against the 5.00 GHz top (the plan
       review's estimate). Covering a band at every corner needs (f_top / f_bottom)
       (f_ff / f_ss), 8.5 to 15 %.
     - blocks the band rows
     - The corner spread is measured with a tank-only .ac run at ss and ff, and the varactor is
       sized for at least 12 % a band at every corner, with the switch's off capacitance in the
       low band.
     - The tank spread (`make` in studies/tank_spread; LC VCO design notes, section "Tank
       spread") measures the corner spread at one VTUNE as 3.47 % (high band) and 2.83 % (low
       band), so each band needs a ratio of 1.078 and 1.063 with the closed-loop offsets
       (results/sizing_chosen_real.txt), and the drawn varactor gives 1.087 and 1.076 (8.7 % and
       7.6 %, short of the 12 % that the fix asked for, but enough). On the chosen coil split no
       single fixed capacitor places both bands: the high band's bottom and the low band's top
       miss by 1.11 % with the offsets measured on the earlier 76-finger cell, and by 1.24 % with
       the 80-finger cell's own offsets (results/sizing_chosen_real_own_offsets.txt). A 120-finger varactor
       (+0.27 %) and a 0.80 nH inner coil (+1.57 %) each place them, at a cost in loss (the
       second raises the high band's loss at 4.80 GHz from 5.04 to 5.37 mS). Listed in the
       pending rows high_band_bottom and low_band_top. The four band rows come in step 9.
   * - DR-3
     - A change of 0.05 in k moves the high band by about 2.3 % and the low band by 1.8 %, and
       k was a free parameter (the plan review's runs on the plan's 1.1 and 4.4 nH coils).
     - blocks the band rows
     - The mutual inductance comes from a segment sum over the drawn turns and sets k for the
       benches. L_lo and L_hi are each compared with a second method, and the k sweep stays as a
       study.
     - Not built yet. The spiral model's test against the segment sum comes in step 5 (the
       PDK's lEstim does not follow the geometry, so it is no second method), and the coupling
       sweep on the spiral's model in step 12. On ideal coils the band switch study swept k from
       0.50 to 0.70 (`python3 windows.py --real` in studies/band_switch). Listed in the pending
       rows of the spiral model and the coupling sweep.
   * - DR-4
     - A 40/0.13 um follower with its gate at a 0.5 V common mode rested at 32 mV with a gain of
       0.34 and clipped every cycle.
     - output dead
     - The centre tap is on VDD, so the followers take their gates from a 1.2 V common mode.
     - Not built yet. The buffer bench at ss comes in step 8.
   * - DR-5
     - A varactor tied S=D=B with its well on VTUNE went from 24.6 to 18.0 to 58.2 fF, so the
       tuning slope changed sign.
     - blocks requirement 1
     - The n-well is on VDD and VTUNE drives S and D (inversion mode).
     - The C-V bench (`signoff sim signoff/lc_vco.toml varactor_cv --corner tt,ss,ff`) with the
       slope check osstank.cv, run on every corner by tests/test_varactor_cv.py: C rises at
       every 0.1 V step from 0 to 1.2 V at tt, ss and ff. The same test runs the review's wiring
       on the kit's device (26.3 fF at VTUNE 0, 19.7 fF at 0.7 V, 60.1 fF at 1.2 V with the gate
       at 0.6 V), and the check fails it.
   * - DR-6
     - With the PDK inductor PCell's 30 um keep-out and two rings, a 240 um spiral takes
       96100 um2 before any core (the plan review's count).
     - blocks the area row
     - The spiral's outside diameter is at most 210 um with its open ring 20 um away (a 250 um
       square), and the core gets a 250 um by 110 um strip. A floorplan is run against the area
       row before detailed sizing.
     - Not built yet. The floorplan's area run comes in step 5, the block's area row in step 9.
       R4-4 below moved the split to a spiral of about 170 um and a core of about 40000 um2.
   * - DR-7
     - signoff refuses lc_vco's own netlist under a layout fault, and one varactor finger moves
       the low band's bottom by only about 0.3 %.
     - blocks an acceptance item
     - The benches hold lc_vco_core, which signoff extracts even where LVS fails, with the
       spiral's model. The report gives one finger's shift beside the ff margin.
     - Not built yet. The fault varactor_finger_open_band comes in step 9.
   * - DR-8
     - Halving the pair's W leaves a low-band margin of 3.2, which passes. Swapping two fingers
       inside one ABBA group keeps both centroids.
     - blocks acceptance items
     - pair_w_halved targets startup_high and is a listed miss while the high-band margin is 2.5
       or more. pair_off_centroid swaps the first A unit with the last B unit, so each centroid
       moves by 30 unit pitches over 16 in xpair.
     - pair_off_centroid is planted and caught by checks/centroid.py in the faults check of
       `signoff run signoff/lc_vco.toml`: the centroids move from 17.340 um to 19.253 and
       15.428 um, 3825 nm apart. pair_w_halved comes in step 9.
   * - DR-9
     - A closed Metal1 ring 30 um outside the spiral couples at k of about 0.32 and moved the
       first-cut high-band margin from 2.0 to 1.64 (the plan review's estimate).
     - costs start-up margin
     - The ring around the spiral has exactly one gap, which checks/guard_ring.py requires.
     - Not built yet. The open ring and the Q bench with the ring drawn come with the spiral in
       step 5, the ring check with a closed-ring case in step 7. The closed p+ ring around the
       core cells is built.
   * - DR-10
     - Seven faults in one-core lanes on 2 cores, and a 10 us phase-noise record, took the
       plan's 48 minutes on 8 cores to about 156 minutes on 2.
     - blocks CI within 60 minutes
     - CI is held to 90 core-minutes and timed under taskset -c 0,1 whenever a bench is added.
       A fault's build remakes only what it touches, and phase noise comes from a bounded
       record.
     - The CI time of each issue, on the machine and under taskset -c 0,1, in its closing note.
       Step 1 took 46 s on 8 cores and 43 s under taskset -c 0,1 (`.ci/run` on a clean clone).
       Step 2 took 350 to 495 s on 8 cores and 355 to 465 s under taskset -c 0,1 over its last
       commits, most of it the extraction and bench of the 64 pF capacitor, once in pytest and
       once in signoff. The fault
       pair_off_centroid remakes only the GDS. Step 3 took 713 s under taskset -c 2-7 and
       769 s under taskset -c 0,1, run at the same time. Step 4 took 707 s on 8 cores, and
       739 s under taskset -c 2-7 and 770 s under taskset -c 0,1 at the same time, about 15
       core-minutes of user time, most of it the benches in pytest at one job. The repairs after
       step 4 took 881 s under taskset -c 2-7 and 919 s under taskset -c 0,1, run at the same
       time, with 942 tests in pytest and CI building every cell once.
   * - DR-11
     - Step 1 needed placement that came only in step 4, and the ring VCO came after the
       stretch studies.
     - costs schedule
     - Steps of about three hours each, with placement in step 1 and the ring VCO ahead of the
       stretch studies. The band switch change split the arrays and the switch study into
       steps 2 and 3, and the spiral moved ahead of the sizing (R4-2, R4-4), so there are
       twelve.
     - The issues themselves.

Second review
-------------

A second reading of the plan raised four cases. Each was run as the shortest ideal-element tank
.ac or ss transient that shows it, in studies/review2 (`./run.sh`, about 20 s on one thread).
The two rows marked S came out of those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - With the switch on, two 8 pF blocking capacitors give the tank a second resonance at
       1.670 GHz with 3.12 mS of loss, against 5.61 mS at the high band (4.829 GHz). At ss the
       VCO locked there after BAND rose while running and also from a fresh start with BAND on,
       at 2.6 and 3.8 mA. A 4.83 GHz seed held the high band, so both modes are stable.
     - blocks the high band
     - Every switch-on resonance other than the high band must have more loss than the pair's
       (gm - gds) / 2 at every corner. That needed at least 32 pF a capacitor with ideal
       elements, which the area budget cannot hold in MIM. The plan then took 64 pF
       sg13_lv_pmos capacitors (R3-4), whose own findings are B-1 to B-4 below.
     - The band switch study prints every crossing of the switched tank in both states at tt,
       ss and ff, and the switch-on mode near 0.9 GHz keeps 2.01 times the pair's
       (gm - gds) / 2 at ff with a skin-effect coil (`python3 crossings_sweep.py --real` and
       `python3 switch_on_mode.py --real` in studies/band_switch). Its fresh start with BAND
       on and its band changes end in the high band at ss and ff (`python3 transient.py
       --real`). The start-up bench (step 9) runs both again on the core.
   * - R2-2
     - RC extraction gives the tap leads no inductance. 50 pH in the switch path moved the high
       band by 215 MHz with the switch across the taps and 163 MHz behind 8 pF, against a
       200 MHz band. A 60 um lead has about 39 pH in closed form (hand.py).
     - blocks the high band
     - The generated spiral model holds the drawn tap, output and centre-tap leads (R, L, C and
       mutual inductance), and the spiral geometry check holds their lengths to the model.
     - Not built yet (spiral and model, step 5). Listed in the pending rows of the spiral and
       its model.
   * - R2-3
     - The switch impedance counts (1 + M / L_inner)^2 times at the port, 3.25 at k = 0.6 on the
       plan's coil (3.27 in closed form), and 3.16 on the chosen split (outer 2.015 nH, inner
       1.008 nH, k 0.55). The 6.4 GHz high band of the plan's coil with 8 pF comes from the blocking
       capacitors' reactance, scaled by the same factor, rather than from R_on. k = 0.40 puts
       it back at 4.87 GHz but keeps the lower mode.
     - blocks the band rows
     - The whole coupled network (coils, M, R_on, blocking capacitors and their bottom plates)
       is solved for both bands and the ss loss before the switch is sized, and the coil split,
       k, switch width and capacitors are derived from it.
     - The band switch study solves the whole coupled network with ideal coupled coils, the
       extracted band_switch and its n-well junctions for both bands and the ss loss, and chose
       the coil split from it (`python3 windows.py --real` and `python3 loss.py --real` in
       studies/band_switch). The spiral's M replaces the ideal coils in step 5 (pending row of
       the spiral model).
   * - R2-4
     - A start-up margin measured at one VTUNE misses the band bottom. The 1/f^2 rule holds for
       the bare coil (1.170), but with 8 pF blocking capacitors the high-band loss rises 1.46
       times from 5.2 to 4.8 GHz, so 2.1 becomes 1.44.
     - blocks the start-up rows
     - startup.margin_lo and startup.margin_hi are the least margin over the VTUNE sweep,
       including the points at 2.40 and 4.80 GHz, at each corner.
     - Not built yet (start-up bench, step 9). Listed in the pending rows startup_low and
       startup_high.
   * - S-1
     - At ss and 2.6 mA a 200 um pair gave 8.84 mS of (gm - gds) / 2, and a wider one gains
       little more per pF of its own capacitance (R3-2). The high band's 5.6 to 5.9 mS of tank
       loss then needed about 3.8 mA for a margin of 2, and 2.6 mA gave only 0.58 Vpp.
     - blocks the start-up or current row
     - The high-band tank loss must come down to about 4.5 to 5.2 mS at ss over the band. The
       switch study derives the switch and coil from that budget.
     - The band switch study measures 5.04 mS at 4.80 GHz at ss on the chosen split with the
       drawn switch and coils of Q 22.5 each. The 160 um xpair at 2.6 mA with its bulk on VSS
       (S-4) gives 8.15 mS, 1.62 times that (1.71 with its bulk on its sources), and 1.46 and
       1.34 at a whole-coil Q of 18 and 15 (`python3 loss.py --real` in studies/band_switch,
       which ends STARTUP FAIL), so the pair's sizing (step 6) must close the margin. Listed in
       the pending row startup_high.
   * - S-2
     - In the low band at ss with an ideal 2.6 mA tail each drain swung from 0.25 to 2.16 V,
       beyond the 1.6 V that the sg13_lv_nmos model allows.
     - device stress
     - The swing bench prints the pair's largest drain voltage, and the low band gets amplitude
       control or less current.
     - Not built yet (step 9). Listed in the pending row swing_low.

Review of the band switch rules
-------------------------------

The rules that the second review added to the band switch, the spiral model and the benches
(LC VCO design notes) changed the plan, so they went through one more review that was given only
the specification, the plan and the notes. Its runs are in studies/review3. The notes were then
mended as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - The resonance rule looked at the switch-on state only. NMOS blocking capacitors of 48 pF
       (4000 um2 each) leave a switch-off resonance at 7.17 GHz with 9.59 mS, which a pair with
       margin 2 in the high band (about 14 mS) sustains, and pull the low band to 1.95 GHz.
     - blocks the low band
     - The rule holds in both switch states, over the whole VTUNE range and at every corner,
       with each capacitor's C-V at its state's bias.
     - The band switch study holds the rule in both switch states at tt, ss and ff over the
       varactor range, with each capacitor's C-V at its state's bias (`python3
       crossings_sweep.py --real` in studies/band_switch, 42 sets), and the tank spread holds
       it with the drawn varactor over VTUNE (section "Tank spread" of the LC VCO design
       notes).
   * - R3-2
     - The notes said no pair width gives more than 8.84 mS at ss and 2.6 mA. A wider pair
       does (10.3 mS at 320 um, 12.9 mS at 640 um), at the cost of 0.39 and 0.75 pF.
     - a wrong bound in the budget
     - The notes state the trade between (gm - gds) / 2 and pair capacitance from pair_ss.sp,
       and the loss target as 4.5 to 5.2 mS.
     - studies/review2, pair_ss.sp.
   * - R3-3
     - The plan counts the pair's gds in the tank loss and subtracts it again in (gm - gds) / 2.
       A mode with 7.7 to 8.3 mS of tank-only loss passed the rule and still grew.
     - lets a parasitic mode through
     - The tank loss leaves the pair out. The resonance check solves Y_tank + Y_pair with the
       pair biased and fails any unwanted crossing with negative Re Y.
     - osstank/crossings.py with tests/test_crossings.py judges every crossing. On the drawn
       band switch all 42 sets of the band switch study pass (both states, varactor 0.9 to
       1.2, tt, ss and ff), the least unwanted real part being 10.7 mS (`python3
       crossings_sweep.py --real` in studies/band_switch). The start-up bench (step 9) is not
       built yet.
   * - R3-4
     - No arrangement listed for the re-plan passes the rules on the plan's coil. MIM needs
       43000 to 64000 um2 for 32 to 48 pF a capacitor. NMOS capacitors fail R3-1. The switch
       alone costs 2.6 mS of a 4.5 to 5.2 mS budget at 4.8 GHz, and a smaller transformation
       factor makes the inner coil the larger one.
     - blocked the band switch
     - The plan took sg13_lv_pmos blocking capacitors in their own n-well, gate on the switch
       node and S, D and n-well on the tap (the plan, section "Band switch"). Its study found no
       mode but the wanted band below 12 GHz with the switch off, and 18.7 mS in the switch-on
       mode near 0.8 GHz against 4.82 mS at 4.90 GHz, with two 64 pF capacitors at l 0.5 um
       and ideal coils with Q 15 on each half-section (Q 22.5 a whole coil). The change had its own
       review (B-1 to B-4 below).
     - band_switch is drawn and signed off in drc, lvs and pex, and the band switch study holds
       its extracted cell to every rule of the switched tank on the chosen coil split (outer
       2.015 nH, inner 1.008 nH, k 0.55): high-band loss 5.04 to 4.62 mS at ss over 4.80 to
       5.00 GHz (a start-up margin of only 1.62 to 1.76 with the 160 um pair's bulk on VSS, below
       the row's 2, see S-1), the switch-on
       mode 2.01 times the pair's (gm - gds) / 2 at ff with a skin-effect coil, and every
       transient in its wanted band (`make VARIANT=real` and `python3 transient.py --real` in
       studies/band_switch).
   * - R3-5
     - "Least over the VTUNE sweep" could take in 4.6 GHz at ss, outside the band, where the
       loss is about 1.2 times that at 4.8 GHz.
     - asks more than the specification
     - The margin is the least over the in-band points, with each band edge interpolated.
     - Not built yet (start-up bench, step 9). The rule is in the notes.
   * - R3-6
     - The bias settling rule named a band-change time that the specification does not give,
       so it could not fail. The bias resistors also broke the plan's rule of 100 times the
       node's reactance (30 kohm or more at 0.22 pF).
     - a rule that cannot fail
     - The bias resistors follow the 100-times rule, and the switch study measures the
       band-change time, which the datasheet states. No limit is set, because the
       specification gives none. B-3 later bounded the switch's resistors from above too, so
       they lie between 15 and 30 kohm.
     - The band switch's resistors are 20.0, 22.0 and 18.0 kohm at tt, ss and ff
       (tests/test_band_switch.py). The band switch study measures the band-change time: 1.90 us
       at ss and 1.41 us at ff when BAND rises, 2 ns when it falls (`python3 transient.py
       --real`). The datasheet (step 11) will state it.

The review found these rules sound: solving the whole coupled network (the factor of 3.25
checks in closed form), the leads in the spiral model, meeting margin and current together, and
printing the pair's largest drain voltage. The BANDB resistors' loss was checked and is no fault
(about 0.004 mS at the port with the switch off).

Review of the band switch arrangement
-------------------------------------

The PMOS blocking capacitors changed the plan, so the change went through one more review that
was given only the specification and the changed plan. It worked the switched tank with the
PDK's PSP models for pair, switch and capacitors and the study's ideal coupled coils (outer
2.19 nH, inner 1.22 nH, k 0.6, half-sections of Q 15, which is Q 22.5 a whole coil). It found
three budget faults and one offset.
The oscillator landed in the wanted band in every transient it ran.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B-1
     - The study sized the n-well junction on the gate area (0.31 pF a tap), but the PCell's
       n-well is about twice the gate area, about 0.52 pF. With the high band at 4.90 GHz on
       0.787 pF, the low band falls from 2.385 GHz (MIM) to 2.322 GHz. At ss the high band
       needs 0.755 to 0.822 pF and the low band 0.680 to 0.732 pF, so the windows do not
       overlap and one varactor must span 9.9 % in frequency at one corner (6.4 % with MIM).
       Re-splitting the coil costs 5.19 to 5.22 mS at 4.80 GHz against the 5.2 mS ceiling.
     - blocks the low-band rows, or the loss budget
     - The tap load is taken from the drawn n-well (area and edge) and enters the inductance
       ratio and the varactor range with the measured corner spread. The switch study prints
       both bands' windows at every corner and their union, and picks the coil split so that
       one varactor covers it. A cap_cmim stacked over each capacitor shrinks the n-well.
     - mos_cap_array reports its drawn n-well (11995 um2 and 439 um of edge for 64 pF, 2.3
       times the gate area), and the capacitor bench gives its junction at 1.2 V as 0.624 pF a
       tap, within 0.5 % of the model's formula (tests/test_mos_cap_array.py). That is 20 %
       above the review's 0.52 pF. The band switch study prints both bands' windows at every
       corner with the drawn cell and junctions: on the first-cut coil they span a ratio of
       1.653, more than one varactor's 1.333, and the chosen split (outer 2.015 nH, inner 1.008
       nH, k 0.55) brings the union to 1.163 at 5.04 mS of high-band loss at 4.80 GHz at ss
       (`python3 windows.py --real` and `python3 loss.py --real` in studies/band_switch). The
       tank spread (step 4) adds the varactor's C-V.
   * - B-2
     - The plan's series resistor counted the channel only (0.062 ohm at 64 pF). GatPoly at
       7 ohm/sq and one contact a finger add 0.018 ohm at 5 um fingers and 0.058 ohm at 10 um,
       which takes the ss loss at 4.80 GHz from 5.06 to 5.13 and 5.28 mS. Neither rfmode 0 nor
       Magic's extraction shows gate resistance inside a device, so the sign-off start-up row
       will not see it.
     - high-band loss budget, start-up at ss
     - Fingers of 5 um or less, or gates contacted at both ends. The bench adds
       R_sq l^2 / (12 A) + R_poly W_f^2 / (3 A) + R_contact / fingers as a resistor, prints each
       term and compares the sum with a sectioned model of channel and gate. The datasheet
       states that the sign-off benches do not see this resistance.
     - benches/mos_cap.sp with tests/test_mos_cap_array.py. At ss on 64 pF the channel, poly
       and contact terms are 0.0616, 0.0112 and 0.0072 ohm (0.0799 in all, each within 0.1 % of
       its formula), and a ladder of 8 x 8 sections a finger gives 0.0819 ohm. The extracted
       metal grid and gate contacts add 0.033 ohm, for 0.106 ohm in all (`signoff sim
       signoff/lc_vco.toml mos_cap`). The datasheet's statement comes with the views (step 11).
   * - B-3
     - Each 64 pF capacitor leaks 0.15 uA at ss and 1.41 uA at ff in inversion, and the current
       lifts the switch node through its bias resistor. At ff R_on goes from 0.694 ohm to
       0.729, 0.837 and 1.108 ohm at 30, 100 and 200 kohm, and a pair with a margin of 1.98
       falls to 1.72 at 200 kohm.
     - start-up rows at ff
     - The switch's bias resistors lie between 15 kohm (100 times the node's reactance at
       2.4 GHz for a 900 um switch) and 30 kohm. The switch bench prints the switch node's DC
       voltage at ff.
     - band_switch draws 20 kohm resistors (22.0 kohm at ss, 18.0 at ff). The switch bench
       (benches/switch.sp with tests/test_switch_bench.py) prints the switch node at 22.9 mV at
       ff, within 8 % of one capacitor's 1.38 uA of gate current times the resistor. The lifted
       node adds about 0.01 ohm to R_on at ff (0.822 ohm between the probes, against 0.812 ohm
       at tt, where the model alone gives 0.692 and 0.693 ohm) (`signoff sim
       signoff/lc_vco.toml switch --corner tt,ss,ff`).
   * - B-4
     - At ss the closed-loop bands sit 2.9 % above (high band) and 3.4 % below (low band) the
       tank-only resonance of the same tank (the plan review's runs), so a tuning range sized
       from a tank-only .ac alone misses a band edge.
     - band rows, if the varactor is sized tank-only
     - The tank spread run compares its resonance with a closed-loop transient once in each
       band and carries the offset into the varactor sizing. The band rows come from the
       closed-loop benches.
     - The band switch study sees the same offset on its tank: its fresh starts sit 2.25 % (ss)
       and 2.04 % (ff) above the small-signal crossing in the high band and 0.21 % and 1.13 %
       below it in the low band (`python3 transient.py --real --compare` in
       studies/band_switch). With the drawn varactor the tank spread measures +1.71 % (high
       band) and -4.04 % (low band) at ss and VTUNE 0.6 V, and -2.23 % and -1.02 % in the low
       band at VTUNE 0 and 1.2 V (`python3 closed_loop.py --real` in studies/tank_spread). The
       low band's swing sweeps the varactor's steep C-V every cycle, so its offset depends on
       VTUNE and on the swing, and it will shrink once the buffer and the varactor's own loss
       load the tank. The sizing takes the offsets at 0.6 V (LC VCO design notes, section "Tank
       spread").

The review found these sound: the DC bias of every node (no capacitor above 1.21 V, the n-well
junction reverse-biased by at least 0.93 V), a fresh start with BAND on at ss and ff, band
changes up at ss, tt and ff and down at ss, the switch-on mode near 0.8 GHz (14.0 and 14.5 mS at
ss and ff with skin effect in the coil), the switch-off modes up to 30 GHz, and the area of two
64 pF capacitors (about 20000 um2). It did not run a supply-ramp start, a real varactor or tail
mirror, extraction, other temperatures, or the metal grid's resistance across the arrays.

Findings of the design work
---------------------------

The design work itself found these cases. Each names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S-3
     - Found by the band switch study. While BAND is low the switch nodes sit at VDD with the
       low band's swing on them, so the switch's gate sees up to 1.43 V from its drain and
       source at ss (1.42 V at ff).
     - device stress, within the model's 1.6 V (VGD_MAX of sg13_lv_nmos)
     - The swing bench prints the switch's largest gate-to-drain voltage beside the pair's
       drain voltage. A lower BANDB in the off state would cut it, at the cost of less reverse
       bias on the switch's junctions.
     - `python3 transient.py --real` in studies/band_switch (column gate). The swing bench
       (step 9) is not built yet.
   * - S-4
     - Found by the band switch study. xpair ties its sources to its p+ ring, which contacts the
       substrate, so a tail between the sources and VSS would be shorted in the core.
     - blocks the core assembly
     - xpair takes a source net apart from its ring before lc_vco_core is assembled.
     - Not mended yet (step 6). The study's start-up margin takes the extracted pair with its
       source net on a tail port and its bulk on VSS (8.15 against 8.61 mS at 4.80 GHz at ss,
       `python3 loss.py --real` in studies/band_switch), and its other runs drive the ring from
       an ideal tail and say so.
       tail_mirror now exists, and its IOUT has no source net of xpair to reach until then.
   * - V-1
     - Found by the varactor's unit study. Each half's channel (R_sq l^2 / (12 A)), poly and
       gate contacts give the varactor a loss that neither the kit's model nor the extraction
       holds. With 0.5 um gates it was 1.0 to 1.26 mS of the high band's tank loss, and the
       first drawn cell at 0.3 um still cost 0.534 mS at 4.9 GHz at ss, against the 0.5 mS that
       the band switch study allowed for varactor and buffer together.
     - costs start-up margin
     - The gate is 0.3 um long and 2 um wide, and each half's two gate spines are joined by a
       Metal4 strap. The array now costs 0.464 mS at ss (0.450 mS tt, 0.430 mS ff). The
       start-up bench must add the channel and poly terms (3.09, 3.38 and 2.76 ohm a half at
       tt, ss and ff) beside each half, as the band switch study adds the blocking capacitors'.
     - `python3 array_cv.py` in studies/varactor_unit. The start-up bench (step 9) is not built
       yet. Listed in the pending row startup_high.
   * - V-2
     - Found by the C-V bench. In the first drawn varactor_array the gate spines ran GP, VTUNE,
       GN, GN, VTUNE, GP, and GP's second spine was fed through the gate rails across the whole
       row. The halves read 1.75 and 1.27 ohm at 4.9 GHz (38 % apart), which turns differential
       swing into common mode.
     - costs loss and balance
     - The spines run VTUNE, GP, GN, GP, GN, VTUNE, so a half turn maps GP's wiring onto GN's,
       and Metal4 straps join each gate's spines. Both halves read 1.04 ohm at every corner.
     - test_halves_match_in_series_resistance in tests/test_varactor_cv.py (it fails on the old
       cell by 37.6 to 38.4 %) and test_half_turn_takes_gp_onto_gn in
       tests/test_varactor_array.py.
   * - V-3
     - Found by the C-V bench. The gate nets of the drawn varactor carry about 59 fF of wiring a
       half (21 fF of it GP to GN), which cuts each half's ratio from 3.19 on the schematic to
       2.52 to 2.57 extracted.
     - costs tuning range
     - The tank spread runs on the extracted cell, so the ratio it judges holds this wiring.
     - `signoff sim signoff/lc_vco.toml varactor_cv --corner tt,ss,ff` and
       tests/test_varactor_cv.py (Cmin against the model card plus the extracted wiring).
   * - V-4
     - Found by the varactor's unit study. With the gates at 0 V and 0.45 V peak of swing on them
       at VTUNE 1.2 V, the varactor sees 1.65 V across its oxide, above the 1.6 V (VGS_MAX,
       VGB_MAX) of the sg13_lv_pmos model, and its C-V dips in the last step at tt and ff.
     - device stress, tuning slope
     - The gates are biased at VBIAS 0.2 V (1.45 V peak). Nothing in the core generates
       VBIAS yet.
     - `python3 unit_cv.py` in studies/varactor_unit. The VBIAS source comes with the core
       (step 8), listed in the pending row of lc_vco_core.
   * - T-1
     - Found by the tail mirror's sizing. At l 0.5 um the 1:8 mirror's output leaves 5 % of its
       current at 0.45 V at ss, where the pair's sources sit. The first cut at l 1 um reaches
       0.389 V at ss on the extracted cell (0.388 V for the kit's devices alone in
       studies/tail_mirror/results.md), a margin of 61 mV at DC, with only about 1.5 kohm of
       output resistance, and the sources dip at twice the oscillation frequency.
     - costs current and swing
     - The first cut has 4 fingers of 5 x 1 um a unit. A 1.5 um gate gains 30 mV of compliance
       for a row 36 % longer, and it is the fallback if the start-up or swing bench shows the
       tail leaving saturation.
     - `signoff sim signoff/lc_vco.toml tail_mirror --corner tt,ss,ff` and
       tests/test_tail_mirror_bench.py. The swing and start-up benches (step 9) are not built yet.
   * - V-5
     - Found by the tank spread. In the low band at ss, with the ideal 2.6 mA tail and no buffer
       load, the tank swings 3.3 to 3.7 Vpp differential, so each varactor gate swings about
       1.55 V peak to peak, and at VTUNE 1.2 V the varactor's V_GS reaches -1.71 V, above the
       1.6 V of the sg13_lv_pmos model.
     - device stress
     - The low band needs amplitude control or less current (as S-2), and the swing bench prints
       the varactor's largest V_GS beside the pair's drain voltage.
     - `python3 closed_loop.py --real --bands low --vtune 0,1.2` in studies/tank_spread. The
       swing bench (step 9) is not built yet. Listed in the pending row swing_low.
   * - V-6
     - Found by the tank spread. The inversion-mode C-V is steep in the middle and flat at both
       ends, so at tt in the high band VTUNE 0.6 to 0.7 V moves the frequency by 4.1 % (about
       2.0 GHz/V) while 0 to 0.5 V moves it by 0.26 %. The tuning gain changes more than ten
       times over VTUNE, and the corners shift the steep part sideways, which sets the corner
       spread at a fixed VTUNE (3.47 % high, 2.83 % low, results/sizing_chosen_real.txt).
     - costs the loop's design and phase noise
     - Not mended. Halves split into sections whose gates sit at staggered bias voltages would
       spread the steep part over VTUNE; that is weighed when the band benches exist.
     - `python3 sweep.py --real --coils chosen` in studies/tank_spread (the resonance table).

Review of the switched tail, the stress limit and the spiral-first order
------------------------------------------------------------------------

After steps 2 to 4 the plan changed in three ways. The sg13_lv model cards limit every terminal
pair to 1.6 V, so the tail's output units became two groups with the high-band group switched by
BAND, the pair's body moved to VSS apart from its sources, and the spiral moved ahead of the
sizing. One reviewer given only the specification and the changed plan worked the change with the
PDK's PSP models. Its runs are the plan review's own, and the project does not hold them. The plan
was mended as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-1
     - A 1:15 mirror from 0.185 mA, oscillating in the high band, drew 3.046, 3.068 and
       3.122 mA from VDD at ss, tt and ff with the reference counted. The outputs sit at TAIL
       (0.69 to 0.79 V) while the reference sits at its own V_GS (0.51 V at ff), which adds
       about 3 % to a plain mirror's ratio whatever the unit's size.
     - blocks the high band's core current row
     - The tail is sized against the VDD current while oscillating at ff and keeps at least
       3 % below 3.0 mA there. The reference's drain is held at a replica of TAIL's voltage, or
       the output is cascoded, with TAIL at or above 0.62 V at ss.
     - Not built yet. The switched tail mirror's bench and the sizing come in step 6, the core
       current rows in step 9. Listed in the pending rows core_current_low and
       core_current_high, and in the gm/ID sizing row.
   * - R4-2
     - The 320 um pair gives (gm - gds) / 2 of 10.77 mS at ss at 2.775 mA. The high band's port
       loss at 4.80 GHz at ss is 5.11, 5.72 and 6.29 mS at a whole-coil Q of 22.5, 18 and 15,
       so the margin is 2.11, 1.88 and 1.71, and published SG13G2 coils reach only 16 to 18 at
       5 GHz. At Q 18 and Q 15 the swing near 4.8 GHz at ss was 0.632 and 0.557 Vpp. No current
       is left (R4-1), and a wider pair adds more capacitance than the tank can hold.
     - blocks the high band's start-up and swing rows
     - The spiral step chooses the coil's geometry for a port loss of at most 5.38 mS at
       4.80 GHz at ss with the drawn coil's own Q, and reports each candidate's margin and
       current-limited swing. The pair and the tail are sized only after that. If no geometry
       reaches it, the attempts are recorded and the rows carry the best figure.
     - Not built yet. The spiral, its model and Q bench and the geometry sweep come in step 5,
       the sizing in step 6. Listed in the pending rows startup_high and swing_high, and in the
       rows of the spiral and its model. On its own coils and the 160 um pair the band switch
       study gives 5.04, 5.57 and 6.09 mS at a whole-coil Q of 22.5, 18 and 15 (band switch
       study, section "High band's tank loss and start-up margin").
   * - R4-3
     - At ss with the real mirror, BAND rising turns the high-band group on at once while the
       switch still waits on its bias RC. For about 400 ns the low band runs at about 3 mA, and
       OUTP peaks at 1.843 V and stays above 1.6 V for 34.6 ns in all.
     - device stress on a band change
     - The high-band group turns on only after the switch node has fallen, from the switch
       node through an inverter or from an RC longer than the switch's bias RC, and turns off
       at once. Every band-change run prints each device's largest voltage through the change,
       and the band-change time includes the tail's delay.
     - Not built yet. The band-change transients of the sizing come in step 6, the band benches
       in step 9. Listed in the pending rows swing_low and swing_high.
   * - R4-4
     - A 185 um coil with 20 um to its ring is a 225 um square (50625 um2), so with the core's
       40000 um2 the block is 90625 um2 before the ring's own width. The largest coil that fits
       is 173.6 um outside with a 5 um ring, where 4.6 nH needs five turns of 5 um or less at
       2 um spacing.
     - blocks the area row
     - The spiral's square is its outside diameter plus twice the clearance and the ring's
       width, and the core's share is what the drawn cells measure. The spiral step draws the
       floorplan first and picks the coil (about 170 um, five turns, or a square) from what is
       left. Smaller clearance, a denser core and a square coil are the levers.
     - Not built yet. The floorplan's area run comes in step 5, the block's area row in step 9.
       Listed in the pending rows of the floorplan and the area.

The review found these sound: the switched group turns fully on and off at every corner, TAIL
stays at or above 0.535 V, the low band at 0.74 mA keeps a margin of 2.71 to 3.49 and a swing of
0.69 to 0.94 Vpp at ss for a whole-coil Q of 15 to 22.5, the highest steady drain is 1.42 to
1.45 V at ff in both bands, and the pair's figures of the plan agree (10.6 mS, about 5 % lost to
body effect). It did not run a band change up at ff, other temperatures, extraction, a real
varactor or buffer, the k, strap and switch-width levers, other pass-device sizes, or Monte
Carlo.
