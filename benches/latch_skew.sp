latch_skew: steering latch and driver, rise and fall delay into the pa gate

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* set and reset pulses, 35 ps edges through 1k, one edge every 1.25 ns (a 400 MHz carrier)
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

* en rises at 0.4 ns and falls at 12.5 ns with q high
ven ens 0 pwl(0 0 0.4n 0 0.45n {vdd} 12.5n {vdd} 12.55n 0)
ren ens en 1k

xlatch setb0 setb1 setb2 setb3 rst0 rst1 rst2 rst3 en q vdd vss steer_latch
xdriver q out vdd vss driver

* pa gate
rpa out pa 20
cpa pa 0 200f

.ic v(q)=0 v(xlatch.qb)={vdd}
.save v(setb0) v(setb1) v(setb2) v(setb3) v(rst0) v(rst1) v(rst2) v(rst3) v(pa) v(vdd) i(vdd)

.control
tran 1p 13.5n 0 5p
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]

* set pulse to pa rising, reset pulse to pa falling, each input once
meas tran rise0 trig v(setb0) val=$&half fall=1 td=1.2n targ v(pa) val=$&half rise=1 td=1.2n
meas tran rise1 trig v(setb1) val=$&half fall=1 targ v(pa) val=$&half rise=1 td=3.8n
meas tran rise2 trig v(setb2) val=$&half fall=1 targ v(pa) val=$&half rise=1 td=6.3n
meas tran rise3 trig v(setb3) val=$&half fall=1 targ v(pa) val=$&half rise=1 td=8.8n
meas tran fall0 trig v(rst0) val=$&half rise=1 targ v(pa) val=$&half fall=1 td=2.55n
meas tran fall1 trig v(rst1) val=$&half rise=1 targ v(pa) val=$&half fall=1 td=5.05n
meas tran fall2 trig v(rst2) val=$&half rise=1 targ v(pa) val=$&half fall=1 td=7.55n
meas tran fall3 trig v(rst3) val=$&half rise=1 targ v(pa) val=$&half fall=1 td=10.05n

* 20 to 80% at the pa gate
meas tran edge_r0 trig v(pa) val=$&low rise=1 td=1.2n targ v(pa) val=$&high rise=1 td=1.2n
meas tran edge_r1 trig v(pa) val=$&low rise=1 td=3.8n targ v(pa) val=$&high rise=1 td=3.8n
meas tran edge_r2 trig v(pa) val=$&low rise=1 td=6.3n targ v(pa) val=$&high rise=1 td=6.3n
meas tran edge_r3 trig v(pa) val=$&low rise=1 td=8.8n targ v(pa) val=$&high rise=1 td=8.8n
meas tran edge_f0 trig v(pa) val=$&high fall=1 td=2.55n targ v(pa) val=$&low fall=1 td=2.55n
meas tran edge_f1 trig v(pa) val=$&high fall=1 td=5.05n targ v(pa) val=$&low fall=1 td=5.05n
meas tran edge_f2 trig v(pa) val=$&high fall=1 td=7.55n targ v(pa) val=$&low fall=1 td=7.55n
meas tran edge_f3 trig v(pa) val=$&high fall=1 td=10.05n targ v(pa) val=$&low fall=1 td=10.05n

* en low: the early set pulse is blocked, and en falling clears q
meas tran blocked max v(pa) from=0.05n to=0.45n
meas tran cleared find v(pa) at=13.4n

* supply power over four carrier periods
meas tran supply avg i(vdd) from=1.4n to=11.4n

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

let edges_r = vector(4)
let edges_f = vector(4)
let edges_r[0] = edge_r0
let edges_r[1] = edge_r1
let edges_r[2] = edge_r2
let edges_r[3] = edge_r3
let edges_f[0] = edge_f0
let edges_f[1] = edge_f1
let edges_f[2] = edge_f2
let edges_f[3] = edge_f3
let out_rise_ps = vecmax(edges_r) * 1e12
let out_fall_ps = vecmax(edges_f) * 1e12

let en_low = vector(2)
let en_low[0] = blocked
let en_low[1] = cleared
let out_en_low_v = vecmax(en_low)
let power_mw = -supply * v(vdd)[0] * 1e3

print rise_delay_ps fall_delay_ps skew_ps out_rise_ps out_fall_ps out_en_low_v power_mw
rusage totalcputime
.endc
