Dual-band tank impedance, case 3 coil

* L_lo is held at 5.33 nH while the coupling k is swept, with the outer to
* inner ratio of 2.19 to 1.20 kept.
.param k_coil=0.6 l_lo=5.33n
.param l_scale={l_lo/(2.19n+1.2n+2*k_coil*sqrt(2.19n*1.2n))}
.param l_outer={2.19n*l_scale} l_inner={1.2n*l_scale}
.param m_coil={k_coil*sqrt(l_outer*l_inner)}
.param r_outer=3.5 r_inner=2.3
.param c_tank=0.75p c_blk=8p r_sw=1.5 r_bias=20k
.include coil.inc

* place coil and tank capacitance
Xcoil a b tp tn 0 coil
Ctank a b {c_tank}

* model the switch as a resistor, bias resistors to an AC ground
Cblkp tp sd {c_blk}
Rsw sd ss {r_sw}
Cblkn ss tn {c_blk}
Rbiasd sd 0 {r_bias}
Rbiass ss 0 {r_bias}

Idrv b a ac 1

.control
set num_threads=1

* measure with the switch off
echo "progress: case 3 switch off"
alterparam r_sw=1e9
reset
ac lin 20001 0.2g 10.2g
let zr = real(v(a)-v(b))
let zi = imag(v(a)-v(b))
meas ac f_off when zi=0 fall=1
meas ac r_off find zr when zi=0 fall=1
let f_ghz = f_off/1e9
let g_ms = 1e3/r_off
echo "case3_off_f_ghz = $&f_ghz"
echo "case3_off_g_ms = $&g_ms"

* measure with the switch on and 8 pF blocking capacitors
echo "progress: case 3 switch on"
alterparam r_sw=1.5
reset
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
echo "case3_on_f_lower_ghz = $&fl_ghz"
echo "case3_on_g_lower_ms = $&gl_ms"
echo "case3_on_f_upper_ghz = $&fu_ghz"
echo "case3_on_g_upper_ms = $&gu_ms"

* remove all losses to separate the reactive shift
echo "progress: case 3 switch on, lossless"
alterparam r_sw=1u
alterparam r_outer=1u
alterparam r_inner=1u
reset
ac lin 20001 0.2g 10.2g
let zi = imag(v(a)-v(b))
meas ac f_upper when zi=0 fall=2
let fu_ghz = f_upper/1e9
echo "case3_on_lossless_f_upper_ghz = $&fu_ghz"

* short the blocking capacitors and find the switch resistance seen at the port
echo "progress: case 3 switch on, c_blk = 1 F"
alterparam r_outer=3.5
alterparam r_inner=2.3
alterparam c_blk=1
alterparam r_sw=1.5
reset
ac lin 20001 0.2g 10.2g
let zr = real(v(a)-v(b))
let zi = imag(v(a)-v(b))
meas ac f_upper when zi=0 fall=1
meas ac r_upper find zr when zi=0 fall=1
let fu_ghz = f_upper/1e9
let gu_ms = 1e3/r_upper
echo "case3_on_noblk_f_upper_ghz = $&fu_ghz"
echo "case3_on_noblk_g_upper_ms = $&gu_ms"
set f_probe = $&f_upper
alterparam c_tank=1f
reset
ac lin 1 $f_probe $f_probe
let z_with = v(a)-v(b)
let r_with = real(z_with)
set r_with = $&r_with
alterparam r_sw=1u
reset
ac lin 1 $f_probe $f_probe
let z_without = v(a)-v(b)
let r_without = real(z_without)
let r_seen = {$r_with}-r_without
let factor = r_seen/1.5
echo "case3_switch_r_seen_ohm = $&r_seen"
echo "case3_switch_r_factor = $&factor"

* sweep the coupling at fixed L_lo with 8 pF blocking capacitors
alterparam c_tank=0.75p
alterparam c_blk=8p
alterparam r_sw=1.5
foreach kval 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  echo "progress: case 3 k = $kval"
  alterparam k_coil=$kval
  reset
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
  let l_hi_nh = 1e9/((2*pi*f_upper)^2*0.75p)
  echo "case3_k{$kval}_f_hi_ghz = $&fu_ghz"
  echo "case3_k{$kval}_l_hi_eff_nh = $&l_hi_nh"
  echo "case3_k{$kval}_g_hi_ms = $&gu_ms"
  echo "case3_k{$kval}_f_lower_ghz = $&fl_ghz"
  echo "case3_k{$kval}_g_lower_ms = $&gl_ms"
end
* enlarge the blocking capacitors, with k reset for a 4.9 GHz high band
foreach cblk 24 32 48
  if $cblk = 24
    set kval = 0.547
  end
  if $cblk = 32
    set kval = 0.566
  end
  if $cblk = 48
    set kval = 0.586
  end
  echo "progress: c_blk = $cblk pF, k = $kval"
  alterparam c_blk={$cblk}p
  alterparam k_coil=$kval
  reset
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
  let ratio = gl_ms/gu_ms
  echo "retuned_cblk{$cblk}p_k{$kval}_f_hi_ghz = $&fu_ghz"
  echo "retuned_cblk{$cblk}p_k{$kval}_g_hi_ms = $&gu_ms"
  echo "retuned_cblk{$cblk}p_k{$kval}_f_lower_ghz = $&fl_ghz"
  echo "retuned_cblk{$cblk}p_k{$kval}_g_lower_ms = $&gl_ms"
  echo "retuned_cblk{$cblk}p_k{$kval}_g_lower_over_g_hi = $&ratio"
end
* check low band loading by the bias resistors with 48 pF
alterparam r_sw=1e9
foreach rbias 20k 2k
  echo "progress: switch off, c_blk = 48 pF, r_bias = $rbias"
  alterparam r_bias=$rbias
  reset
  ac lin 20001 0.2g 10.2g
  let zr = real(v(a)-v(b))
  let zi = imag(v(a)-v(b))
  meas ac f_off when zi=0 fall=1
  meas ac r_off find zr when zi=0 fall=1
  let f_ghz = f_off/1e9
  let g_ms = 1e3/r_off
  echo "retuned_cblk48p_off_rbias{$rbias}_f_ghz = $&f_ghz"
  echo "retuned_cblk48p_off_rbias{$rbias}_g_ms = $&g_ms"
end
* repeat the case 4 check on the 48 pF coil
alterparam r_bias=20k
alterparam r_sw=1.5
alterparam c_blk=48p
alterparam k_coil=0.586
alterparam c_tank=1f
reset
ac lin 101 4.6g 5.6g
let ycoil = 1/(v(a)-v(b))
let cneed = -imag(ycoil)/(2*pi*frequency)
let g_48 = 1e3*real(ycoil[20])
let g_52 = 1e3*real(ycoil[60])
let c48_ff = 1e15*cneed[20]
let c54_ff = 1e15*cneed[80]
let ratio = g_48/g_52
let margin48 = 2.1/ratio
echo "retuned_cblk48p_case4_g_4p8_ms = $&g_48"
echo "retuned_cblk48p_case4_g_5p2_ms = $&g_52"
echo "retuned_cblk48p_case4_c_tank_4p8_ff = $&c48_ff"
echo "retuned_cblk48p_case4_c_tank_5p4_ff = $&c54_ff"
echo "retuned_cblk48p_case4_g_ratio_4p8_over_5p2 = $&ratio"
echo "retuned_cblk48p_case4_margin_at_4p8_from_2p1_at_5p2 = $&margin48"
.endc
.end
