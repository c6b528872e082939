Soft input common-mode reference
================================

What was seen
-------------
In the first bias block, vcm_in was the diode-connected replica of the input
pair over a res_high_po drop, with about 0.5 MOhm of source impedance and
an estimated 0.2 pF of gate and wiring capacitance. Both integrators switch their
sampling capacitors' top plates onto it in every phase 1. A transient of the
bias block, the clock generator and both integrators on the schematic at
ss_cold, with zero differential input and y toggling every cycle, was
measured over the last 10 of 30 cycles after reset. The sampled value is
vcm_in where p1e has fallen to 95% of the supply and the top-plate switches
open, and the other rows are taken from it:

======================================  ========  ========  ========
u_cm                                    0.8 V     0.9 V     1.0 V
======================================  ========  ========  ========
sampled value, from the DC value        -14 mV    +20 mV    +53 mV
largest excursion in phase 1            +65 mV    -53 mV    -96 mV
lowest point in the next phase 2        -96 mV    -80 mV    -85 mV
spread of the sampled value             22 mV     1.7 mV    7.1 mV
======================================  ========  ========  ========

The sampled reference therefore depended on the input common mode, on the
bit pattern and on the kick that the previous phase left behind.

Cause
-----
While the top plates are on vcm_in they outweigh everything else on the
node, so it follows the common-mode step of the bottom plates (u_cm - 0.9 V)
in part, and the replica's 0.5 MOhm can't pull it back within a phase. When
the top-plate switches open, their channel charge lands on about 0.2 pF and the
node recovers over most of phase 2. In a settled cycle the mean charge that
the top plates take from vcm_in is close to zero, because the summing node
sits at vcm_in + 0.9 V - u_cm, so the errors come from these transients and
not from a steady load current.

Fix
---
vcm_in is now driven by a two-stage buffer inside the bias block, and the
replica's node (replica) feeds only the buffer's reference input and the
gates of the two tail replicas. The first stage is an NMOS pair at the
replica's density with a PMOS mirror, on a 0.5 uA tail. Its gain is held to
about 3 by a 2 MOhm res_high_po across the mirror, so that the 20 pF MIM
decoupling capacitor on the output is the dominant pole. The output stage is
six PMOS units of the mirror (1.5 uA) against three 0.5 uA sinks, so it
sinks up to 1.5 uA and sources far more. The buffer takes 1.7 to 1.8 uA,
and the bias block 5.79 uA at tt (4.0 uA before).

The buffer was checked in a scratch deck that opens its feedback gate
through 1 GH and injects through 1 F, and loads its output with a DC current
(schematic):

=============================================  ========  ========  ========
Corner                                         tt        ss_cold   ff_hot
=============================================  ========  ========  ========
loop gain at 10 Hz                             51.4 dB   53.6 dB   49.4 dB
crossover, phase 2                             0.90 MHz  1.09 MHz  0.79 MHz
phase margin, phase 2                          66.9 deg  58.9 deg  72.5 deg
phase margin, 5.75 pF of top plates on         71.2 deg  63.5 deg  76.4 deg
vcm_in - replica, no load                      -0.8 mV   -1.1 mV   -0.2 mV
vcm_in - replica, sourcing 0.5 uA              -4.3 mV   -3.5 mV   -4.9 mV
vcm_in - replica, sinking 0.5 uA               +4.2 mV   +2.4 mV   +6.4 mV
=============================================  ========  ========  ========

The same transient as above, with the buffer:

======================================  ========  ========  ========
u_cm                                    0.8 V     0.9 V     1.0 V
======================================  ========  ========  ========
sampled value, from the DC value        -0.2 mV   0.0 mV    +0.3 mV
largest excursion in phase 1            +4 mV     -7 mV     -16 mV
lowest point in the next phase 2        -1.8 mV   -1.8 mV   -2.1 mV
spread of the sampled value             0.03 mV   0.07 mV   0.18 mV
======================================  ========  ========  ========

The step at the start of phase 1 overshoots once, by about a quarter of its
size, and is within 0.5 mV of its final value at the end of the phase.

With vcm_in stiff, the summing node of the first integrator follows
0.9 V - u_cm in full, as the girdlesigma architecture assumes (Top-level
ports). In the transient at ss_cold its common mode at the end of phase 2
runs from 935 mV at u_cm = 0.8 V to 761 mV at 1.0 V (914 mV to 817 mV
before), and the first OTA's tail keeps 101 mV at u_cm = 1.0 V (146 mV
before). That is the 100 mV that the architecture leaves at the ends of the
input range. The soft node had given back part of that range by following
the input common mode, but by an amount that changed with the bit pattern and
with the kick of the previous phase.

The modulator bench at ss_cold on the schematic, at half full scale, gives a
bitstream mean error of 0% at u_cm = 0.8 V and 0.78% at 1.0 V with the
buffer, against 1.56% and 0% in an earlier run of the same bench on the
first bias block. One bit of the 256 counted is 0.78%, so both results are
within a bit or two of each other and well inside the 2% limit.

The buffer's offset adds to vcm_in directly. It was not simulated with
mismatch. The pair has 10 um^2 of gate a side and the mirror 1 um^2, so
expect a few mV.

Loop-gain bench
---------------
The buffer is now its own subcircuit (vcm_buffer), with its feedback gate on
a port that the bias distributor ties to the output, so that the
``vcm_buffer_loop`` bench can break the loop there by double injection. The
bench runs two copies of the buffer beside the bias distributor, loaded with
its 20 pF decoupling, the top-plate switches of both integrators with their
sampling capacitors, and 20 fF of wiring. In phase 1 the switches are closed
and in phase 2 they are open. Schematic runs of that bench give:

=========  ===============  ===============  ===============
Corner     phase margin     crossover        loop gain at 1 Hz
=========  ===============  ===============  ===============
tt         70.4 deg         0.90 MHz         51.4 dB
ss_cold    63.1 deg         1.10 MHz         53.6 dB
ff_hot     75.4 deg         0.78 MHz         49.4 dB
=========  ===============  ===============  ===============

Phase 2, with the top plates off the node, is the lower margin at every
corner (phase 1 gives 74.6, 68.6 and 78.8 deg). A check of the phase-2 copy
at ss_cold with the loop opened through 1 GH and driven through 1 F instead
gave 63.1 deg at 1.11 MHz. The scratch deck's 58.9 deg at ss_cold was taken
with a DC load current on the output, which the bench does not apply,
because the top plates take no mean current in a settled cycle.
