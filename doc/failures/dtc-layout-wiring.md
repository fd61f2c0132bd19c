# DTC layout: wiring slows the tap path and the code latch

## Seen

The `signoff run` of signoff/dtc.toml on commit ecc3546 gave these figures on the drawn DTC. The schematic figures are from `signoff sim --schematic` runs of the same bench (dtc_span) on that commit, of which the slow_cold one lost the operating point of one vp search step and stands only as a guide.

| figure | typ, drawn | typ, schematic | slow_cold, drawn | slow_cold, schematic | fast_hot, drawn | fast_hot, schematic |
|---|---|---|---|---|---|---|
| span_ps (293.6 to 311.8) | 313.4 | 312.6 | 289.6 | 293.6 | 299.8 | 298.7 |
| delay0_ps, tap_lo to setb at code 0 | 767.9 | 418.6 | 1235.3 | 650.0 | 550.9 | 316.0 |
| span_rst_ps, first firing after the change | 292.9 | 311.2 | 118.0 | 291.8 | 284.1 | 297.1 |

The drawn DTC nearly doubled the base delay, against the 0.5 ns that the timing plan allows at slow_cold. Its first firing after a change of the fine code fell 20 ps short of the repeated code at typ and 172 ps short at slow_cold, where the code-change row allows 2 ps.

A scratch deck (dtc_span with vp fixed at the search's result) timed the inner nodes of one firing at code 0 and the code latch's next open window. All times are in ps.

| from, to | typ, schematic | typ, ecc3546 | slow_cold, ecc3546 | typ, 8070243 | slow_cold, 8070243 |
|---|---|---|---|---|---|
| tap_lo to lo_b | 76.1 | 147.3 | 233.7 | 110.4 | 174.5 |
| lo_b to lo | 52.8 | 125.0 | 220.0 | 98.5 | 166.8 |
| lo to pick | 18.3 | 46.1 | 110.9 | 34.3 | 76.7 |
| pick to fine | 95.7 | 173.5 | 241.6 | 134.8 | 193.2 |
| fine to edge | 57.0 | 86.2 | 131.1 | 68.4 | 99.5 |
| edge to edge_b | 43.1 | 61.8 | 88.8 | 51.8 | 73.6 |
| edge_b to p | 38.2 | 69.3 | 108.9 | 56.7 | 89.1 |
| p to setb | 37.3 | 58.8 | 100.4 | 48.1 | 79.8 |
| latch opens, after tap_lo (tap_hi falls at 1562.5) | 1790 | 2080 | 2425 | 1940 | 2193 |
| fine4_b settled, after tap_lo (next tap_lo at 2500) | 1957 | 2302 | 2782 | 2133 | 2498 |

At slow_cold on commit ecc3546 the code latch opened 75 ps before the next tap, and the new fine bits settled after the DCDL had started to fire.

## Cause

Every source, drain and gate ran into one channel of 19 metal3 tracks between the NMOS and PMOS rows, so every connection between the rows was about 11 um of metal2 or metal4 beside other wires at the minimum pitch. Extraction put 692 fF of wiring on the cell, against the few femtofarads of a gate input that the schematic's sizes assume. The slow nodes are driven by the smallest devices: lo_b (19.6 fF) by the 0.5 by 1 um tap input, closed (11.6 fF) by the 1 um NOR, and open and open_b (35.5 and 50.2 fF) run past all eight latches. The channel needed 19 tracks because at the tap select 19 nets passed one point, among them the five latch outputs to the bank, the four decoded selects, e_b, level_b, open and open_b.

A first draft, before commit 8f2a23d, gave every device a column of its own in both rows and packed the tracks by reach alone. It had 713 fF of wiring, 13.5 fF between fine and vn and 15.8 fF between lo and hi.

## Fix

Commit 8070243 moved the latch outputs and their decoded selects, which are static while a tap is high, to eleven tracks under the lower row. The channel between the rows holds nine tracks, with vn on the top track and the bank's strap on the bottom one. Wiring on the tap path came down to 12.2 fF on lo_b, 12.4 fF on lo, 7.4 fF on pick and 28.7 fF on fine, and 7.8, 28.1 and 32.9 fF on closed, open and open_b (636 fF on the cell, 0.94 fF from fine to vn). The signoff run of commit 9b0f74d, with the varactor unit at 0.611 um, the sense PMOS at 3.75 um and the DTC bias decoupling of that commit, gave these figures, next to `signoff sim --schematic` runs on the same commit:

| figure | typ, drawn | typ, schematic | slow_cold, drawn | slow_cold, schematic | fast_hot, drawn | fast_hot, schematic |
|---|---|---|---|---|---|---|
| span_ps (293.6 to 311.8) | 300.4 | 311.0 | 285.6 | 294.4 | 286.3 | 295.3 |
| delay0_ps | 594.4 | 411.7 | 942.3 | 640.8 | 426.8 | 310.8 |
| span_rst_ps | 298.0 | 310.6 | 264.1 | 292.9 | 285.4 | 294.8 |

## Open

The base delay is still 37 to 47% over the schematic's, and the wiring takes 9 to 11 ps off the span, which puts slow_cold and fast_hot below 293.6 ps. In the scratch deck on commit 8070243, the code latch opened 630 ps after tap_hi fell at slow_cold, and bit 4 settled 3 ps before the next tap, and in the signoff run the first firing after a code change is still 21.5 ps short of the repeated code at slow_cold. The DTC needs the layout of a standard-cell row, NMOS and PMOS of each gate facing each other across a gap of about 1 um, with gates and drains joined by straps inside the gap and a channel only for the nets that leave a gate. The code latches with their open and open_b drivers should form one group, and the tap path from tap_lo to fine another next to the bank. Where the wiring cannot come near a gate load, the tap input, the latch control and their drivers need sizes that allow for it, which is a change of the cell.

The tap-select and enable decode (use_lo and use_hi, NOR gates with two series 0.6 um pull-ups driving the 1 um and 4 um select gates) is too slow on the drawn wiring: the select often changes after the tap that it gates has risen, which is why the main function fails with the drawn DTC in the whole circuit. dtc_span changes only the fine code on one tap, so no bench of the project fires the drawn DTC across a tap change or after a disabled quarter. The decode needs drive sized for its wiring, which is a change of the cell.
