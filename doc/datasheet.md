# metmdac datasheet

metmdac is the 2.5-bit front-end stage of a 10-bit, 5 MS/s pipelined ADC, a hard macro for IHP SG13G2 on
sg13_lv devices. It samples a 0.8 Vpp differential input onto eight 250 fF MIM units per side, resolves it
into one of seven regions with six dynamic comparators, and amplifies the remainder by four on a
flip-around MDAC around a gain-boosted folded-cascode OTA. The next stage receives 4 vin - k vref, with k
from -3 to 3 and vref = 0.4 V. The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C, takes a
10 uA bias current, powers down between bursts with no clock, and wakes to a defined state.

## Block diagram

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

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Sample rate | 5 MS/s (clk 5 MHz, 50% duty) |
| Full scale | 0.8 Vpp differential, vref = 0.4 V |
| Thresholds | vcm +- 50, 150 and 250 mV differential |
| Source impedances assumed | 50 Ohm on each input, 10 Ohm on vrefp, vrefm and vcm, 1 MOhm and 2 pF on ibias |
| Load | the next stage's bootstrapped sampler with 0.5 pF per side, whose plates keep the last sampled residue between samples, and an sg13g2 flip-flop input on each code bit; a next stage whose DAC drives its plates during its hold adds to the residue error |

## Timing

- Track follows clk high and hold follows clk low, with non-overlaps of at least 2 ns.
- The MDAC samples at the falling edge of phi1a, just after clk falls. The comparators sample within 1 ns of
  the same instant.
- d changes within the first 10 ns of hold, counted from the rising edge of ph2o, or at the comparator
  deadline when a decision is still open there (8 to 14 ns after the hold phase rises; 11.5 ns at ss_cold
  in the CI run of da07f78). It then holds until the next hold, and is valid at the falling edge of ph2ao.
- The residue is valid at the falling edge of ph2ao, which comes just after clk rises and about 1 ns before
  the end of hold.
- After enable rises, ready follows within 8 clk cycles. enable low powers the stage down at once, with or
  without a clock.
- At power-up with enable held low, ready is low once vdd has passed 0.65 V, and the other outputs are valid
  only once the supply has settled, so the chip must hold its receivers of ready in reset until 0.65 V and read
  no other output before then. In the record of `wake_ramp` at ss_cold (`signoff sim` on commit b697312,
  supply, references, bias and input ramped together from 0 to 1.08 V in 200 ns), ready sat at up to 0.61 of
  the momentary supply (0.37 V at most) until vdd reached 0.61 V and was low from there on, and d0 to d5 sat
  between 20% and 80% of the momentary supply until vdd reached 0.75 V. The bench judges every output from
  20 ns after the supply has settled.

## Performance

Every figure below comes from one CI run: `.ci/run` on a clean clone of commit da07f78, on 2026-12-22, with
an empty HOME on 8 cores. `tools/datasheet_table.py` wrote the table from that run's values
(`build/signoff/metmdac/spec/values.csv`). The margin is the distance from the worst corner to the nearer
limit, in the row's unit. "From" says what each bench simulates. "Transistors, extracted core" means the
whole stage in transistors with the OTA and the capacitor array extracted from their layouts (capacitance
only) and every other leaf as its schematic with estimated wire loads. "Model" rows come from the
real-number stage model, whose parameters the same bench takes from block runs at that corner. The noise
row is an estimate from .noise of the MDAC in hold plus kT/C of the sampling, because ngspice has no
periodic noise analysis and its devices are silent in transient.

