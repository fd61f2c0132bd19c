# Whole-circuit benches: preset search lost at slow_cold

## Seen

In the signoff run of commit 9ba408f, the slow_cold runs of carrier, inl and heal gave no figures. At the search's first guess (vpreset = vdd - 0.7 V, 0.38 V at 1.08 V) tap 0 edge 1 came at 4.43 ns and tap 8 edge 1 did not come before the 7.5 ns end of the search window, so the line delay was over 3.07 ns. Every later step of the secant search then failed in the same way, and signoff voided the runs.

## Cause

The first guess is fixed against the supply, while the vp that locks the line at slow_cold is lower than at typ by more than the search window allows. dll_step and relock are not affected, because their guess (vdd - 0.752 V) leaves the slow_cold line at 2.61 ns.

## Fix

Not fixed yet. A step-down of 0.1 V while tap 8 stays out of the window was tried on inl at slow_cold, and at vpreset = 0.28 V the operating point failed in source stepping and in the transient start, so it was withdrawn. The decks now stop with exit code 1 as soon as the first search step finds tap 8 outside its window, so a run without a preset no longer spends an hour on a transient that gives no figure. The rows concerned stand in the pending list with their typ and fast_hot figures.
