* First integrator
.subckt integrator1 inp inn refp refn vcm_s vcm_in x1p x1n
+ p1 p1b p1e p1eb p2 p2b p2e p2eb dp2 dp2b dn2 dn2b rst cal_short
+ vbn_tail vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 vdd vss

* input or calibration short in phase 1
* The NAND gates drive the pfet gates of two 8-finger switches (about 0.6 pF)
* and their inverters the nfet gates, within 1 ns at tt, so the input switches
* open well inside the clock generator's non-overlap.
xcalb_n calb cal_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xcalb_p calb cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L

xsel_ns1 p1sb p1 sel_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L
xsel_ns2 sel_s calb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L
xsel_ps1 p1sb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L
xsel_ps2 p1sb calb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L
xinv_sn p1s p1sb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic, min L
xinv_sp p1s p1sb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L

xsel_nc1 p1cb p1 sel_c vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L
xsel_nc2 sel_c cal_short vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L
xsel_pc1 p1cb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L
xsel_pc2 p1cb cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L
xinv_cn p1c p1cb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic, min L
xinv_cp p1c p1cb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, min L

* reset and trim complements
xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L
xtb4_n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xtb4_p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L
xtb3_n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xtb3_p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L
xtb2_n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xtb2_p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L
xtb1_n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xtb1_p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L
xtb0_n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xtb0_p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L

* bottom plates, positive side
* Mid-rail switches take 8 fingers to settle Cs1 within a tenth of a phase at ss_cold.
xinp inp botp p1s p1sb vdd vss tgate fingers=8
xcalp vcm_s botp p1c p1cb vdd vss tgate fingers=8
* Reference switches take 8 fingers, so both bottom plates present the same low
* impedance when the top-plate switches open and their charge splits alike.
xrefpp refp botp dp2 dp2b vdd vss tgate fingers=8
xrefnp refn botp dn2 dn2b vdd vss tgate fingers=8

* bottom plates, negative side
xinn inn botn p1s p1sb vdd vss tgate fingers=8
xcaln vcm_s botn p1c p1cb vdd vss tgate fingers=8
xrefnn refn botn dp2 dp2b vdd vss tgate fingers=8
xrefpn refp botn dn2 dn2b vdd vss tgate fingers=8

* sampling capacitors and top plates
xcsp topp botp cs1
xcsn topn botn cs1
xtopp topp vcm_in p1e p1eb vdd vss tgate fingers=8
xtopn topn vcm_in p1e p1eb vdd vss tgate fingers=8
xsump topp sump p2e p2eb vdd vss tgate fingers=8
xsumn topn sumn p2e p2eb vdd vss tgate fingers=8

* integrating capacitors and reset
* The positive path enters the OTA's positive input, so its output is outn.
xcip sump x1p ci1
xcin sumn x1n ci1
xrstp sump x1p rst rstb vdd vss tgate
xrstn sumn x1n rst rstb vdd vss tgate

xota sump sumn x1n x1p cmfb1 vbn_tail vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 p1 p1b p2 p2b vdd vss ota1

* wiring, estimate
cwx1p x1p vss 20f
cwx1n x1n vss 20f
cwsump sump vss 10f
cwsumn sumn vss 10f
.ends integrator1
