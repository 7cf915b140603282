Varactor unit: one sg13_lv_pmos finger in inversion mode, C and Q against VTUNE
* Corner, finger size and VBIAS come from run.inc, which unit_cv.py writes beside this deck
.include run.inc
.param vt=0
.param cdrive=10p
.csparam wf_um={wf}
.csparam lg_um={lg}
.csparam rbias_ohm={rbias}
.csparam cdrive_f={cdrive}

* Finger under test: n-well on VDD, S and D on VTUNE, gate held at VBIAS through rbias
vwell well 0 dc {vdd}
vtune tune 0 dc {vt}
vbias bias 0 dc {vbias}
rbias bias gate {rbias}
vdrive drive 0 dc 0 ac 1
cdrive drive gate {cdrive}
xvar tune gate tune well sg13_lv_pmos w={wf*1e-6} l={lg*1e-6} ng=1 rfmode={rfmode}

* Channel sheet resistance: a second finger at the same bias with 5 mV from source to drain
vsqs sqsource 0 dc {vt}
vsqd sqdrain 0 dc {vt-0.005}
vsqg sqgate 0 dc {vbias}
xsq sqdrain sqgate sqsource well sg13_lv_pmos w={wf*1e-6} l={lg*1e-6} ng=1

.control
set num_threads=1
let steps = 24
let k = 0
while k le steps
  let v = 1.2*k/steps
  set v_text = "$&v"
  alterparam vt = $v_text
  reset
  op
  let gate_v = v(gate)
  let r_sq = 0.005*wf_um/lg_um/abs(i(vsqd))
  echo "step = $&k"
  echo "vtune = $&v"
  echo "gate_v = $&gate_v"
  echo "r_sq_ohm = $&r_sq"
  ac lin 3 2.4e9 4.9e9
  * Take the drive capacitor and the bias resistor out of the input; a larger drive capacitor loses
  * the finger's admittance in the solver's rounding
  let z_in = 1/(-i(vdrive))
  let y = 1/(z_in - 1/(j(2*pi*frequency*cdrive_f))) - 1/rbias_ohm
  let c = imag(y)/(2*pi*frequency)*1e15
  let q = imag(y)/real(y)
  let c_sd = abs(i(vtune))/(2*pi*frequency)*1e15
  let c_2g4 = real(c[0])
  let c_4g9 = real(c[2])
  let q_2g4 = real(q[0])
  let q_4g9 = real(q[2])
  let c_sd_4g9 = real(c_sd[2])
  echo "c_2g4_ff = $&c_2g4"
  echo "c_4g9_ff = $&c_4g9"
  echo "c_sd_4g9_ff = $&c_sd_4g9"
  echo "q_model_2g4 = $&q_2g4"
  echo "q_model_4g9 = $&q_4g9"
  let rs = real(1/y)
  let rs_4g9 = rs[2]
  echo "rs_4g9_ohm = $&rs_4g9"
  let k = k + 1
end
.endc
.end
