aria-quartet carrier: 8 samples at 2 pi, a short ramp and 10 samples at 3.5 pi, whole front end with the solver

.include cells/aria_quartet.sp
.include benches/solver_cosim.inc
.model solver_dphi_source d_source(input_file="$ROOT/tests/cases/carrier_dphi.txt")
* gmin stepping fails on this deck. source stepping finds the operating point at every corner
* with klu, also after the search's resets, where sparse 1.3 failed at slow_cold.
* each source step may take 200 newton iterations (itl2). at slow_cold source stepping still fails
* at a few filter presets (4 of 51 on the netlists of commit e1377c4), which differ from netlist
* to netlist. the cause is not found.
.option method=gear reltol=1e-3 gminsteps=0 klu itl2=200

* supply, clock through 50 ohm with 50 ps edges, bias sink, enable and solver reset
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.975n 50p 50p 1.2n 2.5n)
rclk clk_source clk_ref 50
ibias ibias 0 20u
rbias ibias 0 10meg
ven en_source 0 {vdd}
ren en_source en 1k
* the solver stays in reset through the preset search, so that each search run starts
* with the code bridges low; a bridge held at the supply stops source stepping at slow_cold
.param solver_release = 100n
vrst rst_source 0 pwl(0 0 {solver_release - 0.025n} 0 {solver_release + 0.025n} {vdd})
rrst rst_source solver_rst_n 1k

xtop clk_ref en ibias code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27 code28 code29 code30 code31 out vdd 0 aria_quartet

* pa gate
rpa out pa 20
cpa pa 0 200f

* preset start: controller released, tap 0 flip-flop not armed, line empty, filter at vpreset
.param vpreset = {0.52 + 1.6*(vdd - 1.2)}
.ic v(xtop.xcore.xdll.xsync1.s1)=0 v(xtop.xcore.xdll.xsync2.s1)=0
.ic v(xtop.xcore.xdll.xdone.m2)=0 v(xtop.xcore.xdll.xdone.s1)=0
.ic v(xtop.xcore.xdll.xarm.m1)=0 v(xtop.xcore.xdll.arm)=0
.ic v(xtop.xcore.xdll.dn)=0
.ic v(xtop.xcore.xdll.vctrl)={vpreset}
.ic v(xtop.xcore.vp)={vpreset}
.ic v(xtop.xcore.q)=0
* code register outputs start low; without it the operating point leaves the slave latches
* unresolved and falls back to a transient start that drops every .ic
.ic v(xtop.w0)=0 v(xtop.w1)=0 v(xtop.w2)=0 v(xtop.w3)=0
.ic v(xtop.w4)=0 v(xtop.w5)=0 v(xtop.w6)=0 v(xtop.w7)=0
.ic v(xtop.w8)=0 v(xtop.w9)=0 v(xtop.w10)=0 v(xtop.w11)=0
.ic v(xtop.w12)=0 v(xtop.w13)=0 v(xtop.w14)=0 v(xtop.w15)=0
.ic v(xtop.w16)=0 v(xtop.w17)=0 v(xtop.w18)=0 v(xtop.w19)=0
.ic v(xtop.w20)=0 v(xtop.w21)=0 v(xtop.w22)=0 v(xtop.w23)=0
.ic v(xtop.w24)=0 v(xtop.w25)=0 v(xtop.w26)=0 v(xtop.w27)=0
.ic v(xtop.w28)=0 v(xtop.w29)=0 v(xtop.w30)=0 v(xtop.w31)=0
.ic v(xtop.xregister.early16)=0 v(xtop.xregister.early17)=0 v(xtop.xregister.early18)=0 v(xtop.xregister.early19)=0
.ic v(xtop.xregister.early20)=0 v(xtop.xregister.early21)=0 v(xtop.xregister.early22)=0 v(xtop.xregister.early23)=0
.ic v(xtop.xregister.early24)=0 v(xtop.xregister.early25)=0 v(xtop.xregister.early26)=0 v(xtop.xregister.early27)=0
.ic v(xtop.xregister.early28)=0 v(xtop.xregister.early29)=0 v(xtop.xregister.early30)=0 v(xtop.xregister.early31)=0

