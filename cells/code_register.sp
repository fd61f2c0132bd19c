.subckt code_register d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 clk4 clk6 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss

.subckt code_register_ff d ck ck_b q vdd vss
* master, transparent while the clock is low
xmmtn d ck_b master vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmmtp d ck master vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmmin master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmip master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keepers, weak against the pass gates
xmmkn master master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmmkp master master_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* slave, transparent while the clock is high
xmstn master_b ck slave vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmstp master_b ck_b slave vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmskn slave q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmskp slave q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output drives a dtc latch input and its wire
xmsin q slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsip q slave vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends code_register_ff

.subckt code_register_latch d ck ck_b q vdd vss
* the slave half of code_register_ff behind an inverter, transparent while the clock is high
xmdn d_b d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdp d_b d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstn d_b ck slave vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmstp d_b ck_b slave vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmskn slave q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmskp slave q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsin q slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsip q slave vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends code_register_latch

* clk4 buffer, the standard tap input first
* every solver bit is taken on tap 4, because a tap 6 capture comes after the next word at slow_cold
xmfour0n four_0 clk4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfour0p four_0 clk4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfour1n four_1 four_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfour1p four_1 four_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfour2n ck_four_b four_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfour2p ck_four_b four_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfour3n ck_four ck_four_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmfour3p ck_four ck_four_b vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xwfoura ck_four vss cparasitic c=10f
xwfourb ck_four_b vss cparasitic c=10f

* bits 0 to 15 to dtc0 and dtc1, whose latches are closed at tap 4
xff0 d0 ck_four ck_four_b q0 vdd vss code_register_ff
xff1 d1 ck_four ck_four_b q1 vdd vss code_register_ff
xff2 d2 ck_four ck_four_b q2 vdd vss code_register_ff
xff3 d3 ck_four ck_four_b q3 vdd vss code_register_ff
xff4 d4 ck_four ck_four_b q4 vdd vss code_register_ff
xff5 d5 ck_four ck_four_b q5 vdd vss code_register_ff
xff6 d6 ck_four ck_four_b q6 vdd vss code_register_ff
xff7 d7 ck_four ck_four_b q7 vdd vss code_register_ff
xff8 d8 ck_four ck_four_b q8 vdd vss code_register_ff
xff9 d9 ck_four ck_four_b q9 vdd vss code_register_ff
xff10 d10 ck_four ck_four_b q10 vdd vss code_register_ff
xff11 d11 ck_four ck_four_b q11 vdd vss code_register_ff
xff12 d12 ck_four ck_four_b q12 vdd vss code_register_ff
xff13 d13 ck_four ck_four_b q13 vdd vss code_register_ff
xff14 d14 ck_four ck_four_b q14 vdd vss code_register_ff
xff15 d15 ck_four ck_four_b q15 vdd vss code_register_ff

* bits 16 to 31, held for the tap 6 latches
xff16 d16 ck_four ck_four_b early16 vdd vss code_register_ff
xff17 d17 ck_four ck_four_b early17 vdd vss code_register_ff
xff18 d18 ck_four ck_four_b early18 vdd vss code_register_ff
xff19 d19 ck_four ck_four_b early19 vdd vss code_register_ff
xff20 d20 ck_four ck_four_b early20 vdd vss code_register_ff
xff21 d21 ck_four ck_four_b early21 vdd vss code_register_ff
xff22 d22 ck_four ck_four_b early22 vdd vss code_register_ff
xff23 d23 ck_four ck_four_b early23 vdd vss code_register_ff
xff24 d24 ck_four ck_four_b early24 vdd vss code_register_ff
xff25 d25 ck_four ck_four_b early25 vdd vss code_register_ff
xff26 d26 ck_four ck_four_b early26 vdd vss code_register_ff
xff27 d27 ck_four ck_four_b early27 vdd vss code_register_ff
xff28 d28 ck_four ck_four_b early28 vdd vss code_register_ff
xff29 d29 ck_four ck_four_b early29 vdd vss code_register_ff
xff30 d30 ck_four ck_four_b early30 vdd vss code_register_ff
xff31 d31 ck_four ck_four_b early31 vdd vss code_register_ff

* clk6 buffer, the standard tap input first
* four small stages before the drivers set the delay that wins the hold race against the dtc3 latch
xmsix0n six_0 clk6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsix0p six_0 clk6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsix1n six_1 six_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsix1p six_1 six_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsix2an six_2 six_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsix2ap six_2 six_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsix3an six_3 six_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsix3ap six_3 six_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsix2n ck_six_b six_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsix2p ck_six_b six_3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsix3n ck_six ck_six_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmsix3p ck_six ck_six_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xwsixa ck_six vss cparasitic c=5f
xwsixb ck_six_b vss cparasitic c=5f

* bits 16 to 31 to dtc2 and dtc3, passed while tap 6 is high
xlatch16 early16 ck_six ck_six_b q16 vdd vss code_register_latch
xlatch17 early17 ck_six ck_six_b q17 vdd vss code_register_latch
xlatch18 early18 ck_six ck_six_b q18 vdd vss code_register_latch
xlatch19 early19 ck_six ck_six_b q19 vdd vss code_register_latch
xlatch20 early20 ck_six ck_six_b q20 vdd vss code_register_latch
xlatch21 early21 ck_six ck_six_b q21 vdd vss code_register_latch
xlatch22 early22 ck_six ck_six_b q22 vdd vss code_register_latch
xlatch23 early23 ck_six ck_six_b q23 vdd vss code_register_latch
xlatch24 early24 ck_six ck_six_b q24 vdd vss code_register_latch
xlatch25 early25 ck_six ck_six_b q25 vdd vss code_register_latch
xlatch26 early26 ck_six ck_six_b q26 vdd vss code_register_latch
xlatch27 early27 ck_six ck_six_b q27 vdd vss code_register_latch
xlatch28 early28 ck_six ck_six_b q28 vdd vss code_register_latch
xlatch29 early29 ck_six ck_six_b q29 vdd vss code_register_latch
xlatch30 early30 ck_six ck_six_b q30 vdd vss code_register_latch
xlatch31 early31 ck_six ck_six_b q31 vdd vss code_register_latch

.ends code_register
