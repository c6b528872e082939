* Labelled test block
.subckt labels a b vdd vss

* IC 0.5, L 0.5
xone a b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair, IC 2.0, L 2: a note after the label
xtwo a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+ nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthree b a vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* upper device in triode, L 1
xfour a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lower device, IC 0.25, L 0.5
xfive b a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

xsix a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IC 1.0, L 0.5
xres a b vss sky130_fd_pr__res_high_po w=0.35 l=20
xseven a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends labels
