.subckt dll_inv in out vdd vss
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dll_inv

.subckt dll_nand2 a b out vdd vss
xmna out a mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb mid b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dll_nand2

* pump switch generators
.subckt dll_nand2f a b out vdd vss
xmna out a mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb mid b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa out a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb out b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dll_nand2f

.subckt dll_invf in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dll_invf

.subckt dll_nor2 a b out vdd vss
xmna out a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb out b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dll_nor2

.subckt dll_tg a b on onb vdd vss
xmn a on b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp a onb b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dll_tg

* static master-slave flip-flop, rising edge of ck; ckb is its complement
.subckt dll_dff d ck ckb q vdd vss
xt1 d m1 ckb ck vdd vss dll_tg
xi1 m1 m2 vdd vss dll_inv
xi2 m2 m3 vdd vss dll_inv
xt2 m3 m1 ck ckb vdd vss dll_tg
xt3 m2 s1 ck ckb vdd vss dll_tg
xi3 s1 q vdd vss dll_inv
xi4 q s3 vdd vss dll_inv
xt4 s3 s1 ckb ck vdd vss dll_tg
.ends dll_dff

* as dll_dff with asynchronous reset (rst high, rstb its complement)
.subckt dll_dffr d ck ckb rst rstb q qb vdd vss
xt1 d m1 ckb ck vdd vss dll_tg
xn1 m1 rstb m2 vdd vss dll_nand2
xi2 m2 m3 vdd vss dll_inv
xt2 m3 m1 ck ckb vdd vss dll_tg
xt3 m2 s1 ck ckb vdd vss dll_tg
xn2 s1 rst q vdd vss dll_nor2
xi4 q qb vdd vss dll_inv
xt4 qb s1 ckb ck vdd vss dll_tg
.ends dll_dffr

* pfd flip-flop with d tied high: its clock input is one standard tap input, and its
* output stage is strong so that the reset path stays short
.subckt dll_pfdff ck rst rstb q qb vdd vss
xc1 ck cb vdd vss dll_inv
xc2 cb cd vdd vss dll_inv
xt1 vdd m1 cb cd vdd vss dll_tg
xn1 m1 rstb m2 vdd vss dll_nand2
xi2 m2 m3 vdd vss dll_inv
xt2 m3 m1 cd cb vdd vss dll_tg
xt3 m2 s1 cd cb vdd vss dll_tg
xmna q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpa qm s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb q rst qm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi4 q s3 vdd vss dll_inv
xt4 s3 s1 cb cd vdd vss dll_tg
xmon qb q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmop qb q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends dll_pfdff

* current-starved inverter, both edges starved
.subckt dll_starve in out vn vp vdd vss
* starving pmos: 4.5 um2 for a stage sigma near 2 ps, and the line under 2 ns at
* slow_cold with vp at ground
xmps np vp vdd vdd sg13_lv_pmos w=18u l=0.25u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
* switches wide enough that the starving devices set the delay at slow_cold
xmpw out in np vdd sg13_lv_pmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
xmnw out in nn vss sg13_lv_nmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u
* starving nmos: 4.5 um2, four times the vn replica diode
xmns nn vn vss vss sg13_lv_nmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
.ends dll_starve

* one delay stage; mos loads bring each starved node to about 60 fF
.subckt dll_stage in out vn vp vdd vss
x1 in mid vn vp vdd vss dll_starve
* inner node: larger by the tap buffer input that the outer node carries
xmc1 vss mid vss vss sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
x2 mid out vn vp vdd vss dll_starve
xmc2 vss out vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends dll_stage

* first stage a standard input, so that every line node sees the same load
.subckt dll_tapbuf in out vdd vss
x1 in mid vdd vss dll_inv
* drives two standard tap inputs and 5 fF of wire with edges near 40 ps
xmn out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dll_tapbuf


* line bias: nmos diode fed by a quarter-size replica of the starving pmos; its current
* keeps the vnl pole near 2 ns with the line's twenty starving gates
.subckt dll_line_bias vp vnl vdd vss
xmrep vnl vp vdd vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmnd vnl vnl vss vss sg13_lv_nmos w=2.25u l=0.5u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
.ends dll_line_bias

