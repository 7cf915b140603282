mos_cap_array capacitance and series resistance at 2.4 and 4.9 GHz
* Drawn values come from models/mos_cap_array.lib, which signoff includes
.param vdd=1.2
.param gate_on=1
.param gate_dc={vdd*(1-gate_on)}

* Drawn array
.param wf={mos_cap_array_finger_w_um}
.param lg={mos_cap_array_gate_l_um}
.param nf={mos_cap_array_fingers}
.param agate={mos_cap_array_gate_area_um2}
.param rpoly={mos_cap_array_r_poly_ohm_sq}
.param rcont={mos_cap_array_r_contact_ohm}

* Series terms; rsq and cpa are replaced by the measured ones before the final runs.
* The added resistor leaves out the gate contacts, because Magic's extraction already holds each
* one at the VIA Cont resistance; esr_sum counts them for the ladder.
.param rsq=15k
.param cpa=12
.param esr_channel={rsq*lg*lg/(12*agate)}
.param esr_poly={rpoly*wf*wf/(3*agate)}
.param esr_contact={rcont/nf}
.param esr_added={gate_on*esr_channel+esr_poly}
.param unit_ng={floor(100/(wf*lg)+0.5)}
.param unit_area={unit_ng*wf*lg}
.csparam lg_um={lg}
.csparam agate_um2={agate}
.csparam nf_count={nf}
.csparam unit_area_um2={unit_area}
.csparam esr_poly_ohm={esr_poly}
.csparam esr_contact_ohm={esr_contact}
.csparam esr_added_ohm={esr_added}

* Array driven through the added series resistor, TAP at the supply
vtap tap 0 dc {vdd}
vgate drive 0 dc {gate_dc} ac 1
radd drive gate {esr_added}
xcap gate tap mos_cap_array

* Capacitance per gate area: 100 um2 of the same fingers at the same bias
vunit ugate 0 dc {gate_dc} ac 1
xunit tap ugate tap tap sg13_lv_pmos w={unit_ng*wf*1e-6} l={lg*1e-6} ng={unit_ng}

* Channel sheet resistance: one finger at the same gate bias, 5 mV across it
vsqg sqgate 0 dc {gate_dc}
vsqd sqdrain 0 dc {vdd-0.005}
xsq sqdrain sqgate tap tap sg13_lv_pmos w={wf*1e-6} l={lg*1e-6} ng=1
bsq rsqnode 0 v={0.005*wf/lg}/abs(i(vsqd))

* N-well to substrate at 1.2 V of reverse bias; the kit has no plain n-well diode, so this is
* the isolbox's outer junction (ddnwpsub in diodes.lib) at the drawn well's area and edge
vwell well 0 dc {vdd} ac 1
xwell well 0 ddnwpsub ab={mos_cap_array_nwell_area_um2*1e-12} pb={mos_cap_array_nwell_edge_um*1e-6}

* One finger as a distributed RC: 8 poly sections along W_f, each over 8 channel sections along l
.param lad_c={cpa*1e-15*wf*lg/64}
.param lad_rc={rsq*lg/wf}
.param lad_rp={rpoly*wf/(8*lg)}
.subckt ladder_section g t
rc0 t n1 {lad_rc/2}
rc1 n1 n2 {lad_rc}
rc2 n2 n3 {lad_rc}
rc3 n3 n4 {lad_rc}
rc4 n4 n5 {lad_rc}
rc5 n5 n6 {lad_rc}
rc6 n6 n7 {lad_rc}
rc7 n7 n8 {lad_rc}
rc8 n8 t {lad_rc/2}
c1 g n1 {lad_c}
c2 g n2 {lad_c}
c3 g n3 {lad_c}
c4 g n4 {lad_c}
c5 g n5 {lad_c}
c6 g n6 {lad_c}
c7 g n7 {lad_c}
c8 g n8 {lad_c}
.ends
.subckt ladder_finger g t
rcon g p0 {rcont}
rp0 p0 p1 {lad_rp/2}
rp1 p1 p2 {lad_rp}
rp2 p2 p3 {lad_rp}
rp3 p3 p4 {lad_rp}
rp4 p4 p5 {lad_rp}
rp5 p5 p6 {lad_rp}
rp6 p6 p7 {lad_rp}
rp7 p7 p8 {lad_rp}
xs1 p1 t ladder_section
xs2 p2 t ladder_section
xs3 p3 t ladder_section
xs4 p4 t ladder_section
xs5 p5 t ladder_section
xs6 p6 t ladder_section
xs7 p7 t ladder_section
xs8 p8 t ladder_section
.ends
vladder lgate 0 dc 0 ac 1
xladder lgate 0 ladder_finger

