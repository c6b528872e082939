* vcm_in buffer loop gain in both integrator phases
.include design/capacitor_arrays.sp

* supplies, reference and bench current
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
iibias bench ibias 1u
vrefp refp 0 1.3
vrefn refn 0 0.5
xbias ibias refp refn vbn_tail1 vbn_tail2 vbp_casc vbp_dac vb_cm vcm_in vcm_out vcm_s vdd vss bias

* logic levels
vhi hi 0 {vdd}
vlo lo 0 0

* Two copies of the buffer take the bias distributor's own vcm_in as their
* reference and the same ibias gate. Each loop is broken at its feedback
* gate by double injection (Middlebrook, in the form of Tian): a series
* voltage and a shunt current are injected in turn, so the gate stays on the
* loop.

* quiet bottom plates and summing nodes, bench only
vbot bot 0 0.9
vsum sum 0 0.8

* phase 1: every sampling capacitor's top plate on the output
xbuf1 vcm_in fb1 out1 ibias vdd vss vcm_buffer
vinj1 fb1 out1 dc 0 ac 0
iinj1 0 fb1 dc 0 ac 0
xtop1p1 top1p1 out1 hi lo vdd vss tgate fingers=8
xtop1n1 top1n1 out1 hi lo vdd vss tgate fingers=8
xsum1p1 top1p1 sum lo hi vdd vss tgate fingers=8
xsum1n1 top1n1 sum lo hi vdd vss tgate fingers=8
xcs1p1 top1p1 bot cs1
xcs1n1 top1n1 bot cs1
xtop2p1 top2p1 out1 hi lo vdd vss tgate fingers=4
xtop2n1 top2n1 out1 hi lo vdd vss tgate fingers=4
xsum2p1 top2p1 sum lo hi vdd vss tgate fingers=4
xsum2n1 top2n1 sum lo hi vdd vss tgate fingers=4
xcs2ap1 top2p1 bot cs2a
xcs2an1 top2n1 bot cs2a
xcs2bp1 top2p1 bot cs2b
xcs2bn1 top2n1 bot cs2b
* wiring, estimate
cwout1 out1 0 20f

* phase 2: the top-plate switches open
xbuf2 vcm_in fb2 out2 ibias vdd vss vcm_buffer
vinj2 fb2 out2 dc 0 ac 0
iinj2 0 fb2 dc 0 ac 0
xtop1p2 top1p2 out2 lo hi vdd vss tgate fingers=8
xtop1n2 top1n2 out2 lo hi vdd vss tgate fingers=8
xsum1p2 top1p2 sum hi lo vdd vss tgate fingers=8
xsum1n2 top1n2 sum hi lo vdd vss tgate fingers=8
xcs1p2 top1p2 bot cs1
xcs1n2 top1n2 bot cs1
xtop2p2 top2p2 out2 lo hi vdd vss tgate fingers=4
xtop2n2 top2n2 out2 lo hi vdd vss tgate fingers=4
xsum2p2 top2p2 sum hi lo vdd vss tgate fingers=4
xsum2n2 top2n2 sum hi lo vdd vss tgate fingers=4
xcs2ap2 top2p2 bot cs2a
xcs2an2 top2n2 bot cs2a
xcs2bp2 top2p2 bot cs2b
xcs2bn2 top2n2 bot cs2b
* wiring, estimate
cwout2 out2 0 20f

.control
set wr_singlescale
set wr_vecnames
save all

* operating point: each copy's output against the reference
op
let offset1 = v(out1) - v(vcm_in)
let offset2 = v(out2) - v(vcm_in)
let vcm_in_mv = v(vcm_in)*1000
echo "vcm_in_mv = $&vcm_in_mv"
wrdata vcm_buffer_loop_dc.txt offset1 offset2

* voltage injection
alter vinj1 acmag = 1
alter vinj2 acmag = 1
ac dec 20 1 1g
let vf1 = v(fb1)
let vr1 = v(out1)
let vf2 = v(fb2)
let vr2 = v(out2)
wrdata vcm_buffer_loop_v.txt vf1 vr1 vf2 vr2

* current injection
alter vinj1 acmag = 0
alter vinj2 acmag = 0
alter iinj1 acmag = 1
alter iinj2 acmag = 1
ac dec 20 1 1g
let ir1 = i(vinj1)
let ir2 = i(vinj2)
wrdata vcm_buffer_loop_i.txt ir1 ir2
.endc
.end