* dtc bias: a copy of the line bias with its own decoupling
* 120 um by 2 um of decoupling keeps the first firing after a code change within 1.8 ps of a
* repeat, where 40 um left it 2.2 ps off
.subckt dll_dtc_bias vp vn vdd vss
xmrepd vn vp vdd vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmndd vn vn vss vss sg13_lv_nmos w=2.25u l=0.5u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
xmcvn vss vn vss vss sg13_lv_nmos w=120u l=2u ng=24 as=24.3p ad=22.8p ps=137u pd=126.6u
.ends dll_dtc_bias

.subckt dll clk_ref en ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vn vp vdd vss

* preset start for benches that begin near lock, set with .ic on nodes that are low in that
* state, because a node held at the supply stops source stepping at slow_cold
*   xsync1.s1 = 0, xsync2.s1 = 0     en already synchronised high
*   xdone.m2 = 0, xdone.s1 = 0       preset count done, line gate open
*   xarm.m1 = 0, arm = 0             tap 0 flip-flop not yet armed
*   dn = 0                           tap 8 flip-flop reset
*   vctrl and the vp port            preset voltage
* with clk_ref low at the start, so that the line is empty. Leave dump, vbn, vnl and vn to
* the operating point: the dump servo must start from its own equilibrium.

* input buffer and line gate
xmi1n ck1 clk_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1p ck1 clk_ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2n clk ck1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2p clk ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclkb clk clkb vdd vss dll_inv
xmgna gateb clk gmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgnb gmid rel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgpa gateb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgpb gateb rel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgin line_in gateb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgip line_in gateb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* delay line: stage 0 shapes node 0 like the others, node 8 drives a dummy stage
xs0 line_in n0 vnl vp vdd vss dll_stage
xs1 n0 n1 vnl vp vdd vss dll_stage
xs2 n1 n2 vnl vp vdd vss dll_stage
xs3 n2 n3 vnl vp vdd vss dll_stage
xs4 n3 n4 vnl vp vdd vss dll_stage
xs5 n4 n5 vnl vp vdd vss dll_stage
xs6 n5 n6 vnl vp vdd vss dll_stage
xs7 n6 n7 vnl vp vdd vss dll_stage
xs8 n7 n8 vnl vp vdd vss dll_stage
xsd1 n8 nd1 vnl vp vdd vss dll_starve
xmcd vss nd1 vss vss sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xsd2 nd1 nd2 vnl vp vdd vss dll_starve

* tap buffers
xb0 n0 tap0 vdd vss dll_tapbuf
xb1 n1 tap1 vdd vss dll_tapbuf
xb2 n2 tap2 vdd vss dll_tapbuf
xb3 n3 tap3 vdd vss dll_tapbuf
xb4 n4 tap4 vdd vss dll_tapbuf
xb5 n5 tap5 vdd vss dll_tapbuf
xb6 n6 tap6 vdd vss dll_tapbuf
xb7 n7 tap7 vdd vss dll_tapbuf
xb8 n8 tap8 vdd vss dll_tapbuf

* second standard load of taps 1, 2, 3, 5 and 7; tap 8 has a dummy in place of a dtc
* and its wire
xl1 tap1 nc1 vdd vss dll_inv
xl2 tap2 nc2 vdd vss dll_inv
xl3 tap3 nc3 vdd vss dll_inv
xl5 tap5 nc5 vdd vss dll_inv
xl7 tap7 nc7 vdd vss dll_inv
xl8 tap8 nc8 vdd vss dll_inv
xw8 tap8 vss cparasitic c=5f

* start-up controller: two-flop synchroniser on clk_ref, 16 falling edges of preset
* hold, release while clk_ref is low, tap 0 flip-flop armed one falling edge later
xsync1 en clk clkb sync1 vdd vss dll_dff
xsync2 sync1 clk clkb ens vdd vss dll_dff
xensb ens ensb vdd vss dll_inv
xcnt0 q0b clkb clk rstc rstcb q0 q0b vdd vss dll_dffr
xcnt1 q1b q0b q0 rstc rstcb q1 q1b vdd vss dll_dffr
xcnt2 q2b q1b q1 rstc rstcb q2 q2b vdd vss dll_dffr
xcnt3 q3b q2b q2 rstc rstcb q3 q3b vdd vss dll_dffr
xdone vdd q3b q3 ensb ens rel relb vdd vss dll_dffr
xrstc ens relb rstc vdd vss dll_nand2
xrstcb rstc rstcb vdd vss dll_inv
xarm rel clkb clk ensb ens arm armb vdd vss dll_dffr

