aria-quartet mc_dcdl: fine steps and span of one dtc on taps 0 and 1 of a line copy locked to the period

.option method=gear reltol=1e-3

* supply through 0.1 ohm, because an ideal source stalls the time step at the tap edges
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1

* the dll idles with its clock held low and its controller released, so that only its bias
* circuit works: its dtc bias leg drives vn. vp comes from the loop filter's 2 kohm, set by a
* search so that the line copy delays tap 8 by one period, as the locked loop does. the whole
* line is copied because the loop sets vp, and through it vn, from the mean of eight stages.
ibias ibias 0 20u
rbias ibias 0 10meg
xdll 0 vdd ibias idle0 idle1 idle2 idle3 idle4 idle5 idle6 idle7 vn vp vdd 0 dll
.param vpset = {0.51 + 1.6*(vdd - 1.2)}
vvp vp_src 0 {vpset}
rvp vp_src vp 2k
.ic v(xdll.xsync1.s1)=0 v(xdll.xsync2.s1)=0
.ic v(xdll.xdone.m2)=0 v(xdll.xdone.s1)=0
.ic v(xdll.xarm.m1)=0 v(xdll.arm)=0
.ic v(xdll.dn)=0
.ic v(xdll.vctrl)={vpset} v(vp)={vpset}

* line bias
xlinebias vp vnl vdd 0 dll_line_bias

* reference through 50 ohm with 50 ps edges
vline line_src 0 pulse(0 {vdd} 0.1n 50p 50p 1.2n 2.5n)
rline line_src line_in 50

* line copy: stage 0 shapes node 0, node 8 drives the dummy stage
xs0 line_in n0 vnl vp vdd 0 dll_stage
xs1 n0 n1 vnl vp vdd 0 dll_stage
xs2 n1 n2 vnl vp vdd 0 dll_stage
xs3 n2 n3 vnl vp vdd 0 dll_stage
xs4 n3 n4 vnl vp vdd 0 dll_stage
xs5 n4 n5 vnl vp vdd 0 dll_stage
xs6 n5 n6 vnl vp vdd 0 dll_stage
xs7 n6 n7 vnl vp vdd 0 dll_stage
xs8 n7 n8 vnl vp vdd 0 dll_stage
xsd1 n8 nd1 vnl vp vdd 0 dll_starve
xmcd 0 nd1 0 0 sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xsd2 nd1 nd2 vnl vp vdd 0 dll_starve

* tap buffers
xb0 n0 tap0 vdd 0 dll_tapbuf
xb1 n1 tap1 vdd 0 dll_tapbuf
xb2 n2 tap2 vdd 0 dll_tapbuf
xb3 n3 tap3 vdd 0 dll_tapbuf
xb4 n4 tap4 vdd 0 dll_tapbuf
xb5 n5 tap5 vdd 0 dll_tapbuf
xb6 n6 tap6 vdd 0 dll_tapbuf
xb7 n7 tap7 vdd 0 dll_tapbuf
xb8 n8 tap8 vdd 0 dll_tapbuf

* tap loads: a dtc input (the dtc itself on taps 0 and 1), a second standard tap input and
* the wire on every tap
xlb0 tap0 lb0 vdd 0 dll_inv
xlb1 tap1 lb1 vdd 0 dll_inv
xla2 tap2 la2 vdd 0 dll_inv
xlb2 tap2 lb2 vdd 0 dll_inv
xla3 tap3 la3 vdd 0 dll_inv
xlb3 tap3 lb3 vdd 0 dll_inv
xla4 tap4 la4 vdd 0 dll_inv
xlb4 tap4 lb4 vdd 0 dll_inv
xla5 tap5 la5 vdd 0 dll_inv
xlb5 tap5 lb5 vdd 0 dll_inv
xla6 tap6 la6 vdd 0 dll_inv
xlb6 tap6 lb6 vdd 0 dll_inv
xla7 tap7 la7 vdd 0 dll_inv
xlb7 tap7 lb7 vdd 0 dll_inv
xla8 tap8 la8 vdd 0 dll_inv
xlb8 tap8 lb8 vdd 0 dll_inv
xw0 tap0 0 cparasitic c=5f
xw1 tap1 0 cparasitic c=5f
xw2 tap2 0 cparasitic c=5f
xw3 tap3 0 cparasitic c=5f
xw4 tap4 0 cparasitic c=5f
xw5 tap5 0 cparasitic c=5f
xw6 tap6 0 cparasitic c=5f
xw7 tap7 0 cparasitic c=5f
xw8 tap8 0 cparasitic c=5f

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

