# metmdac

metmdac is a hard macro for IHP SG13G2: the 2.5-bit front-end stage of a 10-bit, 5 MS/s pipelined ADC. It
samples a 0.8 Vpp differential input, resolves it into one of seven regions with six dynamic comparators, and
hands the next stage a residue of 4 vin - k vref (k from -3 to 3, vref = 0.4 V) on a flip-around MDAC built
around a gain-boosted folded-cascode OTA. It runs from one 1.08 to 1.32 V supply on sg13_lv devices, from
-20 to 85 C, takes a 10 uA bias current, and powers down between bursts.

```
             vrefp vrefm                         vcm  ibias
               |     |                            |     |
 vinp ---+--[sample_switch]--[cap_array]--+--[ota + cmfb + bias]--+-- resp
 vinn ---|--[sample_switch]--[cap_array]--+  flip_switch, vx      +-- resn
         |          ^            ^                                 
         |      gatep/gaten   dac_switch x12 <---- q/qb ----+        
         +--> flash: ladder + 6 comparators ---------------+--> d[5:0]
                          ^
 clk ----> clockgen <-- run -- sequencer <-- enable         --> ready
              |                                             --> ph2o, ph2ao
              +--> phi1, phi1a, phi2, phi2a, clkc, dl
```

## Results

The figures below come from one run of `.ci/run` (`make test`) on a clean clone of commit da07f78, on
2026-12-22, with an empty HOME on 8 cores. The OTA and the capacitor array are simulated from their
extracted layouts (capacitance only) in every bench; every other leaf is its schematic with estimated wire
loads. The verdict of `signoff/metmdac.toml` is SIGNOFF OPEN, with every failing item listed in
`signoff/pending`, and `signoff/ota.toml` and `signoff/cap_array.toml` end SIGNOFF PASS. The datasheet
(`doc/datasheet.md`) has every row of that run with its margin.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversions with a wrong bit or a residue error over 1.6 mV (24 conversions) | 0 | 0 | 0 | 0 |
| Residue error at end of hold | 1.6 mV | 0.159 mV | 0.222 mV | 0.175 mV |
| Active power at 5 MS/s | 1.2 mW | 0.404 mW | | |
| Differential loop phase margin, hold | 60 deg | 82.3 deg | 83.9 deg | 80.2 deg |
| Common-mode loop phase margin, worse of hold and track | 60 deg | 75.3 deg | 74.0 deg | 76.3 deg |
| Worst booster phase margin | 60 deg | 74.1 deg | 75.3 deg | 72.1 deg |
| Input-referred noise, .noise plus kT/C (an estimate) | 150 uV | 110.5 uV | 98.8 uV | 126.8 uV |
| Ready after enable, from the DC power-down state | 2 us | 1.590 us | 1.590 us | 1.590 us |
| First residue after ready | 1.6 mV | 0.026 mV | 0.068 mV | 0.027 mV |
| Power-down current, bias and clocks off | 5 uA | | | 1.14 uA |
| Monte Carlo, largest residue bound of 20 samples | 400 mV | | 386.5 mV, 20 of 20 within | |
| Model against the transistors, seven conversions | 0.8 mV | 0.0051 mV | 0.0111 mV | 0.0077 mV |
| Model's difference over the ideal stage's (project row) | 0.5 | 0.034 | 0.028 | 0.050 |
| 10-bit converter SNDR near Nyquist, model (stretch at ss_cold) | 57 dB | 60.63 dB | 60.70 dB | |
| Sequencer bench failures and reset test unknown outputs | 0 | 0 and 0 | | |
| Sequencer flow: violations, worst setup and hold slack, slow and fast | 0, 0 ns, 0 ns | 0, 9.379 ns, 0.130 ns | | |
| Flash of seven conversions: wrong code bits | 0 | 0 | 0 | 0 |
| Largest residue, full-scale sine at 2.27 MHz, 11 conversions | 400 mV | 386.53 mV | 388.00 mV | 386.32 mV |
| Sampling skew, comparator input against the MDAC array | 1 ns | 0.71 ns | 0.47 ns | 0.48 ns |
| Phase runt or dip of phi1a from the run edge, clk stopped low and high | 0.1 V | 0.016 V | 0.014 V | 0.019 V |
| Supply ramp: first residue error after ready | 1.6 mV | 0.027 mV | 0.067 mV | 0.025 mV |
| Wrong comparator decisions at 1 and 10 mV from a threshold | 0 | 2 | 4 | 3 |
| Comparator offset sigma, 20 samples | 8.3 mV | | 7.99 mV | |
| OTA unity-gain frequency into 1.2 pF, extracted | 90 MHz | 117.1 MHz | 119.1 MHz | 114.2 MHz |
| Capacitor array feedback-to-total ratio against 2/8, extracted | 0.05% | 0.0011% | 0.0010% | 0.0012% |

