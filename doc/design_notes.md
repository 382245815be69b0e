# Design notes

Design failures met on the way, each with its cause and fix. Figures name the bench that gave them.

## Clock generator

- **clkc and the phi1a/phi2a advance spread too wide over corners.** With balanced sense inverters after the
  RC delays, clkc moved by 1.96 times from ff_hot to ss_cold against the 2 times that its 1.5 to 3 ns window
  allows, and the advance by 2.1 times. The gate delays add to the RC, and a mid-rail sense threshold sits
  relatively late at ss_cold. We now sense with a strong PMOS and a weak 0.3u/1u NMOS, whose threshold near
  vdd - Vtp moves against the RC spread. The spread is now 1.64 times for clkc, 1.8 times for the advance and
  1.21 times for dl (``clockgen`` bench).
- **A 20 ps transient step cost 93 s per corner** in the clock bench. A 0.2 ns step gives the same edges within
  the print resolution and takes 21 s.
- **The run-stop check gave false alarms.** Its window ran into the next cycle's phi1 and a 50 ps reference
  window held no time points. The window is now 85 ns and the reference window 0.7 ns (``clockgen_stop``).

## Benches

- **meas results were read as figures.** Every ``meas`` prints a "name = value" line, which signoff reads as a
  figure. Block benches send meas output to /dev/null and take averages with a masked ``mean()``.
- **The clock bench's park check read the supply.** It still listed phi1a among the phases that park low
  and phi1ab among those that park high, from before phi1a was parked high, so stopped_high_v read the
  supply at every corner. No row reads it. The lists now follow the parked levels, and the bench reads
  1.8 uV and 1.196 V at tt.
- **{vdd} is not expanded inside .control.** Every threshold that used it was invalid and every measurement
  failed. Benches take the supply from the saved ``v(vdd)`` or use a fixed logic threshold of 0.5 V, which
  suits every corner.

## Amplifier and bias

These came from the block benches of the OTA, CMFB and bias (``ota_hold``, ``ota_gbw``, ``loop``, ``noise``).

- **Supply current 318 uA, mirrors 27% high.** The NMOS feeding each PMOS diode sat at 0.68 V against 0.27 V on
  the input diode, and DIBL at L = 1 um in weak inversion raised its current. NMOS cascodes (gate vbnc) on the
  mirrors that feed diodes brought the total to 241 uA.
- **Narrow-width threshold rise.** NMOS at 5u/1u carried 3.4 uA instead of 4.7 uA, so the booster cascode legs
  ran at 1 uA and the CM replica was wrong. The booster sinks are now 6.5 um wide and the replica uses devices
  of at least 10 um.
- **Output common mode 28 mV low.** The first replica had a fixed sink share behind an NMOS cascode forced into
  triode. The whole sink now sits under cmc, and the replica is a cascoded PMOS into a single diode. The CM
  error is within 2.4 mV.
- **Output common mode 15 to 22 mV off in track.** Channel charge of the phi2 switch on cmc was multiplied by
  the ratio of cmc's capacitance to the sense capacitors. NMOS-only switches on the cmc side with 0.8 times
  dummies now leave about 4 mV.
- **Booster phase margin 43 to 50 degrees.** Unity gain sat near 100 MHz. 97 fF of cap_cmim at each booster
  output moved it to 33 to 45 MHz, with at least 64.8 degrees.
- **Outputs ran to a rail with only cmc preset.** With cmc held the CM loop is open. The preset clamps the
  outputs to vcm as well.
- **OTA noise share over its 75 uV budget** (88.5 uV at tt, 104 uV at ff_hot, ``noise`` bench). The input
  pair's thermal noise is about half of it. With this load and a feedback factor of 0.22 the share is close to
  its floor; the whole-stage row of 150 uV is met at every corner.

## Stage integration

- **The bias did not start after power-down** (first ``stage`` run: 0.03 mW, every residue near zero). The
  PMOS reference is cascoded by vbnc, and vbnc is made from the PMOS reference, so both can rest at zero
  current. The block benches started from an operating point with the bias on and never saw it. A weak
  start-up pull on vbp, released by a detector on vbnc and footed in power-down, fixes it.
- **The OTA booster sinks were left unbiased.** The OTA's vbn input is the bias diode at ibias itself; it had
  been wired to a net of its own in the MDAC netlist.
- **Summing nodes floated to 0.7 V before the first track.** They were clamped to vcm only in power-down and
  then floated while the phases were parked. At the first phi1a their charge lifted vx to 0.6 V through its
  32 kOhm source, and the PMOS input pair lost its headroom. phi1a is now parked high while run is low, so
  the top-plate switches hold the summing nodes at vx through power-down and wake-up, and the OTA no longer
  clamps them.
- **The CMFB preset outlasted the first conversions.** The preset clamps the outputs to vcm, so a hold under
  preset gives no residue. The preset now covers the synchroniser cycles only and ends as the first track
  begins.
