Narrow replicas in the bias distributor
=======================================

What was seen
-------------
In the first cut, ``ota1_gain`` at tt (schematic) showed the common-mode
servo holding the load gates at 733 mV while the bias block gave vb_cm at
768 mV. The switched-capacitor CMFB sets the output common mode to vcm_out
plus the difference between the two, so the first integrator would have run
35 mV low. The operating point also showed 131 nA in each trim DAC unit
instead of 95 nA, so the trim step came out 1.2 mV a code at tt.

Cause
-----
Both replicas were scaled by width at equal current density: the load
replica was 2.35 um wide for a 40 um load, and the DAC reference was one
5.25 um device for 2 um units. The threshold of pfet_01v8 depends on width
(about 40 mV between 2 um and 40 um at L 1), so equal density did not give
equal gate voltage.

Fix
---
Each load is now built from fingers of the replica's width (18 a side in
ota1, 5 in ota2), and the DAC reference is two DAC units. The distance
between the gate voltage that the servo finds and vb_cm is now 2, 12 and
4 mV for ota1 and 0.2, 8 and 4 mV for ota2 at tt, ss_cold and ff_hot. The DAC
unit carries 106 nA at tt and the trim step is 0.97 mV a code at tt, 0.67 mV
at ss_cold and 1.24 mV at ff_hot (``ota1_gain``, schematic).
