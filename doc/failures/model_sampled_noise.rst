Sampled OTA noise missing from the model
========================================

What was seen
-------------
The model played ota1's white input-referred density only up to half the
clock, 2.1e-12 V^2 in band at ss, 1.62 V, 85 C. In phase 2 the OTA's output is
sampled through its closed loop, whose unity gain lies at 7.6 to 9.2 MHz, so
its white noise folds into the band from far above half the clock. A .noise
run of ``benches/ota1_noise.sp`` at that corner, integrated from 1 Hz to
1 GHz, gave 98.8 uV rms at the output, about 5.5e-9 V^2 a cycle at the summing
node, which is 63% of the switches' 4kT/Cs1. The model bench also printed the
switches' in-band part as ktc1/(2 OSR), half of what a white variance a cycle
puts into the band.

Cause
-----
The model's generators took the fitted density (white and 1/f) and the
sampling kT/C, and nothing carried the part of the OTA's noise that lies
between half the clock and the loop's bandwidth.

Fix
---
Both noise benches now hold their integrator in its phase-2 configuration:
the bottom plates go through the phase-2 switches (held on) to refp and refn
for Cs1, and to the short and the references for Cs2a and Cs2b, with the
outputs' wiring estimate. The top plates stay on the summing nodes, because
the top-plate switches leak picoamperes from their wells into the bench's
gigaohm paths, and a first run with them in gave 36 uV rms in band from the
NMOS cascodes' flicker at a false operating point. A third .noise run takes the
differential summing-node noise from 512 kHz to 2 GHz. ``noise_fit.py``
integrates it from half the clock to 1 GHz, removes the share of the bench's
switches (their noise is the kT/C that ktc1 and ktc2 carry), refers ota2's part
to x1, and hands the results to the model as ``sampled1`` and ``sampled2``,
which add to the variance a cycle. Below half the clock the summing nodes
follow the OTA's input, which the fitted density already plays.

At ss, 1.62 V, 85 C (``signoff sim`` of ``ota1_noise`` and ``ota2_noise`` on a
copy of ``signoff/girdlesigma.toml`` with that corner, ota2 still on its
schematic) the sampled part was 5.12e-9 V^2 a cycle for ota1, with 12.5% of
the summing-node noise from the bench's switches, and 1.60e-8 V^2 for ota2
referred to x1. At ss_cold it was 3.15e-9 and 1.54e-8 V^2. In the CI run of
commit 223d58f, with ota2 extracted, the model bench took 3.15e-9 and
5.12e-9 V^2 for ota1 and 1.31e-8 and 1.38e-8 V^2 for ota2 at -40 and 85 C,
and the SNDR was 82.99 and 82.68 dB. model_sndr prints the in-band parts as the model
plays them: the switches' kT/C (ktc1/OSR), ota1's sampled part, ota1's white
density over the band, its flicker from the lowest bin, and ota2's white and
sampled parts shaped by the first integrator.
