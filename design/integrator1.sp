* First integrator
.subckt integrator1 inp inn refp refn vcm_s vcm_in x1p x1n
+ p1 p1b p1e p1eb p2 p2b p2e p2eb dp2 dp2b dn2 dn2b rst cal_short
+ vbn_tail vbn_casc vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 vdd vss

* input or calibration short in phase 1
* Gate sizes drive four tgate units of each bottom-plate switch within 2 ns at ss_cold.
xcalb_n calb cal_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcalb_p calb cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsel_na1 p1s p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_na2 p1s cal_short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_pa1 sel_a p1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_pa2 p1s cal_short sel_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_nb1 p1c p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_nb2 p1c calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_pb1 sel_b p1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_pb2 p1c calb sel_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_sn p1sb p1s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_sp p1sb p1s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_cn p1cb p1c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_cp p1cb p1c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset and trim complements
xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb4_n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtb4_p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb3_n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtb3_p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb2_n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtb2_p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb1_n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtb1_p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb0_n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtb0_p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bottom plates, positive side
xinp_0 inp botp p1s p1sb vdd vss tgate
xinp_1 inp botp p1s p1sb vdd vss tgate
xcalp_0 vcm_s botp p1c p1cb vdd vss tgate
xrefpp_0 refp botp dp2 dp2b vdd vss tgate
xrefpp_1 refp botp dp2 dp2b vdd vss tgate
xrefnp_0 refn botp dn2 dn2b vdd vss tgate
xrefnp_1 refn botp dn2 dn2b vdd vss tgate

* bottom plates, negative side
xinn_0 inn botn p1s p1sb vdd vss tgate
xinn_1 inn botn p1s p1sb vdd vss tgate
xcaln_0 vcm_s botn p1c p1cb vdd vss tgate
xrefnn_0 refn botn dp2 dp2b vdd vss tgate
xrefnn_1 refn botn dp2 dp2b vdd vss tgate
xrefpn_0 refp botn dn2 dn2b vdd vss tgate
xrefpn_1 refp botn dn2 dn2b vdd vss tgate

* sampling capacitors and top plates
xcsp topp botp cs1
xcsn topn botn cs1
xtopp_0 topp vcm_in p1e p1eb vdd vss tgate
xtopp_1 topp vcm_in p1e p1eb vdd vss tgate
xtopn_0 topn vcm_in p1e p1eb vdd vss tgate
xtopn_1 topn vcm_in p1e p1eb vdd vss tgate
xsump_0 topp sump p2e p2eb vdd vss tgate
xsump_1 topp sump p2e p2eb vdd vss tgate
xsumn_0 topn sumn p2e p2eb vdd vss tgate
xsumn_1 topn sumn p2e p2eb vdd vss tgate

* integrating capacitors and reset
* The positive path enters the OTA's positive input, so its output is outn.
xcip sump x1p ci1
xcin sumn x1n ci1
xrstp sump x1p rst rstb vdd vss tgate
xrstn sumn x1n rst rstb vdd vss tgate

xota sump sumn x1n x1p cmfb1 vbn_tail vbn_casc vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 p1 p1b p2 p2b vdd vss ota1

* wiring, estimate
cwx1p x1p vss 20f
cwx1n x1n vss 20f
cwsump sump vss 10f
cwsumn sumn vss 10f
.ends integrator1
