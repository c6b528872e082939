Trim step given as input-referred
=================================

What was seen
-------------
The datasheet, the README, the calibration document and the model's page gave
the trim DAC's step, its bit weights and the drift of a held code as
input-referred figures, about 1.00 mV a code at tt. A residual or a drift
scaled by these figures comes out too small. The offset rows' figures do not
change. A hand estimate of the circuit's residual bound at tt, built as the
plan builds it, does not show the limit met with margin. Half of the largest
summing-node step scaled by the ratio of the means below (1.25 mV times 1.21,
halved, 0.76 mV) plus one count of 0.39 mV gives 1.15 mV. The plan adds the
DAC's step error at the most significant bit, 0.3 mV, and scaled the same way
that brings the sum to 1.51 mV against the specification's 1.5 mV. The mean
bits at tt put that error at 0.04 mV (bit 4 less bits 0 to 3, against the
mean step of 1.00 mV), but no run gives it sample by sample.

Runs outside CI on the modulator as built gave the step at the input and at
the summing nodes side by side. Their decks are not kept in the project, and
they were not repeated for this note. The conditions were tt, 1.62 V, 27 C,
the girdlesigma subcircuit with ota1, ota2 and the comparator from their
extracted layouts, the comparator's decision replaced by a logic driver that
played the zero-input pattern, cal_short high, the input common mode at 0.9 V
through 1 kohm a side, the references at 1.3 and 0.5 V through 100 ohm, 1 uA
of bias, and the clock through a clkbuf_4. The trim code was stepped through
16, 0 and 31 in the hold phase.

=========  ==========================================  ==================================
Code       Input-referred offset, x1's drift over the  Summing-node difference at the
           fitted reference gain of 0.1999 (mV)        end of phase 1 (mV)
=========  ==========================================  ==================================
16         +0.04                                       -0.02
0          +19.09                                      +16.03
31         -17.89                                      -15.11
=========  ==========================================  ==================================

That is 1.19 mV a code at the input against 1.00 mV at the summing nodes.
Over 30 mismatch samples at tt and 1.62 V the input-referred step averaged
1.21 mV a code and bit 4 19.6 mV (17.3 to 23.7 mV), where the documents gave
1.00 and 16.13 mV. With the whole loop closed and cal_short high at tt and
1.8 V, the bitstream's mean over 512 cycles gave +18.75 mV at code 0 and
-15.6 mV at code 31. At ss_cold the step in the loop was 0.81 mV a code,
against the 0.68 mV given.

Cause
-----
The offset bench reads offset1 from x1's drift, which is input-referred, but
reads each trim move as the change of the differential voltage at the first
OTA's summing nodes. In every phase 2 the summing nodes' difference charges
the parasitic capacitance Cp of the sampling capacitors' top plates along with
Cs1, so referred to the input a move is larger by the factor 1 + Cp/Cs1. The
figures above put Cp/Cs1 at about 0.19 at tt. The model adds the summing-node
moves to the input-referred offset1, and the documents quoted them as the
input-referred step. No bench compares a trim move with the bitstream's
response to it, so nothing caught the difference.

Fix
---
The documents now call the trim step, the bit weights and the drift of a held
code moves at the summing nodes, give the factor 1 + Cp/Cs1 to the input, and
say that the model's trim steps are smaller than the circuit's. The bench, the
model and their figures are unchanged. The spare-code count already used the
summing-node step, which leaves it on the safe side.
