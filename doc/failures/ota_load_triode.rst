Self-cascode load at the edge of triode
=======================================

What was seen
-------------
In the first cut of the first OTA, ``ota1_gain`` at tt (schematic) gave a
least gain of 70.0 dB over the swing, against about 78 dB expected from the
device intrinsic gains. The operating point showed the self-cascode loads
dropping only 141 mV in total, with the lower device of each load at a
drain-source voltage of 75 mV against a saturation voltage of 76 mV and a
gm/gds of 4.

Cause
-----
The PMOS cascode gate is made by a cascode replica under a resistor drop.
The replica was 1.88 um wide, and narrow pfet_01v8 has a threshold about
36 mV lower than the 32 um cascode it copies. Together with the 400 kOhm
resistor, which drops 177 mV at the 0.44 uA that the mirror gives, this left
the loads 60 mV short of their 200 mV.

Fix
---
The resistor was raised to 600 kOhm, which gives the loads 221 mV at tt.
The lower device now runs at 151 mV with a gm/gds of 37, and the same bench
gives 77.8 dB at tt, 78.4 dB at ss_cold and 75.2 dB at ff_hot (schematic).
At ss_cold the operating point leaves about 0.24 V below and 0.18 V above
the +-0.25 V swing, counted from the saturation voltages.
