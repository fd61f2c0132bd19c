# DLL: bias chain could not reach full current at 1.08 V

## Seen

With vctrl driving an NMOS into a diode-connected PMOS (vp), mirrored into a diode-connected NMOS (vn), vn stopped at 0.75 V at slow_cold with vctrl at vdd, and the preset line delay stayed at 2.34 ns there (scratch sweep of the line against vctrl).

## Cause

Two stacked gate-source drops do not fit in 1.08 V at -40 C: the NMOS fed by vctrl falls into triode as vp drops, and the mirror feeding the vn diode runs out of drain voltage.

## Fix

The filter output drives the line's starving PMOS gates directly through the filter's series resistor (vp), and vn is a diode-connected NMOS fed by a quarter-size replica of the starving PMOS. The preset pulls vctrl and vp to ground, which turns the PMOS fully on and lifts vn to 0.85 V at slow_cold. The DCDLs' starving gates then add to the filter capacitance on vp, which sets the pump current (40 uA) for the loop gain.
