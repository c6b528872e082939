* Switched-capacitor common-mode feedback
.subckt cmfb outp outn cmfb vcm_out vb_cm p1 p1b p2 p2b vdd vss

* sense capacitors, 0.25 pF a side, bottom plates on the outputs
xsp1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xsp2 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xsn1 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xsn2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* Two refresh sets work in opposite phases, so the outputs carry the same
* load in both phases and the common mode is corrected twice a cycle.

* refresh set a, charged in phase 1
xrap gap oap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xran gan oan sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xsa1 oap vcm_out p1 p1b vdd vss tgate
xsa2 gap vb_cm p1 p1b vdd vss tgate
xsa3 oan vcm_out p1 p1b vdd vss tgate
xsa4 gan vb_cm p1 p1b vdd vss tgate
xsa5 oap outp p2 p2b vdd vss tgate
xsa6 gap cmfb p2 p2b vdd vss tgate
xsa7 oan outn p2 p2b vdd vss tgate
xsa8 gan cmfb p2 p2b vdd vss tgate

* refresh set b, charged in phase 2
xrbp gbp obp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xrbn gbn obn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xsb1 obp vcm_out p2 p2b vdd vss tgate
xsb2 gbp vb_cm p2 p2b vdd vss tgate
xsb3 obn vcm_out p2 p2b vdd vss tgate
xsb4 gbn vb_cm p2 p2b vdd vss tgate
xsb5 obp outp p1 p1b vdd vss tgate
xsb6 gbp cmfb p1 p1b vdd vss tgate
xsb7 obn outn p1 p1b vdd vss tgate
xsb8 gbn cmfb p1 p1b vdd vss tgate
.ends cmfb
