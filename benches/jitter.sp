aria-quartet jitter: output edge jitter estimated from .noise at the switching nodes of the path through tap 7 and fine code 31

.option method=gear reltol=1e-4

.param vpreset = {0.516 + 1.66*(vdd - 1.2)}

* analysis switches, set by the control block
.param dll_on = 1
.param outputs_on = 1
.param pull = 1e12
.param force = 1e12
.param bias_n = 0.5
.param bias_nl = 0.5
.param bias_p = 0.5
.param copies_on = 0

* path: dll from a preset start, dtc3 on taps 6 and 7 at code 63 with level 1 (set edge),
* dtc1 on taps 2 and 3 at code 63 with level 0 (reset edge, fired first), latch, driver, pa
vdd vdd 0 {vdd*dll_on}
vddo vddo 0 {vdd*outputs_on}
vclk clk_source 0 pulse(0 {vdd*dll_on} 0.2n 50p 50p 1.2n 2.5n)
rclk clk_source clk_ref 50
ibias ibias 0 {20u*dll_on}
ven en_source 0 {vdd*dll_on}
ren en_source en 1k

xdll clk_ref en ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vn vp vdd 0 dll

* tap loads: dtc0 and dtc2 inputs, code register clock inputs on taps 4 and 6, wires
xdn0 ld0 tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp0 ld0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn1 ld1 tap1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp1 ld1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn4 ld4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp4 ld4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn5 ld5 tap5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp5 ld5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn4 lr4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp4 lr4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn6 lr6 tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp6 lr6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwtap0 tap0 0 cparasitic c=10f
xwtap1 tap1 0 cparasitic c=10f
xwtap2 tap2 0 cparasitic c=10f
xwtap3 tap3 0 cparasitic c=10f
xwtap4 tap4 0 cparasitic c=10f
xwtap5 tap5 0 cparasitic c=10f
xwtap6 tap6 0 cparasitic c=10f
xwtap7 tap7 0 cparasitic c=10f
xwvn vn 0 cparasitic c=20f
xwvp vp 0 cparasitic c=20f

* vn gates of dtc0 and dtc2 (dcdl starving pair, pulse width device)
xgn0 0 vn 0 0 sg13_lv_nmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xgw0 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgn1 0 vn 0 0 sg13_lv_nmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xgw1 0 vn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* dtc words through 1 kohm
vcode code_source 0 {vdd*outputs_on}
rword8 code_source w8 1k
rword9 code_source w9 1k
rword10 code_source w10 1k
rword11 code_source w11 1k
rword12 code_source w12 1k
rword13 code_source w13 1k
rword14 0 w14 1k
rword15 code_source w15 1k
rword24 code_source w24 1k
rword25 code_source w25 1k
rword26 code_source w26 1k
rword27 code_source w27 1k
rword28 code_source w28 1k
rword29 code_source w29 1k
rword30 code_source w30 1k
rword31 code_source w31 1k
xwword8 w8 0 cparasitic c=5f
xwword9 w9 0 cparasitic c=5f
xwword10 w10 0 cparasitic c=5f
xwword11 w11 0 cparasitic c=5f
xwword12 w12 0 cparasitic c=5f
xwword13 w13 0 cparasitic c=5f
xwword14 w14 0 cparasitic c=5f
xwword15 w15 0 cparasitic c=5f
xwword24 w24 0 cparasitic c=5f
xwword25 w25 0 cparasitic c=5f
xwword26 w26 0 cparasitic c=5f
xwword27 w27 0 cparasitic c=5f
xwword28 w28 0 cparasitic c=5f
xwword29 w29 0 cparasitic c=5f
xwword30 w30 0 cparasitic c=5f
xwword31 w31 0 cparasitic c=5f

xdtc1 tap2 tap3 w8 w9 w10 w11 w12 w13 w14 w15 vn vp setb1 rst1 vddo 0 dtc
xdtc3 tap6 tap7 w24 w25 w26 w27 w28 w29 w30 w31 vn vp setb3 rst3 vddo 0 dtc
xwsetb1 setb1 0 cparasitic c=10f
xwrst1 rst1 0 cparasitic c=10f
xwsetb3 setb3 0 cparasitic c=10f
xwrst3 rst3 0 cparasitic c=10f

xlatch vddo setb1 vddo setb3 0 rst1 0 rst3 en q vddo 0 steer_latch
xwq q 0 cparasitic c=5f
xdrv q out vddo 0 driver
rpa out pa 20
cpa pa 0 200f

