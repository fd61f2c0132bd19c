# Benches

Every bench is a plain ngspice deck run by `signoff`, which supplies the models, the corner and the cells. Each deck saves only the nodes that its figures need and writes them to waves.dat in its run folder, and scripts/post.tcl turns them into figures where the deck does not print its own.

| bench | circuit | simulated | figures |
|---|---|---|---|
| carrier | whole front end with the solver in d_cosim, PA load | preset search, then 84 ns | count_errors, edge_error_lsb, power_mw, static_offset_ps, hold_margin_ps, setup_margin_ps, pulse_margin_ps, preset_error_ps |
| ramp | as carrier | preset search, then 91 ns | count_errors, edge_error_lsb, preset_error_ps |
| inl | DLL, four DTCs, latch, driver, PA load, words from sources | preset search, then 198 ns | inl_lsb, taps_lsb, fine_lsb, polarity_lsb, history_lsb, preset_error_ps |
| heal | as inl | preset search, then 41 ns | wrong_levels, checked_levels, preset_error_ps |
| lock | DLL with its tap and bias loads, supply ramp | 550 ns | cycles, power_mw |
| dll_step | as lock, preset near lock | preset search, then 137 ns | overshoot_pct, preset_error_ps |
| relock | as dll_step, en low for 0.1 ns and for one cycle | preset search, then 360 ns | cycles_pulse, cycles_cycle, preset_error_ps |
| dtc_block | one DTC on the idle DLL's own DTC bias leg, vp from a search on a copy of the line's stage, taps from that copy, latch, driver, PA load | vp search, then 21 ns | span_ps, change_error_ps, history_ps, path_skew_ps, path_skew31_ps, base_delay_ns, pulse widths |
| bias_kick | as dtc_block with two DTCs on one bias, the neighbour firing at code 0 and 31 in alternate frames | vp search, then 21 ns | kick_ps, shift_code0_ps, shift_code31_ps, vn_swing_mv |
| latch_skew | steering latch and driver, PA load | 13.5 ns | skew_ps and delays |
| steer_latch_skew | drawn steering latch, extracted, with the schematic driver and PA load (signoff/steer_latch.toml) | 13.5 ns | skew_ps and delays |
| dtc_span | drawn DTC, extracted, on the idle DLL's own DTC bias, vp and taps as in dtc_block, schematic latch, driver and PA load (signoff/dtc.toml) | vp search, then 13.5 ns | span_ps, delay0_ps, delay31_ps, span_rst_ps |
| mc_line | copy of the line with its real node and tap loads, biased from the line bias (make mc) | bias search of two or three 6 ns runs | tap_inl_lsb, tap errors, line_error_ps |
| mc_dcdl | DTC0 on taps 0 and 1 of the same line copy, biased from the DLL, with the steering latch, driver and PA load (make mc) | bias search, then 19.2 ns | fine steps, span_ps, span_error_lsb, base_ps, full_ps |
| jitter | each stage of the path to the PA gate | .noise at each switching point | rms_ps and its contributions |

## Preset start

A preset bench starts from an empty line with the start-up controller released and the tap 0 flip-flop not yet armed. A search of up to six secant steps in the same run, each at most 0.1 V and stopping within 0.2 ps, sets the filter voltage so that the second line delay (tap 8 edge 1 against tap 0 edge 1) equals the period. It starts from 0.52 + 1.6 (vdd - 1.2) V, which three steps bring to the period at the three corners. The first edge through the empty line runs about 18 ps slower than the following ones, so it cannot serve as the target. Each preset bench prints preset_error_ps, the line delay against the period at its first measured frame, which its preset row holds within 0.5 LSB.

## Operating point

The whole-circuit decks need help to find their operating point, because ngspice drops every .ic value when it falls back to a transient operating point. The preset state is set by .ic on nodes that are low in that state, the code register's outputs included, because a node held at the supply stops source stepping at slow_cold. The decks skip gmin stepping (gminsteps=0) and use KLU, with which source stepping also converges after each reset of the search at slow_cold. carrier and ramp allow 200 Newton iterations for each source step (itl2). At slow_cold source stepping still fails at a few filter presets (4 of 51 in a sweep on the netlists of commit e1377c4), which change from netlist to netlist, so a search step can lose its operating point and void the run. carrier and ramp hold the solver in reset through the search. The failure notes on the operating point and on the preset search at slow_cold give the details.

## Accuracy and cost

The long decks run with gear integration, reltol=1e-3 and a 5 ps maximum step. Against reltol=1e-4 on the heal circuit at typ (41 ns after the preset), reltol=1e-3 moved no output edge by more than 0.6 ps (0.06 LSB) and took 337 s instead of 507 s. A 20 ps maximum step together with reltol=1e-3 moved an edge by 2.9 ps and was rejected. On the inl bench at typ, a 10 ps maximum step took 1077 s instead of 1310 s but moved taps_lsb by 0.08 LSB and preset_error_ps by 0.87 ps, so the 5 ps step was kept (`signoff sim` runs of two copies of the inl deck as it stood before commit 6286237 added KLU). These were runs of a copy of the heal deck with a fixed filter voltage, made on this machine with other simulations beside them.

## Run time

The times below are the elapsed times that ngspice printed for each run of the signoff run in `.ci/run` on a clean clone of commit 214a5f3, on 8 cores with eight runs side by side and one or two other simulations beside them for its first 20 minutes. The steer_latch_skew and dtc_span times are from the signoff runs of signoff/steer_latch.toml and signoff/dtc.toml on the same clone, made side by side after it.

| bench | typ | slow_cold | fast_hot | mismatch samples |
|---|---|---|---|---|
| inl | 23.1 min | 23.1 min | 24.8 min | 22.9 to 25.8 min each, 8 runs |
| carrier | 19.3 min | 20.0 min | 21.3 min | |
| ramp | 20.4 min | | | |
| heal | 7.9 min | 8.6 min | 8.1 min | |
| lock | 22.7 min | 22.7 min | 22.5 min | |
| dll_step | 8.2 min | 7.6 min | 8.3 min | |
| relock | 15.7 min | | | |
| jitter | 4.0 min | 4.0 min | | |
| dtc_block | 3.6 min | 3.3 min | 3.3 min | |
| bias_kick | 5.3 min | 4.8 min | 4.2 min | |
| latch_skew | 2.6 s | 3.3 s | 3.2 s | |
| steer_latch_skew | 4.2 s | 4.9 s | 4.6 s | |
| dtc_span | 2.2 min | 2.1 min | 2.3 min | |

The models configuration of that `.ci/run`, with the build, the project's tests and the layout before it, took 4118 s (68.6 minutes) of wall time. Its verdict was FAIL, because the pending list of that commit still held ramp_error, which the run met (1.47 LSB). The pending list was set from this run afterwards, and every other row agreed with it. signoff/dtc.toml took 143 s (SIGNOFF OPEN, its span row pending) and signoff/steer_latch.toml 16 s (SIGNOFF PASS), so the whole `.ci/run` takes about 72 minutes. The inl bench and its eight mismatch samples fill the eight workers for the first 25 minutes. The operating point's repair (see Operating point) cut the preset benches' run times to between a third and a half of those of commit 9ba408f, whose `.ci/run` took 146 minutes locally and 103 minutes in CI. The signoff run of commit 0718170's netlists took 61.7 minutes. The runs of this commit are longer because the driver has four stages, the code register sixteen more latches, and the carrier and ramp allow more Newton iterations to each source step.
