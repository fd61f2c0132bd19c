# Steering latch layout: metal areas below the minimum

## Seen

The kit's KLayout deck reported M1.d (metal1 area at least 0.09 um2) on six source and drain contacts of the keeper devices. After the set pull-ups lost their metal2 strips, it reported M2.d (metal2 area at least 0.144 um2) on the eight landing pads of the via stacks from their source strips to the head bus.

## Cause

The generator's metal1 over a single contact of a 0.15 to 0.6 um device is 0.3 by 0.21 um, and a square via landing pad of 0.3 um is 0.09 um2. Both are legal in width and enclosure but too small in area.

## Fix

The keeper contacts get a metal1 patch of 0.26 by 0.5 um along their strips, and the via stack pads on the set pull-ups are 0.3 by 0.5 um of metal2. Every other pad in the cell is part of a longer wire.
