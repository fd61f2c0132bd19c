# DLL: pump with identical cells and output mirrors

## Seen

A pump with two identical 20 uA NMOS-steered cells, up into an NMOS mirror on vctrl and dn through a second, PMOS, mirror, gave 12% more dn than up charge at typ and the reverse at slow_cold in the pump-only bench.

## Cause

The mirrors' input nodes never switch off: they average the pulses and carry 2 to 5 uA, in weak inversion. There the mirror ratio follows the drain voltage of the output device through DIBL, and the two paths put their output devices at different drain voltages (vctrl against the PMOS mirror's diode).

## Fix

Dropped in favour of source and sink steering pairs with an integrating dump servo (see the note on the corner offset).