| Row | Limit | tt | ss_cold | ff_hot | Margin | From |
|---|---|---|---|---|---|---|
| Ramp through all seven regions to full scale: conversions with a wrong code bit or a residue error over 1.6 mV, typical corner | at most 0 | 0 |  |  | 0 | transistors, extracted core |
| Ramp through all seven regions to full scale: conversions with a wrong code bit or a residue error over 1.6 mV | at most 0 | 0 | 0 | 0 | 0 | transistors, extracted core |
| Residue error at end of hold, referred to the output (0.2% of full scale) | at most 1.6 mV | 0.1592 | 0.2223 | 0.1748 | 1.378 | transistors, extracted core |
| Residue error at end of hold, referred to the output (0.1% of full scale) (stretch) | at most 0.8 mV | 0.1592 | 0.2223 | 0.1748 | 0.5777 | transistors, extracted core |
| Monte Carlo at 1.08 V, slow, -20 C: largest residue magnitude at each comparator's own trip point and near full scale, every sample within vref | at most 400 mV |  | 386.5, worst of 20 samples |  | 13.48 | transistors, extracted core |
| Active power from the supply at 5 MS/s | at most 1.2 mW | 0.4037 |  |  | 0.7963 | transistors, extracted core |
| Hold-phase differential loop phase margin | at least 60 deg | 82.29 | 83.9 | 80.23 | 20.23 | extracted core |
| Hold-phase common-mode loop phase margin | at least 60 deg | 75.32 | 74.04 | 76.33 | 14.04 | extracted core |
| Phase margin of the worst gain-boost loop, in hold | at least 60 deg | 74.09 | 75.28 | 72.1 | 12.1 | extracted core |
| Input-referred noise, estimate from .noise plus kT/C | at most 150 uV | 110.5 | 98.84 | 126.8 | 23.24 | extracted core, estimate from .noise plus kT/C |
| Ready after enable, starting from power-down with bias and clocks off | at most 2 us | 1.59 | 1.59 | 1.59 | 0.4097 | transistors, extracted core |
| Residue error of the first conversion after ready | at most 1.6 mV | 0.0263 | 0.0678 | 0.0267 | 1.532 | transistors, extracted core |
| Supply current in power-down, bench bias and clocks off, fast corner, 85 C, 1.32 V | at most 5 uA |  |  | 1.142 | 3.858 | transistors, extracted core |
| Model residue against the transistors at the same corner (0.1% of full scale) | at most 0.8 mV | 0.0051 | 0.0111 | 0.0077 | 0.7889 | model against transistors |
| 10-bit converter of four model stages and a 2-bit flash, near Nyquist, slow corner (stretch) | at least 57 dB |  | 60.7 |  | 3.698 | model |
| Self-checking sequencer bench around the stage model: failures | at most 0 | 0 |  |  | 0 | RTL |
| Reset test in Icarus: unknown outputs after reset | at most 0 | 0 |  |  | 0 | RTL |
| Stock OpenROAD flow of the sequencer: routing and DRC violations | at most 0 | 0 |  |  | 0 | routed sequencer |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 9.379 |  |  | 9.379 | routed sequencer |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.1295 |  |  | 0.1295 | routed sequencer |
| Times ready is high while enable is low, or stays high after enable falls | at most 0 | 0 | 0 | 0 | 0 | transistors, extracted core |
| Output common mode at ready, against vcm | at most 10 mV | 2.949 | 2.252 | 4.357 | 5.643 | transistors, extracted core |
| Wrong code bits in the first conversion after ready | at most 0 | 0 | 0 | 0 | 0 | transistors, extracted core |
| Loop bench operating point against the end of hold of a transient | at most 5 mV | 1.279 | 0.9263 | 2.42 | 2.58 | extracted core |
| OTA unity-gain frequency into 1.2 pF per side | at least 90 MHz | 117.1 | 119.1 | 114.2 | 24.16 | extracted OTA |
| Input switch on-resistance times its plate, worst of 0.35, 0.55 and 0.75 V | at most 10 ns | 0.0906 | 0.1352 | 0.07782 | 9.865 | schematic |
| Flip-around switch on-resistance times 500 fF, worst level | at most 10 ns | 0.03142 | 0.04571 | 0.0275 | 9.954 | schematic |
| Top-plate switch on-resistance times the summing node | at most 10 ns | 0.7563 | 1.609 | 0.5595 | 8.39 | schematic |
| vrefp switch on-resistance times its plate | at most 10 ns | 0.2531 | 0.3503 | 0.1906 | 9.65 | schematic |
| vrefm switch on-resistance times its plate | at most 10 ns | 0.1013 | 0.2639 | 0.06837 | 9.736 | schematic |
| Gap from phi1 falling to phi2 rising | at least 2 ns | 3.413 | 4.951 | 2.642 | 0.642 | schematic |
| Gap from phi2 falling to phi1 rising | at least 2 ns | 3.357 | 4.862 | 2.604 | 0.6039 | schematic |
| Comparator deadline after phi2 rises | 8 to 14 ns | 9.967 | 11.5 | 9.421 | 1.421 | schematic |
| Comparator decision time at 1 mV overdrive | at most 5 ns | 2.197 | 2.66 | 2.772 | 2.228 | schematic |
| A decision still open at the deadline lands on the default | at least 1 | 1 | 1 | 1 | 0 | schematic |
| Wrong decisions at 1 mV and 10 mV from each threshold (listed as open) | at most 0 | 2 | 4 | 3 | -4 | schematic |
| Trip-point offset of one comparator with the ladder, Monte Carlo | at most 8.3 mV |  | 7.995 |  | 0.3052 | schematic |
| Largest residue magnitude over eleven conversions of a full-scale sine at 2.27 MHz, against the stage's own code | at most 400 mV | 386.5 | 388 | 386.3 | 12 | transistors, extracted core |
| Sampling instant of a comparator input against the MDAC array, both top plates opening together | at most 1 ns | 0.711 | 0.4681 | 0.4798 | 0.289 | schematic |
| Runt, or dip of phi1a, from the run edge with clk low, across the start of phi2; a pulse a phase finishes counts by what follows it | at most 0.1 V | 0.01466 | 0.01337 | 0.01454 | 0.08534 | schematic |
| Time from run falling with clk low until every phase stays within 0.1 V of its parked level | at most 3 ns | 1.86 | 2.649 | 1.481 | 0.3508 | schematic |
| Runt, or dip of phi1a, from the run edge with clk high, across the start of phi1; a pulse a phase finishes counts by what follows it | at most 0.1 V | 0.01614 | 0.01428 | 0.01851 | 0.08149 | schematic |
| Time from run falling with clk high until every phase stays within 0.1 V of its parked level | at most 3 ns | 1.821 | 2.598 | 1.46 | 0.4016 | schematic |
| Times ready is high while enable is low, with the supply ramped from 0 | at most 0 | 0 | 0 | 0 | 0 | transistors, extracted core |
| Outputs between 20% and 80% of vdd after the supply ramp, enable low | at most 0 | 0 | 0 | 0 | 0 | transistors, extracted core |
| Residue error of the first conversion after ready, after the supply ramp | at most 1.6 mV | 0.0268 | 0.0669 | 0.0247 | 1.533 | transistors, extracted core |
| Wrong code bits in the first conversion after ready, after the supply ramp | at most 0 | 0 | 0 | 0 | 0 | transistors, extracted core |
| 10-bit converter of four model stages and a 2-bit flash, 2.489 MHz sine at -1 dBFS, 4096 conversions at 5 MS/s | at least 57 dB | 60.63 |  |  | 3.629 | model |
| Model's largest residue difference from the transistors over the ideal stage's, same conversions | at most 0.5 | 0.034 | 0.0284 | 0.0504 | 0.4496 | model against transistors |
| Flash with its clock generator and samplers, one level in each region 17 mV from a threshold: wrong code bits | at most 0 | 0 | 0 | 0 | 0 | schematic |

