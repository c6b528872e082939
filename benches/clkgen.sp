* Clock generator timing and supply current

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* group eight switch units
.subckt load8 en enb level vdd vss
x1 level level en enb vdd vss tgate
x2 level level en enb vdd vss tgate
x3 level level en enb vdd vss tgate
x4 level level en enb vdd vss tgate
x5 level level en enb vdd vss tgate
x6 level level en enb vdd vss tgate
x7 level level en enb vdd vss tgate
x8 level level en enb vdd vss tgate
.ends load8

* supply the generator apart from the buffers and loads
vgen vdd_gen 0 {vdd}
vsup vdd 0 {vdd}
vlevel level 0 0.9

* drive clock, decision and reset through kit buffers
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 487.28n 976.5625n)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vy y_src 0 pulse(0 {vdd} 140n 1n 1n 975.5625n 1953.125n)
xybuf y_src 0 0 vdd vdd y sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 {vdd} 3200n {vdd} 3201n 0)
xrstbuf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

xdut clk rst y p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp dp2 dp2b dn2 dn2b vdd_gen 0 clkgen

* load with the switches of both integrators and both common-mode loops
* The estimate counts 32 units on p1, 24 on p1e and p2e, 19 on p2 and 6 on each of dp2 and dn2.
xl1a p1 p1b level vdd 0 load8
xl1b p1 p1b level vdd 0 load8
xl1c p1 p1b level vdd 0 load8
xl1d p1 p1b level vdd 0 load8
xl1ea p1e p1eb level vdd 0 load8
xl1eb p1e p1eb level vdd 0 load8
xl1ec p1e p1eb level vdd 0 load8
xl2a p2 p2b level vdd 0 load8
xl2b p2 p2b level vdd 0 load8
xl2c level level p2 p2b vdd 0 tgate
xl2d level level p2 p2b vdd 0 tgate
xl2f level level p2 p2b vdd 0 tgate
xl2ea p2e p2eb level vdd 0 load8
xl2eb p2e p2eb level vdd 0 load8
xl2ec p2e p2eb level vdd 0 load8
xldp1 level level dp2 dp2b vdd 0 tgate
xldp2 level level dp2 dp2b vdd 0 tgate
xldp3 level level dp2 dp2b vdd 0 tgate
xldp4 level level dp2 dp2b vdd 0 tgate
xldp5 level level dp2 dp2b vdd 0 tgate
xldp6 level level dp2 dp2b vdd 0 tgate
xldn1 level level dn2 dn2b vdd 0 tgate
xldn2 level level dn2 dn2b vdd 0 tgate
xldn3 level level dn2 dn2b vdd 0 tgate
xldn4 level level dn2 dn2b vdd 0 tgate
xldn5 level level dn2 dn2b vdd 0 tgate
xldn6 level level dn2 dn2b vdd 0 tgate

* load the comparator clock with the comparator
xcmp level level clk_cmp cmp_p cmp_n vdd 0 comparator

.tran 0.1n 8000n 0 0.2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata clkgen.txt v(vdd_gen) i(vgen) v(clk) v(y) v(rst) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(clk_cmp) v(dp2) v(dp2b) v(dn2) v(dn2b)
.endc

.end
