* Second OTA
.subckt ota2 inp inn outp outn cmfb vbn_tail vbp_casc vbp_dac vcm_out vb_cm p1 p1b p2 p2b vdd vss

* tail, 5 uA, of which the cascode gate's diode takes 0.4 uA
* IC 0.39, L 1
xtail tail vbn_tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* input pair, at the current density of the first OTA's pair
* IC 0.46, L 2.5
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=2.5 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
* IC 0.46, L 2.5
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=2.5 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16

* NMOS cascodes
* IC 0.44, L 0.5: at 2 um the pair kept 40 mV less drain-source voltage
xcnp outp casc_gate dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* IC 0.44, L 0.5
xcnn outn casc_gate dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* PMOS cascodes
* IC 1.1, L 0.5
xcpp outp vbp_casc lp vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=2 ad=2.18 as=2.18 pd=16.16 ps=16.16
* IC 1.1, L 0.5
xcpn outn vbp_casc ln vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=2 ad=2.18 as=2.18 pd=16.16 ps=16.16

* self-cascode loads, 5 fingers a side of the bias replica's width
* upper device in triode, L 1
xlap map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=11.75 l=1 nf=5 ad=3.405 as=3.405 pd=26.4 ps=26.4
* lower device, IC 0.7, L 0.5
xlbp lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=11.75 l=0.5 nf=5 ad=3.405 as=3.405 pd=26.4 ps=26.4
* upper device in triode, L 1
xlan man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=11.75 l=1 nf=5 ad=3.405 as=3.405 pd=26.4 ps=26.4
* lower device, IC 0.7, L 0.5
xlbn ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=11.75 l=0.5 nf=5 ad=3.405 as=3.405 pd=26.4 ps=26.4

* NMOS cascode gate, one diode above the tail
* The cascode gate follows the input common mode, so the pair keeps its
* drain-source voltage when reset leaves the summing nodes at vcm_out.
* IC 1.6, L 4: four trim DAC units, as in the first OTA
xcsrc casc_gate vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* IC 14, L 8: two units gave the pair 70 mV, below its saturation voltage
xcdio casc_gate casc_gate tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-mode feedback
xcmfb outp outn cmfb vcm_out vb_cm p1 p1b p2 p2b vdd vss cmfb

.ends ota2
