# dtc_span: operating point lost at slow_cold

## Seen

In the first `signoff run` of signoff/dtc.toml (commit 8f2a23d), the slow_cold run of dtc_span stopped at the first step of its vp search with "Transient op failed, timestep too small" after gmin stepping and source stepping had both failed, so signoff voided the run. The search went on and ended at a stage error of -0.017 ps. The same deck with gminsteps=0 and KLU, as the inl and heal decks use, failed its very first operating point.

## Cause

The eight code latches of the drawn DTC have no defined state at DC. The schematic DTC in dtc_block converges at slow_cold without help, but the extracted one does not.

## Fix

The deck sets every code latch to frame 0's word by .ic on its low node (the store node of latches 0 to 5, and level_b and e_b). The slow_cold run of commit ecc3546 then gave its figures with no ngspice error.