The residue rows are measured into a next-stage sampler of 0.5 pF per side whose plates keep the last
sampled residue between samples. A next stage whose DAC drives its plates during its hold adds to the
residue error. The wake rows (the first residue after ready, with and without the supply ramp) hold
the input at 380 mV.

One row misses and is listed in `signoff/pending`: the comparators decide wrongly at 1 mV from a threshold
(2, 4 and 3). Every other row is met at every corner. The residue error also meets the stretch row of 0.1%
of full scale (0.8 mV), which gates nothing. `doc/crossings.md` has the blocks' benches at the crossings of
supply, temperature and passives, where every row but that one is met. With slow devices and passives at
85 C and 1.08 V, the slowest case for settling, the OTA reads 96.1 MHz and the stage converts 24 of 24 with
0.289 mV.

All three planted faults of `signoff/metmdac.toml` were caught in that run (289 s for the three), and both
of `signoff/cap_array.toml`.

As simulated in the CI run of da07f78, the macro has 1232 transistors (the extracted OTA's counted finger by
finger), 87 MIM capacitors, 43 rppd resistors and 1175 other capacitors (wire loads and extracted
parasitics). The extracted OTA has 176 transistor fingers, 4 MIM capacitors, 6 rppd segments and 602
parasitic capacitors (813 fF of wiring), and the extracted array 36 MIM capacitors and 90 parasitic
capacitors (382 fF). A held-input stage run of six cycles (`make solver-sweep` on commit c2cb341, 41 levels
at each corner, every run finished) took 158 to 260 s of one thread at tt, 175 to 228 s at ss_cold and 160
to 231 s at ff_hot, with six runs and two other jobs sharing 8 cores.

Each `.ci/run` below ran on a clean clone with an empty HOME on 8 cores; CPU is user and system time from
`time`, and a stage cycle is 200 ns of the whole stage in one ngspice thread.

| Run | Wall time | CPU | Stage bench at tt, 25 cycles | CPU over 640 stage cycles |
|---|---|---|---|---|
| 085788e | 2055 s (34.3 minutes) | 14921 s (249 CPU-minutes) | 575 s, 23.0 s a cycle | 23.3 s |
| 78a7e91 | 1763 s (29.4 minutes) | 12710 s (212 CPU-minutes) | 401 s, 16.0 s a cycle | 19.9 s |
| da07f78 | 3525 s (58.8 minutes) | 25758 s (429 CPU-minutes) | not recorded | 40.2 s |

The three runs simulate the same circuits and benches, about 640 stage cycles by the share table of metmdac
architecture, section CPU, and give the same figure in every row; the runs of 78a7e91 and 085788e give the
same values.csv. The same cycles took about twice the CPU in the da07f78 run, and 17% more in the 085788e
run than in the 78a7e91 run, so CPU-minutes compare only between runs made side by side, and the budget is
kept in stage cycles: 300 CPU-minutes at the 37 s a cycle of the plan's estimate is about 490 stage cycles,
which the benches exceed, and the budget stays in `signoff/pending`. The stage bench's time is from its run
folder's file times. Earlier clean-clone runs of e3522c7 and a6a1d3a took 341 and 366 CPU-minutes, and a
held-input stage run at tt took the same 140 s of one thread on c2cb341 and on da07f78 (four runs side by
side). The rows of `signoff/metmdac.toml` took 53, 26 and 30 minutes in the da07f78, 78a7e91 and 085788e
runs, and its planted faults 4.8, 2.9 and 3.3 minutes. The 20 Monte Carlo samples took 188, 87 and 107
minutes between them, over 40% of the CPU in each, and the model and converter benches make their own block
runs at each of their corners. Loading the transistor models takes 90% of each stage cycle, and the design
notes give what was measured and tried, including the solver settings. A machine with fewer cores takes
proportionally longer.