- **The first conversion at ss_cold sat just over its limit.** On commit ed090f8 the ``stage`` bench at
  ss_cold read -1.610 mV on its first conversion (-400 mV, 300 ns after enable, before ready), against
  1.6 mV, and the CI run of 1c11be6 read -1.602 mV. Every later conversion was within 0.50 mV. Reproduced in
  five conversions (the bench cut to 1005 ns), the output common mode at the end of the first hold was
  646 mV against 550 mV, and the error halved each cycle, as the CMFB's refresh capacitors equal its sense
  capacitors. Four variants of the vx source were tried first and each was worse (-1.709 to -2.175 mV). The
  cause was the preset. At ss_cold the 2u NMOS and 4u PMOS that hold the outputs at vcm see only 0.53 V of
  drive, and while the bias started they let the amplifier pull the output common mode to 666 mV. The sense
  capacitors were therefore preset 116 mV off when the first track began. With 8u/16u switches the output
  sits at 569 mV during the preset and the same first conversion reads -0.317 mV (6u/12u -0.371 mV,
  32u/32u -0.206 mV, and 2u/4u at L = 0.13 um -2.082 mV, which is worse). The rest of the error comes from
  the first track, which lifts vx from 0.21 to 0.41 V and the output common mode briefly to 1.04 V. The
  switches stay at L = 0.5 um to keep their leakage low in hold. With them, ``signoff sim signoff/metmdac.toml
  stage`` on commit 5958683 reads 0 misses and 0.352, 0.317 and 0.431 mV at tt, ss_cold and ff_hot.
- **The operating point of the whole stage failed** (gmin and source stepping, then a slow transient
  operating point of about 60 s). Nodes behind open switches have no DC path. A 10 GOhm shunt on every node
  (rshunt) lets gmin stepping converge in a few seconds; it leaks 55 pA at 0.55 V, far below anything
  measured. The power-down bench keeps 1 TOhm, so that the shunts add at most a few nA to its current.
- **Comparator bits wrong at 15 mV from their thresholds in the stage** (three misses at tt, seven at
  ss_cold, in the first ``stage`` runs). The latch tail (4u/0.13u) pulled both pair drains to ground within
  0.2 ns, before the latch outputs had split, so 145 mV on the plates reached the outputs as about 80 mV and
  kickback, load asymmetry and even the integration method decided the bit. The comparator's own bench, with
  ideal phases, had hidden it. The tail is now 1u/0.5u, so the pair integrates before regeneration, and the
  default stack is 2 um wide so that a late default still wins against the weaker tail. The stage gives no
  miss at tt. The default test of the comparator bench now fails at ss_cold (``default_ok = 0``) and stays
  listed.
- **The stage transient stopped with "timestep too small" at vrefp** at every corner, a few ns into some
  holds, and which conversions stopped changed with any perturbation of the deck. The node is only the first
  one in the solver's order. Reproduced with the input held and five conversions (``stage_hold``), the stops
  came at the first steep internal edge after a quiet stretch of 0.4 to 1 ns steps: phi2 rising inside the
  clock generator, clkc as the comparators fire, and dl. The step that carries such an edge fails its Newton
  iteration, and the retries at shorter steps fail down to 1e-21 s. An iteration limit of 100 did not help,
  so the retries start from the failed iterate rather than from the last accepted point; the kit's PSP
  devices are compiled models, which ngspice does not predict from their own history as it does its built-in
  devices. Measured on a held-input run at tt (1.2 us): 1 ns ceiling 2205 points and 164 s, 0.4 ns ceiling
  3851 points and 199 s, 0.25 ns ceiling 5565 points and 246 s, 0.2 ns ceiling 6656 points and 299 s,
  backward Euler 407 s, breakpoints every 0.25 ns from 2.5 to 21.5 ns after each falling clk edge 4030 points
  and 194 s. Every stage-level deck now places breakpoints every 0.25 ns from 2.5 to 21.5 ns after each
  falling clk edge and from 0.5 to 8.5 ns after each rising edge (``bench_step_marks`` in the bench
  harness), so each of these edges is crossed in short steps, and uses KLU, which took 5% less. The first
  version covered the falling edges only, and a whole-stage run at ss_cold then stopped at 3.407 us, 5.9 ns
  after a rising clk edge, where hold ends and track starts. The ``solver-sweep`` target runs ``stage_hold``
  over 20 levels across the range and +130 to +140 mV in 0.5 mV steps at each corner. With the breakpoints it
  ran only 8 levels at ss_cold (all finished) before they were replaced by the step guide below.
