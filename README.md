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

All figures below come from the schematic (leaves with estimated wire loads, no extracted layout) and from
one run of `make test` (`signoff run signoff/metmdac.toml`) on 2026-12-20, the run that the open items in
`signoff/pending` were written from. The verdict of that run, with the list below, is SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversions with a wrong bit or a residue error over 1.6 mV (24 conversions) | 0 | 0 | run stops at 3.1 us, 0 in 14 | run stops at 1.7 us, 0 in 7 |
| Residue error at end of hold | 1.6 mV | 0.18 mV | not finished | not finished |
| Active power at 5 MS/s | 1.2 mW | 0.331 mW | | |
| Differential loop phase margin, hold | 60 deg | 82.5 deg | 84.0 deg | 80.9 deg |
| Common-mode loop phase margin, worse of hold and track | 60 deg | 74.1 deg | 73.7 deg | 74.2 deg |
| Worst booster phase margin | 60 deg | 66.3 deg | 66.7 deg | 65.8 deg |
| Input-referred noise, .noise plus kT/C (an estimate) | 150 uV | 111.5 uV | 99.4 uV | 127.7 uV |
| Ready after enable, from the DC power-down state | 2 us | 1.55 us | 1.55 us | run stops before ready |
| First residue after ready | 1.6 mV | 0.15 mV | 0.11 mV | run stops before ready |
| Power-down current, bias and clocks off | 5 uA | | | 1.12 uA |
| Monte Carlo at ss_cold, 20 samples, largest residue | 400 mV | | 6 samples finish, 381 to 386 mV | |

The stage-level transients at ss_cold and ff_hot, and 14 of the 20 Monte Carlo samples, stop with "timestep
too small" at vrefp a few ns into a hold. Their rows, the comparator rows that are still missed, the planted
fault whose run stops the same way, and every part not built yet (model, converter, sequencer bench, flow,
core layout) stand in `signoff/pending` with their figures and reasons.

The stage bench has 1108 transistors, 75 MIM capacitors and 25 rppd resistors in the macro, and 60 more
transistors in the bench's clock buffers, next-stage sampler and code loads. At tt one 200 ns stage cycle
took 35 s of one thread in that run (888 s for the bench of 25 cycles and 5 ns, operating point included; the extra 5 ns reach the end of hold of the 24th conversion).

## Use

```
make               # leaf netlists from xschem, the core layouts and the synthesised sequencer
make stage         # the stage bench at tt, printing misses, residue error and power
make test          # unit tests, then signoff run on every configuration in signoff/, then the open items
make solver-sweep  # held-input stage runs over 41 levels at every corner, outside CI
make crossings     # each block's shortest bench at the crossings of the ranges, outside CI
make plots         # layout plots in doc/ from the built GDS
```

`make test` needs the sign-off command `signoff`, which the project uses for every check of its benches and
is not part of the project, with ngspice, xschem and Yosys on the PATH and the IHP SG13G2 kit under
`$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. While items
stand in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs what the checks need and calls
`make test`; the whole run took about 40 minutes on 8 cores.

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
- d changes within the first 10 ns of hold and then holds until the next hold. It is valid at the falling
  edge of ph2ao.
- After enable rises, ready follows within 8 clk cycles. enable low powers the stage down at once, with or
  without a clock.

## Design

- Leaves are xschem schematics in `xschem/NAME.sch`, one subcircuit each with the reason for each size as
  text beside the device, and xschem netlists them for every simulation. Leaves that are not drawn yet carry
  estimated wire loads (`Ccw*`) on every net, and so do the routes between blocks in the SPICE levels.
- The core is drawn: `layout/ota.tcl` and `layout/cap_array.tcl` are short Magic Tcl scripts that place the
  kit's device generators and paint their routes, and the build writes `build/layout/ota.gds` and
  `build/layout/cap_array.gds`. The capacitor array is a 6 x 6 common-centroid grid with a ring of 20
  dummies, the feedback units at the centre and TopMetal1 top-plate straps over a grounded Metal5 mesh. The
  OTA's input pair is common centroid in two rows with dummies at the row ends, the sinks and loads are
  interdigitated and the boosters are mirrored about the axis. Each drawn block has its own configuration of
  kind analog (`signoff/ota.toml`, `signoff/cap_array.toml`) with DRC, LVS and one row on the block alone,
  and every bench of `signoff/metmdac.toml` simulates both blocks extracted (capacitance only).
  `tools/layout_png.py` draws `doc/ota.png` and `doc/cap_array.png`.
- `spice/mdac.sp`, `spice/flash.sp` and `spice/metmdac.sp` are hand-written SPICE above the leaves.
- `rtl/sequencer.sv` is synthesised by Yosys to sg13g2 standard cells, and `tools/verilog2spice.py` writes the
  gate netlist as SPICE in the kit's pin order, because Yosys's own SPICE writer guesses it.
- Benches are plain ngspice decks in `benches/`. The stage, wake, wake_ramp, near_nyquist and mismatch
  benches leave a record that the matching script in `tools/` judges, and each script has its own tests
  under `tests/`. Every stage-level deck places breakpoints around the clock edges (`bench_step_marks` in
  `benches/harness.sp`), because a long solver step across one of those edges stops the run.
- `sweeps/metmdac_sweeps.toml` holds the benches and corners that run outside CI (the solver sweep and the
  crossings), so that `signoff run` on `signoff/` never sees them.
- `doc/design_review.rst` lists the findings of the plan's reviews and the run that covers each.
  `doc/design_notes.md` keeps the design failures met on the way.
