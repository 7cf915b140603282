rppd arrays: resistance from A to B and the array's capacitance at 2.4 GHz
va a 0 dc 0.1 ac 1
xbig a 0 0 rppd_array
vs sa 0 dc 0.1
xsmall sa 0 0 rppd_array_small
.control
set num_threads=1

* Measure R with B and VSS on ground
op
let r_big = 0.1 / abs(i(va)) / 1e3
let r_small = 0.1 / abs(i(vs)) / 1e3
echo "rppd_array_r_kohm = $&r_big"
echo "rppd_array_small_r_kohm = $&r_small"

* Read C from A to ground at 2.4 GHz
ac lin 1 2.4e9 2.4e9
let c_big = 1e15 * abs(imag(i(va))) / (2 * pi * 2.4e9)
echo "rppd_array_c_ff = $&c_big"
.endc
.end
