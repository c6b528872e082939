CPU time of the whole CI run
============================

What was seen
-------------
With the model, the calibration logic and the agreement bench in the
sign-off, ``.ci/run`` on a fresh clone of commit 78bee53 took 1483 s of wall
time on eight cores and used 168.2 CPU-minutes, against the 150 that CI may
use.

Cause
-----
The sign-off's benches ran for about 159 CPU-minutes, read from the times of
their run folders in that CI run (each run holds one core):

======================================  ============  =====================================
Bench                                   CPU-minutes   Runs
======================================  ============  =====================================
modulator                               66.6          8 runs of 304 cycles, 492 to 508 s
agreement                               31.6          3 runs of 304 cycles, and the model's
                                                      block decks at each corner
model_offset                            30.7          90 mismatch samples of the front end,
                                                      15 to 32 s each
settling                                7.5           3
logic_flow                              4.6           1 (pin access 150 s of 274 s)
model_sndr                              4.4           2
startup                                 4.2           3
comparator_offset                       3.5           30 mismatch samples at typical
the other benches                       5.8
======================================  ============  =====================================

The faults, the tests, the builds and ota1's own sign-off took the other
nine. The eleven transistor runs of the whole modulator are the plan's (three
corners, three more inputs at typical, two input common modes at ss_cold,
agreement at three corners); at about 490 s each they take 90 CPU-minutes,
where the plan counted on under 10 minutes each. The front end's 90 samples
come from its trim-reach row at every corner.

Fix
---
The comparator's offset over its 30 samples gates nothing (the row has no
limit and the integrators divide that offset away), so it left the sign-off:
``make comparator-offset`` runs it for the datasheet from
``benches/comparator_offset.toml``. That saves about 3.5 CPU-minutes. Nothing
else that was tried kept the figures.

``.ci/run`` on a fresh clone of commit 9abcf16, with that change, took 1348 s
of wall time on eight cores and used 147.2 CPU-minutes, under the 150. Its
eight modulator runs took 417 to 479 s from their run folders' first to last
file times, against 492 to 508 s in the run of commit 78bee53, so most of the 21
CPU-minutes between the two runs is the machine's speed, which varies by
about a fifth between sessions, and not the change. The margin of 2.8
CPU-minutes is smaller than that variation: a run on a slower session can
pass 150 again. At 147.2 CPU-minutes a machine with 2 cores needs about 74
minutes of wall time, inside the 120 at which a run does not land.

Three later runs on fresh clones, of commits d8ca13e, 44e51b7 and 448741f,
which changed the documents and the model benches' code but no deck, gave
the same sign-off figures and used 147.8, 151.9 and 146.2 CPU-minutes (1328,
1379 and 1306 s of wall time). One run in four passed 150, so the total
stays open in ``signoff/pending`` with every figure.

Attempts
--------
Each was a scratch copy of a deck from the CI run of commit 78bee53, ota1
extracted, run in one session. The machine's speed varied by about a fifth
within that session (the adopted modulator deck took 150 s beside four other
runs and 173 s run alone an hour later), so only runs made side by side
compare.

The modulator deck at ss_cold, cut to 100 µs (102 cycles), five runs side by
side. Matrix load takes 109 of its 150 s, at 4.2 Newton iterations a time
point, and three quarters of the time points lie within 50 ns of the two
clock edges:

=====================================  ==============  =============
Options added                          Time points     Analysis time
=====================================  ==============  =============
none (the adopted deck)                33,103          150 s
``abstol=1e-10``                       33,066          142 s
``vntol=1e-5``                         33,177          144 s
both                                   33,056          146 s
``reltol=2e-3``                        29,340          136 s
``xmu=0.4``, ``xmu=0.3`` (later)       32,554, 32,462  181 s, 184 s
=====================================  ==============  =============

None gains more than a tenth, and the looser relative tolerance is of the
kind that moved the bitstream before (see the note on the modulator's CPU
time). The deck's first transient, which finds the comparator's clock edge,
takes 9.6 s of each run.

The front end's offset deck, samples 1 at tt, 6 at ss_cold and 2 at ff_hot,
against a reference with ``reltol=1e-4`` (the adopted ``reltol=3e-4`` agrees
with it within 3 uV):

