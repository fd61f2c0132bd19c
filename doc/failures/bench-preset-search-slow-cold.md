# Whole-circuit benches: preset search lost at slow_cold

## Seen

In the signoff run of commit 9ba408f, the slow_cold runs of carrier, inl and heal gave no figures. At the search's first guess (vpreset = vdd - 0.7 V, 0.38 V at 1.08 V) tap 0 edge 1 came at 4.43 ns and tap 8 edge 1 did not come before the 7.5 ns end of the search window, so the line delay was over 3.07 ns. Every later step of the secant search failed in the same way, and signoff voided the runs. A step-down of the guess by 0.1 V lost the operating point at 0.28 V.

## Cause

The operating point never converged at slow_cold. Source stepping failed, and ngspice fell back to a transient operating point, which drops every .ic. vp then started at 0.507 V instead of the preset, which is why the line was so slow, and the start-up controller's latches were left to chance. The preset .ic held several latch nodes at the supply. While source stepping scales the supply down, those nodes sit above it, and at ss and -40 C that stopped the stepping. The carrier and ramp decks used gmin stepping, which failed at slow_cold in the same way.

## Fix

Each latch of the preset state is now set by .ic on the node that is low in that state (xdone.m2, arm, dn, the steering latch's q and the code register's outputs), so no node is held above a scaled supply. Every whole-circuit deck skips gmin stepping (gminsteps=0). On inl at slow_cold, source stepping then completed with vp at the preset (0.30 V in a test deck that stopped after the operating point), and it completed at typ and fast_hot too. The first guess is now the DLL benches' 0.52 + 1.6 (vdd - 1.2) V, the second point is 10 mV away, and the search stops once the line delay is within 0.2 ps of the period. In search-only copies of the decks run with `signoff sim`, inl and heal converged at slow_cold in three steps to 0.3174 V, and inl at typ in three steps to 0.5176 V.

## Later findings

The carrier at slow_cold still lost its operating point after the search's first reset, with the Sparse 1.3 solver, while its first operating point converged. With KLU, source stepping converged after every reset (search-only copy of the carrier deck at slow_cold, three steps to 0.3174 V), so the whole-circuit decks now use KLU, and carrier and ramp hold the solver in reset through the search so that every search run starts with the code bridges low. In the signoff run of the final netlists, one search step of the carrier at slow_cold still failed its operating point and the search recovered, but signoff voids a run with any ngspice error, so that run gives no figure. The cause of that one failure is not yet found.

At the crossed corners, dll_step lost its search at ff_hot_low, where the secant's second step overshot to a line too slow for the window, and at ss_cold_high, where the first guess left tap 8 beyond it. Each step is now limited to 0.1 V, and dll_step steps its guess down by 0.1 V, at most three times, while tap 8 stays beyond the window; both corners then met (doc/corners.md).

The carrier run also ended before the last edge of frame 31, once the DTC0 fine step had moved the last frame's edges late, which showed as a missing edge. The run is now 84 ns long.

## Operating point of one search step

A search-only copy of the carrier deck at slow_cold on commit 9f78a1a (`signoff sim`, 372 s) showed the failing step. The second search run, at vpreset = 0.338 V, lost its operating point: source stepping failed, the transient operating point stopped with a timestep too small, and the search recovered from the next step on. A copy that only takes the transient operating point, at vpreset from 0.25 to 0.42 V in 10 mV steps on the netlists of commit 74d2754, failed at 0.25, 0.26, 0.30 and 0.41 V, 4 of 18 points. With ngspice's debug output, source stepping at 0.30 V converged in ever smaller steps up to 9.28% of the supplies (vdd at 0.100 V) and then gave up.

On those netlists the failures seemed to follow the DLL's servo compensation resistor xrcomp (rppd, 19.2 um by 0.5 um, between vbn and vbz). With an ideal 10 kohm resistor in its place, the operating point converged at all five failing presets (0.25, 0.26, 0.30, 0.338 and 0.41 V). Each of the following still failed at one or more of those presets: an ideal resistor for the filter's xr1, xrcomp drawn in rhigh, xrcomp and xccomp swapped in order, a behavioural 20 uA bias sink with compliance, gshunt=1e-12 and gmin=1e-14. An NMOS mirror as the bias sink converged at the two presets tried (0.30 and 0.365 V), which is too few to tell it from chance.

