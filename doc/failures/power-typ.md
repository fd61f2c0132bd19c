# Power at typ over its limit

## Seen

The carrier bench gave 2.55 mW at typ on the netlists of commit 0718170, 2.57 mW on commit 78a524b, whose code register has sixteen more latches, and 2.60 mW in the signoff run of commit 214a5f3, whose driver has four stages, against 2.5 mW. The lock bench, which holds the DLL with its tap loads, gave 1.37 mW, so the DTCs, the steering latch, the driver, the PA gate and the code register take about 1.2 mW.

## Cause

Three parts were measured at typ on commit 7341ad5.

| part | measured | how |
|---|---|---|
| line bias leg (dll_line_bias) | 62 uA, 75 uW | operating point of the leg alone with vp at 0.5176 V, the carrier's locked value |
| DTC bias leg (dll_dtc_bias) | 62 uA, 75 uW | as above |
| one DTC, firing in 6 of every 7 frames | 349 uW | a copy of dtc_block with the DTC on a supply of its own |

The DTC's supply goes mostly into the DCDL node and its varactor bank, the pulse path from edge_b to setb and rst, and the nodes that toggle on every tap whether the DTC fires or not (the tap inputs, the code latch control and the return select).

## Attempts

The attempts were `signoff sim` runs at typ on copies of the cells of commit 7341ad5.

1. The return select made smaller (its inverters 0.8 and 1.6 um, its pass gates 2.5 um, the return device 6 um): 328 uW a DTC, 20 uW less, but the first firing after a code change moved from -1.79 to -2.45 ps at typ, because the return device then restores the bank's charge more slowly after the code latch opens. Not adopted.
2. The same without the smaller return device: 337 uW a DTC, 11 uW less, with code_change and code_history unchanged, but the fine span at typ fell by 2.2 ps, which the unit would have to make up. Worth about 40 uW on four DTCs. Not adopted.
3. The line bias leg at half its width and current: 37 uW less, but the slower vnl pole raised dll_step's overshoot from 8.7, 10.8 and 5.1 % to 12.9, 14.7 and 8.4 % at typ, slow_cold and fast_hot (signoff sim of dll_step), which is too much of the 20 % margin to give for 1.5 % of the power. Not adopted.

Together the second and third attempts would bring the front end to about 2.49 mW, with no margin left. The row stays unmet, with the DTC's clocked nodes and the bias legs as the places where a redesign would start.