* preset start: controller released, tap 0 flip-flop not yet armed, tap 8 flip-flop reset,
* line empty, filter at vpreset, q high for the reset edge
.ic v(xdll.xsync1.s1)=0 v(xdll.xsync2.s1)=0
.ic v(xdll.xdone.m2)=0 v(xdll.xdone.s1)=0
.ic v(xdll.xarm.m1)=0 v(xdll.arm)=0
.ic v(xdll.dn)=0
.ic v(xdll.vctrl)={vpreset} v(vp)={vpreset}
.ic v(xlatch.qb)=0

* vp held at vpreset, where the loop holds it at lock. The hold is noiseless because it stands
* in for the loop, and its time constant of 2 us leaves the runs alone.
rhold vp hold 1meg noisy=0
vhold hold 0 {vpreset*dll_on}

* .noise solves its own operating point, where .ic does not act. It finds the preset only with
* rel, relb, up and dn held through 100 ohm (force) and the preset states given as .nodeset.
* force stays open (1 Tohm) in the transients, whose operating points these holds stall.
rrel xdll.rel vdd {force} noisy=0
rrelb xdll.relb 0 {force} noisy=0
rup xdll.up 0 {force} noisy=0
rdn xdll.dn 0 {force} noisy=0
.nodeset v(xdll.xsync1.s1)=0 v(xdll.xsync2.s1)=0
.nodeset v(xdll.xdone.m1)={vdd*dll_on} v(xdll.xdone.s1)=0
.nodeset v(xdll.xarm.m1)=0 v(xdll.xarm.s1)={vdd*dll_on}
.nodeset v(xdll.xpfd8.s1)={vdd*dll_on}
.nodeset v(xdll.vctrl)={vpreset*dll_on} v(vp)={vpreset*dll_on}

* vn and the line's vnl pulled up for the path delay's slopes on them, open otherwise
rpull vn vdd {pull} noisy=0
rpulll xdll.vnl vdd {pull} noisy=0

* Copies of the gate that drives each switching node of the path, with that node's loads.
* Each gate's input is tied to its output through 100 Mohm, which puts it at its own
* switching point, and decoupled by 1 nF, so the tie acts only below 100 Hz and the input's
* noise, which belongs to the stage before, is left out. vp, vnl (line) and vn (dtc) come
* from sources set to the locked bias, so that these gates do not load the dll's bias nodes.
* The copies are switched off while the path runs, because their ties stall its operating
* point. They repeat the devices of the dll, dtc, steer_latch and driver cells where no port
* reaches a node, so a change of those devices must be repeated here.
vddc vddc 0 {vdd*copies_on}
vcn cvn 0 {bias_n*copies_on}
vcnl cvnl 0 {bias_nl*copies_on}
vcp cvp 0 {bias_p*copies_on}

* circuit temperature, for kT
btemp temp_c 0 v=temper

.subckt switching_point out in
rhold out in 100meg noisy=0
chold in 0 1n
.ends switching_point

* input buffer, first inverter, into the second
xc1n c1t c1i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1p c1t c1i vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1ln c1o c1t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1lp c1o c1t vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xh1 c1t c1i switching_point

* input buffer, second inverter (clk): clkb inverter, line gate, and the clock inputs of
* the four flip-flops on clk, as their gate area
xc2n c2t c2i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2p c2t c2i vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2lb c2t c2ob vddc 0 dll_inv
xc2lna c2og c2t c2m 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2lnb c2m vddc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2lpa c2og c2t vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2lpb c2og vddc vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2ln 0 c2t 0 0 sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xc2lp vddc c2t vddc vddc sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xh2 c2t c2i switching_point

* line gate (rel high), into the gate's output inverter
xc3na c3t c3i c3m 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3nb c3m vddc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3pa c3t c3i vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3pb c3t vddc vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3ln c3o c3t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3lp c3o c3t vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xh3 c3t c3i switching_point

* line gate output (line_in), into the first line stage
xc4n c4t c4i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc4p c4t c4i vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4l c4t c4o cvnl cvp vddc 0 dll_starve
xh4 c4t c4i switching_point

* line stage, inner starved node
xc5s c5i c5t cvnl cvp vddc 0 dll_starve
xc5c 0 c5t 0 0 sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xc5l c5t c5o cvnl cvp vddc 0 dll_starve
xc5lc 0 c5o 0 0 sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xh5 c5t c5i switching_point
iprobe5 0 c5t dc 0 ac 1

* line stage, outer starved node (a line node): next stage and tap buffer
xc6s c6i c6t cvnl cvp vddc 0 dll_starve
xc6c 0 c6t 0 0 sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xc6l c6t c6o cvnl cvp vddc 0 dll_starve
xc6lc 0 c6o 0 0 sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xc6b c6t c6tap vddc 0 dll_tapbuf
xh6 c6t c6i switching_point
iprobe6 0 c6t dc 0 ac 1

