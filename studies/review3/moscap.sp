mos blocking cap 100 um2 at ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vsd=0
vg g 0 dc 1.2 ac 1
vsd sd 0 dc {vsd}
vb b 0 0
XM1 sd g sd b sg13_lv_nmos w=100u l=1u ng=10
.control
set num_threads=1
foreach v 0 1.2
  alterparam vsd=$v
  reset
  ac lin 1 2.4e9 2.4e9
  let w=2*pi*2.4e9
  echo "vsd = $v : gate to S/D, gate to body (fF per um2), Q of gate to S/D"
  let cgsd=abs(imag(i(vsd)))/w/100e-12*1e3
  let cgb=abs(imag(i(vb)))/w/100e-12*1e3
  let q=abs(imag(i(vsd))/real(i(vsd)))
  print cgsd cgb q
end
.endc
.end