- **The breakpoints doubled the points of a cycle.** After each breakpoint ngspice restarts the step at a
  tenth of the spacing to the next one and drops to first order, so a 0.25 ns mark cost four to six points.
  In a held-input run at tt (1.2 us) the marked windows took 564 of 816 points a cycle, and the run took
  236 s. A 1 GHz ripple on an RC node in the bench, gated on over the same windows, bounds the step there
  through the truncation-error control without restarting it (``bench_step_guide``), and the ceiling
  outside the windows is now 2 ns. At ss_cold the same run took 4828 points and 231 s with the marks, and
  3052 points and 171.5 s with a ripple of 10 mV and the 2 ns ceiling, with the residue unchanged within
  0.002 mV. With that ripple (a step near 0.2 ns) ``make solver-sweep`` ran on commit ed090f8: all 41
  levels finished at tt and at ss_cold, and 39 at ff_hot. The runs at +137 and +137.5 mV stopped at 504 ns
  and 1114 ns, 3.3 and 12.8 ns after a falling clk edge, inside the window, where phi2 rises and where dl
  comes. Every finished run had its code right and its residue within 0.39 mV of 4 vin - k vref. A ripple
  of 30 mV (a step near 0.12 ns) lets both stopping runs finish, in 187 s each, and is the bench's setting.
  With it, ``make solver-sweep`` on commit 5958683 finished all 41 levels at tt, ss_cold and ff_hot (123
  runs). Every code was right and every residue within 0.32 mV of 4 vin - k vref. A run of six cycles took
  150 to 376 s of one thread, with six sweep runs and up to five other runs sharing the 8 cores. The clock
  generator changed after that commit (phi1a falls two gates later and a begun hold is kept, below). The
  sweep on commit 76c3f37, with eight sweep runs sharing the cores, again finished all 123 runs, with every
  code right, every residue within 0.30 mV of 4 vin - k vref, and 209 to 305 s a run.
  A held-input run of 1.2 us (six cycles) took 160 to 207 s of one thread at tt, 167 to 222 s at ss_cold
  and 171 to 236 s at ff_hot, with six sweep runs and up to four other runs in parallel on 8 cores, about
  30 to 37 s a cycle.
- **Stage runs cost 50 s per cycle** with gear at reltol 1e-4 and a 0.2 ns step ceiling. A 1 ns ceiling and
  reltol 1e-3 move residues by under 0.05 mV on the same conversions and halve the cost; trapezoidal
  integration was faster still but stopped more often, so gear is kept.
- **A late decision did not land on the default at ss_cold** (``comparator`` bench, ``default_ok = 0``). The
  default was a 2 um stack that pulled the undecided latch output through the tail after dl, so it fought the
  regenerating latch, and at ss_cold the late input won. The stack is gone. dl now sets qb as logic in the
  output latch, beside setqb, and the output latch's lock-out keeps a later decision of the latch from
  reaching q. The comparator bench gives ``default_ok = 1`` at ss_cold, with a decision time of 2.54 ns.
- **Comparator trip points sat inside their thresholds** (``comparator`` bench, 3, 4 and 2 wrong decisions
  at 1 mV from a threshold at tt, ss_cold and ff_hot). All six trip points were bisected at tt to 0.28 mV in
  a held-input deck outside CI, with the ladder, with only the comparator under test firing, and with ideal
  taps. The comparator on the same tap pair decides the other way with 100 to 500 mV of overdrive, and its
  plates moved the shared taps by 2 to 5 mV as they connected and by another 0.3 to 1.4 mV as it fired. Each
  threshold input now reaches its reference switch through 40 kOhm and a local 0.5 pF (20 ns), which keeps
  that charge out of a decision in progress. The bench's tap disturbance fell from 4.1 to 0.19 mV at tt, the
  threshold error of comparator 5 from -4.75 to -1.75 mV, and the count to 2, 4 and 2. The decision time
  rose by 0.14 ns (2.67 ns at ss_cold) and the offset sigma read 7.04 mV at ss_cold (6.88 before). Two
  shifts remain. Each hold every plate takes about 45 fF times the tap's distance from the input common
  mode, which loads the ladder like a switched-capacitor resistor, so in steady state the pairs t9-t7,
  t11-t5 and t13-t3 sit 1.0, 2.8 and 3.1 mV inside nominal at tt and ss_cold alike. With ideal taps the
  comparator's own trip moves 0.8 to 1.9 mV outward at tt and up to 4 mV inward at ss_cold, and the bench
  shows it outward at ff_hot. Three further attempts were dropped:
  - inner ladder units 2 to 4.5% longer held the taps on nominal in steady state (1 wrong at tt), but the
    first conversion, which sees no sag yet, then tripped outward;
  - dummies split between the tap and plate sides of the reference switch, with longer outer ladder units,
    gave 3 wrong at tt (outward) and 3 at ss_cold;
  - the split dummies alone gave 1, 3 and 4, all outward, because they moved every trip outward by 3 to
    5 mV, and an offset sigma of 7.30 mV.

  The row stays listed. Closing it needs more time between the reference connection and clkc, a preamplifier,
  or a lower-impedance ladder, which the residue budget at ss_cold does not allow.
- **Internal stack nets and routes between blocks carried no wire load.** The comparator's and DAC
  switch's stack nets, the clock generator's internal nodes, the ladder's, the bias generator's and the
  bootstrap nodes had none, and neither had the clock, decision, tap and bias routes between the blocks.
  Each internal net now has 1 fF or more, and the routes in ``metmdac.sp``, ``mdac.sp`` and ``flash.sp``
  have 8 to 40 fF by length and fan-out.
- **The comparator's filter nodes had no wire load.** thpl and thnl came with the tap filter, after the
  wire loads were placed, and were found by a script that lists nets without one. Each now has 2 fF for the
  route from its rppd to its MIM and the input switch. comparator_wrong reads 2, 4 and 2 as before (CI run of
  76c3f37).

## Benches and budget

