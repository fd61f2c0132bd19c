# Code register: tap 6 capture races the next word at slow_cold

## Seen

In the signoff run of `.ci/run` on a clean clone of commit 9b01486, the carrier bench at slow_cold read 8 of its 10 measured words wrong at the DTCs (code_errors = 8), with 5 sample pairs of wrong edge counts and a worst edge error of 2.32 LSB. At typ and fast_hot every word was right.

## Cause

The solver runs on clk_ref, and its words change a clock-to-output delay after each reference edge (0.43 ns in the carrier bench, where the d_cosim model adds 400 ps and the bridge its edge, and 0.2 to 0.9 ns by the architecture). The code register captured the bytes of DTC1 to DTC3 on a buffered tap 6, which comes 1.875 ns after tap 0 plus the clock buffer. Tap 0 itself lags clk_ref by the input buffer, the line gate, the first line stage and a tap buffer, about 0.65 ns at typ and 0.80 ns at slow_cold. The capture therefore fell about 3.1 ns after the reference edge at slow_cold, after the next word had appeared at 2.93 ns, and the register took bytes of the following sample. The timing table of the architecture counts the capture from tap 0 and the solver's output from clk_ref, and leaves out the delay between the two.

No single capture tap serves DTC3 with words that change on clk_ref. Its latch is open from the fall of tap 7 to the rise of tap 6 in the next frame, so its byte must hold from tap 6 to tap 6, while the solver's word is only stable from 0.9 ns to 2.7 ns after the reference edge, which is 0.1 to 1.9 ns after tap 0 at slow_cold.

## Fix

Every solver bit is now captured on tap 4, and the bytes of DTC2 and DTC3 are passed on by latches that are transparent while tap 6 is high (commit 74d2754, cells/code_register.sp). The flip-flop outputs of bits 16 to 31 hold from tap 4 of one frame to tap 4 of the next, which covers the whole time that tap 6 is high. The tap 6 latch is the slave half of the register's flip-flop behind an input inverter, so DTC3 gets its byte on tap 6 through the same clock buffer and slave stage as before, and the same-edge hold race of the architecture is kept as it was. The tap 4 clock buffer has lost two of its small stages, because no DTC latch closes on tap 4 any more, and its drivers are sized for 32 flip-flops. The tap 6 drivers are sized down for the 16 latches.

| bits | path | clock |
|---|---|---|
| 0 to 15 (DTC0, DTC1) | flip-flop | tap 4 |
| 16 to 31 (DTC2, DTC3) | flip-flop, then latch | tap 4, then tap 6 high |

The carrier and ramp benches set the 16 new flip-flop outputs low by .ic, like the register's other outputs. Their post-processing now reads each byte of the issued word where its DTC's code latch closes in the frame that fires it (the fall of open0 to open3), and no longer at tau0, because at slow_cold the bytes of DTC2 and DTC3 change up to 0.19 ns after tau0, while both of their latches are closed. The ramp deck saves the four latch controls for this.

In a scratch copy of the carrier deck (fixed preset, 47 ns of random increments from 2 pi to 3.5 pi, netlists of commit 74d2754, `signoff sim` at slow_cold, 392 s), tap 0 came 0.80 ns after clk_ref and the tap 4 register clock 2.45 ns after it, 0.48 ns before the solver's next word at 2.93 ns. Against the fastest clock-to-output of the architecture (0.2 ns) that leaves 0.25 ns. The carrier bench itself, run with `signoff sim signoff/aria_quartet.toml carrier --corner C` on commit 78a524b, placed the register outputs as follows (times after tap 0 of the frame that captured the word, frames 20 to 31):

| event | typ | slow_cold |
|---|---|---|
| DTC0 and DTC1 bytes change | 1.60 to 1.67 ns | 1.82 to 2.01 ns |
| DTC0 latch opens | 1.80 ns | 1.96 ns |
| DTC1 latch opens | 2.42 ns | 2.58 ns |
| DTC2 latch closes | 1.54 ns | 1.71 ns |
| DTC3 latch closes | 2.16 ns | 2.34 ns |
| DTC2 and DTC3 bytes change | 2.27 to 2.33 ns | 2.53 to 2.69 ns |
| DTC2 latch opens | 3.04 ns | 3.21 ns |

Every word was captured right at typ, slow_cold and fast_hot (code_errors = 0, count_errors = 0).

| figure | typ before | typ | slow_cold | fast_hot before | fast_hot |
|---|---|---|---|---|---|
| count_errors (pairs) | 0 | 0 | 0 | 0 | 0 |
| edge_error_lsb | 1.60 | 1.60 | 2.10 | 0.93 | 0.93 |
| hold_margin_ps | 103 | 96.9 | 182.7 | 68 | 60.8 |
| setup_margin_ps | 1081 | 1107 | 934 | 1149 | 1166 |
| pulse_margin_ps | 574 | 574 | 470 | 673 | 673 |
| power_mw | 2.55 | 2.57 | 2.02 | | 3.46 |

The columns marked "before" are from the signoff run of the netlists of commit 0718170, the others from the runs of commit 78a524b (elapsed 1059 s at typ, 1075 s at slow_cold and 1223 s at fast_hot). The ramp bench at typ on the same commit read every word right, with ramp_error 1.77 LSB as before (1145 s).

The 16 latches and the larger tap 4 drivers cost 0.019 mW at typ. The hold margin of DTC3 is 6 to 7 ps smaller at typ and fast_hot with the resized tap 6 clock buffer. At slow_cold the edge error comes from the polarity skew of the whole circuit at that corner (rising edges 1.5 LSB later than falling ones on average), which the inl bench shows as well, and not from the register.
