Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. They worked concrete cases by hand and with
behavioural loops, and reported only faults that they could show. The table keeps
each finding with the fix that was taken and the test in this project that covers
it. Rows whose test is not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The worst step (abs(u - y) = 1.5) moves 1.2 pC a side onto Ci1. With a 9.4 uA tail less
       1.4 uA of trim current, ota1 slews for 255 to 335 ns of the 460 ns phase and
       behavioural loops gave 63 to 76 dB of SNDR.
     - serious
     - 20 uA tail with a 3 uA trim DAC, so slewing ends within 160 ns. ota1 is budgeted
       at 21 uA and the modulator at 37 uA.
     - Bench ``settling`` (row ``integrator1_settling``, every corner), and row ``sndr``
       on the model at ss_cold, -40 and 85 C, whose settling comes from the same bench.
   * - 2
     - A successive-approximation search that keeps a bit while the offset keeps its
       sign truncates, leaving up to 1.7 mV against the 1.5 mV limit.
     - serious
     - After the fifth bit the logic picks whichever of codes k and k + 1 left its
       count nearer 2048.
     - Bench ``logic_bench``, with offsets either side of every code boundary, which
       holds the choice to two counts and lists two cases that miss its one-count aim
       (Offset calibration, Results), and row ``offset_after_calibration`` over 30
       samples at each corner, with the controller's RTL around the model.
   * - 3
     - Cs1 carries Cs1 (0.9 V - u_cm) into the summing node each cycle, so over a
       0.7 to 1.1 V input common mode the tail or the input pair left saturation at
       ss_cold.
     - serious
     - Input common mode limited to 0.8 to 1.0 V, tail and pair given 200 mV each, and
       a vcm pin added for floating sensors.
     - Row ``input_common_mode``: bench ``modulator`` at ss_cold with vin_cm of 0.8 and
       1.0 V, held to 2% of full scale.
   * - 4
     - The noise budget had no margin, its quantization term was wrong, and the
       flicker integral was underestimated by a factor of 2.5.
     - serious
     - Budget redone with 1 dB of margin, 200 um^2 of gate on each input device.
     - Row ``sndr`` with the .noise estimate at the same corner (bench
       ``model_sndr``), and the fault ``ota1_pair_small``, whose input pair of 4 um^2
       must make that row fail.
   * - 5
     - With the switched-capacitor CMFB static, the cmfb node and the summing nodes
       touch only capacitors and gates, so the gain and phase benches had no DC
       operating point.
     - serious
     - cmfb is a port of ota1 and ota2. The benches define it with a bench-only servo
       of sub-hertz bandwidth and give the summing nodes gigaohm paths.
     - Benches ``ota1_gain``, ``ota2_gain``, ``ota1_loop`` and ``ota2_loop`` print the
       output common mode, and a run more than 10 mV from vcm_out prints no figure.
   * - 6
     - Only phase 2 was checked for stability, but phase 1 has a feedback factor of
       0.95 and a crossover about twice as high.
     - minor
     - Both phase configurations are checked and the lower margin is printed.
     - Benches ``ota1_loop`` and ``ota2_loop`` (rows ``ota1_phase_margin`` and
       ``ota2_phase_margin``).
   * - 7
     - Long pfet_01v8 has the threshold magnitude near 1.17 V at ss and -40 C, so a cascoded PMOS bias
       branch has no room.
     - minor
     - PMOS cascodes and their bias branch use L of 0.5 um or less.
     - The OTA benches at ss_cold use the bias block. A separate bias bench and the
       crossing runs are pending.
   * - 8
     - Nine 10-minute transistor runs left CI no margin, and the 10 minutes was not
       measured.
     - minor
     - One 304-cycle run at ss_cold is measured first, clkgen is kept small and only
       the needed nodes are saved.
     - The CPU time of the modulator bench at ss_cold and the CI wall time are recorded
       in the README.
   * - 9
     - The agreement row allows one differing bit in 256 cycles, and offset
       differences of 0.5 to 2 mV gave two.
     - minor
     - The model carries the offsets of ota1 and the comparator and both
       integrators' leakage. ota2's offset is taken as zero (Changes to the plan,
       Model parameters and the offset bench).
     - Row ``model_agreement`` at every corner.
   * - 10
     - The calibration logic sampled bs on the rising edge that starts the next
       decision.
     - minor
     - bs is registered on the falling edge of clk.
     - Bench ``logic_bench``, whose pattern cases hold bs valid only around the
       falling edge, and the flow's timing of the bs input (row ``logic_setup_slack``).
   * - 11
     - The trim step follows temperature, so a trim set at one temperature is off by
       (code - 16) times 3.3 uV/K at another.
     - minor
     - Stated in the datasheet, and a recal input repeats the calibration.
     - Bench ``logic_bench`` with recal in settling, during the search and after
       cal_done, and the datasheet's section on calibration.
   * - 12
     - Arithmetic slips in the calibration time and the trim range.
     - minor
     - Corrected in the plan.
     - None needed.
   * - 13
     - Not decided: the transmission gates' on-resistance at mid-rail at ss_cold and
       1.62 V, where both devices are near threshold.
     - open
     - The gate is sized on its own bench before use.
     - Row ``tgate_on_resistance``: bench ``tgate`` at ss_cold over 0.4 to 1.4 V.

