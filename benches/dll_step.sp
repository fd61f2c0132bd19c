aria-quartet dll_step: line delay after a 20 ps step of the reference period, from a preset start

.option method=gear reltol=1e-3

* reference clock through 50 ohm (2.5 ns, then 2.52 ns from 65.5 ns), bias sink, enable
vdd vdd 0 {vdd}
.include $ROOT/tests/cases/dll_step_clock.inc
rclk clk_source clk_ref 50
ibias ibias 0 20u
ven en_source 0 {vdd}
ren en_source en 1k

xdll clk_ref en ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vn vp vdd 0 dll

* tap loads: one standard tap input per tap,
* the dtc's first gate, a second on taps 4 and 6 for the code register's clock
* buffers, and 5 fF of wire on every tap
xdn0 ld0 tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp0 ld0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn1 ld1 tap1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp1 ld1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2 ld2 tap2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp2 ld2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn3 ld3 tap3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp3 ld3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn4 ld4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp4 ld4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn5 ld5 tap5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp5 ld5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn6 ld6 tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp6 ld6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn7 ld7 tap7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp7 ld7 tap7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn4 lr4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp4 lr4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn6 lr6 tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp6 lr6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw0 tap0 0 cparasitic c=5f
xw1 tap1 0 cparasitic c=5f
xw2 tap2 0 cparasitic c=5f
xw3 tap3 0 cparasitic c=5f
xw4 tap4 0 cparasitic c=5f
xw5 tap5 0 cparasitic c=5f
xw6 tap6 0 cparasitic c=5f
xw7 tap7 0 cparasitic c=5f

* dcdl gates on vn, as in each dtc: two series starving devices of 24 um by 0.5 um
* and the pulse-width starving device (the dtc leaves vp unloaded)
xgn0a 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn0b 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn0w 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgn1a 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn1b 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn1w 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgn2a 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn2b 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn2w 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgn3a 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn3b 0 vn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xgn3w 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* preset start: controller released, tap 0 flip-flop not yet armed, both pfd flip-flops
* reset, line empty (clk_ref low), filter at vpreset
.param vpreset = {0.52 + 1.6*(vdd - 1.2)}
.ic v(xdll.xsync1.s1)=0 v(xdll.xsync2.s1)=0
.ic v(xdll.xdone.m2)=0 v(xdll.xdone.s1)=0
.ic v(xdll.xarm.m1)=0 v(xdll.arm)=0
.ic v(xdll.dn)=0
.ic v(xdll.vctrl)={vpreset} v(vp)={vpreset}

.control
set period = 2.5e-9

* line-delay search for vpreset: tap 8 edge 1 minus tap 0 edge 1 against the period,
* because the first edge through the empty line runs about 18 ps slower than the rest;
* secant steps from the netlist's guess, at most six
save v(tap0) v(xdll.tap8) v(xdll.vctrl) v(vdd)
tran 5p 7n
meas tran supply find v(vdd) at=0
set top = "$&supply"
let half_supply = supply / 2
set half = "$&half_supply"
meas tran first0 when v(tap0)=$half rise=2
let first8 = 0
meas tran first8 when v(xdll.tap8)=$half rise=2
meas tran start find v(xdll.vctrl) at=0

* a guess that leaves tap 8 beyond the window steps down by 0.1 V, at most three times
set tries = 0
while first8 < 1e-12
  if $tries > 2
    echo "preset search: tap 8 edge 1 not within the search window, run stopped"
    quit 1
  end
  let lower = start - 0.1
  set x_lower = "$&lower"
  alterparam vpreset = $x_lower
  reset
  tran 5p 7n
  meas tran first0 when v(tap0)=$half rise=2
  let first8 = 0
  meas tran first8 when v(xdll.tap8)=$half rise=2
  meas tran start find v(xdll.vctrl) at=0
  let count = $tries + 1
  set tries = "$&count"
end
let error = first8 - first0 - $period
set x0 = "$&start"
set e0 = "$&error"
let next = start + 0.01
set x1 = "$&next"
set steps = 0
while $steps < 6
  alterparam vpreset = $x1
  reset
  tran 5p 7n
  meas tran first0 when v(tap0)=$half rise=2
  meas tran first8 when v(xdll.tap8)=$half rise=2
  let error = first8 - first0 - $period
  echo "search step $steps vpreset $x1 error $&error"
  if abs(error) < 0.2e-12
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
  if next < 0
    let next = 0
  end
  if next > $top
    let next = $top
  end
  set x0 = $x1
  set e0 = "$&error"
  set x1 = "$&next"
  let count = $steps + 1
  set steps = "$&count"
end
alterparam vpreset = $x1
reset
* end of the search

save v(tap0) v(xdll.tap8) v(xdll.vctrl)
tran 5p 137n
rusage totalcputime

* figures computed here until the bench's post script is wired in
let delays = vector(50)
let k = 1
while k <= 50
  meas tran edge0 when v(tap0)=$half rise=$&k
  meas tran edge8 when v(xdll.tap8)=$half rise=$&k
  let delays[k-1] = edge8 - edge0
  let k = k + 1
end
* the second pair: the first runs through the empty line
let preset_error_ps = (delays[1] - $period) * 1e12
let before = mean(delays[21,25])
let after = mean(delays[45,49])
let peak = vecmax(delays[26,49])
let overshoot_pct = 100 * (peak - after) / (after - before)
print preset_error_ps overshoot_pct
* end of the deck's own figures

let tap0 = v(tap0)
let tap8 = v(xdll.tap8)
set wr_singlescale
set wr_vecnames
wrdata waves.dat tap0 tap8
.endc
.end
