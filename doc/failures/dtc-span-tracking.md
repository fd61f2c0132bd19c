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

The bench lost its operating point at slow_cold, also with vp held at 0.3125 V and with other gmin settings, until the latches of the idle DLL were set by .ic on their low nodes (as in the preset benches). It then gave 293.7 ps at slow_cold, with span_after_change_ps 290.4 ps, history_ps 1.68 ps and base_delay_ns 0.606 (signoff sim of commit 9794680). The scratch deck with the same cells gave 299.0, 288.0 and 283.4 ps at typ, slow_cold and fast_hot, and a base of 0.624 ns at slow_cold. It reads 3.9% and 4.1% below the bench at typ and fast_hot, which puts slow_cold near 300 ps, but that corner has no bench figure yet.

## Open

fs is 8% long, since one falling node can carry only one of the line's two swings and the sense ratio cannot remove the crossed-corner term. Tracking at sf and fs needs a DCDL that times a rising node as well: a second starved inverter like the line's, starved from vp, with half of every varactor weight on each node. That doubles the starved nodes in the base delay, which is already near 0.6 ns at slow_cold, so the tap select's input load and the fixed capacitance of the loaded node must come down with it.

span_after_change_ps stays 3.6 to 4.0 ps below span_ps, and history_ps is 2.56 ps at fast_hot, so the first firing after a code change is still outside 2 ps.

## Second attempt: two timed nodes, not adopted

The DCDL was built like a line stage on a branch of its own. The selected tap drives a starved inverter whose output (the falling node) is discharged through an NMOS starving device on vn, and the falling node drives a second inverter whose output (the rising node) is charged through a PMOS starving device on vpd. Both are a line inverter scaled by 1.5 in width, fingers and current, at the line's lengths. The return of each node is unstarved. The rising node drives half of a line inverter, starved from vn and vpd, so that it releases at the PMOS switch as the line's rising nodes do, and a plain inverter after it makes `edge`. The tap select is one OAI gate from the tap input inverters to the falling node's switch, in place of the tap buffers and pass gates.

vpd comes from a leg in the DTC bias: an NMOS on vn (0.3/0.5 um) feeds a PMOS diode (0.6/0.25 um), which draws 1/7.5 of the vn leg's current, and vpd has the same MOS decoupling as vn. The DTC port vp carried vpd, and the DLL had a new port for it:

| cell | ports |
|---|---|
| dtc | tap_lo tap_hi c0 c1 c2 c3 c4 c5 c6 c7 vn vpd setb rst vdd vss |
| dll | clk_ref en ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vn vpd vp vdd vss |
| dll_dtc_bias | vp vn vpd vdd vss |

A scratch deck held the line copy of dtc_block with vp at the bench's search result, and two DTCs at codes 0 and 31, each on its own DTC bias leg. It gave these spans at `edge` (the copy's tap is 313.6 to 315.9 ps):

| varactor bank | typ | slow_cold | fast_hot | sf | fs |
|---|---|---|---|---|---|
| NMOS 0.3 um on the falling node, PMOS 0.3 um on the rising node | 337.2 | 321.1 | 326.6 | 352.2 | 325.7 |
| as above, vpd servoed to the replica's drain voltage | 336.8 | 297.7 | 339.8 | 349.9 | 326.6 |
| NMOS and PMOS 0.15 um on both nodes | 267.0 | 226.1 | 299.2 | 275.0 | 261.1 |
| NMOS 0.3 um on both nodes | 283.0 | 247.3 | 311.4 | 279.5 | 286.5 |

The falling node's NMOS varactors give 35% of a tap at slow_cold and 44 to 45% at the other corners, because the varactor loses its channel near the same threshold at which the node is released. PMOS varactors on the rising node run long at sf and short at fast_hot, NMOS varactors there track sf and fs within 1.5% but run 13% short at slow_cold. The vpd diode also carries less current than the line's PMOS at the same gate voltage (0.64 of it at slow_cold, 0.85 at typ, 1.01 at fast_hot, with the drain at 0.6 V), because its drain sits at its gate and the NMOS mirror's drain at vpd. A servo that held a sixth-size replica's drain at vn moved vpd by only 21 mV at slow_cold and made the slow_cold span shorter, so the plain diode was kept.

The units were set to 0.22 um (NMOS, falling node) and 0.36 um (PMOS, rising node) from a least-squares fit of the per-node spans. Bench dtc_block with this DCDL, and with the pulse path as it was before the phase splitter, gave:

