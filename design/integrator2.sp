* Second integrator
.subckt integrator2 x1p x1n refp refn vcm_s vcm_in x2p x2n
+ p1 p1b p1e p1eb p2 p2b p2e p2eb dp2 dp2b dn2 dn2b rst
+ vbn_tail vbp_casc vbp_dac vcm_out vb_cm vdd vss

xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, min L
xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, min L

* x1 path: sample in phase 1, bottom plates shorted in phase 2
* Finger counts hold each capacitor's switches to a tenth of a phase at ss_cold.
xx1p x1p bap p1 p1b vdd vss tgate fingers=3
xx1n x1n ban p1 p1b vdd vss tgate fingers=3
xshort bap ban p2 p2b vdd vss tgate fingers=2
xcsap topp bap cs2a
xcsan topn ban cs2a

* DAC path: vcm_s in phase 1, reference chosen by y in phase 2
xcmbp vcm_s bbp p1 p1b vdd vss tgate
xcmbn vcm_s bbn p1 p1b vdd vss tgate
xrefpp refp bbp dp2 dp2b vdd vss tgate
xrefnp refn bbp dn2 dn2b vdd vss tgate
xrefnn refn bbn dp2 dp2b vdd vss tgate
xrefpn refp bbn dn2 dn2b vdd vss tgate
xcsbp topp bbp cs2b
xcsbn topn bbn cs2b

* shared top plates
xtopp topp vcm_in p1e p1eb vdd vss tgate fingers=4
xtopn topn vcm_in p1e p1eb vdd vss tgate fingers=4
xsump topp sump p2e p2eb vdd vss tgate fingers=4
xsumn topn sumn p2e p2eb vdd vss tgate fingers=4

* integrating capacitors and reset
xcip sump x2p ci2
xcin sumn x2n ci2
xrstp sump x2p rst rstb vdd vss tgate
xrstn sumn x2n rst rstb vdd vss tgate

xota sump sumn x2n x2p cmfb2 vbn_tail vbp_casc vbp_dac vcm_out vb_cm p1 p1b p2 p2b vdd vss ota2

* wiring, estimate
cwx2p x2p vss 10f
cwx2n x2n vss 10f
cwsump sump vss 5f
cwsumn sumn vss 5f
.ends integrator2
