aria-quartet bias_kick: one dtc's edge while its neighbour on the same vn fires at code 0 and 31

.option method=gear reltol=1e-4

* supply through 0.1 ohm, because an ideal source stalls the time step at the tap edges
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1

* the dll idles with its clock held low and its controller released, so that only its bias
* circuit works: its dtc bias leg drives vn. vp comes from the loop filter's 2 kohm, set by a
* search so that a copy of the line's stage delays a tap by 312.5 ps at the corner.
ibias ibias 0 20u
rbias ibias 0 10meg
xdll 0 vdd ibias idle0 idle1 idle2 idle3 idle4 idle5 idle6 idle7 vn vp vdd 0 dll
.param vpset = {0.52 + 1.6*(vdd - 1.2)}
vvp vp_src 0 {vpset}
rvp vp_src vp 2k
.ic v(xdll.xsync1.s1)=0 v(xdll.xsync2.s1)=0
.ic v(xdll.xdone.m2)=0 v(xdll.xdone.s1)=0
.ic v(xdll.xarm.m1)=0 v(xdll.arm)=0
.ic v(xdll.dn)=0
.ic v(xdll.vctrl)={vpset} v(vp)={vpset}

* the other three dtcs' gates on vn: two series dcdl starving devices and the pulse-width one
xgn1a 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn1b 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn1w 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgn2a 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn2b 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn2w 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgn3a 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn3b 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn3w 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xwvn vn 0 cparasitic c=20f

* line copy, biased as the line is
xlinebias vp vnl vdd 0 dll_line_bias

* line copy: six stages, each node loaded by a tap buffer and the next stage, each tap by
* a dtc input, a second standard tap input and its wire
vline line_src 0 pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rline line_src line_in 50
xst0 line_in n0 vnl vp vdd 0 dll_stage
xst1 n0 n1 vnl vp vdd 0 dll_stage
xst2 n1 n2 vnl vp vdd 0 dll_stage
xst3 n2 n3 vnl vp vdd 0 dll_stage
xst4 n3 n4 vnl vp vdd 0 dll_stage
xtb0 n0 tap0 vdd 0 dll_tapbuf
xtb1 n1 tap1 vdd 0 dll_tapbuf
xtb2 n2 tap2 vdd 0 dll_tapbuf
xtb3 n3 tap3 vdd 0 dll_tapbuf
xtl0 tap0 tl0 vdd 0 dll_inv
xtl1 tap1 tl1 vdd 0 dll_inv
xtl2 tap2 tl2 vdd 0 dll_inv
xtl3 tap3 tl3 vdd 0 dll_inv
xwtap0 tap0 0 cparasitic c=5f
xwtap1 tap1 0 cparasitic c=5f
xwtap2 tap2 0 cparasitic c=5f
xwtap3 tap3 0 cparasitic c=5f

* victim: tap1 at fine code 31, set every frame
rv0 vdd v0 1k
rv1 vdd v1 1k
rv2 vdd v2 1k
rv3 vdd v3 1k
rv4 vdd v4 1k
rv5 vdd v5 1k
rv6 vdd v6 1k
rv7 vdd v7 1k
xvictim tap0 tap1 v0 v1 v2 v3 v4 v5 v6 v7 vn vp setb1 rst1 vdd 0 dtc

* neighbour on tap2, one frame off and one firing, at fine code 0 and then 31. both dtcs set,
* so the latch stays high and only the bias couples them. bits change while taps 2 and 3 are low
* frame   0   1   2   3   4   5   6   7
* e       0   1   0   1   0   1   0   1
* k       0   0   0  31   0   0   0  31
va0 a0 0 pwl(0 0 8.25n 0 8.3n {vdd} 10.75n {vdd} 10.8n 0 18.25n 0 18.3n {vdd})
ra0 a0 k0 1k
ra1 a0 k1 1k
ra2 a0 k2 1k
ra3 a0 k3 1k
ra4 a0 k4 1k
rk5 0 k5 1k
rk6 vdd k6 1k
va7 a7 0 pulse(0 {vdd} 3.3n 50p 50p 2.45n 5n)
rk7 a7 k7 1k
xneighbour tap2 tap3 k0 k1 k2 k3 k4 k5 k6 k7 vn vp setb2 rst2 vdd 0 dtc

