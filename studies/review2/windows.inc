* Oscillation frequency and swing in 20 ns windows

.control
set tran_plot = $curplot
linearize v(a) v(b) v(sd)
set uniform_plot = $curplot
let vd = v(a)-v(b)
let n_last = length(vd)-1

foreach t_start 20 60 100 140 180 220 260 280
  * count the zero crossings on the uniform grid
  setplot $uniform_plot
  let i0 = $t_start*200
  let i1 = i0+4000
  if i1 > n_last
    let i1 = n_last
  end
  let seg = vd[$&i0,$&i1]
  let pos = seg gt 0
  let m = length(pos)-1
  let m1 = m-1
  let steps = abs(pos[1,$&m]-pos[0,$&m1])
  let crossings = mean(steps)*m
  let swing = vecmax(seg)-vecmin(seg)
  let sd_mean = mean(v(sd)[$&i0,$&i1])
  let a_max = vecmax(v(a)[$&i0,$&i1])
  let a_min = vecmin(v(a)[$&i0,$&i1])
  echo "{$label}_t{$t_start}ns_crossings = $&crossings"
  echo "{$label}_t{$t_start}ns_swing_vpp = $&swing"
  echo "{$label}_t{$t_start}ns_v_sd_mean = $&sd_mean"
  echo "{$label}_t{$t_start}ns_v_a_max = $&a_max"
  echo "{$label}_t{$t_start}ns_v_a_min = $&a_min"
  set crossings = $&crossings
  set swing = $&swing

  * time the first and last crossing, skipping windows without oscillation
  setplot $tran_plot
  let f_ghz = 0
  if $swing > 0.01
    let t_end = ($t_start+20)*1n
    meas tran t_first when v(a)=v(b) cross=1 from={$t_start}n to=$&t_end
    meas tran t_last when v(a)=v(b) cross=last from={$t_start}n to=$&t_end
    let f_ghz = ({$crossings}-1)/(2*(t_last-t_first))/1e9
  end
  echo "{$label}_t{$t_start}ns_f_ghz = $&f_ghz"
end
.endc
