aria-quartet inl: every fine code on taps 3 and 4 with both levels, every tap at code 0, code 31 after 63

.include cells/aria_quartet.sp
* gmin stepping fails on this deck. source stepping finds the operating point at every corner
* with klu, also after the search's resets, where sparse 1.3 failed at slow_cold.
.option method=gear reltol=1e-3 gminsteps=0 klu

* supply, clock through 50 ohm with 50 ps edges, bias sink, enable
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.975n 50p 50p 1.2n 2.5n)
rclk clk_source clk_ref 50
ibias ibias 0 20u
rbias ibias 0 10meg
ven en_source 0 {vdd}
ren en_source en 1k

xcore clk_ref en ibias w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 tap4 tap6 out vdd 0 aria_quartet_core

* second load on taps 4 and 6: the first stage of the code register's clock buffer
xclk4n clk4_b tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclk4p clk4_b tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk6n clk6_b tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclk6p clk6_b tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dtc words from sources through 1 kohm with 50 ps edges
aword [word0_d word1_d word2_d word3_d word4_d word5_d word6_d word7_d word8_d word9_d word10_d word11_d word12_d word13_d word14_d word15_d word16_d word17_d word18_d word19_d word20_d word21_d word22_d word23_d word24_d word25_d word26_d word27_d word28_d word29_d word30_d word31_d] word_source
.model word_source d_source(input_file="$ROOT/tests/cases/inl_words.txt")
aword_level [word0_d word1_d word2_d word3_d word4_d word5_d word6_d word7_d word8_d word9_d word10_d word11_d word12_d word13_d word14_d word15_d word16_d word17_d word18_d word19_d word20_d word21_d word22_d word23_d word24_d word25_d word26_d word27_d word28_d word29_d word30_d word31_d] [word0_s word1_s word2_s word3_s word4_s word5_s word6_s word7_s word8_s word9_s word10_s word11_s word12_s word13_s word14_s word15_s word16_s word17_s word18_s word19_s word20_s word21_s word22_s word23_s word24_s word25_s word26_s word27_s word28_s word29_s word30_s word31_s] word_level
.model word_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
rword0 word0_s w0 1k
rword1 word1_s w1 1k
rword2 word2_s w2 1k
rword3 word3_s w3 1k
rword4 word4_s w4 1k
rword5 word5_s w5 1k
rword6 word6_s w6 1k
rword7 word7_s w7 1k
rword8 word8_s w8 1k
rword9 word9_s w9 1k
rword10 word10_s w10 1k
rword11 word11_s w11 1k
rword12 word12_s w12 1k
rword13 word13_s w13 1k
rword14 word14_s w14 1k
rword15 word15_s w15 1k
rword16 word16_s w16 1k
rword17 word17_s w17 1k
rword18 word18_s w18 1k
rword19 word19_s w19 1k
rword20 word20_s w20 1k
rword21 word21_s w21 1k
rword22 word22_s w22 1k
rword23 word23_s w23 1k
rword24 word24_s w24 1k
rword25 word25_s w25 1k
rword26 word26_s w26 1k
rword27 word27_s w27 1k
rword28 word28_s w28 1k
rword29 word29_s w29 1k
rword30 word30_s w30 1k
rword31 word31_s w31 1k
xwword0 w0 0 cparasitic c=5f
xwword1 w1 0 cparasitic c=5f
xwword2 w2 0 cparasitic c=5f
xwword3 w3 0 cparasitic c=5f
xwword4 w4 0 cparasitic c=5f
xwword5 w5 0 cparasitic c=5f
xwword6 w6 0 cparasitic c=5f
xwword7 w7 0 cparasitic c=5f
xwword8 w8 0 cparasitic c=5f
xwword9 w9 0 cparasitic c=5f
xwword10 w10 0 cparasitic c=5f
xwword11 w11 0 cparasitic c=5f
xwword12 w12 0 cparasitic c=5f
xwword13 w13 0 cparasitic c=5f
xwword14 w14 0 cparasitic c=5f
xwword15 w15 0 cparasitic c=5f
xwword16 w16 0 cparasitic c=5f
xwword17 w17 0 cparasitic c=5f
xwword18 w18 0 cparasitic c=5f
xwword19 w19 0 cparasitic c=5f
xwword20 w20 0 cparasitic c=5f
xwword21 w21 0 cparasitic c=5f
xwword22 w22 0 cparasitic c=5f
xwword23 w23 0 cparasitic c=5f
xwword24 w24 0 cparasitic c=5f
xwword25 w25 0 cparasitic c=5f
xwword26 w26 0 cparasitic c=5f
xwword27 w27 0 cparasitic c=5f
xwword28 w28 0 cparasitic c=5f
xwword29 w29 0 cparasitic c=5f
xwword30 w30 0 cparasitic c=5f
xwword31 w31 0 cparasitic c=5f

* pa gate
rpa out pa 20
cpa pa 0 200f

* preset start: controller released, tap 0 flip-flop not armed, line empty, filter at vpreset
.param vpreset = {0.52 + 1.6*(vdd - 1.2)}
.ic v(xcore.xdll.xsync1.s1)=0 v(xcore.xdll.xsync2.s1)=0
.ic v(xcore.xdll.xdone.m2)=0 v(xcore.xdll.xdone.s1)=0
.ic v(xcore.xdll.xarm.m1)=0 v(xcore.xdll.arm)=0
.ic v(xcore.xdll.dn)=0
.ic v(xcore.xdll.vctrl)={vpreset}
.ic v(xcore.vp)={vpreset}
.ic v(xcore.q)=0

.control
* line-delay search for vpreset: tap 8 edge 1 minus tap 0 edge 1 against the period,
* because the first edge through the empty line runs about 18 ps slower than the rest;
* secant steps from the netlist's guess, at most six
set period = 2.5e-9
save v(xcore.tap0) v(xcore.xdll.tap8) v(xcore.xdll.vctrl) v(vdd)
tran 5p 7.5n
meas tran supply find v(vdd) at=0
let half_supply = supply / 2
set half = "$&half_supply"
set top = "$&supply"
meas tran first0 when v(xcore.tap0)=$half rise=2
let first8 = 0
meas tran first8 when v(xcore.xdll.tap8)=$half rise=2
meas tran start find v(xcore.xdll.vctrl) at=0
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
  meas tran first0 when v(xcore.tap0)=$half rise=2
  meas tran first8 when v(xcore.xdll.tap8)=$half rise=2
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

save v(xcore.tap0) v(xcore.xdll.tap8) v(pa)
tran 5p 198n 0 5p
rusage totalcputime

let tap0 = v(xcore.tap0)
let tap8 = v(xcore.xdll.tap8)
let pa = v(pa)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.dat tap0 tap8 pa
.endc
.end
