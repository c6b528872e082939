# girdlesigma datasheet

girdlesigma is a second-order, one-bit, fully differential switched-capacitor
delta-sigma modulator on SKY130 for the sensor input of a low-power
microcontroller. It converts a ±0.8 V differential input in a 4 kHz band at
an oversampling ratio of 128 from a 1.024 MHz clock, and works from 1.62 to
1.98 V and -40 to 85 C. At power-up its calibration controller shorts the
input, watches the bitstream and sets a 5-bit trim DAC in the first OTA, so
that the modulator's own offset is cancelled without a factory step. A sinc3
decimator turns the bitstream into 26-bit words at 8 kHz. You supply the
reference, a bias current and the clock.

The IP has two parts:

- the analog modulator (`design/girdlesigma.sp`), a hand-written ngspice
  netlist. Its first OTA with CMFB and trim DAC, its second OTA with CMFB and
  its comparator are drawn (`layout/ota1.py`, `ota2.py`, `comparator.py`),
  and the other blocks exist as schematics only.
- the digital top (`rtl/girdlesigma_digital.sv`), synthesisable
  SystemVerilog holding the calibration controller (`rtl/cal_ctrl.sv`) and
  the sinc3 decimator (`rtl/sinc3.sv`), taken through the OpenROAD flow on
  sky130hd as one block.

## Key figures

| Figure | Value | Conditions |
|---|---|---|
| SNDR, -6 dBFS sine, 4 kHz band | 82.68 dB worst (model) | ss, 1.62 V, -40 and 85 C, noise from .noise |
| Offset after calibration | 0.59 mV worst of 30 samples at tt, 0.77 mV worst of 120 at the three corners and at ss, 85 C (model with transistor offsets, its trim steps read at the summing nodes and smaller than at the input) | 1.62 V |
| Supply current while converting | 37.35 uA (transistors) | tt, 1.8 V, 27 C, bias included |
| SNDR of the decimated words, same sine, 0 to 4 kHz | 85.30 dB worst (model through the RTL decimator) | ss, 1.62 V, -40 and 85 C, R = 128 |
| Calibration time | 20,896 cycles (20.4 ms) | from the release of reset |
| Words | 26 bits at 8 kHz (R = 128), or R = 64 or 256 | sinc3 |
| Digital power after calibration | 12.23 uW at 1.024 MHz, 3.06 uW at 256 kHz, the clock of the low-power range that is not built yet (routed netlist) | typical Liberty, 1.8 V, 25 C |
| Clock | 1.024 MHz | 50% duty |
| Drawn cells | ota1 94.8 x 203.6 um, ota2 82.8 x 137.4 um, comparator 30.9 x 29.2 um | |

The figures are from the CI sign-off run of commit 885ede2, and the
characteristics below give every row at each corner.

## Pins

The analog modulator:

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog core and its clock generator |
| inp, inn | input | common mode 0.8 to 1.0 V | differential input, full scale ±0.8 V |
| refp, refn | input | 1.3 V and 0.5 V | reference, 0.8 V differential at every supply |
| vcm | output | (refp + refn)/2 | reference midpoint for biasing a floating sensor, no load current |
| ibias | input | 1 uA into the pin | bias current |
| clk | input | vdd logic | 1.024 MHz, high is phase 1 (sampling) |
| rst | input | vdd logic | high shorts both integrating capacitors |
| cal_short | input | vdd logic | high makes both sampling capacitors take vcm in phase 1, so the input is exactly zero |
| trim4 to trim0 | input | vdd logic | offset trim code, 16 is zero trim |
| bs | output | vdd logic | bitstream, 1 means the DAC subtracts the positive reference in the next phase 2 |

