* Second OTA input-referred noise with its integrator load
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

* test source in series with the positive input, so the output noise is
* referred to the OTA's own input
vtest sump gp dc 0 ac 1
xdut gp sumn outp outn cmfb vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm p1 p1b p2 p2b vdd vss ota2

* integrator capacitors, the bottom plates of Cs2a and Cs2b through their
* phase-2 switches held on
* The top-plate switches would leak picoamperes from their wells into the
* gigaohm paths and move the summing nodes, so the top plates sit on them.
venable enable 0 {vdd}
vdisable disable 0 0
vbot bot 0 0.9
xcsap sump bap cs2a
xcsan sumn ban cs2a
xcsbp sump bbp cs2b
xcsbn sumn bbn cs2b
xswitch_short bap ban enable disable vdd vss tgate fingers=2
* The shorted bottom plates float in the circuit. A bench switch to a quiet
* node gives them an operating point.
xswitch_short_bottom ban bot enable disable vdd vss tgate fingers=2
xswitch_bottom_p bbp refp enable disable vdd vss tgate
xswitch_bottom_n bbn refn enable disable vdd vss tgate
xcip sump outn ci2
xcin sumn outp ci2

* output wiring, estimate
cwoutp outp vss 10f
cwoutn outn vss 10f

* DC definition of the summing nodes, as in the gain bench
* The bench resistors are silent, because their current noise would swamp
* the low frequencies.
bsrcp srcp 0 v = 2*v(vcm_in) - v(vcm_out)
bsrcn srcn 0 v = 2*v(vcm_in) - v(vcm_out)
rinp srcp sump 100g noisy=0
rinn srcn sumn 100g noisy=0
rfbp outn sump 100g noisy=0
rfbn outp sumn 100g noisy=0

* Cs2a and Cs2b at the corner and the simulated temperature, for the kT/C figure
vcapa capacitor_a 0 dc 0.9 ac 1
xcsameasure capacitor_a 0 cs2a
vcapb capacitor_b 0 dc 0.9 ac 1
xcsbmeasure capacitor_b 0 cs2b
btemp temperature 0 v = temper

* common-mode servo on the cmfb port, an integrator of sub-hertz bandwidth
bservo 0 servo i = 1e-3*((v(outp)+v(outn))/2 - v(vcm_out))
cservo servo 0 10
rservo servo cmfb 1g noisy=0
.nodeset v(servo)=0.8 v(cmfb)=0.8

* KLU gives wrong .noise results, so the default sparse solver is used
.options sparse reltol=1e-5 vntol=1e-10 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames

* operating point
op
let out_cm_mv = ((v(outp)+v(outn))/2 - v(vcm_out))*1000
let out_diff_mv = (v(outp)-v(outn))*1000
let temp_c = v(temperature)
echo "out_cm_mv = $&out_cm_mv" > ota2_noise_op.txt
echo "out_diff_mv = $&out_diff_mv" >> ota2_noise_op.txt
echo "temp_c = $&temp_c" >> ota2_noise_op.txt

* capacitances of Cs2a and Cs2b
ac lin 1 1meg 1meg
let cs2a_pf = -imag(i(vcapa))/(2*pi*1e6)*1e12
let cs2b_pf = -imag(i(vcapb))/(2*pi*1e6)*1e12
echo "cs2a_pf = $&cs2a_pf" >> ota2_noise_op.txt
echo "cs2b_pf = $&cs2b_pf" >> ota2_noise_op.txt
destroy all

* input-referred spectrum
noise v(outp,outn) vtest dec 20 1 100meg
setplot noise1
wrdata ota2_noise.txt inoise_spectrum
destroy all

* every device's share of the in-band noise, 1 Hz to 4 kHz
noise v(outp,outn) vtest dec 20 1 4k 1
setplot noise2
print all > ota2_noise_parts.txt
destroy all

* noise that phase 2 samples onto Cs2a and Cs2b, at the summing nodes, from half the clock
* to far beyond the loop's unity gain, with every device's share
noise v(sump,sumn) vtest dec 20 512k 2g 1
setplot noise1
wrdata ota2_sampled.txt onoise_spectrum
setplot noise2
print all > ota2_sampled_parts.txt
rusage time
.endc
.end
