Design review
=============

The plan was reviewed before any circuit was designed, by reading and
arithmetic on concrete cases. Each finding below was fixed in the plan
without easing a limit, and each is covered by a bench or run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A start-up gate of 25 to 40 ps in front of the tap 0 PFD flip-flop
       makes the loop lock at the period plus that delay. At slow_cold tap 7
       then lands 35 ps late, INL over the taps at code 0 reaches about
       1.8 LSB, the frame wrap reverses and lock never reads.
     - serious
     - Both PFD flip-flops are clocked directly by identical tap buffers 0
       and 8. Start-up acts on their resets only.
     - inl and lock at every corner; carrier prints the static phase
       offset (row static_offset)
   * - R2
     - A short en-low, or a release near lock, pairs tap 8 edge n with
       tap 0 edge n+2. The line runs to two periods or sticks at the
       maximum-delay rail at fast_hot.
     - serious
     - en passes a two-flop synchroniser. The preset is held for 16 cycles
       after it rises and the line gate empties the line. On release the
       tap 8 flip-flop is free and the tap 0 flip-flop is armed at the
       first falling edge of tap 0.
     - relock bench, en low for 0.1 ns and for one cycle while locked
       (rows relock_pulse and relock_cycle at typ; make corners at every
       corner)
   * - R3
     - A bench preset near lock with the old gate starts with the wrong
       pairing, pumps about 80 ps the wrong way and needs about 130 cycles
       to settle, so a 33-period inl run ends 27 ps off.
     - serious
     - Preset benches start from an empty line with the controller
       released and the tap 0 flip-flop not armed, with the filter voltage
       from a line-delay search in the same run.
     - every preset bench prints preset_error_ps, held to 0.5 LSB (rows
       named preset_*)
   * - R4
     - A ratioed steering latch makes its rising edges through the weak
       keeper, 20 to 60 ps after the falling ones, which splits taps 3 and
       4 by about 1 LSB each way and alternates toggle errors by polarity.
     - serious
     - Set drives four parallel PMOS pull-ups and reset four parallel NMOS
       pull-downs on the output node with equal gate counts. The keeper
       only holds the level.
     - latch_skew at every corner (row latch_skew); inl and toggle_error
   * - R5
     - Bench run times do not close: 375 to 890 core-minutes against a
       45-minute plan and a 30-minute run limit.
     - serious
     - Loop gain of 0.1 to 0.2 a cycle so that presets settle in about 15
       cycles, carrier and ramp split, short lock ramp with a 5 ps step,
       the largest step that moves a figure by under 0.1 LSB, run limits
       set where needed.
     - CPU time of each bench and wall time of CI, recorded in the bench
       notes
   * - R6
     - Starved nodes of 30 fF with a noise excess of 20 give 2.04 ps of
       jitter against 2 ps. Noise on vctrl, vn and vp is common to every
       stage and adds coherently.
     - serious
     - Starved nodes of about 60 fF with the DLL's power share raised to
       1.2 mW. The jitter bench measures one stage's noise excess first,
       adds the bias noise coherently and reports each term.
     - jitter at typ and slow_cold; power at typ
   * - R7
     - The mismatch budget left out the DCDL, which adds 0.4 to 0.8 ns of
       starved delay that the loop does not correct: the worst of 8
       samples exceeds 2.5 LSB in 2.5 to 29 % of draws.
     - serious
     - Line stage sigma of 2.1 ps and DCDL starving devices of four times
       the line's area, INL offset taken as the midrange.
     - inl_mismatch (8 samples) in CI; make mc (64 samples, recorded)
   * - R8
     - At slow_cold a base delay of 0.6 ns, code 63 and a 250 ps pulse end
       1465 ps after tap 2i, 97 ps before the code latch reopens, so l_i
       can flip under a live pulse.
     - minor
     - Base delay at most 0.5 ns at slow_cold and pulses of 100 to 200 ps,
       so the latest pulse ends 240 ps before the latch reopens.
     - carrier at every corner prints the margin from the latest pulse end
       to the latch reopening (row pulse_margin, at least 100 ps)

Review of the first blocks
--------------------------

