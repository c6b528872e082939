* Clock generator timing and supply current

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
* The estimate counts 32 units on p1, 24 on p1e and p2e, 19 on p2 and 18 on each of dp2 and dn2.
xl1 level level p1 p1b vdd 0 tgate fingers=32
xl1e level level p1e p1eb vdd 0 tgate fingers=24
xl2 level level p2 p2b vdd 0 tgate fingers=19
xl2e level level p2e p2eb vdd 0 tgate fingers=24
xldp level level dp2 dp2b vdd 0 tgate fingers=18
xldn level level dn2 dn2b vdd 0 tgate fingers=18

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
