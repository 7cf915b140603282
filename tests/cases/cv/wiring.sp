one 10 x 0.5 um sg13_lv_pmos as a varactor in both wirings, gate at 0.6 V, over VTUNE
* The test prepends the kit's corner library. Inversion mode: S and D on VTUNE, n-well on VDD.
* The review's failing case (DR-5): S, D and the n-well all on VTUNE.
vvdd vdd 0 dc 1.2
vtune tune 0 dc 0
vinv ginv 0 dc 0.6 ac 1
xinv tune ginv tune vdd sg13_lv_pmos w=10u l=0.5u ng=1
vtied gtied 0 dc 0.6 ac 1
xtied tune gtied tune tune sg13_lv_pmos w=10u l=0.5u ng=1

.control
set num_threads=1
let vtune_v = 0
foreach point v0p0 v0p1 v0p2 v0p3 v0p4 v0p5 v0p6 v0p7 v0p8 v0p9 v1p0 v1p1 v1p2
  alter vtune dc = $&const.vtune_v
  ac lin 1 2.4e9 2.4e9
  let c_inv = abs(imag(i(vinv)))/(2*pi*2.4e9)*1e15
  let c_tied = abs(imag(i(vtied)))/(2*pi*2.4e9)*1e15
  echo "c_inversion_2g4_ff_{$point} = $&c_inv"
  echo "c_tied_2g4_ff_{$point} = $&c_tied"
  let const.vtune_v = const.vtune_v+0.1
end
.endc
.end