- **The Monte Carlo search took 21 stage cycles a sample**, three halvings of an 80 mV bracket for each
  comparator. The residue at a trip is bounded by the larger residue of the two conversions that bracket it
  plus four times the bracket, and a bracket of 40 mV either side of the nominal threshold already bounds it
  at 360 mV. The search now converts each comparator once on either side, then plus and minus 0.395 V, and
  adds one conversion 80 mV out only for a comparator whose trip lies outside its bracket: 14 or 15
  conversions in 15 or 16 cycles. The bound can only lie above the true peak.
- **The first Monte Carlo conversion sat on its threshold.** The deck's initial input was still the old
  search's first level, -250 mV, so comparator 0 was converted on its threshold and once 40 mV above it.
  Sample 19 tripped there on the high side, the outward probe closed an 80 mV bracket, and the bound read
  521 mV. The first level is now 40 mV below the threshold, as the search intends.
- **The wake bench took 25 stage cycles.** The cases now follow each other with shorter gaps (wake with clk
  running, power-down and wake with clk stopped high, power-down before ready and wake with clk stopped
  low), in 19.3 cycles.
- **CI runs over its budget.** With every corner and Monte Carlo sample finishing, the extracted core and
  the breakpoints, ``.ci/run`` took 427 CPU-minutes and 76 minutes of wall time on 8 cores (ca00019), against
  300 and 60. The step guide cut a held-input stage run by about a quarter, but with the comparator's tap
  filter, the clock generator's parking latch and the 30 mV ripple the CI run of 1c11be6 still took
  397 CPU-minutes and 68 minutes. The Monte Carlo (20 samples of 15 or 16 cycles) is two thirds of the CPU,
  and the planted fault's stage run at tt adds 16 minutes of wall time after the rows. The shares of the
  filter, the latch and the ripple were not measured apart.
