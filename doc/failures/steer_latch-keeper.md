# Steering latch: keeper too weak to restore q

## Seen

Bench latch_skew at slow_cold, with a keeper of 0.15 um at L = 2 um: the first rising edge was 1.7 ps later than the other three, although all four set inputs are identical. q sat 9 mV below ground before the first set pulse and 19 mV above it before the second.

## Cause

Charge coupled into q at the end of each pulse was restored by the keeper with an estimated time constant of 3 ns at slow_cold, longer than the 714 ps to 2.5 ns between output edges. Each edge therefore started from a level that depended on the previous edge.

## Fix

The keeper feedback devices are 0.15 um n and 0.3 um p at minimum length, about 60 uA, still a sixteenth of the set and reset drive. With the reset pulse moved to 714 ps after a set edge, the fall delay moves by less than 0.1 ps against a 1.25 ns spacing at every corner.