* tap buffer, first inverter, into its output stage
xc7s c7i c7t vddc 0 dll_inv
xc7n c7o c7t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc7p c7o c7t vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xh7 c7t c7i switching_point

* tap buffer output (tap 7): dtc3's tap input, the second standard input, wire
xc8n c8t c8i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc8p c8t c8i vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc8ln c8o c8t 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc8lp c8o c8t vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc8ls c8t c8os vddc 0 dll_inv
xc8w c8t 0 cparasitic c=10f
xh8 c8t c8i switching_point

* dtc tap input (hi_b): tap buffer, latch control, return select
xc9n c9t c9i 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc9p c9t c9i vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc9bn c9o c9t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc9bp c9o c9t vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc9cn c9m c9t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc9cp c9c c9t vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc9rn c9r c9t 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xc9rp c9r c9t vddc vddc sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xh9 c9t c9i switching_point

* dtc tap buffer (hi): the tap select, on, and the dcdl input behind it; tap 6 (lo) is
* high while tap 7 fires
xc10n c10t c10i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc10p c10t c10i vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc10sn c10t vddc c10k 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc10sp c10t 0 c10k vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc10ln vddc 0 c10k 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc10lp vddc vddc c10k vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc10h c10k 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc10a 0 c10k 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh10 c10t c10i switching_point

* tap select (pick), held at the dcdl's switching point through the dcdl behind it
xc11sn c11i vddc c11t 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc11sp c11i 0 c11t vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc11ln vddc 0 c11t 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc11lp vddc vddc c11t vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc11h c11t 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc11r c11f c11i vddc vddc sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xc11a c11f c11t c11tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc11s0 c11tail cvn c11foot 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xc11s1 c11foot cvn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xc11v0 0 c11f 0 0 sg13_lv_nmos w=0.611u l=1u ng=1 as=0.2077p ad=0.2077p ps=1.902u pd=1.902u
xc11v1 0 c11f 0 0 sg13_lv_nmos w=1.222u l=1u ng=2 as=0.4155p ad=0.2322p ps=3.804u pd=1.982u
xc11v2 0 c11f 0 0 sg13_lv_nmos w=2.444u l=1u ng=4 as=0.6477p ad=0.4644p ps=5.786u pd=3.964u
xc11v3 0 c11f 0 0 sg13_lv_nmos w=4.888u l=1u ng=8 as=1.112p ad=0.9287p ps=9.75u pd=7.928u
xc11v4 0 c11f 0 0 sg13_lv_nmos w=9.776u l=1u ng=16 as=2.041p ad=1.857p ps=17.68u pd=15.86u
xc11en c11e c11f 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc11ep c11e c11f vddc vddc sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xh11 c11f c11i switching_point

* dcdl node (fine) at code 31: return device, switch, starving stack, varactor bank,
* edge sense
xc12r c12t c12i vddc vddc sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xc12a c12t c12i c12tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc12s0 c12tail cvn c12foot 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xc12s1 c12foot cvn 0 0 sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xc12v0 0 c12t 0 0 sg13_lv_nmos w=0.611u l=1u ng=1 as=0.2077p ad=0.2077p ps=1.902u pd=1.902u
xc12v1 0 c12t 0 0 sg13_lv_nmos w=1.222u l=1u ng=2 as=0.4155p ad=0.2322p ps=3.804u pd=1.982u
xc12v2 0 c12t 0 0 sg13_lv_nmos w=2.444u l=1u ng=4 as=0.6477p ad=0.4644p ps=5.786u pd=3.964u
xc12v3 0 c12t 0 0 sg13_lv_nmos w=4.888u l=1u ng=8 as=1.112p ad=0.9287p ps=9.75u pd=7.928u
xc12v4 0 c12t 0 0 sg13_lv_nmos w=9.776u l=1u ng=16 as=2.041p ad=1.857p ps=17.68u pd=15.86u
xc12en c12o c12t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc12ep c12o c12t vddc vddc sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xh12 c12t c12i switching_point

* edge sense (edge) into the edge_b inverter
xc13n c13t c13i 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc13p c13t c13i vddc vddc sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xc13bn c13b c13t 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc13bp c13b c13t vddc vddc sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xh13 c13t c13i switching_point

* phase splitter on a set edge (dtc3, level 1): setb gate enabled by go_s, rst gate held
* low by go_r_b