- **What a stage cycle costs.** ``rusage`` on the short reproduction at ss_cold (two cycles) gives 90% of
  the transient time to loading the devices, with 3.5 Newton iterations a time point and 26% of the time
  points rejected. The stage has 1234 transistors (270 of them in the sequencer's standard cells), and the
  bench adds about 60. Two cheaper settings were measured on the five-conversion reproduction at ss_cold. A
  4 ns ceiling outside the guide windows took 9% less time and an 8 ns ceiling 10% less, but they moved the
  first conversion by 0.21 and 0.05 mV, so the ceiling stays at 2 ns. A thinner ripple is ruled out by the
  solver sweep, where a ripple of 10 mV still let two runs stop. The ripple itself costs 30% more Newton
  iterations than the same two cycles without it (4036 against 3114), most of them in rejected points,
  because the truncation-error estimate of one sine swings with its phase. A second node driven in
  quadrature cut the rejected points from 310 to 184 and the iterations by 10%. That change was not made,
  because it would need the whole solver sweep again. The Monte Carlo search needs its 14
  conversions, because each threshold must be bracketed within 40 mV on both sides and the plus and minus
  0.395 V conversions stay. At about 37 s a cycle the Monte Carlo alone is then near 12000 s and the other
  stage-level runs near 9000 s, so the CI run cannot come under 300 CPU-minutes at this cost per cycle.
  In the CI run of 1c11be6 the rows took 51 minutes of wall time and the planted fault, which runs alone
  after them, 16.5 minutes. The CI run of 76c3f37 took 373 CPU-minutes and 63 minutes, with 48 minutes for
  the rows and 15 for the fault. The budget stays listed.

- **The model and converter benches made CI longer, and the fault's stage run went.** With the model bench
  at three corners and the converter bench at two, each with its own block runs, and crossed_taps aimed at
  the flash bench instead of the stage bench, the CI run of e3522c7 took 341 CPU-minutes and 47 minutes
  (rows 42 minutes, planted faults 4.6 minutes), against 373 and 63 on 76c3f37. The block runs of the model
  and converter benches run up to three ngspice processes at once, so that each bench takes about 7 minutes
  of wall time.

## Core layout and the new benches

- **The extracted OTA lost booster phase margin** (58.6 degrees at tt on the first layout, against 66.0 on the
  schematic, ``loop`` bench). The boosters' folding nodes and mirror gates carried the most routing. Placing
  each booster's NMOS and PMOS halves in adjacent rows with short lanes brought it to 61.6 degrees at tt and
  60.0 at ss_cold. More margin needed a compensation zero, below.
- **Booster phase margin at the crossings.** The extracted NMOS cascode boosters read 59.2 degrees at ss_cold
  with 1.32 V and 57.4 at ss_bcs (``make crossings``), while the PMOS cascode boosters stayed near 76. The
  missing phase grows almost in proportion to frequency, like a pole near 50 MHz. A larger capacitor alone
  helps little: 10 x 10 um gave 64.8 degrees at ss_cold with 1.32 V and pulled the booster unity gain to
  23 MHz, below the differential loop's 27 MHz, which would slow the settling doublet. A 15 kOhm rppd in
  series with each 97 fF capacitor places a zero near 110 MHz. The margin is now 67.0 to 74.5 degrees at
  every corner and crossing, with the booster unity gain still near 31 MHz. ota_gbw rose from 95 to 100.6 MHz
  at tt, and ff_wcs, which missed at 85.9 MHz, now reads 91.4 MHz. The resistors sit beside the input pair,
  inside the old outline. Magic writes no EXTBlock for an rppd that it draws, so the layout script adds it to
  the resistor cell's own GDS and reads that cell back with ``gds readonly true``. The generator's snake
  option stops with "Empty stack", so the three segments are joined on Metal2. The EXTBlock step is a
  small GDS record editor inside ``layout/ota.tcl``, which is more machinery than a layout script should
  carry; a simpler route has not been found yet.
- **Floating slivers at the booster resistors.** The extracted OTA has six floating nets, one at the lower
  end of each rppd segment, with about 1.2 fF to vss and 60 aF to the booster gates. LVS matches and the
  series chains are whole. Their cause in the drawn resistor cell was not traced, and they are left as they are.
- **The extracted array showed a floating substrate node** coupled to every plate. A stacked substrate tap
  now ties it to vss.
- **The sampling skew was understated.** The first ``switch_track`` deck gave the comparator path 60 fF of
  ideal capacitance and no top-plate devices, and read 0.04 ns. With the comparator's own input devices and
  each path's top-plate switch in place it reads 0.44 to 0.72 ns (row sampling_skew).
- **A phase could be cut short when run fell.** The parking gate took run only at the track and hold
  requests, so run falling just as a phase began to rise left a runt. ``clockgen_stop`` at ss_cold read
  0.17 V on its 1 ns grid, and a 0.25 ns sweep of the run edge outside CI found 0.59 V on phi2 with run
  falling 6.25 ns after clk fell, and 0.16 V on phi1 with run falling 6.5 ns after clk rose. Hold rises over
  about 1 ns at ss_cold, and a half-started hold reached phi2 as a pulse 1 ns after run fell. run still stops
  the requests, and the last predriver of phi1, phi2, ph2o, phi2a, ph2ao, clkc and dl is now an OAI gate that
  latches, with its feedback from the complement's predriver so that each pair parks together. While run is
  high it is an inverter. Once run is low it keeps a phase that has begun until the phase's own input falls,
  and it cannot start one that has not. The same sweep, with run falling 0.25 to 20 ns after a falling clk
  edge and 0.25 to 10 ns after a rising one, now reads at most 0.039 V at ss_cold, and every phase parks
  within 2.53 ns. Driving ph2o and ph2ao from the complement predrivers instead put them two stages late, and
  a kept phase then reached ph2ao after the bench's 0.7 ns.
- **A phase could still be cut when run fell, on phi1a, phi2a and ph2ao.** phi1a and phi1ab took run directly,
  so run falling just after a falling clk edge turned them back halfway. A 0.25 ns sweep of the run edge read
  1.07 V on phi1ab at tt and a dip of phi1a to 0.10 V at ss_cold. phi2a and ph2ao had latches, but their
  input is hold, which run cuts through the hold request, so a hold that began just before run fell ended two
  gates later and left 0.16 V on ph2ao at ff_hot, 0.3 ns after run fell. The hold request now stays asserted
  once hold has begun, until the advance RC node falls, so a begun hold always finishes as a pulse about one
  advance long, and phi2a and ph2ao follow hold through plain inverters. phi1ab's predriver latches like the
  others and keeps a begun phase until trackd falls, and phi1a is a NOR of track and that predriver, so the
  pair parks together. phi1a now falls two gates later, and its advance is 0.63 to 0.94 ns. The same sweep
  at tt, ss_cold and ff_hot reads under 10 mV on all four, and every phase parks within 2.61 ns.
  ``clockgen_stop`` now judges phi1a and phi1ab and starts its windows at the run edge, where a pulse that a
  phase finishes counts only by what follows it. It reads 0.96 V at ss_cold on the previous schematic. The
  kept hold moves the phi2 and ph2o latches' race with run to the run edge (0.22 V on ph2o at tt), and the
  clkc and dl latches keep the race they had (0.30 V on clkc at tt, inside a window of about 50 ps). That
  fault stays listed.

## OTA area

- **The drawn OTA took 55 x 100 um against its 60 x 80 um area budget.** About half of the height was
  routing channels. Every row had a channel of strip lanes below it and one of gate lanes above it, each
  with 0.6 um of clearance on both sides, and the input pair filled two rows. One channel now lies between
  two rows, with the lower row's gate lanes a lane pitch from the upper row's strip lanes. The strip lanes
  of the two rows of 10 um fingers (sinks and NMOS cascodes, tail and loads) run over the devices, starting
  1 um above the ring. The input pair is one common-centroid row (inp, inn, inn, inp, inn, inp, inp, inn,
  three fingers each) with dummies at the ends, so every input device sits at one height and the sequence
  cancels a gradient along the row. The outline in the GDS is 59.56 x 79.18 um (4716 um2), with DRC clean
  and LVS matched (``signoff/ota.toml``).
- The summing node lanes now lie between the tail lane and the tail row's vdd ring, and the output lanes
  no longer face them. In the extracted netlist the coupling of sump and sumn to the outputs fell from 0.25
  to 0.37 fF to under 0.08 fF, and sump to sumn rose from 3.07 to 3.59 fF. The total wiring capacitance
  fell from 842 to 813 fF. The figures of the earlier layout below are from the CI run of e3522c7.

| Bench, figure | Corner | 55 x 100 um | 59.56 x 79.18 um |
|---|---|---|---|
| ``ota_gbw``, unity-gain frequency | tt, ss_cold, ff_hot | 99.7, 99.7, 99.9 MHz | 100.1, 100.1, 100.3 MHz |
| ``loop``, differential, common-mode and booster phase margins | tt | 82.1, 75.0, 72.8 deg | 82.1, 75.5, 72.3 deg |
| ``stage``, misses and residue error | tt | 0, 0.372 mV | 0, 0.199 mV |

- **The resistor cell's substrate tie came too close to the wells.** With the pair in one row the booster
  rppd no longer fits beside it, and it was moved outside the supply risers, between the PMOS row of the
  NMOS cascode boosters and the tail row. The cell's own tie ring is 11.9 um tall and left less than the
  0.24 um of NW.f to both wells. It now sits at 27.5 um from the axis, clear of the booster row's well, and
  0.2 um below the middle of the gap, clear of the tail row's well. The plate reaches it over TopMetal1.
- **The summing node risers fell under the Metal4 minimum area.** sump and sumn had Metal4 risers that
  joined their lanes in the two input rows. With one row each riser shrank to a single via pad (M4.d), so
  the risers were removed and both ports sit on their Metal3 lanes.

## Crossings

- **The comparator deadline ran late with fast devices and slow passives.** ``make crossings`` read
  deadline_delay 14.43 ns at ff_wcs against its 14 ns limit, and 9.00 ns at ss_bcs. The delay is mostly the
  rppd and MIM of the dl RC, so it follows the passive corner more than the devices. The rppd is now 130 um
  instead of 140 um, which centres the spread in its window: 8.52 ns at ss_bcs, 13.47 ns at ff_wcs, and 9.44
  to 11.54 ns over the three corners (``signoff sim sweeps/metmdac_sweeps.toml clockgen`` at five corners).

## Sequencer flow

- **The routed sequencer failed twelve DRC rules, all of them global density.** The platform deck read
  Metal1 to Metal5 at 18 to 23% and Activ at 20% over the 140 um die, against a minimum of 35%, even after
  the flow's metal fill, which draws no Activ fill. Global density is a rule of the filled chip, and the
  macro is only a part of it. ``flow/run.sh`` now runs the platform deck as the flow's drc target does, with
  ``densityRules=false``, and every other rule of the deck is clean (``flow`` bench).
- **The per-corner slack report stopped the flow's last step.** OpenSTA's ``report_worst_slack`` takes no
  ``-corner`` (STA-0562), so ``flow/corner_slack.tcl`` writes ``sta::worst_slack -corner`` for each corner.

## Converter model

- **Later stages sampled just as the previous outputs were shorted.** With the later stages on the plainly
  inverted clock, a stage's comparators sample 2.0 ns after its clock falls (phi1a 1.5 ns and skew 0.5 ns in
  the nominal parameters), and the previous stage shorts its outputs 2.0 ns after its clock rises, which is
  the same instant. Icarus ran the sample first, so the converter read 60.48 dB, but with ph2o only 0.1 ns
  earlier every later stage decided on zero and the SNDR fell to 18.4 dB. The next stage of the transistor
  pipeline samples on the previous ph2ao instead, which the stage model cannot take. Each later stage's clock
  now runs 2.5 ns ahead of the previous stage's, so a stage samples about 1 ns before the previous clock
  rises, and ``adc_model`` stops at time 0 when a parameter file puts the sampling instant past the previous
  hold.

