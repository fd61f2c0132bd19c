# DTC: set and reset paths skewed over the corners

## Seen

The DTC made setb with one nand on the sensed edge and rst with a nand and an inverter. A load on setb (1.6 um by 0.5 um) made up the extra inversion. Bench dtc_block at commit 7aa7f6a gave these figures, with path_skew_ps taken from tap to PA gate at code 0 (falling edge through reset minus rising edge through set).

| corner | path_skew_ps | skew_ps | pulse_min_ps | pulse_max_ps | base_delay_ns | span_ps | path_skew31_ps |
|---|---|---|---|---|---|---|---|
| typ | 3.07 | 15.97 | 145.1 | 166.0 | 0.377 | 304.2 | 7.04 |
| slow_cold | -9.36 | 27.71 | 202.7 | 229.8 | 0.592 | 302.1 | -6.16 |
| fast_hot | -0.66 | 9.88 | 106.8 | 122.5 | 0.283 | 283.1 | 4.57 |
| sf | 0.11 | 12.86 | 141.4 | 155.1 | 0.380 | 286.8 | |
| fs | 4.20 | 19.08 | 148.0 | 176.9 | 0.376 | 322.1 | |

The slow_cold run of the bench gave no figures at that commit. Its vp search ended at 0.313093 V with a stage error of -0.5 ps, and then the operating point failed at the start of the transient (timestep too small on node vdd). The slow_cold row comes from the same deck with vp fixed at 0.3131 V and the search left out. The typ and fast_hot rows come from the same kind of deck with the vp that the search finds, which gives exactly the bench's figures at sf. path_skew31_ps is described below.

## Cause

The two paths did not hold the same kinds of stages. From the edge, set passed one pull-down and reset passed a pull-down and a pull-up. A capacitive load can match the pull-up's delay at one corner only, and any shift of p against n, or of temperature, moved the reset path alone.

The latch adds a second dependence. Its set goes through a pmos whose gate is setb, and at slow_cold that pmos turns on late on a slow setb edge. With a 2 um nand pull-down on setb and 7 um nor pull-ups on rst, a version of the new circuit centred at typ (-0.2 ps) gave -13.0 ps at slow_cold, where the latch and driver's rise came 12.4 ps after their fall. A version with 3 um and 8 um gave 4.8 ps at typ and 5.0 ps at slow_cold.

## Fix

The sensed edge drives one inverter (edge_b), sized to load edge about as the old steering gates did. edge_b is split into p through a second inverter and pb through an always-on pass gate, and a small cross-coupled pair between p and pb keeps them complementary. setb is nand(p, go_s) and rst is nor(pb, go_r_b). From edge_b on, the set path passes one pull-up (p) and one pull-down (setb), and the reset path one pull-down (pb) and one pull-up (rst). The setb pull-down and the rst pull-up are wide, so both edges reach the latch sharp. The load on setb and the rst inverter are gone.

The width ramp now starts from p, so the enables come back only after p and pb have closed both gates. go_r_b (dead or level) is a nand on the ramp, one gate deep, and the starving device of the ramp is 5 um wide instead of 3 um, which keeps both pulses under 200 ps at slow_cold.

With the cell of commit 91f80a9, bench dtc_block gives:

| corner | path_skew_ps | skew_ps | pulse_min_ps | pulse_max_ps | base_delay_ns | span_ps | path_skew31_ps |
|---|---|---|---|---|---|---|---|
| typ | 1.65 | -4.35 | 138.6 | 142.5 | 0.407 | 306.0 | 6.25 |
| slow_cold | -1.01 | -6.16 | 188.0 | 197.3 | 0.635 | 302.2 | 2.25 |
| fast_hot | -2.32 | -4.17 | 102.8 | 114.9 | 0.307 | 286.4 | 3.41 |
| sf | 0.33 | -5.04 | 132.6 | 143.1 | 0.411 | 288.6 | 4.50 |
| fs | 0.97 | -3.58 | 141.9 | 146.2 | 0.406 | 324.0 | 6.04 |

disabled_pulses and misplaced_pulses are 0 at every corner. path_skew31_ps is the same skew at code 31, rising in frame 2 (the first firing after code 0) and falling in frame 6. It grew with the code before the change too.

A splitter with p taken from edge through the pass gate, and pb from an inverter on edge, was tried first. It moved the span from 304.2 ps to 341.0 ps at typ, because edge then carried the load of p and the pull of the cross-coupled pair (313.9 ps without the pair). With the first inverter at 2 um and 4 um the span was 300.9 ps at typ, and at 3 um and 4.5 um it is 306.0 ps. The span is now 0.1 to 3.3 ps longer than before at the five corners.

## Open

- The skew at code 31 is over 3 ps at typ, fast_hot, sf and fs. At typ it grows by 4.6 ps from code 0 whatever the threshold of the splitter's second inverter (3.5 um and 4 um, or 1.5 um and 6 um, move both codes alike), and about 2 ps of it is the first firing after a code change (span_after_change_ps).
- The DTC's supply at typ in this bench, with the DTC firing in 6 of every 7 frames of 2.5 ns, went from 297 uW to 354 uW, about 0.17 pJ more per firing. Smaller splitter, gates and enables brought it to 327 uW at the cost of the skew or the pulse width at slow_cold or fast_hot.
- base_delay_ns at slow_cold is 0.635 against 0.5. The edge itself comes about 0.46 ns after the tap there, and the splitter adds about 43 ps to the old steering gates' delay.
- The pulse width is within 3 ps of both bounds, at slow_cold and at fast_hot.
- The bench's stand-ins for the other three DTCs' width device are still 3 um wide.
- The bench's slow_cold operating point fails for some netlists at the vp that its search finds (7aa7f6a, and one of the smaller variants at 0.31327 V).
