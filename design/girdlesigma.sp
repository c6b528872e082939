* girdlesigma modulator
.subckt girdlesigma vdd vss inp inn refp refn vcm ibias clk rst cal_short
+ trim4 trim3 trim2 trim1 trim0 bs

xbias ibias refp refn vbn_tail1 vbn_tail2 vbp_casc vbp_dac vb_cm vcm_in vcm_out vcm
+ vdd vss bias

xclkgen clk rst y p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp dp2 dp2b dn2 dn2b vdd vss clkgen

xint1 inp inn refp refn vcm vcm_in x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp2 dp2b dn2 dn2b rst cal_short vbn_tail1 vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 vdd vss integrator1

xint2 x1p x1n refp refn vcm vcm_in x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp2 dp2b dn2 dn2b rst vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm vdd vss integrator2

xcmp x2p x2n clk_cmp y yb vdd vss comparator

* bitstream driver
* Sized for about 100 fF of pin and routing load at a few ns.
xbuf1_n bsb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xbuf1_p bsb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L
xbuf2_n bs bsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, min L
xbuf2_p bs bsb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic, min L

* wiring between blocks, estimate
cwy y vss 5f
cwvcm_in vcm_in vss 20f
cwvcm_out vcm_out vss 20f
cwvcm vcm vss 20f
cwvbn_tail1 vbn_tail1 vss 10f
cwvbn_tail2 vbn_tail2 vss 10f
cwvbp_casc vbp_casc vss 20f
cwvbp_dac vbp_dac vss 10f
cwvb_cm vb_cm vss 20f
cwp1 p1 vss 30f
cwp1b p1b vss 30f
cwp1e p1e vss 30f
cwp1eb p1eb vss 30f
cwp2 p2 vss 30f
cwp2b p2b vss 30f
cwp2e p2e vss 30f
cwp2eb p2eb vss 30f
cwdp2 dp2 vss 15f
cwdp2b dp2b vss 15f
cwdn2 dn2 vss 15f
cwdn2b dn2b vss 15f
cwclk_cmp clk_cmp vss 5f
.ends girdlesigma
