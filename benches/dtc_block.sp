dtc block: base delay, fine span, pulse width and history of one dtc

.option method=gear reltol=1e-4

* supply through 0.1 ohm, because an ideal source stalls the time step at the tap edges
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1

* taps from sources through 50 ohm with 40 ps edges, as a tap buffer drives them, until the dll
* cell is in the tree. tap_hi is the next tap, 312.5 ps later. each tap also carries the second
* standard tap input that its buffer drives, and its wire.
vlo lo_src 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
rlo lo_src tap_lo 50
vhi hi_src 0 pulse(0 {vdd} 1.3125n 40p 40p 1.21n 2.5n)
rhi hi_src tap_hi 50
xlon lo_load tap_lo 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlop lo_load tap_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhin hi_load tap_hi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhip hi_load tap_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwlo tap_lo 0 cparasitic c=5f
xwhi tap_hi 0 cparasitic c=5f

* vn and vp from a stand-in for the dll bias until the dll cell is in the tree: a diode pair fed
* with the current at which a copy of the line's stage is 312.5 ps at each corner (slow_cold at
* -40 C, fast_hot at 85 C), and 2 pF on each node for the line and the other dtcs
bbias vdd vn i = temper < 0 ? 126u : (temper > 50 ? 86.5u : 90u)
xbn vn vn 0 0 sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbm vp vn 0 0 sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbp vp vp vdd vdd sg13_lv_pmos w=6u l=0.35u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcvn vn 0 cap_cmim w=36u l=36u
xcvp vp vdd cap_cmim w=36u l=36u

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

* the steering latch as the load, its other inputs idle and enabled from the start
xlatch setb vdd vdd vdd rst 0 0 0 vdd q vdd 0 steer_latch
xwsetb setb 0 cparasitic c=10f
xwrst rst 0 cparasitic c=10f
.ic v(q)=0 v(xlatch.qb)={vdd}

.control
save vdd tap_lo setb rst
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
let disabled_pulses = (setb_low lt half) + (rst_high gt half)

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
echo "disabled_pulses = $&disabled_pulses"
echo "misplaced_pulses = $&misplaced_pulses"
rusage totalcputime
.endc
.end
