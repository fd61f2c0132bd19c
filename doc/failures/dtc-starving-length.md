# DTC: starving devices at another length than the line's

## Seen

The first DCDL drew its starving devices at twice the line's width and twice its length (24 um by 1 um against the line's 12 um by 0.5 um for the NMOS, 48 um by 0.7 um against 24 um by 0.35 um for the PMOS). In a scratch version of bench dtc_block the fine span moved from 1.08 to 1.42 times its target between slow_cold and fast_hot. A DC check at each corner's vn gave the long NMOS 1.42, 1.54 and 1.31 times the line device's current at typ, slow_cold and fast_hot, and the long PMOS 0.45 to 0.48 times.

## Cause

Threshold voltage in sg13_lv depends on length at 0.35 um and 0.5 um (halo implants). A device of another length therefore does not carry a fixed fraction of the line's current, and the fraction moves with the overdrive, which changes over the corners.

## Fix

The DCDL starving NMOS is now two devices in series, each two fingers of the line's device at its length. The stack keeps the line's short-channel behaviour, so its current is a fixed fraction of the line's (a DC check gave 1.00, 1.03 and 1.00 of a line device at typ, slow_cold and fast_hot with 0.4 V across it), and it has four times the line's area for matching. A deeper stack was tried and dropped (see the note on the bent fine codes).