* pfd and reset
xpfd0 tap0 rst0 rst0b up upb vdd vss dll_pfdff
xpfd8 tap8 rst8 rst8b dn dnb vdd vss dll_pfdff
xboth up dn bothb vdd vss dll_nand2
* two inverters stretch the reset pulse so that the pump generators always complete
xbd1 bothb bothd1 vdd vss dll_inv
xbd2 bothd1 bothd vdd vss dll_inv
xr0 bothd arm rst0 vdd vss dll_nand2
xr0i rst0 rst0b vdd vss dll_inv
xr8 bothd rel rst8 vdd vss dll_nand2
xr8i rst8 rst8b vdd vss dll_inv

* pump switch gates: identical make-before-break generators for up and dn. The pmos pair
* takes its gates through inverters, which delay both edges alike, and every generator
* node carries the same load on both sides. The pairs balance only when the reset pulse
* outlasts the generator, which needs 380 ps at slow_cold against a 470 ps pulse.
xuon upb uoffd uon vdd vss dll_nand2f
xuoff up uond uoff vdd vss dll_nand2f
xuond1 uon uond1 vdd vss dll_inv
xuond uond1 uond vdd vss dll_inv
xuoffd1 uoff uoffd1 vdd vss dll_inv
xuoffd uoffd1 uoffd vdd vss dll_inv
xdon dnb doffd don vdd vss dll_nand2f
xdoff dn dond doff vdd vss dll_nand2f
xdond1 don dond1 vdd vss dll_inv
xdond dond1 dond vdd vss dll_inv
xdoffd1 doff doffd1 vdd vss dll_inv
xdoffd doffd1 doffd vdd vss dll_inv
xuonb uon uonb vdd vss dll_invf
xuoffb uoff uoffb vdd vss dll_invf
xdonb don donb vdd vss dll_invf
xdoffb doff doffb vdd vss dll_invf
xmlun1 vss don vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlun2 vss doff vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlup1 vdd uonb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlup2 vdd uoffb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* charge pump, 40 uA each way, steered between vctrl and the dump node; every bias device
* is built from 2u/1u unit fingers so that the ratios hold without the servo
xmb0 ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmsrc src ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* switches: small for little charge injection, wide enough to pass 40 uA at each corner
xmpd vctrl donb src vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdd dump doffb src vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnu vctrl uon snk vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnud dump uoff snk vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsnk snk vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* dump node: the servo's integrator, 2 pF
xcdump dump vss cap_cmim w=37u l=37u

* dump node servo: holds the dump node at vctrl by setting the sink gate, which also makes
* the sink current equal the source current at the vctrl voltage. It integrates on ccomp,
* and rcomp puts the zero well below the loop crossover.
xmot otail ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmoi1 omir dump otail vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmoi2 vbn vctrl otail vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmol1 omir omir vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmol2 vbn omir vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 10 kohm and 2 pF: phase margin 58 to 67 degrees over the corners
xrcomp vbn vbz vss rppd w=0.5u l=19.2u
xccomp vbz vss cap_cmim w=37u l=37u

* loop filter: 0.38 pF on vctrl, 2 kohm to vp, whose load (the line's starving gates and
* xmcvp, about 2 pF) is the main capacitance
xc1 vctrl vss cap_cmim w=16u l=16u
xr1 vctrl vp vss rppd w=0.5u l=4u
* pmos gate capacitance of 0.86 pF in place of the dcdl gates that the pump current was
* sized with, because the dcdls starve from vn only. A mim capacitor here kept the whole
* front end's operating point from converging.
xmcvp vdd vp vdd vdd sg13_lv_pmos w=72u l=1u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
* preset: vctrl and vp to ground, the line's minimum delay; long for little leakage
xmpre1 vctrl relb vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpre2 vp relb vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* line bias vnl and the dtcs' bias vn, kept apart because each dcdl firing lifts vn by
* several millivolts
xlinebias vp vnl vdd vss dll_line_bias
xdtcbias vp vn vdd vss dll_dtc_bias

.ends dll

