# Code register: keepers stronger than the pass gates at slow_cold

## Seen

With 0.3 um pass gates and keepers of 0.15 um at L = 1 um, a scratch check of the register at slow_cold captured the wrong value in 62 of 128 bit checks.

## Cause

At slow_cold the 0.3 um pass gates, fed through the 1 kohm source of the check, could not overdrive the keepers, so the master and slave nodes did not flip.

## Fix

The pass gates are 0.4 um with the same keepers. The same check gives no errors at typ, slow_cold and fast_hot.
