band_switch at its real bias
.param vdd=1.2

* Drawn capacitor and switch, from models/band_switch.lib
.param wf={band_switch_capacitor_finger_w_um}
.param lg={band_switch_capacitor_gate_l_um}
.param agate={band_switch_capacitor_gate_area_um2}
.param rpoly={band_switch_capacitor_r_poly_ohm_sq}
.param wsw={band_switch_switch_w_um}
.param lsw={band_switch_switch_l_um}
.param ngsw={band_switch_switch_fingers}
.param unit_ng={floor(100/(wf*lg)+0.5)}
.csparam lg_um={lg}
.csparam agate_um2={agate}
.csparam unit_area_um2={unit_ng*wf*lg}
.csparam esr_poly_ohm={rpoly*wf*wf/(3*agate)}
.csparam vdd_v={vdd}

* Switch cell, taps fed from VDD as the centre tap holds them
* raddp and raddn stand for the capacitors' channel and poly, set below from the measured R_sq
vband band 0 dc {vdd}
vbandb bandb 0 dc 0
vfeed feed 0 dc {vdd}
lfeedp feed dp 1
lfeedn feed dn 1
raddp dp tp 1m
raddn dn tn 1m
xdut tp tn band bandb 0 band_switch

* Drive: 1 A differential into dp and out of dn, or 1 A into each tap in common mode
idiff dn dp dc 0 ac 1
icmp 0 dp dc 0 ac 0
icmn 0 dn dc 0 ac 0

* Channel sheet resistance: one capacitor finger with its gate 1.2 V below S and D, 5 mV across it
vsqt sqtap 0 dc {vdd}
vsqg sqgate 0 dc 0
vsqd sqdrain 0 dc {vdd-0.005}
xsq sqdrain sqgate sqtap sqtap sg13_lv_pmos w={wf*1e-6} l={lg*1e-6} ng=1
bsq rsqnode 0 v={0.005*wf/lg}/abs(i(vsqd))

* Capacitance per gate area: 100 um2 of the capacitor's fingers at the state's gate bias
vunit ugate 0 dc 0 ac 1
xunit sqtap ugate sqtap sqtap sg13_lv_pmos w={unit_ng*wf*1e-6} l={lg*1e-6} ng={unit_ng}

* Reference switch from the kit's model alone: 5 mV across it for R_on, both ends driven together
* for its node capacitance
vrefg refgate 0 dc {vdd}
vrefd refdrain 0 dc 0.005 ac 1
vrefs refsource 0 dc 0 ac 1
xref refdrain refgate refsource 0 sg13_lv_nmos w={wsw*1e-6} l={lsw*1e-6} ng={ngsw}
bref rrefnode 0 v=0.005/abs(i(vrefd))

.control
set num_threads=1

* Change states and drives by alter, not alterparam, because each reset re-reads thousands of devices

* On state, switch nodes at VSS: R_sq, R_on and the added resistors
op
let r_sq = v(rsqnode)
let r_on_model = v(rrefnode)
let v_node_on = v(xdut.sp)*1000
let esr_channel = r_sq*lg_um*lg_um/(12*agate_um2)
let esr_on = esr_channel+esr_poly_ohm
let i_gate_cap = abs(i(vunit))*agate_um2/unit_area_um2*1e6
echo "r_sq_on_ohm = $&r_sq"
echo "r_on_model_ohm = $&r_on_model"
echo "v_node_on_mv = $&v_node_on"
echo "i_gate_cap_ua = $&i_gate_cap"
echo "esr_channel_ohm = $&esr_channel"
echo "esr_poly_ohm = $&esr_poly_ohm"
set esr_on_v = "$&esr_on"
alter raddp = $esr_on_v
alter raddn = $esr_on_v

