* Second OTA DC gain over the integrator swing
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

* phase 1 held
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

xdut sump sumn outp outn cmfb vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm p1 p1b p2 p2b vdd vss ota2

* integrator capacitors, bottoms of Cs2a and Cs2b on a quiet node
vbot bot 0 0.9
xcsap sump bot cs2a
xcsan sumn bot cs2a
xcsbp sump bot cs2b
xcsbn sumn bot cs2b
xcip sump outn ci2
xcin sumn outp ci2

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
let idd_ota2_ua = -i(vdd)*1e6
let idd_bias_ua = -i(vddb)*1e6
let vcm_in_mv = v(vcm_in)*1000
let vcm_out_mv = v(vcm_out)*1000
let vb_cm_mv = v(vb_cm)*1000
let vbn_tail_mv = v(vbn_tail2)*1000
let vbp_casc_mv = v(vbp_casc)*1000
let vcm_s_mv = v(vcm_s)*1000
let cmfb_mv = v(cmfb)*1000
echo "idd_ota2_ua = $&idd_ota2_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vcm_in_mv = $&vcm_in_mv"
echo "vcm_out_mv = $&vcm_out_mv"
echo "vb_cm_mv = $&vb_cm_mv"
echo "vbn_tail2_mv = $&vbn_tail_mv"
echo "vbp_casc_mv = $&vbp_casc_mv"
echo "vcm_s_mv = $&vcm_s_mv"
echo "cmfb_mv = $&cmfb_mv"

* sweep of the differential input
dc vd -0.55 0.55 0.05
let vout = v(outp) - v(outn)
let vsum = v(sump) - v(sumn)
let cm = (v(outp) + v(outn))/2 - v(vcm_out)
wrdata ota2_gain.txt vout vsum cm

.endc
.end
