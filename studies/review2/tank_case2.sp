Dual-band tank impedance, tap leads in the switch path

* The plan's coil (L_lo 5.33 nH, outer to inner 2.19 to 1.20) with the switch
* path's two tap leads as one series inductance l_lead. Shorted: the switch
* straight across TP and TN. Blocked: 8 pF blocking capacitors at k = 0.4.
.param k_coil=0.6 l_lo=5.33n
.param l_scale={l_lo/(2.19n+1.2n+2*k_coil*sqrt(2.19n*1.2n))}
.param l_outer={2.19n*l_scale} l_inner={1.2n*l_scale}
.param m_coil={k_coil*sqrt(l_outer*l_inner)}
.param r_outer=3.5 r_inner=2.3
.param c_tank=0.75p c_blk=1 r_sw=1.5 r_bias=20k l_lead=1f
.include coil.inc

* place coil and tank capacitance
Xcoil a b tp tn 0 coil
Ctank a b {c_tank}

* switch path: leads, blocking capacitors, switch
Llead tp lp {l_lead}
Cblkp lp sd {c_blk}
Rsw sd ss {r_sw}
Cblkn ss tn {c_blk}
Rbiasd sd 0 {r_bias}
Rbiass ss 0 {r_bias}

Idrv b a ac 1

.control
set num_threads=1

* sweep the lead inductance, switch straight across the taps
foreach lead 1f 50p
  echo "progress: case 2 shorted, l_lead = $lead"
  alterparam l_lead=$lead
  reset
  ac lin 20001 2g 8g
  let zi = imag(v(a)-v(b))
  meas ac f_hi when zi=0 fall=1
  let f_ghz = f_hi/1e9
  echo "case2_shorted_lead_{$lead}_f_hi_ghz = $&f_ghz"
end

* same with 8 pF blocking capacitors at k = 0.4, which puts the band back near 4.9 GHz;
* the lower switch-on mode sits below 2 GHz, outside this window
alterparam c_blk=8p
alterparam k_coil=0.4
foreach lead 1f 50p
  echo "progress: case 2 blocked, l_lead = $lead"
  alterparam l_lead=$lead
  reset
  ac lin 20001 2g 8g
  let zi = imag(v(a)-v(b))
  meas ac f_hi when zi=0 fall=1
  let f_ghz = f_hi/1e9
  echo "case2_blocked_k0p4_lead_{$lead}_f_hi_ghz = $&f_ghz"
end
quit
.endc
.end
