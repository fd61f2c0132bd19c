# DLL: line too slow at slow_cold with its starving devices fully on

## Seen

The first line had starving devices of 6 um by 0.8 um (n) and 12 um by 0.5 um (p), switches of 2 um and 4 um and a 3 um by 1 um MOS load on every starved node. In a scratch run of eight stages with tap buffers, the line delay at slow_cold was 2.91 ns with vn at vdd and vp at ground, so the preset could never bring the line under the period.

## Cause

At slow_cold a starved inverter is limited by its series switch as much as by its starving device. With slow input edges the switch conducts only once its input is well past threshold, and its threshold is high at -40 C.

## Fix

Switches of 5.5 um (n) and 11 um (p), starving devices of 9 um by 0.5 um (n) and 18 um by 0.25 um (p), and MOS loads cut to 1.2 um by 1 um (1.6 um on the inner node), which keeps each starved node near 60 fF. The line at preset is 1.54 ns at slow_cold. The wider switches also raised the share of the delay that the control moves at slow_cold, so the line's gain in ps per volt of vp now spans 7.2 to 11.3 ns/V over the corners instead of 4 to 11.
