# Tail mirror sizing

The tail source is a 1:8 mirror of sg13_lv_nmos units that takes 0.325 mA into IREF and gives
2.6 mA to the pair's common source. The pair's sources sit about one V_GS below the 1.2 V tank
common mode, which is near 0.45 V at ss, and they dip at twice the oscillation frequency. The
output must therefore stay in saturation down to well below 0.45 V at ss, and the ratio at a
V_DS of 0.6 V must be within a few % of 8 at tt.

`sizing.py` runs the reference unit and eight output units of each candidate on the kit's model
(cornerMOSlv.lib, mos_tt, mos_ss and mos_ff, 27 C), with ideal current and voltage sources. For
each corner it runs one ngspice process with one thread in build/study/tail_mirror/CORNER and
writes results.md. The whole run takes under a second.

| figure | how it is measured |
|---|---|
| V(IREF) | operating point with 0.325 mA into the diode-connected reference |
| V_th, V_DS,sat | the model's operating point values of the reference and the output |
| V_th + 2 I/gm | the square law's V_GS from the reference's own V_th and gm, as a hand value |
| ratio | IOUT over IREF with the output at 0.6 V and at 0.45 V |
| compliance | the lowest V(IOUT) at which IOUT is within 5 % of its value at 0.6 V |
| r_out | the output's small-signal resistance at 0.45 V, from a 5 mV step |

## Running it

Run `.venv/bin/python studies/tail_mirror/sizing.py` from the project's root with PDK_ROOT set.

## Choice

Every candidate has 5 um fingers. A wider unit lowers V_GS and V_DS,sat, but at l 0.5 um its
compliance at ss is 0.45 V or more, because the output conductance pulls the current down by 5 %
before the knee is reached. Longer gates raise r_out and move the compliance down.

The first cut has 4 fingers a unit at l 1 um (20 um a unit, 160 um at the output). Its compliance
is 0.388 V at ss, 62 mV below the pair's source, and the ratio at 0.6 V is 8.090 at tt (1.1 %
high), 8.008 at ss and 8.174 at ff. V(IREF) is 0.595 V at ss, which leaves the bias source 0.6 V of
headroom. A unit of the same width at l 1.5 um gains another 30 mV of compliance for a row that is
36 % longer. It stays the fallback if the start-up bench shows the tail leaving saturation at the
bottom of the swing.

The square law from the model's own V_th and gm reads 2 % above the simulated V(IREF) of the
chosen unit, so the hand value and the run agree.
