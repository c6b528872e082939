girdlesigma modulator with a DC input
.param vin_fs=0.5 vin_cm=0.9
.param period={1/1.024e6} t0=20n

.include design/capacitor_arrays.sp
.include design/integrator1.sp
.include design/integrator2.sp
.include design/girdlesigma.sp

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbias_supply bias_supply 0 2.5
ibias bias_supply ibias 1u

* differential input through 1 kOhm sources
vinp inp_source 0 {vin_cm + 0.4*vin_fs}
vinn inn_source 0 {vin_cm - 0.4*vin_fs}
rinp inp_source inp 1k
rinn inn_source inn 1k

* bench reference
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source refp 100
rrefn refn_source refn 100

* clock through a kit buffer, reset released in phase 1 of cycle 16
vclk clk_source 0 pulse(0 {vdd} {t0} 2n 2n {period/2-2n} {period})
xclkbuf clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_source 0 pwl(0 {vdd} {t0+16.25*period} {vdd} {t0+16.25*period+2n} 0)
rrst rst_source rst 1k

* calibration off, trim at mid-code
vcal cal_short 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

cbs bs 0 50f
cvcm vcm 0 1p

xdut vdd 0 inp inn refp refn vcm ibias clk rst cal_short trim4 trim3 trim2 trim1 trim0 bs
+ girdlesigma

* input level for the measurement script
vfs fs 0 {vin_fs}

* bench-only step control around the comparator's decision
* A step that spans the rise of clk_cmp lets Newton settle the StrongARM in
* either state, because the truncation error of its femtofarad nodes stays
* inside tolerance. Breakpoints every 0.25 ns from 1.5 ns before to 2.5 ns
* after that edge keep the step under 0.1 ns there. The edge's delay
* changes with the corner, so a short run measures it first. The edge follows
* a slow RC ramp in the clock generator, and in cycles with steps of up to
* 2 ns before it the edge came up to 2.6 ns early, ahead of the fine
* breakpoints, so breakpoints every 0.5 ns start 3.5 ns before it. A step of more
* than 10 ns in the quiet part of a cycle once let the set-reset latch flip,
* so the conversion run caps the step there. A step of about 0.5 ns across the
* fall of the clock buffer's output let the StrongARM swap its held nodes while
* clk_cmp was still high, so breakpoints every 0.25 ns also cover the first
* 3 ns after the clock source starts to fall.
.param tdecide=24n
.options klu
vstep0 step0 0 pulse(0 1 {t0+tdecide-3.5n} 0.5n 0.5n 0.5n {period})
vstep1 step1 0 pulse(0 1 {t0+tdecide-1.5n} 0.25n 0.25n 0.25n {period})
vstep2 step2 0 pulse(0 1 {t0+tdecide-0.5n} 0.25n 0.25n 0.25n {period})
vstep3 step3 0 pulse(0 1 {t0+tdecide+0.5n} 0.25n 0.25n 0.25n {period})
vstep4 step4 0 pulse(0 1 {t0+tdecide+1.5n} 0.25n 0.25n 0.25n {period})
vstep5 step5 0 pulse(0 1 {t0+period/2+0.25n} 0.25n 0.25n 0.25n {period})
vstep6 step6 0 pulse(0 1 {t0+period/2+1.25n} 0.25n 0.25n 0.25n {period})
vstep7 step7 0 pulse(0 1 {t0+period/2+2.25n} 0.25n 0.25n 0.25n {period})
rstep0 step0 0 1meg
rstep1 step1 0 1meg
rstep2 step2 0 1meg
rstep3 step3 0 1meg
rstep4 step4 0 1meg
rstep5 step5 0 1meg
rstep6 step6 0 1meg
rstep7 step7 0 1meg

.control
* measure the comparator clock's delay after t0 in the first cycle
* A stop time that is a whole number of maximum steps ends in a step too small
* for ngspice, so the two differ.
save v(vdd) v(xdut.clk_cmp)
tran 0.1n 70n 0 0.03n
let half = v(vdd)[0] / 2
let crossing = -1
meas tran crossing when v(xdut.clk_cmp)=$&half rise=1

* run the conversion with the breakpoints on that edge
if crossing > 30e-9 and crossing < 70e-9
  let delay = crossing - 20e-9
  echo comparator clock $&delay s after the clock source
  alterparam tdecide = $&delay
  reset
  save v(vdd) v(clk) v(bs) i(vdd) v(fs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.clk_cmp)
  tran 20n 297u 0 10n
  set wr_singlescale
  set wr_vecnames
  wrdata modulator.txt v(vdd) v(clk) v(bs) i(vdd) v(fs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.clk_cmp)
else
  echo error: no comparator clock edge in the first cycle
end
rusage time
.endc
.end
