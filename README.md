# aria-quartet

aria-quartet is the transistor-level front end of a digital interpolating phase modulator in IHP SG13G2, on sg13_lv devices at 1.2 V. It places the edges of a rail-to-rail carrier for a power amplifier's gate on a grid of 9.766 ps (8 bits in each 2.5 ns sample) at 400 MS/s, for carriers of 300 to 500 MHz. A delay-locked line divides the sample into eight taps, four DTCs (tap select, 5-bit varactor DCDL and pulse generator) each own one quarter of it, and every pulse carries the level that the carrier must have after the edge into a set/reset steering latch, so a missed pulse costs one wrong level and no more. A SystemVerilog solver turns the phase increment of each sample into the four DTC words.

```
clk_ref -> input buffer -> line gate -> 8-stage starved line -> tap buffers 0..8
                  ^                         ^ vn, vp            | tap0..7 to the DTCs, taps 4 and 6 clock the code register
        start-up controller                 |                   | taps 0 and 8 to the PFD
                                            |                   v
                                  bias <- filter <- charge pump <- PFD

dphi -> solver -> code[31:0] -> code register -> DTC0..DTC3 -> set/reset -> steering latch -> driver -> out
```

## Results

Figures from the signoff run of `.ci/run` on a clean clone of commit 214a5f3, whose netlists, benches and configuration are those of the commit that carries this table. The steering latch is simulated from its extracted layout, every other block from its schematic with estimated wire loads, and with the drawn DTC the rows that the specification holds extracted fail (see [Drawn DTC](#drawn-dtc)). A dash marks a corner that the row does not run; signoff/pending gives the reason for each row that is not met.

| row | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| ramp_count (samples) | 0 | 0 | - | - | met |
| ramp_error (LSB) | 1.5 | 1.47 | - | - | met |
| toggle_count (pairs) | 0 | 0 | 0 | 0 | met |
| toggle_error (LSB) | 1.5 | 1.39 | 1.59 | 0.83 | pending |
| power (mW) | 2.5 | 2.60 | - | - | pending |
| inl (LSB) | 1.5 | 1.07 | 1.80 | 1.06 | pending |
| inl_mismatch, worst of 8 samples (LSB) | 2.5 | 2.82 | - | - | pending |
| heal (wrong levels) | 0 | 0 | 0 | 0 | met |
| lock (cycles) | 200 | 71 | 60 | 83 | met |
| dll_stability (overshoot, %) | 20 | 8.67 | 10.75 | 5.14 | met |
| jitter (ps rms, estimate) | 2 | 1.71 | 1.33 | - | met |
| solver_reset (unknown outputs) | 0 | 0 | - | - | met |
| static_offset (ps) | 3 | 3.67 | 11.36 | 2.81 | pending |
| pulse_margin (ps) | at least 100 | 586 | 479 | 686 | met |
| hold_margin (ps) | at least 0 | 96.9 | 182.7 | 60.7 | met |
| setup_margin (ps) | at least 300 | 1107 | 934 | 1166 | met |
| latch_skew (ps) | 3 | 0.98 | 0.37 | 0.93 | met |
| pulse_path_skew (ps) | within 3 | 2.11 | -0.40 | -1.11 | met |
| fine_span (ps) | 293.6 to 311.8 | 310.9 | 294.5 | 295.2 | met |
| code_change (ps) | within 2 | -0.78 | -1.78 | -0.88 | met |
| code_history (ps) | within 2 | 0.99 | 1.42 | 1.15 | met |
| bias_kick (ps) | 0.5 | 1.08 | 0.45 | 0.80 | pending |
| relock_pulse (cycles) | 200 | 0 | - | - | met |
| relock_cycle (cycles) | 200 | 70 | - | - | met |

toggle_error at typ is for the carrier bench's words, and a steady 3.5 pi carrier misses it at typ as well.

The preset rows hold the line delay at the first measured frame within 0.5 LSB. preset_ramp, preset_inl, preset_heal and preset_dll_step are met at every corner they run, and preset_carrier at typ and fast_hot. At slow_cold the carrier's line settles about 11 ps long (preset_carrier 11.2 ps, static_offset 11.4 ps), while the DLL alone settles at +2.2 ps, and the cause is not yet found. The rows of the model and the solver's flow have no bench yet, and dtc_area has no figure until the models configuration takes the DTC's layout. The failure notes in doc/failures describe each miss, doc/corners.md the crossed corners and doc/mismatch.md the 64-sample mismatch run.

### Drawn steering latch

The steering latch is drawn with the PDK's Magic device generators (signoff/steer_latch.toml). The four set pull-ups sit over the four reset pull-downs in identical columns at one pitch, each column joining its two drains to q through one metal2 strap. The header, the clear device, the enable inverter and the keeper are placed to their left. Its row is the skew of the drawn latch with the schematic driver into the PA gate, from the `signoff run` of signoff/steer_latch.toml on a clean clone of commit 214a5f3.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| steer_latch_skew, rise against fall into the PA gate (ps, limit 3) | 0.98 | 0.37 | 0.93 |
| rise delay, set pulse to PA gate (ps) | 253.1 | 390.9 | 183.1 |
| fall delay, reset pulse to PA gate (ps) | 254.1 | 390.6 | 184.0 |

| figure | value |
|---|---|
| area (bounding box) | 302.4 um2 (24.0 by 12.6 um) |
| wiring capacitance, all nets | 52.3 fF |
| wiring capacitance on q | 10.8 fF, of which 3.1 fF to head |
| DRC (KLayout deck of the PDK), LVS | clean, 16 extracted devices and 12 ports match |

![steering latch layout](doc/steer_latch_layout.png)

### Drawn DTC

The DTC is drawn on the same generators (signoff/dtc.toml). The NMOS devices sit in a lower row and the PMOS devices in an upper row, and an NMOS and a PMOS may share a column, while no two devices of one row do. Each source, drain and gate runs straight into a channel of nine metal3 tracks between the rows, on metal2 from the lower row and on metal4 from the upper row. The latch outputs and their decoded selects, which are static while a tap is high, run on eleven tracks under the lower row instead, and the supplies go to metal3 rails outside the rows. The varactor bank is one row of 31 units of one finger, with a grounded dummy unit at each end. The bits are interleaved in the order 4 3 4 2 4 3 4 1 ... 4, so that every bit is centred on the middle unit (bit 0). The unit gates share one metal3 strap over the bank, and that strap meets the rest of `fine` only through the middle unit's gate wire. The two starving devices are drawn as four single fingers in the order xmst0, xmst1, xmst1, xmst0. Its row is the fine span of the drawn DTC alone, on the idle DLL's own DTC bias, into the schematic steering latch, driver and PA gate, from the `signoff run` of signoff/dtc.toml on commit 9b0f74d.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| dtc_span, code 31 against code 0 (ps, 293.6 to 311.8) | 300.4 | 285.6 | 286.3 |
| delay from tap_lo to setb at code 0 (ps) | 594.4 | 942.3 | 426.8 |
| span of the first firing after the code change (ps) | 298.0 | 264.1 | 285.4 |

The same bench on the DTC's schematic (`signoff sim --schematic` on commit 9b0f74d) meets the row at every corner, with spans of 311.0, 294.4 and 295.3 ps, delays of 411.7, 640.8 and 310.8 ps and first firings after the change of 310.6, 292.9 and 294.8 ps at typ, slow_cold and fast_hot. The wiring of the drawn DTC adds 37 to 47% to the delay and takes 9 to 11 ps off the span, and at slow_cold the new fine code is not fully in place by the next firing (see the failure note on the DTC's wiring). In the whole circuit the drawn DTC fails toggle_count, toggle_error, heal, ramp_count and inl. Its tap-select and enable decode settles too slowly on the drawn wiring, so the first firing after a change of tap select or after a disabled quarter comes late or is lost at every corner, and its set path is slower than its reset path.

| figure | value |
|---|---|
| area (bounding box) | 5837 um2 (188.0 by 31.05 um) |
| wiring capacitance, all nets | 636 fF |
| wiring capacitance on fine | 28.7 fF, of which 13.5 fF to vss |
| DRC (KLayout deck of the PDK), LVS | clean, 138 devices and 16 ports match |

![DTC layout](doc/dtc_layout.png)

The increment ramp at typ, from the ramp bench's own run of the same netlist (`signoff sim` with make typ's settings on commit 9ba408f), is plotted below: the toggle error of every edge against its target.

