# DLL: NMOS pump switches too weak at mid-rail

## Seen

The first pump steered a PMOS source and an NMOS sink between vctrl and a dump node through NMOS switches only. In a preset-start run of the dll with the dll_step loads at typ, the loop settled with the line 21 ps short of the period. The source-side switch dropped 0.35 V at 40 uA.

## Cause

The source-side NMOS switch has its source at vctrl (0.5 V at lock at typ), so its gate drive is vdd minus vctrl, barely above its body-affected threshold. The dn charge was therefore smaller than the up charge for the same pulse width.

## Fix

A PMOS pair steers the source and an NMOS pair the sink, each with its common node free to find its own gate drive. Both pairs are driven from identical generators (see the note on the corner offset).
