# inl at slow_cold: driver still settling from the edge one tap before

## Seen

In the signoff run of `.ci/run` on the netlists of commit 0718170, inl gave 6.09 LSB at slow_cold (taps_lsb 6.09, polarity_lsb 2.66) against 1.27 LSB at typ and fast_hot. Its edges at code 0, read from that run's waveforms against their targets, split by whether an output edge of the other direction came one tap (312.5 ps) earlier:

| edge at slow_cold | residual, no edge one tap before (ps) | residual, edge one tap before (ps) |
|---|---|---|
| tap 0, rising | 36.4 (frame 7) | -7.3 to -11.5 |
| tap 0, falling | 20.5 (frame 41) | -55.5 to -59.5 |
| tap 1, rising and falling | 35.5 and 20.4 | none |
| tap 4, rising (DTC2 one tap after DTC1) | | 13.7, against 49.5 on tap 5 |

An edge one tap after the previous output edge came 46 ps (rising) and 77 ps (falling) early on tap 0, and DTC2's edges on tap 4, each one tap after DTC1's, sat 36 ps before its edge on tap 5. At typ the same split moved tap 0 by 2.2 ps.

## Cause

A copy of the inl deck at slow_cold that stopped after frame 13, with the filter preset fixed at that run's searched 0.317435 V and the schematic latch (`signoff sim`, commit 9f78a1a, 193 s), timed DTC0's set edge on tap 0 stage by stage. Frame 7 has no edge before it and frame 9 follows DTC3's reset on tap 7.

| from tap 0 (ps) | frame 7 | frame 9 |
|---|---|---|
| setb0 falls | 663.1 | 663.2 |
| q rises | 735.4 | 735.3 |
| driver's first stage (mid) falls | 859.2 | 831.8 |
| PA gate rises | 976.9 | 947.3 |

The DTC and the latch were unchanged, and the whole shift came from the driver's first stage. In frame 9, q rose 306 ps after it had fallen, while mid was still at 0.96 V on its way to 1.08 V and the output was still falling through 0.38 V. That stage (1.5 um n, 3 um p, fan-out near 9) was slow on purpose to balance p against n, and at slow_cold its output took over 300 ps to settle. An edge that starts from a partly settled node crosses early.

A scratch deck of the drawn steering latch and the driver with the PA load, fed set and reset pulses of 190 ps with 60 ps edges through 200 ohm and 10 fF, measured the shift of an edge that follows an edge of the other direction against an isolated one (`signoff sim`, 3 s a run).

| two-stage driver | spacing | rise shift (ps) | fall shift (ps) |
|---|---|---|---|
| slow_cold | 312.5 ps | -23.9 | -31.9 |
| slow_cold | 280 ps | -38.8 | -58.0 |
| slow_cold | 650 ps | -0.04 | 0.20 |
| typ | 312.5 ps | -0.33 | 0.20 |
| fast_hot | 312.5 ps | 0.60 | 0.81 |

In operation output edges are at least 714 ps apart, where the old driver moved an edge by less than 0.3 ps. The inl bench fires four edges a frame and steps DTC1 and DTC2 one tap apart, so most of its edges are one or two taps after the last. Neither dtc_block (one edge every 2.5 ns) nor latch_skew (1.25 ns) can see this.

## Fix

The driver has four inverters tapered towards the PA gate (0.64 and 1.1 um, 2.27 and 4.7 um, 3 and 6.6 um, then the 12 and 26.6 um output stage). The first and third stages, whose pull-downs a rising edge passes, are slower than the second and the output stage, so each edge passes as much p delay as n delay, latch included. Each stage is fast enough to settle within one tap at slow_cold. The figures are from commit 623aa9e.