![toggle errors of the increment ramp at typ](doc/ramp_typ.png)

## Use

    make check
    make typ

make check is the test command, which CI runs. It builds the solver's co-simulation library, runs the project's own tests and then `signoff run` on each configuration in signoff/. make typ runs the increment ramp on the whole front end at typical and plots its toggle errors into doc/ramp_typ.png.

`make corners` runs every bench at every corner, the relock run included, and records each run's log under runs/ (runs/failed.txt lists the runs that failed). make layout draws the steering latch and the DTC in batch Magic into build/layout/steer_latch.gds and build/layout/dtc.gds, and make check runs it before signoff. make layout_plot redraws doc/steer_latch_layout.png and doc/dtc_layout.png from those GDS files. make mc runs the mismatch benches of the line and the DCDL over 64 fixed-seed samples at typ on two cores, outside CI, and writes the mismatch report in doc from them. make model and make aclr are not written yet, and signoff/pending lists them. The DTC is drawn, but the models configuration still simulates its schematic.

The project needs the sign-off command `signoff`, which judges every row of the specification from the project's benches. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of rows, cells and faults that are not met or not built yet, each with its reason.

The other tools are ngspice 45 with the IHP SG13G2 PDK, Verilator (through ngspice's vlnggen and d_cosim), Icarus Verilog, Tcl 8.6, Magic with the PDK's technology files for make layout and, for the plots, ImageMagick and KLayout's Python module ($PYTHON_EXE).

## Layout of the project

| folder | contents |
|---|---|
| cells | one block a file, hand-written SPICE (dll, code_register, dtc, steer_latch, driver) and the top level aria_quartet.sp |
| rtl | the solver and its d_cosim wrapper |
| benches | ngspice testbenches |
| scripts | Tcl: measurement library, post-processing, vector generators, co-simulation build |
| tests | the project's own tests, and the inputs that it writes in tests/cases |
| signoff | the signoff configuration, the locked limits and corners, the pending list, and the mismatch run's configuration in signoff/mc |
| doc | datasheet, design review, bench notes and design failure notes |