* edge_b: the p inverter, and pb behind the pass gate, with the cross-coupled pair and the
* gates on p and pb
xc14n c14t c14i 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc14p c14t c14i vddc vddc sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xc14pn c14q c14t 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc14pp c14q c14t vddc vddc sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc14gn c14t vddc c14k 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc14gp c14t 0 c14k vddc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc14xpn c14k c14q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc14xpp c14k c14q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc14xbn c14q c14k 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc14xbp c14q c14k vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc14sn1 c14s c14q c14sm 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc14sn2 c14sm vddc 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc14sp1 c14s c14q vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc14sp2 c14s vddc vddc vddc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc14wp c14w c14q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc14wn c14w c14q c14wt 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc14ws c14wt cvn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc14rp1 c14r c14k c14rm vddc sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xc14rp2 c14rm vddc vddc vddc sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xc14rn1 c14r c14k 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc14rn2 c14r vddc 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xh14 c14t c14i switching_point

* p (set edge): the p inverter with the pass gate and cross-coupled pair beside it, into the
* setb gate, the pulse-width ramp and the pair.
* The pass gate is fed from a noiseless follower of edge_b, because the pair draws a DC
* current through it that would pull the tie off the switching point.
xc15n c15t c15i 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc15p c15t c15i vddc vddc sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
ec15b c15b 0 c15i 0 1
xc15gn c15b vddc c15k 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc15gp c15b 0 c15k vddc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc15xpn c15k c15t 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc15xpp c15k c15t vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc15xbn c15t c15k 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc15xbp c15t c15k vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc15sn1 c15s c15t c15sm 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc15sn2 c15sm vddc 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc15sp1 c15s c15t vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc15sp2 c15s vddc vddc vddc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc15wp c15w c15t vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc15wn c15w c15t c15wt 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc15ws c15wt cvn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc15rp1 c15r c15k c15rm vddc sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xc15rp2 c15rm vddc vddc vddc sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xc15rn1 c15r c15k 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc15rn2 c15r vddc 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xh15 c15t c15i switching_point

* phase splitter on a reset edge (dtc1, level 0): rst gate enabled by go_r_b, setb gate held
* high by go_s

* pb (reset edge): the edge_b inverter and the pass gate as one stage, with the p inverter on
* edge_b, the cross-coupled pair, and the gates on p and pb
xc16n c16b c16i 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc16p c16b c16i vddc vddc sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xc16gn c16b vddc c16t 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc16gp c16b 0 c16t vddc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc16pn c16q c16b 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc16pp c16q c16b vddc vddc sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc16xpn c16t c16q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc16xpp c16t c16q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc16xbn c16q c16t 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc16xbp c16q c16t vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc16sn1 c16s c16q c16sm 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc16sn2 c16sm 0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc16sp1 c16s c16q vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc16sp2 c16s 0 vddc vddc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc16wp c16w c16q vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc16wn c16w c16q c16wt 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc16ws c16wt cvn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc16rp1 c16r c16t c16rm vddc sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xc16rp2 c16rm 0 vddc vddc sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xc16rn1 c16r c16t 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc16rn2 c16r 0 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xh16 c16t c16i switching_point

* setb gate, go_s high: wire and a set pull-up of the latch
xc17n1 c17t c17i c17m 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc17n2 c17m vddc 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc17p1 c17t c17i vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc17p2 c17t vddc vddc vddc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc17w c17t 0 cparasitic c=10f
xc17ls 0 c17t vddc vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xh17 c17t c17i switching_point

* rst gate, go_r_b low: wire and a reset pull-down of the latch
xc18p1 c18t c18i c18m vddc sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xc18p2 c18m 0 vddc vddc sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xc18n1 c18t c18i 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc18n2 c18t 0 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc18w c18t 0 cparasitic c=10f
xc18lr vddc c18t 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xh18 c18t c18i switching_point

* steering latch on a set edge (q rising): one set pull-up switching, the others and every
* reset pull-down idle, the keeper held as before the edge (qb high), driver and pa gate
xc19h c19hd 0 vddc vddc sg13_lv_pmos w=80u l=0.13u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u
xc19s0 c19t c19i c19hd vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xc19s1 c19t vddc c19hd vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xc19s2 c19t vddc c19hd vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xc19s3 c19t vddc c19hd vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xc19r0 c19t 0 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xc19r1 c19t 0 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xc19r2 c19t 0 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xc19r3 c19t 0 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xc19c c19t 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc19k1n c19qb c19t 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc19k1p c19qb c19t vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc19k2n c19t vddc 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc19k2p c19t vddc vddc vddc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc19wq c19t 0 cparasitic c=5f
xc19wh c19hd 0 cparasitic c=2f
xc19wt c19t 0 cparasitic c=5f
xc19d c19t c19out vddc 0 driver
rc19pa c19out c19pa 20
cc19pa c19pa 0 200f
xh19 c19t c19i switching_point

