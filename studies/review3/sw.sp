switch parasitics 450 um at ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vg=1.2 vsd=0
vg g 0 {vg}
* drain node driven through ac source, source node held at same DC by big L? use separate ac probes
vd d 0 dc {vsd} ac 1
vs s 0 dc {vsd}
XM1 d g s 0 sg13_lv_nmos w=450u l=0.13u ng=90
.control
set num_threads=1
foreach v 1.2 0
  alterparam vg=$v
  if $v = 0
    alterparam vsd=1.2
  end
  reset
  op
  print @n.xm1.nsg13_lv_nmos[ids] 
  ac lin 1 4.9e9 4.9e9
  let y = -i(vd)
  print real(y) imag(y)/(2*pi*4.9e9)
  print -i(vs)
end
.endc
.end
