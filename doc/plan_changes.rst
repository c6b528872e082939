Changes to the plan
===================

The first transistor cut departs from the plan in the places listed here. Each
change was made because a bench showed the plan's version failing or costing
more than it should. The figures come from schematic runs of the benches named.

Output common-mode reference
----------------------------

vcm_out is taken from a res_high_po divider at 5/9 of the supply, not from a
replica of the output stack. It sits at the middle of each output's window,
(vdd + 0.2 V)/2, which is 0.90 V at 1.62 V, 1.00 V at 1.8 V and 1.10 V at
1.98 V. A replica of the telescopic output stack either left its output node
undefined or needed resistors of several megohms. The divider draws about
0.7 uA from the supply.

Input common-mode reference
---------------------------

vcm_in is still set by a replica of the input pair and tail, but the replica
now drives only the reference input of a buffer inside the bias block and the
gates of the tail replicas. The buffer is an NMOS pair with a PMOS mirror whose
gain is held to about 3 by a 2 MOhm res_high_po, followed by a PMOS source
against three 0.5 uA sinks, with 20 pF of MIM decoupling as its dominant pole.
It takes 1.7 to 1.8 uA and raises the bias block to 5.8 uA at tt. Without it,
the top plates of both integrators switched onto a 0.5 MOhm node every phase 1,
and the sampled vcm_in moved by -14 to +53 mV with the input common mode and by
up to 22 mV from cycle to cycle (bias transient at ss_cold, recorded in the
note on the soft input common-mode reference).

Cascode gates of the OTAs
-------------------------

The NMOS cascodes of both OTAs take their gate from a diode-connected nfet
whose source is the tail node, fed by four trim DAC units, instead of vbn_casc.
After reset the summing nodes start phase 2 at vcm_out, 0.2 to 0.3 V above
vcm_in, and with a fixed cascode gate the input pair then ran in triode. ota1's
pair kept 27 mV of drain-source voltage at tt, which left a slow tail in its
settling, and ota2's pair stayed in triode for 2 to 5 cycles after reset at
1.98 V. The diode's current flows within the tail, so ota2's tail was widened
to 5 uA to keep its pair's current, and its NMOS cascodes were widened to 4 um.
The bias branch that made vbn_casc, and the port on both OTAs, were removed
once neither OTA used them. That saves 0.5 uA of the bias block at tt.

Switches
--------

The transmission gate is one cell with a ``fingers`` parameter, one 10/20 um
pair a finger, instead of a unit that is repeated. The mid-rail switches of Cs1
(input, calibration short and both top-plate switches) have 8 fingers, because
at ss_cold a finger reaches about 80 kOhm at 0.9 V. The phase generator and the
switch gates take about 5.2 uA at tt against the plan's 4 uA for clocks.

The calibration short is gated inside integrator1: local NAND gates make the
input switches' phase from p1 and not cal_short, and the short's phase from p1
and cal_short, so the input switches open within about 1 ns of p1.

Second integrator
-----------------

Cs2a and Cs2b share their top plates and top-plate switches.

Common-mode feedback
--------------------

Each CMFB has two refresh sets working in opposite phases, so both outputs carry
the same load in both phases and the common mode is corrected twice a cycle.

Reference switches and DAC select lines
---------------------------------------

The reference switches of integrator1 have 8 fingers, so that both bottom
plates of Cs1 present the same low impedance when the top-plate switches open.
Each DAC select line then drives 18 switch units, and its gates and drivers
in the clock generator are twice as wide. The clock generator takes 5.7 uA at
tt in its own bench.

vcm_in buffer
-------------

The vcm_in buffer is its own subcircuit, ``vcm_buffer``, instantiated by the
bias distributor with its feedback gate tied to its output. The gate is a port
so that the loop bench can break the loop.

First OTA as drawn
------------------

ota1 is drawn with its CMFB and trim DAC as one cell, and its estimated wire
loads are gone from the schematic. Every bench that uses ota1 simulates the
extracted netlist, which has about 1.5 pF of wiring capacitance, most of it on
the supplies.

Model parameters and the offset bench
-------------------------------------

The plan's model takes the offsets of ota1, ota2 and the comparator from the
block benches. ota2's offset is set to zero, because no bench measures it and
the loop divides it by the first integrator's gain. In the offset bench over
the 30 mismatch samples the comparator is ideal as well. With the parameters
of a tt sample, a comparator offset of ±10 mV or a hysteresis of ±1 mV left
the chosen code and its residual unchanged, and the comparator deck would have
added about 6 s to each of the 90 samples. The comparator's own offset over
30 samples is printed at tt alone, as a row that gates nothing.

The loop coefficients b1, c2 and a2 are not the plan's capacitor ratios but
the settled steps of the settling bench at the corner. They lie within 0.3% of
the ratios there, while a least-squares fit of the modulator's own steps gave
a2 up to 2.4% above its ratio at ff_hot. The agreement bench matched the
transistors' bitstream mean exactly at every corner with the settling
bench's coefficients.

The offset bench starts both integrators at their converting operating point
with ``.ic`` and no reset, and reads its drift window six cycles later (see the
note on the offset bench read before the front end settled). It also runs at
ss, 1.62 V, 85 C, where the model's SNDR runs, for the trim reach and its
common-mode row.

Sampled OTA noise in the model
------------------------------

The model's noise a cycle adds, for each OTA, the part of its summing-node noise
that phase 2 samples from above half the clock (``sampled1``, ``sampled2``),
from a third .noise run of each noise bench with the integrator in its phase-2
configuration. The plan named only the density with flicker.

Runs of the whole modulator
---------------------------

The agreement bench's transistor run at half scale and mid-code gives the
bitstream, supply-current and decision rows at every corner, so the modulator
bench runs only the three other inputs at tt and the two input common modes at
ss_cold, five runs instead of the plan's eight.

Drawn second OTA and comparator
-------------------------------

ota2 with its CMFB, and the comparator, are drawn like ota1 and lose their
estimated wire loads. ota2's tail, pair and NMOS cascodes take the two fingers
that they are drawn with. Every bench that uses them simulates their extracted
netlists. The integrators' capacitor arrays and switches stay schematic.