The digital top:

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the modulator's clock |
| rst_n | input | 1 | asynchronous reset, active low |
| bs | input | 1 | the modulator's bitstream, sampled on the falling edge of clk |
| recal | input | 1 | a rising edge repeats the calibration |
| osr | input | 2 | decimation R of the next word: 00 is 64, 01 is 128, 10 is 256, 11 behaves as 01 |
| lp | input | 1 | range select, registered to modulator_lp, and a change leaves the next three words unsettled (the low-power range itself is not built yet) |
| trim | output | 5 | trim code to trim4 to trim0, 16 in reset |
| cal_short | output | 1 | to the modulator's cal_short, high in reset and during calibration |
| cal_done | output | 1 | high once the chosen code is held |
| cal_sat | output | 1 | high with cal_done when the offset lies at or beyond an end of the trim range |
| modulator_lp | output | 1 | lp registered on the rising edge of clk, for the modulator's range pin |
| data | output | 26 | signed word, two's complement, ±R^3 at full scale |
| valid | output | 1 | high for one clock in the cycle in which data first holds a new word |
| settled | output | 1 | high while the word in data holds only converted input |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 1.024 | | MHz |
| Input common mode | 0.8 | 0.9 | 1.0 | V |
| Differential input | -0.8 | | 0.8 | V |
| refp | | 1.3 | | V |
| refn | | 0.5 | | V |
| ibias | | 1 | | uA |

The input common-mode range is narrow by design. The first sampling
capacitor carries charge proportional to 0.9 V minus the input common mode
into the first OTA every cycle, and the tail and input pair of that OTA keep
their headroom only between 0.8 and 1.0 V. A bridge supplied from vdd and a
thermocouple biased from vcm both lie inside it.

## Characteristics