## Use

```
make                 # leaf netlists from xschem, the core layouts and the synthesised sequencer
make stage           # the stage bench at tt, printing misses, residue error and power
make test            # unit tests, then signoff run on every configuration in signoff/, then the open items
make datasheet-plots # the datasheet's plots in doc/ from the records of the last signoff run
make solver-sweep    # held-input stage runs over 41 levels at every corner, present and candidate solver settings, outside CI
make crossings       # each block's shortest bench at the crossings of the ranges, outside CI
make plots           # layout plots in doc/ from the built GDS
flow/run.sh          # the stock OpenROAD flow of the sequencer in build/flow, 2 to 3 minutes
```

`make test` needs the sign-off command `signoff`, which the project uses for every check of its benches and
is not part of the project, with ngspice, xschem, Yosys, Icarus Verilog, OpenROAD and KLayout on the PATH,
the IHP SG13G2 kit under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. While items stand in `signoff/pending`
the verdict is SIGNOFF OPEN. `.ci/run` installs what the checks need and calls `make test`. Its time is
nearly all independent ngspice runs of one thread each, so it scales with the number of cores.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V for analog and logic, and the single ground |
| vinp, vinn | input | 0.8 Vpp differential around vcm |
| vrefp, vrefm | input | 0.75 V and 0.35 V, so vref = 0.4 V |
| vcm | input | 0.55 V, the input and output common mode |
| ibias | input | 10 uA into a diode-connected NMOS |
| clk | input | 5 MHz, 50% duty; clk high is track, clk low is hold |
| enable | input | high to run, low to power down (asynchronous) |
| ready | output | high once residues are valid |
| resp, resn | output | residue, differential, around vcm |
| d0 to d5 | output | thermometer code, d0 for the lowest threshold |
| ph2o, ph2ao | output | buffered hold phase and its early copy; the next stage samples the residue on the falling edge of ph2ao |

## Timing

- Track follows clk high and hold follows clk low, with non-overlaps of at least 2 ns.
- The residue is valid at the falling edge of ph2ao, which comes about 1 ns before the end of hold.
- d changes within the first 10 ns of hold, counted from the rising edge of ph2o, or at the comparator
  deadline when a decision is still open there. It then holds until the next hold, and is valid at the
  falling edge of ph2ao.
- After enable rises, ready follows within 8 clk cycles. enable low powers the stage down at once, with or
  without a clock.

## Design

- Leaves are xschem schematics in `xschem/NAME.sch`, one subcircuit each drawn by signal flow with the reason
  for each size as text beside the device, and xschem netlists them for every simulation.
  `tools/netlist_compare.py` compares two netlists of a leaf, device by device and net by net. Leaves that are not drawn yet carry
  estimated wire loads (`Ccw*`) on every net, and so do the routes between blocks in the SPICE levels.
- The core is drawn: `layout/ota.tcl` and `layout/cap_array.tcl` are short Magic Tcl scripts that place the
  kit's device generators and paint their routes, and the build writes `build/layout/ota.gds` and
  `build/layout/cap_array.gds`. The capacitor array is a 6 x 6 common-centroid grid with a ring of 20
  dummies, the feedback units at the centre and TopMetal1 top-plate straps over a grounded Metal5 mesh. The
  OTA fits 59.56 x 79.18 um. Its input pair is one common-centroid row with dummies at the row ends, the
  sinks and loads are interdigitated and the boosters are mirrored about the axis. Each NMOS cascode
  booster's capacitor has a 15 kOhm rppd in series, placed outside the supply risers, level with the input
  pair. Each drawn block has its own configuration of
  kind analog (`signoff/ota.toml`, `signoff/cap_array.toml`) with DRC, LVS and one row on the block alone,
  and every bench of `signoff/metmdac.toml` simulates both blocks extracted (capacitance only).
  `tools/layout_png.py` draws `doc/ota.png` and `doc/cap_array.png`.
