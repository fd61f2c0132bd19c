# Whole-circuit benches: preset lost in a transient operating point

## Seen

In the first runs of carrier and ramp at typ, the line-delay search failed on every step: tap 0 first rose 1.45 ns after the reference edge instead of 0.63 ns, tap 8 did not rise within the 5 ns search window, and vctrl read 0.68 V at the start instead of its .ic value of 0.5 V. The log showed gmin stepping and source stepping both failing, followed by a transient operating point. The inl and heal decks, which have no code register, spent several minutes of each search step in failing gmin stepping before source stepping converged.

## Cause

ngspice drops every .ic value when it falls back to a transient operating point, so the controller, the PFD and the filter started wherever the supply ramp left them. The code register's 32 slave latches have no defined state at DC, which kept both stepping methods from converging on the whole front end. On the decks without the register, gmin stepping fails and only source stepping succeeds.

## Fix

carrier and ramp set each register slave latch with .ic (every output low at the start), after which gmin stepping converges in about 15 s. inl and heal set gminsteps=0, so that source stepping runs at once and finds the operating point in about 8 s. A 0.86 pF cap_cmim on vp had the same effect as the register latches and was replaced by a MOS capacitor (see the note on the DLL's vp load).

## The jitter bench's pull run

After the DTC's sense PMOS went to 3.5 um and its varactor unit to 0.62 um (commit 7341ad5), the jitter bench at typ gave no figure. Its run with vnl and vn pulled up through 300 kohm fell back to a transient operating point, which dropped the .ic values, and the line did not switch in the 5.4 ns window (signoff sim at typ). gminsteps=0 made the first run of the search fail as well. With KLU chosen in the control section (again after every reset, which restores the default solver, and the default solver put back before .noise, which KLU does not support) typ gave 1.72 ps, but the 300 kohm pull run still lost its operating point at slow_cold. With a 200 kohm pull and KLU the bench gives 1.71 ps at typ and 1.32 ps at slow_cold, and with 600 kohm 1.73 ps and 1.32 ps (signoff sim runs of copies of the deck on the cells of commit 7341ad5). The deck uses 200 kohm, which moves vnl and vn by about 7 mV. The outcome at one pull value is a matter of where Newton's iteration lands, so a change of the cells can bring the failure back.
