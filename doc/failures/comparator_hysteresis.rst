Comparator held its previous decision
=====================================

In the first comparator the StrongARM latch nodes drove the NAND set-reset
latch directly. The comparator bench at ss_cold (schematic) decided every
1 mV input wrongly when the decision had to flip the latch (four of the ten
cycles), and it printed no figure because those outputs never moved.

The NAND gate whose output is about to change loads its input with Miller
capacitance, while the other NAND's output is held, so the latch node on the
side of the previous decision falls faster. At 1 mV this outweighs the
input. Two small inverters now buffer each latch node, so both nodes see the
same load in either state. The first inverter has a low threshold, because
the losing node dips to about 0.9 V before the latch resolves. The bench
then shows no errors at tt, ss_cold and ff_hot.
