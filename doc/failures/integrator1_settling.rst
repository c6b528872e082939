First integrator settling with the input pair in triode
=======================================================

What was seen
-------------
The ``settling`` bench (worst step, ``|u - y| = 1.5``) gave an error of
0.82% at tt against the 0.1% row, 68% at ff_hot and 0.005% at ss_cold
(schematic). At tt the output slewed and then crept toward its final value
with a time constant near 100 ns, about four times the plan's 27 ns. The
loop-gain bench at tt showed a clean single pole with 9.0 MHz crossover in
phase 2 (a time constant of 18 ns) and no doublet, so the tail did not come
from a small-signal pole-zero pair.

Cause
-----
The bench steps the integrator a quarter of a period after reset. The reset
switches tie each summing node to an output, so the summing nodes start
phase 2 at the output common mode (vcm_out, 1.0 V at tt and 1.1 V at
ff_hot) instead of near vcm_in. The tail then sits at 0.33 V, while the NMOS
cascodes, with their gate on the fixed vbn_casc, hold the pair drains at
0.36 V. The input pair ran with a drain-source voltage of 27 to 30 mV at
tt and 8 mV at ff_hot, deep in triode.

In triode the pair's current follows its drain voltage, so a few millivolts
between the two cascode nodes act as an input offset. The probe runs at tt
gave an incremental transconductance of about 65 uS instead of 200 uS and a
summing-node difference still at 4 mV when phase 2 ended. The stretched run
settled 1.7% short of the ideal step for the same reason.

Two probe runs on the schematic at tt confirmed it. With vbn_casc raised by
120 mV through a probe source, the pair kept 100 mV and the step settled to
-239.76 mV within 250 ns. With reset released early and the input held at
``u = y`` until the last sample, the summing nodes came down to 0.90 V, the
pair kept 90 mV, and the step settled to -239.65 mV.

Fix
---
The NMOS cascode gate of ota1 is now made inside the OTA by a
diode-connected nfet (0.42/8, strong inversion) whose source is the tail
node, fed by four trim DAC units (about 0.38 uA). The cascode gate therefore
follows the input common mode, and the pair keeps about 150 mV at tt and
170 mV at ff_hot whatever the summing-node level. The diode current flows
within the 20 uA tail, so the supply current of ota1 is unchanged. The
vbn_casc port stays, but ota1 no longer uses it.

Results after the fix
---------------------
Schematic runs. Every figure was taken with the committed bias distributor,
because its working copy was being changed at the time.

=========  ==========================  ================  ================
Corner     Settling error (before)     ota1 gain (dB)    ota1 phase margin
=========  ==========================  ================  ================
tt         0.079% (0.82%)              75.8 (77.8)       76.9 (77.7)
ss_cold    0.006% (0.005%)             74.7 (78.4)       77.9 (79.6)
ff_hot     0.32% (68%)                 75.2 (75.2)       76.5 (76.5)
=========  ==========================  ================  ================

ota1 draws 20.0 uA at tt (``ota1_gain``), as before. The same bench run
from the project configuration, with the bias distributor's working copy,
gave 0.077% at tt.

At every corner the output now reaches the stretched run's value within 0.02
mV by 300 ns. What remains is a transient at the instant that the bench
reads. The bench reads the output where the early phase 2 crosses half the
supply, and the top-plate switches then kick the summing nodes by about 24
mV common mode and 0.8 mV differentially at ff_hot. The outputs follow
through Ci1. The differential part comes mostly from the two reference
switches, which see refp (1.3 V) on one side and refn (0.5 V) on the other
and so present different impedances to the bottom plates. With the
reference switches of integrator1 at four fingers in a probe copy, the error
at ff_hot fell from 0.32% to 0.15%. The row is still missed at ff_hot.

Reference switches
------------------
The differential kick at the read instant comes from the split of the
top-plate switches' charge between the summing node and the bottom plate,
and the bottom plate's impedance is that of its reference switch. A wider
reference switch makes the two sides alike. Each attempt below is a
``signoff sim signoff/girdlesigma.toml settling`` run on the schematic.

=====================================================  ========  =========  ========
Attempt                                                ff_hot    tt         ss_cold
=====================================================  ========  =========  ========
1 fingers per reference switch (as first drawn)        0.31%     0.079%     0.0066%
4 fingers                                              0.15%     not run    not run
8 fingers, select drivers unchanged                    0.053%    0.020%     0.0075%
8 fingers, select drivers and gates twice as wide      0.045%    0.019%     0.0076%
=====================================================  ========  =========  ========

The reference switches of integrator1 now have 8 fingers. Each DAC select
line (dp2, dn2) then drives 18 switch units instead of 6, so the select
gates and drivers of the clock generator were made twice as wide and the
clock generator's bench now loads each select line with 18 units. That bench
gave a non-overlap of 6.5 ns at ff_hot (6.7 ns before), a delay of 23.7 ns at
ss_cold (23.5 ns) and an early lead of 4.5 ns at ff_hot, with the clock
generator's current at tt going from 5.2 to 5.7 uA.
