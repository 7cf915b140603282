VCO with 48 pF blocking capacitors, band change while running, ss corner

.lib cornerMOSlv.lib mos_ss
.param k_coil=0.586 l_lo=5.33n
.param l_scale={l_lo/(2.19n+1.2n+2*k_coil*sqrt(2.19n*1.2n))}
.param l_outer={2.19n*l_scale} l_inner={1.2n*l_scale}
.param m_coil={k_coil*sqrt(l_outer*l_inner)}
.param r_outer=3.5 r_inner=2.3

* Larger blocking capacitors with a smaller bias resistor, to keep the
* bias time constant near 100 ns.
.param c_blk=48p r_bias=2k i_tail=2.6m
.param v_band_start=0 t_band=40n
.include coil.inc
.include vco_core.inc

.control
set num_threads=1
set label = fix_band_change
save v(a) v(b) v(sd)
echo "progress: $label, 300 ns"
tran 5p 300n 0 5p
.endc

.include windows.inc
.end
