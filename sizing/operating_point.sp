* Operating point of both OTAs and the bias distributor
* Both OTAs hold phase 1 with their integrator capacitors, at zero
* differential input, with the summing nodes at vcm_in and the output common
* mode at vcm_out, as in the gain benches.

* supplies, reference and bench current
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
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

* first OTA with Cs1 and Ci1
xota1 sump1 sumn1 outp1 outn1 cmfb1 vbn_tail1 vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 p1 p1b p2 p2b vdd1 vss ota1
vbot bot 0 0.9
xcs1p sump1 bot cs1
xcs1n sumn1 bot cs1
xci1p sump1 outn1 ci1
xci1n sumn1 outp1 ci1

* second OTA with Cs2a, Cs2b and Ci2
xota2 sump2 sumn2 outp2 outn2 cmfb2 vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm p1 p1b p2 p2b vdd2 vss ota2
xcs2ap sump2 bot cs2a
xcs2an sumn2 bot cs2a
xcs2bp sump2 bot cs2b
xcs2bn sumn2 bot cs2b
xci2p sump2 outn2 ci2
xci2n sumn2 outp2 ci2

* bench-only DC definition: summing nodes at vcm_in through 100 GOhm
bsrc src 0 v = 2*v(vcm_in) - v(vcm_out)
rin1p src sump1 100g
rin1n src sumn1 100g
rfb1p outn1 sump1 100g
rfb1n outp1 sumn1 100g
rin2p src sump2 100g
rin2n src sumn2 100g
rfb2p outn2 sump2 100g
rfb2n outp2 sumn2 100g

* bench-only common-mode servos on the cmfb ports
bservo1 0 servo1 i = 1e-3*((v(outp1)+v(outn1))/2 - v(vcm_out))
cservo1 servo1 0 10
rservo1 servo1 cmfb1 1g
bservo2 0 servo2 i = 1e-3*((v(outp2)+v(outn2))/2 - v(vcm_out))
cservo2 servo2 0 10
rservo2 servo2 cmfb2 1g
.nodeset v(servo1)=0.8 v(cmfb1)=0.8 v(servo2)=0.8 v(cmfb2)=0.8

.options reltol=1e-5 vntol=1e-10 abstol=1e-14
