First OTA's common mode at the edge of the start-up window
==========================================================

What was seen
-------------
The ``startup`` bench at ff_hot, with ota1's extracted layout, gave 29.55 us
against the 40 us row before ota2 was given its tail-following cascode gate,
with the common mode of x1 23.9 mV from vcm_out in the last ten cycles
against the row's 25 mV window. The same bench after the change gave no
figure. x1's common mode crossed 25 mV at 38.6, 39.6, 55.2, 56.2 and 58.1 us,
so no ten settled cycles remained before the record ends at 60 us.

=====================================  ===========  ========================
Run (``startup``)                      Start-up     Worst of last 10 cycles
=====================================  ===========  ========================
ff_hot, extracted ota1, before         29.55 us     23.9 mV
ff_hot, extracted ota1, after          no figure    outside 25 mV
ff_hot, ota1 schematic, after          4.16 us      17.6 mV
tt, extracted ota1, after              1.24 us      8.9 mV
=====================================  ===========  ========================

The runs were made with ``signoff sim signoff/girdlesigma.toml startup
--corner CORNER``, and ``--schematic`` for the schematic of ota1.

Cause
-----
While the modulator converts at ff_hot, x1's common mode at the end of phase
1 sits 19 to 27 mV above vcm_out, with a mean of 22.1 mV before the change
and 23.0 mV after it over the cycles after 30 us, against about 8 mV at the
end of reset. It follows the bitstream from cycle to cycle by 3 to 4 mV
either way, so the row is decided by the pattern of the last cycles. x2's
common mode stays within 13 mV after 30 us in both runs.

No trace of the change to ota2 was found in ota1's common-mode loop. Two
probe runs of the same deck with the bias lines saved gave vbp_dac at 1041.8
mV, ota1's cmfb node at 1063.4 mV, vb_cm at 1057.0 to 1057.5 mV and vcm_in
at 731.2 to 731.4 mV in both versions from 45 us on. The 0.9 mV shift of the
mean is within the spread that the changed bit pattern brings. The offset is
about 5 mV larger with the extracted ota1 than with its schematic.

Probe runs of the ``startup`` bench at ff_hot on the schematic, each with one
temporary change, then found the cause. Smaller common-mode switches (2/4 um
instead of 10/20 um), ideal switches in their place and a tighter reltol
left x1's common mode at 16.0 to 17.1 mV (mean). Moving the common-mode
feedback onto the early phases p1e and p2e brought it to 7.4 mV. The top-plate
switches open on the early phases and kick ota1's outputs, and the refresh
capacitors left the outputs on p1 and p2, about 4 ns later and in the middle
of that kick, so the loop settled about 9 mV high. Once the timing is right,
the 20 fF on vcm_out and vb_cm is too little to take the switches' charge,
and the difference between the load gate voltage ota1 needs and vb_cm
(+6 mV at ff_hot, -9 mV at ss_cold) is what remains.

Fix
---
A fix that gives the common-mode switches their own phases from the clock
generator, ahead of the early phases, with 2/4 um switches and 2.5 pF on
vcm_out and vb_cm, gave 11.9 mV at ff_hot, 14.0 mV at ss_cold and 3.3 mV at
tt with the extracted ota1 in probe runs. It changes the clock plan, so it
waits for a design review of that plan. In the sign-off run of the drawn ota1
with fewer fingers (``.ci/run``), the startup row at ff_hot was met with
5.14 us, but with 23.4 mV of common-mode error in the last ten cycles, 1.6 mV
inside its window, so the row passes on the bit pattern of those cycles.

Review of the fix
-----------------
The fix was given to one reviewer who saw only the specification and the
proposed change, and who worked by hand arithmetic. The findings are in the
design review (C1 to C6). The capacitors on vcm_out and vb_cm cannot lower
the DC error that the switches pump into the megaohm divider and may raise
it, the probe figures do not say what each of the fix's three parts does,
and the new phases' lead over the early phases is not defined for the pfet
gates. The fix was therefore not taken, and the branch that held it is not
in this repository. The start-up row stays met on the bit pattern of its last
cycles: in the CI run of commit 223d58f, with ota2 and the comparator
extracted as well, it gave 6.11 us at ff_hot with 24.2 mV of common-mode
error in the last ten cycles.
