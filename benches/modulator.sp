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

* breakpoint train through the comparator's decision window
* The latches regenerate within a nanosecond. With ngspice's default step
* control a step of about 1 ns spanned the decision and Newton settled a
* latch in its other state, so these bench-only sources force short steps
* from 8 to 28 ns after every rising clock edge, the decision window at
* every corner.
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

.control
save v(vdd) v(clk) v(bs) i(vdd) v(fs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 20n 297u
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(vdd) v(clk) v(bs) i(vdd) v(fs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