The carrier and ramp decks now allow each source step 200 Newton iterations (itl2, 50 by default, commit 78a524b). Over 51 presets from 0.20 to 0.45 V in 5 mV steps at slow_cold, source stepping then failed once, at 0.365 V, which converged again with 100, 500 and 1000 iterations. The larger limit therefore moves the failures between presets and makes them rarer, but does not remove them. The carrier runs of commit 78a524b at typ and slow_cold converged at every search step (slow_cold at 0.338, 0.3177 and 0.3174 V). A signoff run can still lose one step and be voided. The sweeps below show that the servo's compensation is not the cause.

## Servo compensation ruled out

A copy of the carrier deck that only takes the transient operating point was swept over vpreset at slow_cold with `signoff sim`, on the netlists of commit e1377c4 and on scratch copies of the DLL that differ in the servo alone. With the default of 50 Newton iterations for each source step (itl2), the sweep from 0.25 to 0.42 V in 10 mV steps lost the operating point at about one preset in three, and it did so as often with an ideal 10 kohm resistor in place of xrcomp. It still failed with the servo loop opened and the sink gate taken from a plain mirror, so the lost operating point does not come from the servo or its compensation. Every preset whose source stepping failed also failed its transient operating point with a timestep too small.

| DLL or bench variant, itl2 = 50 | presets lost | presets lost (V) | elapsed |
|---|---|---|---|
| as drawn (xrcomp rppd, 19.2 um by 0.5 um) | 6 of 18 | 0.27, 0.30, 0.31, 0.32, 0.35, 0.37 | 385 s |
| ideal 10 kohm in place of xrcomp | 6 of 18 | 0.26, 0.29, 0.32, 0.33, 0.35, 0.38 | 384 s |
| NMOS in triode in place of xrcomp (1 um by 1.6 um, gate at vdd), stopped after 8 presets | 4 of 8 | 0.25, 0.26, 0.27, 0.30 | |
| servo opened, sink gate from an NMOS diode fed by a 40 uA PMOS mirror of ibias | 5 of 18 | 0.27, 0.28, 0.37, 0.38, 0.39 | 330 s |
| as drawn, bench bias from an NMOS mirror sink in place of the ideal 20 uA | 12 of 18 | 0.25, 0.26, 0.28, 0.30 to 0.34, 0.36, 0.37, 0.39, 0.42 | 481 s |

With itl2 = 200, as in the carrier and ramp decks, the sweep from 0.20 to 0.45 V in 5 mV steps lost 4 presets of 51 either way, where the same sweep had lost 1 on the netlists of commit 78a524b.

| DLL variant, itl2 = 200 | presets lost | presets lost (V) | elapsed |
|---|---|---|---|
| as drawn | 4 of 51 | 0.200, 0.245, 0.300, 0.370 | 1363 s |
| ideal 10 kohm in place of xrcomp | 4 of 51 | 0.280, 0.295, 0.315, 0.330 | 1557 s |

The elapsed times are those that ngspice printed, with two sweeps side by side and other simulations on the machine.

The earlier finding rested on single runs at five presets, and three of them (0.25, 0.338 and 0.41 V) had also converged with the rppd when run alone. A preset that fails inside a sweep can converge in a run of its own, so a change to the operating point must be judged on a sweep of many presets against the unchanged netlist.

Source stepping of the whole circuit to a reduced supply (ngspice on the sweep's deck at vpreset 0.27 V, with vdd, the bias current and vpreset scaled together) converged for targets of 0.0925, 0.094, 0.096 and 0.098 of the corner supply and failed for 0.097, 0.099 and 0.100, so the failure is not a single fold at one supply voltage. At a supply near 0.1 V the ibias node sits near -0.4 V, because the bench's ideal sink pulls the DLL's PMOS diode below ground, but the mirror sink above made the failures more frequent. The cause is still open. cells/dll.sp is unchanged.

The NMOS resistor was sized with an AC loop-gain deck of the servo alone (xmsrc, both dump switches held on, xmsnk, the dump capacitor and the servo, the loop broken at the gate of xmoi1, vctrl at 0.52, 0.317 and 0.70 V). It gave a phase margin of 64.2, 58.1 and 59.3 degrees at typ, slow_cold and fast_hot, against 65.6, 66.6 and 62.4 degrees for the rppd in the same deck.
