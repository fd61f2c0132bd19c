# DTC: fine span does not track the tap over the corners

## Seen

With the DTC biased from the DLL's own dtc bias leg, bench dtc_block gave these 31-step spans against the 302.7 ps target (293.6 to 311.8 ps):

| corner | span_ps | span_after_change_ps | history_ps | base_delay_ns |
|---|---|---|---|---|
| typ | 304.2 | 300.6 | 2.04 | 0.377 |
| fast_hot | 283.1 | 279.6 | 2.57 | 0.283 |
| sf | 286.8 | 283.5 | 1.80 | 0.380 |
| fs | 322.1 | 318.3 | 2.27 | 0.376 |

At slow_cold the bench's vp search lost the operating point after its first step and the run gave no figure. A copy of the bench with vp held at the search's first guess (0.328 V, the copy's stage 19.3 ps long) gave a span of 316.0 ps and a base delay of 0.595 ns.

## Cause

A scratch deck held the line copy of dtc_block, with vp from the bench's search, and two DTCs fixed at codes 0 and 31, each on its own dtc bias leg. It reads the span at the loaded node's half-supply crossing, at the sensed edge and at setb.

| corner | loaded node at vdd/2 | edge | setb |
|---|---|---|---|
| typ | 251.0 | 275.9 | 292.5 |
| slow_cold | 223.9 | 291.3 | 296.2 |
| fast_hot | 270.3 | 258.0 | 271.8 |

The ramp of the loaded node tracks the tap only as a fraction of the supply, because its current is a fixed fraction of the line's. The line does not time its nodes against a fraction of the supply. Each of its falling nodes runs until the next starved inverter's NMOS switch can no longer carry the starving current, and each rising node until the next PMOS switch can no longer carry it, so a tap is a falling node's swing of about vdd - Vtn plus a rising node's swing of about vdd - |Vtp|. The DCDL times one falling node with a plain inverter whose PMOS is five times its NMOS. That trip sits near vdd - |Vtp|, which does not grow with the supply as the line's swings do, and the inverter adds a code-dependent delay of its own on the slow ramp (25, 67 and -12 ps at typ, slow_cold and fast_hot). The span was therefore short at fast_hot.

The crossed corners show the second term. A DCDL node that trips on one device type alone moves with that device against the line, which uses both. A half-size copy of the line's starved inverter as the sense tripped at the NMOS release, as the line's falling nodes do, and gave 288.2, 284.5, 306.4, 269.1 and 307.3 ps at typ, slow_cold, fast_hot, sf and fs (scratch deck), with the node near ground before the edge and a base of 0.78 ns at slow_cold. The plain inverter trips mostly on the PMOS and moves the other way (bench: 286.8 ps at sf, 322.1 ps at fs).

## Fix

The sense PMOS is 3 um against the NMOS's 1 um, which places the trip between the two cases over the supply and temperature corners. In the scratch deck the spans with ratios of 2, 3 and 5 were:

| sense pmos | typ | slow_cold | fast_hot |
|---|---|---|---|
| 2 um | 323.6 | 299.8 | 311.5 |
| 3 um | 308.4 | 298.4 | 292.9 |
| 5 um | 292.5 | 296.2 | 271.8 |

A starved NMOS in the sense (2.25 um by 0.5 um on vn) made fast_hot worse (257.3 ps). The varactor unit is 0.614 um, which centres the bench's span between typ and fast_hot.

| corner | span_ps | span_after_change_ps | history_ps | base_delay_ns |
|---|---|---|---|---|
| typ | 310.7 | 306.9 | 1.97 | 0.388 |
| fast_hot | 295.1 | 291.3 | 2.56 | 0.292 |
| sf | 294.2 | 290.6 | 1.74 | 0.389 |
| fs | 327.5 | 323.5 | 2.19 | 0.388 |

The bench still loses its operating point at slow_cold, also with vp held at 0.3125 V and with other gmin settings. The scratch deck with the same cells gave 299.0, 288.0 and 283.4 ps at typ, slow_cold and fast_hot, and a base of 0.624 ns at slow_cold. It reads 3.9% and 4.1% below the bench at typ and fast_hot, which puts slow_cold near 300 ps, but that corner has no bench figure yet.

## Open

fs is 8% long, since one falling node can carry only one of the line's two swings and the sense ratio cannot remove the crossed-corner term. Tracking at sf and fs needs a DCDL that times a rising node as well: a second starved inverter like the line's, starved from vp, with half of every varactor weight on each node. That doubles the starved nodes in the base delay, which is already near 0.6 ns at slow_cold, so the tap select's input load and the fixed capacitance of the loaded node must come down with it.

span_after_change_ps stays 3.6 to 4.0 ps below span_ps, and history_ps is 2.56 ps at fast_hot, so the first firing after a code change is still outside 2 ps.