============================================  ==============  ===================================
Change                                        Analysis time   Against the reference
============================================  ==============  ===================================
trim slots moved into the drift window's      12 to 16 s      trim moves 3 to 27 mV off, offset
hold phases, run stopped at 4.3 us                            at ss_cold -7.87 against -1.73 mV
``reltol=5e-4``                               12 to 21 s      OTA part 0.14 mV off
default ``reltol``                            9 to 13 s       offset 0.45 mV off
``trtol=15``                                  11 to 12 s      OTA part up to 0.25 mV off
``trtol=40``                                  6 to 8 s        offset 1.07 mV off
``bypass=1`` (ngspice's default here is off)  13.5 s          offset -1.11 against 0.37 mV
``xmu`` 0.45, 0.4, 0.3                        16 to 18 s      no faster
second integrator left out                    12.3 s          switch part 0.04 mV off
============================================  ==============  ===================================

In the moved slots the common-mode loops have not settled two cycles after
reset, and the second integrator's sampling of x1 is part of the offset, so
neither measures the same thing.

The settling deck's first run, as the model benches use it, at ss_cold:
``trtol=7`` took 28 s against 68 s but gave tau1 of 31.5 ns against 37.1 ns
and slew2 10% lower; ``trtol=3`` took 52 s; with the KLU solver its
operating point failed through gmin and source stepping, and the run was
stopped.

After the settled offset bench and the drawn ota2 and comparator
----------------------------------------------------------------

``.ci/run`` on a fresh clone of commit 223d58f took 1608 s of wall time on
eight cores and used 180.1 CPU-minutes. The sign-off's benches ran for about
169 CPU-minutes, read from the times of their run folders:

======================================  ============  ==============================================
Bench                                   CPU-minutes   Runs
======================================  ============  ==============================================
model_offset                            59.5          120 mismatch samples, 24 to 39 s each
modulator                               45.6          5 runs of 304 cycles, 530 to 564 s
agreement                               34.5          3 runs, 479 to 518 s of transistor analysis
settling                                7.9           3
model_sndr                              5.7           2
startup                                 5.5           3
logic_flow                              4.0           1
the other benches                       6.0           27
======================================  ============  ==============================================

The machine was about as fast as the one of the run of commit 9abcf16: the
ss_cold agreement run's transistor analysis took 478.8 s, and a modulator run
at ss_cold took 508.8 s with the three drawn cells and 464.9 s with ota1 alone
drawn, side by side, against 467 s alone for ota1 alone in the earlier
session. Three changes added CPU time, and two took some back:

- The offset bench runs 12 us a sample instead of 7.25 us, because it waits
  six cycles for a sample's own common-mode offset to settle, with two short
  decks before it for the initial conditions. It also runs 30 more samples,
  at ss, 1.62 V, 85 C. With the whole second integrator in the deck, four
  samples took 30 to 38 s of analysis side by side, and the 120 would have
  taken about 75 CPU-minutes. Keeping only Cs2a's path brought a tt run from
  42.6 to 24.0 s with the same figures within 4 uV.
- ota2 and the comparator are simulated extracted, which added 9% to a
  modulator run.
- The half-scale rows read the agreement bench's transistor run, so the
  modulator bench runs five times instead of eight, which saves about
  27 CPU-minutes at this speed.

A second run, on a fresh clone of commit 353ae80, which changed the model
bench's code but none of its figures, gave the same sign-off figures and used
193.8 CPU-minutes in 1718 s, with 573.5 s of analysis in the ss_cold agreement
run, so the machine ran about a fifth slower than in the first.

The total stays open in ``signoff/pending``. By division, 180 CPU-minutes
need at least 90 minutes of wall time on a machine with 2 cores, inside the
120 at which a run does not land, and a machine a third slower would pass it.

The decimator and the digital top
---------------------------------

The CI run of commit 885ede2 on a fresh clone, with the decimator, its bench
and its planted fault added and the flow taking the whole digital top, used
176.6 CPU-minutes in 1582 s on eight cores. Its ss_cold agreement run took
486.2 s of analysis, so the machine ran at about the speed of the run of
commit 223d58f. The additions were kept small:

- The decimated SNDR comes from the SNDR bench's own records, two more quiet
  model runs for the filter's gain and three short runs of the RTL, a few
  seconds in all.
- The decimator bench runs the RTL alone, 38 cases in 11.2 s of CPU with its
  build, and its planted fault repeats only that bench.
- The flow of the digital top took 7.1 minutes against the controller's 4.0,
  because it places and routes 1680 cells instead of 587 and runs the
  gate-level power at both clocks (26 s).

Every other bench took the same time within the machine's own spread
(model_offset 57.2 minutes, the five modulator runs 43.7, the three
agreement runs 32.1), so the total stays open in ``signoff/pending``.
