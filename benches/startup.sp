girdlesigma start-up from a supply ramp
.param period={1/1.024e6} t0=20n ramp=10u

.include design/capacitor_arrays.sp
.include design/integrator1.sp
.include design/integrator2.sp
.include design/girdlesigma.sp

* supply, reference and input come up together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_source 0 pwl(0 0 {ramp} 1.3)
vrefn refn_source 0 pwl(0 0 {ramp} 0.5)
rrefp refp_source refp 100
rrefn refn_source refn 100
vin in_source 0 pwl(0 0 {ramp} 0.9)
rinp in_source inp 1k
rinn in_source inn 1k

* bench current present from the start
vbias_supply bias_supply 0 2.5
ibias bias_supply ibias 1u

* clock buffer on the ramping supply; reset held for 20 us
vclk clk_source 0 pulse(0 {vdd} {t0} 2n 2n {period/2-2n} {period})
xclkbuf clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vrst rst_source 0 pwl(0 0 {ramp} {vdd} 20u {vdd} {20u+2n} 0)
rrst rst_source rst 1k
vcal cal_short 0 0
vtrim4 trim4 0 pwl(0 0 {ramp} {vdd})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

cbs bs 0 50f
cvcm vcm 0 1p

xdut vdd 0 inp inn refp refn vcm ibias clk rst cal_short trim4 trim3 trim2 trim1 trim0 bs
+ girdlesigma

.control
save v(vdd) v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm_out)
tran 20n 60u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm_out)
.endc
.end
