Varactor array: C of each half against VTUNE, extracted cell beside its schematic
* Corner and the two netlists come from run.inc, which array_cv.py writes beside this deck
.include run.inc
.param vt=0 ac_p=1 ac_n=0
.csparam steps=24

* Both cells at the same bias: n-well on VDD, VTUNE on S and D, gates at VBIAS
vwell well 0 dc {vdd}
vtune tune 0 dc {vt}
vgp gp 0 dc {vbias} ac {ac_p}
vgn gn 0 dc {vbias} ac {ac_n}
xext gp gn tune well varactor_array_extracted
vsgp sgp 0 dc {vbias} ac {ac_p}
vsgn sgn 0 dc {vbias} ac {ac_n}
xsch sgp sgn tune well varactor_array

.control
set num_threads=1
let k = 0
while k le steps
  let v = 1.2*k/steps
  set v_text = "$&v"
  alterparam vt = $v_text
  echo "step = $&k"
  echo "vtune = $&v"

  * Drive GP alone, then GN alone, then both in antiphase as the tank does
  alterparam ac_p = 1
  alterparam ac_n = 0
  reset
  ac lin 3 2.4e9 4.9e9
  let c_gp_ext = real(imag(-i(vgp))/(2*pi*frequency)*1e15)
  let c_gp_sch = real(imag(-i(vsgp))/(2*pi*frequency)*1e15)
  let q_gp_ext = real(imag(-i(vgp))/real(-i(vgp)))
  let c_gp_ext_4g9 = c_gp_ext[2]
  let c_gp_sch_4g9 = c_gp_sch[2]
  let q_gp_ext_4g9 = q_gp_ext[2]
  echo "c_gp_ext_ff = $&c_gp_ext_4g9"
  echo "c_gp_sch_ff = $&c_gp_sch_4g9"
  echo "q_gp_ext = $&q_gp_ext_4g9"
  alterparam ac_p = 0
  alterparam ac_n = 1
  reset
  ac lin 3 2.4e9 4.9e9
  let c_gn_ext = real(imag(-i(vgn))/(2*pi*frequency)*1e15)
  let c_gn_ext_4g9 = c_gn_ext[2]
  echo "c_gn_ext_ff = $&c_gn_ext_4g9"
  alterparam ac_p = 1
  alterparam ac_n = -1
  reset
  ac lin 3 2.4e9 4.9e9
  let c_diff_ext = real(imag(-i(vgp))/(2*pi*frequency)*1e15)
  let c_diff_sch = real(imag(-i(vsgp))/(2*pi*frequency)*1e15)
  let q_diff_ext = real(imag(-i(vgp))/real(-i(vgp)))
  let c_diff_ext_4g9 = c_diff_ext[2]
  let c_diff_sch_4g9 = c_diff_sch[2]
  let q_diff_ext_4g9 = q_diff_ext[2]
  echo "c_antiphase_ext_ff = $&c_diff_ext_4g9"
  echo "c_antiphase_sch_ff = $&c_diff_sch_4g9"
  echo "q_antiphase_ext = $&q_diff_ext_4g9"
  let k = k + 1
end
.endc
.end