Every figure below is from the CI sign-off run of commit 885ede2 (`.ci/run`
on a fresh clone, `signoff run signoff/girdlesigma.toml`), which ended with
`SIGNOFF PASS` for girdlesigma, ota1, ota2 and the comparator. Every
figure of the modulator is the same as in the earlier CI run of commit
223d58f, before the decimator was added. tt is the
typical corner at 1.8 V and 27 C. ss_cold is slow, 1.62 V and -40 C with
resistors and capacitors high, and ff_hot is fast, 1.98 V and 85 C with them
low. The source says what was simulated: "transistors" is the transistor
netlist with ota1, ota2 and the comparator from their extracted layouts and
the other blocks from their schematics; "schematic" is a block bench with
no drawn cell in it; "model" is the real-number model with its parameters
from block benches at the same corner on those netlists; "logic" is the
digital top's RTL or its routed layout. A dash marks a corner at which the row is not held and
no figure was made; a figure in brackets was printed at that corner by the
same bench but is not the row's judged figure.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| First OTA DC gain, least over ±0.5 V output | at least 60 (stretch 66) | 76.23 | 74.80 | 75.61 | dB | transistors | ota1_gain |
| First OTA phase margin, lower of both phases | at least 55 | 76.26 | 77.17 | 75.94 | deg | transistors | ota1_loop |
| Second OTA phase margin, lower of both phases | at least 55 | 82.91 | 89.98 | 82.86 | deg | transistors | ota2_loop |
| Start-up, both integrators' common modes within 25 mV | at most 40 | 1.24 | 10.03 | 6.11 | us | transistors | startup |
| Bitstream mean at half full scale, 256 cycles, error | at most 2 | 0 | 0 | 0.78 | %FS | transistors | agreement |
| Bitstream mean at -1/2, -1/4, +1/4 of full scale, error | at most 2 | 0.78, 0, 0.78 | - | - | %FS | transistors | modulator |
| Supply current while converting, bias included | at most 50 | 37.35 | (36.47) | (42.54) | uA | transistors | agreement |
| Model against transistors, bitstream mean | at most 1 | 0.78 | 0.78 | 0.78 | %FS | model and transistors | agreement |
| SNDR, -6 dBFS sine, 4 kHz, OSR 128, with noise | at least 80 (stretch 86) | - | 82.99 at -40 C, 82.68 at 85 C | - | dB | model | model_sndr |
| The same record with the noise turned off | | - | (84.57 at -40 C, 84.86 at 85 C) | - | dB | model | model_sndr |
| SNDR of the record's words through the RTL decimator, R = 128, 0 to 4 kHz | at least 80 | - | 86.38 at -40 C, 85.30 at 85 C | - | dB | model and RTL | model_sndr |
| The same words with the noise turned off | | - | (89.59 at -40 C, 88.26 at 85 C) | - | dB | model and RTL | model_sndr |
| Decimator bench, cycles that differ from the reference in 38 cases | 0 | 0 | - | - | | logic, Verilator | decimator_bench |
| Offset after calibration, worst of 30 samples at 1.62 V | at most 1.5 | 0.59 | (0.53) | (0.77) | mV | model with transistor offsets and summing-node trim steps | model_offset |
| Offset at trim code 16, worst of the same samples | no limit | 1.21 | (1.36) | (1.25) | mV | transistors | model_offset |
| Logic bench of the digital top around the model, failed checks | 0 | 0 | - | - | | logic, Verilator | logic_bench |
| Outputs unknown after reset | 0 | 0 | - | - | | logic, Icarus | logic_reset |
| Setup slack after routing, slow and fast corners, 5% derate | at least 0 | 386.34 | - | - | ns | logic, routed on sky130hd | logic_flow |
| Hold slack after routing, slow and fast corners, 5% derate | at least 0 | 0.133 | - | - | ns | logic, routed on sky130hd | logic_flow |
| Routing violations | 0 | 0 | - | - | | logic, routed on sky130hd | logic_flow |
| Wrong decisions against x2 at the comparator's edge, half scale (project row) | 0 | 0 | 0 | 0 | | transistors | agreement |
| The same at -1/2, -1/4, +1/4 and at input common modes 0.8 and 1.0 V (project rows) | 0 | 0 | 0 | - | | transistors | modulator |
| Second OTA DC gain, least over ±0.5 V output (project row) | at least 50 | 77.38 | 76.01 | 77.06 | dB | transistors | ota2_gain |
| vcm_in buffer phase margin (project row) | at least 55 | 70.37 | 63.06 | 75.38 | deg | schematic | vcm_buffer_loop |
| First integrator settling at the worst step (project row) | at most 0.1 | 0.0117 | 0.0116 | 0.0040 | % | transistors | settling |
| Bitstream mean at input common modes 0.8 and 1.0 V, error (project row) | at most 2 | - | 0, 0.78 | - | %FS | transistors | modulator |
| First sampling switch on-resistance times Cs1, share of a phase (project row) | at most 0.1 | - | 0.091 | - | | schematic | tgate |
| Clock non-overlap (project row) | at least 5 | 8.57 | 12.32 | 6.55 | ns | schematic | clkgen |
| Clock generator delay (project row) | at most 50 | 16.42 | 23.74 | 12.73 | ns | schematic | clkgen |
| Early-phase lead (project row) | at least 3 | 5.92 | 8.63 | 4.47 | ns | schematic | clkgen |
| Comparator wrong decisions at ±1 mV and full swing (project row) | 0 | 0 | 0 | 0 | | extracted comparator | comparator |
| Spare trim codes around each sample's offset, least of 30 at 1.62 V (project rows) | at least 2 | 13.70 | 12.79, 13.77 at 85 C | 14.07 | codes | transistors | model_offset |
| x1's common-mode error at the offset bench's window, worst of 30 at 1.62 V (project rows) | at most 10 | 3.83 | 4.81, 2.83 at 85 C | 1.96 | mV | transistors | model_offset |
| The same in the SNDR and agreement benches' front-end decks (project rows) | at most 10 | 0.97 | 2.91 (0.75 at 85 C) | 0.75 | mV | transistors | model_sndr, agreement |
| Cycles with ota2's pair in triode after reset at 1.98 V (project row) | 0 | 0 | 0 | 0 | cycles | transistors | ota2_reset |

Every row is met except the SNDR's stretch of 86 dB, which the model misses
by 3.0 to 3.3 dB. Without noise the same records reach 84.6 and 84.9 dB, so
the model's loop with its quantization, finite gain and settling alone
already stays below 86 dB. The in-band noise of each part, as the model
plays it and referred to the input (`model_sndr`, same run):

| Part | -40 C (V^2) | 85 C (V^2) |
|---|---|---|
| First sampling capacitor's kT/C, both phases | 4.44e-11 | 6.81e-11 |
| ota1's noise sampled in phase 2 from above half the clock | 2.46e-11 | 4.00e-11 |
| ota1's white density over the band | 9.6e-13 | 2.1e-12 |
| ota1's flicker from the record's lowest bin | 4.42e-11 | 5.81e-11 |
| ota2's white, kT/C and sampled parts, shaped by the first integrator | 1.5e-12 | 2.1e-12 |