Review of the changes to the plan
---------------------------------

The changes listed in the changes to the plan were reviewed in the same way,
by a reviewer who saw only the specification, the original plan and that list,
and who worked by hand calculation and small behavioural scripts without
simulating the project's circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The vcm_in buffer is a feedback amplifier with no committed stability
       check. By the kit's resistor model, its 2 MOhm res_high_po puts 124 fF on
       the first stage's output, a second pole near 570 kHz, and the margin falls
       to about 23 deg if the output PMOS runs in weak inversion at -40 C.
     - serious
     - None yet in the circuit. A scratch loop-gain deck on the schematic gave
       66.9, 58.9 and 72.5 deg at tt, ss_cold and ff_hot (63.5 deg at ss_cold with
       the top plates on), so the weak-inversion case was not seen there.
     - Row ``vcm_buffer_phase_margin`` at every corner (see 22).
   * - 15
     - ota2 keeps the fixed cascode gate. Reset leaves its summing nodes at
       vcm_out, 0.3 V above vcm_in at 1.98 V, so its pair runs in triode for
       3 to 7 cycles after reset, which the model will not carry.
     - minor
     - Give ota2 the tail-following cascode gate of ota1.
     - Row ``ota2_reset_triode`` (see 22).
   * - 16
     - During reset at 1.98 V and u_cm of 1.0 V the top plates bring about
       2 uA into vcm_in against 1.5 uA of sinks, so vcm_in climbs 60 to 90 mV
       and recovers 20 to 26 cycles after reset, 6 to 10 cycles before the
       count starts.
     - minor
     - Stronger sinks or a class-AB output stage.
     - Bench ``modulator`` at ff_hot with vin_cm of 1.0 V (row
       ``input_common_mode`` runs it at ss_cold only) meets the bitstream row.
       A log of vcm_in from reset is not built.
   * - 17
     - If integrator2's shared top-plate switch and x1 sampling switch had one
       finger, they would take 70 and 50 ns at ss_cold against 48 ns.
     - open
     - They have 4 and 3 fingers, which the changes to the plan did not state.
     - Bench ``tgate`` covers only Cs1's switches. The other switches' counts are
       from hand estimates.

Risks named without a failing case: with the cascode gate following the tail,
the headroom that u_cm of 0.8 V takes moves to the output's low side, leaving
ota1 no margin at -0.25 V of swing at ss_cold; a supply step moves vcm_out but
not vcm_in; the 20 pF decoupling capacitor may slow the start-up if vcm_in is
pulled high during the ramp; and the four diode units of ota1's cascode gate
come from vbp_dac but are not part of the trim DAC's 32.

Review of the first cut
-----------------------

