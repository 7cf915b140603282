Dual-band tank with the sg13_lv_nmos switch, ss corner

.lib cornerMOSlv.lib mos_ss
.param l_outer=2.5n l_inner=1.5n m_coil=0.77n r_outer=3.5 r_inner=2.3
.param c_tank=0.75p c_blk=8p r_bias=20k v_band=1.2
.include coil.inc

* place coil with CT on VDD and ideal tank capacitance
Vdd vdd 0 1.2
Xcoil a b tp tn vdd coil
Ctank a b {c_tank}

* add band switch and its bias
Vband band 0 {v_band}
Vbandb bandb 0 {1.2-v_band}
Cblkp tp sd {c_blk}
XMsw sd band ss 0 sg13_lv_nmos w=450u l=0.13u ng=90
Cblkn ss tn {c_blk}
Rbiasd sd bandb {r_bias}
Rbiass ss bandb {r_bias}

Idrv b a dc 0 ac 1

.control
set num_threads=1

* measure channel resistance and tank modes with the switch on
echo "progress: switch on"
op
let r_on = 1/@n.xmsw.nsg13_lv_nmos[gds]
echo "switch_ss_r_on_ohm = $&r_on"
ac lin 20001 0.2g 10.2g
let zr = real(v(a)-v(b))
let zi = imag(v(a)-v(b))
meas ac f_lower when zi=0 fall=1
meas ac r_lower find zr when zi=0 fall=1
meas ac f_upper when zi=0 fall=2
meas ac r_upper find zr when zi=0 fall=2
let fl_ghz = f_lower/1e9
let gl_ms = 1e3/r_lower
let fu_ghz = f_upper/1e9
let gu_ms = 1e3/r_upper
echo "switch_ss_on_f_lower_ghz = $&fl_ghz"
echo "switch_ss_on_g_lower_ms = $&gl_ms"
echo "switch_ss_on_f_upper_ghz = $&fu_ghz"
echo "switch_ss_on_g_upper_ms = $&gu_ms"

* measure with the switch off
echo "progress: switch off"
alterparam v_band=0
reset
ac lin 20001 0.2g 10.2g
let zr = real(v(a)-v(b))
let zi = imag(v(a)-v(b))
meas ac f_off when zi=0 fall=1
meas ac r_off find zr when zi=0 fall=1
let f_ghz = f_off/1e9
let g_ms = 1e3/r_off
echo "switch_ss_off_f_ghz = $&f_ghz"
echo "switch_ss_off_g_ms = $&g_ms"
.endc
.end
