# DLL: filter sized with DCDL gates that the DTC does not have

## Seen

The DLL benches (lock, dll_step, relock) loaded vn and vp with a stand-in for four DCDLs, a PMOS of 72 um by 0.25 um on vp and an NMOS of 36 um by 0.5 um on vn for each. The DTC as built starves only the falling edge of its DCDL node, from vn, through two NMOS of 24 um by 0.5 um in series and a 3 um by 0.5 um pulse-width device. In the whole front end vp therefore carried about 0.86 pF less than in the benches that set the loop gain (215 fF for each stand-in PMOS at 0.5 V, from a small-signal run at typ).

## Cause

The stand-in was written before the DTC existed and was not replaced when it landed.

## Fix

The DLL benches now load vn with the DTC's own starving devices and leave vp to the line. The DLL gets a PMOS gate of 72 um by 1 um on vp (xmcvp) in place of the missing gates, so the filter and the 40 uA pump keep the loop gain that they were sized for, in the benches and in the whole front end alike, and the added capacitance tracks the line's own gates over process. A 24 um by 24 um cap_cmim was tried first. With it the operating point of the whole front end failed in gmin and source stepping and fell back to a transient start, which drops the preset .ic values (the line then started 1.45 ns late and the preset search failed), while the same netlist with the MOS capacitor converged in 18 s.
