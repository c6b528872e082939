Real-number model
=================

The model (``model/girdlesigma_model.sv``) describes the modulator's loop in
real-valued SystemVerilog, one update of each integrator a clock cycle. It
carries the DC gain, slewing and linear settling of both integrators, the
offsets of both integrators and of the comparator, the comparator's
hysteresis, the trim DAC's step for each bit, and the noise of both
integrators as seeded white, kT/C and 1/f sources. The parameters are read at
run time from a file, so one build serves every corner. Verilator builds it
(``make model``), and Icarus (``iverilog -g2012``) reads the same sources.

Ports
-----

===========  =========  ================================================================
Port         Direction  Function
===========  =========  ================================================================
clk          input      1.024 MHz, high is phase 1 (sampling), low is phase 2 (integration)
rst          input      high clears both integrators
cal_short    input      high takes the differential input as exactly zero
trim[4:0]    input      trim code, 16 is zero trim
vin          input      differential input inp - inn (real, V)
bs           output     bitstream, 1 means y = +1 (the DAC subtracts +vref in the next phase 2)
x1, x2       output     differential outputs of the integrators (real, V)
offset       output     offset that the model adds to the input at the present trim code (real, V)
===========  =========  ================================================================

Operation
---------

The timing follows the transistors, so that the model can be compared with
them bit for bit.

At the rising edge of clk the comparator decides on x2. The bit y is +1 when
x2 + offset_cmp + y_previous * hysteresis / 2 > 0, and -1 otherwise. bs
takes it at this edge and holds it for the whole cycle. A negative
hysteresis, which favours a change of decision, is taken as it comes,
because the comparator bench resolves the hysteresis only to about 0.25 mV
and its figure can fall on either side of zero.

At the falling edge rst, cal_short, trim and vin are sampled. When rst is
high both integrators are cleared. Otherwise both integrate with the y of
the last rising edge and with x1 as it was before this edge. The ideal
steps are::

    d1 = b1 (u + offset_now + noise1 - y vref)

    d2 = c2 (x1 + offset2 + noise2) - a2 y vref

where u is vin, or 0 when cal_short is high. offset_now is offset1 plus
(trim[k] - mid[k]) trim_bitk summed over the five bits, with mid = 16.

Charge on the integrating capacitor is conserved with the summing node at
-vout/A, where A is the OTA's DC gain. The output that the integrator would
reach after infinite time is then::

    target = (x (1 + 1/A) + d) / (1 + (1 + r)/A)

with r the sum of the input capacitor ratios (b1 for the first integrator,
c2 + a2 for the second). The old output leaks and the step shrinks by the
feedback factor 1/(1 + r).

The output then moves toward the target in the time t_integrate, first at the
slew rate and then linearly with the time constant tau, as in Malcovati et
al., "Behavioral modeling of switched-capacitor sigma-delta modulators"
(IEEE Transactions on Circuits and Systems I, 2003). With the step s =
target - x:

- when abs(s) <= slew tau, the output settles linearly and keeps an error of
  s exp(-t_integrate/tau),
- otherwise it slews for t_slew = abs(s)/slew - tau and then settles linearly,
  keeping an error of slew tau exp(-(t_integrate - t_slew)/tau),
- when t_slew reaches t_integrate, it only slews, by slew t_integrate.

Noise
-----

noise1 and noise2 are drawn at every rising edge from their own generators
in ``model/girdlesigma_noise.sv``. Each draw is a white part with variance
white * clock / 2 + ktc + sampled, plus a flicker part. The density plays
the OTA's noise up to half the clock, and sampled adds what phase 2 samples
through the closed loop from above it. The flicker part is the sum of
one-pole low-pass sections driven by independent Gaussian draws. Their
corners are spaced evenly in log frequency, at least four to a decade, from
noise_floor_hz to clock/2. The section weights follow corner^(-exponent) and
are scaled so that the sum has the density flicker / f^exponent. The sum is
within 0.2 dB of that density from 100 Hz to 4 kHz, 0.5 dB low at three
times noise_floor_hz and 1.7 dB low at noise_floor_hz itself, below which it
levels off. Each section starts in its steady state, so a record has its
full low-frequency noise from the first cycle.

The Gaussian draws come from a SplitMix64 generator through the Box-Muller
transform. ``+seed=N`` seeds both sources (default 1), and the same seed
gives the same record in Verilator and in Icarus. ``+noise=0`` turns every
source off. The noise densities come from the .noise analysis of the block
benches, so every figure that the model gives with noise is a .noise
estimate.

Parameter file
--------------

The file named by ``+params=FILE`` holds one ``name value`` a line in SI
units, and ``#`` starts a comment. Every name below must be given exactly
once. A missing file, a missing, unknown or repeated name, or a line that is
not a name and a number stops the run with a fatal error. After the file is
read, a plusarg of a parameter's own name overrides it (for example
``+offset1=2.5e-3``).

