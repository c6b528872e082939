Comparator offset from its first drawing
========================================

What was seen
-------------
The first drawing of the comparator gave each net a lane of its own above or
below its row. The latch nodes and the outputs, which are cross-coupled and so
reach across the axis, lay on two neighbouring lanes, one above the other. The
offset bench on the extracted comparator (``signoff sim
signoff/girdlesigma.toml comparator_offset --corner tt``) read 0.29 mV,
against 0.04 mV on the schematic. In the extracted netlist latcha carried
0.05 fF more than latchb (17.24 against 17.19 fF), and outp 0.04 fF more than
outn.

Cause
-----
The net on the farther lane had longer stubs and a longer column than its
partner, and its lanes had other neighbours. A copy of the extracted netlist in
which each mirrored pair of wiring capacitances was averaged, run through the
same deck, read -0.03 mV, so differences of 0.05 fF on the latch nodes and
0.04 fF on the outputs were enough to move the switching point by 0.3 mV. A
later drawing showed that a difference of 0.01 fF in the clock's coupling to
the two latch nodes moves it by 0.4 mV.

Fix
---
A crossing pair now takes two lanes, each holding the left part of one net and
the mirrored part of the other, and the nets swap lanes at the axis, one on met2
and the other dipping to met1. The net on met2 above the NMOS row dips to met1
above the PMOS row. The crossover is the only part that is not a mirror image,
so it is kept from clk: the crossing lanes sit furthest from their row with a
supply lane on each side, no column stands on the axis, and the tail is drawn
as two mirrored fingers, each with its own gate contact instead of one shared
contact beside the axis. Without the supply lanes the crossovers coupled clk
0.02 fF more into latchb than into latcha. The latch nodes now differ by
0.02 fF, the clock's coupling to them by 0.3%, and the same bench reads
-0.20 mV, about one step of its tracking loop. What remains comes from the
crossovers, which no mirror-symmetric drawing of a cross-coupled pair can
avoid.
