Decision latch flipping at the falling clock edge
=================================================

What was seen
-------------
In the modulator bench at ss_cold (schematic), 5 of the 256 counted cycles
took a decision that disagreed with x2 read at the comparator's own clock
edge, against x2 of 29 to 108 mV. In four of them one accepted time step of
0.3 to 0.6 ns spanned the whole fall of the clock buffer's output, and the
StrongARM latch swapped its nodes inside that step while clk_cmp was still
high. In the fifth the set-reset latch changed state 174 ns after the falling
edge, in a quiet 12 ns step with both set inputs inactive.

Cause
-----
Windows of cycles 48 and 122 were rerun from every node voltage saved 250 ns
before the falling edge, once with the bench's own step control and once with
a maximum step of 0.05 ns. Neither flipped, while the full run, which reached
the same state through another step history, did. The flip therefore comes
from the integration and not from the circuit. Without the breakpoint sources
the latch regenerates the right way and flips one step later while its nodes
ring from step to step, which is the trapezoidal rule carrying a capacitor's
current into the next step on a node of a few femtofarads.

Attempts
--------
Full 304-cycle runs at ss_cold, 0.2 ns edges on the clock source, no
breakpoint sources. Scratch runs outside the project's configuration.

============================================  ===============  =============
Integration                                   Wrong decisions  Analysis time
============================================  ===============  =============
trapezoidal                                   30               246 s
trapezoidal, chgtol=1e-16                     23               429 s
Gear, second order                            12               372 s
backward Euler (method=gear, maxord=1)        0                1038 s
============================================  ===============  =============

Backward Euler also gave no wrong decision at tt (1184 s). It doubles the
committed bench's cost, so the committed bench keeps its breakpoint sources
and the flip stays open in the pending list.
