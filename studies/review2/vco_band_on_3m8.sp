VCO started with the band switch on, 3.8 mA tail, ss corner

.lib cornerMOSlv.lib mos_ss
.param l_outer=2.5n l_inner=1.5n m_coil=0.77n r_outer=3.5 r_inner=2.3
.param c_blk=8p r_bias=20k i_tail=3.8m
.param v_band_start=1.2 t_band=400n
.include coil.inc
.include vco_core.inc

.control
set num_threads=1
set label = band_on_3m8
save v(a) v(b) v(sd)
echo "progress: $label, 300 ns"
tran 5p 300n 0 5p
.endc

.include windows.inc
.end
