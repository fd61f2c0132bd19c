.subckt dtc tap_lo tap_hi c0 c1 c2 c3 c4 c5 c6 c7 vn vp setb rst vdd vss

.subckt dtc_latch d open open_b q_b vdd vss wn=0.5 wp=1
xmtn d open store vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtp d open_b store vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output sized by the caller for the varactor sources and drains it drives
xmin q_b store vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*wn*1u+0.68u} pd={2*wn*1u+0.68u}
xmip q_b store vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*wp*1u+0.68u} pd={2*wp*1u+0.68u}
* keeper, weak against the pass gate and a 1 kohm source
xmkn store q_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkp store q_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dtc_latch

* tap inputs, the standard tap input and nothing else
xmlon lo_b tap_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlop lo_b tap_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhin hi_b tap_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhip hi_b tap_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tap buffers
xmlbn lo lo_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlbp lo lo_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhbn hi hi_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhbp hi hi_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code latch control, open while both taps are low
* small first gates keep the load on lo_b and hi_b low
xmcan closed lo_b mid_closed vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcbn mid_closed hi_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcap closed lo_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcbp closed hi_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoan open_a closed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoap open_a closed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmobn open_b open_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmobp open_b open_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmopn open open_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmopp open open_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* code latch
* latch outputs hold the varactor sources and drains, wider on bits 3 and 4 for 8 and 16 fingers
xlatch0 c0 open open_b fine0_b vdd vss dtc_latch wn=1 wp=2
xlatch1 c1 open open_b fine1_b vdd vss dtc_latch wn=1 wp=2
xlatch2 c2 open open_b fine2_b vdd vss dtc_latch wn=1 wp=2
xlatch3 c3 open open_b fine3_b vdd vss dtc_latch wn=2 wp=4
xlatch4 c4 open open_b fine4_b vdd vss dtc_latch wn=4 wp=8
xlatch5 c5 open open_b k5_b vdd vss dtc_latch
xlatch6 c6 open open_b level_b vdd vss dtc_latch
xlatch7 c7 open open_b e_b vdd vss dtc_latch

* select and enable decode, static while a tap is high
xmk5n k5 k5_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk5p k5 k5_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlo1n use_lo k5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlo2n use_lo e_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlo1p use_lo k5 mid_lo vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlo2p mid_lo e_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmlo3n use_lo_b use_lo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlo3p use_lo_b use_lo vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmhi1n use_hi k5_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhi2n use_hi e_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhi1p use_hi k5_b mid_hi vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmhi2p mid_hi e_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmhi3n use_hi_b use_hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhi3p use_hi_b use_hi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tap select, both gates off and the dcdl input held at ground while e is low
xmsln lo use_lo pick vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslp lo use_lo_b pick vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshn hi use_hi pick vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshp hi use_hi_b pick vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhold pick e_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* return select, a copy of the tap select
* the return device is driven from here so that its gate does not load pick
xmlrn lo_r lo_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmlrp lo_r lo_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmhrn hi_r hi_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmhrp hi_r hi_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmrln lo_r use_lo ret_g vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrlp lo_r use_lo_b ret_g vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrhn hi_r use_hi ret_g vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrhp hi_r use_hi_b ret_g vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrhold ret_g e_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dcdl node, falling edge starved by vn
* the return device also replaces the charge that the bank draws when the fine bits change,
* within the 0.9 ns between the latch opening and the next tap
xmaret fine ret_g vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmain fine pick tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* two in series of two fingers of the line's starving device: four times its area, its current,
* and its length, because the threshold depends on length here. a deeper stack bends the fine
* codes, because its inner nodes charge at the start of every ramp.
xmst0 tail vn foot1 vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmst1 foot1 vn vss vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* varactor bank, binary by fingers of one unit, the unit about a sixteenth of a line node
* unit width centres the span between typ (long) and slow_cold and fast_hot (short)
* sources and drains at ground for a bit of 1, so the channel is inverted over the falling swing
xvar0 fine0_b fine fine0_b vss sg13_lv_nmos w=0.611u l=1u ng=1 as=0.2077p ad=0.2077p ps=1.902u pd=1.902u
xvar1 fine1_b fine fine1_b vss sg13_lv_nmos w=1.222u l=1u ng=2 as=0.4155p ad=0.2322p ps=3.804u pd=1.982u
xvar2 fine2_b fine fine2_b vss sg13_lv_nmos w=2.444u l=1u ng=4 as=0.6477p ad=0.4644p ps=5.786u pd=3.964u
xvar3 fine3_b fine fine3_b vss sg13_lv_nmos w=4.888u l=1u ng=8 as=1.112p ad=0.9287p ps=9.75u pd=7.928u
xvar4 fine4_b fine fine4_b vss sg13_lv_nmos w=9.776u l=1u ng=16 as=2.041p ad=1.857p ps=17.68u pd=15.86u

* edge sense
* pmos 3.75 times the nmos: with 5u the trip stayed near vdd - |vtp| and the span came out
* 7% short at fast_hot, with 2u it was 7% short at slow_cold. 3.75u gives the least spread of
* the three corners with the dtc bias's 120 um decoupling.
xmsen edge fine vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsep edge fine vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u

* phase splitter
* p is edge through two inverters and pb is edge through an inverter and an always-on pass gate.
* from edge_b on, the set path then passes one pull-up (p) and one pull-down (setb), and the
* reset path one pull-down (pb) and one pull-up (rst), so a shift of p against n moves both alike.
* edge_b loads edge about as the steering gates did before, so the fine span stays where it was.
xmebn edge_b edge vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmebp edge_b edge vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
* the pass gate lets pb lead p by about 10 ps at typ, which makes up the later rst edge and the
* latch's slower fall
xmpn p edge_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmpp p edge_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmtgn edge_b vdd pb vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmtgp edge_b vss pb vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* cross-coupled pair, small against the inverter and the pass gate
xmxpn pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxpp pb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxbn p pb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxbp p pb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pulse width, starved by vn so that it tracks the line
* the ramp starts from p, so the enables return only after p and pb have closed both gates.
* the starving device is wide so that the pulse stays under 200 ps at slow_cold.
xmwret width_b p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwin width_b p tail_w vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwst tail_w vn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdn dead width_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmdp dead width_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlvn level level_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlvp level level_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* pulse enables, steered by the level
* go_s is not dead and level, one gate after the dead inverter
xmgsn1 go_s dead vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmgsn2 go_s level_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmgsp1 go_s dead mid_go_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgsp2 mid_go_s level_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* go_r_b is dead or level, taken from the ramp in one gate, because from dead it would take two
* and the reset pulse would outlast the set pulse. its wide pull-up switches early on the ramp
* like the dead inverter.
xmgrn1 go_r_b width_b mid_go_r vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmgrn2 mid_go_r level_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmgrp1 go_r_b width_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgrp2 go_r_b level_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* steering gates, setb = nand(p, go_s) and rst = nor(pb, go_r_b)
* the pull-down of setb and the pull-up of rst are wide so that both edges are sharp at the
* latch. with 2 um and 7 um the set through the latch's pmos came 12 ps later at slow_cold than
* at typ against the reset. the width of the rst pull-up centres the skew over the corners.
xmsn1 setb p sn1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmsn2 sn1 go_s vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmsp1 setb p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp2 setb go_s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmrp1 rst pb rp1 vdd sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xmrp2 rp1 go_r_b vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
xmrn1 rst pb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmrn2 rst go_r_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends dtc
