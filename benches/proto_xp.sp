xpair_small gate capacitance probe
vd outp 0 dc {vdd} ac 1
vn outn 0 dc {vdd}
xdut outp outn 0 xpair_small
.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let c_ff = 1e15*abs(imag(i(vd)))/(2*pi*2.4e9)
echo "c_outp_ff = $&c_ff"
.endc
.end
