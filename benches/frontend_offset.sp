first integrator offset in the calibration configuration
* cal_short high, y alternating, trim stepped through codes after the drift window
.param period={1/1.024e6} t0=20n
.param first={t0+6*period}

* converting operating point, which the model bench sets
.param out1_ic=1.0 summing_ic=0.787 cmfb1_ic=0.768

.include design/capacitor_arrays.sp
.include design/integrator1.sp

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbias_supply bias_supply 0 2.5
ibias bias_supply ibias 1u
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source refp 100
rrefn refn_source refn 100
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source inp 1k
rinn inn_source inn 1k

* clock through a kit buffer
vclk clk_source 0 pulse(0 {vdd} {t0} 2n 2n {period/2-2n} {period})
xclkbuf clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* Reset stays low. It would leave the summing nodes at vcm_out, 0.1 to 0.3 V
* above vcm_in, and x1's common mode then stays 10 to 25 mV off for tens of
* cycles while they creep back.
vrst rst_source 0 0
rrst rst_source rst 1k
vcal cal_source 0 {vdd}
rcal cal_source cal_short 1k

* decision alternating every cycle, so the reference adds nothing over two cycles
vy y_source 0 pulse(0 {vdd} {t0+5n} 2n 2n {period-2n} {2*period})
ry y_source y 1k

* trim codes stepped in the hold phase of cycles 8 to 10, up to three slots a phase
* Phase 1 holds x1 with no charge moving, so a code change settles within a
* slot and the summing nodes show the offset of each code against code 16.
* The slots hold 0, 31, 15 in cycle 8, then 17, 1, 2, then 4, 8, and every
* phase 2 runs at code 16. The first slot starts a quarter period into phase 1,
* because the summing nodes still settle by 0.1 to 0.2 mV before that at ss_cold,
* with opposite signs in alternate cycles.
.param slot={0.08*period} first_slot={0.24*period}
.param sa0={t0+8*period+first_slot} sa1={sa0+slot} sa2={sa1+slot} sa3={sa2+slot}
.param sb0={t0+9*period+first_slot} sb1={sb0+slot} sb2={sb1+slot} sb3={sb2+slot}
.param sc0={t0+10*period+first_slot} sc1={sc0+slot} sc2={sc1+slot}
.param edge=2n
vtrim4 trim4_source 0 pwl(0 {vdd} {sa0} {vdd} {sa0+edge} 0 {sa1} 0 {sa1+edge} {vdd}
+ {sa2} {vdd} {sa2+edge} 0 {sa3} 0 {sa3+edge} {vdd} {sb1} {vdd} {sb1+edge} 0
+ {sb3} 0 {sb3+edge} {vdd} {sc0} {vdd} {sc0+edge} 0 {sc2} 0 {sc2+edge} {vdd})
vtrim3 trim3_source 0 pwl(0 0 {sa1} 0 {sa1+edge} {vdd} {sa3} {vdd} {sa3+edge} 0
+ {sc1} 0 {sc1+edge} {vdd} {sc2} {vdd} {sc2+edge} 0)
vtrim2 trim2_source 0 pwl(0 0 {sa1} 0 {sa1+edge} {vdd} {sa3} {vdd} {sa3+edge} 0
+ {sc0} 0 {sc0+edge} {vdd} {sc1} {vdd} {sc1+edge} 0)
vtrim1 trim1_source 0 pwl(0 0 {sa1} 0 {sa1+edge} {vdd} {sa3} {vdd} {sa3+edge} 0
+ {sb2} 0 {sb2+edge} {vdd} {sb3} {vdd} {sb3+edge} 0)
vtrim0 trim0_source 0 pwl(0 0 {sa1} 0 {sa1+edge} {vdd} {sa3} {vdd} {sa3+edge} 0
+ {sb0} 0 {sb0+edge} {vdd} {sb2} {vdd} {sb2+edge} 0)
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xbias ibias refp refn vbn_tail1 vbn_tail2 vbp_casc vbp_dac vb_cm vcm_in vcm_out vcm
+ vdd 0 bias
xclkgen clk rst y p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp dp2 dp2b dn2 dn2b vdd 0 clkgen
xint1 inp inn refp refn vcm vcm_in x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp2 dp2b dn2 dn2b rst cal_short vbn_tail1 vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 vdd 0 integrator1
* Cs2a with its switches loads x1 as integrator2 does. The rest of integrator2
* does not act on x1, and leaving it out nearly halves the run.
xx1p x1p bap p1 p1b vdd 0 tgate fingers=3
xx1n x1n ban p1 p1b vdd 0 tgate fingers=3
xshort bap ban p2 p2b vdd 0 tgate fingers=2
xcsap topp2 bap cs2a
xcsan topn2 ban cs2a
xtop2p topp2 vcm_in p1e p1eb vdd 0 tgate fingers=4
xtop2n topn2 vcm_in p1e p1eb vdd 0 tgate fingers=4

* The offsets are tenths of a millivolt on nodes near 1 V, so the relative
* tolerance is tightened threefold.
.options reltol=3e-4 klu

* Start the integrator near its converting operating point. The window
* opens six cycles later, because a mismatch sample's own common-mode offset,
* which the initial conditions do not hold, settles by about a third a cycle.
.ic v(x1p)={out1_ic} v(x1n)={out1_ic} v(xint1.sump)={summing_ic} v(xint1.sumn)={summing_ic}
+ v(xint1.cmfb1)={cmfb1_ic}

* window start for the measurement script
vfirst first 0 {first}

.control
save v(first) v(clk) v(x1p) v(x1n) v(xint1.sump) v(xint1.sumn)
set wr_singlescale
set wr_vecnames
tran 10n 12u
wrdata frontend_offset.txt v(first) v(clk) v(x1p) v(x1n) v(xint1.sump) v(xint1.sumn)
rusage time
.endc
.end
