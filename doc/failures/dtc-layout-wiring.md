# DTC layout: wiring slows the tap path and the code latch

## Seen

The `signoff run` of signoff/dtc.toml on commit ecc3546 gave these figures on the drawn DTC, against `signoff sim --schematic` runs of the same bench (dtc_span) on the same commit:

| figure | typ, drawn | typ, schematic | slow_cold, drawn | slow_cold, schematic | fast_hot, drawn | fast_hot, schematic |
|---|---|---|---|---|---|---|
| span_ps (293.6 to 311.8) | 313.4 | 312.6 | 289.6 | SCH_SC_SPAN | 299.8 | SCH_FH_SPAN |
| delay0_ps, tap_lo to setb at code 0 | 767.9 | 418.6 | 1235.3 | SCH_SC_DELAY | 550.9 | SCH_FH_DELAY |
| span_rst_ps, first firing after the change | 292.9 | 311.2 | 118.0 | SCH_SC_RST | 284.1 | SCH_FH_RST |

The drawn DTC nearly doubles the base delay, against the 0.5 ns that the timing plan allows at slow_cold. Its first firing after a change of the fine code falls 20 ps short of the repeated code at typ and 172 ps short at slow_cold, where the bench's code-change row allows 2 ps.

A scratch deck (dtc_span with vp fixed at the search's result) timed the inner nodes of one firing at code 0 and the code latch's next open window:

| from, to | typ, schematic | typ, drawn | slow_cold, drawn |
|---|---|---|---|
| tap_lo to lo_b | 76.1 | 147.3 | 233.7 |
| lo_b to lo | 52.8 | 125.0 | 220.0 |
| lo to pick | 18.3 | 46.1 | 110.9 |
| pick to fine | 95.7 | 173.5 | 241.6 |
| fine to edge | 57.0 | 86.2 | 131.1 |
| edge to edge_b | 43.1 | 61.8 | 88.8 |
| edge_b to p | 38.2 | 69.3 | 108.9 |
| p to setb | 37.3 | 58.8 | 100.4 |
| latch opens, after tap_lo (tap_hi falls at 1562.5) | 1790 | 2080 | 2425 |
| fine4_b settled, after tap_lo (next tap_lo at 2500) | 1957 | 2302 | 2782 |

All times are in ps. At slow_cold the code latch opens 75 ps before the next tap and the new fine bits settle after the DCDL has started to fire.

## Cause

Every source, drain and gate runs into one channel of 19 metal3 tracks between the NMOS and PMOS rows, so every connection between the rows is about 11 um of metal2 or metal4 beside other wires at the minimum pitch. Extraction (commit ecc3546) puts 692 fF of wiring on the cell, against the few femtofarads of a gate input that the schematic's sizes assume. The slow nodes are driven by the smallest devices: lo_b (19.6 fF) by the 0.5 by 1 um tap input, closed (11.6 fF) by the 1 um NOR, and open and open_b (35.5 and 50.2 fF) run past all eight latches. fine carries 50.3 fF of wiring, most of it to fine4_b (19.1 fF) and vss (13.6 fF), which adds to the base delay but not to the span.

The channel needs 19 tracks because at the tap select 19 nets pass one point, among them the five latch outputs to the bank, the four decoded selects, e_b, level_b, open and open_b. A first draft, before commit 8f2a23d, gave every device a column of its own in both rows and packed the tracks by reach alone. It had 713 fF of wiring, 13.5 fF between fine and vn and 15.8 fF between lo and hi.

## Fix

Columns are now shared by the two rows, which took the cell from 291 by 35 um to 188 by 37 um, and the tracks keep fine, vn, lo, hi and their inverses off each other's neighbours (0.14 fF from fine to vn and 0.35 fF from lo to hi). Neither brought the tap path or the code latch near the schematic.

## Open

The DTC needs the layout of a standard-cell row: NMOS and PMOS of each gate facing each other across a gap of about 1 um, gates and drains joined by straps inside the gap, and a channel only for the nets that leave a gate. The code latches, their open and open_b drivers and the tap inputs should sit in one group, and the tap path from tap_lo to fine in another, next to the bank. If the wiring cannot be brought near a gate load, the tap input, the latch control and their drivers need sizes that allow for it, which is a change of the cell.
