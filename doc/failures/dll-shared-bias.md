# DLL: DTC firings moved the line through the shared vn

## Seen

Bench heal at typ, with the line and the four DCDLs on one vn: the line delay was within 0.3 ps of the period at its second pair and stayed within 8 ps while no DTC fired, then swung between -18 ps and +8.6 ps from the first frame in which the DTCs fired, so the bench's preset row missed by 18 ps at its first measured frame. Every tap moves with the line, so the toggle errors of the whole front end took the same swing.

## Cause

When a DCDL's input switch turns on, the tail of its starving stack rises from ground to about 0.33 V and the starving devices leave triode. Their channel charge is drawn from vn through their gates, which lifts vn by about 15 mV for each firing, and the diode needs a few nanoseconds to pull it back. The line's starving NMOS sit on the same node, so each firing changed the delay of every stage.

## Fix

The line now takes its bias from its own replica and diode (vnl, inside the DLL), and the DCDLs share a second, identical replica and diode on the port vn with a 40 um by 2 um NMOS gate for decoupling. In heal at typ the line delay then stayed within 4 ps of the period over the whole run, and preset_error_ps is -0.26 ps. The four DTCs still share one vn, so a firing still moves a neighbour's edge; a leg for each DTC with its own decoupling is the next step.
