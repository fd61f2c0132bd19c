dtc block: base delay, fine span, pulse width and history of one dtc

.option method=gear reltol=1e-4 klu
* klu, because with the sense pmos widened from 3 um the default solver lost the operating
* point of the search's first run at slow_cold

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

* code word through 1 kohm with 50 ps edges, changed 1.45 ns after tap_lo while the latch is closed
* frame   0   1   2   3   4   5   6   7
* e       1   1   1   1   1   1   1   0
* l       1   0   1   1   1   1   0   1
* k       0   0  31  31  63  31  31   0
vc0 s0 0 pwl(0 0 4.95n 0 5n {vdd} 17.45n {vdd} 17.5n 0)
vc1 s1 0 pwl(0 0 4.95n 0 5n {vdd} 17.45n {vdd} 17.5n 0)
vc2 s2 0 pwl(0 0 4.95n 0 5n {vdd} 17.45n {vdd} 17.5n 0)
vc3 s3 0 pwl(0 0 4.95n 0 5n {vdd} 17.45n {vdd} 17.5n 0)
vc4 s4 0 pwl(0 0 4.95n 0 5n {vdd} 17.45n {vdd} 17.5n 0)
vc5 s5 0 pwl(0 0 9.95n 0 10n {vdd} 12.45n {vdd} 12.5n 0)
vc6 s6 0 pwl(0 {vdd} 2.45n {vdd} 2.5n 0 4.95n 0 5n {vdd} 14.95n {vdd} 15n 0 17.45n 0 17.5n {vdd})
vc7 s7 0 pwl(0 {vdd} 17.45n {vdd} 17.5n 0)
rc0 s0 c0 1k
rc1 s1 c1 1k
rc2 s2 c2 1k
rc3 s3 c3 1k
rc4 s4 c4 1k
rc5 s5 c5 1k
rc6 s6 c6 1k
rc7 s7 c7 1k

xdtc tap_lo tap_hi c0 c1 c2 c3 c4 c5 c6 c7 vn vp setb rst vdd 0 dtc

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

save vdd tap_lo setb rst pa
tran 1p 21n 0 5p

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2

* tap_lo rising edges, one a frame
meas tran t0 when v(tap_lo)=$&half rise=1
meas tran t1 when v(tap_lo)=$&half rise=2
meas tran t2 when v(tap_lo)=$&half rise=3
meas tran t3 when v(tap_lo)=$&half rise=4
meas tran t4 when v(tap_lo)=$&half rise=5
meas tran t5 when v(tap_lo)=$&half rise=6
meas tran t6 when v(tap_lo)=$&half rise=7
meas tran t7 when v(tap_lo)=$&half rise=8

* setb fires in frames 0, 2, 3, 4 and 5, rst in frames 1 and 6
meas tran sf0 when v(setb)=$&half fall=1
meas tran sr0 when v(setb)=$&half rise=1
meas tran sf2 when v(setb)=$&half fall=2
meas tran sr2 when v(setb)=$&half rise=2
meas tran sf3 when v(setb)=$&half fall=3
meas tran sr3 when v(setb)=$&half rise=3
meas tran sf4 when v(setb)=$&half fall=4
meas tran sr4 when v(setb)=$&half rise=4
meas tran sf5 when v(setb)=$&half fall=5
meas tran sr5 when v(setb)=$&half rise=5
meas tran rr1 when v(rst)=$&half rise=1
meas tran rf1 when v(rst)=$&half fall=1
meas tran rr6 when v(rst)=$&half rise=2
meas tran rf6 when v(rst)=$&half fall=2

* frame 7 has e low and must stay quiet on both outputs
let quiet_start = t7
let quiet_end = t7 + 2.4e-9
meas tran setb_low min v(setb) from=$&quiet_start to=$&quiet_end
meas tran rst_high max v(rst) from=$&quiet_start to=$&quiet_end

* delays in ps
let set0 = (sf0 - t0)*1e12
let rst0 = (rr1 - t1)*1e12
let set31 = (sf3 - t3)*1e12
let set31_after_change = (sf2 - t2)*1e12
let set31_after_63 = (sf5 - t5)*1e12
let rst31 = (rr6 - t6)*1e12
let width = vector(7)
let width[0] = (sr0 - sf0)*1e12
let width[1] = (rf1 - rr1)*1e12
let width[2] = (sr2 - sf2)*1e12
let width[3] = (sr3 - sf3)*1e12
let width[4] = (sr4 - sf4)*1e12
let width[5] = (sr5 - sf5)*1e12
let width[6] = (rf6 - rr6)*1e12

let base = vector(2)
let base[0] = set0
let base[1] = rst0
let base_delay_ns = vecmax(base)/1000
let span_ps = set31 - set0
let span_rst_ps = rst31 - rst0
let span_after_change_ps = set31_after_change - set0
let pulse_min_ps = vecmin(width)
let pulse_max_ps = vecmax(width)
let history_ps = set31_after_63 - set31
let skew_ps = rst0 - set0

* whole pulse path, tap to pa gate at code 0: falling edge (reset) against rising edge (set)
meas tran pa_rise when v(pa)=$&half rise=1
meas tran pa_fall when v(pa)=$&half fall=1
let path_rise_ps = (pa_rise - t0)*1e12
let path_fall_ps = (pa_fall - t1)*1e12
let path_skew_ps = path_fall_ps - path_rise_ps
let change_error_ps = span_after_change_ps - span_ps
let disabled_pulses = (setb_low lt half) + (rst_high gt half)

* the same at code 31: rising in frame 2, the first firing after code 0, falling in frame 6
meas tran pa_rise31 when v(pa)=$&half rise=2
meas tran pa_fall31 when v(pa)=$&half fall=2
let path_skew31_ps = ((pa_fall31 - t6) - (pa_rise31 - t2))*1e12
echo "path_skew31_ps = $&path_skew31_ps"

* every pulse must start in its own frame, within 1.5 ns of its tap
let starts = vector(7)
let starts[0] = sf0 - t0
let starts[1] = rr1 - t1
let starts[2] = sf2 - t2
let starts[3] = sf3 - t3
let starts[4] = sf4 - t4
let starts[5] = sf5 - t5
let starts[6] = rr6 - t6
let misplaced = (starts lt 0) + (starts gt 1.5e-9)
let misplaced_pulses = mean(misplaced)*length(misplaced)

echo "base_delay_ns = $&base_delay_ns"
echo "span_ps = $&span_ps"
echo "span_rst_ps = $&span_rst_ps"
echo "span_after_change_ps = $&span_after_change_ps"
echo "pulse_min_ps = $&pulse_min_ps"
echo "pulse_max_ps = $&pulse_max_ps"
echo "history_ps = $&history_ps"
echo "skew_ps = $&skew_ps"
echo "path_rise_ps = $&path_rise_ps"
echo "path_fall_ps = $&path_fall_ps"
echo "path_skew_ps = $&path_skew_ps"
echo "change_error_ps = $&change_error_ps"
echo "disabled_pulses = $&disabled_pulses"
echo "misplaced_pulses = $&misplaced_pulses"
rusage totalcputime
.endc
.end
