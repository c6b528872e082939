* Bias distributor
.subckt bias ibias refp refn vbn_tail1 vbn_tail2 vbp_casc vbp_dac vb_cm vcm_in vcm_out vcm_s vdd vss

* master diode on the bench current, 1 uA
* IC 0.37, L 2
xm0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS sinks from the master
* IC 0.33, L 2
xnpm pm ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.32, L 2
xnpc vbp_casc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.33, L 2
xncm vb_cm ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.31, L 2
xndac vbp_dac ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS master and its sources, 0.5 uA a unit
* IC 0.5, L 2
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=14.7 l=2 ad=4.26 as=4.26 pd=29.98 ps=29.98
* IC 0.5, L 2
xpt1 vbn_tail1 pm vdd vdd sky130_fd_pr__pfet_01v8 w=14.7 l=2 ad=4.26 as=4.26 pd=29.98 ps=29.98
* IC 0.5, L 2
xpt2 vbn_tail2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=14.7 l=2 ad=4.26 as=4.26 pd=29.98 ps=29.98
* IC 0.5, L 2
xpin replica pm vdd vdd sky130_fd_pr__pfet_01v8 w=14.7 l=2 ad=4.26 as=4.26 pd=29.98 ps=29.98

* input common mode: pair replica over a 200 mV drop
* IC 0.42, L 2.5
xrin replica replica sin vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1 sin rs vss sky130_fd_pr__res_high_po w=0.35 l=200
xrs2 rs vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* Tail references: the pair replica cascodes each tail replica, whose gate
* is taken from the top of the stack, so the replica sees the tail's 200 mV.
* IC 0.42, L 2.5
xct1 vbn_tail1 replica st1 vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.35, L 1
xrt1 st1 vbn_tail1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 0.42, L 2.5
xct2 vbn_tail2 replica st2 vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.35, L 1
xrt2 st2 vbn_tail2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm_in buffer, its feedback input on its output
xbuffer replica vcm_in vcm_in ibias vdd vss vcm_buffer

* PMOS cascode gate: cascode replica under the load's drop
xrp1 vdd rp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp3 rp2 spc vss sky130_fd_pr__res_high_po w=0.35 l=200
* IC 0.9, L 0.5
xrpc vbp_casc vbp_casc spc vdd sky130_fd_pr__pfet_01v8 w=1.88 l=0.5 ad=0.55 as=0.55 pd=4.34 ps=4.34

* load gate: cascoded diode of one finger of the self-cascode load
* triode, L 1
xrla rla vb_cm vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.681 as=0.681 pd=5.28 ps=5.28
* IC 0.7, L 0.5
xrlb rlb vb_cm rla vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.681 as=0.681 pd=5.28 ps=5.28
* IC 0.9, L 0.5
xrlc vb_cm vbp_casc rlb vdd sky130_fd_pr__pfet_01v8 w=1.88 l=0.5 ad=0.55 as=0.55 pd=4.34 ps=4.34

* trim DAC gate, two units of the DAC
* IC 1.6, L 4
xrdac1 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 1.6, L 4
xrdac2 vbp_dac vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output common mode, 5/9 of the supply
* The middle of the output window is (vdd + 0.4 V - 0.2 V)/2, because the
* pair drains sit at 0.4 V and the loads drop 0.2 V with equal saturation
* margins on both sides. A 5/9 divider follows it within 10 mV from 1.62 to
* 1.98 V and draws a third of the current of a replica stack.
xro1 vdd ro1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xro2 ro1 ro2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xro3 ro2 ro3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xro4 ro3 vcm_out vss sky130_fd_pr__res_high_po w=0.35 l=300
xro5 vcm_out ro5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xro6 ro5 ro6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xro7 ro6 ro7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xro8 ro7 ro8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xro9 ro8 vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* reference midpoint
xrm1 refp rm1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm2 rm1 vcm_s vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm3 vcm_s rm3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm4 rm3 refn vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends bias
