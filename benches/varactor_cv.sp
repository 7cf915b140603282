varactor_array C-V at 2.4 and 4.9 GHz over VTUNE, each half behind its coupling capacitor and bias resistor
* Each half is driven alone from its tank node while the other's tank node stays at AC ground.
* Zero-volt probes sit in series with the coupling capacitor's top plate and with the varactor's
* gate pin, so the half's own capacitance leaves out the bias resistor and the plates.
.param vdd=1.2
.param vbias=0.2
.csparam vbias_v={vbias}

* Supplies
vvdd vdd 0 dc {vdd}
vtune tune 0 dc 0
vbias bias 0 dc {vbias}

* Each half: tank node, 3 pF coupling capacitor with MINUS on the tank, 30 kohm bias resistor
vtank_gp tank_gp 0 dc 0 ac 1
xcmim_gp top_gp tank_gp cmim_array
vtop_gp top_gp gp dc 0
xbias_gp gp bias 0 rppd_array
vpin_gp gp pin_gp dc 0

vtank_gn tank_gn 0 dc 0 ac 0
xcmim_gn top_gn tank_gn cmim_array
vtop_gn top_gn gn dc 0
xbias_gn gn bias 0 rppd_array
vpin_gn gn pin_gn dc 0

xvar pin_gp pin_gn tune vdd varactor_array

* Coupling capacitor alone, driven from PLUS, from MINUS and from both, for its two plates to ground
vmim_plus mim_plus 0 dc 0 ac 1
xmim_plus mim_plus 0 cmim_array
vmim_minus mim_minus 0 dc 0 ac 1
xmim_minus 0 mim_minus cmim_array
vmim_both mim_both 0 dc 0 ac 1
xmim_both mim_both mim_both cmim_array

.control
set num_threads=1
echo "vbias_v = $&vbias_v"

* Curves over the 13 VTUNE points, kept in the constants plot across the ac runs
let vtune_v = 0
let index = 0
let points = 13
let c_gp_2g4 = vector(points)
let c_gp_4g9 = vector(points)
let cs_gp_2g4 = vector(points)
let cs_gp_4g9 = vector(points)
let q_gp_4g9 = vector(points)
let c_gn_2g4 = vector(points)
let c_gn_4g9 = vector(points)
let cs_gn_2g4 = vector(points)
let cs_gn_4g9 = vector(points)
let q_gn_4g9 = vector(points)
let c_diff_2g4 = vector(points)
let c_diff_4g9 = vector(points)

* Sweep VTUNE from 0 to 1.2 V; ngspice gives a single point for lin 2, so take 2.4, 3.65 and 4.9 GHz
foreach point v0p0 v0p1 v0p2 v0p3 v0p4 v0p5 v0p6 v0p7 v0p8 v0p9 v1p0 v1p1 v1p2
  alter vtune dc = $&const.vtune_v

  * Drive GP alone, then GN alone
  foreach half gp gn
    alter vtank_gp acmag = 0
    alter vtank_gn acmag = 0
    alter vtank_{$half} acmag = 1
    ac lin 3 2.4e9 4.9e9
    let z_half = v({$half})/i(vpin_{$half})
    let y_bias = (i(vtop_{$half})-i(vpin_{$half}))/v({$half})
    let z_tank = v(tank_{$half})/(-i(vtank_{$half}))

    * Read C as -1/(w Im Z) and Q as -Im Z / Re Z
    let c_half = real(-1e15/(2*pi*frequency*imag(z_half)))
    let c_tank = real(-1e15/(2*pi*frequency*imag(z_tank)))
    let q_half = real(-imag(z_half)/real(z_half))
    let const.c_{$half}_2g4[const.index] = c_half[0]
    let const.c_{$half}_4g9[const.index] = c_half[2]
    let const.cs_{$half}_2g4[const.index] = c_tank[0]
    let const.cs_{$half}_4g9[const.index] = c_tank[2]
    let const.q_{$half}_4g9[const.index] = q_half[2]
    let shown_c_2g4 = c_half[0]
    let shown_c_4g9 = c_half[2]
    let shown_cs_2g4 = c_tank[0]
    let shown_cs_4g9 = c_tank[2]
    let shown_q_4g9 = q_half[2]
    echo "c_{$half}_2g4_ff_{$point} = $&shown_c_2g4"
    echo "c_{$half}_4g9_ff_{$point} = $&shown_c_4g9"
    echo "cs_{$half}_2g4_ff_{$point} = $&shown_cs_2g4"
    echo "cs_{$half}_4g9_ff_{$point} = $&shown_cs_4g9"
    echo "q_{$half}_4g9_{$point} = $&shown_q_4g9"

    * Print the half's ESR and the bias resistor's capacitance at both ends
    if const.index = 0 or const.index = 12
      let shown_esr = real(z_half[2])
      let shown_bias = real(1e15*imag(y_bias[0])/(2*pi*frequency[0]))
      echo "esr_{$half}_4g9_ohm_{$point} = $&shown_esr"
      echo "bias_{$half}_2g4_ff_{$point} = $&shown_bias"
    end
  end

  * Drive both tank nodes in antiphase for the capacitance between them
  alter vtank_gp acmag = 1
  alter vtank_gn acmag = 1
  alter vtank_gn acphase = 180
  ac lin 3 2.4e9 4.9e9
  let z_diff = (v(tank_gp)-v(tank_gn))/(-i(vtank_gp))
  let c_diff = real(-1e15/(2*pi*frequency*imag(z_diff)))
  let const.c_diff_2g4[const.index] = c_diff[0]
  let const.c_diff_4g9[const.index] = c_diff[2]
  let shown_diff_2g4 = c_diff[0]
  let shown_diff_4g9 = c_diff[2]
  echo "c_diff_2g4_ff_{$point} = $&shown_diff_2g4"
  echo "c_diff_4g9_ff_{$point} = $&shown_diff_4g9"
  alter vtank_gn acphase = 0

  * Split the lone coupling capacitor into its series part and its plates once
  if const.index = 0
    let y_plus = real(imag(-i(vmim_plus))/(2*pi*frequency)*1e15)
    let y_minus = real(imag(-i(vmim_minus))/(2*pi*frequency)*1e15)
    let y_both = real(imag(-i(vmim_both))/(2*pi*frequency)*1e15)
    let mim_series = (y_plus[0]+y_minus[0]-y_both[0])/2
    let mim_plus_plate = y_plus[0]-mim_series
    let mim_minus_plate = y_minus[0]-mim_series
    echo "mim_series_2g4_ff = $&mim_series"
    echo "mim_plus_plate_2g4_ff = $&mim_plus_plate"
    echo "mim_minus_plate_2g4_ff = $&mim_minus_plate"
  end

  let const.index = const.index+1
  let const.vtune_v = const.vtune_v+0.1
end

* Extremes and ratios of each curve
setplot const
foreach curve c_gp_2g4 c_gp_4g9 cs_gp_2g4 cs_gp_4g9 c_gn_2g4 c_gn_4g9 cs_gn_2g4 cs_gn_4g9 c_diff_2g4 c_diff_4g9
  let shown_max = vecmax({$curve})
  let shown_min = vecmin({$curve})
  let shown_ratio = shown_max/shown_min
  echo "{$curve}_max_ff = $&shown_max"
  echo "{$curve}_min_ff = $&shown_min"
  echo "{$curve}_ratio = $&shown_ratio"
end
foreach curve q_gp_4g9 q_gn_4g9
  let shown_min = vecmin({$curve})
  echo "{$curve}_min = $&shown_min"
end
.endc
.end