The offset rows are held at tt, and the bench runs the same 30 samples at
ss_cold and ff_hot for the trim-reach row, and at ss, 1.62 V, 85 C, where the
model's SNDR runs. The bracketed figures come from those runs. Over all 120
the calibration chose codes 15 to 18, none saturated, and the worst offset
after calibration at ss, 85 C was 0.65 mV. The offset after calibration is
the model's, seeded with each sample's transistor offset and trim steps,
read with the first integrator at its converting operating point. The offset
is input-referred, but the trim steps are moves at the first OTA's summing
nodes and are smaller than the input-referred ones (see Calibration). The
step that bounds the residual is therefore larger in the circuit than in the
model. Over the 30 samples the offset after calibration has a mean and
standard deviation of 0.02 and 0.31 mV at tt, 0.06 and 0.27 mV at ss_cold and
0.08 and 0.40 mV at ff_hot, against 0.30 and 0.56, 0.31 and 0.56, and 0.31
and 0.59 mV before it.

The comparator's own offset is no row: the two integrators ahead of it
divide it away, so it bears on no input-referred figure. `make
comparator-offset` (its 30 mismatch samples at tt and 1.62 V, on its
schematic before it was drawn, run outside CI on a clone of commit 9abcf16)
gave -9.66 to +6.36 mV with a standard deviation of 3.88 mV. It was not
rerun on the extracted comparator.

The supply current at ss_cold and ff_hot is printed by the agreement bench
at those corners. The specification holds it at tt only.

## Plots

`make datasheet-plots` drew these from the bench folders of the CI sign-off
run of commit 885ede2, and each plot names that run in its footnote. The
layout's picture comes from `make layout-png`.

![Output spectrum at ss_cold](spectrum_ss_cold.png)

The output spectrum of the model at ss_cold and 1.62 V, at -40 and 85 C, for a
-6 dBFS sine at 1047 Hz over 65,536 cycles with noise. The shaded region is
the 4 kHz band.

![SNDR against input level](sndr_level.png)

The model's SNDR against the sine's level at ss_cold, both temperatures, with
noise. The SNDR falls above -4 dBFS, and the loop overloads near full scale.

![Offset before and after calibration](offset_calibration.png)

The input-referred offset of each of the 30 mismatch samples at 1.62 V, at
code 16 and at the code that the controller chose on the model, at each
corner and at ss, 85 C. The offset at the chosen code is the model's, with
the trim steps read at the summing nodes.

![Integrator states against an ideal loop](integrator_states.png)

The sampled outputs of both integrators on transistors at a DC input of half
full scale at ss_cold, beside the model with that corner's parameters and
the ideal loop, over the first 100 counted cycles.

![Loop gain of the first OTA](ota1_loop_gain.png)

The loop gain of the first OTA with its integrator load in both phases, from
its extracted layout, at the three corners.

![Decimator response and words](decimator.png)

The decimator's response at R = 128 from its equation, with the gains that
the SNDR bench measured on the model's words at 1 and 3 kHz, and the
spectrum of the words of the SNDR record at ss_cold, 1.62 V, -40 and 85 C.

![Layout of the drawn cells](drawn_cells_layout.png)

The drawn cells on one scale, left to right: the first OTA with its CMFB,
trim DAC and feedback switches, the second OTA with its CMFB, and the
comparator.

## Calibration

After rst_n rises the controller holds cal_short high and the trim code at
16, and waits 256 cycles for the common-mode loops and the integrators to
settle. It then runs a successive-approximation search on the trim code, most
significant bit first. For each bit it sets the trial code, discards 32
cycles and counts the ones of bs over the next 4096. A higher code lowers the
offset, so the bit is kept while the count stays above 2048. After the fifth
bit it chooses between the last kept code and the code one above it,
whichever left its count nearer 2048, holds that code, lowers cal_short and
raises cal_done.

| Phase | Cycles | Ends at cycle |
|---|---|---|
| Settling, cal_short high, trim 16 | 256 | 256 |
| Search step for each of bits 4 to 0 | 5 x (32 + 4096) | 20,896 |
| Done, chosen code held, cal_short low | | |

