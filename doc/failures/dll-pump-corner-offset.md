# DLL: static phase offset at the corners

## Seen

With PMOS and NMOS steering pairs and a servo that trims the sink through its diode, the preset-start runs settled at +12.6 ps (slow_cold) and -11 ps (fast_hot) from the period, and -0.1 ps at typ. A pump-only bench with identical up and dn pulses showed +18 ps of net dn charge per cycle at slow_cold and -16 ps at fast_hot.

## Cause

Three things, each measured apart in the pump-only bench. The dump node sat 13 mV to 32 mV away from vctrl at the corners, because a servo whose output feeds a diode has a finite gain, and the raw source and sink currents differed by up to 7% at slow_cold. The switch generators were too slow at slow_cold to finish within a 150 ps pulse. With the sink matched by hand and the dump node forced to vctrl, the residue was under 0.4 ps at every corner for pulses of 300 ps.

## Fix

The servo now integrates: its OTA drives the sink gate directly, with 10 kohm and 2 pF to ground (phase margin 63 to 67 degrees, crossover 28 to 44 MHz). The pump bias is built from unit fingers. The switches are 1 um (p) and 0.5 um (n), and each generator has a two-inverter delay in its cross-coupling, so that both switches of a pair conduct at the changeover. Two inverters in the PFD reset path keep every pulse longer than the generators need (380 ps at slow_cold, against 470 ps of reset pulse). The dump node is left to the operating point in preset benches. Bench dll_step now settles at -0.1 ps (typ), +2.2 ps (slow_cold) and +1.4 ps (fast_hot).
