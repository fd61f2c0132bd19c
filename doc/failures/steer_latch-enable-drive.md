# Steering latch: enable header driven too weakly

## Seen

Bench latch_skew at typ and slow_cold gave out_en_low_v = 1.10 V: the output was still high 0.9 ns after en fell. In earlier runs of the same bench with a header of 100 to 200 um, q did not rise at all on the first set pulse at slow_cold, 0.5 ns after en rose.

## Cause

The header PMOS in the set path has its gate on enb, which was driven by a minimum inverter (0.5 um n, 1 um p). With 80 um or more of header gate on enb, the inverter took well over a nanosecond to swing it at slow_cold, so the header was not yet on at the first set pulse and not yet off when en fell.

## Fix

The enable inverter is 2 um n and 4 um p, which swings enb within 0.3 ns at slow_cold, and the q clear device is 1 um. out_en_low_v is now below 1 mV at every corner. The bench also raises en 1.1 ns before the first measured set pulse.