cal_sat rises with cal_done when the offset's zero lies at or beyond code 0
or code 31. The residual offset is then no longer bounded by the trim step.

The controller samples bs on the falling edge of clk. bs changes after the
comparator decides, just after the rising edge, and has settled long before
the falling edge at every corner:

| Corner | Longest delay of bs after the rising edge of clk |
|---|---|
| tt | 17.9 ns |
| ss_cold | 27.1 ns |
| ff_hot | 13.2 ns |

These delays are read from the transistor runs of the agreement bench over
256 counted cycles, in the CI sign-off run of commit 885ede2.

The trim step follows the first OTA's transconductance. Over the 30 samples
of that run it is 0.87 to 1.25 mV a code at tt (mean 1.00), 0.58 to 0.87 at
ss_cold (0.68), 1.13 to 1.53 at ff_hot (1.27) and 0.94 to 1.28 at ss, 1.62 V,
85 C (1.07) (`model_offset`). These are moves of the differential voltage at
the first OTA's summing nodes. Referred to the modulator's input, a move is
larger by the factor 1 + Cp/Cs1, where Cp is the parasitic capacitance of the
sampling capacitors' top plates, because in every phase 2 the summing nodes'
difference charges Cp along with Cs1. At ss and 1.62 V the step at the
summing nodes grows from 0.68 to 1.07 mV a code between -40 and 85 C, so a
code chosen at one end of the temperature range and kept at the other moves
them by (code - 16) times 0.39 mV. The input-referred drift is larger by the
same factor.

Once cal_done rises, the controller's sequence stops on a gated clock until
recal. Raise recal after a large change of temperature. The sequence then restarts
with cal_short high, and the modulator's output is not valid until cal_done
rises again.

`doc/calibration.md` gives the registers, the handling of the range's ends
and recal, and the controller's verification.

## Decimator

The sinc3 decimator gives a signed 26-bit word every R cycles, with R set by
osr (128 after reset). A word of v R^3 is an input of v times the 0.8 V
reference, so the full-scale words are ±262,144 at R = 64, ±2,097,152 at
R = 128 and ±16,777,216 at R = 256. A new osr takes effect at the next word
boundary. valid is high for one clock with each word, and its newest bit is
the one sampled four cycles earlier. With the filter's group delay the
latency is (3R - 3)/2 + 4 cycles, 194.5 cycles (190 us) at R = 128.

settled is low while rst_n or cal_short is high, and for three words after
cal_short falls, after lp changes and after a change of R takes effect. Keep
only the words with settled high. `doc/decimator.md` gives the timing, the
registers and the verification.

The response is |H(f)| = |sin(pi f R / fclk) / (R sin(pi f / fclk))|^3, with
zeros at every multiple of the word rate. The SNDR bench measures it on the
model's words at R = 128 (`model_sndr`, CI run of commit 885ede2):

| Frequency | Gain measured on the words | From the equation |
|---|---|---|
| 1 kHz | -0.673 dB | -0.673 dB |
| 3 kHz | -6.334 dB | -6.334 dB |
| 4 kHz, the band edge | | -11.76 dB |

The SNDR bench passes its own -6 dBFS record through the RTL decimator and
measures the words over their whole band, 0 to 4 kHz (model at ss, 1.62 V,
with the RTL in Verilator):

| Words at R = 128 | -40 C | 85 C |
|---|---|---|
| SNDR, noise on | 86.38 dB | 85.30 dB |
| SNDR, noise off | 89.59 dB | 88.26 dB |
| SNDR after an ideal droop correction, noise on | 81.08 dB | 80.83 dB |
| SNDR of the bitstream in the same band, noise on | 82.99 dB | 82.68 dB |

The words reach a higher SNDR than the bitstream in the same band, because
the droop attenuates the modulator's shaped noise near 4 kHz by up to
11.8 dB and the signal at 1047 Hz by only 0.7 dB. If the microcontroller
corrects the droop, it raises that noise again together with the noise
aliased from 4 to 12 kHz. An ideal correction, applied bin by bin to the
words' spectrum, leaves 81.08 and 80.83 dB, 1.9 dB below the bitstream's
SNDR and 4.5 to 5.3 dB below the uncorrected words.

