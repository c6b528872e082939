* Second OTA loop gain in both integrator phases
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

* logic levels
vhi hi 0 {vdd}
vlo lo 0 0

* Loop gain by double injection (Middlebrook, in the form of Tian): a series
* voltage and a shunt current are injected in turn at each OTA gate, in
* antiphase on the two sides, so the differential loop is measured with the
* gate capacitance left on the summing node.

* phase 1, hold: Ci feedback, output on the comparator
xhold gp1 gn1 outp1 outn1 cmfb1 vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm hi lo lo hi vdd vss ota2
vinjp1 gp1 sump1 dc 0 ac 0
vinjn1 gn1 sumn1 dc 0 ac 0 180
iinjp1 0 gp1 dc 0 ac 0
iinjn1 0 gn1 dc 0 ac 0 180
xcip1 sump1 outn1 ci2
xcin1 sumn1 outp1 ci2
* open top-plate switches and wiring, estimate
csump1 sump1 0 10f
csumn1 sumn1 0 10f
* comparator input and wiring, estimate
coutp1 outp1 0 30f
coutn1 outn1 0 30f

* phase 2, integrate: Cs2a and Cs2b on the summing node, Ci feedback
xint gp2 gn2 outp2 outn2 cmfb2 vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm lo hi hi lo vdd vss ota2
vinjp2 gp2 sump2 dc 0 ac 0
vinjn2 gn2 sumn2 dc 0 ac 0 180
iinjp2 0 gp2 dc 0 ac 0
iinjn2 0 gn2 dc 0 ac 0 180
xcip2 sump2 outn2 ci2
xcin2 sumn2 outp2 ci2
vbot bot 0 0.9
xcsap2 sump2 bot cs2a
xcsan2 sumn2 bot cs2a
xcsbp2 sump2 bot cs2b
xcsbn2 sumn2 bot cs2b
* switches and wiring, estimate
csump2 sump2 0 10f
csumn2 sumn2 0 10f
coutp2 outp2 0 30f
coutn2 outn2 0 30f

* DC definition: inverting stages of gain -1 through 100 Gohm
bsrc src 0 v = 2*v(vcm_in) - v(vcm_out)
rinp1 src sump1 100g
rinn1 src sumn1 100g
rfbp1 outn1 sump1 100g
rfbn1 outp1 sumn1 100g
rinp2 src sump2 100g
rinn2 src sumn2 100g
rfbp2 outn2 sump2 100g
rfbn2 outp2 sumn2 100g

* common-mode servos on the cmfb ports, integrators of sub-hertz bandwidth
bservo1 0 servo1 i = 1e-3*((v(outp1)+v(outn1))/2 - v(vcm_out))
cservo1 servo1 0 10
rservo1 servo1 cmfb1 1g
bservo2 0 servo2 i = 1e-3*((v(outp2)+v(outn2))/2 - v(vcm_out))
cservo2 servo2 0 10
rservo2 servo2 cmfb2 1g
.nodeset v(servo1)=0.8 v(cmfb1)=0.8 v(servo2)=0.8 v(cmfb2)=0.8

.control
set wr_singlescale
set wr_vecnames
save all

* operating point and common mode
op
let cm1 = (v(outp1) + v(outn1))/2 - v(vcm_out)
let cm2 = (v(outp2) + v(outn2))/2 - v(vcm_out)
wrdata ota2_loop_dc.txt cm1 cm2

* voltage injection
alter vinjp1 acmag = 0.5
alter vinjn1 acmag = 0.5
alter vinjp2 acmag = 0.5
alter vinjn2 acmag = 0.5
ac dec 20 1 1g
let vf1 = v(gp1) - v(gn1)
let vr1 = v(sump1) - v(sumn1)
let vf2 = v(gp2) - v(gn2)
let vr2 = v(sump2) - v(sumn2)
wrdata ota2_loop_v.txt vf1 vr1 vf2 vr2

* current injection
alter vinjp1 acmag = 0
alter vinjn1 acmag = 0
alter vinjp2 acmag = 0
alter vinjn2 acmag = 0
alter iinjp1 acmag = 0.5
alter iinjn1 acmag = 0.5
alter iinjp2 acmag = 0.5
alter iinjn2 acmag = 0.5
ac dec 20 1 1g
let ir1 = i(vinjp1) - i(vinjn1)
let ir2 = i(vinjp2) - i(vinjn2)
wrdata ota2_loop_i.txt ir1 ir2
.endc
.end
