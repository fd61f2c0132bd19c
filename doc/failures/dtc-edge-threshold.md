# DTC: setb and rst skewed by the code

## Seen

With setb taken from a nand on the sensed edge and rst from an inverter and a nor on the same edge, a scratch version of bench dtc_block at fast_hot gave a fine span of 279 ps on setb and 260 ps on rst.

## Cause

The edge after the loaded node is slower at high codes, because the node ramps more slowly. The rst inverter switched at a lower threshold than the setb nand, so the difference between the two paths grew with the code.

## Fix

setb and rst_b now come from nands of equal size on the same edge, and rst is rst_b inverted. The extra inversion is made up by a load on setb. In dtc_block the spans of the two paths now differ by 0.2, 0.1 and 0.9 ps at typ, slow_cold and fast_hot.