## Stage model

- **The first model was worse than the ideal stage** (``model`` bench at tt, on a first version of its decks
  that was not committed, with the MDAC run's comparators stood in by their input switches alone): agreement 0.441 mV against 0.199 mV for
  4 vin - k vref. Two causes were found. The input pins move by up to 0.05 mV within 0.3 ns of phi1a
  falling, as the samplers open, and phi1a falls 0.05 ns later in the whole stage than in the MDAC run, so
  an input read from the pins at phi1a differed between the runs by up to 0.06 mV (0.23 mV of residue). The
  inputs are now read at their sources, ahead of the 50 Ohm, in both runs and in the model's replay. The
  rest was a code-dependent offset, -0.11 mV at code 1 rising to +0.09 mV at code 6, which the MDAC run
  lacked. The comparators' plates take their charge from the references and taps as the DAC plates land, so
  the references sag by an amount that depends on the input. The MDAC run now carries the flash as a load
  on its input, references and phases, with its decisions driving nothing, and the DAC still takes the
  forced codes. A least-squares fit with a memory term on the first MDAC run gave a coefficient of 1.6e-6
  of the previous residue, so no memory term was added. With both changes the same bench reads 0.0065 mV
  against 0.130 mV at tt and 0.0157 mV against 0.366 mV at ss_cold (decks of commit dbeee02).
- **A negative delay stopped the model's hold.** The comparator path samples 0.44 to 0.72 ns ahead of the
  MDAC path, which puts its instant before the clk edge that starts the hold, and a negative delay in the
  model's fork never returned. The model now reads a copy of its input held back by 2 ns, so that both
  instants lie after the edge.

## Operating points of the block benches

- **Block benches started from the transient operating point.** The comparator bench at ss_cold, the first
  run of each comparator_offset sample and switch_track at ss_cold failed gmin and source stepping, and
  ngspice fell back to its transient operating point, in which a latch can start metastable. The clock
  generator benches needed source stepping at tt and ff_hot. The comparator's plates and stack nodes behind
  open switches have no DC path, and neither have the switch bench's plates in hold. The decks now carry
  the stage decks' 10 GOhm shunt on every node (rshunt), and the comparator and switch decks then converge
  without stepping at every corner. With the shunts alone, every comparator's output latch settled at its
  metastable point at ff_hot (d and dn at 0.68 V), because both NOR inputs q and qb are low before the
  first hold, and the clock generator at ff_hot still needed source stepping. The comparator decks now set
  d low with a nodeset, and the clock generator decks set the parked phases, after which gmin stepping
  converges at every corner. The comparator bench's first conversion at ff_hot (+51 mV on the +50 mV
  comparator, whose trip lies 2.25 mV higher there) now decides low in 2.77 ns where it decided high in
  2.41 ns, so comparator_wrong reads 3 at ff_hot and the decision time row reads 2.77 ns there
  (``comparator`` bench). The other rows moved by at most one bisection step (0.12 mV on one offset
  sample) and 0.024 ns (sampling skew at ss_cold, 0.444 to 0.468 ns).
