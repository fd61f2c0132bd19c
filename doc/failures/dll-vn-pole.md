# DLL: overshoot from the vn pole

## Seen

Bench dll_step at typ gave 16.1% overshoot with vn fed by a one-eighth replica of the starving PMOS.

## Cause

vn carries the line's twenty starving NMOS gates and four DCDL gates, about 2 pF. At a replica current near 50 uA its pole was near 5 ns, two reference cycles, and lagged the half of the line delay that the NMOS sets.

## Fix

A quarter-size replica doubles the vn current and halves the lag. dll_step now gives 12.1% (typ), 13.3% (slow_cold) and 9.1% (fast_hot).
