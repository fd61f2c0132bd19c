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

Each figure is from one `signoff sim` run on this machine. The DLL's dll_step runs were made on commits 9e748a1 to 39bcc03, whose DLL differs from the current one in the DTC bias leg's decoupling, and at ff_hot_low and ss_cold_high with the preset search's step limit and retry that came in commit 9b01486. steer_latch_skew is the drawn latch of commit 9e748a1 with the driver of that commit. The dtc_block runs are of the DTC, DTC bias and driver of commit ec0525b (sense PMOS 3.75 um, varactor unit 0.611 um, 120 um by 2 um of DTC bias decoupling, four-stage driver), made from a scratch configuration that holds those cells.

| corner | dll_step overshoot (%, at most 20) | steer_latch_skew (ps, at most 3) | dtc_block span (ps, 293.6 to 311.8) | path skew (ps, within 3) | code change (ps, within 2) | history (ps, within 2) | pulse width (ps, 100 to 200) |
|---|---|---|---|---|---|---|---|
| sf | 8.74 | 1.79 | 293.5 | 0.54 | -0.73 | 0.89 | 133 to 143 |
| fs | 8.34 | 2.64 | 328.9 | 1.78 | -0.92 | 1.09 | 142 to 146 |
| ff_hot_low | 8.54 | 0.07 | 296.1 | -1.46 | -0.73 | 0.76 | 136 to 144 |
| ss_hot_low | 4.83 | 2.87 | 319.1 | -1.56 | -2.52 | 1.33 | 195 to 202 |
| ss_cold_high | 7.68 | 0.91 | 316.8 | 2.15 | -0.86 | 1.17 | 135 to 139 |
| tt_passives_wcs | 9.23 | 0.24 | 310.9 | 2.00 | -0.79 | 1.02 | 139 to 142 |
| tt_passives_bcs | 8.31 | 0.20 | 310.9 | 2.22 | -0.80 | 1.01 | 139 to 143 |

The DLL holds its overshoot and its preset (within 0.16 ps) at every crossing. The first runs at ff_hot_low and ss_cold_high lost the preset search, because the secant's second step overshot to a line too slow for the search window at ff_hot_low and the first guess left tap 8 beyond the window at ss_cold_high. Each search step is now limited to 0.1 V, and a guess that leaves tap 8 beyond the window steps down by 0.1 V. The drawn latch stays within 3 ps everywhere with the driver of its run. The four-stage driver gave latch_skew 1.53 ps at sf and 1.02 ps at fs (schematic latch); the drawn latch's crossed corners were not rerun with it.

The DTC meets its path skew at every crossing, which the two-stage driver missed at ss_hot_low (-4.30 ps). It misses its fine span at fs (328.9 ps), ss_hot_low (319.1 ps) and ss_cold_high (316.8 ps), and is 0.1 ps short at sf. The span follows the sense stage's trip, which moves with p against n and with the supply at a given temperature, and one timed node cannot follow both of the line's swings (see the failure note on the fine span). At ss_hot_low the first firing after a code change is 2.52 ps off and the longest pulse is 202 ps. These stand in the pending list. The code register has no block bench of its own.
