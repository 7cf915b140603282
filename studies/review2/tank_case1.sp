Dual-band tank impedance, case 1 coil

.param l_outer=2.5n l_inner=1.5n m_coil=0.77n r_outer=3.5 r_inner=2.3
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
echo "progress: case 1 switch off"
alterparam r_sw=1e9
reset
ac lin 20001 0.2g 10.2g
let zr = real(v(a)-v(b))
let zi = imag(v(a)-v(b))
meas ac f_off when zi=0 fall=1
meas ac r_off find zr when zi=0 fall=1
let f_ghz = f_off/1e9
let g_ms = 1e3/r_off
echo "case1_off_f_ghz = $&f_ghz"
echo "case1_off_g_ms = $&g_ms"

* sweep the blocking capacitance with the switch on
alterparam r_sw=1.5
foreach cblk 4p 8p 16p 32p
  echo "progress: case 1 switch on, c_blk = $cblk"
  alterparam c_blk=$cblk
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
  let margin = 2*gu_ms/gl_ms
  echo "case1_on_cblk_{$cblk}_f_lower_ghz = $&fl_ghz"
  echo "case1_on_cblk_{$cblk}_g_lower_ms = $&gl_ms"
  echo "case1_on_cblk_{$cblk}_f_upper_ghz = $&fu_ghz"
  echo "case1_on_cblk_{$cblk}_g_upper_ms = $&gu_ms"
  echo "case1_on_cblk_{$cblk}_lower_margin_at_upper_margin_2 = $&margin"
end

* set the tank capacitance for 4.8, 5.2 and 5.4 GHz from the coil admittance
* A 1 F blocking capacitance stands for a switch without blocking capacitors.
foreach cblk 8p 1
  echo "progress: case 4, c_blk = $cblk"
  alterparam c_blk=$cblk
  alterparam c_tank=1f
  reset
  ac lin 101 4.6g 5.6g
  let ycoil = 1/(v(a)-v(b))
  let cneed = -imag(ycoil)/(2*pi*frequency)
  let c48 = cneed[20]
  let c52 = cneed[60]
  let c54 = cneed[80]
  set c_tank_48 = $&c48
  set c_tank_52 = $&c52
  set c_tank_54 = $&c54

  foreach point 48 52 54
    if $point = 48
      set cuse = $c_tank_48
    end
    if $point = 52
      set cuse = $c_tank_52
    end
    if $point = 54
      set cuse = $c_tank_54
    end
    alterparam c_tank=$cuse
    reset
    ac lin 20001 0.2g 10.2g
    let zr = real(v(a)-v(b))
    let zi = imag(v(a)-v(b))
    meas ac f_res when zi=0 fall=1 from=4g
    meas ac r_res find zr when zi=0 fall=1 from=4g
    let c_ff = $cuse*1e15
    let f_ghz = f_res/1e9
    let g_ms = 1e3/r_res
    echo "case4_cblk_{$cblk}_target{$point}_c_tank_ff = $&c_ff"
    echo "case4_cblk_{$cblk}_target{$point}_f_ghz = $&f_ghz"
    echo "case4_cblk_{$cblk}_target{$point}_g_ms = $&g_ms"
    set g{$point} = $&g_ms
  end

  let ratio = $g48/$g52
  let margin48 = 2.1/ratio
  echo "case4_cblk_{$cblk}_g_ratio_4p8_over_5p2 = $&ratio"
  echo "case4_cblk_{$cblk}_margin_at_4p8_from_2p1_at_5p2 = $&margin48"
end
.endc
.end
