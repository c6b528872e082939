* First OTA
.subckt ota1 inp inn outp outn cmfb vbn_tail vbn_casc vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 p1 p1b p2 p2b vdd vss

* tail, 20 uA
* IC 0.45, L 1
xtail tail vbn_tail vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input pair, 200 um^2 of gate each for flicker
* IC 0.55, L 2.5
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=2.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* IC 0.55, L 2.5
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=2.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* NMOS cascodes
* IC 1.0, L 0.5
xcnp outp vbn_casc dp vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
* IC 1.0, L 0.5
xcnn outn vbn_casc dn vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58

* PMOS cascodes
* IC 1.0, L 0.5: long pfet_01v8 runs out of gate drive at ss and -40 C
xcpp outp vbp_casc lp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* IC 1.0, L 0.5
xcpn outn vbp_casc ln vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* self-cascode loads, 18 fingers a side, gates on the CMFB node
* Composite loads after "Design of Low Power Amplifier for Neural Recording
* Applications using Inversion Coefficient Methodology", section 3.
* The loads are split into fingers of the bias replica's width, so vb_cm
* matches the gate voltage they need (narrow pfet_01v8 shifts Vth by 40 mV).
* upper devices in triode, L 1
* lower devices IC 0.7, L 0.5
xlap0 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap1 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap2 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap3 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap4 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap5 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap6 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap7 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap8 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap9 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap10 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap11 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap12 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap13 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap14 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap15 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap16 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlap17 map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp0 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp1 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp2 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp3 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp4 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp5 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp6 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp7 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp8 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp9 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp10 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp11 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp12 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp13 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp14 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp15 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp16 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbp17 lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
* upper devices in triode, L 1
* lower devices IC 0.7, L 0.5
xlan0 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan1 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan2 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan3 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan4 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan5 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan6 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan7 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan8 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan9 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan10 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan11 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan12 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan13 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan14 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan15 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan16 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlan17 man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn0 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn1 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn2 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn3 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn4 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn5 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn6 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn7 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn8 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn9 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn10 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn11 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn12 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn13 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn14 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn15 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn16 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
xlbn17 ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28

* offset trim into the cascode nodes
xtrim dp dn trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbp_dac vdd trimdac

* common-mode feedback
xcmfb outp outn cmfb vcm_out vb_cm p1 p1b p2 p2b vdd vss cmfb

* wire loads between blocks
* estimate
cwdp dp vss 5f
* estimate
cwdn dn vss 5f
* estimate
cwcmfb cmfb vss 5f
* estimate
cwoutp outp vss 5f
* estimate
cwoutn outn vss 5f
.ends ota1