- **The sequencer bench failed six times after the copy of the input came in** (CI run of commit 5dd0c69,
  ``failures = 6``). The bench holds its input from time zero, which raises no event, so the model's copy
  stayed at zero and every conversion after ready gave code 000111. The copy now starts from the inputs at
  time zero. The bench then reads 0 failures, and the agreement and the SNDR at tt are unchanged (0.0065 mV
  and 60.588 dB, replayed on the same block runs).

## Parking latches and the run edge

- **A latch that hung as run fell left a bump at the outputs.** The parking latches of phi1, phi2, ph2o, clkc and
  dl are OAI gates that take their feedback from the complement's predriver, which also drives a 5.5 to 14 um
  complement driver. When a latch input rose within about 50 ps of run falling, the latch node went partway
  down before that slow feedback had risen, hung near mid-rail and then settled back up. The output driver,
  fed straight from the latch node, turned partly on meanwhile. A sweep of the run edge (``clockgen_run_edge``
  in the sweeps configuration, 10 ps steps) read at tt 0.26 V on clkc (run 6.77 ns after clk fell), 0.39 V on
  ph2o and 0.23 V on phi2 (4.78 ns), 0.20 V on dl (14.78 ns) and 0.22 V on phi1 (4.75 ns after clk rose).
  The clkc latch node fell to 0.39 V and stayed near 0.6 V for 0.2 ns. A light feedback inverter alone only
  narrowed the window: its worst was 0.11 V on clkc at 6.728 ns, from a node that hung near 0.65 V.
- **Fix: a settle filter after each latch.** The latch now takes its feedback from its own inverter, which
  drives only the latch and the filter and has about the latch gate's ratio, so a hung latch holds both nodes
  near one level. The drivers hang on a new node that an NMOS pulls down into the latch node, gated by the
  feedback, and a PMOS on the same gate pulls up. The NMOS conducts only once the feedback stands a threshold
  above the latch node, which a hung latch never reaches, so the drivers stay off until the latch has settled
  either way, and a settled latch gives a whole phase. ph2o is driven from the phi2 filter node, since its own
  latching gate took run directly and hung with phi2. The filter adds one gate to the end of each phase, and
  at ss_cold this moved the park time of ``clockgen_stop`` from under 2.6 ns to 3.01 ns. The run pull-ups of
  the hold and track requests (hold request pair and its series device, track request) are now 1.5 um instead
  of 0.6 um, and the phi1 and phi2 feedback inverters and filter pull-ups are wider, which brings it to
  2.65 ns. The advances grow by 0.05 to 0.15 ns (phi1a 0.68 to 1.07 ns, phi2a 0.79 to 1.40 ns), the gaps
  shrink by up to 0.08 ns and the deadline delay is unchanged.
- **The run-edge sweep now finds no bump.** With run falling 0.25 to 20 ns after a falling clk edge and 0.25 to
  10 ns after a rising one, in 0.25 ns steps, every output stays within 18 mV of its parked level at tt,
  ss_cold and ff_hot, and so it does in 10 ps steps around the instants above. The levels left are the
  coupling of the clk and run edges that the bench also reads with no race at all. The longest park in the
  sweep is 2.81 ns at ss_cold (run 7.0 ns after clk fell), off the bench's 1 ns grid.

## Comparator ports

- **Three comparator inputs reached no device.** phi1a, clkcb and dlb were pins of the comparator that no
  device inside it used, since the latch fires on clkc, the deadline acts on dl and the input switches
  take the sample_switch gate and phi1ab. The flash still routed all three to the six comparators, and the
  stage carried 30 fF of estimated route on clkcb and on dlb for them. The pins, the flash's ports and
  those route loads are gone, and the comparator benches no longer drive them. The comparator's devices
  are unchanged (its netlist differs only in the subcircuit line), and at tt the comparator bench reads
  as before (2 wrong decisions, threshold error -1.75 mV, 2.20 ns) and the flash bench 0 misses.
