# Carrier: line settles 11 ps long at slow_cold

## Seen

The carrier bench at slow_cold, run with `signoff sim signoff/aria_quartet.toml carrier --corner slow_cold` on commit 78a524b, gave static_offset_ps = 11.36 and preset_error_ps = 11.25, against 3 ps and 0.5 LSB. The preset search had brought the line delay within 0.2 ps of the period, so the loop moved the line about 11 ps long during the run. At typ and fast_hot the same bench settles at 3.58 ps and 2.79 ps, and the DLL alone (dll_step) settles at +2.2 ps at slow_cold. These are the first figures of the carrier at slow_cold, which had given none before because of the code register's capture race and a lost operating point.

## Cause

Not found yet. The difference from dll_step is the rest of the front end, that is four DTCs firing from the line's taps and on the DTC bias, the code register and the steering latch with its driver.

## Fix

None yet. The rows static_offset and preset_carrier stand in the pending list at slow_cold with these figures.
