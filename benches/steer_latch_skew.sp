steer_latch_skew: drawn steering latch and schematic driver, rise and fall delay into the pa gate

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* set and reset pulses, 35 ps edges through 1k, one edge every 1.25 ns
* the first setb0 pulse comes while en is low and must be blocked
vsb0 sb0 0 pwl(0 {vdd} 0.1n {vdd} 0.135n 0 0.285n 0 0.32n {vdd} 1.5n {vdd} 1.535n 0 1.685n 0 1.72n {vdd} 11.5n {vdd} 11.535n 0 11.685n 0 11.72n {vdd})
vsb1 sb1 0 pulse({vdd} 0 4.0n 35p 35p 150p 100n)
vsb2 sb2 0 pulse({vdd} 0 6.5n 35p 35p 150p 100n)
vsb3 sb3 0 pulse({vdd} 0 9.0n 35p 35p 150p 100n)
vr0 r0 0 pulse(0 {vdd} 2.75n 35p 35p 150p 100n)
vr1 r1 0 pulse(0 {vdd} 5.25n 35p 35p 150p 100n)
vr2 r2 0 pulse(0 {vdd} 7.75n 35p 35p 150p 100n)
vr3 r3 0 pulse(0 {vdd} 10.25n 35p 35p 150p 100n)
rsb0 sb0 setb0 1k
rsb1 sb1 setb1 1k
rsb2 sb2 setb2 1k
rsb3 sb3 setb3 1k
rr0 r0 rst0 1k
rr1 r1 rst1 1k
rr2 r2 rst2 1k
rr3 r3 rst3 1k

ven ens 0 pwl(0 0 0.4n 0 0.45n {vdd} 12.5n {vdd} 12.55n 0)
ren ens en 1k

xlatch setb0 setb1 setb2 setb3 rst0 rst1 rst2 rst3 en q vdd vss steer_latch

xdriver q out vdd vss driver
.include $ROOT/cells/driver.sp

* pa gate
rpa out pa 20
cpa pa 0 200f

.save v(setb0) v(setb1) v(setb2) v(setb3) v(rst0) v(rst1) v(rst2) v(rst3) v(pa) v(vdd)

.control
tran 1p 13.5n 0 5p
let half = 0.5 * v(vdd)[0]

* set pulse to pa rising, reset pulse to pa falling, each input once
meas tran rise0 trig v(setb0) val=$&half fall=1 td=1.2n targ v(pa) val=$&half rise=1 td=1.2n
meas tran rise1 trig v(setb1) val=$&half fall=1 targ v(pa) val=$&half rise=1 td=3.8n
meas tran rise2 trig v(setb2) val=$&half fall=1 targ v(pa) val=$&half rise=1 td=6.3n
meas tran rise3 trig v(setb3) val=$&half fall=1 targ v(pa) val=$&half rise=1 td=8.8n
meas tran fall0 trig v(rst0) val=$&half rise=1 targ v(pa) val=$&half fall=1 td=2.55n
meas tran fall1 trig v(rst1) val=$&half rise=1 targ v(pa) val=$&half fall=1 td=5.05n
meas tran fall2 trig v(rst2) val=$&half rise=1 targ v(pa) val=$&half fall=1 td=7.55n
meas tran fall3 trig v(rst3) val=$&half rise=1 targ v(pa) val=$&half fall=1 td=10.05n

* en low: the early set pulse is blocked, and en falling clears q
meas tran blocked max v(pa) from=0.05n to=0.45n
meas tran cleared find v(pa) at=13.4n

let rises = vector(4)
let falls = vector(4)
let rises[0] = rise0
let rises[1] = rise1
let rises[2] = rise2
let rises[3] = rise3
let falls[0] = fall0
let falls[1] = fall1
let falls[2] = fall2
let falls[3] = fall3
let rise_delay_ps = mean(rises) * 1e12
let fall_delay_ps = mean(falls) * 1e12
let spread = vector(2)
let spread[0] = abs(vecmax(rises) - vecmin(falls))
let spread[1] = abs(vecmax(falls) - vecmin(rises))
let skew_ps = vecmax(spread) * 1e12
let input_spread_ps = (vecmax(rises) - vecmin(rises) + vecmax(falls) - vecmin(falls)) * 1e12

let en_low = vector(2)
let en_low[0] = blocked
let en_low[1] = cleared
let out_en_low_v = vecmax(en_low)

print rise_delay_ps fall_delay_ps skew_ps input_spread_ps out_en_low_v
rusage totalcputime
.endc
