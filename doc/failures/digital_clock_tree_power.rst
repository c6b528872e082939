Clock tree of the digital top
=============================

The first routed digital top drew 14.80 uW after calibration at 1.024 MHz
(`make flow`, typical Liberty, activity of the gate-level run). A third of it,
4.84 uW, was the clock network. Clock tree synthesis had built every tree
from sky130_fd_sc_hd__clkbuf_16 cells, the default buffer list's strongest,
and added dummy loads to balance the trees. About 300 flip-flops at a
976 ns period need neither the drive nor the skew.

The flow now passes its own arguments to clock tree synthesis: clkbuf_2 and
clkbuf_4 only, and no dummy loads. On a copy of the same commit the power
fell to 12.23 uW at 1.024 MHz and 3.06 uW at 256 kHz, the hold slack at the
fast corner rose from 0.10 to 0.13 ns, and the cells fell from 1691 to 1680.
Leaving out the dummy loads alone gave 14.39 uW.
