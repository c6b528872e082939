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

* step control through the comparator's decision
* The latch nodes hold less charge than ngspice's default chgtol, so their
* truncation error went unchecked and a step of 0.15 ns or more spanned the
* whole regeneration, letting Newton settle a latch in its wrong state.
* A small chgtol restores the check, and bench-only breakpoint sources
* restart the step from 8 to 28 ns after every clock edge, which covers the
* decision and the reset of the latch at every corner.
.options chgtol=1e-16
vbreak1 break1 0 pulse(0 1 {t0+8n} 0.5n 0.5n 1n {period})
vbreak2 break2 0 pulse(0 1 {t0+11n} 0.5n 0.5n 1n {period})
vbreak3 break3 0 pulse(0 1 {t0+14n} 0.5n 0.5n 1n {period})
vbreak4 break4 0 pulse(0 1 {t0+17n} 0.5n 0.5n 1n {period})
vbreak5 break5 0 pulse(0 1 {t0+20n} 0.5n 0.5n 1n {period})
vbreak6 break6 0 pulse(0 1 {t0+23n} 0.5n 0.5n 1n {period})
vbreak7 break7 0 pulse(0 1 {t0+26n} 0.5n 0.5n 1n {period})
rbreak1 break1 0 1meg
rbreak2 break2 0 1meg
rbreak3 break3 0 1meg
rbreak4 break4 0 1meg
rbreak5 break5 0 1meg
rbreak6 break6 0 1meg
rbreak7 break7 0 1meg
vbreak8 break8 0 pulse(0 1 {t0+period/2+8n} 0.5n 0.5n 1n {period})
vbreak9 break9 0 pulse(0 1 {t0+period/2+11n} 0.5n 0.5n 1n {period})
vbreak10 break10 0 pulse(0 1 {t0+period/2+14n} 0.5n 0.5n 1n {period})
vbreak11 break11 0 pulse(0 1 {t0+period/2+17n} 0.5n 0.5n 1n {period})
vbreak12 break12 0 pulse(0 1 {t0+period/2+20n} 0.5n 0.5n 1n {period})
vbreak13 break13 0 pulse(0 1 {t0+period/2+23n} 0.5n 0.5n 1n {period})
vbreak14 break14 0 pulse(0 1 {t0+period/2+26n} 0.5n 0.5n 1n {period})
rbreak8 break8 0 1meg
rbreak9 break9 0 1meg
rbreak10 break10 0 1meg
rbreak11 break11 0 1meg
rbreak12 break12 0 1meg
rbreak13 break13 0 1meg
rbreak14 break14 0 1meg

.control
save v(vdd) v(clk) v(bs) i(vdd) v(fs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 20n 297u
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(vdd) v(clk) v(bs) i(vdd) v(fs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
rusage time
.endc
.end