======================================  ======  ==================================================================
Name                                    Unit    Meaning
======================================  ======  ==================================================================
vref                                    V       differential reference (0.8)
b1                                              Cs1/Ci1 (0.2)
c2                                              Cs2a/Ci2 (0.625)
a2                                              Cs2b/Ci2 (0.25)
gain1, gain2                            V/V     DC gain of ota1 and ota2
slew1, slew2                            V/s     differential output slew rate of each integrator in phase 2
tau1, tau2                              s       linear settling time constant of each integrator in phase 2
t_integrate                             s       time each integrator has to settle in phase 2
offset1                                 V       input-referred offset of the first integrator at trim code 16, from x1's drift
offset2                                 V       offset of the second integrator, referred to x1
offset_cmp                              V       comparator offset at x2
hysteresis                              V       comparator hysteresis at x2
trim_bit0 to trim_bit4                  V       move of the first OTA's summing nodes when that bit goes from 0 to 1, not input-referred
noise1_white                            V^2/Hz  one-sided input-referred white density of the first integrator
noise1_flicker                          V^2/Hz  its flicker density at 1 Hz
noise1_exponent                                 flicker slope (about 0.84 for nfet_01v8)
noise2_white, noise2_flicker,                   the same for the second integrator, referred to x1
noise2_exponent
ktc1                                    V^2     sampling kT/C variance a cycle of the first integrator, input-referred, both phases
ktc2                                    V^2     the same for the second integrator, referred to x1
sampled1                                V^2     first OTA's summing-node noise that phase 2 samples from above clock/2, a cycle
sampled2                                V^2     the same for the second OTA, referred to x1
clock                                   Hz      1.024e6
noise_floor_hz                          Hz      lowest corner of the 1/f generator (the record's lowest bin)
======================================  ======  ==================================================================

The model adds the trim bits' moves to offset1 as if both were input-referred.
Referred to the input, a move at the summing nodes is larger by the factor
1 + Cp/Cs1, where Cp is the parasitic capacitance of the sampling capacitors'
top plates, so the model's trim steps are smaller than the circuit's.

Two sets are kept among the test cases. ``tests/cases/model_ideal.txt`` is
the ideal loop (gains of 1e9, slew 1e12 V/s, tau 1 ps, no offset,
hysteresis or noise). ``tests/cases/model_typical.txt`` holds typical values
typed in for tests, which are not a measurement.

Running the model
-----------------

``make model`` builds ``build/model/model_run``, a top that runs the model
open-loop in trim. The first rising edge of clk comes half a period after
time 0, because the model reads its parameters at time 0 and stops if clk
rises before that. A top of your own must do the same.

==========================  ==============================================================
Plusarg                     Meaning
==========================  ==============================================================
+params=FILE                parameter file (required)
+cycles=N                   cycles after reset (required)
+reset_cycles=N             cycles with rst high first (default 16)
+vin=V                      DC input (default 0)
+amplitude=V                sine input amplitude * sin(2 pi K n / N) on cycle n after reset
+bin=K, +record=N           the sine's bin and record length, both needed with +amplitude
+trim=N                     trim code (default 16)
+cal_short=0 or 1           input short (default 0)
+seed=N, +noise=0 or 1      noise seed (default 1) and noise on or off (default on)
+out=FILE                   record of the cycles after reset
==========================  ==============================================================

Each line of the record is ``bs x1 x2`` for one cycle: the decision taken at
the cycle's rising edge and the integrator outputs it was taken on. The run
prints its progress and ends with ``cycles = N`` and ``bitstream_mean = M``,
the mean of y over the recorded cycles. A plusarg that is not a number, lies
out of range, or conflicts with another stops the run with a fatal error.

For example, a -6 dBFS sine at 1047 Hz::

    build/model/model_run +params=tests/cases/model_typical.txt +cycles=65536 \
        +amplitude=0.4 +bin=67 +record=65536 +out=build/model/sine.txt

SNDR
----

``benches/spectrum.py`` measures the SNDR of a record::

    python3 benches/spectrum.py build/model/sine.txt --bin 67 --plot build/model/sine.png

It removes the record's mean, applies a four-term Blackman-Harris window and
sums the signal's power over its bin and the three bins either side. The
noise and distortion are summed over the band, bins 3 to N/256 for a record
of N cycles (4 kHz at OSR 128), leaving out the signal's bins. The mean is
removed first because the window spreads DC into bin 3, which is in the band.
The script prints ``sndr_db`` and ``signal_dbfs``, the signal's power against
that of a full-scale sine (the bitstream's +-1).
The record length must be a power of two of at least 4096 cycles, and the
signal's bins must lie inside the band. A missing, short or garbled record
prints no figure and exits with status 1. ``plot_spectrum`` in the same
script draws the spectrum in dBFS a bin.

Parameters at a corner
----------------------

The model benches (``benches/model_bench.py``) take every parameter from
block decks that they run at the corner that ``signoff`` gives them, through
its header and cells. ota1 is therefore its extracted layout and the other
blocks are schematics. Each bench runs its own decks, and nothing is kept
from one bench or corner to the next.

===============================  ======================  =================================================================================
Parameters                       Deck                    How they are read
===============================  ======================  =================================================================================
offset1, trim_bit0 to trim_bit4  frontend_offset         offset1 from x1's drift at code 16, input-referred, and the bits from the summing-node difference at the stepped codes, both from the converting operating point
offset_cmp, hysteresis           comparator_offset       rising and falling switching points of the tracking loop's dither
gain1, gain2                     ota1_gain, ota2_gain    least DC gain over each integrator's output swing
slew1, tau1, slew2, tau2         settling                steepest slope toward the end value and an exponential fit, in the step's phase 2
t_integrate                      settling                length of the early phase 2
b1, c2, a2                       settling                settled steps of both integrators over their ideal inputs
noise1_*, noise2_*               ota1_noise, ota2_noise  white and 1/f fit of each OTA's input-referred .noise
ktc1, ktc2                       ota1_noise, ota2_noise  kT/C of the sampling capacitors at the bench's temperature
sampled1, sampled2               ota1_noise, ota2_noise  summing-node .noise in the phase-2 configuration from clock/2 to 1 GHz, less the bench's switches
===============================  ======================  =================================================================================

The settling deck runs only its first transient here. Its step holds y at
+1, so the first integrator steps by b1 (u - vref) and the second by
-a2 vref. Cs2a and Cs2b share Ci2 and switch alike, so c2 takes a2's ratio
to its nominal value. A second step was tried for c2. It drives x2 to -0.55 V,
beyond the modulator's swing, and at ss_cold it read c2 2% low at -40 C and
5% low at 85 C. At -40 C the ratio of a2 gives 0.6261, and a least-squares
fit of the modulator deck's own steps at that corner gives 0.6262. offset2 is 0, because no bench measures it and the loop
divides it by the first integrator's gain. vref is the bench reference of
0.8 V.

Model benches
-------------

``model_sndr`` runs a -6 dBFS sine at bin 67 of a 65536-cycle record, after
1024 cycles that are not recorded, once with noise (seed 1) and once
without. It prints sndr_db and sndr_quiet_db, model_seconds (the CPU time
of the run with noise), and the in-band variance of each noise part as the
model plays it, input-referred, in V^2:

==========================  ==============================================================
Figure                      Part
==========================  ==============================================================
ktc_inband_v2               the first sampling capacitor's kT/C, ktc1/OSR
ota1_sampled_inband_v2      ota1's noise sampled from above half the clock, sampled1/OSR
ota1_white_inband_v2        ota1's white density over the band
ota1_flicker_inband_v2      ota1's flicker from the lowest bin to the band's edge
ota2_inband_v2              ota2's white density, kT/C and sampled part, shaped by the
                            first integrator, (pi^2/3)/(b1^2 OSR^3) of their variance
==========================  ==============================================================

It also prints x1_cm_error_mv from its front-end deck.

``model_offset`` runs for one mismatch sample. The front-end deck gives
that sample's offset and trim steps. The rest of the loop is ideal and the
noise is off, because a count averages 4096 cycles. The comparator is ideal
too, because the two integrators divide its offset away. With the parameters
of a tt sample, a comparator offset of +-10 mV or a hysteresis of +-1 mV left
the chosen code and the residual unchanged. Then ``build/model/calibrate``
runs the calibration controller of ``rtl/cal_ctrl.sv`` around the model (see
the page on the offset calibration). The bench prints the size of the
input-referred offset at code 16 (offset_before_mv) and of the model's offset
at the chosen code (offset_after_mv), both again with their signs, the code,
whether it saturated, and the spare codes and trim step of the front-end
deck.

``agreement`` runs the modulator deck (trim code 16, 0.4 V DC, 16 cycles in
reset, 32 discarded and 256 counted) and the model with the same parameters
as ``model_sndr`` but without noise, since the transistors are silent in
transient. Both start from reset. It prints the distance between the two
bitstream means over the counted cycles (mean_diff_pct, in % of full
scale), both means, the number of counted cycles whose bits differ and the
first of them.

Results
-------

These figures come from runs of ``model_run`` built from the sources
committed with this page, with the two parameter sets among the test cases.
They are figures of the model, not of the circuit. Each SNDR run has 65536 cycles after 16 in reset,
with a 0.4 V amplitude (-6 dBFS) at bin 67 (1047 Hz) and seed 1.

===================================  ==========
Run                                  SNDR (dB)
===================================  ==========
ideal set                            84.83
typical set, noise off               84.96
typical set, noise on                80.65
===================================  ==========

The ideal set gives 84.38 to 85.22 dB over bins 55, 61, 67, 71 and 73 (859
to 1141 Hz), and the typical set with noise gives 80.42 to 81.74 dB over
seeds 1 to 6. A DC input of 0.4 V (half full scale) gives a bitstream mean
of exactly 0.5 over 256 cycles after 16 in reset and 32 discarded, with
either set and with noise on or off. One 65536-cycle record takes 0.26 s of
CPU in the Verilator build and about 40 s in Icarus.
