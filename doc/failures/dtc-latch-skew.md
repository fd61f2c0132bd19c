# DTC and latch: rising output edges 26 ps late in the whole front end

## Seen

The first ramp run at typ met its toggle count but missed its toggle error at 3.2 LSB. Rising edges at the PA gate sat 1.25 LSB above their targets on average and falling edges 1.95 LSB below, in all four quarters alike, and the inl run gave polarity_lsb = 2.9. dtc_block gave only 3.6 ps between the DTC's set and reset outputs, and latch_skew only 0.3 ps between the latch and driver's rise and fall delays.

## Cause

The two block benches split the path at the DTC's outputs. A copy of dtc_block with the driver and the PA load showed that the trimming load on setb, which balanced the reset path's extra inverter at setb itself, also slowed the setb edge, so the latch's pull-ups took 65 ps to move q against 38 ps for the pull-downs driven by the sharp rst edge. From tap to PA gate, rising edges came 25.5 ps after falling ones. latch_skew drives its inputs through 1 kohm with 35 ps edges and cannot see this.

## Fix

The setb load is 1.6 um by 0.5 um instead of 3 um by 0.5 um, chosen in the same copy so that tap to PA gate is 566.2 ps for both edges at typ (3 um gave +25.5 ps, no load -21.4 ps). A load matches one corner only. The skew of the whole pulse path at the other corners is open, and a structure that is symmetric by construction is the fix that holds there.
