# Offset calibration

The calibration controller (`rtl/cal_ctrl.sv`) sets the 5-bit trim code of
the first OTA so that the modulator's own offset is cancelled. It shorts the
input, watches the bitstream, and runs a successive-approximation search on
the trim code, most significant bit first. A higher code lowers the offset,
and a positive offset gives more ones than zeros in the bitstream.

## Sequence

After reset the controller holds cal_short high and the trim code at 16. It
then runs through the following phases and raises cal_done 20,896 clock cycles
(20.4 ms at 1.024 MHz) after reset is released.

| Phase | Cycles | What happens |
|---|---|---|
| Settling | 256 | cal_short high, trim at 16, so that the common-mode loops and the integrators settle |
| Search step, bit 4 to bit 0 | 5 x 4128 | the trial code is set, 32 cycles are discarded and the ones of bs are counted over the next 4096 cycles |
| Done | from cycle 20,896 | the chosen code is held, cal_short is low and cal_done is high |

The trial code of each step is the code kept so far with the step's bit set.
The bit is kept when the count is above 2048, because the offset has then not
yet changed sign. A count of exactly 2048 rejects the bit.

The search alone stops on one side of zero, up to a whole code away. The
controller therefore keeps the count of the last kept trial (code k) and of
the last rejected trial, which is always code k + 1, and after bit 0 it
chooses whichever of the two codes left its count nearer 2048. On a tie it
keeps code k.

## Ends of the range

If every trial is kept, the offset is still positive at code 31. The
controller holds code 31 and raises cal_sat together with cal_done.

If no trial is kept, code 0 was never counted. Its count is estimated from
codes 1 and 2, which were, as twice the count of code 1 less the count of
code 2. If that estimate is below 2048, the offset lies beyond the range, so
the controller holds code 0 and raises cal_sat. Otherwise the offset crosses
zero between codes 0 and 1, and the controller chooses between them as above
with cal_sat low.

Note that cal_sat means the offset's zero lies beyond an end of the trim
range, so the residual offset is no longer bounded by the trim step. The test
is the same at both ends, and a count of exactly 2048 at code 31, or an
estimate of exactly 2048 at code 0, does not raise cal_sat.

## Timing

Cycles are counted in rising edges of clk after rst_n rises. The trim code
changes only on the rising edges that end a step (edges 4384, 8512, 12640 and
16768) and on edge 20,896, where cal_done rises.

bs is sampled on the falling edge of clk, because it changes just after the
rising edge, when the comparator decides, and has settled well before the
falling edge at every corner. Everything else is registered on the rising
edge. The front end takes trim and cal_short at the falling edge that follows.

Each count can be off by about one from the offset's true count, because the
integrators' state at the window's edges is not known. One count is
vref / 2048 (0.39 mV) of input-referred offset, so the choice between codes
k and k + 1 can be wrong where their residual offsets differ by less than
about two counts.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | modulator clock, 1.024 MHz |
| rst_n | input | 1 | asynchronous reset, active low. The modulator's rst must be high while rst_n is low |
| bs | input | 1 | bitstream from the comparator, sampled on the falling edge of clk |
| recal | input | 1 | a rising edge repeats the whole calibration |
| trim | output | 5 | trim code to the first OTA's trim DAC, 16 in reset |
| cal_short | output | 1 | high shorts the modulator's input, high in reset and during calibration |
| cal_done | output | 1 | high once the chosen code is held, low in reset |
| cal_sat | output | 1 | high with cal_done when the offset lies beyond the trim range, low in reset |

## Registers

Every register is reset by rst_n. The sequence's registers run on a copy of
clk gated by the kit's clock-gate cell, which is enabled while cal_done is
low and in the cycle that restarts the sequence after a recal, so the
controller's clock stops once the code is held. recal_sync runs on clk
itself. Every register but bs_sampled is clocked on the rising edge.