The digital top's power after calibration comes from a gate-level run of
the routed netlist in Icarus, with the activity of the model's -6 dBFS
bitstream over 4096 cycles after cal_done, read by OpenROAD at the typical
corner with the routed layout's parasitics (`make flow`, in the same CI run):

| Clock | Total | Internal | Switching | Leakage |
|---|---|---|---|---|
| 1.024 MHz | 12.23 uW | 7.55 uW | 4.67 uW | 0.010 uW |
| 256 kHz | 3.06 uW | 1.89 uW | 1.17 uW | 0.010 uW |

At 1.8 V, 12.23 uW is 6.8 uA, against the modulator's 37.35 uA. The
controller's sequence stops on its gated clock, so nearly all of it is the
decimator's three integrators and their adders, its word counter and the
clock trees. The combs run on a clock that pulses once a word. The activity
record sets 2049 of the 2064 nets, and the other 15 are the clock tree
ahead of the clock gates, which OpenROAD sets from the clock itself.

## Integration

1. Connect the controller's trim to trim4 to trim0, cal_short to cal_short,
   and the modulator's bs to the controller's bs. Both take the same clk.
2. Hold the modulator's rst high while rst_n is low, and release rst before
   or with rst_n. The controller's settling phase clears the integrators'
   start state.
3. Discard the bitstream until cal_done rises. While cal_short is high the
   input is disconnected from the sampling capacitors.
4. Connect the modulator's bs to the digital top's bs. A 1 is +1 and a 0 is
   -1 in units of the 0.8 V reference, and the top samples it on the falling
   edge of clk.
5. Read data when valid is high, and keep only the words with settled high.
   A word of v R^3 is an input of v times the 0.8 V reference. The first
   settled word comes three to four words after cal_done.

The reference must hold 1.3 and 0.5 V at every supply. The benches drive
refp and refn through 100 ohm, the input through 1 kohm per side, and ibias
from a current source on its own supply. The vcm pin comes from a divider and
must not be loaded with current.

ota1, ota2 and the comparator are drawn. Before tape-out the integrators'
capacitor arrays and switches, the clock generator, the bias and the vcm_in
buffer must be drawn, the whole modulator extracted and its benches run
again. The digital top's routed layout on sky130hd has 1680 cells
(18,072 um^2 of cell area).

## How the figures were made

Every row is judged by `signoff run signoff/girdlesigma.toml`. ota1, ota2
and the comparator are simulated from their extracted layouts (Magic,
capacitance only) in every bench that uses them, and the other blocks from
their schematics with estimated wire loads. The rows on the model come from
the real-number model in `model/`, whose parameters the bench takes from
block decks at the same corner (see `doc/model.rst`). Its noise is an
estimate from ngspice's .noise analysis, because ngspice's devices are
silent in transient and it has no periodic noise analysis. The part that
phase 2 samples through the OTAs' closed loops comes from a .noise run of
each integrator in its phase-2 configuration, integrated from half the clock
to 1 GHz. The mismatch rows use 30 samples with signoff's fixed seeds. The
decimator's figures come from its RTL in Verilator, fed with the model's
records, and the digital top's power from a gate-level run of its routed
netlist in Icarus, read by OpenROAD.

## Not characterised

- The layout of every block but ota1, ota2 and the comparator, and the
  parasitics of the wiring between blocks.
- Noise on transistors. Every noise figure is the model's, from .noise.
- Power-supply rejection, input impedance, crosstalk from the digital supply,
  and linearity other than the SNDR sweep at ss_cold.
- Clock frequencies other than 1.024 MHz, and clock jitter.
- Input common modes outside 0.8 to 1.0 V, and a reference other than 1.3 and
  0.5 V.
- The offset after calibration on transistors. It is characterised on the
  model seeded with each sample's transistor offsets, and the code that the
  controller chooses on transistors was not simulated.
- Drift of the calibrated offset with temperature and over life.
- The digital top's power at any corner but typical, and its behaviour at
  supplies or temperatures other than the Liberty corners of the flow. The
  power after calibration comes from a gate-level run with unit delays, so
  the glitch power of its adders is an estimate.
- A filter after the decimator, for example to correct its droop.
