* solver in d_cosim, for whole-circuit decks
*
* The deck provides the analog nodes clk_ref, en and solver_rst_n, and the d_source
* model of the increments, for example
*   .model solver_dphi_source d_source(input_file="$ROOT/tests/cases/NAME.txt")
* The vector file holds one line per change of dphi, the time and then 13 states,
* dphi[12] first (0s or 1s). dphi must change away from the rising edges of clk_ref.
*   0n    0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s
*   3.75n 1s 1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s
* The words reach the front end on code0..code31 through 1k each. The solver
* has a latency of 8 clk_ref cycles, and the code settles about 0.5 ns after
* the clk_ref edge that launched it. Build the library with scripts/cosim.tcl.

asolver_in [clk_ref solver_rst_n en] [solver_clk solver_reset solver_enable] solver_threshold
.model solver_threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

asolver_dphi [solver_dphi12 solver_dphi11 solver_dphi10 solver_dphi9 solver_dphi8 solver_dphi7 solver_dphi6 solver_dphi5 solver_dphi4 solver_dphi3 solver_dphi2 solver_dphi1 solver_dphi0] solver_dphi_source

* the output delay keeps clock to output within 0.2 to 0.9 ns
asolver [solver_clk solver_reset solver_enable solver_dphi12 solver_dphi11 solver_dphi10 solver_dphi9 solver_dphi8 solver_dphi7 solver_dphi6 solver_dphi5 solver_dphi4 solver_dphi3 solver_dphi2 solver_dphi1 solver_dphi0]
+ [solver_word31 solver_word30 solver_word29 solver_word28 solver_word27 solver_word26 solver_word25 solver_word24 solver_word23 solver_word22 solver_word21 solver_word20 solver_word19 solver_word18 solver_word17 solver_word16 solver_word15 solver_word14 solver_word13 solver_word12 solver_word11 solver_word10 solver_word9 solver_word8 solver_word7 solver_word6 solver_word5 solver_word4 solver_word3 solver_word2 solver_word1 solver_word0] solver_logic
.model solver_logic d_cosim(simulation="$ROOT/build/cosim/solver_cosim.so" delay=400p)

asolver_out [solver_word0 solver_word1 solver_word2 solver_word3 solver_word4 solver_word5 solver_word6 solver_word7 solver_word8 solver_word9 solver_word10 solver_word11 solver_word12 solver_word13 solver_word14 solver_word15 solver_word16 solver_word17 solver_word18 solver_word19 solver_word20 solver_word21 solver_word22 solver_word23 solver_word24 solver_word25 solver_word26 solver_word27 solver_word28 solver_word29 solver_word30 solver_word31]
+ [solver_code0 solver_code1 solver_code2 solver_code3 solver_code4 solver_code5 solver_code6 solver_code7 solver_code8 solver_code9 solver_code10 solver_code11 solver_code12 solver_code13 solver_code14 solver_code15 solver_code16 solver_code17 solver_code18 solver_code19 solver_code20 solver_code21 solver_code22 solver_code23 solver_code24 solver_code25 solver_code26 solver_code27 solver_code28 solver_code29 solver_code30 solver_code31] solver_level
.model solver_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

rsolver0 solver_code0 code0 1k
rsolver1 solver_code1 code1 1k
rsolver2 solver_code2 code2 1k
rsolver3 solver_code3 code3 1k
rsolver4 solver_code4 code4 1k
rsolver5 solver_code5 code5 1k
rsolver6 solver_code6 code6 1k
rsolver7 solver_code7 code7 1k
rsolver8 solver_code8 code8 1k
rsolver9 solver_code9 code9 1k
rsolver10 solver_code10 code10 1k
rsolver11 solver_code11 code11 1k
rsolver12 solver_code12 code12 1k
rsolver13 solver_code13 code13 1k
rsolver14 solver_code14 code14 1k
rsolver15 solver_code15 code15 1k
rsolver16 solver_code16 code16 1k
rsolver17 solver_code17 code17 1k
rsolver18 solver_code18 code18 1k
rsolver19 solver_code19 code19 1k
rsolver20 solver_code20 code20 1k
rsolver21 solver_code21 code21 1k
rsolver22 solver_code22 code22 1k
rsolver23 solver_code23 code23 1k
rsolver24 solver_code24 code24 1k
rsolver25 solver_code25 code25 1k
rsolver26 solver_code26 code26 1k
rsolver27 solver_code27 code27 1k
rsolver28 solver_code28 code28 1k
rsolver29 solver_code29 code29 1k
rsolver30 solver_code30 code30 1k
rsolver31 solver_code31 code31 1k
