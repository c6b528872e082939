Dummy fingers of the first OTA's layout left in LVS
===================================================

What was seen
-------------
The first drawing of ota1 placed each dummy finger on the end of its device's
diffusion, with the dummy's outer strip tied to the end strip's net (for
example dn at the ends of the input pair) and its gate on the supply. Its
first extraction (``signoff extract signoff/ota1.toml ota1``) did not match
the schematic: 25 nfet_01v8 against 22 and 47 pfet_01v8 against 39, with the
extra devices gated by vss or vdd and their drains on dn, dp, lp, map and the
other end nets.

Cause
-----
LVS drops a dummy only when its gate, source and drain are all on one net.
A dummy whose source and drain sit on a signal net and whose gate sits on the
supply is an off transistor to netgen, which the schematic does not have.

Fix
---
Every dummy is now drawn on a diffusion of its own, 0.3 um from the device,
with gate, source and drain on the supply (vss for nfet_01v8, vdd for
pfet_01v8). The poly pitch at the end of each device changes by that gap, so
the dummies still shield the outer fingers. The next extraction matched, and
the signal nets lost the dummies' junction capacitance.