* steering latch, driver and pa gate
xlatch vdd setb1 setb2 vdd 0 rst1 rst2 0 vdd q vdd 0 steer_latch
xwsetb1 setb1 0 cparasitic c=10f
xwrst1 rst1 0 cparasitic c=10f
xwsetb2 setb2 0 cparasitic c=10f
xwrst2 rst2 0 cparasitic c=10f
xdriver q out vdd 0 driver
rpa out pa 20
cpa pa 0 200f
.ic v(q)=0

.control
* vp search: tap2 against tap1 of the line copy, second edge, secant steps from the guess
save tap1 tap2 vdd vp_src
tran 2p 6n 0 5p
meas tran supply find v(vdd) at=0.2n
let half_supply = supply / 2
set half_search = "$&half_supply"
meas tran lead when v(tap1)=$half_search rise=2
meas tran lag when v(tap2)=$half_search rise=2
meas tran start find v(vp_src) at=0.2n
let error = lag - lead - 312.5e-12
set x0 = "$&start"
set e0 = "$&error"
let next = start - 0.02
set x1 = "$&next"
set steps = 0
while $steps < 8
  alterparam vpset = $x1
  reset
  tran 2p 6n 0 5p
  meas tran lead when v(tap1)=$half_search rise=2
  meas tran lag when v(tap2)=$half_search rise=2
  let error = lag - lead - 312.5e-12
  if abs(error) < 0.05e-12
    break
  end
  let next = $x1 - error * ($x1 - $x0) / (error - $e0)
  * at most 0.1 V a step, because the delay bends strongly towards the slow end
  let step_limit = 0.1
  if next > $x1 + step_limit
    let next = $x1 + step_limit
  end
  if next < $x1 - step_limit
    let next = $x1 - step_limit
  end
  set x0 = $x1
  set e0 = "$&error"
  set x1 = "$&next"
  let count = $steps + 1
  set steps = "$&count"
end
let stage_error_ps = error * 1e12
echo "stage_error_ps = $&stage_error_ps"
echo "vp_v = $x1"
alterparam vpset = $x1
reset

save vdd tap1 setb1 vn
tran 1p 21n 0 5p

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2

* victim delay from tap1 in each frame
let delay = vector(8)
let index = 0
while index < 8
  let edge_number = index + 1
  meas tran tap_time when v(tap1)=$&half rise=$&edge_number
  meas tran set_time when v(setb1)=$&half fall=$&edge_number
  let delay[index] = (set_time - tap_time)*1e12
  let index = index + 1
end

* shift in each firing frame against the mean of the quiet frames beside it
let shift0 = delay[1] - (delay[0] + delay[2])/2
let shift31 = delay[3] - (delay[2] + delay[4])/2
let shift0b = delay[5] - (delay[4] + delay[6])/2
let shift31b = delay[7] - delay[6]
let shifts = vector(4)
let shifts[0] = abs(shift0)
let shifts[1] = abs(shift31)
let shifts[2] = abs(shift0b)
let shifts[3] = abs(shift31b)
let kick_ps = vecmax(shifts)
meas tran vn_high max v(vn) from=4n to=21n
meas tran vn_low min v(vn) from=4n to=21n
let vn_swing_mv = (vn_high - vn_low)*1e3

echo "shift_code0_ps = $&shift0"
echo "shift_code31_ps = $&shift31"
echo "kick_ps = $&kick_ps"
echo "vn_swing_mv = $&vn_swing_mv"
rusage totalcputime
.endc
.end
