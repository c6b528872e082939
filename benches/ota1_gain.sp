* First OTA DC gain over the integrator swing
.include design/capacitor_arrays.sp

* supplies, reference and bench current
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
iibias bench ibias 1u
vrefp refp 0 1.3
vrefn refn 0 0.5
xbias ibias refp refn vbn_tail1 vbn_tail2 vbp_casc vbp_dac vb_cm vcm_in vcm_out vcm_s vddb vss bias

* phase 1 held, trim at code 16
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtb4 trimb4 0 0
vtb3 trimb3 0 {vdd}
vtb2 trimb2 0 {vdd}
vtb1 trimb1 0 {vdd}
vtb0 trimb0 0 {vdd}

xdut sump sumn outp outn cmfb vbn_tail1 vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 p1 p1b p2 p2b vdd vss ota1

* integrator capacitors, bottom of Cs1 on a quiet node
vbot bot 0 0.9
xcsp sump bot cs1
xcsn sumn bot cs1
xcip sump outn ci1
xcin sumn outp ci1

* DC definition of the summing nodes: an inverting stage of gain -1 through
* 100 Gohm, whose source common mode puts the summing nodes at vcm_in.
vd vd 0 0
bsrcp srcp 0 v = 2*v(vcm_in) - v(vcm_out) + v(vd)/2
bsrcn srcn 0 v = 2*v(vcm_in) - v(vcm_out) - v(vd)/2
rinp srcp sump 100g
rinn srcn sumn 100g
rfbp outn sump 100g
rfbn outp sumn 100g

* common-mode servo on the cmfb port, an integrator of sub-hertz bandwidth
bservo 0 servo i = 1e-3*((v(outp)+v(outn))/2 - v(vcm_out))
cservo servo 0 10
rservo servo cmfb 1g
.nodeset v(servo)=0.8 v(cmfb)=0.8

.options reltol=1e-5 vntol=1e-10 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
save all

* operating point at code 16
op
let idd_ota1_ua = -i(vdd)*1e6
let idd_bias_ua = -i(vddb)*1e6
let vcm_in_mv = v(vcm_in)*1000
let vcm_out_mv = v(vcm_out)*1000
let vb_cm_mv = v(vb_cm)*1000
let vbn_tail_mv = v(vbn_tail1)*1000
let vbp_casc_mv = v(vbp_casc)*1000
let vbp_dac_mv = v(vbp_dac)*1000
let vcm_s_mv = v(vcm_s)*1000
let cmfb_mv = v(cmfb)*1000
echo "idd_ota1_ua = $&idd_ota1_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vcm_in_mv = $&vcm_in_mv"
echo "vcm_out_mv = $&vcm_out_mv"
echo "vb_cm_mv = $&vb_cm_mv"
echo "vbn_tail1_mv = $&vbn_tail_mv"
echo "vbp_casc_mv = $&vbp_casc_mv"
echo "vbp_dac_mv = $&vbp_dac_mv"
echo "vcm_s_mv = $&vcm_s_mv"
echo "cmfb_mv = $&cmfb_mv"
let vhigh = v(vdd)
set high = "$&vhigh"

* sweep of the differential input
dc vd -0.55 0.55 0.05
let vout = v(outp) - v(outn)
let vsum = v(sump) - v(sumn)
let cm = (v(outp) + v(outn))/2 - v(vcm_out)
wrdata ota1_gain.txt vout vsum cm

* trim codes 15 and 17 at zero input
alter vt4 dc = 0
alter vtb4 dc = $high
alter vt3 dc = $high
alter vtb3 dc = 0
alter vt2 dc = $high
alter vtb2 dc = 0
alter vt1 dc = $high
alter vtb1 dc = 0
alter vt0 dc = $high
alter vtb0 dc = 0
op
let vout = v(outp) - v(outn)
let vsum = v(sump) - v(sumn)
let cm = (v(outp) + v(outn))/2 - v(vcm_out)
wrdata ota1_trim15.txt vout vsum cm
alter vt4 dc = $high
alter vtb4 dc = 0
alter vt3 dc = 0
alter vtb3 dc = $high
alter vt2 dc = 0
alter vtb2 dc = $high
alter vt1 dc = 0
alter vtb1 dc = $high
op
let vout = v(outp) - v(outn)
let vsum = v(sump) - v(sumn)
let cm = (v(outp) + v(outn))/2 - v(vcm_out)
wrdata ota1_trim17.txt vout vsum cm
.endc
.end