The first landed blocks were reviewed by reading the netlists and running
the two block benches at the three corners, with the DTC biased by a
stand-in for the DLL. Each finding is now covered by a row of the
project's own configuration, run in CI at every corner, or by a run named
here. Rows that are not met stand in the pending list with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R9
     - The reset path of the DTC has one inversion more than the set path,
       made up by a load on setb that matches at typ only. Rising and
       falling output edges were about 11 ps apart at slow_cold.
     - serious
     - A pulse path whose rising and falling output edges pass the same
       kinds of transitions, so that no trimming load is needed: a phase
       splitter into a NAND for set and a NOR for reset, and a driver of
       four tapered stages that settles within one tap at slow_cold.
     - dtc_block from the tap to the PA gate at every corner (row
       pulse_path_skew, at most 3 ps); sf and fs in the crossed corners
   * - R10
     - The fine span does not track the tap. It was 275.5 ps at slow_cold
       against 302.7 ps, a sawtooth of about 1.4 LSB at every tap boundary.
     - serious
     - The sense stage's trip placed between the line's NMOS and PMOS
       releases (PMOS 3.75 times the NMOS) and the varactor unit centred
       on the three corners. A DCDL with two timed nodes was tried and not
       adopted. sf, fs and two crossings stay outside.
     - dtc_block on the DLL's own bias at every corner (row fine_span,
       302.7 ps within 3 %); sf and fs in the crossed corners
   * - R11
     - The first firing after a code change differs from a repeated code
       by up to 4.3 ps, a systematic error on nearly every frame of a
       modulated carrier.
     - serious
     - The DCDL node returns through an unstarved device, and the DTC
       bias carries 120 um by 2 um of decoupling.
     - dtc_block at every corner (rows code_change and code_history, each
       within 2 ps); inl fires code 63 followed by code 31
   * - R12
     - A base delay of 0.556 ns at slow_cold leaves less than the planned
       240 ps from the latest pulse end to the latch reopening.
     - minor
     - The margin is measured rather than assumed.
     - carrier at every corner (row pulse_margin, at least 100 ps)
   * - R13
     - A smoke deck that nothing runs, a DTC port that drives nothing, and
       a block bench biased from a behavioural current.
     - minor
     - The smoke deck is removed, because carrier and ramp run the solver
       in d_cosim. dtc_block and bias_kick bias the DTC from the DLL's own
       dtc bias leg, with vp set by a search on a copy of the line's
       stage. The vp port follows the DCDL's design.
     - the configuration; the pending list while the port is unused
   * - R14
     - One DTC firing lifts the shared vn by about 15 mV, so each edge
       moves with the codes of its neighbours.
     - serious
     - The line is kept off the DTCs' bias, and the DTC bias carries
       three times its first decoupling. The kick is about halved but
       stays over its limit at typ and fast_hot after three attempts. A
       leg for each DTC is not built.
     - bias_kick at every corner (row bias_kick, at most 0.5 ps)
   * - R15
     - The solver's search step misses 400 MHz at the slow corner.
     - serious
     - Split each search step over two pipeline stages.
     - flow rows solver_setup, solver_hold and solver_route, with the
       model and the solver's flow
   * - R16
     - No edge at phase zero after en rises, and quarters without a
       crossing carry leftover search bits.
     - minor
     - Emit the edge at zero or state the start-up behaviour, and hold k
       when e is low.
     - the solver bench around the model
   * - R17
     - The inl bench never fired taps 1, 2, 5 and 7 at code zero.
     - serious
     - Two more periods in which every DTC fires its other tap at code
       zero, one for each polarity.
     - inl and inl_mismatch
   * - R18
     - A circuit fault planted in a drawn block's schematic changes
       nothing that is simulated.
     - serious
     - Circuit faults sit in blocks that stay schematic, or patch a cell
       and its layout script together.
     - the layout faults of the steering latch and the DTC, each caught by
       lvs; the circuit faults come with the model
   * - R19
     - The solver bench's tolerance hides an off-by-one in the search.
     - serious
     - Compare each edge with the model's time for an independently
       computed k, within 0.1 LSB.
     - solver_bench, with the model
   * - R20
     - CI wall time near 100 minutes.
     - serious
     - Circuit faults aim at the short model_tables bench, and the wall
       time of every CI run is recorded.
     - the bench notes (about 72 minutes for the signoff run of commit
       214a5f3)
   * - R21
     - signoff runs no bench that no row names.
     - minor
     - Block benches get rows of the project's own configuration.
     - dtc_block, bias_kick and latch_skew run in CI at every corner; the
       relock run holds its rows at typ in CI and runs at every corner in
       make corners

Cases from a second review of the plan
--------------------------------------

Three cases were found by reading the plan and the specification. Each
held for the plan, and each is covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - case
     - failing case
     - how it is covered
   * - P1
     - A starved DCDL node that has not returned to its rail by the next
       edge makes the delay depend on the previous code. The inl bench
       kept each swept DTC on one tap, which gives the node the longest
       time to return.
     - The DCDL node returns through an unstarved device. inl fires code
       63 followed by code 31 on one DTC and prints history_lsb, and
       dtc_block holds the same case within 2 ps at every corner (row
       code_history).
   * - P2
     - DTC0 gets its word last before its timed edge, and no row tested a
       large fine step there at slow_cold.
     - The code register captures DTC0's byte on tap 4. The carrier run
       steps DTC0's fine code from 0 to 31 and back in its last ten
       samples and prints the DTC0 setup margin at every corner (row
       setup_margin, at least 300 ps).
   * - P3
     - With one edge polarity per fine code, rise and fall skew of the
       pulse path hides in the inl figure.
     - inl fires every code twice with the levels inverted the second
       time and takes one common offset for both (polarity_lsb printed).
