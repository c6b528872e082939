pfet technology current from a moderate-inversion shoulder
==========================================================

What was seen
-------------
The committed sizing tables gave a technology current of 0.42 uA a square
for pfet_01v8 and 0.65 uA a square for nfet_01v8, with a slope factor of 2.2
for the pfet. The IC labels of the OTAs and the bias distributor had been
set with 0.135 and 0.55 uA a square instead. The sizing report
(``make sizing-report``), which takes each labelled device's drain current
from an operating point of both OTAs and the bias distributor at tt on the
schematic, found 74 of 75 labels more than 10% away from the committed
tables. Every pfet read about 68% below its label, and the worst device,
the least significant switch of the trim DAC, read 98% below.

Cause
-----
The gm/ID curve of the kit's pfet has a nearly flat shoulder at about 17 per
volt, from about 10 to 80 nA a square, below which gm/ID rises again to a
true plateau near 31 per volt. The extraction took the shoulder as the
weak-inversion asymptote, which puts the asymptotes' meeting point a factor
of three too high. A slope factor of 2.2 is not physical for a thin-oxide
device. The threshold of pfet_01v8 (W 10 um, L 2 um, tt, 27 C) moves by
12.8 mV for 50 mV of source-to-well bias, which gives n of about 1.25, the
same as the nfet's 12.9 mV.

Two smaller faults were found on the way. The sweeps ran without the kit's
ngspice start-up settings (``ngbehavior=hsa``), which signoff uses and
without which a multi-finger device of the trim DAC fails its model check.
The short pfet (L 0.15 um) leaks enough at zero gate drive that its gm/ID is
still falling at the start of a sweep from 0 V.

Fix
---
The weak-inversion plateau is now the flat low-current end of the sweep, and
a sweep whose low end still slopes is rejected. The sweeps start at -0.4 V
of gate drive, run with the kit's start-up settings, and include L of 8 um,
which the first OTA's cascode-gate diode uses. The regenerated tables give
0.12 to 0.14 uA a square for the pfet with n from 1.22 to 1.40, and the
nfet is unchanged (0.40 to 0.68 uA a square, n 1.26 to 1.46).

With the regenerated tables every pfet of the OTAs and the bias distributor
lies within 10% of its label except the six output units and the mirror of
the vcm_in buffer (0.38 to 0.42 against 0.15) and the trim DAC switches of
bits 3 to 0, whose common label named only bit 4. The nfets lie 13 to 33%
below their labels, as the 0.55 uA a square that they were set with
predicts. Each of these devices was relabelled at its operating point
rather than resized, because each sits in moderate inversion where its
block needs it. pfet_01v8 at L 0.5 um keeps a gm/ID of about 17 from IC 0.03
to 0.7, so moving the buffer's pfets to IC 0.15 would cost 2.5 times the
area for no gain in gm. After the relabelling the report finds every label
within 10% (worst 9.8%, the PMOS cascodes of the second OTA).
