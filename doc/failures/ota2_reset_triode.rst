Second OTA's input pair in triode after reset
=============================================

What was seen
-------------
The ``ota2_reset`` bench releases integrator2 from reset in phase 1 of its
ninth cycle at 1.98 V, with x1 held at the first OTA's output common mode and
y alternating, and runs 24 more cycles. It reads the input pair's
drain-source voltage less the model's saturation voltage (vdsat) 10 ns
before each early phase falls, and counts the cycles in which that margin is
negative for either device at either phase end. With the first cut of ota2
the pair was in triode for 3 cycles at tt, 2 at ss_cold and 5 at ff_hot.

At ff_hot the pair held 9 mV of drain-source voltage at the first phase end
after the release, against a saturation voltage of 205 mV. The voltage then
rose cycle by cycle (14, 27, 45, 67 and 86 mV), and the pair left triode in
the sixth cycle.

Cause
-----
Reset ties each summing node to an output, so the summing nodes leave reset
at vcm_out (1.10 V at 1.98 V) instead of near vcm_in (0.73 V at ff_hot). The
tail follows them up, while the NMOS cascodes, with their gate on the fixed
vbn_casc, hold the pair drains where they were. Each phase 2 then shares the
summing nodes' excess common-mode charge with Cs2a and Cs2b, so the excess
falls by about half each cycle (357, 269, 201, 150 and 112 mV at ff_hot) and
the pair recovers only once it is below about 90 mV. The real-number
model will not carry an integrator whose transconductance collapses for the
first few cycles.

Fix
---
ota2 now takes its NMOS cascode gate from ota1's tail-following circuit. A
diode-connected nfet (0.42/8 um) stands on the tail and is fed by four trim
DAC units from vbp_dac, so the cascode gate sits one diode above the tail
whatever the summing-node level. ota2 and integrator2 gained a vbp_dac port
for it. vbn_casc stays a port of ota2 but is no longer used inside it.

The sizes below were tried, and the last one is kept. Every figure is from
the schematic at 1.98 V.

==================================================  ==================================================
Attempt                                             Result
==================================================  ==================================================
2 units (diode IC 7), tail 18 um, cascodes 2 um     pair 6 to 14 mV inside triode in every cycle at
                                                    ff_hot and ss_cold
4 units (diode IC 14), tail 20 um, cascodes 2 um    no triode cycle, least margin 65 mV at ff_hot,
                                                    ``ota2_gain`` 71.9 dB at ss_cold
4 units, tail 20 um, cascodes 4 um (IC 0.44)        no triode cycle, least margin 105 mV at ff_hot,
                                                    ``ota2_gain`` 76.8 dB at ss_cold
==================================================  ==================================================

The diode's current (0.42 uA at tt) flows within the tail, so the tail was
widened from 18 to 20 um to keep the pair at its current. ota2 now draws
4.97 uA at tt (4.47 uA before), 5.11 uA at ss_cold and 5.07 uA at ff_hot
(``ota2_gain``). The PMOS cascode labels were moved from IC 1.0 to 1.1,
which ``make sizing-report`` gives for them.

Results
-------
Each figure comes from a schematic run of ota2 (ota1 does not appear in
these benches):

.. code-block:: sh

   signoff sim signoff/girdlesigma.toml ota2_reset --corner CORNER --at vdd=1.98
   signoff sim signoff/girdlesigma.toml ota2_gain --corner CORNER
   signoff sim signoff/girdlesigma.toml ota2_loop --corner CORNER

=========  ===================  =====================  ======================  ==================  ===================
Corner     Triode cycles        Least margin (mV)      Settled margin (mV)     ota2 gain (dB)      ota2 phase margin
=========  ===================  =====================  ======================  ==================  ===================
tt         0 (3)                101.8 (-124.1)         103.4 (85.0)            77.48 (77.03)       82.70 (82.71)
ss_cold    0 (2)                88.7 (-47.3)           90.1 (110.2)            76.81 (78.19)       88.85 (89.69)
ff_hot     0 (5)                105.0 (-209.1)         107.5 (54.0)            76.31 (73.65)       82.55 (81.90)
=========  ===================  =====================  ======================  ==================  ===================

The first cut's figures are in parentheses. The gain and phase margin are
read at each corner's own supply, and the reset figures at 1.98 V. After the
fix the pair's drain-source voltage at ff_hot stays at 186 to 187 mV from the
first phase end after the release, while the summing nodes' excess falls
from 353 mV. The NMOS cascodes keep at least 344 mV of margin (ff_hot), so
the headroom that the summing nodes take after reset falls on them and not on
the pair.

The bench read vdsat through the device's own vector
(``@m.xint2.xota.xinp...[vdsat]``), which only ota2's schematic has. Since
ota2 is drawn it reads replicas instead (see the note on the reset bench of
the second OTA on the extracted netlist).