* steering latch on a reset edge (q falling), the keeper held as before the edge (qb low)
xc20h c20hd 0 vddc vddc sg13_lv_pmos w=80u l=0.13u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u
xc20s0 c20t vddc c20hd vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xc20s1 c20t vddc c20hd vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xc20s2 c20t vddc c20hd vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xc20s3 c20t vddc c20hd vddc sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xc20r0 c20t c20i 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xc20r1 c20t 0 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xc20r2 c20t 0 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xc20r3 c20t 0 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xc20c c20t 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc20k1n c20qb c20t 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc20k1p c20qb c20t vddc vddc sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc20k2n c20t 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc20k2p c20t 0 vddc vddc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc20wq c20t 0 cparasitic c=5f
xc20wh c20hd 0 cparasitic c=2f
xc20wt c20t 0 cparasitic c=5f
xc20d c20t c20out vddc 0 driver
rc20pa c20out c20pa 20
cc20pa c20pa 0 200f
xh20 c20t c20i switching_point

* driver, first stage (mid), into the second stage
xc21n c21t c21i 0 0 sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u
xc21p c21t c21i vddc vddc sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
xc21wm c21t 0 cparasitic c=1f
xc21ln c21o c21t 0 0 sg13_lv_nmos w=2.27u l=0.13u ng=1 as=0.772p ad=0.772p ps=5.22u pd=5.22u
xc21lp c21o c21t vddc vddc sg13_lv_pmos w=4.7u l=0.13u ng=1 as=1.598p ad=1.598p ps=10.08u pd=10.08u
xh21 c21t c21i switching_point

* driver, second stage (inner), into the third stage
xc22n c22t c22i 0 0 sg13_lv_nmos w=2.27u l=0.13u ng=1 as=0.772p ad=0.772p ps=5.22u pd=5.22u
xc22p c22t c22i vddc vddc sg13_lv_pmos w=4.7u l=0.13u ng=1 as=1.598p ad=1.598p ps=10.08u pd=10.08u
xc22wi c22t 0 cparasitic c=1f
xc22ln c22o c22t 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc22lp c22o c22t vddc vddc sg13_lv_pmos w=6.6u l=0.13u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u
xh22 c22t c22i switching_point

* driver, third stage (pre), into the output stage and the pa gate
xc23n c23t c23i 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc23p c23t c23i vddc vddc sg13_lv_pmos w=6.6u l=0.13u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u
xc23wp c23t 0 cparasitic c=1f
xc23on c23o c23t 0 0 sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xc23op c23o c23t vddc vddc sg13_lv_pmos w=26.6u l=0.13u ng=6 as=6.029p ad=4.522p ps=38.19u pd=28.64u
xc23wo c23o 0 cparasitic c=5f
rc23pa c23o c23pa 20
cc23pa c23pa 0 200f
xh23 c23t c23i switching_point

* driver output stage into the pa gate (pa)
xc24n c24o c24i 0 0 sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xc24p c24o c24i vddc vddc sg13_lv_pmos w=26.6u l=0.13u ng=6 as=6.029p ad=4.522p ps=38.19u pd=28.64u
xc24wo c24o 0 cparasitic c=5f
rc24pa c24o c24t 20
cc24pa c24t 0 200f
xh24 c24o c24i switching_point

.control
* the transient runs use klu, which must be chosen again after every reset. With the default
* solver the operating point of the pull run below fell back to a transient start, which drops
* every .ic, and the line came up in the wrong state. .noise needs the default solver.
option klu
set period = 2.5e-9

* Results live in the const plot. A vector first made after an analysis would belong to that
* analysis's plot and drop out of sight at the next one, so each is made here.
let tolerance = 2.5e-9 / 512
let swing = 0.03
let boltzmann = 1.380649e-23
let half_level = 0
let search_vp = vector(8)
let search_vnl = vector(8)
let search_vn = vector(8)
let search_error = vector(8)
let search_line = vector(8)
let search_dtc = vector(8)
let run = 0
let searching = 0
let gap = 0
let next_vp = 0
let this_error = 0
let best = 0
let partner = 0
let line_error_ps = 0
let nominal_vp = 0
let nominal_vnl = 0
let nominal_vn = 0
let vnl_slope = 0
let vn_slope = 0
let vp_slope = 0
let line_rest = 0
let dtc_rest = 0
let vctrl_offset = 0
let pump = 0
let temperature = 0
let bias_noise = vector(4)
let threshold = vector(24)
let held = vector(24)
let noise_v = vector(24)
let line_inner_ff = 0
let line_outer_ff = 0
let slew = vector(42)
let sigma = vector(42)
let k = 0
let j = 0