.control
* line-delay search for vpreset: tap 8 edge 1 minus tap 0 edge 1 against the period,
* because the first edge through the empty line runs about 18 ps slower than the rest;
* secant steps from the netlist's guess, at most six
set period = 2.5e-9
save v(xtop.xcore.tap0) v(xtop.xcore.xdll.tap8) v(xtop.xcore.xdll.vctrl) v(vdd)
tran 5p 7.5n
meas tran supply find v(vdd) at=0
let half_supply = supply / 2
set half = "$&half_supply"
set top = "$&supply"
meas tran first0 when v(xtop.xcore.tap0)=$half rise=2
let first8 = 0
meas tran first8 when v(xtop.xcore.xdll.tap8)=$half rise=2
meas tran start find v(xtop.xcore.xdll.vctrl) at=0
* stop at once when the line is too slow for the search window: the run has no preset
if first8 < 1e-12
  echo "preset search: tap 8 edge 1 not within the search window, run stopped"
  quit 1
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
  tran 5p 7.5n
  meas tran first0 when v(xtop.xcore.tap0)=$half rise=2
  meas tran first8 when v(xtop.xcore.xdll.tap8)=$half rise=2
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
alterparam solver_release = 2.25n
reset
* end of the search

save v(xtop.xcore.tap0) v(xtop.xcore.xdll.tap8) v(pa) i(vdd) v(xtop.tap6) v(xtop.xcore.setb0) v(xtop.xcore.rst0) v(xtop.xcore.xdtc0.open) v(xtop.xcore.setb1) v(xtop.xcore.rst1) v(xtop.xcore.xdtc1.open) v(xtop.xcore.setb2) v(xtop.xcore.rst2) v(xtop.xcore.xdtc2.open) v(xtop.xcore.setb3) v(xtop.xcore.rst3) v(xtop.xcore.xdtc3.open) v(xtop.w0) v(xtop.w1) v(xtop.w2) v(xtop.w3) v(xtop.w4) v(xtop.w5) v(xtop.w6) v(xtop.w7) v(xtop.w8) v(xtop.w9) v(xtop.w10) v(xtop.w11) v(xtop.w12) v(xtop.w13) v(xtop.w14) v(xtop.w15) v(xtop.w16) v(xtop.w17) v(xtop.w18) v(xtop.w19) v(xtop.w20) v(xtop.w21) v(xtop.w22) v(xtop.w23) v(xtop.w24) v(xtop.w25) v(xtop.w26) v(xtop.w27) v(xtop.w28) v(xtop.w29) v(xtop.w30) v(xtop.w31)
tran 5p 84n 0 5p
rusage totalcputime

let tap0 = v(xtop.xcore.tap0)
let tap8 = v(xtop.xcore.xdll.tap8)
let pa = v(pa)
let ivdd = i(vdd)
let tap6 = v(xtop.tap6)
let setb0 = v(xtop.xcore.setb0)
let rst0 = v(xtop.xcore.rst0)
let open0 = v(xtop.xcore.xdtc0.open)
let setb1 = v(xtop.xcore.setb1)
let rst1 = v(xtop.xcore.rst1)
let open1 = v(xtop.xcore.xdtc1.open)
let setb2 = v(xtop.xcore.setb2)
let rst2 = v(xtop.xcore.rst2)
let open2 = v(xtop.xcore.xdtc2.open)
let setb3 = v(xtop.xcore.setb3)
let rst3 = v(xtop.xcore.rst3)
let open3 = v(xtop.xcore.xdtc3.open)
let w0 = v(xtop.w0)
let w1 = v(xtop.w1)
let w2 = v(xtop.w2)
let w3 = v(xtop.w3)
let w4 = v(xtop.w4)
let w5 = v(xtop.w5)
let w6 = v(xtop.w6)
let w7 = v(xtop.w7)
let w8 = v(xtop.w8)
let w9 = v(xtop.w9)
let w10 = v(xtop.w10)
let w11 = v(xtop.w11)
let w12 = v(xtop.w12)
let w13 = v(xtop.w13)
let w14 = v(xtop.w14)
let w15 = v(xtop.w15)
let w16 = v(xtop.w16)
let w17 = v(xtop.w17)
let w18 = v(xtop.w18)
let w19 = v(xtop.w19)
let w20 = v(xtop.w20)
let w21 = v(xtop.w21)
let w22 = v(xtop.w22)
let w23 = v(xtop.w23)
let w24 = v(xtop.w24)
let w25 = v(xtop.w25)
let w26 = v(xtop.w26)
let w27 = v(xtop.w27)
let w28 = v(xtop.w28)
let w29 = v(xtop.w29)
let w30 = v(xtop.w30)
let w31 = v(xtop.w31)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.dat tap0 tap8 pa ivdd tap6 setb0 rst0 open0 setb1 rst1 open1 setb2 rst2 open2 setb3 rst3 open3 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
.endc
.end
