Offset bench read before the front end settled
==============================================

What was seen
-------------
The offset bench (``benches/frontend_offset.sp``) released reset in cycle 1,
read its drift window in cycles 2 to 4 and its trim slots in cycles 5 to 7.
Rerun without mismatch with the window and slots 60 cycles later, the same
deck gave another front end:

=============================  =================================  ==================================
Corner                         Read in cycles 2 to 7              Read 60 cycles later
=============================  =================================  ==================================
ss, 1.62 V, 85 C               offset 48.6 mV, bits 3.50 4.57     offset -0.003 mV, bits 1.09 2.14
                               7.34 11.65 20.29 mV                4.33 8.61 17.15 mV
ss_cold                        offset -0.15 mV, bits 0.91 1.60    offset -0.004 mV, bits 0.22 0.91
                               3.17 5.96 11.55 mV                 2.80 5.50 10.78 mV
=============================  =================================  ==================================

The model's offset rows, its trim steps and the trim reach all rested on the
first reading. The whole modulator converts half scale within 0.78% of full
scale at ss, 1.62 V, 85 C, so the 48.6 mV was not in the circuit.

Cause
-----
Reset shorts Ci1 and leaves the summing nodes at vcm_out, 0.1 to 0.3 V above
the vcm_in that they hold while converting. Their common mode then moves by
charge sharing with Cs1 over several cycles, and x1's common mode follows. In
cycles 2 to 7, x1's common mode was still 0.1 to 0.45 V low, with the cascodes
and the pair at another operating point. A run of the same deck for 80 us at
ss, 1.62 V, 85 C (``signoff sim`` on a copy of the deck that saves more nodes)
showed x1's common mode at 0.43 to 0.52 V in cycles 1 to 5 against 0.89 V at
the end, 25 mV below vcm_out at cycle 15, and within 1 mV of its final value
from cycle 40 on. vcm_out and vb_cm, which the refresh capacitors load every
phase, took 20 to 30 cycles to settle as well.

The low bits at ss_cold were a reading fault of their own. The summing nodes
still settled from the phase change at 0.17 of a period, where the first slot
began, by +0.13 mV in odd cycles and -0.08 mV in even ones. Bits 0 and 1 are
read in the cycle after code 0, so they carried the difference of 0.2 mV,
and the settled deck gave 0.22 and 0.91 mV instead of about 0.6 and 1.2 mV.
From 0.25 of a period on, the summing nodes moved by less than 0.01 mV.

Fix
---
The bench keeps reset low and starts both integrators at their converting
operating point with ``.ic``: the outputs at vcm_out plus each cmfb node's
distance from vb_cm, the summing nodes at vcm_in and the cmfb nodes where the
OTA holds its outputs. The model bench reads vcm_out, vcm_in and vb_cm from the
first nanosecond of the offset deck itself, because a mismatch sample's draws
follow the order of the devices in a deck, and each cmfb node's distance from
vb_cm from ``benches/converting_op.sp``, which holds both OTAs with the sizing
report's servo. What remains of a sample's own common-mode offset settles by
about 0.7 a cycle, so the drift window moved to cycles 6 to 8 and the slots to
cycles 8 to 10. The first slot now begins at 0.24 of a period, with slots of
0.08 of a period. The bench prints ``x1_cm_error_mv``, the largest distance of
x1's common mode over the window and slots from its mean in cycles 11 and 12,
and the project's rows hold it to 10 mV wherever the bench runs.

Each sample now runs 12 us instead of 7.25 us, and two short decks more. To
pay for that, the bench keeps only Cs2a with its switches as x1's load and
leaves the rest of integrator2 out, because it does not act on x1. In one run
at tt without mismatch, side by side, the offset and trim bits agreed within
4 uV and 0.5% with the whole integrator2, and the deck took 24.0 s of analysis
against 42.6 s.

With the earlier start at the bias's own vcm_out and vb_cm, and without the
summing nodes' initial conditions, x1's common mode was still 6 to 16 mV from
its 80 us value in cycles 2 to 7 at ss_cold. With initial conditions taken
from a separate operating-point deck alone, a sample's summing nodes started
up to 30 mV off, because that deck drew other mismatch values, and the
common-mode error at the window reached 9.4 mV in four samples at ss_cold.

In the CI run of commit 223d58f the settled bench gave these means over 30
samples at each corner:

==========================  ===================================  ==========================
Corner                      Trim bits 0 to 4 (mV)                x1's common-mode error,
                                                                 worst (mV)
==========================  ===================================  ==========================
tt                          1.00 1.96 4.06 8.07 16.13            3.83
ss_cold                     0.57 1.18 2.77 5.38 11.05            4.81
ff_hot                      1.28 2.46 5.15 10.20 20.42           1.96
ss, 1.62 V, 85 C            1.07 2.03 4.31 8.52 17.12            2.83
==========================  ===================================  ==========================

The offsets at code 16 had a standard deviation of 0.56 to 0.59 mV and a
worst of 1.36 mV, against 0.91 to 1.28 mV and 2.59 mV read in the first cycles.