* path nodes (the set path through tap 7, then the reset path's own nodes), the copy that
* gives each one's noise, the copy of the gate it drives, whose switching point times the
* edge (copies numbered from 0), and the edge's direction (rise 1, fall 0)
set path_nodes = ( xdll.ck1 xdll.clk xdll.gateb xdll.line_in xdll.xs0.mid xdll.n0 xdll.xs1.mid xdll.n1 xdll.xs2.mid xdll.n2 xdll.xs3.mid xdll.n3 xdll.xs4.mid xdll.n4 xdll.xs5.mid xdll.n5 xdll.xs6.mid xdll.n6 xdll.xs7.mid xdll.n7 xdll.xb7.mid tap7 xdtc3.hi_b xdtc3.hi xdtc3.pick xdtc3.fine xdtc3.edge xdtc3.edge_b xdtc3.p setb3 q xdrv.mid xdrv.inner xdrv.pre pa xdtc1.pb rst1 q xdrv.mid xdrv.inner xdrv.pre pa )
compose copy_of values 0 1 2 3 4 5 4 5 4 5 4 5 4 5 4 5 4 5 4 5 6 7 8 9 10 11 12 13 14 16 18 20 21 22 23 15 17 19 20 21 22 23
compose switch_of values 1 2 3 4 5 4 5 4 5 4 5 4 5 4 5 4 5 4 5 6 7 8 9 11 11 12 13 14 16 18 20 21 22 23 23 17 19 20 21 22 23 23
compose direction values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
set copy_nodes = ( c1t c2t c3t c4t c5t c6t c7t c8t c9t c10t c11t c12t c13t c14t c15t c16t c17t c18t c19t c20t c21t c22t c23t c24t )
set copy_inputs = ( c1i c2i c3i c4i c5i c6i c7i c8i c9i c10i c11i c12i c13i c14i c15i c16i c17i c18i c19i c20i c21i c22i c23i c24i )

* Lock search on the first edge through the empty line, from the netlist's guess and then by
* secant steps; the run that locks is the nominal one. That edge runs about 18 ps (0.7%) slower
* than the locked ones that follow, which moves its slews by less than this estimate resolves,
* so it is used to keep the runs short.
let searching = 1
while searching
  tran 5p 5.4n
  set nominal_plot = $curplot
  let tap8_s = 0
  let out_s = 0
  meas tran supply_v find v(vdd) at=0.1n
  let half_level = supply_v / 2
  set half = "$&half_level"
  meas tran clock_s when v(clk_ref)=$half rise=1
  meas tran tap7_s when v(tap7)=$half rise=1
  meas tran out_s when v(pa)=$half rise=1
  meas tran tap0_s when v(tap0)=$half rise=1
  meas tran tap8_s when v(xdll.tap8)=$half rise=1
  meas tran vp_v find v(vp) at=0.1n
  meas tran vnl_v find v(xdll.vnl) at=0.1n
  meas tran vn_v find v(vn) at=0.1n
  if tap8_s * out_s eq 0
    echo "Error: the line or the output did not switch in lock search run $&run"
    quit
  end
  let search_vp[run] = vp_v
  let search_vnl[run] = vnl_v
  let search_vn[run] = vn_v
  let search_error[run] = tap8_s - tap0_s - $period
  let search_line[run] = tap7_s - clock_s
  let search_dtc[run] = out_s - tap7_s
  let this_error = search_error[run] * 1e12
  echo "lock search: run $&run, vp $&vp_v V, line delay error $&this_error ps"
  let searching = 0
  if abs(search_error[run]) > tolerance
    if run < 5
      let searching = 1
      if run > 0
        let next_vp = search_vp[run] - search_error[run] * (search_vp[run] - search_vp[run-1]) / (search_error[run] - search_error[run-1])
      else
        let next_vp = search_vp[0] - search_error[0] / 10e-9
      end
      alterparam vpreset = $&next_vp
      reset
      option klu
      let run = run + 1
    end
  end
end
let best = run
let line_error_ps = search_error[best] * 1e12
if abs(search_error[best]) > tolerance
  echo "Error: the line delay is $&line_error_ps ps from the period after the lock search"
end
let nominal_vp = search_vp[best]
let nominal_vnl = search_vnl[best]
let nominal_vn = search_vn[best]

* the slope on vp from the run before, if it is 0.5 to 10 mV away, or else from a run 1 mV above
let partner = -1
if run > 0
  let gap = abs(search_vp[run-1] - nominal_vp)
  if gap >= 0.5e-3
    if gap <= 10e-3
      let partner = run - 1
    end
  end
end
if partner < 0
  let partner = run + 1
  let next_vp = nominal_vp + 1e-3
  alterparam vpreset = $&next_vp
  reset
  option klu
  tran 5p 5.4n
  let out_s = 0
  meas tran clock_s when v(clk_ref)=$half rise=1
  meas tran tap7_s when v(tap7)=$half rise=1
  meas tran out_s when v(pa)=$half rise=1
  meas tran vp_v find v(vp) at=0.1n
  meas tran vnl_v find v(xdll.vnl) at=0.1n
  meas tran vn_v find v(vn) at=0.1n
  let search_vp[partner] = vp_v
  let search_vnl[partner] = vnl_v
  let search_vn[partner] = vn_v
  let search_line[partner] = tap7_s - clock_s
  let search_dtc[partner] = out_s - tap7_s
end

* Slopes split at tap 7: the line sees vp and vnl, the dtc vn. vnl and vn are pulled up through
* 200 kohm together, about 7 mV. With 300 kohm the operating point failed at slow_cold.
alterparam vpreset = $&nominal_vp
alterparam pull = 200k
reset
option klu
tran 5p 5.4n
let out_s = 0
meas tran clock_s when v(clk_ref)=$half rise=1
meas tran tap7_s when v(tap7)=$half rise=1
meas tran out_s when v(pa)=$half rise=1
meas tran vnl_v find v(xdll.vnl) at=0.1n
meas tran vn_v find v(vn) at=0.1n
if abs(vnl_v - nominal_vnl) < 1e-3
  echo "Error: the pull moved vnl by less than 1 mV"
end
if abs(vn_v - nominal_vn) < 1e-3
  echo "Error: the pull moved vn by less than 1 mV"
end
let vnl_slope = (tap7_s - clock_s - search_line[best]) / (vnl_v - nominal_vnl)
let vn_slope = (out_s - tap7_s - search_dtc[best]) / (vn_v - nominal_vn)
let line_rest = search_line[partner] - search_line[best] - vnl_slope * (search_vnl[partner] - nominal_vnl)
let dtc_rest = search_dtc[partner] - search_dtc[best] - vn_slope * (search_vn[partner] - nominal_vn)
let vp_slope = (line_rest + dtc_rest) / (search_vp[partner] - nominal_vp)

* bias noise at lock. The dtcs, latch and driver are switched off, because their states
* stall this operating point; the dtcs' gates stay on vn as its load.
alterparam pull = 1e12
alterparam force = 100
alterparam outputs_on = 0
option sparse
reset
op
let vctrl_offset = v(xdll.vctrl) - nominal_vp
let pump = v(xdll.up) + v(xdll.dn)
if abs(vctrl_offset) > 10e-3
  echo "Error: vctrl is $&vctrl_offset V from the locked bias at the noise operating point"
end
if pump > 0.2 * half_level
  echo "Error: the pump is on at the noise operating point"
end
if v(xdll.rel) < half_level
  echo "Error: the line gate is shut at the noise operating point"
end
let k = 0
foreach node xdll.vnl vn vp xdll.vctrl
  noise v($node) iprobe5 dec 10 1k 200meg
  let bias_noise[k] = onoise_total
  let k = k + 1
end

* copies, with the dll switched off so that their operating points need not solve it,
* each within 10 mV of its own switching point
alterparam force = 1e12
alterparam copies_on = 1
alterparam dll_on = 0
alterparam bias_nl = $&nominal_vnl
alterparam bias_n = $&nominal_vn
alterparam bias_p = $&nominal_vp
reset
op
let temperature = v(temp_c)
let k = 0
foreach node $copy_nodes
  let threshold[k] = v($node)
  let k = k + 1
end
let k = 0
foreach node $copy_inputs
  let held[k] = v($node)
  let k = k + 1
end
if vecmax(abs(held - threshold)) > 10e-3
  echo "Error: a copy is not held at its switching point"
end
if vecmin(threshold) < 0.05
  echo "Error: a copy rests at ground"
end
if vecmax(threshold) > 2 * half_level - 0.05
  echo "Error: a copy rests at the supply"
end

* line node capacitance at the switching point, from the admittance at 10 GHz, where the
* next stage's gain no longer multiplies its gate-drain capacitance
ac lin 1 10g 10g
let line_inner_ff = imag(1 / v(c5t)) / (2 * pi * 10e9) * 1e15
let line_outer_ff = imag(1 / v(c6t)) / (2 * pi * 10e9) * 1e15

let k = 0
foreach node $copy_nodes
  noise v($node) iprobe5 dec 10 1k 200meg
  let noise_v[k] = onoise_total
  let k = k + 1
end

* slew of each path node in the nominal run, over 60 mV about the switching point of the gate
* that it drives
setplot $nominal_plot
let j = 0
foreach node $path_nodes
  let low = threshold[switch_of[j]] - swing
  let high = threshold[switch_of[j]] + swing
  let cross_low_s = 0
  let cross_high_s = 0
  if direction[j] > 0.5
    meas tran cross_low_s when v($node)=$&low rise=1 td=0.1n
    meas tran cross_high_s when v($node)=$&high rise=1 td=0.1n
    let slew[j] = 2 * swing / (cross_high_s - cross_low_s)
  else
    meas tran cross_high_s when v($node)=$&high fall=1 td=0.1n
    meas tran cross_low_s when v($node)=$&low fall=1 td=0.1n
    let slew[j] = 2 * swing / (cross_low_s - cross_high_s)
  end
  if cross_low_s * cross_high_s eq 0
    echo "Error: $node does not cross its switching point"
  end
  let j = j + 1
end

setplot const
let j = 0
while j < 42
  let sigma[j] = noise_v[copy_of[j]] / slew[j] * 1e12
  let j = j + 1
end
let power = sigma^2

* noise excess of a line stage: its two nodes' noise power against their kT/C
let kt = boltzmann * (temperature + 273.15)
let excess = (noise_v[4]^2 + noise_v[5]^2) / (kt / (line_inner_ff * 1e-15) + kt / (line_outer_ff * 1e-15))

* Stage terms add in power. vp, vnl and vn move every stage together, so their terms add in
* amplitude. vctrl reaches the path only through vp, vnl and vn, whose noise already holds its
* share, so it gets no term of its own. The worse edge's terms are printed.
let input_ps = sqrt(mean(power[0,3]) * 4)
let line_ps = sqrt(mean(power[4,19]) * 16)
let tapbuf_ps = sqrt(mean(power[20,21]) * 2)
let dtc_common = mean(power[22,26]) * 5
let dtc_rise_ps = sqrt(dtc_common + mean(power[27,29]) * 3)
let dtc_fall_ps = sqrt(dtc_common + mean(power[35,36]) * 2)
let output_rise_ps = sqrt(mean(power[30,34]) * 5)
let output_fall_ps = sqrt(mean(power[37,41]) * 5)
let bias_ps = (abs(vnl_slope) * bias_noise[0] + abs(vn_slope) * bias_noise[1] + abs(vp_slope) * bias_noise[2]) * 1e12
let shared = input_ps^2 + line_ps^2 + tapbuf_ps^2 + bias_ps^2
let rise_ps = sqrt(shared + dtc_rise_ps^2 + output_rise_ps^2)
let fall_ps = sqrt(shared + dtc_fall_ps^2 + output_fall_ps^2)
let dtc_ps = dtc_rise_ps
let output_ps = output_rise_ps
let rms_ps = rise_ps
if fall_ps > rise_ps
  let dtc_ps = dtc_fall_ps
  let output_ps = output_fall_ps
  let rms_ps = fall_ps
end
let vnl_noise_uv = bias_noise[0] * 1e6
let vn_noise_uv = bias_noise[1] * 1e6
let vp_noise_uv = bias_noise[2] * 1e6
let vctrl_noise_uv = bias_noise[3] * 1e6
let vnl_sense_ps_per_mv = vnl_slope * 1e9
let vn_sense_ps_per_mv = vn_slope * 1e9
let vp_sense_ps_per_mv = vp_slope * 1e9

echo "excess = $&excess"
echo "line_inner_ff = $&line_inner_ff"
echo "line_outer_ff = $&line_outer_ff"
echo "line_error_ps = $&line_error_ps"
echo "vnl_noise_uv = $&vnl_noise_uv"
echo "vn_noise_uv = $&vn_noise_uv"
echo "vp_noise_uv = $&vp_noise_uv"
echo "vctrl_noise_uv = $&vctrl_noise_uv"
echo "vnl_sense_ps_per_mv = $&vnl_sense_ps_per_mv"
echo "vn_sense_ps_per_mv = $&vn_sense_ps_per_mv"
echo "vp_sense_ps_per_mv = $&vp_sense_ps_per_mv"
echo "input_ps = $&input_ps"
echo "line_ps = $&line_ps"
echo "tapbuf_ps = $&tapbuf_ps"
echo "dtc_ps = $&dtc_ps"
echo "output_ps = $&output_ps"
echo "bias_ps = $&bias_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rms_ps = $&rms_ps"
rusage totalcputime
.endc
.end
