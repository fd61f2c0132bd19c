# Code register: tap 6 capture races the next word at slow_cold

## Seen

In the signoff run of `.ci/run` on a clean clone of commit 9b01486, the carrier bench at slow_cold read 8 of its 10 measured words wrong at the DTCs (code_errors = 8), with 5 sample pairs of wrong edge counts and a worst edge error of 2.32 LSB. At typ and fast_hot every word was right.

## Cause

The solver runs on clk_ref, and its words change a clock-to-output delay after each reference edge (400 ps in the d_cosim model, 0.2 to 0.9 ns by the plan). The code register captures the bytes of DTC1 to DTC3 on a buffered tap 6, which comes 1.875 ns after tap 0 plus the clock buffer. Tap 0 itself lags clk_ref by the input buffer, the line gate, the first line stage and a tap buffer: about 0.65 ns at typ and 0.82 ns at slow_cold. The capture therefore falls about 3.1 ns after the reference edge at slow_cold, after the next word has appeared at 2.9 ns, and the register takes bytes of the following sample. The timing table of the plan counts the capture from tap 0 and the solver's output from clk_ref, and leaves out the delay between the two.

## Fix

Not fixed yet. The capture must come before the next reference edge plus the solver's shortest clock-to-output delay at every corner, so the register's clock has to be taken earlier in the line (or the solver's words held longer), and the solver's own timing is being redone with its flow. The rows toggle_count and toggle_error stand in the pending list at slow_cold with this reason.