* code word through 1 kohm with 50 ps edges, changed about 0.8 ns before tap 0 while the
* latch is open. frame 0 warms the dcdl node up, and frame 1 is the reference.
* frame   0   1   2   3   4   5   6   7
* k       0   0   1   2   4   8  16  31
* e, l    1   1   1   1   1   1   1   1
vf0 s0 0 pwl(0 0 4.75n 0 4.8n {vdd} 7.25n {vdd} 7.3n 0 17.25n 0 17.3n {vdd})
vf1 s1 0 pwl(0 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 17.25n 0 17.3n {vdd})
vf2 s2 0 pwl(0 0 9.75n 0 9.8n {vdd} 12.25n {vdd} 12.3n 0 17.25n 0 17.3n {vdd})
vf3 s3 0 pwl(0 0 12.25n 0 12.3n {vdd} 14.75n {vdd} 14.8n 0 17.25n 0 17.3n {vdd})
vf4 s4 0 pwl(0 0 14.75n 0 14.8n {vdd})
rc0 s0 c0 1k
rc1 s1 c1 1k
rc2 s2 c2 1k
rc3 s3 c3 1k
rc4 s4 c4 1k
rc5 0 c5 1k
rc6 vdd c6 1k
rc7 vdd c7 1k

xdtc tap0 tap1 c0 c1 c2 c3 c4 c5 c6 c7 vn vp setb rst vdd 0 dtc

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
* vp search: tap 8 against tap 0, second edge, because the first edge through the empty line
* is slower than the rest. one newton step on the typical slope of 11 ps/mV, then secant steps.
* against reltol=1e-4 and a 5 ps step, reltol=1e-3 and a 10 ps step moved the delays by up to
* 1.1 ps and the span by 0.6 ps, alike in two samples, so the spread between samples stands.
set step = 10p
save tap0 tap8 vdd vp_src
tran 2p 6n 0 $step
meas tran supply find v(vdd) at=0.1n
let half_supply = supply / 2
set half = "$&half_supply"
meas tran first when v(tap0)=$half rise=2
meas tran last when v(tap8)=$half rise=2
meas tran start find v(vp_src) at=0.1n
let error = last - first - 2.5e-9
set x0 = "$&start"
set e0 = "$&error"
set used = "$&start"
let next = start - error / 11e-9
set x1 = "$&next"
set steps = 0
while $steps < 6
  if abs(error) < 1e-12
    break
  end
  alterparam vpset = $x1
  reset
  tran 2p 6n 0 $step
  set used = $x1
  let first = 0
  meas tran first when v(tap0)=$half rise=2
  meas tran last when v(tap8)=$half rise=2
  * a failed operating point leaves no edges: step 0.5 mV on and keep the secant's points
  if first < 1e-9
    let next = $x1 + 0.5e-3
    set x1 = "$&next"
    let count = $steps + 1
    set steps = "$&count"
    continue
  end
  let error = last - first - 2.5e-9
  let next = $x1 - error * ($x1 - $x0) / (error - $e0)
  set x0 = $x1
  set e0 = "$&error"
  set x1 = "$&next"
  let count = $steps + 1
  set steps = "$&count"
end

let line_error_ps = error * 1e12
echo "line_error_ps = $&line_error_ps"
echo "vp_v = $used"
alterparam vpset = $used
reset

save tap0 setb
tran 2p 19.2n 0 $step

* tap 0 to the falling edge of setb in frames 1 to 7
let delay = vector(7)
let index = 0
while index < 7
  let edge_number = index + 2
  meas tran tap_time when v(tap0)=$half rise=$&edge_number
  meas tran set_time when v(setb)=$half fall=$&edge_number
  let delay[index] = (set_time - tap_time) * 1e12
  let index = index + 1
end

let lsb_ps = 2500 / 256
let base_ps = delay[0]
let step1_ps = delay[1] - delay[0]
let step2_ps = delay[2] - delay[0]
let step4_ps = delay[3] - delay[0]
let step8_ps = delay[4] - delay[0]
let step16_ps = delay[5] - delay[0]
let span_ps = delay[6] - delay[0]
let span_error_lsb = (span_ps - 302.7) / lsb_ps
let full_ps = delay[6]

echo "base_ps = $&base_ps"
echo "full_ps = $&full_ps"
echo "step1_ps = $&step1_ps"
echo "step2_ps = $&step2_ps"
echo "step4_ps = $&step4_ps"
echo "step8_ps = $&step8_ps"
echo "step16_ps = $&step16_ps"
echo "span_ps = $&span_ps"
echo "span_error_lsb = $&span_error_lsb"
rusage totalcputime
.endc
.end
