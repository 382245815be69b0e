Design review findings
======================

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. A second
review of the plan followed, with cases S1 to S4. Each finding below keeps its failing case, how serious it is,
what was done about it and the test or run that covers it. "Pending" means the covering part is not built yet;
such items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mid-rail switches at ss_cold: a minimum-length NMOS at 0.55 V with a 1.08 V gate is below threshold,
       and the flip-around transmission gate reaches about 18 kOhm.
     - Serious
     - Flip-around switches bootstrapped (flip_switch), comparator input switches on the sample_switch gate,
       long devices for the comparator tap switches, Ron times C kept under 10 ns.
     - ``switch_ron`` bench prints Ron of every switch at 0.35, 0.55 and 0.75 V at ss_cold; the stage and
       loop rows at ss_cold.
   * - R2
     - The OTA saturates open-loop in track and hold starts with slewing from the rails.
     - Serious
     - OTA outputs shorted together while phi1 is high, the CMFB holding them at vcm.
     - ``stage`` bench: an over-range conversion (0.45 V) followed by a mid-scale one, at every corner.
   * - R3
     - The next-stage load sat behind a plain NMOS switch that is off at ss_cold, so the OTA saw too little load.
     - Serious
     - The load is the project's own sample_switch with 0.5 pF of cap_cmim per side, clocked from the
       macro's ph2o and ph2ao pins.
     - ``bench_next_stage`` in the bench harness, used by the stage, wake, mismatch and power-down benches.
   * - R4
     - The loop and noise benches had no DC point in hold, so .op was set by gmin and leakage.
     - Serious
     - Bench-only 1/(f Cs) for the CMFB refresh and 1 GOhm from each summing node to vx; the operating point
       is compared with the end of hold of a transient.
     - ``loop`` and ``noise`` benches print ``op_error_mv``, held under 5 mV by a project row.
   * - R5
     - The ramp stopped short of full scale, where the output stacks have no spare headroom.
     - Serious
     - Ramp to plus and minus 0.40 V inclusive, every code bit checked against its own threshold, levels
       at least 15 mV from every threshold.
     - ``stage`` bench, rows function and residue_error.
   * - R6
     - Power-down needed a running clock, and the flops were undefined at supply power-up.
     - Serious
     - enable low clears every sequencer flop asynchronously and drives pd directly. The phases are released
       by the second synchroniser flop, which changes only after a rising clk edge.
     - ``wake`` bench (clk stopped high and low, wake cut short before ready) and ``wake_ramp`` bench
       (supply ramped from 0 with enable low: no ready, no output at an unknown level, first residue and
       code right). The Icarus reset test with clk held low and high from power-up (row sequencer_reset)
       and the sequencer bench's power-down cases with clk stopped, mid-conversion and before ready (row
       sequencer_bench). The logic fault ``tests/faults/powerdown_waits_clock.patch`` clears the flops only
       at a rising clk edge, and row sequencer_reset catches it.
       Not covered: the outputs during the supply ramp, which the bench judges only from 20 ns after the
       supply has settled. In ``wake_ramp`` at ss_cold (commit b697312) ready sits at up to 0.61 of the
       momentary supply until vdd reaches 0.61 V (0.37 V at most), and d0 to d5 between 20% and 80% of it
       until 0.75 V. The datasheet gives ready as low from 0.65 V and the other outputs as valid once the
       supply has settled.
   * - R7
     - The CMFB charge does not survive power-down, so the first residue after wake-up is off.
     - Serious
     - The CMFB capacitors are preset while ``pre`` is high, in power-down and for the first cycles after
       the phases start.
     - ``wake`` bench from the DC power-down state; rows wake_residue and wake_common_mode.
   * - R8
     - A coarse Monte Carlo ramp cannot find the worst residue at a comparator's trip point.
     - Serious
     - Bracket search in the ``mismatch`` bench: each comparator converted 40 mV either side of its
       threshold in the same sample, one more conversion 80 mV out for a trip outside its bracket, then
       5 mV inside full scale. The residue at each trip is bounded from its bracket, never below it.
     - ``mismatch`` bench, row mismatch_residue.
   * - R9
     - The CPU budget had no run count.
     - Serious
     - Budget kept in stage cycles (stage 25 and 5 ns, mismatch 21 per sample, wake 25), only measured nodes saved.
     - The README records 35 CPU seconds per stage cycle at tt and 1168 transistors in the stage bench; the
       whole CI run took about 40 minutes on 8 cores.
   * - R10
     - The model-agreement row had no room for model noise or unmodelled errors.
     - Serious
     - Model noise off for the agreement run; gain and offset (charge injection included) for each code from
       the MDAC alone with forced codes, at inputs the comparison does not use.
     - ``model`` bench, row model_agreement at every corner.
   * - R11
     - Five-transistor boosters do not fit at 1.08 V.
     - Serious
     - Single-ended folded-cascode boosters, one for each cascode.
     - ``loop`` bench, row booster_phase_margin; ``ota_hold`` bench.
   * - R12
     - Long NMOS devices leak at ff_hot with the gate at 0 V.
     - Minor
     - Minimum-length footers or PMOS headers in every branch; bench cells on a bench supply.
     - ``powerdown`` bench, row powerdown_current.
   * - R13
     - The bias pin floated up in power-down and dumped its charge at wake-up.
     - Minor
     - The bias current is steered into a dump device in power-down.
     - ``wake`` bench, whose second and third wake-ups start with the bias source left on.
   * - R14
     - A metastable comparator floated a DAC plate through hold.
     - Minor
     - Forced default 10 ns into hold (dl), and reference switches that never close together.
     - ``comparator`` bench (a latch clocked after dl lands on the default, row comparator_default at every
       corner) and the last ``stage`` conversion, exactly on the +50 mV threshold.
   * - R15
     - Two supplies crossed levels at the power-down devices.
     - Minor
     - One supply for analog and logic.
     - By construction (port table).
   * - R16
     - The comparators fired on the same edge as the top-plate switch.
     - Minor
     - The comparator clock rises after phi1a has fallen and the bottom plates have reached the taps.
     - ``clockgen`` bench prints the delay of clkc.
   * - R17
     - 1 fF from a summing node to the opposite output is 0.8 mV of residue.
     - Minor
     - A 0.2 mV share and shielded top-plate routes.
     - The drawn capacitor array (TopMetal1 straps over a grounded Metal5 mesh), row cap_ratio of
       ``signoff/cap_array.toml`` on the extracted array, and every stage-level row on the extracted core.
   * - R18
     - An NMOS input pair at 0.55 V is subthreshold at ss_cold.
     - Minor
     - The comparator input pair is chosen for the common mode it sees.
     - ``comparator`` bench prints the decision time at 1 mV overdrive at ss_cold.
   * - R19
     - Noise shares: kT/C with the smallest capacitance at 85 C.
     - Minor
     - 74 uV for sampling and 75 uV for the OTA in hold.
     - ``noise`` bench, row input_noise.
   * - R20
     - The bench source's 1 MOhm takes 0.45 to 0.65 uA of the 10 uA.
     - Minor
     - Mirrors sized for 9.35 uA.
     - Every stage-level bench feeds ibias through 1 MOhm and 2 pF.
   * - R21
     - The residue must be judged at the next stage's sampling edge.
     - Minor
     - Judged at the falling edge of ph2ao.
     - ``tools/stage_measure.py`` and its tests.
   * - R22
     - dac_switch had its own input switch besides the sample_switch.
     - Minor
     - Removed.
     - By construction (dac_switch).
   * - S1
     - A comparator still undecided at the deadline: dac_switch forced its plate to the default while d later
       latched the other value, giving a residue 128 LSB off.
     - Serious
     - Decision and default are resolved once, in one latch per comparator that cannot change again during
       that hold; both DAC plates and d are driven from it.
     - ``comparator`` bench (late decision, row comparator_default at every corner) and the on-threshold
       ``stage`` conversion, whose residue is judged against the code the stage gave.
   * - S2
     - A fast input reaches the comparators and the MDAC through different time constants and edges.
     - Serious
     - Both paths sample at the falling edge of phi1a, and the comparator input switches sit on the
       sample_switch gate of their side with small time constants.
     - ``switch_track`` bench and row sampling_skew: with each path's own top-plate device in place, the
       comparator input lags the MDAC array by at most 1 ns at every corner. ``near_nyquist`` bench: a
       full-scale 2.27 MHz sine converted on transistors, row near_nyquist_residue. The model samples its
       comparators one measured skew after its MDAC (the ``model`` bench's run of ``switch_track``), and the
       converter's SNDR near Nyquist includes it (row adc_sndr).
   * - S3
     - The back end had no pin to time its residue sample by.
     - Serious
     - Buffered ph2o and ph2ao outputs; clk high is track; d is valid from 10 ns into hold until the next
       hold's decision.
     - Every stage-level bench clocks its next-stage sampler only from those pins.
   * - S4
     - The CM loop was checked only in hold, but track has a fourth of the load.
     - Serious
     - The CM and booster loops are also run in track, outputs shorted and flip capacitors off.
     - ``loop`` bench reports the worse of hold and track.
   * - V1
     - The whole-stage transient stopped with "timestep too small" a few ns into some holds, at every
       corner and with input levels other than the stage bench's, so no corner row was known to hold.
     - Serious
     - The stop comes where a steep internal edge (phi2 rising, clkc, dl) falls inside one long step after
       a quiet stretch. Every stage-level deck holds the step near 0.12 ns from 2.5 to 21.5 ns after each
       falling clk edge and from 0.5 to 8.5 ns after each rising edge, and uses KLU.
     - ``solver-sweep`` target (held input at three corners, 41 levels each, results in the design notes)
       and every corner and Monte Carlo sample of the stage, wake, near_nyquist, wake_ramp and mismatch
       benches finishing in CI.
   * - V2
     - At ss_cold a decision still open at the deadline did not land on the default, so a plate could sit
       on neither reference through hold.
     - Serious
     - The default is logic in the output latch: dl sets qb beside setqb, and the lock-out keeps a later
       latch decision from reaching q. No current fights the regenerating latch.
     - ``comparator`` bench, row comparator_default at every corner.
   * - V3
     - The leaves were grids of devices written from device lists, so each leaf had two sources and no
       circuit could be read from it.
     - Minor
     - The xschem schematics are the only sources, and every leaf is redrawn by signal flow.
       ``tools/netlist_compare.py`` shows each redrawn netlist to be the same circuit with the same net names.
     - Reading the schematics.
   * - V4
     - Benches that no row read (``switch_track``, ``clockgen_stop``) never ran in CI, so the S2 evidence
       never ran.
     - Minor
     - Rows sampling_skew, clock_stop_low_runt, clock_stop_high_runt, clock_stop_low_parked and
       clock_stop_high_parked.
     - Those rows at every corner.
   * - V5
     - CI met its time only because most corner runs stopped early.
     - Serious
     - Stage, wake and Monte Carlo budgets in cycles (25, 19.3 and 15 or 16 a sample), the Monte Carlo
       search bounded from one conversion either side of each threshold, and a step guide in place of the
       breakpoints, which took two thirds of the points of a cycle.
     - The CPU and wall time of the CI run, recorded in the README.

   * - V6
     - With slow devices and passives at 85 C and 1.08 V the OTA's unity-gain frequency is 82.4 MHz, under
       the project's 90 MHz row, and none of the three corners covers that case.
     - Minor
     - The case joins the crossings, with the stage bench. The bias leaf's input diode now feeds every
       mirror at about 1.3 times the input current, and the OTA reads 96.1 MHz there, with the stage
       converting 24 of 24 with 0.289 mV.
     - ``make crossings`` (``doc/crossings.md``).
   * - V7
     - The planted circuit fault reran the 25-cycle stage bench at tt alone after the rows, 15 minutes of CI.
     - Minor
     - A flash bench of seven conversions with the clock generator and samplers, row flash_function at every
       corner; crossed_taps fails it with one wrong bit at each corner, in about 100 s of one thread.
     - The CI wall time recorded in the README.
   * - V8
     - The ideal residue already lies within 0.52 mV of the transistors, under the 0.8 mV of model_agreement,
       so a model with no parameters would pass, and parameters fitted on the comparison would prove nothing.
     - Serious
     - The model's parameters come from block runs that the comparison does not use: the MDAC with its codes
       forced, at two other inputs in each region and with the flash only as a load, the comparators' trips
       with the ladder, the sampling skew, the array's ratio and the OTA. A project row holds the model's
       largest difference from the transistors to half the ideal stage's.
     - ``model`` bench, rows model_agreement and model_against_ideal at every corner. The planted fault
       ``tests/faults/swapped_references.patch`` (the DAC switch's reference pins swapped) moves the MDAC
       run's gains and offsets, and the converter built on them fails row adc_sndr.
   * - V9
     - The Monte Carlo report printed each trip as the midpoint of its bracket, and a trip offset peak that
       was never measured.
     - Minor
     - The report prints the bracket that holds each trip; the unmeasured figure is gone, and the residue
       bound is unchanged.
     - The measurement's tests (bracket ends in both orders, short and garbled records).
   * - V10
     - The comparator at ss_cold, the comparator_offset samples and switch_track started from the transient
       operating point, where a latch can start metastable.
     - Serious
     - A 10 GOhm shunt on every node, d set low in the comparator decks and the phases parked in the clock
       generator decks, so every operating point converges by Newton or gmin stepping.
     - No transient fallback in the run logs of those benches at tt, ss_cold and ff_hot.
