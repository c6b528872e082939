* Transmission gate unit

.subckt tgate a b en enb vdd vss

* switch, min L, 10 um with the pfet for about 80 kOhm at mid-rail, ss and -40 C
xn a en b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* switch, min L, twice the nfet width
* The well stays at vdd because an off input switch can see 0.9 V across it,
* which would forward-bias a drain junction of a well tied to either terminal.
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends tgate
