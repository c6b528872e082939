Second OTA tail current at the slow corner
==========================================

What was seen
-------------
``ota2_gain`` at ss_cold (schematic) reported a supply current of 6.19 uA
for the second OTA, against 4.53 uA at tt and a budget of 5 uA.

Cause
-----
The tail reference of ota2 was a single 1 um wide device at 0.25 uA, mirrored
16 times into the tail. At that width the threshold of nfet_01v8 follows the
process corner differently from the 16 um tail.

Fix
---
The reference now runs at 0.45 uA in a 2 um device, as the first OTA's does,
and the tail is 18 um. The supply current of ota2 is 4.47, 4.60 and 4.56 uA
at tt, ss_cold and ff_hot.
