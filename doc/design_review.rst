Design review
=============

The plan of the LC VCO was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below keeps its failing case, its severity, the fix,
and the test or run that covers it. Where that test is not built yet, the table says so and names
the step of the order of work that builds it.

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
       at VSS. A 300 or 600 um switch left the high band dead at ss.
     - blocks the high band
     - The switch is DC-blocked by cap_cmim from TP and TN, and rppd holds its drain and source
       at BANDB. The tail is at the bottom and the centre tap on VDD. The start-up margin is
       (gm - gds) / 2 over a tank loss that counts coil, switch, varactor and buffer.
     - Not built yet. The switch bench (R_on and C_off at the real bias, tt, ss and ff) comes
       in step 2, the start-up and band rows at ss in step 6.
   * - DR-2
     - A 7 % tuning range centred at tt gave 4.94 GHz at ss against the 5.00 GHz top. Covering a
       band at every corner needs (f_top / f_bottom) (f_ff / f_ss), 8.5 to 15 %.
     - blocks the band rows
     - The corner spread is measured with a tank-only .ac run at ss and ff, and the varactor is
       sized for at least 12 % a band at every corner, with the switch's off capacitance in the
       low band.
     - Not built yet. The tank spread run and varactor sizing come in step 3, the four band rows
       in step 6.
   * - DR-3
     - A change of 0.05 in k moves the high band by about 2.3 % and the low band by 1.8 %, and
       k was a free parameter.
     - blocks the band rows
     - The mutual inductance comes from a segment sum over the drawn turns and sets k for the
       benches. L_lo and L_hi are each compared with a second method, and the k sweep stays as a
       study.
     - Not built yet. The spiral model test against the segment sum and the PDK's lEstim comes in
       step 4, the coupling sweep in step 9.
   * - DR-4
     - A 40/0.13 um follower with its gate at a 0.5 V common mode rested at 32 mV with a gain of
       0.34 and clipped every cycle.
     - output dead
     - The centre tap is on VDD, so the followers take their gates from a 1.2 V common mode.
     - Not built yet. The buffer bench at ss comes in step 5.
   * - DR-5
     - A varactor tied S=D=B with its well on VTUNE went from 24.6 to 18.0 to 58.2 fF, so the
       tuning slope changed sign.
     - blocks requirement 1
     - The n-well is on VDD and VTUNE drives S and D (inversion mode).
     - Not built yet. The C-V bench at three corners, which fails on a slope change, comes in
       step 3.
   * - DR-6
     - With the PDK inductor PCell's 30 um keep-out and two rings, a 240 um spiral takes
       96100 um2 before any core.
     - blocks the area row
     - The spiral's outside diameter is at most 210 um with its open ring 20 um away (a 250 um
       square), and the core gets a 250 um by 110 um strip. A floorplan is run against the area
       row before detailed sizing.
     - Not built yet. The floorplan's area run comes in step 5, the block's area row in step 6.
   * - DR-7
     - signoff refuses lc_vco's own netlist under a layout fault, and one varactor finger moves
       the low band's bottom by only about 0.3 %.
     - blocks an acceptance item
     - The benches hold lc_vco_core, which signoff extracts even where LVS fails, with the
       spiral's model. The report gives one finger's shift beside the ff margin.
     - Not built yet. The fault varactor_finger_open_band comes in step 6.
   * - DR-8
     - Halving the pair's W leaves a low-band margin of 3.2, which passes. Swapping two fingers
       inside one ABBA group keeps both centroids.
     - blocks acceptance items
     - pair_w_halved targets startup_high and is a listed miss while the high-band margin is 2.5
       or more. pair_off_centroid swaps the first A unit with the last B unit, so each centroid
       moves by 30 unit pitches over 16 in xpair.
     - pair_off_centroid is planted and caught by checks/centroid.py in the signoff run of
       step 1 (see the closing figures below). pair_w_halved comes in step 6.
   * - DR-9
     - A closed Metal1 ring 30 um outside the spiral couples at k of about 0.32 and moved the
       first-cut high-band margin from 2.0 to 1.64.
     - costs start-up margin
     - The ring around the spiral has exactly one gap, which checks/guard_ring.py requires.
     - Not built yet. The open ring, the ring check with a closed-ring case and the Q bench with
       the ring drawn come in step 4. The closed p+ ring around the core cells is built.
   * - DR-10
     - Seven faults in one-core lanes on 2 cores, and a 10 us phase-noise record, took the
       plan's 48 minutes on 8 cores to about 156 minutes on 2.
     - blocks CI within 60 minutes
     - CI is held to 90 core-minutes and timed under taskset -c 0,1 whenever a bench is added.
       A fault's build remakes only what it touches, and phase noise comes from a bounded
       record.
     - The CI time of each issue, on the machine and under taskset -c 0,1, in its closing note.
       The fault pair_off_centroid remakes only the GDS.
   * - DR-11
     - Step 1 needed placement that came only in step 4, and the ring VCO came after the
       stretch studies.
     - costs schedule
     - Nine steps of about three hours each, with placement in step 1 and the ring VCO ahead of
       the stretch studies.
     - The issues themselves.
