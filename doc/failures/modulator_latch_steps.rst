Latch decisions lost to the time step
=====================================

What was seen
-------------
The first runs of the ``modulator`` bench at tt (schematic, DC input of half
full scale) gave the right bitstream mean, but the second integrator swung to
1.4 times the reference where the ideal loop stays below 0.4. Reading x2 at
every decision against the bit that followed showed the comparator deciding
against inputs of up to 250 mV. In the saved waveforms the StrongARM latch
regenerated the right way and then, one or two time steps later, settled in
its other state. At times the set-reset latch changed state while both of
its set inputs were inactive.

Cause
-----
The latch nodes carry a few femtofarads, so their charge stays below
ngspice's default chgtol of 1e-14 C, and the truncation-error check did not
limit the step on them. Steps of 0.15 to 1.3 ns spanned the whole
regeneration, which takes some tens of picoseconds, and Newton converged to
whichever stable state lay nearer its first guess. The same deck with
``trtol=1`` made no wrong decision in 23 cycles but doubled the run time,
and a damped trapezoidal rule (``xmu=0.3``) or the Gear method alone did not
help (scratch runs of 40 us at tt).

Fix
---
The modulator bench sets ``chgtol=1e-16`` and adds bench-only breakpoint
sources every 3 ns from 8 to 28 ns after both clock edges, so the step
restarts small through each decision and each reset. Over 82 us at tt this
left no wrong decision where the default step control gave 10. Over the
whole 304-cycle run, x2 read 10 ns after each rising edge still disagreed with
the next bit in 5 of 287 cycles at tt (up to 250 mV of x2, one of them where
bs changed at the falling edge) and in 12 at ss_cold (up to 137 mV), and in
none at ff_hot, before the breakpoints at the falling edge were added. With
them, the run at tt disagreed in 1 of 287 cycles (47 mV of x2). That last
disagreement is not explained yet. At ss_cold the four runs of the transfer
inputs disagreed in 3 to 16 of 287 cycles, most of them at x2 of +41 to +47 mV
read 10 ns after the rising edge. x2 moves by about a quarter when the second
integrator starts sampling, so the read may not be what the comparator saw,
and the comparator's own offset in the loop was not measured. The bitstream
row was met at every corner in these runs.

The cost is CPU time: one 304-cycle run took 632 to 652 s at tt and 722 to
739 s at ss_cold with nine runs sharing eight cores, and with the breakpoints
at both edges 691 s at tt and 792 to 827 s at ss_cold with five runs sharing
them, against the plan's 10 minutes at ss_cold.

The broad breakpoint windows and the small chgtol were replaced later by
breakpoints only around the comparator's clock edge, whose delay the bench
measures first (see the note on the decision latch flipping in the modulator
bench).
