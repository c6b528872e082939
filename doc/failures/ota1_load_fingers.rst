Wide fingers in the composite loads of ota1
===========================================

What was seen
-------------
When the finger counts of the drawn ota1 were cut to speed up the transient
benches, the composite loads were also tried with 6 fingers a side of
7.05 um instead of 18 of 2.35 um, with the total widths unchanged. The
operating-point deck of the sizing report then put the load gates that the
common-mode servo finds 25, 35 and 21 mV below vb_cm at tt, at ss with 1.62 V
and -40 C, and at ff with 1.98 V and 85 C (within 0.3, 9 and 6 mV with 18
fingers). The switched-capacitor CMFB moves
the first integrator's output common mode by the same amount. The extracted
``settling`` bench at tt gave 0.055%, against 0.008% with 18 fingers and
the rest of the layout the same.

Cause
-----
vb_cm comes from a replica of one load finger, 2.35 um wide, which ota2 shares
(see the note on the narrow replicas in the bias distributor). The threshold
of pfet_01v8 depends on the finger width, so wider fingers at the same current
density need a different gate voltage from the replica's.

Fix
---
The loads keep 18 fingers a side of the replica's width. The tail, the input
pair, the PMOS cascodes and the CMFB switches have fewer fingers, and no
replica sets their gate voltage. The extracted ota1 has 207 devices (259
before, 159 with the wide load fingers).
