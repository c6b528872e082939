* Transmission gate on-resistance

vsup vdd 0 {vdd}

* measure one Cs1 switch of eight units
vlevel sa 0 0.9
vdrop sa sb_sense 10m
vsingle sb_sense sb 0
xs sa sb vdd 0 vdd 0 tgate fingers=8

* chain the bottom-plate and top-plate switches, as Cs1 sees them
echain ca 0 sa 0 1
vchaindrop ca cb_sense 10m
vchain cb_sense cb 0
xb ca cmid vdd 0 vdd 0 tgate fingers=8
xt cmid cb vdd 0 vdd 0 tgate fingers=8

* measure Cs1 as eight kit units of 0.25 pF
vcap cap_in 0 dc 0 ac 1
vcapsense cap_in cap 0
xc1 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc4 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc5 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc6 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc7 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc8 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.control
set wr_singlescale
set wr_vecnames

* sweep the common level
dc vlevel 0.4 1.4 0.005
wrdata tgate_dc.txt v(sa) v(sb) i(vsingle) v(ca) v(cb) i(vchain)

* measure the capacitor
ac lin 1 1meg 1meg
wrdata tgate_cap.txt v(cap_in) i(vcapsense)
.endc

.end