| corner | span_ps | span_after_change_ps | history_ps | base_delay_ns | pulse_min_ps | pulse_max_ps | path_skew_ps |
|---|---|---|---|---|---|---|---|
| typ | 333.2 | 332.1 | 1.38 | 0.595 | 149.7 | 167.1 | 2.69 |
| slow_cold | 328.1 | 326.3 | 0.46 | 0.806 | 201.3 | 226.7 | -25.7 |
| fast_hot | 314.0 | 312.3 | 1.71 | 0.491 | 111.4 | 124.5 | 0.08 |
| sf | 355.3 | 354.1 | 1.47 | 0.604 | 146.0 | 157.1 | 1.41 |
| fs | 315.4 | 314.4 | 1.40 | 0.590 | 152.7 | 177.3 | 2.28 |

At slow_cold one step of the bench's vp search failed its operating point, and the search went on to a stage error of -0.009 ps, so the figures of that row come from a run that also reported an error.

The first firing after a code change came within 1.8 ps of a repeat, and history_ps is at most 1.71 ps, both within 2 ps. The span was not met. Against typ it is 0.985 at slow_cold, 0.942 at fast_hot, 1.066 at sf and 0.947 at fs, so the crossed-corner error has changed sign against the single-node DCDL (0.947 at sf and 1.054 at fs). The base delay rose to 0.806 ns at slow_cold, 0.31 ns over the 0.5 ns target, from two timed nodes, the sense node and a 214 ps tap select (scratch deck at slow_cold). path_skew_ps at slow_cold is -25.7 ps because the pulse path was balanced for the old `edge` slope. Bench bias_kick gave kick_ps = 6.38 ps at typ (shifts of -6.38 ps and -2.94 ps with the neighbour at codes 0 and 31), against 1.51 ps with the single-node DCDL and a 0.5 ps limit.

The design was not adopted, because it missed the span at every corner, raised the base delay and the kick, and would have moved the pulse path that the phase splitter had just balanced. The cell keeps the single timed node of the first fix.

## Still open

The scratch figures suggest a rising node that carries both PMOS and NMOS varactors in about three to one width, and no bank on the falling node, for which a linear fit of the scratch spans gives every corner within 1.6% of the others. That is not yet simulated. Both DTCs in bias_kick share one vpd, which is held only by a small diode and its decoupling. It is the likely source of the larger kick, but this run did not separate it from vn. The base delay needs smaller switches on both nodes or one timed node fewer, and the pulse path's set and reset balance has to be redone against the new `edge`.

## Third attempt: sense ratio 3.5 and the unit recentred

The sense PMOS was widened from 3 um to 3.5 um, which the scratch table above puts between the spread of typ and fast_hot (large at 2 um) and that of slow_cold (large at 5 um). With the unit still at 0.614 um, bench dtc_block gave 307.2 ps at typ and 291.7 ps at fast_hot, and 293.2 ps at slow_cold (signoff sim of this cell at each corner). The spread between the three corners fell from 6.4% to 5.3%. The unit was then set to 0.62 um to centre the span, and bench dtc_block gives:

| corner | span_ps | path_skew_ps | change_error_ps | history_ps |
|---|---|---|---|---|
| typ | 310.0 | 1.43 | -1.79 | 2.01 |
| slow_cold | 295.9 | -5.37 | -2.23 | 1.69 |
| fast_hot | 294.5 | -1.25 | -2.12 | 2.56 |

The fine span is now within 3% of 302.7 ps at the three locked corners, with about 2 ps of margin at each end. The crossed-corner term is unchanged in kind, so sf and fs stay outside (see the crossed corners in the corners document).

With the 3.5 um sense, the search's first run of dtc_block at slow_cold lost its operating point with the default solver (also with itl1=500 and with gminsteps=0), and converged with KLU alone, which the bench now uses.

With the DTC bias's decoupling tripled (see the failure note on the bias kick), the span at typ grew against slow_cold, and 3.5 um with a 0.605 um unit gave 310.4, 292.0 and 295.4 ps at typ, slow_cold and fast_hot. The sense PMOS is therefore 3.75 um and the unit 0.611 um, and bench dtc_block gives (signoff sim at each corner of the cells of commit 1811635):

| corner | span_ps | path_skew_ps | change_error_ps | history_ps |
|---|---|---|---|---|
| typ | 311.0 | 1.42 | -0.78 | 1.00 |
| slow_cold | 294.5 | -5.40 | -1.78 | 1.42 |
| fast_hot | 295.2 | -1.27 | -0.88 | 1.17 |

The span is within the limit at the three corners with under 1 ps of margin at typ and at slow_cold.
