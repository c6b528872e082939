* First OTA
.subckt ota1 inp inn outp outn cmfb vbn_tail vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 p1 p1b p2 p2b vdd vss

* tail, 20 uA
* IC 0.39, L 1
xtail tail vbn_tail vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32

* input pair, 200 um^2 of gate each for flicker
* IC 0.46, L 2.5
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=2.5 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
* IC 0.46, L 2.5
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=2.5 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32

* NMOS cascodes
* IC 0.74, L 0.5
xcnp outp casc_gate dp vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 nf=2 ad=2.47 as=2.47 pd=18.16 ps=18.16
* IC 0.74, L 0.5
xcnn outn casc_gate dn vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 nf=2 ad=2.47 as=2.47 pd=18.16 ps=18.16

* PMOS cascodes
* IC 1.0, L 0.5: long pfet_01v8 runs out of gate drive at ss and -40 C
xcpp outp vbp_casc lp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* IC 1.0, L 0.5
xcpn outn vbp_casc ln vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* self-cascode loads, gates on the CMFB node
* Composite loads after "Design of Low Power Amplifier for Neural Recording
* Applications using Inversion Coefficient Methodology", section 3.
* Each device has 18 fingers of the bias replica's width, so vb_cm matches
* the gate voltage they need (narrow pfet_01v8 shifts Vth by 40 mV).
* upper device in triode, L 1
xlap map cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=42.3 l=1 nf=18 ad=12.26 as=12.26 pd=95.04 ps=95.04
* lower device, IC 0.7, L 0.5
xlbp lp cmfb map vdd sky130_fd_pr__pfet_01v8 w=42.3 l=0.5 nf=18 ad=12.26 as=12.26 pd=95.04 ps=95.04
* upper device in triode, L 1
xlan man cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=42.3 l=1 nf=18 ad=12.26 as=12.26 pd=95.04 ps=95.04
* lower device, IC 0.7, L 0.5
xlbn ln cmfb man vdd sky130_fd_pr__pfet_01v8 w=42.3 l=0.5 nf=18 ad=12.26 as=12.26 pd=95.04 ps=95.04

* NMOS cascode gate, one diode above the tail
* The cascode gate follows the input common mode, so the pair keeps its
* drain-source voltage when the summing nodes sit at vcm_out after reset. A
* fixed cascode gate voltage pins the pair drains, and the pair then runs in
* triode.
* IC 1.6, L 4: four trim DAC units
xcsrc casc_gate vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* IC 13, L 8: strong inversion for about 200 mV above the cascodes' gate-source voltage
xcdio casc_gate casc_gate tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* offset trim into the cascode nodes
xtrim dp dn trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbp_dac vdd trimdac

* common-mode feedback
xcmfb outp outn cmfb vcm_out vb_cm p1 p1b p2 p2b vdd vss cmfb
.ends ota1