| figure | typ | slow_cold | fast_hot | sf | fs |
|---|---|---|---|---|---|
| latch_skew, skew_ps (ps), two-stage driver | 0.22 | 2.65 | 0.31 | 1.79 | 2.64 |
| latch_skew, skew_ps (ps), four stages | 0.98 | 0.37 | 0.93 | 1.53 | 1.02 |
| dtc_block, path_skew_ps (ps), two-stage driver | 1.50 | -5.29 | -1.22 | | |
| dtc_block, path_skew_ps (ps), four stages | 2.16 | -0.28 | -1.06 | | |
| scratch deck, rise and fall shift at 312.5 ps (ps), four stages | 0.86 and 1.28 | -0.15 and -0.51 | 0.64 and 0.89 | | |
| scratch deck, rise and fall shift at 280 ps (ps), four stages | 1.23 and 1.53 | -1.70 and -3.91 | 0.91 and 1.16 | | |

The latch_skew rows are `signoff sim` runs of that bench with the drawn latch, at sf and fs through the crossed corners' configuration. `signoff run signoff/steer_latch.toml` passed with steer_latch_skew at 0.98, 0.37 and 0.93 ps, and heal at slow_cold read no wrong level in 12 (preset 4.14 ps, 443 s). The latch and driver draw 0.233 mW at typ in latch_skew instead of 0.206 mW, and the delay from set pulse to PA gate grows by about 50 ps at typ and 85 ps at slow_cold.

`signoff sim signoff/aria_quartet.toml inl --samples 0` on commit 623aa9e (the later commits change only comments and documents) gave:

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| inl_lsb | 1.29 | 1.82 | 1.22 |
| taps_lsb | 0.95 | 1.82 | 0.90 |
| fine_lsb | 0.98 | 0.51 | 0.86 |
| polarity_lsb | 0.005 | 0.70 | 0.18 |
| history_lsb | -0.02 | 0.11 | -0.04 |
| preset_error_ps | -0.33 | 4.17 | 1.05 |
| ngspice time | 1402 s | 1321 s | 1564 s |

## Open

inl still misses at slow_cold. Its extremes are tap 7 rising (+17.8 ps) and tap 0 falling (-17.8 ps), made of four parts:

- The loop settles with the line 11.4 ps longer than the period at slow_cold (3.6 ps at typ), read from tap 0 and tap 8 in the same inl run from frame 11 to the end, so tap 7 lies about 10 ps late against tap 0. This is the static offset that the carrier run has no figure for at slow_cold.
- Beyond that offset, tap 7 lies about 14 ps late against tap 1 at slow_cold and 13 ps at typ.
- Rising edges leave 5.6 ps later than falling ones in the whole circuit at slow_cold. A copy of the inl deck with DTC0, DTC2 and DTC3 firing code 0 on taps 1, 5 and 7 with the levels swapped every frame (commit 623aa9e, 230 s) gave, for both polarities of one DTC: edge to setb 180.1 ps and edge to rst 175.3 ps, setb to q 76.5 ps and rst to q 72.6 ps, q to PA gate 344.4 ps and 347.4 ps. At typ the same parts are 3.2, 3.5 and -6.7 ps, so the driver's own skew moves by 3.7 ps between typ and slow_cold and no longer offsets the DTC's and the latch's there. dtc_block reads only -0.28 ps, because the latch's idle inputs there are tied to the rails, while in the front end they are the other DTCs' steering gates on 10 fF of wire.
- A falling edge one tap after a rising one still comes up to 6.7 ps early at tap 0, and a rising edge 2 to 4 ps. A first stage of 0.97 and 1.67 um and a second of 3 and 6.22 um brought the scratch deck's shifts at 280 ps to 0.1 and -0.8 ps, but raised latch_skew at sf to 3.1 ps.

The jitter bench repeats the two-stage driver in its noise copies (c21, c22) and its path (q, mid, PA gate), so its pulse-to-output term does not describe this driver until the copies follow the cell. With the four-stage driver, its run at typ gave no figure: the operating point of the run that pulls vnl and vn up through 300 kohm failed (gmin and source stepping), and tap 7 did not switch in that run. On commit 9f78a1a that run converged, and the bench gave 1.72 ps. An .ic on the driver's three inner nodes in a copy of the deck did not help. At slow_cold it gave 1.31 ps, still from the two-stage copies.
