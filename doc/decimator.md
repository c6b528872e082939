# Sinc3 decimator

The decimator (`rtl/sinc3.sv`) turns the modulator's bitstream into signed
words at the clock divided by R. It is a third-order cascaded
integrator-comb filter after Hogenauer: three integrators at the modulator
clock, a word counter, and three combs that run once a word on a gated clock.
R is 128 after reset and can be set to 64 or 256 with osr. The digital top
(`rtl/girdlesigma_digital.sv`) holds the decimator beside the calibration
controller, and the two go through the OpenROAD flow as one block.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the modulator's clock |
| rst_n | input | 1 | asynchronous reset, active low |
| bs | input | 1 | the bitstream, 1 as +1 and 0 as -1, sampled on the falling edge of clk |
| osr | input | 2 | R for the next word: 00 gives 64, 01 gives 128, 10 gives 256, and 11 behaves as 01 |
| cal_short | input | 1 | from the controller, high while the input is shorted |
| lp | input | 1 | the range, whose changes restart the settled count |
| data | output | 26 | signed word, two's complement |
| valid | output | 1 | high for one clock in the cycle in which data first holds a new word |
| settled | output | 1 | high when the word in data holds only converted input |

The digital top has the ports of both blocks, with one addition: lp is
registered on the rising edge of clk and drives the modulator's range pin as
modulator_lp, one clock after the input.

## Words

A word is the sum of the last 3R - 2 input values weighted by the
coefficients of (1 + z^-1 + ... + z^-(R-1))^3, so a full-scale input gives
±R^3 and a DC input of v times the reference gives v R^3:

| osr | R | Word rate at 1.024 MHz | Band | Full-scale word | Code of one LSB of the bitstream mean |
|---|---|---|---|---|---|
| 00 | 64 | 16 kHz | 8 kHz | ±262,144 | 2^-18 of full scale |
| 01, 11 | 128 | 8 kHz | 4 kHz | ±2,097,152 | 2^-21 |
| 10 | 256 | 4 kHz | 2 kHz | ±16,777,216 | 2^-24 |

Every register of the filter is 26 bits, the input's 2 bits plus 3 log2 256.
That holds the full-scale word at R = 256, and the integrators wrap freely,
because the combs take differences modulo 2^26 and the final word lies
within range. The all-ones and all-zeros streams give exactly +R^3 and -R^3
at every R (decimator_bench).

## Timing

Cycle n runs from one rising edge of clk to the next, and bs of cycle n is
sampled on its falling edge. With the first cycle after the release of reset
numbered 0, word boundaries fall on the rising edges that start cycles R, 2R,
3R and so on. The word that appears at the boundary starting cycle b holds
the bits of cycles b - 3R - 1 to b - 4, so its newest bit is four cycles old,
and valid is high during cycle b. The filter's group delay adds (3R - 3)/2
cycles, 194.5 cycles in all at R = 128 (190 us).

A new osr is taken at a word boundary, from the value present before that
rising edge, so every word has one length. Words that straddle a change of R
are not sinc3 words, and the settled flag marks them.

## Settled flag

settled is low during reset and in every cycle in which cal_short is high,
and it stays low for the first three words after cal_short falls. A change
of lp, and a boundary at which R changes, also leave the next three words
unsettled. The fourth word is the first whose window starts after the
event. In a power-up sequence the flag therefore rises with the fourth word
after cal_done, 3R to 4R cycles after the calibration ends, and again after
every recal.

## Response

The response is that of sinc3, |H(f)| = |sin(pi f R / fclk) / (R sin(pi f / fclk))|^3,
with zeros at every multiple of the word rate. At R = 128 the droop is
0.67 dB at 1 kHz, 6.33 dB at 3 kHz and 11.76 dB at the 4 kHz band edge. The
gains measured from the words of the model's bitstream are in the datasheet.

The droop can be corrected after the decimator, in the microcontroller's own
filter. Correction also raises the noise near the band edge, which includes
the modulator's shaped noise aliased from 4 to 12 kHz. The SNDR bench prints
the SNDR of the corrected words beside the uncorrected figure, so that you
can see what the correction costs at each corner.

## Clocks and power

The calibration controller's sequence registers run on a clock gated by the
kit's integrated clock-gate cell (sky130_fd_sc_hd__dlclkp_1), enabled while
cal_done is low. Once cal_done rises the sequence stops and only the recal
synchroniser, on the free clock, keeps running, and a rising recal opens the
gate for the cycle that restarts the sequence. logic_bench counts every edge
of the gated clock from the end of the cycle in which cal_done rises until
that restart, in each of its cases, and a single edge is a failure.

The combs and the data register run on a second gated clock that pulses
once a word, so the only registers clocked every cycle after calibration are
the three integrators, the word counter, the settled logic and the
synchronisers. The flow prints the digital top's power after calibration
from a gate-level simulation of the routed netlist, and the datasheet gives
it.

| Register | Width | Clock | Reset | Contents |
|---|---|---|---|---|
| bs_sampled | 1 | falling clk | 0 | bs of the cycle |
| integral1 to integral3 | 26 each | clk | 0 | the integrators |
| count | 8 | clk | 0 | cycle within the word |
| last | 8 | clk | 127 | R - 1 of the word in progress |
| valid | 1 | clk | 0 | the word boundary, one cycle late |
| delay1 to delay3 | 26 each | word clock | 0 | each comb's previous input |
| data | 26 | word clock | 0 | the word |
| unsettled | 2 | clk | 3 | words still to pass before settled may rise |
| settled_word | 1 | clk | 0 | the word in data is settled |
| lp_seen | 1 | clk | 0 | lp of the previous cycle |

## Verification

decimator_bench (`benches/decimator_bench.py`) drives the RTL in Verilator
through `benches/decimate.sv` and compares valid, data and settled on every
cycle with a reference written apart from the RTL
(`benches/sinc3_reference.py`, exact integers). The reference computes every
word from the integrators' closed form at the word boundaries and checks the
settled words against the sinc3 FIR sum. Its cases are the model's bitstream
of a -6 dBFS sine, seeded random streams at every osr code, the full-scale
streams and alternating bits, osr changes in mid-word, next to a boundary and
on consecutive words, reset pulses in mid-word and across a boundary, and the
settled flag through a whole calibration, a recal and lp changes. The printed
figure is the count of cycles on which any output differs. The planted fault
sinc3_comb_narrow keeps the last comb at 25 bits, and the bench catches it on
the all-ones stream at R = 256. In the CI sign-off run of commit 885ede2 no
cycle of the 38 cases differed (11.2 s of CPU with the build), and with the
fault applied 1152 cycles did.

logic_reset checks that every output of the digital top is known after reset
in Icarus, and logic_bench runs the digital top around the model and checks
that settled stays low while cal_short is high and is high 64 words after
cal_done.
