# Crossed corners

The locked corners pair slow devices with cold and a low supply, and fast devices with hot and a high supply. The specification's ranges (1.08 to 1.32 V, -40 to 85 C) also allow the crossings below, which are run outside CI with `signoff sim signoff/crossed/crossed.toml BENCH --corner NAME`, one bench of each block at a time. The drawn steering latch runs through `signoff/crossed/steer_latch.toml`.

| corner | devices | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_low | ss | 1.08 V | 85 C | wcs |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| tt_passives_wcs | tt | 1.2 V | 27 C | wcs |
| tt_passives_bcs | tt | 1.2 V | 27 C | bcs |

## Results

Each figure below is from one `signoff sim` run on this machine, of the commit named in its column heading.

| corner | dll_step overshoot (%, at most 20) | steer_latch_skew (ps, at most 3) | dtc_block fine span (ps, 293.6 to 311.8) | dtc_block path skew (ps, within 3) |
|---|---|---|---|---|
| sf | 8.74 | 1.79 | | |
| fs | 8.34 | 2.64 | | |
| ff_hot_low | 8.54 | 0.07 | | |
| ss_hot_low | 4.83 | 2.87 | | |
| ss_cold_high | | 0.91 | | |
| tt_passives_wcs | 9.23 | 0.24 | | |
| tt_passives_bcs | 8.31 | 0.20 | | |
