# DTC layout: gate contacts and metal areas of small devices

## Seen

The first drafts of layout/dtc.tcl (before commit 8f2a23d), checked with `signoff run signoff/dtc.toml --only drc`, failed the kit's KLayout deck with these rules:

| rule | count | where |
|---|---|---|
| M1.d, metal1 area at least 0.09 um2 | 54 | source and drain contacts of devices under 0.6 um |
| V1.c and V1.c1, metal1 enclosure of via1 | 295 | via1 on the gate contacts of the long devices (varactor units, keepers) |
| M1.b, metal1 space at least 0.18 um | 42 | gate contact against the source and drain metal1 of the keepers (0.15 um by 1 um) and of 0.3 um devices |
| M2.a, metal2 width at least 0.2 um | 64 | wires to the channel beside the contacts of the keepers |

After the PMOS wires moved to metal4, the via stacks at the PMOS contacts gave M2.d and M3.d (metal2 and metal3 area at least 0.144 um2), and so did the tracks of nets that reach the channel at one column only (the code inputs and the taps).

## Cause

The generator's metal1 over one contact of a short finger is too small in area on its own. With viagate 0 its gate contact carries metal1 only over the poly contact (0.16 um high), which cannot enclose a via. For fingers under 0.3 um the generator widens the diffusion under the contacts, places the contacts 0.03 um further out than on wider fingers, and puts the gate contact only 0.12 um from the source and drain metal1.

## Fix

The script measures each generated cell (diffusion, source and drain metal2, gate contact) and places contacts and wires from those measurements. Every contact gets a metal1 strip of 0.26 by 0.5 um that runs away from the gate. A gate is taken from the bottom edge of its poly contact on a metal1 strap 0.25 um high. Fingers under 0.3 um are drawn without the generator's gate contact, and the script extends the gate poly to a contact 0.3 um beyond the diffusion. Via stack pads are 0.75 um long, and a track is at least 0.7 um long.
