aria-quartet lock: dll start-up after a supply ramp

.option method=gear reltol=1e-3

* supply ramps from 0 in 10 ns with en low; en rises four reference cycles later
vdd vdd 0 pwl(0 0 10n {vdd})
vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clk_source clk_ref 50
ibias ibias 0 20u
ven en_source 0 pwl(0 0 20n 0 20.05n {vdd})
ren en_source en 1k

xdll clk_ref en ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vn vp vdd 0 dll

* tap loads, on their own supply so that i(vdd) is the dll alone: one standard tap input per tap,
* the dtc's first gate,
* a second on taps 4 and 6 for the code register's clock buffers, and 5 fF of wire on
* every tap
xdn0 ld0 tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp0 ld0 tap0 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn1 ld1 tap1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp1 ld1 tap1 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2 ld2 tap2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp2 ld2 tap2 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn3 ld3 tap3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp3 ld3 tap3 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn4 ld4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp4 ld4 tap4 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn5 ld5 tap5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp5 ld5 tap5 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn6 ld6 tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp6 ld6 tap6 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn7 ld7 tap7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp7 ld7 tap7 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn4 lr4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp4 lr4 tap4 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn6 lr6 tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp6 lr6 tap6 vload vload sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

vload vload 0 pwl(0 0 10n {vdd})

.control
save v(tap0) v(xdll.tap8) v(vdd) i(vdd)
tran 5p 550n
rusage totalcputime

* figures computed here until the bench's post script is wired in
set period = 2.5e-9
meas tran supply find v(vdd) at=540n
let half_supply = supply / 2
set half = "$&half_supply"
meas tran first0 when v(tap0)=$half rise=1 td=20n
let edges = floor((550e-9 - 3e-9 - first0) / $period)
let delays = vector(edges)
let times = vector(edges)
let k = 1
while k <= edges
  meas tran edge0 when v(tap0)=$half rise=$&k td=20n
  meas tran edge8 when v(xdll.tap8)=$half rise=$&k td=20n
  let delays[k-1] = edge8 - edge0
  let times[k-1] = edge0
  let k = k + 1
end
let settled = edges
let k = edges - 1
while k >= 0
  if abs(delays[k] - $period) > 4.9e-12
    break
  end
  let settled = k
  let k = k - 1
end
if settled < edges
  let cycles = floor((times[settled] - 10e-9) / $period + 0.5)
else
  let cycles = 221
end
meas tran supply_current avg i(vdd) from=500n to=550n
let power_mw = -supply_current * supply * 1e3
print cycles power_mw
* end of the deck's own figures

let tap0 = v(tap0)
let tap8 = v(xdll.tap8)
set wr_singlescale
set wr_vecnames
wrdata waves.dat tap0 tap8
.endc
.end