* On state, differential drive at 2.4 and 4.9 GHz; ngspice gives a single point for lin 2
ac lin 3 2.4e9 4.9e9
let w = 2*pi*frequency
let z_diff = v(dp)-v(dn)
let z_switch = v(xdut.sp)-v(xdut.sn)
let z_block = (z_diff - 2*$esr_on_v - z_switch)/2
let c_block = real(-1/(w*imag(z_block))*1e12)
let r_block = real(z_block)
let r_switch = real(z_switch)
let c_cell = real(-1/(w*imag(z_diff))*1e12)
let r_cell = real(z_diff)
let cpa = real(abs(imag(i(vunit)))/w/unit_area_um2*1e15)
let c_model = real(abs(imag(i(vrefd)+i(vrefs)))/w/2*1e15)
let r_on_2g4 = r_switch[0]
let r_on_4g9 = r_switch[2]
let c_block_on = c_block[0]
let c_block_on_4g9 = c_block[2]
let r_block_on_4g9 = r_block[2]
let r_cell_on_4g9 = r_cell[2]
let c_cell_on_4g9 = c_cell[2]
let cpa_on = cpa[0]
let c_node_model_on = c_model[0]
echo "esr_added_on_ohm = $esr_on_v"
echo "r_on_2g4_ohm = $&r_on_2g4"
echo "r_on_4g9_ohm = $&r_on_4g9"
set c_block_on_v = "$&c_block_on"
echo "c_block_on_2g4_pf = $c_block_on_v"
echo "c_block_on_4g9_pf = $&c_block_on_4g9"
echo "r_block_on_4g9_ohm = $&r_block_on_4g9"
echo "r_cell_on_4g9_ohm = $&r_cell_on_4g9"
echo "c_cell_on_4g9_pf = $&c_cell_on_4g9"
echo "cpa_on_ff_um2 = $&cpa_on"
echo "c_node_model_on_2g4_ff = $&c_node_model_on"

* On state, common mode: the blocking capacitor divides the tap's voltage onto the switch node
alter idiff acmag = 0
alter icmp acmag = 1
alter icmn acmag = 1
ac lin 1 2.4e9 2.4e9
let c_node_on = $c_block_on_v*1000*real(v(tp)/v(xdut.sp)-1)
echo "c_node_on_2g4_ff = $&c_node_on"

* Off state, switch nodes at VDD: poly term only
alter vband dc = 0
alter vbandb dc = $&vdd_v
alter vrefg dc = 0
alter vrefd dc = $&vdd_v
alter vrefs dc = $&vdd_v
alter vunit dc = $&vdd_v
alter raddp = $&esr_poly_ohm
alter raddn = $&esr_poly_ohm
alter idiff acmag = 1
alter icmp acmag = 0
alter icmn acmag = 0
op
let v_node_off = v(xdut.sp)
echo "v_node_off_v = $&v_node_off"
ac lin 3 2.4e9 4.9e9
let w = 2*pi*frequency
let z_diff = v(dp)-v(dn)
let z_switch = v(xdut.sp)-v(xdut.sn)
let z_block = (z_diff-2*esr_poly_ohm-z_switch)/2
let c_block = real(-1/(w*imag(z_block))*1e12)
let c_switch = real(imag(1/z_switch)/w*1e15)
let c_cell = real(-1/(w*imag(z_diff))*1e12)
let r_cell = real(z_diff)
let cpa = real(abs(imag(i(vunit)))/w/unit_area_um2*1e15)
let c_model = real(abs(imag(i(vrefd)+i(vrefs)))/w/2*1e15)
let c_block_off = c_block[0]
let c_switch_off = c_switch[0]
let c_cell_off = c_cell[0]
let r_cell_off = r_cell[0]
let cpa_off = cpa[0]
let c_node_model_off = c_model[0]
echo "esr_added_off_ohm = $&esr_poly_ohm"
set c_block_off_v = "$&c_block_off"
echo "c_block_off_2g4_pf = $c_block_off_v"
echo "c_switch_off_2g4_ff = $&c_switch_off"
echo "c_cell_off_2g4_pf = $&c_cell_off"
echo "r_cell_off_2g4_ohm = $&r_cell_off"
echo "cpa_off_ff_um2 = $&cpa_off"
echo "c_node_model_off_2g4_ff = $&c_node_model_off"

* Off state, common mode
alter idiff acmag = 0
alter icmp acmag = 1
alter icmn acmag = 1
ac lin 1 2.4e9 2.4e9
let c_node_off = $c_block_off_v*1000*real(v(tp)/v(xdut.sp)-1)
echo "c_node_off_2g4_ff = $&c_node_off"
.endc
.end
