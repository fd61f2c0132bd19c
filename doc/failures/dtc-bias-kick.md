# DTC bias: a firing moves its neighbour's edge

## Seen

Bench bias_kick holds one DTC at fine code 31 and lets its neighbour on the same vn fire at code 0 and at code 31 in alternate frames. With the DTC bias leg decoupled by a 40 um by 2 um NMOS capacitor, the victim's edge moved by -1.62 ps and -2.16 ps, and vn swung by 24.4 mV (signoff sim at typ of the merged DTC with the phase splitter, both DTCs setting the latch). The limit is 0.5 ps.

A first version of the bench let the neighbour reset the latch. The victim's set edge then drove the latch's set pull-up against a low q in the frames where the neighbour had fired, and the Miller charge of that gate added about 1 ps that did not come from the bias. Both DTCs now set the latch, so that q stays high and only the bias couples them.

## Cause

When a DCDL fires, its switch connects the loaded node to the starving stack, the stack's top node jumps by about 0.3 V, and the gate charge of the wide starving devices is pushed into vn. vn returns through the leg's diode, whose transconductance sets how much of the neighbour's ramp sees the disturbance. A larger capacitor lowers the peak but lengthens the return, so the integral of the disturbance, which is what moves an edge, falls more slowly than the peak.

## Fix

Not closed. A leg capacitor of 120 um by 2 um (three times the area) gave -1.17 ps and -1.30 ps and a vn swing of 14.1 mV in the same bench. A leg for each DTC would take the neighbours off one another's node, but at today's leg current four legs would add about 0.1 mW to a front end that is at its power limit, and quarter-size legs would add a DTC-to-DTC mismatch of the base delay that the mismatch budget does not allow. Both need a design of their own.

The larger capacitor has costs of its own, seen in the signoff run of `.ci/run` on commit 9b01486. It lengthened the fine span at typ from 312.4 to 320.0 ps and at fast_hot from 298.5 to 306.5 ps, because a smaller kick no longer speeds the end of a long ramp. It brought the first firing after a code change within 0.8 ps of a repeat at typ and fast_hot (from -1.8 and -2.1 ps). And the operating points of the jitter bench at typ and of dtc_block at slow_cold failed with it, so those runs gave no figures.

The capacitor was therefore returned to 40 um by 2 um. The kick stays unmet at that size, and the row bias_kick stands in the pending list.

## Third attempt: the larger decoupling with KLU

The two operating points that the 120 um by 2 um capacitor had broken both converge now: dtc_block uses KLU, and the jitter bench uses KLU for its transient runs (see the failure note on the operating point). The capacitor is therefore 120 um by 2 um again, with the DTC's sense and varactor unit recentred for the span (see the failure note on the fine span). Bench bias_kick then gave kick_ps = 1.07 ps at typ (shifts of -0.93 ps and -1.07 ps with the neighbour at codes 0 and 31; signoff sim of a copy of the cells of commit e80e995 with the larger capacitor and the unit at 0.605 um). The signoff run of commit 214a5f3, with the sense recentred, gave 1.08 ps at typ, 0.45 ps at slow_cold and 0.80 ps at fast_hot. dtc_block gives the first firing after a code change within 1.8 ps of a repeat and history_ps within 1.5 ps at the three corners, so code_change and code_history are met.

The kick stays above its 0.5 ps limit after three attempts. What is left is a leg for each DTC, whose power the front end does not have at today's leg current, or a starving stack whose gate charge does not change when it switches.
