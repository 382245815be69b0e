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
| Load | the next stage's bootstrapped sampler with 0.5 pF per side, an sg13g2 flip-flop input on each code bit |

## Timing

- Track follows clk high and hold follows clk low, with non-overlaps of at least 2 ns.
- The MDAC samples at the falling edge of phi1a, just after clk falls. The comparators sample within 1 ns of
  the same instant.
- d changes within the first 10 ns of hold and then holds until the next hold.
- The residue is valid at the falling edge of ph2ao, which comes just after clk rises and about 1 ns before
  the end of hold.
- After enable rises, ready follows within 8 clk cycles. enable low powers the stage down at once, with or
  without a clock.

RESULTS_HERE
