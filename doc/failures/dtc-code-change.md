# DTC: loaded node not back at the rail after a code change

## Seen

In a scratch version of bench dtc_block at typ, the first firing at fine code 31 after a frame at code 0 came 41 ps earlier than the next one at the same code. The loaded node dipped from 1.2 V to 0.71 V when the fine bits changed, and the following starved node rose to 0.55 V, close to a false edge. After the first fixes the same comparison still gave 10 to 17 ps at slow_cold.

## Cause

When a fine bit goes to 1, the sources and drains of its varactors fall to ground and the channel inverts under a gate that sits at vdd. The image charge of that channel is drawn from the loaded node. A 1 um return device restored the node with a time constant of several hundred picoseconds, and at slow_cold the latch outputs for bits 3 and 4 settled only 400 ps after the latch opened, so the node was still short when the next tap rose.

## Fix

The return device is 10 um and is driven from its own copy of the tap select, so its gate does not load the DCDL input. The latch opens one gate after the tap inputs instead of four, and the latch outputs are sized for the varactor fingers they hold. In dtc_block the firing after a code change now differs from the next one by 3.4, 3.7 and 4.3 ps at typ, slow_cold and fast_hot (span_after_change_ps against span_ps). With 200 pF instead of 2 pF on vn and vp the fast_hot difference falls to 1.7 ps, so most of what remains is the bias stand-in recovering from the DTC's own firing.
