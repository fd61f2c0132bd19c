# inl and heal: words change before the DTC latch closes at slow_cold

## Seen

In the signoff run of `.ci/run` on commit 9b01486, inl at slow_cold missed 69 scheduled edges and made 4 extra ones, and heal at slow_cold let its disabled edges through to the output. Both runs ended in their post-processing with no figure. At typ and fast_hot both benches were clean.

## Cause

scripts/words.tcl changed byte i of each word 0.9 ns after the reference edge plus 2i tap spacings, which was meant to fall while DTC i's code latch is closed. Tap 0 lags clk_ref by about 0.65 ns at typ and 0.82 ns at slow_cold, and the latch closes a few gate delays after its tap rises. At slow_cold the byte therefore changed only about 0.08 ns after tap 2i, while the latch was still open, so each DTC fired the next frame's byte one frame early.

## Fix

Commit 95baeee (applied again in 30fe089) changes each byte 1.4 ns after the reference edge, 0.58 to 0.9 ns after tap 2i over the corners, inside the closed window. In `signoff sim` runs of that commit, heal at slow_cold read no wrong level in 12 (preset 4.16 ps), and inl at slow_cold gave a figure, 6.05 LSB, with every edge in place. That inl figure is a finding of its own: at code 0 the rising and falling output edges of one tap differ by 15 to 65 ps at slow_cold (tap 0 by 47 ps, tap 4 by 65 ps), while dtc_block measured -5.3 ps for one DTC alone at that corner, so something in the whole circuit at slow_cold adds a skew of each polarity that depends on the tap. Its cause, an edge that follows another by one tap before the driver has settled, is in the note "inl at slow_cold: driver still settling from the edge one tap before". That run had the 120 um DTC bias decoupling. The signoff run of `.ci/run` of commit 0718170's netlists, with the 40 um decoupling, gave the same picture: heal met at every corner, and inl 6.09 LSB at slow_cold with a polarity term of 2.66 LSB.