| Register | Width | Reset | Contents |
|---|---|---|---|
| state | 2 | settling | settling, search or done |
| cycle | 13 | 0 | cycle within the settling phase or the step |
| bit_index | 3 | 4 | bit under trial |
| kept | 5 | 0 | code kept so far |
| any_kept | 1 | 0 | some trial was kept |
| ones | 13 | 0 | ones counted so far in the step |
| count_kept | 13 | 0 | count of the last kept trial |
| count_rejected | 13 | 0 | count of the last rejected trial |
| count_two | 13 | 0 | count of the bit-1 trial, for the estimate at the bottom end |
| trim | 5 | 16 | trim output |
| cal_short, cal_done, cal_sat | 1 each | 1, 0, 0 | outputs |
| bs_sampled | 1 | 0 | bs taken on the falling edge of clk |
| recal_sync | 3 | all ones | two synchronising stages of recal and the previous value for edge detection |

## Recalibration

The trim step follows temperature. At the first OTA's summing nodes it is
0.68 mV a code at ss, 1.62 V, -40 C and 1.07 mV at 85 C (means of 30 mismatch
samples on transistors, `model_offset` in the CI sign-off run of commit
885ede2), so a code found at one temperature moves the summing nodes by
roughly (code - 16) times 3.1 uV/K at another. Referred to the input, the step
and this drift are larger by the factor 1 + Cp/Cs1, where Cp is the parasitic
capacitance of the sampling capacitors' top plates. After a large change of
temperature you can raise recal to calibrate again.

recal passes through two synchronising registers. The sequence restarts at the
second rising edge after the edge that first samples recal high. At that edge
the trim code returns to 16, cal_short rises and cal_done and cal_sat fall,
and cal_done rises again 20,896 cycles later. A recal held high restarts the
sequence only once, and a recal that is already high when reset is released
does not restart it. While the search runs, the modulator's integrators are
not reset, so the settling phase also clears the state left by normal
conversion.

## Verification

The self-checking testbench (`make logic-bench`, bench logic_bench) runs the
controller around the real-number model with the parameters of
`tests/cases/model_typical.txt`, whose values are typed in with a trim step of
1.05 mV, and prints `failures = N`. Noise is off except in three seeded
cases. The cases cover:

- offsets across the trim range and beyond both ends,
- an offset whose zero lies exactly on each code, and offsets 0.3 code either
  side of every boundary between codes,
- recal and reset in settling, during the search, in the last step and after
  cal_done, and a recal that is held high or already high at reset,
- bit patterns that reach the first and last counted cycle of a step, fill the
  discarded cycles, and set up ties and both ends of the final choice.

In a pattern case the bench drives bs itself and expects an exact code. It
holds bs valid only around the falling edge of clk, so a controller that
samples it elsewhere counts the wrong bits. In a model case the bench reads the
model's offset at every code with the trim overridden. The chosen code fails
when its residual offset is more than two counts (0.78 mV) above the best
code's, which is the rounding error that the design budgets (half a code plus
one count). The bench aims at one count, and a case that misses that aim is a
failure unless `benches/logic_bench.py` lists it with its cause. A listed case
that meets the aim fails as well, so the list must be kept true.

In every case logic_bench also counts the edges of the gated sequence clock
from the end of the cycle in which cal_done rises until a recal restarts the
sequence, and a single edge is a failure. It runs the controller inside the
digital top (`rtl/girdlesigma_digital.sv`) beside the decimator, and checks
that the decimator's settled flag is low while cal_short is high.

The Icarus reset test (`make logic-reset`, bench logic_reset) holds reset
with every input of the digital top unknown, releases it, and counts the
output bits that are X or Z in reset and over the eight cycles after it.
`make flow` takes the digital top (`rtl/girdlesigma_digital.sv`, which holds
the controller and the decimator) through the OpenROAD flow on sky130hd at
1.024 MHz, with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5%
derate. It prints the worst slack of the routed layout, the gating checks of
both clock gates and the routing and antenna violations, and it fails if the
constraints leave a port or an endpoint untimed. It then measures the power
after calibration (see below).

The planted fault `tests/faults/cal_ctrl_late_window.patch` opens every count
window one cycle late. The fault check of `signoff` applies it to a copy and
must see logic_bench fail.

## Power after calibration

