# Crossings

Each block's shortest bench also runs where the ranges cross: slow devices at -20 C with the high supply
(ss_cold at 1.32 V), fast devices at 85 C with the low supply (ff_hot at 1.08 V), and the passives against
the devices (ss_bcs is slow devices with fast rppd and MIM at 1.08 V and -20 C, ff_wcs is fast devices with
slow passives at 1.32 V and 85 C). Slow devices and slow passives at 85 C with the low supply (ss_cold at
85 C) are the slowest case for settling, because at the ss_cold corner the cold makes up for the slow
devices, so the stage bench runs there as well. `make crossings` runs them from
`sweeps/metmdac_sweeps.toml`, so CI never sees them. The OTA and the capacitor array are extracted, as in
every bench.

We ran `make crossings` on commit c0d1472, with the OTA redrawn into 60 x 80 um and its bias current
raised. The clock generator's rows come from `signoff sim sweeps/metmdac_sweeps.toml clockgen` at each
case on commit 3146bc8, which adds the parking latches' settle filter and removes the clkcb and dlb chains.
The stage run at ss_cold 85 C is from c0d1472, with the earlier clock generator, whose phase advances were
0.05 to 0.15 ns shorter.

## Results

| Row | Limit | ss_cold 1.32 V | ff_hot 1.08 V | ss_bcs | ff_wcs | ss_cold 85 C |
|---|---|---|---|---|---|---|
| Differential loop phase margin | 60 deg | 82.9 deg | 80.5 deg | 81.8 deg | 82.8 deg | 83.4 deg |
| Common-mode loop phase margin | 60 deg | 73.5 deg | 76.9 deg | 74.8 deg | 74.7 deg | 75.6 deg |
| Worst booster phase margin | 60 deg | 74.8 deg | 72.3 deg | 68.9 deg | 74.1 deg | 77.1 deg |
| Loop operating point error | 5 mV | 1.22 mV | 1.60 mV | 1.35 mV | 2.10 mV | 1.52 mV |
| OTA unity-gain frequency into 1.2 pF | 90 MHz | 118.6 MHz | 112.2 MHz | 132.9 MHz | 105.0 MHz | 96.1 MHz |
| Top-plate switch time constant | 10 ns | 0.60 ns | 0.96 ns | 1.61 ns | 0.56 ns | 1.47 ns |
| Sample switch time constant | 10 ns | 0.07 ns | 0.11 ns | 0.15 ns | 0.08 ns | 0.14 ns |
| Reference switch time constant, vrefp | 10 ns | 0.43 ns | 0.17 ns | 0.35 ns | 0.19 ns | 0.31 ns |
| Non-overlap, track to hold | 2 ns | 3.88 ns | 2.94 ns | 3.84 ns | 3.61 ns | 4.68 ns |
| Non-overlap, hold to track | 2 ns | 3.83 ns | 2.90 ns | 3.76 ns | 3.56 ns | 4.59 ns |
| Comparator deadline after phi2 | 8 to 14 ns | 11.08 ns | 9.15 ns | 8.49 ns | 13.45 ns | 12.51 ns |
| Comparator decision time | 5 ns | 1.71 ns | 2.74 ns | 2.66 ns | 2.43 ns | 3.45 ns |
| Comparator default at the deadline | 1 | 1 | 1 | 1 | 1 | 1 |
| Wrong comparator decisions at 1 and 10 mV | 0 | 4 | 3 | 3 | 1 | 1 |

Every row is met at every crossing except the wrong comparator decisions, which miss at the three corners
too and are listed in `signoff/pending` (comparator_wrong). The stage at ss_cold 85 C, the slowest case
for settling:

| Row | Limit | ss_cold 85 C |
|---|---|---|
| Conversions with a wrong bit or a residue error over 1.6 mV (24 conversions) | 0 | 0 |
| Residue error at end of hold | 1.6 mV | 0.289 mV |
| Active power at 5 MS/s | 1.2 mW | 0.355 mW |

Among the rows that are met, the comparator deadline at ff_wcs has the least margin, 0.55 ns under its
14 ns limit.

## Misses found and mended

- The NMOS cascode boosters read 59.2 deg at ss_cold with 1.32 V and 57.4 deg at ss_bcs, and the OTA's
  unity-gain frequency read 85.9 MHz at ff_wcs, in a first run of the target on commit b6a7986. A series
  rppd with each booster capacitor mended both (design notes, Core layout).
- The comparator deadline read 14.43 ns at ff_wcs on commit bc84101. The dl resistor is now shorter.
- The OTA's unity-gain frequency read 82.4 MHz at ss_cold 85 C on commit c436bde. The bias leaf now feeds
  every mirror at about 1.3 times the input current (design notes, Bias current at slow-hot).
