tail_mirror: IOUT over IREF, V(IREF), the output's compliance and its capacitance with 0.325 mA into IREF
* The reference pair xref and xrefout is the kit's model alone at the drawn sizes, for comparison.
.param iref=0.325m ratio=8 wf=5u nf=4 lg=1u

* Extracted mirror, output held at 0.6 V
iin 0 iref dc {iref}
vout iout 0 dc 0.6 ac 1
xdut iref iout 0 tail_mirror

* Reference mirror from the kit's model
iinm 0 irefm dc {iref}
voutm ioutm 0 dc 0.6 ac 1
xref irefm irefm 0 0 sg13_lv_nmos w={wf*nf} l={lg} ng={nf}
xrefout ioutm irefm 0 0 sg13_lv_nmos w={ratio*wf*nf} l={lg} ng={ratio*nf}

.control
set num_threads=1

* Operating point with both outputs at 0.6 V
op
let v_iref = v(iref)
let v_iref_model = v(irefm)
let ratio_06 = -i(vout)/0.325e-3
let ratio_06_model = -i(voutm)/0.325e-3
echo "v_iref_v = $&v_iref"
echo "v_iref_model_v = $&v_iref_model"
echo "ratio_06 = $&ratio_06"
echo "ratio_06_model = $&ratio_06_model"

* Output sweep: compliance is the lowest V(IOUT) where IOUT reaches 95 % of its value at 0.6 V
dc vout 0.1 1.2 0.005
let iout = -i(vout)
let ioutm = -i(voutm)
meas dc i_06 find iout at=0.6
meas dc i_045 find iout at=0.45
meas dc i_044 find iout at=0.445
let limit = 0.95*i_06
meas dc compliance when iout=limit cross=1
let ratio_045 = i_045/0.325e-3
let rout = 0.005/(i_045-i_044)/1000
echo "compliance_v = $&compliance"
echo "ratio_045 = $&ratio_045"
echo "rout_045_kohm = $&rout"

* Capacitance at IOUT at 9.8 GHz, twice the top of the high band, with IOUT at 0.45 V
alter vout dc = 0.45
alter voutm dc = 0.45
ac lin 1 9.8e9 9.8e9
let w = 2*pi*9.8e9
let c_iout = imag(-i(vout))/w*1e15
let c_iout_model = imag(-i(voutm))/w*1e15
echo "c_iout_9g8_ff = $&c_iout"
echo "c_iout_model_9g8_ff = $&c_iout_model"
.endc
.end