- With the settle filter in place, the clock generator's clkcb and dlb chains (a predriver and a driver
  each) fed nothing but their own wire loads, so both chains and their ports are removed. The clock
  generator's rows at tt, ss_cold and ff_hot moved by at most 0.03 ns (deadline delay at ss_cold, 11.53 to
  11.50 ns) and 3 mV (stop runts), and the run-edge sweep (0.25 ns steps) still reads every output within
  18.1 mV of its parked level at the three corners, with the longest park 2.81 ns at ss_cold.

## Bias current at slow-hot

- **The OTA's unity-gain frequency missed with slow devices and passives at 85 C and 1.08 V** (82.4 MHz
  against the 90 MHz row, ``make crossings``, while tt at 85 C read 90.4 MHz). The input pair runs near weak
  inversion, where its gm at a fixed current falls as the temperature rises, and the slow devices take
  more. We raised the current in the bias leaf and left the OTA as drawn. The input diode is now 8.5 um
  wide against the 10 um of every mirror fed from it, so the bias branches, the OTA's tail and loads, the
  boosters and the common-mode replica all scale together and each keeps its share. Note that the ratio is
  larger than the widths give. In the kit's model a narrower NMOS at L = 1 um has a higher threshold, so
  the diode sits higher and the 10 um devices at its gate voltage carry 1.26 times the input at ff_hot,
  1.30 at tt and 1.33 at ss_cold instead of 1.18. The rppd of vlo, vx and vhi are shortened to 131.5,
  197.5 and 118.5 um, which keeps the three references within 8 mV of their former values at tt, ss_cold
  and ff_hot. Each width was tried with its resistors retuned (``ota_gbw``):

| Input diode | Mirror ratio at tt | GBW at slow-hot | GBW at tt |
|---|---|---|---|
| 10 um, before | 1 | 82.4 MHz | 99.7 MHz |
| 9 um | 1.18 | 90.9 MHz | 110.5 MHz |
| 8.5 um, taken | 1.30 | 95.8 MHz | 116.6 MHz |
| 8 um | 1.42 | 100.9 MHz | 123.2 MHz |

  The 9 um diode leaves 1% of margin. The 8 um diode spends a further 8% of the amplifier's supply current
  for 5 MHz, and its gain at slow-hot is 85.8 dB against 86.5 dB with 8.5 um and 88.2 dB before
  (``ota_hold``). Raising vbp alone (a 12.5 um NMOS under the vbp diode) also reached about 100 MHz, but
  the NMOS cascode boosters take their tail from vbp and their sinks from the input diode, so their legs
  would have lost current while those of the PMOS boosters gained it.

  At tt the stage's active power rises from 0.331 to 0.404 mW and its residue error moves from 0.372 to
  0.324 mV (``stage``). At slow-hot the stage still converts 24 of 24, with a residue error of 0.220 mV
  against 0.216 mV before. Every phase margin stays at 69.3 deg or more at the corners and crossings, the
  booster margins rise at the three corners and at slow-hot, and the input-referred noise rises by at most
  2.1 uV (``loop``, ``noise``).

## Solver setting

- **Trapezoidal integration moves the residue, and reltol 2e-3 saves too little.** Short runs had shown
  each of them cutting a held-input stage run by about a quarter. `make solver-sweep` on commit c2cb341
  first ran the present setting (gear, reltol 1e-3) at all 41 levels of each corner, six runs sharing the
  cores with two other jobs. All 123 finished, in 158 to 260 s of one thread a run at tt, 175 to 228 s at
  ss_cold and 160 to 231 s at ff_hot. The trapezoidal runs that followed read every one of the first ten
  tt levels (-0.395 to 0 V) 0.059 to 0.075 mV above the present setting's residue, over the 0.05 mV that a
  new setting may move it, so the sweep was stopped there and trapezoidal integration is not taken. It was
  26% cheaper on those levels (1387 against 1873 s).
- The same ten levels with reltol 2e-3 stayed within 0.023 mV of the present setting, at 8% less CPU (1728
  s). The stage-level decks are most of the CI run, so by our estimate the run would still take about 320
  CPU-minutes against its 300. The whole sweep was not run for it, and the stage-level decks keep gear with
  reltol 1e-3.

## Benches and budget after the raised bias

- **The first residue after ready became too small for the unit check.** With the raised bias and the
  redrawn OTA, the wake bench's first residue error at tt reads 0.026 mV (CI run of da07f78), under a
  fiftieth of its 1.6 mV row. `signoff sim` of the wake bench at tt alone then reported the row as not
  measured, because it took the figure for one printed without its unit's prefix. The CI run judged all
  three corners together and passed, but the same figure could fail a run alone. The wake and wake_ramp
  benches now list first_residue_error_mv as printed in mV, and `signoff sim` of each at tt alone then reads
  the row met (0.0263 and 0.0268 mV).
- **The CI run took more CPU without a cause in the circuit.** The CI run of da07f78 took 429 CPU-minutes
  where e3522c7 took 341. Run side by side on one machine, a held-input stage run at tt took 140 s of one
  thread on c2cb341 and on da07f78, the model bench at tt took 924 CPU-s on c2cb341 and 856 on da07f78,
  and the wake bench at tt 545 CPU-s on both. So the circuit changes between them do not account for the
  rise, and we have not found its cause.
