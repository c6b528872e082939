* First OTA input-referred noise with its integrator load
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

* test source in series with the positive input, so the output noise is
* referred to the OTA's own input
vtest sump gp dc 0 ac 1
xdut gp sumn outp outn cmfb vbn_tail1 vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 p1 p1b p2 p2b vdd vss ota1

* integrator capacitors, Cs1's bottom plates through their phase-2 switches
* held on
* The top-plate switches would leak picoamperes from their wells into the
* gigaohm paths and move the summing nodes, so the top plates sit on them.
venable enable 0 {vdd}
vdisable disable 0 0
xcsp sump botp cs1
xcsn sumn botn cs1
xswitch_bottom_p botp refp enable disable vdd vss tgate fingers=8
xswitch_bottom_n botn refn enable disable vdd vss tgate fingers=8
xcip sump outn ci1
xcin sumn outp ci1

* output wiring, estimate
cwoutp outp vss 20f
cwoutn outn vss 20f

* DC definition of the summing nodes, as in the gain bench
* The bench resistors are silent, because their current noise would swamp
* the low frequencies.
bsrcp srcp 0 v = 2*v(vcm_in) - v(vcm_out)
bsrcn srcn 0 v = 2*v(vcm_in) - v(vcm_out)
rinp srcp sump 100g noisy=0
rinn srcn sumn 100g noisy=0
rfbp outn sump 100g noisy=0
rfbn outp sumn 100g noisy=0

* Cs1 at the corner and the simulated temperature, for the kT/C figure
vcap capacitor_top 0 dc 0.9 ac 1
xcsmeasure capacitor_top 0 cs1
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
echo "out_cm_mv = $&out_cm_mv" > ota1_noise_op.txt
echo "out_diff_mv = $&out_diff_mv" >> ota1_noise_op.txt
echo "temp_c = $&temp_c" >> ota1_noise_op.txt

* capacitance of Cs1
ac lin 1 1meg 1meg
let cs1_pf = -imag(i(vcap))/(2*pi*1e6)*1e12
echo "cs1_pf = $&cs1_pf" >> ota1_noise_op.txt
destroy all

* input-referred spectrum
noise v(outp,outn) vtest dec 20 1 100meg
setplot noise1
wrdata ota1_noise.txt inoise_spectrum
destroy all

* every device's share of the in-band noise, 1 Hz to 4 kHz
noise v(outp,outn) vtest dec 20 1 4k 1
setplot noise2
print all > ota1_noise_parts.txt
destroy all

* noise that phase 2 samples onto Cs1, at the summing nodes, from half the clock
* to far beyond the loop's unity gain, with every device's share
noise v(sump,sumn) vtest dec 20 512k 2g 1
setplot noise1
wrdata ota1_sampled.txt onoise_spectrum
setplot noise2
print all > ota1_sampled_parts.txt
rusage time
.endc
.end
