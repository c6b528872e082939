CPU time of the modulator run
=============================

What was seen
-------------
With ota1 extracted, one 304-cycle run of the ``modulator`` bench at ss_cold
took 1517 s of ngspice analysis time in a full sign-off run (eight runs and
more sharing eight cores), against 500 to 600 s with ota1's schematic and a
budget of 300 s for the run alone. Eight such runs would have taken CI past
its 150 CPU-minutes.

Cause
-----
Two things multiplied. The extraction gives one device for every gate
finger, so ota1 alone had 259 of the 415 MOS devices in the
modulator, and device evaluation is about three quarters of the analysis
time. The breakpoint windows from 8 to 28 ns after both clock edges cost
about 450 of the 590 time points of each cycle.

Fix
---
- ota1 is drawn with fewer, wider fingers where its matching does not need
  them (tail, input pair, PMOS cascodes, the common-mode switches), which
  brings it to 207 devices (see the layout of the first OTA).
- The bench places breakpoints only around the comparator's clock edge (see
  the note on the decision latch flipping in the modulator bench), and uses
  the KLU solver.

Full 304-cycle runs at ss_cold, ota1 extracted, printed by ``rusage time``.
Every run but the last row's shared the eight cores with three to seven other
ngspice runs.

==========================================================  ==============  =============
Bench                                                       Time points     Analysis time
==========================================================  ==============  =============
breakpoint windows at both edges, 259 devices               180,161         1328 s
the same with KLU                                           180,218         1153 s
breakpoints at the measured edge, 259 devices, KLU          80,719          418 s
adopted bench, 207 devices, KLU (ss_cold, tt, ff_hot)                       365 to 386 s
adopted bench with the step capped at 10 ns, CI, 8 runs                     402 to 445 s
the same at ss_cold, run alone                                              389 s
==========================================================  ==============  =============

The run alone is still over the 300 s asked for. The whole ``.ci/run`` took
126.7 CPU-minutes (1016 s of wall time on eight cores), under its 150.

Reference with tight steps
--------------------------
Both step controls were restarted from the node voltages of the adopted
bench at the start of cycle 20 (after reset) and run for 110 cycles, with
the SPARSE solver because KLU does not take ``.ic`` on every node. The
reference adds ``trtol=1``, a maximum step of 1 ns and breakpoints every
0.0625 ns from 3 ns before to 2.5 ns after the comparator's edge (174,275
time points against 24,027).

The bitstreams agree for the first 42 cycles. x1 agrees within 0.15 mV at
every decision, but x2 drifts apart by about 0.07 mV a cycle, and at cycle 42
x2 was +0.77 mV in the bench and -2.34 mV in the reference, so the two
decisions differ there and the bit patterns part. Both runs have 81 ones in
109 cycles. The agreement over 100 cycles asked for is therefore not shown,
and it stays open in the pending list with these figures.
