# Crossings

Each block's shortest bench also runs where the ranges cross: slow devices at -20 C with the high supply
(ss_cold at 1.32 V), fast devices at 85 C with the low supply (ff_hot at 1.08 V), and the passives against
the devices (ss_bcs is slow devices with fast rppd and MIM at 1.08 V and -20 C, ff_wcs is fast devices with
slow passives at 1.32 V and 85 C). Slow devices and slow passives at 85 C with the low supply (ss_cold at
85 C) are the slowest case for settling, because at the ss_cold corner the cold makes up for the slow
devices, so the stage bench runs there as well. `make crossings` runs them from
`sweeps/metmdac_sweeps.toml`, so CI never sees them. The OTA and the capacitor array are extracted, as in
every bench.

We ran `make crossings` on commit 86c9ea9, whose circuit is that of the CI run of 76c3f37, with the
OTA's booster zero, the shorter dl resistor, the CMFB preset switches and the clock generator's kept hold in
place. The ss_cold 85 C column comes from commit c436bde, whose comparator and clock generator benches
start from a converged operating point (design notes), and its stage run from ddac455, which has the same
circuit and stage bench.

## Results

| Row | Limit | ss_cold 1.32 V | ff_hot 1.08 V | ss_bcs | ff_wcs | ss_cold 85 C |
|---|---|---|---|---|---|---|
| Differential loop phase margin | 60 deg | 82.6 deg | 80.9 deg | 81.4 deg | 82.8 deg | 83.3 deg |
| Common-mode loop phase margin | 60 deg | 73.8 deg | 76.2 deg | 74.7 deg | 74.5 deg | 75.2 deg |
| Worst booster phase margin | 60 deg | 72.4 deg | 71.8 deg | 67.0 deg | 74.5 deg | 76.0 deg |
| Loop operating point error | 5 mV | 1.27 mV | 1.68 mV | 1.40 mV | 2.26 mV | 1.45 mV |
| OTA unity-gain frequency into 1.2 pF | 90 MHz | 99.4 MHz | 98.4 MHz | 111.5 MHz | 90.7 MHz | 82.4 MHz |
| Top-plate switch time constant | 10 ns | 0.60 ns | 0.96 ns | 1.61 ns | 0.56 ns | 1.47 ns |
| Sample switch time constant | 10 ns | 0.07 ns | 0.11 ns | 0.15 ns | 0.08 ns | 0.14 ns |
| Reference switch time constant, vrefp | 10 ns | 0.43 ns | 0.17 ns | 0.35 ns | 0.19 ns | 0.31 ns |
| Non-overlap, track to hold | 2 ns | 3.90 ns | 2.96 ns | 3.87 ns | 3.62 ns | 4.71 ns |
| Non-overlap, hold to track | 2 ns | 3.88 ns | 2.95 ns | 3.84 ns | 3.60 ns | 4.67 ns |
| Comparator deadline after phi2 | 8 to 14 ns | 11.10 ns | 9.18 ns | 8.51 ns | 13.47 ns | 12.54 ns |
| Comparator decision time | 5 ns | 1.71 ns | 2.74 ns | 2.66 ns | 2.28 ns | 3.45 ns |
| Comparator default at the deadline | 1 | 1 | 1 | 1 | 1 | 1 |
| Wrong comparator decisions at 1 and 10 mV | 0 | 4 | 3 | 3 | 1 | 1 |

Every row is met at every crossing except two. The wrong comparator decisions miss at the three corners
too and are listed in `signoff/pending` (comparator_wrong). The OTA's unity-gain frequency at ss_cold 85 C
is 82.4 MHz against the project's 90 MHz row (tt at 85 C gives 90.4 MHz), and is listed in
`signoff/pending` with the stage's figures at that case. The stage still settles there:

| Row | Limit | ss_cold 85 C |
|---|---|---|
| Conversions with a wrong bit or a residue error over 1.6 mV (24 conversions) | 0 | 0 |
| Residue error at end of hold | 1.6 mV | 0.216 mV |
| Active power at 5 MS/s | 1.2 mW | 0.293 mW |

Among the rows that are met, the OTA's unity-gain frequency at ff_wcs has the least margin, 0.8% above its
limit.

## Misses found and mended

- The NMOS cascode boosters read 59.2 deg at ss_cold with 1.32 V and 57.4 deg at ss_bcs, and the OTA's
  unity-gain frequency read 85.9 MHz at ff_wcs, in a first run of the target on commit b6a7986. A series
  rppd with each booster capacitor mended both (design notes, Core layout).
- The comparator deadline read 14.43 ns at ff_wcs on commit bc84101. The dl resistor is now shorter.
