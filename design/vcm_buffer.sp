* vcm_in buffer
.subckt vcm_buffer ref fb out ibias vdd vss

* The sampling capacitors' top plates are switched onto vcm_in at the start
* of every phase 1, and on a soft node their charge moves it by tens of mV.
* The decoupling capacitor is the dominant pole of this buffer, so a resistor
* across the first stage's mirror holds that stage to a gain of about 3 and
* keeps its own pole above the crossover.
* The feedback input fb is a port of its own, so that a testbench can break
* the loop at that gate. The bias distributor ties it to out.

* first stage
* IC 0.30, L 2
xnbt buffer_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.19, L 2.5
xbpa buffer_mirror fb buffer_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.19, L 2.5
xbpb buffer_stage ref buffer_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.38, L 0.5
xbma buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 0.38, L 0.5
xbmb buffer_stage buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* first-stage load resistor, about 2 MOhm
xbr1 buffer_stage br1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr2 br1 br2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr3 br2 br3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr4 br3 br4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr5 br4 br5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr6 br5 br6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr7 br6 br7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr8 br7 br8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr9 br8 br9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr10 br9 br10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr11 br10 br11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xbr12 br11 buffer_mirror vss sky130_fd_pr__res_high_po w=0.35 l=200

* output stage, 6 mirror units against 3 sinks
* IC 0.42, L 0.5
xbo1 out buffer_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 0.42, L 0.5
xbo2 out buffer_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 0.42, L 0.5
xbo3 out buffer_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 0.42, L 0.5
xbo4 out buffer_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 0.42, L 0.5
xbo5 out buffer_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 0.42, L 0.5
xbo6 out buffer_stage vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IC 0.33, L 2
xbs1 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.33, L 2
xbs2 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IC 0.33, L 2
xbs3 out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling, 20 pF
xcd0 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd1 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd2 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd3 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd4 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd5 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd6 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd7 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd8 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd9 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd10 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd11 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd12 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd13 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd14 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd15 out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends vcm_buffer
