second integrator released from reset
* x1 held at zero, y alternating, reset released in phase 1 of cycle 8
.param period={1/1.024e6} t0=20n
.param release={t0+8.25*period}

.include design/capacitor_arrays.sp
.include design/integrator2.sp

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbias_supply bias_supply 0 2.5
ibias bias_supply ibias 1u
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source refp 100
rrefn refn_source refn 100

* bench-only x1 at the first OTA's output common mode, through 1 kOhm
bx1 x1_source 0 v = v(vcm_out)
rx1p x1_source x1p 1k
rx1n x1_source x1n 1k

* clock through a kit buffer
vclk clk_source 0 pulse(0 {vdd} {t0} 2n 2n {period/2-2n} {period})
xclkbuf clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rrst rst_source rst 1k

* decision alternating every cycle, changing in phase 1, so x2 stays within one DAC step of zero
vy y_source 0 pulse(0 {vdd} {t0+0.25*period} 2n 2n {period-2n} {2*period})
ry y_source y 1k

xbias ibias refp refn vbn_tail1 vbn_tail2 vbp_casc vbp_dac vb_cm vcm_in vcm_out vcm
+ vdd 0 bias
xclkgen clk rst y p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp dp2 dp2b dn2 dn2b vdd 0 clkgen
xint2 x1p x1n refp refn vcm vcm_in x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp2 dp2b dn2 dn2b rst vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm vdd 0 integrator2
ccmp_p x2p 0 20f
ccmp_n x2n 0 20f

* release instant for the measurement script
vrelease release 0 {release}

* Replicas of the pair and the NMOS cascodes at copies of their terminal
* voltages give vdsat, because a drawn ota2 is extracted with renumbered devices.
brgp rgp 0 v = v(xint2.sump)
brgn rgn 0 v = v(xint2.sumn)
brtail rtail 0 v = v(xint2.xota.tail)
brdp rdp 0 v = v(xint2.xota.dp)
brdn rdn 0 v = v(xint2.xota.dn)
brcasc rcasc 0 v = v(xint2.xota.casc_gate)
broutp routp 0 v = v(x2n)
broutn routn 0 v = v(x2p)
xrinp rdn rgp rtail 0 sky130_fd_pr__nfet_01v8 w=18 l=2.5 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
xrinn rdp rgn rtail 0 sky130_fd_pr__nfet_01v8 w=18 l=2.5 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
xrcnp routp rcasc rdp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrcnn routn rcasc rdn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

.control
save v(release) v(p1e) v(p2e) v(xint2.xota.tail) v(xint2.xota.dp) v(xint2.xota.dn) v(x2p) v(x2n)
+ @m.xrinp.msky130_fd_pr__nfet_01v8[vdsat] @m.xrinn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrcnp.msky130_fd_pr__nfet_01v8[vdsat] @m.xrcnn.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xint2.sump) v(xint2.sumn) v(vcm_in)
set wr_singlescale
set wr_vecnames
tran 10n 31.6u

* drain-source and saturation voltages of the pair and the NMOS cascodes
* The OTA's outp is x2n, because the integrator feeds its positive input from the positive path.
let vds_inp = v(xint2.xota.dn) - v(xint2.xota.tail)
let vds_inn = v(xint2.xota.dp) - v(xint2.xota.tail)
let vds_cnp = v(x2n) - v(xint2.xota.dp)
let vds_cnn = v(x2p) - v(xint2.xota.dn)
let vdsat_inp = @m.xrinp.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_inn = @m.xrinn.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_cnp = @m.xrcnp.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_cnn = @m.xrcnn.msky130_fd_pr__nfet_01v8[vdsat]
let sum_cm = (v(xint2.sump) + v(xint2.sumn))/2 - v(vcm_in)
let x2 = v(x2p) - v(x2n)
wrdata ota2_reset.txt v(release) v(p1e) v(p2e) vds_inp vds_inn vdsat_inp vdsat_inn
+ vds_cnp vds_cnn vdsat_cnp vdsat_cnn sum_cm x2
.endc
.end
