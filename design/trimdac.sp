* Trim DAC
.subckt trimdac xp xn trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vbp_dac vdd

* Each bit's units are the fingers of one device, 2 um wide each.

* bit 4, 16 units
* IC 1.6, L 4
xu4 d4 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
* switches, IC 2.1 when on, L 0.15
xsp4 xp trimb4 d4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 xn trim4 d4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
* IC 1.6, L 4
xu3 d3 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
* switches, IC 1.0 when on, L 0.15
xsp3 xp trimb3 d3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 xn trim3 d3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
* IC 1.6, L 4
xu2 d2 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* switches, IC 0.52 when on, L 0.15
xsp2 xp trimb2 d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 xn trim2 d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
* IC 1.6, L 4
xu1 d1 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* switches, IC 0.26 when on, L 0.15
xsp1 xp trimb1 d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 xn trim1 d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
* IC 1.6, L 4
xu0 d0 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches, IC 0.13 when on, L 0.15
xsp0 xp trimb0 d0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn0 xn trim0 d0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed unit, balancing code 16
* IC 1.6, L 4
xufix xn vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trimdac