Once cal_done rises, the sequence's clock gate stays closed and only the recal
synchroniser of the controller is still clocked, so the power of the digital
top is mostly that of the decimator. `make flow` measures it on the routed
netlist. The real-number model (`build/model/model_run`, with the typed-in
parameters and seed 1) writes the bitstream of a -6 dBFS sine, and
`flow/power_bench.sv` plays it into the routed netlist in Icarus with the
kit's cell models at unit delay, with osr at 01 and recal low. The bench
calibrates from reset and records the activity of every net over the 4096
cycles (32 words) after cal_done. The same bench runs on the RTL, and the
flow fails unless the cycle of cal_done, the trim code and every word agree.
OpenROAD then reads the record with the routed layout's SPEF and the typical
Liberty (tt, 25 C, 1.80 V). The figures below are from the logic_flow bench
of the CI sign-off run of commit 885ede2.

| Clock | lp | Total | Internal | Switching | Leakage |
|---|---|---|---|---|---|
| 1.024 MHz | low | 12.23 uW | 7.55 uW | 4.67 uW | 0.010 uW |
| 256 kHz | high | 3.06 uW | 1.89 uW | 1.17 uW | 0.010 uW |

The record annotates 2049 of the 2064 nets. The other 15 are the clock tree
ahead of the gates, whose activity OpenROAD takes from the clock itself (two
edges a cycle, as in the record). The clock trees are built from clkbuf_2
and clkbuf_4 cells without dummy loads, which took the power at 1.024 MHz
from 14.80 to 12.23 uW (see the note on the clock tree of the digital top).
The 78 integrator registers and their adders take most of the rest, and the
registers behind the word gate and the controller's registers a few tenths
of a microwatt. Note that the glitches in the adders follow the cell models'
unit delays, so the combinational part is an estimate.

## Results

Each figure below comes from the CI sign-off run of commit 885ede2
(`signoff run signoff/girdlesigma.toml`). The logic_bench figures are from the
model with the typed-in parameters, and the flow's figures are from the
routed layout on sky130hd.

| Bench | Figure | Result |
|---|---|---|
| logic_bench | failed checks in 139 cases, the gated clock's edges after cal_done included | 0 |
| logic_bench | listed misses | 2 |
| logic_reset | output bits of the digital top unknown in and after reset (Icarus 13) | 0 |
| logic_flow | worst setup slack, slow corner (rst_n recovery at the decimator's bs_sampled) | 386.34 ns |
| logic_flow | worst hold slack, fast corner | 0.13 ns |
| logic_flow | worst gating checks of both clock gates, setup and hold | 971.27 ns, 0.70 ns |
| logic_flow | routing DRC errors and antenna violations | 0 |
| logic_flow | cells, without taps and fill | 1680 (18,072.3 um^2) |
| logic_flow | power after calibration at 1.024 MHz and at 256 kHz | 12.23 uW, 3.06 uW |
| logic_flow | CPU time of the flow, its report and the power (user plus system) | 424 s |

The two listed misses lie 0.3 code above a boundary, where the residuals of
codes k and k + 1 differ by 1.6 counts. The counts of the two codes tie about
2048, and a tie keeps code k.

| Case | Counts of k and k + 1 | Chosen code, residual | Best code, residual |
|---|---|---|---|
| boundary_0_1_above | 2049 (estimated), 2047 | 0, 0.84 mV | 1, 0.21 mV |
| boundary_10_11_above | 2049, 2047 | 10, 0.84 mV | 11, 0.21 mV |

Both residuals are within the 1.5 mV limit of the specification on the offset
after calibration.

With the planted late count window, the fault check of the same CI run saw
logic_bench fail with 22 failed checks, so the fault is caught.

## Calibrating on the model

`make calibrate` builds `build/model/calibrate`, which runs one calibration on
the model. It needs `+params=FILE`, and takes `+seed=N`, `+noise=0|1` and any
model parameter as a plusarg (`+offset1=2.5e-3`). It prints the chosen code,
whether it saturated, the cycle of cal_done, and the model's offset at code 16
and at the chosen code.
