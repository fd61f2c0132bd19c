# dtc_span: operating point lost at slow_cold

## Seen

In the first `signoff run` of signoff/dtc.toml (commit 8f2a23d), the slow_cold run of dtc_span stopped at the first step of its vp search with "Transient op failed, timestep too small" after gmin stepping and source stepping had both failed, so signoff voided the run. The search went on and ended at a stage error of -0.017 ps. The same deck with gminsteps=0 and KLU, as the inl and heal decks use, failed its very first operating point. A `signoff sim --schematic` run of the bench at slow_cold (commit ecc3546) lost the same step.

## Cause

The eight code latches of the DTC have no defined state at DC. With them set, the first search step still failed or converged from one layout of the cell to the next, so the rest of the cause was not found.

## Fix

The deck sets every code latch to frame 0's word by .ic on its low node (the store node of latches 0 to 5, and level_b and e_b). That alone made the slow_cold run of commit ecc3546 converge, but the run of commit 8070243 lost the first search step again. With KLU as the solver and gmin stepping left on, a `signoff sim` run of the layout of commit 8070243 converged at every step at slow_cold, with the same span as the voided run (283.3 ps), and the deck sets klu since commit d672ba9.
