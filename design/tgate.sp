* Transmission gate

.subckt tgate a b en enb vdd vss fingers=1

* Wider switches set fingers, one 10/20 um pair a finger, so a switch stays
* one device of each kind in simulation.

* switch, min L, 10 um a finger with the pfet for about 80 kOhm at mid-rail, ss and -40 C
xn a en b vss sky130_fd_pr__nfet_01v8 w={10*fingers} l=0.15 nf={fingers}
+ ad={2.9*fingers} as={2.9*fingers} pd={20.58*fingers} ps={20.58*fingers}
* switch, min L, twice the nfet width
* The well stays at vdd because an off input switch can see 0.9 V across it,
* which would forward-bias a drain junction of a well tied to either terminal.
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={20*fingers} l=0.15 nf={fingers}
+ ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers}

.ends tgate
