* VCO core with band switch

* The pair at w=200u adds about 253 fF across the tank at ss (pair_ss.sp),
* so the fixed capacitor is cut to keep 0.75 pF in total.
.param w_pair=200u ng_pair=40 c_fixed=0.497p i_kick=1m i_seed=0

* place supply and coil, CT on VDD
Vdd vdd 0 1.2
Xcoil a b tp tn vdd coil
Cfixed a b {c_fixed}

* add cross-coupled pair and ideal tail
XM1 a b tail 0 sg13_lv_nmos w={w_pair} l=0.13u ng={ng_pair}
XM2 b a tail 0 sg13_lv_nmos w={w_pair} l=0.13u ng={ng_pair}
Itail tail 0 {i_tail}

* drive band control with a 1 ns ramp at t_band
Vband band 0 pwl(0 {v_band_start} {t_band} {v_band_start} {t_band+1n} 1.2)
Vbandb bandb 0 pwl(0 {1.2-v_band_start} {t_band} {1.2-v_band_start} {t_band+1n} 0)

* add band switch behind the blocking capacitors
Cblkp tp sd {c_blk}
XMsw sd band ss 0 sg13_lv_nmos w=450u l=0.13u ng=90
Cblkn ss tn {c_blk}
Rbiasd sd bandb {r_bias}
Rbiass ss bandb {r_bias}

* kick start-up with a 20 ps pulse, flat in spectrum well past 5 GHz
Ikick a b pulse(0 {i_kick} 0.2n 10p 10p 20p)

* seed the high band with a decaying burst, off by default
Iseed a b sin(0 {i_seed} 4.83g 0.2n 2g)
