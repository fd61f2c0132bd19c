# Steering latch layout: head coupled to q

## Seen

The first drawn steering latch passed DRC and LVS, but bench steer_latch_skew on its extracted netlist gave a skew of 5.24 ps at slow_cold against a limit of 3 ps, with the rising edge at the PA gate 5 ps later than the falling one. At typ and fast_hot the skew was 0.80 and 0.12 ps. The extraction put 5.8 fF between head and q, and 5.5 fF between q and vss.

## Cause

head was routed on a metal3 bus 1.7 um wide across the set pull-ups, and each pull-up carried metal2 over its source and drain strips, so the q strip of every pull-up ran under the head bus and beside two head strips on two metal layers. head drops while a set pull-up turns on, so this coupling slows only the rising edge. With the head to q capacitance removed from the extracted netlist, the slow_cold skew fell to 0.35 ps, and with every wiring capacitance removed it went to 7.0 ps the other way, which showed that the q load to ground is needed and the coupling to head is not.

## Fix

The set pull-ups are drawn without metal2 on their strips. Each source strip reaches the head bus through its own via stack, and the q strip leaves through one via at its lower end, so no q metal2 lies under the head bus. The head bus is 0.5 um wide. head to q is now 3.1 fF and the skew is 0.22, 2.65 and 0.31 ps at typ, slow_cold and fast_hot.
