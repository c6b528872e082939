* Operating point of both OTAs at their converting levels

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 2.5
ibias bias_supply ibias 1u
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source refp 100
rrefn refn_source refn 100

xbias ibias refp refn vbn_tail1 vbn_tail2 vbp_casc vbp_dac vb_cm vcm_in vcm_out vcm
+ vdd 0 bias

* phase 1, trim at code 16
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

xota1 sump1 sumn1 outp1 outn1 cmfb1 vbn_tail1 vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 p1 p1b p2 p2b vdd 0 ota1
xota2 sump2 sumn2 outp2 outn2 cmfb2 vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm p1 p1b p2 p2b vdd 0 ota2

* summing nodes at vcm_in, halfway between the source and the output
bsource source 0 v = 2*v(vcm_in) - v(vcm_out)
rinp1 source sump1 100g
rinn1 source sumn1 100g
rfbp1 outn1 sump1 100g
rfbn1 outp1 sumn1 100g
rinp2 source sump2 100g
rinn2 source sumn2 100g
rfbp2 outn2 sump2 100g
rfbn2 outp2 sumn2 100g

* cmfb nodes from a servo that holds each output common mode at vcm_out
bservo1 0 servo1 i = 1e-3*((v(outp1)+v(outn1))/2 - v(vcm_out))
cservo1 servo1 0 10
rservo1 servo1 cmfb1 1g
bservo2 0 servo2 i = 1e-3*((v(outp2)+v(outn2))/2 - v(vcm_out))
cservo2 servo2 0 10
rservo2 servo2 cmfb2 1g
.nodeset v(servo1)=0.8 v(cmfb1)=0.8 v(servo2)=0.8 v(cmfb2)=0.8

.control
op
let vcm_out_v = v(vcm_out)
let vcm_in_v = v(vcm_in)
let vb_cm_v = v(vb_cm)
let cmfb1_v = v(cmfb1)
let cmfb2_v = v(cmfb2)
let cm1_mv = ((v(outp1)+v(outn1))/2 - v(vcm_out))*1000
let cm2_mv = ((v(outp2)+v(outn2))/2 - v(vcm_out))*1000
echo "vcm_out = $&vcm_out_v" > converting_op.txt
echo "vcm_in = $&vcm_in_v" >> converting_op.txt
echo "vb_cm = $&vb_cm_v" >> converting_op.txt
echo "cmfb1 = $&cmfb1_v" >> converting_op.txt
echo "cmfb2 = $&cmfb2_v" >> converting_op.txt
echo "out1_cm_mv = $&cm1_mv" >> converting_op.txt
echo "out2_cm_mv = $&cm2_mv" >> converting_op.txt
.endc
.end
