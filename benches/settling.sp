first integrator settling at the worst step
* u = -0.5 of full scale with y forced to 1, so |u - y| = 1.5
.param period={1/1.024e6} t0=20n stretch=0
.param step_start={t0+20.5*period}

.include design/capacitor_arrays.sp
.include design/integrator1.sp
.include design/integrator2.sp

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbias_supply bias_supply 0 2.5
ibias bias_supply ibias 1u
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source refp 100
rrefn refn_source refn 100
vinp inp_source 0 0.7
vinn inn_source 0 1.1
rinp inp_source inp 1k
rinn inn_source inn 1k

* clock through a kit buffer; the stretched run holds phase 2 after the step
vclk clk_pulse 0 pulse(0 {vdd} {t0} 2n 2n {period/2-2n} {period})
bclk clk_source 0 v = v(clk_pulse) * ((stretch > 0.5 && time > step_start + period/2 - 10n) ? 0 : 1)
xclkbuf clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_source 0 pwl(0 {vdd} {t0+20.25*period} {vdd} {t0+20.25*period+2n} 0)
rrst rst_source rst 1k
vy y 0 {vdd}
vcal cal_short 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xbias ibias refp refn vbn_tail1 vbn_tail2 vbp_casc vbp_dac vb_cm vcm_in vcm_out vcm
+ vdd 0 bias
xclkgen clk rst y p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp dp2 dp2b dn2 dn2b vdd 0 clkgen
xint1 inp inn refp refn vcm vcm_in x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp2 dp2b dn2 dn2b rst cal_short vbn_tail1 vbp_casc vbp_dac vcm_out vb_cm
+ trim4 trim3 trim2 trim1 trim0 vdd 0 integrator1
xint2 x1p x1n refp refn vcm vcm_in x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp2 dp2b dn2 dn2b rst vbn_tail2 vbp_casc vbp_dac vcm_out vb_cm vdd 0 integrator2
ccmp_p x2p 0 20f
ccmp_n x2n 0 20f

* step start for the measurement script
vstep step 0 {step_start}

* With the default truncation-error tolerance the step grew through the slow
* tail of the settling, and the error came out at a third of what this
* tolerance gives.
.options trtol=1

.control
save v(step) v(p2e) v(x1p) v(x1n) v(x2p) v(x2n)
set wr_singlescale
set wr_vecnames
tran 10n 21.5u
wrdata settling_fast.txt v(step) v(p2e) v(x1p) v(x1n) v(x2p) v(x2n)
alterparam stretch=1
reset
tran 10n 31u
wrdata settling_slow.txt v(step) v(p2e) v(x1p) v(x1n) v(x2p) v(x2n)
.endc
.end
