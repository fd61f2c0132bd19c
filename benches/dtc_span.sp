dtc_span: drawn dtc alone, fine span from code 0 to code 31 on the dll's own bias

.option method=gear reltol=1e-4 klu

.include $ROOT/cells/dll.sp
.include $ROOT/cells/steer_latch.sp
.include $ROOT/cells/driver.sp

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

* line copy: four stages, each node loaded by a tap buffer and the next stage. taps 1 and 2
* of the copy feed the dtc, each also driving a second standard tap input and its wire, and
* set vp in the search.
vline line_src 0 pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rline line_src line_in 50
xst0 line_in n0 vnl vp vdd 0 dll_stage
xst1 n0 n1 vnl vp vdd 0 dll_stage
xst2 n1 n2 vnl vp vdd 0 dll_stage
xst3 n2 n3 vnl vp vdd 0 dll_stage
xtb0 n0 tap0 vdd 0 dll_tapbuf
xtb1 n1 tap_lo vdd 0 dll_tapbuf
xtb2 n2 tap_hi vdd 0 dll_tapbuf
xtl0a tap0 tl0a vdd 0 dll_inv
xtl0b tap0 tl0b vdd 0 dll_inv
xtl1 tap_lo tl1 vdd 0 dll_inv
xtl2 tap_hi tl2 vdd 0 dll_inv
xwtap0 tap0 0 cparasitic c=5f
xwtap_lo tap_lo 0 cparasitic c=5f
xwtap_hi tap_hi 0 cparasitic c=5f

* code word through 1 kohm with 50 ps edges, each frame's word applied 1.45 ns after tap_lo
* frame   0   1   2   3   4
* e       1   1   1   1   1
* l       1   0   1   0   1
* k       0   0   0  31  31
vc0 s0 0 pwl(0 0 7.45n 0 7.5n {vdd})
vc1 s1 0 pwl(0 0 7.45n 0 7.5n {vdd})
vc2 s2 0 pwl(0 0 7.45n 0 7.5n {vdd})
vc3 s3 0 pwl(0 0 7.45n 0 7.5n {vdd})
vc4 s4 0 pwl(0 0 7.45n 0 7.5n {vdd})
vc5 s5 0 0
vc6 s6 0 pwl(0 {vdd} 2.45n {vdd} 2.5n 0 4.95n 0 5n {vdd} 7.45n {vdd} 7.5n 0 9.95n 0 10n {vdd})
vc7 s7 0 {vdd}
rc0 s0 c0 1k
rc1 s1 c1 1k
rc2 s2 c2 1k
rc3 s3 c3 1k
rc4 s4 c4 1k
rc5 s5 c5 1k
rc6 s6 c6 1k
rc7 s7 c7 1k

xdtc tap_lo tap_hi c0 c1 c2 c3 c4 c5 c6 c7 vn vp setb rst vdd 0 dtc
* the code latches start at frame 0's word, set on their low nodes, and the options set klu,
* because without both the vp search lost its operating point at slow_cold
.ic v(xdtc.xlatch0.store)=0 v(xdtc.xlatch1.store)=0 v(xdtc.xlatch2.store)=0 v(xdtc.xlatch3.store)=0
.ic v(xdtc.xlatch4.store)=0 v(xdtc.xlatch5.store)=0 v(xdtc.level_b)=0 v(xdtc.e_b)=0

* the steering latch, driver and pa gate as the load, the latch's other inputs idle and
* enabled from the start
xlatch setb vdd vdd vdd rst 0 0 0 vdd q vdd 0 steer_latch
xwsetb setb 0 cparasitic c=10f
xwrst rst 0 cparasitic c=10f
xdriver q out vdd 0 driver
rpa out pa 20
cpa pa 0 200f
.ic v(q)=0

.control
* vp search: tap_hi against tap_lo of the line copy, second edge, secant steps from the guess
save tap_lo tap_hi vdd vp_src
tran 2p 6n 0 5p
meas tran supply find v(vdd) at=0.2n
let half_supply = supply / 2
set half_search = "$&half_supply"
meas tran lead when v(tap_lo)=$half_search rise=2
meas tran lag when v(tap_hi)=$half_search rise=2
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
  meas tran lead when v(tap_lo)=$half_search rise=2
  meas tran lag when v(tap_hi)=$half_search rise=2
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

save vdd tap_lo setb rst
tran 1p 13.5n 0 5p

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2

* tap_lo rising edges, one a frame
meas tran t1 when v(tap_lo)=$&half rise=2
meas tran t2 when v(tap_lo)=$&half rise=3
meas tran t3 when v(tap_lo)=$&half rise=4
meas tran t4 when v(tap_lo)=$&half rise=5

* set edges at code 0 (frame 2) and code 31 (frame 4), each after a frame of the same code
meas tran set0 when v(setb)=$&half fall=2
meas tran set31 when v(setb)=$&half fall=3
meas tran rst0 when v(rst)=$&half rise=1
meas tran rst31 when v(rst)=$&half rise=2

let delay0_ps = (set0 - t2)*1e12
let delay31_ps = (set31 - t4)*1e12
let span_ps = delay31_ps - delay0_ps
* frame 3 is the first firing after the code change
let span_rst_ps = ((rst31 - t3) - (rst0 - t1))*1e12

echo "delay0_ps = $&delay0_ps"
echo "delay31_ps = $&delay31_ps"
echo "span_ps = $&span_ps"
echo "span_rst_ps = $&span_rst_ps"
rusage totalcputime
.endc
.end