The landed sign-off runs of the first transistor cut were read back, saved
waveforms included, and five faults were found in the circuit as built. The
table keeps them with their state. Rows whose fix is not built yet stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - At ss_cold the decision latch changed state at the falling clock edge,
       0.1 to 0.7 ns after it and long before the comparator's own clock, in 4 to
       5 of the 256 counted cycles against a steady x2 of 29 to 108 mV. The DAC
       then used the flipped bit.
     - serious
     - The step control flips it, not the circuit. The bench measures the
       comparator clock's delay first and places breakpoints every 0.25 ns
       around that edge and over the first 3 ns of the falling clock edge,
       and every 0.5 ns from 3.5 ns before the comparator's edge, with the
       default chgtol (see the note on the decision latch flipping in the
       modulator bench).
     - Row ``decision_errors`` (bench ``modulator``) held to 0 at every corner.
       ``signoff sim ... modulator --corner ss_cold`` gave 0 in all six runs
       of that corner, both input common modes included.
   * - 19
     - One 304-cycle modulator run took 500 to 600 s of analysis time, and CI may
       run on 2 cores within 120 minutes.
     - serious
     - ota1 is drawn with fewer fingers (207 extracted devices instead of 259),
       and the bench steps finely only around the comparator's edges, with
       KLU. A run takes 467 s at ss_cold alone (see the note on the
       modulator's CPU time). CI prints its total CPU time at its end.
     - Pending (``ci:modulator_run_seconds``): 467 s against 300 s, after the
       attempts in that note. From a common state after reset the bench's
       bitstream matched a tight-step reference for all 109 cycles compared.
   * - 20
     - The first integrator's settling error at the worst step was 0.31% at
       ff_hot against 0.1%. The top-plate switches' charge split unequally
       because the bottom plates' reference switches present different
       impedances at refp and refn.
     - serious
     - The reference switches of integrator1 have 8 fingers and the DAC select
       gates and drivers are twice as wide (see the note on the first
       integrator's settling).
     - Row ``integrator1_settling`` at every corner, and the clock generator's
       rows with 18 switch units on each select line.
   * - 21
     - The IC labels of the OTAs and the bias distributor disagreed with the
       committed sizing tables, because the pfet's technology current was taken
       from a moderate-inversion shoulder of its gm/ID curve.
     - minor
     - The extraction takes the flat low-current end of the sweep, the tables
       were regenerated and every label now lies within 10% of its table value.
     - ``make sizing-report``, and the sizing tests against the old extraction.
   * - 22
     - The vcm_in buffer had no committed stability check, and ota2's pair can run
       in triode for a few cycles after reset at 1.98 V.
     - minor
     - The buffer is its own subcircuit with a loop bench. ota2 has the
       tail-following cascode gate of ota1, fed from vbp_dac through a new port.
     - Row ``vcm_buffer_phase_margin`` at every corner, and row
       ``ota2_reset_triode`` (bench ``ota2_reset``, cycles with the pair in
       triode after reset at 1.98 V, held to 0) at every corner. The first cut
       gave 3, 2 and 5 cycles at tt, ss_cold and ff_hot, the fix 0.
   * - 23
     - While the modulator converts at ff_hot with the extracted ota1, x1's
       common mode sits 19 to 27 mV above vcm_out, against the start-up row's
       25 mV window. The common-mode feedback's refresh capacitors leave the
       outputs about 4 ns after the top-plate switches kick them.
     - serious
     - None in the product yet. A fix that gives the common-mode switches
       their own earlier phases changes the clock plan and waits for its
       review (see the note on the first OTA's common mode).
     - Row ``startup`` at every corner, met in the sign-off run with 1.6 mV to
       spare at ff_hot, and at the four crossings (``make crossings``).
   * - 24
     - In the first sign-off run with the new step control, one decision of
       2048 flipped 646 ns into a cycle, in a 20 ns step of the quiet part.
     - serious
     - The conversion run caps its step at 10 ns.
     - Row ``decision_errors``. The other transfer inputs are read by the same
       bench but not held by the row. One of them (ss_cold, input common mode
       0.8 V) flipped once at the falling clock edge until the bench placed
       breakpoints there too; the six runs at ss_cold then had none.

Review of the model and calibration
-----------------------------------

The findings below came from reruns of the model's and the calibration's
decks with the window moved and the noise integrated further, and from the
CI runs' figures. Each is listed with its fix and the test as built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The offset bench read cycles 2 to 7 after reset, with x1's common mode
       0.1 to 0.45 V below its converting value. At ss, 1.62 V, 85 C it read
       48.6 mV of offset and trim bits of 3.50 to 20.29 mV, where the same
       deck read 60 cycles later gives 0 mV and binary bits. At ss_cold the
       settled low bits read 0.22 and 0.91 mV, because the first slot began
       while the summing nodes still settled from the phase change.
     - serious
     - The bench starts at the converting operating point with ``.ic`` and no
       reset, reads its window six cycles later, starts the slots at 0.24 of
       a period, and prints x1's common-mode error at the window (see the note
       on the offset bench read before the front end settled).
     - Rows ``frontend_common_mode`` and ``frontend_common_mode_hot``
       (30 samples at tt, ss_cold, ff_hot and at ss, 1.62 V, 85 C),
       ``model_sndr_common_mode`` and ``agreement_common_mode``, at most
       10 mV. Row ``frontend_trim_reach_hot`` adds ss, 1.62 V, 85 C to the
       trim reach. The offset rows are re-derived from the settled bench. In
       the CI run of commit 223d58f the error was 4.81 mV at worst, the trim
       bits at ss_cold 0.57 1.18 2.77 5.38 11.05 mV (mean of 30 samples), and
       the offset after calibration 0.77 mV at worst of 120 samples.
   * - R2
     - The model played ota1's white noise only up to half the clock. Sampled
       through its closed loop in phase 2, it is about 5e-9 V^2 a cycle, of
       the order of the switches' kT/C, where the model had a twelfth of it.
       The switches' in-band part was printed at half its value.
     - serious
     - Both noise benches take the summing-node noise of their integrator in
       the phase-2 configuration from half the clock to 1 GHz, less the
       bench's switches, and the model adds it to the variance a cycle
       (``sampled1``, ``sampled2``). model_sndr prints every in-band part.
     - Row ``sndr`` at ss_cold, -40 and 85 C with the parts printed beside it,
       and the tests of the integral on a one-pole spectrum in
       ``tests/test_noise_fit.py``. In the CI run of commit 223d58f ota1's
       sampled part was 3.15e-9 and 5.12e-9 V^2 a cycle, and the SNDR 82.99
       and 82.68 dB.
   * - R3
     - On a slow machine the CI run of the same commit took 3487 s and 407
       CPU-minutes, with 1089 to 1439 s for each of its eight 304-cycle
       modulator runs.
     - serious
     - The agreement bench's transistor run at half scale also gives the
       bitstream, supply-current and decision rows, so the modulator bench
       runs five times instead of eight. Its own decision rows read those
       five runs.
     - Rows ``bitstream_mean``, ``supply_current`` and ``decision_errors`` on
       ``agreement``, and ``decision_errors_transfer`` and
       ``decision_errors_input_common_mode`` on ``modulator``. The total stays
       open as ``ci:cpu_minutes``.
   * - R4
     - x1's common mode ends 23.4 mV from its target at ff_hot against the
       start-up row's 25 mV window. A fix that gives the common-mode switches
       their own earlier phases, 2/4 um switches and 2.5 pF on vcm_out and
       vb_cm gave 11.9 mV in probe runs, but changes the clock plan.
     - serious
     - Not taken. Its review found that a decoupling capacitor cannot lower
       the DC error that the switches pump into the megaohm divider, that
       the probe figures do not separate the fix's three parts, and that the
       new phases' lead is not defined (the table below). The branch that
       held it is not in this repository.
     - Row ``startup`` at every corner, with the common-mode error of the last
       ten cycles in its bench log.
   * - R5
     - On a fresh clone, ``make modulator`` stopped because the layout of ota1
       was not drawn, and ``make test`` needed gdstk, which only CI installed.
     - minor
     - Both targets install the Python packages that they need when they are
       missing, and ``make modulator`` draws the layouts first.
     - ``.ci/run`` calls ``make test`` on a fresh clone.
   * - R6
     - The bias made vbn_casc, which neither OTA used, and left ota1's load
       gate 6 to 9 mV from vb_cm.
     - minor
     - The vbn_casc branch and port are gone. The sizing report prints each
       load gate's distance from vb_cm at tt with the current a finger in the
       load and in the replica, and says why the two part at the corners.
     - ``make sizing-report``, and ``benches/converting_op.sp``, which prints
       each cmfb node for the offset bench.
   * - R7
     - Documents gave the trim step as input-referred. It is read at ota1's
       summing nodes and is 1 + Cp/Cs1 times larger at the input.
     - minor
     - Documents call it a summing-node move.
     - No bench compares it with the bitstream.

Review of the common-mode feedback's own phases
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

One reviewer who saw only the specification and the proposed change worked it
by hand arithmetic, with no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Each phase four refresh capacitors bring charge from switch injection
       back to vcm_out, which they sample at the end of the 488 ns phase. With
       a 3 MOhm string, 1 fC a phase moves the sampled value by 0.75 mV with
       20 fF and 0.5 pF of refresh capacitors, and by 1.33 mV with 2.5 pF,
       against a ceiling of 1.52 mV. A decoupling capacitor cannot lower a DC
       error pumped into a megaohm source.
     - minor
     - Drop the vcm_out capacitor or lower the string's resistance.
     - Bench ``startup`` at ff_hot with and without it, with vcm_out's mean
       while converting.
   * - C2
     - The early phases alone gave 7.4 mV and the whole fix 11.9 mV, so either
       the other parts make ff_hot worse or they gain at most 2.7 mV.
     - open
     - Measure each part alone.
     - The same bench at ff_hot and ss_cold.
   * - C3
     - "c1 falls ahead of p1e" names only the nfet gates. A transmission gate
       opens at the later of c1 falling and c1b rising, and no lead or row is
       given. The extra stage may add to the 50 ns delay at ss_cold.
     - minor
     - A lead row from the later of c1 and c1b to the earlier of p1e and p1eb,
       at least 3 ns, and the delay row rerun.
     - A clkgen row at ff_hot and ss_cold.
   * - C4
     - Only the last ten cycles' error is given, not the start-up time. 2.5 pF
       on the divider gives 1.2 to 3.1 us of time constant, 4.6 to 11.4 us to
       come within 25 mV after the ramp.
     - open
     - Name the capacitors' rails and report the start-up time.
     - Row ``startup`` at every corner and at ff, 1.62 V, 85 C.
   * - C5
     - 0.082% at ff_hot is 7.11 time constants. The row fails at a 2.9% longer
       time constant or a window 12.8 ns shorter.
     - open
     - None.
     - Row ``integrator1_settling`` at every corner.
   * - C6
     - Only x1 is reported, where the start-up row covers both integrators.
     - open
     - None.
     - Row ``startup``, x2's common mode, at every corner.

Review of the later work
------------------------

The later work (the sinc3 decimator and the low-power range) was reviewed in
the same way as the plan, by reading and hand arithmetic, before it was
built. The decimator's findings are fixed and covered by the tests listed.
The low-power range is not built yet, so its finding stays open in
``signoff/pending`` with the range.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - In the low-power range the bias sets the tail's and loads' headroom
       with 0.5 uA through resistor strings (200 and 300 mV). A quarter of the
       current leaves 50 and 75 mV, and at an input common mode of 1.0 V the
       tail leaves saturation. Keeping the bias at full current instead costs
       4.9 uA of a 12 uA budget.
     - serious
     - In lp the replicas keep their voltage drops, and the unused vbn_casc
       branch goes (it went with the repairs of the first cut).
     - An lp headroom row at ss_cold from an operating point, with the range.
       Not built yet.
   * - 15
     - The settled flag rises three words after reset, while cal_short keeps
       the input shorted for 20,896 cycles and the trim code steps, so 160
       words that carry the calibration are flagged good, and again after
       every recal.
     - serious
     - settled stays low while rst_n or cal_short is high and restarts its
       three-word count when cal_short falls, when lp changes and when R
       changes.
     - decimator_bench cases through reset, a whole calibration, cal_done, a
       recal and lp changes, compared on every cycle with the reference, and
       logic_bench's check that settled is low while cal_short is high in
       the digital top.
   * - 16
     - The controller's clock never stops: about 290 flip-flops of cal_ctrl
       and sinc3 at 1.024 MHz draw several microamps, where the plan says
       that the logic's power stops after calibration.
     - serious
     - The controller's sequence runs on a clock gated by the kit's clock-gate
       cell, stopped after cal_done, with the recal synchroniser on the free
       clock. The combs run on a second gated clock, once a word.
     - logic_bench counts the gated clock's edges between cal_done and the
       restart by recal in every case, and fails on any. The flow prints the
       digital top's power after calibration from a gate-level run.
   * - 17
     - With the decimator and the low-power range as separate benches, CI
       grows to about 183 CPU-minutes on a fast machine and 510 on a slow
       one, which a 2-core machine cannot run in 120 minutes.
     - serious
     - The decimated SNDR comes from model_sndr's own record, and the
       decimator bench runs the RTL only. The low-power range's runs are
       shared as planned when it is built.
     - ``ci:cpu_minutes`` in ``signoff/pending``, with each CI run's figure.