The drawn blocks have their own configurations, also from the CI run of da07f78, where DRC and LVS of
both layouts are clean:

| Row | Limit | tt | ss_cold | ff_hot | Margin | From |
|---|---|---|---|---|---|---|
| OTA unity-gain frequency into 1.2 pF per side | at least 90 MHz | 117.1 | 119.1 | 114.2 | 24.16 | extracted OTA |
| Feedback to total capacitance of each side against 2/8, extracted, worse side (0.2 mV of residue at 0.4 V) | at most 0.05 % | 0.001119 | 0.001019 | 0.001241 | 0.04876 | extracted array |

One row misses and is listed as open: the comparators decide wrongly at 1 mV from a threshold (2, 4 and 3
wrong decisions), because the tap pairs sag under the comparators' plate charge and the comparator's own
trip moves with the corner. The stage still converts every level of its benches correctly, because each
threshold has vref/8 of redundancy behind it. Outside CI, slow devices and passives at 85 C and 1.08 V give
the OTA 96.1 MHz against its 90 MHz row, and the stage there converts 24 of 24 with 0.289 mV
(`doc/crossings.md`).

The residue rows are measured into the load of the operating conditions, so each hold starts with only
the step between two residues on the next stage's plates. The wake rows hold the input at 380 mV.

The stage's residue also meets the stretch row of 0.1% of full scale at every corner, and the converter
meets the stretch row of 57 dB at the slow corner (60.70 dB). The converter is four stage models with one
set of block-run parameters, so its SNDR is that of the model at the corner. The model lies within
0.0051 to 0.0111 mV of the transistors, where 4 vin - k vref lies within 0.151 to 0.391 mV of them.

The Monte Carlo offset sigma of one comparator reads 7.99 mV against 8.3 mV. An earlier draw on the same
circuit before its schematics were redrawn read 7.02 mV. The redraw keeps every device and connection but
writes the devices in another order, so the fixed seed gives each device another draw.

## Plots

Each plot is drawn by `make datasheet-plots` (`tools/plots.py`) from the records of the CI run of da07f78.

- `residue_transfer.png`: the residue at the end of hold against the input over the stage bench's ramp at
  tt, ss_cold and ff_hot, with the ideal lines and the error against them.
- `settling.png`: the differential residue of the +400 mV conversion of the stage bench from the start of
  hold, at each corner, with the end of hold marked.
- `monte_carlo.png`: for each of the 20 samples of the mismatch bench at ss_cold, the bracket that holds each
  comparator's trip point and the bound of the residue there.
- `spectrum.png`: the converter's output spectrum at tt and ss_cold, 4096 conversions of a 2.489 MHz sine
  at -1 dBFS.
- `ota.png` and `cap_array.png`: the drawn core (`make plots`).

![Residue transfer](residue_transfer.png)

![Settling in hold](settling.png)

![Monte Carlo](monte_carlo.png)

![Converter spectrum](spectrum.png)

![OTA layout](ota.png)

![Capacitor array layout](cap_array.png)
