# DTC: fine codes bent by a deep starving stack

## Seen

With the DCDL starved by four devices in series (each 1.5 times the line's width, 3/8 of the line's current), a scratch sweep of fine codes 0, 1, 2, 4, 8, 15, 16 and 31 at typ gave 8.7 ps for the first step and 10.5 ps a step between codes 16 and 31. Against a straight line through codes 0 and 31, codes 8 and 16 were 1.2 and 1.4 LSB early.

## Cause

Between firings the inner nodes of the stack sit at ground. When the DCDL input rises, the top device conducts with the full bias on its gate until the inner nodes have charged, so the current at the start of a ramp is higher than later. Short ramps (low codes) get more of that extra current than long ones. A ramp into a linear capacitor showed it directly: 1.6 ps/fF between 20 and 40 fF and 2.7 ps/fF between 80 and 160 fF, against a constant 3.5 ps/fF for a single device.

## Fix

The stack is two devices deep (two fingers of the line's device each), at the line's current, with the varactor unit scaled up to keep the span. The same sweep now stays within 0.3 LSB of the straight line at typ, slow_cold and fast_hot.