- `spice/mdac.sp`, `spice/flash.sp` and `spice/metmdac.sp` are hand-written SPICE above the leaves.
- `rtl/sequencer.sv` is synthesised by Yosys to sg13g2 standard cells, and `tools/verilog2spice.py` writes the
  gate netlist as SPICE in the kit's pin order, because Yosys's own SPICE writer guesses it.
- Benches are plain ngspice decks in `benches/`. The stage, wake, wake_ramp, near_nyquist and mismatch
  benches leave a record that the matching script in `tools/` judges, and each script has its own tests
  under `tests/`. Every stage-level deck holds the solver step near 0.12 ns for a few ns after each clock edge
  (`bench_step_guide` in `benches/harness.sp`), because a long step across one of the internal edges there
  stops the run.
- The stage model, `model/metmdac_model.sv`, is a timed real-number SystemVerilog module around the real
  sequencer. The MDAC samples at the falling edge of phi1a and the comparators one measured skew later, each
  comparator trips at its own measured point, and the residue of code c is gain_c (vin - k vref / 4) +
  offset_c, reached by slewing and then single-pole settling with the closed-loop time constant. kT/C noise
  comes from a seeded generator. Its parameters come from block runs at the corner (`tools/model_params.py`):
  the MDAC with its codes forced by sources at two inputs in each region, with the flash only as a load; each
  comparator's trip with the ladder, by bisection; the sampling skew (`switch_track`); the array's ratio and
  sampled capacitance (`cap_ratio`); and the OTA's gain and unity-gain frequency (`ota_gbw`). The `model`
  bench then replays a whole-stage transistor run of seven conversions, one in each region, into the model
  with its noise off, and prints the largest difference (`agreement_mv`), that of 4 vin - k vref
  (`ideal_mv`) and their ratio, which a project row holds at 0.5 or less.
- The converter, `model/adc_model.sv`, is four stage models in cascade with the same parameters and their
  own noise draws, a 2-bit flash and overlap-add correction. The `adc` bench makes its own block runs at the
  corner and measures the SNDR of 4096 conversions of a 2.489 MHz sine at -1 dBFS with `tools/sndr.py`.
- `tb/sequencer_tb.sv` checks the sequencer around the stage model (enable at either clk level, enable
  dropped before ready, clk stopped high and low, power-down mid-conversion, ready within 8 cycles), and
  `tb/sequencer_reset_tb.sv` fails on any unknown output with clk stopped from power-up. The stock OpenROAD
  flow places and routes the sequencer (`flow/run.sh` with `flow/config.mk` and `flow/constraint.sdc`,
  5 MHz, slow and fast corners with 5% derates). The platform's DRC deck runs without its global density
  rules, which belong to the filled chip and fail on a lone 140 um macro. The flow's own `make lvs` fails
  as installed and is not used.
- Three planted faults are `[[fault]]` patches in `tests/faults/`: crossed ladder taps (caught by the
  `flash` bench), DAC reference pins swapped (moves the model's gains and offsets, caught by the converter's
  SNDR) and a power-down that waits for a clock edge (caught by the reset test). `signoff/cap_array.toml`
  has the layout fault, a unit capacitor crossed between the arrays.
- `sweeps/metmdac_sweeps.toml` holds the benches and corners that run outside CI (the solver sweep and the
  crossings), so that `signoff run` on `signoff/` never sees them. `doc/crossings.md` records the crossings.
- `doc/datasheet.md` is the datasheet, and `tools/plots.py` draws its plots from the records of a run.
- `doc/design_review.rst` lists the findings of the plan's reviews and the run that covers each.
  `doc/design_notes.md` keeps the design failures met on the way.
