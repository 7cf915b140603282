cmim array capacitance and series resistance at 2.4 GHz
vbig plus_big 0 dc 0 ac 1
xbig plus_big 0 cmim_array
vsmall plus_small 0 dc 0 ac 1
xsmall plus_small 0 cmim_array_small
.control
set num_threads=1
ac lin 1 2.4e9 2.4e9

* Admittance into PLUS with MINUS on ground
let w = 2*pi*2.4e9
let y_big = -i(vbig)
let y_small = -i(vsmall)
let c_big = 1e12*imag(y_big)/w
let c_small = 1e12*imag(y_small)/w
let r_big = real(1/y_big)
let r_small = real(1/y_small)
echo "cmim_array_c_pf = $&c_big"
echo "cmim_array_small_c_pf = $&c_small"
echo "cmim_array_esr_ohm = $&r_big"
echo "cmim_array_small_esr_ohm = $&r_small"
.endc
.end