.control
set num_threads=1

* Sweep 2.4, 3.65 and 4.9 GHz; ngspice gives a single point for lin 2
* Measure R_sq and the capacitance per area in the on state
alterparam gate_on=1
reset
op
let r_sq = v(rsqnode)
set r_sq_text = "$&r_sq"
ac lin 3 2.4e9 4.9e9
let cpa_on = real(abs(imag(i(vunit)))/(2*pi*frequency)/unit_area_um2*1e15)
let c_well = real(abs(imag(i(vwell)))/(2*pi*frequency)*1e15)
let cpa_on_2g4 = cpa_on[0]
let c_well_2g4 = c_well[0]
set cpa_on_text = "$&cpa_on_2g4"
set c_well_text = "$&c_well_2g4"

* Rerun the array and the ladder with them
alterparam rsq = $r_sq_text
alterparam cpa = $cpa_on_text
reset
ac lin 3 2.4e9 4.9e9
let z = 1/(-i(vgate))
let c_on = real(-1/(2*pi*frequency*imag(z))*1e12)
let esr_on = real(z)
let z_finger = 1/(-i(vladder))
let esr_ladder = real(z_finger)/nf_count
let c_ladder = real(-nf_count/(2*pi*frequency*imag(z_finger))*1e12)
let esr_channel = $r_sq_text*lg_um*lg_um/(12*agate_um2)
let esr_sum = esr_channel+esr_poly_ohm+esr_contact_ohm
let esr_added_on = esr_added_ohm
let c_on_2g4 = c_on[0]
let c_on_4g9 = c_on[2]
let esr_on_2g4 = esr_on[0]
let esr_on_4g9 = esr_on[2]
let esr_ladder_2g4 = esr_ladder[0]
let esr_ladder_4g9 = esr_ladder[2]
let c_ladder_2g4 = c_ladder[0]
let c_ladder_4g9 = c_ladder[2]
echo "r_sq_on_ohm = $r_sq_text"
echo "cpa_on_ff_um2 = $cpa_on_text"
echo "esr_channel_ohm = $&esr_channel"
echo "esr_poly_ohm = $&esr_poly_ohm"
echo "esr_contact_ohm = $&esr_contact_ohm"
echo "esr_sum_ohm = $&esr_sum"
echo "esr_added_on_ohm = $&esr_added_on"
echo "c_on_2g4_pf = $&c_on_2g4"
echo "c_on_4g9_pf = $&c_on_4g9"
echo "esr_on_2g4_ohm = $&esr_on_2g4"
echo "esr_on_4g9_ohm = $&esr_on_4g9"
echo "esr_ladder_2g4_ohm = $&esr_ladder_2g4"
echo "esr_ladder_4g9_ohm = $&esr_ladder_4g9"
echo "c_ladder_2g4_pf = $&c_ladder_2g4"
echo "c_ladder_4g9_pf = $&c_ladder_4g9"
echo "c_nwell_ff = $c_well_text"

* Off state: GATE at TAP; with no inversion layer there is no channel term, so the poly term only
alterparam gate_on=0
reset
ac lin 3 2.4e9 4.9e9
let z = 1/(-i(vgate))
let c_off = real(-1/(2*pi*frequency*imag(z))*1e12)
let esr_off = real(z)
let cpa_off = real(abs(imag(i(vunit)))/(2*pi*frequency)/unit_area_um2*1e15)
let cpa_off_2g4 = cpa_off[0]
let esr_added_off = esr_added_ohm
let c_off_2g4 = c_off[0]
let c_off_4g9 = c_off[2]
let esr_off_2g4 = esr_off[0]
let esr_off_4g9 = esr_off[2]
echo "cpa_off_ff_um2 = $&cpa_off_2g4"
echo "esr_added_off_ohm = $&esr_added_off"
echo "c_off_2g4_pf = $&c_off_2g4"
echo "c_off_4g9_pf = $&c_off_4g9"
echo "esr_off_2g4_ohm = $&esr_off_2g4"
echo "esr_off_4g9_ohm = $&esr_off_4g9"
.endc
.end
