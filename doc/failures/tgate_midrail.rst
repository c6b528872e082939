Transmission gate too slow at mid-rail
======================================

One unit of a 10/0.15 nfet and a 20/0.15 pfet, with the bulks at the rails,
reaches 80 kOhm at a common level of 0.9 V at ss_cold, because both devices
are in weak inversion there. With one unit for each of the two switches in
series with Cs1, the settling time constant would be about 0.74 of a phase
against the limit of 0.1 (a DC sweep of one unit on the schematic at
ss_cold, with Cs1 at 2.26 pF).

Tying the pfet well to a signal terminal cuts the resistance several times,
but an input switch that is off can see its input at 0.4 V with the bottom
plate at refp (1.3 V), or its input at 1.4 V with the bottom plate at refn
(0.5 V). A drain junction to such a well would then be forward-biased by
0.9 V in either orientation. The well stays at vdd, and the unit is
repeated instead.

With eight units for each Cs1 switch, the tgate bench gives 10.1 kOhm for one
switch and a time constant of 0.093 of a phase with the kit capacitor at its
high corner (2.26 pF), at ss_cold on the schematic. The margin is small
because the devices are in weak inversion. The same bench gives 0.116 at
1.60 V and 0.074 at 1.64 V, so ten units would be needed to hold the row
20 mV below the lowest supply.
