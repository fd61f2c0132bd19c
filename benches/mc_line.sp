aria-quartet mc_line: tap positions of a copy of the delay line locked to the period

.option method=gear reltol=1e-3

* supply through 0.1 ohm, because an ideal source stalls the time step at the tap edges
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1

* the dll idles with its clock held low and its controller released, so that the deck holds
* the cell that defines the line's subcircuits. vp comes from the loop filter's 2 kohm, set by
* a search so that the line copy delays tap 8 by one period, as the locked loop does.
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

* tap loads: a dtc input, a second standard tap input and the wire on every tap
xla0 tap0 la0 vdd 0 dll_inv
xlb0 tap0 lb0 vdd 0 dll_inv
xla1 tap1 la1 vdd 0 dll_inv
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

.control
* vp search: tap 8 against tap 0, second edge, because the first edge through the empty line
* is slower than the rest. one newton step on the typical slope of 11 ps/mV, then secant steps.
* against reltol=1e-4 and a 5 ps step, reltol=1e-3 and a 10 ps step moved no tap by more
* than 0.1 ps in two samples.
set step = 10p
save tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vp_src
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

* tap positions in the last run of the search
meas tran t1 when v(tap1)=$half rise=2
meas tran t2 when v(tap2)=$half rise=2
meas tran t3 when v(tap3)=$half rise=2
meas tran t4 when v(tap4)=$half rise=2
meas tran t5 when v(tap5)=$half rise=2
meas tran t6 when v(tap6)=$half rise=2
meas tran t7 when v(tap7)=$half rise=2
let position = vector(9)
let position[0] = 0
let position[1] = t1 - first
let position[2] = t2 - first
let position[3] = t3 - first
let position[4] = t4 - first
let position[5] = t5 - first
let position[6] = t6 - first
let position[7] = t7 - first
let position[8] = last - first

* errors against j eighths of the line delay, which the search holds within 1 ps of the
* period, so that its rest does not enter the taps. the midrange of taps 0 to 7 is removed.
let lsb = 2.5e-9 / 256
let tap_error = (position - position[8] / 8 * vector(9)) * 1e12
let taps = tap_error[0,7]
let midrange = (vecmax(taps) + vecmin(taps)) / 2
let tap_inl_lsb = vecmax(abs(taps - midrange)) * 1e-12 / lsb
let line_error_ps = error * 1e12

let tap1_error_ps = tap_error[1]
let tap2_error_ps = tap_error[2]
let tap3_error_ps = tap_error[3]
let tap4_error_ps = tap_error[4]
let tap5_error_ps = tap_error[5]
let tap6_error_ps = tap_error[6]
let tap7_error_ps = tap_error[7]
let tap4_error_lsb = tap4_error_ps * 1e-12 / lsb
let stage_ps = (position[1,8] - position[0,7]) * 1e12
let stage_min_ps = vecmin(stage_ps)
let stage_max_ps = vecmax(stage_ps)

echo "line_error_ps = $&line_error_ps"
echo "vp_v = $used"
echo "tap_inl_lsb = $&tap_inl_lsb"
echo "tap1_error_ps = $&tap1_error_ps"
echo "tap2_error_ps = $&tap2_error_ps"
echo "tap3_error_ps = $&tap3_error_ps"
echo "tap4_error_ps = $&tap4_error_ps"
echo "tap5_error_ps = $&tap5_error_ps"
echo "tap6_error_ps = $&tap6_error_ps"
echo "tap7_error_ps = $&tap7_error_ps"
echo "tap4_error_lsb = $&tap4_error_lsb"
echo "stage_min_ps = $&stage_min_ps"
echo "stage_max_ps = $&stage_max_ps"
rusage totalcputime
.endc
.end
