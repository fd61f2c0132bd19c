# Preset benches: search matched on the empty-line edge

## Seen

Bench dll_step at typ, with the search setting tap 8 edge 0 against tap 0 edge 0 to the period: the first line delay was 0.00 ps from the period, the next one -17.95 ps, and the loop then drifted to -10.8 ps before it recovered. In heal the line delay at the first measured frame was -18.8 ps, against the 0.5 LSB that the preset row allows.

## Cause

The first edge through the empty line runs about 18 ps slower than the following ones, because the starved nodes start from their DC levels. The search therefore fitted the one delay that never repeats.

## Fix

Every preset search now sets tap 8 edge 1 against tap 0 edge 1 to the period, with a search window of 7.5 ns (7 ns in the DLL benches). In the signoff run of commit 9ba408f, preset_error_ps is within 3.8 ps at typ and fast_hot for carrier, ramp, inl and heal, and within 0.16 ps for dll_step at every corner.
