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
