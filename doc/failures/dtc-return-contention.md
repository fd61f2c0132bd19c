# DTC: return device still on at the start of the timed edge

## Seen

With the return device gated from the latch control (on while both taps are low), a scratch version of bench dtc_block gave a fine span of 349 ps at slow_cold against 312 ps at typ, and the loaded node rose to 1.17 V at the start of a firing at code 0.

## Cause

The latch control turns the return device off one gate after the tap input, about when the DCDL input rises. The unstarved return device then fought the starved pull-down for the first part of the ramp, and its gate coupled charge into the node as it turned off. Both effects depend on the node capacitance and therefore on the code.

## Fix

The return device is driven from a second transmission-gate select, fed from its own tap buffers, so its gate does not load the DCDL input and it turns off with the tap edge that starts the ramp. In dtc_block it turns off 38, 50 and 30 ps after the DCDL input rises at typ, slow_cold and fast_hot, while the node is still near the rail and the device carries little current. A sweep of fine codes 0 to 31 stays within 0.3 LSB of a straight line at the three corners.
