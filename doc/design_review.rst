Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases through it at the worst
corner and reported only faults they could show. A second reading of the plan and the specification added the cases
marked S1 to S6, and the block benches the case marked B1. Each row gives the failing case, its severity, the fix,
and the test or run that covers it. Where the covering test belongs to later work, the row says so and names its key
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The closed loop's -3 dB point, not the crossover, is judged. With I_p = 370 uA the loop reached 3.26 MHz
       against a limit of 2.6 MHz.
     - serious
     - I_p 220 uA, I_i 40 uA, C_i 3.3 pF, C_p 1.2 pF: crossover 1.27 MHz, -3 dB point 1.94 MHz, 63 deg margin.
     - Model rows ``bandwidth`` and ``phase_margin`` on bench ``model`` at every corner, from the blocks fitted
       at the corner with the pump trim at its reset value.
   * - R2
     - A beta-multiplier pump current makes I_p R_p follow mobility, which moves the bandwidth across the whole
       window between -40 and 125 C.
     - serious
     - Pumps and DAC take V/R currents from a res_high_po resistor matched to R_p. K_vp is held within +-20 %.
     - ``bias`` cell and its bench; K_vp printed by bench ``osc`` at every corner; the bandwidth row on bench
       ``model`` at ss and ff.
   * - R3
     - Counting ``ck_fb`` over 48 reference cycles resolves 2 %, or 2.5 band steps, and no kit flop counts the
       2.4 GHz phase.
     - serious
     - ``divcnt``, a gated divide-by-32 prescaler on Q whose low bits the logic reads after the gate closes.
     - ``divcnt`` cell and bench ``divcnt``, own rows at every corner and both crossings; ``nukspur_band_search`` counts ``ck_cnt`` and the
       low bits. The cold-start row on bench ``model`` is not met yet (``nukspur:spec:cold_lock``).
   * - R4
     - A plain binary band search can end a full step from the target while a band reaches only 2/3 of a step.
     - serious
     - The search ends on the nearer of its last two bands, and each band reaches 0.6 of a step either side of the
       preset voltage.
     - Own row ``band_reach`` on bench ``osc`` at every corner; the loop bench's preset search ends on the nearer
       band; the Icarus bench ``tb_control`` runs a target 3 MHz below a band and two either side of a midpoint.
   * - R5
     - A window bounded by reference edges counts 31, 32 or 33 feedback edges in lock, so lock would drop every
       few microseconds.
     - serious
     - Gray-coded count sampled on the falling reference edge, and loss of lock only on two counts in one window
       or one count in two windows.
     - ``nukspur_lock_detect``; the Icarus bench ``tb_control`` holds lock over 10,000 windows at
       \|F\| = 1/1024 and 1/2 with behavioural feedback edges. The bench around the model waits for
       ``nukspur:spec:logic_bench``.
   * - R6
     - The PFD's early/late bit has a sawtooth mean in the fractional phase, so it can't drive the sign-LMS.
     - serious
     - The LMS correlates the latch comparator on V_int, with a (1 - z^-1) r dither on the MASH's second stage
       while it runs.
     - The comparator is in ``lf``, the dither behind ``cal_dither`` in the MASH, and the sign-LMS in
       ``nukspur_cancel``, checked in Icarus against a behavioural comparator (``tb_control``). The cases around
       the model wait for ``nukspur:spec:logic_bench``.
   * - R7
     - A dither of non-zero mean, or an FCW that reaches the MASH and the pattern accumulator on different cycles,
       turns the pattern away from the oscillator's phase.
     - serious
     - Zero-mean first-differenced dither, the pattern accumulator adding the MASH's mean input exactly, and one
       agreed reference cycle for a new FCW.
     - Icarus bench of the logic (pattern accumulator against 2 acc1 every cycle, and the handshake). The hop row
       waits for ``model``.
   * - R8
     - Only the I phase drives the chain, which adds 10 to 18 fF to it and skews the quadrature by about 2 ps.
     - serious
     - Equal loads on all four phases; ``divcnt`` on Q is the load twin of the chain's first cell.
     - Row ``quadrature`` of ``signoff/qdiv.toml`` on the drawn divider's extraction, all four outputs loaded
       equally. The loop simulates the extraction. Bench ``quad`` (extracted divider, schematic spine, 20
       samples at tt) shows the load twin does not hold in lock: ``divcnt`` idles with its tails off and loads Q
       less than the running first cell loads I, so Q leads I at the lane taps, by 5.7, 8.1 and 3.8 ps at tt, ss
       and ff (nominal) in the clean-clone run of 63ff54f. Rows ``spacing``, ``spacing_corners`` and ``duty``
       stand pending; ``duty_corners`` is met there (0.11, 1.77 and 0.24 %).
   * - R9
     - The reference buffer kicks the tank on both edges, and the falling edge's term flips sign with the parity
       of FCW's integer part.
     - serious
     - The buffer draws its rail charge mainly on the rising edge; calibration runs at both parities.
     - Own row ``refbuf_fall_share`` on bench ``refbuf``. The spur row waits for ``model``.
   * - R10
     - A hop that presets V_int to mid-range starts up to half a band off and needs up to 3.2 us to settle.
     - serious
     - A 6-bit V_int preset per channel through a res_high_po ladder, captured after first lock.
     - Ladder, switch and comparator in ``lf``; the SAR in ``nukspur_sequencer`` (``tb_control`` stores code 37).
       The hop row on bench ``model`` is not met yet (``nukspur:spec:hop_relock``).
   * - R11
     - A 1.5 us closed-loop run can't settle to 10 ppm, because trapezoidal integration at 4.25 ps runs the tank
       slow against a preset taken at a finer step.
     - serious
     - The preset comes from a run at the same maximum step, and the run is 2 us.
     - Bench ``loop``: its preset search runs the transistor oscillator at the same step. The whole run on
       transistors would take hours a corner, so the lock rows take the two-run form, and the points and CPU time
       of each run are in the README.
   * - R12
     - ``ck_fb`` was also the first cell's modulus input, and with the PFD's gate on it rose in 352 to 363 ps
       against a 425 ps sampling instant, so every period asked as 23 counted 22 at tt.
     - serious
     - The second cell's modulus output drives the first cell's modulus input alone (``mfb``), and a kit buffer
       drives ``ck_fb`` to the PFD and the logic. The loop bench pairs each counted period with the ratio logged
       at its first edge.
     - Own row ``chain_ratios`` on bench ``chain`` at every corner (4.8 GHz, PFD as load), which also prints the
       slack on ``mfb``; row ``transistor_count`` on bench ``loop`` at tt.
   * - R13
     - The modulus bits changed about 0.6 ns after ``ck_fb`` rose, inside the first cell's second sampling window
       at ss, so a new m0 met old m1 to m3.
     - serious
     - The MASH and the rest of the ck_fb domain run on the falling edge of ``ck_fb``.
     - Bench ``chain`` with the bits changing 0.5 and 0.8 ns after that falling edge, at every corner; the Icarus
       bench of the logic checks that mod never moves while ``ck_fb`` is high.
   * - R14
     - The frequency row took a least-squares slope over 50 cycles of a MASH pattern that repeats every 128.
     - serious
     - The settling run lasts 3.2 us after the close, its window holds the last 128 cycles, and the bench prints
       the slope's standard error beside ``freq_err_ppm``.
     - Bench ``loop`` (``window_cycles``, ``freq_err_stderr_ppm``): 0.72 +- 1.67, 0.36 +- 1.21 and
       1.07 +- 1.77 ppm over 128 cycles at tt, ss and ff in the sign-off run of 9666178.
   * - R15
     - With only an LSB dither the MASH repeats a short pattern whose low harmonics pass the loop, about -27 dBc
       at f_SC at the quadrature outputs in the typical settling run.
     - serious
     - The second stage takes a first-differenced whole-word dither in lock as well, with N held to 22 to 26 and
       the held difference kept in acc2. The per-cycle model ``scripts/mash_tones.py`` puts the worst MASH tone at
       -46.7 dBc at the quadrature outputs (46 + 1/16), and below -50 dBc at every other channel of its table.
     - The per-cycle model, the loop bench's line at f_SC (``residue_fsc_dbc``), and bench ``model``'s largest
       tone with the DAC off and no coupling (``mash_tone_dbc``): -42.1 dBc at tt in the sign-off run of 9666178,
       at 3.32 MHz on FCW 46.015625. The -50 dBc aim is missed; the spur row after calibration holds at
       -46.4 and -45.2 dBc at tt and ss there, and -46.6 dBc at ff in the run of 425d0a9.
   * - R16
     - The DAC was sized for a coupling six times larger than the buffer draws.
     - serious
     - Size the DAC's full scale to about ten times the coupling fitted on the imbalanced oscillator.
     - Not met: bench ``model`` prints the DAC's full scale against the coupling's fundamental, both as phase at
       the oscillator (``dac_coupling_ratio``): about 9,300 at tt. Ten times the coupling would need an LSB of
       about 1e-19 C, under one electron, so the DAC has not been resized (design notes).
   * - R17
     - The typical lock rows stood met on the settling run while the transistor cycles miscounted.
     - serious
     - The loop bench prints ``phase_err_ps`` and ``freq_err_ppm`` only where every transistor ratio is right and
       each of the 20 transistor cycles lies within 10 ps of the settling run's on the same cycle; otherwise it
       prints them as ``settle_phase_err_ps`` and ``settle_freq_err_ppm``, which no row reads.
     - Bench ``loop`` (``agree_max_ps``, ``transistor_ratio_errors``, ``transistor_settle_ratio_errors``): at
       tt, ss and ff in the clean-clone run of 90e3c4d every transistor ratio was right and the largest difference
       5.55, 6.54 and 5.11 ps, so rows ``lock`` and ``lock_freq`` stand met at 0.52, 10.56 and 6.56 ps.
   * - R18
     - The sign-off took 91 minutes, and the ten transistor cycles took 29 minutes at tt and over 55 at ff.
     - serious
     - ``divcnt`` idles with its tails off while disabled. The transistor run starts once the search and the
       1.1 ns start run end, measures its own tank and has its V_int trimmed by a bench switch, so no separate
       probe runs first; the tank steps at T_VCO/40; the loop closes at 115 ns; the settling run, the fits and
       the gain steps run beside the transistor run, and the oscillator bench runs as three decks.
     - Bench ``loop`` CPU times in the README: the transistor run took 634, 569 and 748 s at tt, ss and ff in
       the clean-clone run of 63ff54f (1,946, 1,771 and 2,434 s in the run of 9666178), and the loop bench 15.6,
       15.4 and 16.1 minutes, within the 45-minute aim. The four step runs added later cost about 170 s of CPU a
       corner. The clean-clone ``.ci/run`` of 90e3c4d took 74 minutes. Device bypass stays off (5.6 ps at tt).
   * - R19
     - The model took the pumps at the channel's preset, though ``cp_int``'s PFD-driven mismatch ran from +3.4 %
       at 0.45 V to -3.7 % at 1.35 V at ss.
     - serious
     - ``cp_int``'s sinks follow a half-size replica of the pump through a two-pair amplifier behind a 400 ns
       filter. The model fits both pumps at 0.45, 0.9 and 1.35 V and takes each PFD cycle's pumps at its own
       V_int.
     - Own row ``pump_mismatch`` (at most 1.5 %) on bench ``pump`` at every corner, pending: 0.95 % at tt and
       2.20 % at ff in the clean-clone run of 90e3c4d, 3.77 % at ss in a bench run of 0c79cd9, in ``cp_int``
       each time, after eight recorded attempts (the PFD's symmetric outputs brought ``cp_prop`` to 1.14 % or
       less). Bench ``model`` prints ``model_pump_mismatch_pct``.
   * - R20
     - The spur figures read the MASH's noise in 10 kHz bins, and one DAC LSB (about -54 dBc) let the sign-LMS
       add the line it was to remove.
     - serious
     - The spur meter reports each line's floor and gives a line under 10 dB above it as a bound. The sweeps run
       2^17 cycles. The DAC's reference is cut to a third of its charge (one LSB -63.9 dBc at tt), and the LMS
       moves A and theta only past four standard deviations of its correlation noise.
     - ``tests/test_spur.py`` (bound under shaped noise, line within 0.5 dB at both signs, a tone 3 bins away,
       a short record); bench ``model`` prints each line with its floor and ``dac_lsb_dbc``; bench ``logic``'s
       zero-coupling case holds A within 0.5 LSB. The -60 dBc aim is not shown, since the worst channels stay
       bounds near -50 dBc.
   * - R21
     - The MASH 1-1's quantization jitter, 3.95 ps in a linear loop, is what the filter topology gives; the
       budget read 4.32 ps against 5.85 ps in the model's own record.
     - serious
     - The budget runs the model with the logic's own MASH and takes its ratio sequence through the linear loop
       (the lock-mode dither included). A charge DAC cancelling the MASH's error at the pumps is later work.
     - Bench ``budget`` prints ``mash_jitter_ps`` beside ``model_mash_ps`` from the same run (5.91 against
       5.80 ps at tt). The stretch row ``total_jitter`` stays unmet.
   * - R22
     - No bench started the bias from power-up, and its CML reference runs from 65 uA (ss, -40 C) to 152 uA
       (ff, 125 C, 1.71 V) while the divider and chain benches ran on a fixed 100 uA.
     - serious
     - Longer core nfets and wider pfets in the beta multiplier, which failed a 20 us ramp (548 to 671 ns). The
       chain bench takes its tails from the bias cell, and the drawn divider's crossing rows state the bias's
       current there.
     - Own rows ``bias_start``, ``bias_start_cold`` and ``bias_start_hot`` on bench ``bias`` (worse of 10 ns and
       20 us ramps, at most the sequencer's 500 ns); bench ``loop`` prints ``bias_held_err_mv``; rows
       ``chain_ratios_slow_cold`` and ``chain_slack_slow_cold``, and ``quadrature_slow_cold`` in the divider's
       configuration.
   * - R23
     - No net between blocks in the levels carried a wire load.
     - serious
     - Every such net carries a capacitance from the stated floorplan (``doc/notes/spine.rst``), and the chain
       level carries 3 fF between cells and 15 fF on the counter's outputs.
     - Every bench that includes ``levels/``; the chain rows at every corner and crossing.
   * - R24
     - The bias, through both pumps, set the in-band phase noise near -98 dBc/Hz at tt.
     - serious
     - The pumps' ``vbn_cp`` diode runs at four units. An RC filter was tried and dropped, because its resistor's
       own noise takes the diode's place in band, and one slow enough to help would settle past the bias wait.
     - Bench ``budget`` prints ``inband_dbc_hz`` with ``inband_bias_dbc_hz`` and ``inband_pump_dbc_hz``. In the
       clean-clone run of 90e3c4d the bias reads -108.5 dBc/Hz in band at tt, under the pumps' own -104.3, and
       random jitter met its 0.6 ps aim at tt (0.472 ps, estimate from device noise).
   * - R25
     - The macro had no ``cnt_en``, ``ck_cnt`` or ``cnt_low`` pins, so the band search counted nothing and
       ended on band 0.
     - serious
     - ``divcnt`` counts freely on ``cnt_en_l``, and kit buffers carry its bits out.
     - Bench ``search_count``, own row at tt.
   * - M1
     - The MASH 1-1 error at the PFD was given as +-850 ps; it is one divider-input period, +-425 ps.
     - minor
     - Plan corrected.
     - Figure only.
   * - M2
     - The first coupling estimate, -37 dBc, was the oscillator's level; at the quadrature outputs it is -39 to
       -43 dBc.
     - minor
     - The DAC's range is sized for ten times the estimate.
     - ``cp_prop`` DAC range (bench ``dac``).
   * - M3
     - The DAC code changed inside its pulse at the slow corner.
     - minor
     - ``cp_prop`` latches the code on the falling edge of ``ck_ref``.
     - Not covered now. Bench ``dac`` holds each code from the operating point.
   * - M4
     - ``ck_fb``'s period falls to 9.17 ns at N = 22 and 4.8 GHz.
     - minor
     - ``ck_fb`` is constrained as its own clock at 8 ns.
     - Later work (``logic_flow``).
   * - M5
     - At \|F\| = 1/2 the rescale asks for 7.6 times the amplitude.
     - minor
     - The amplitude is clamped there without raising ``cal_sat``.
     - ``nukspur_cancel`` with register QUIET; ``tb_control`` clamps at 1/2 with ``cal_sat`` low and raises it
       at 1/8.
   * - S1
     - A 6-bit ladder has 13 mV steps, while the calibration dither moves V_int by about +-5 mV. At a channel whose
       mean V_int lies 6 mV from a tap the comparator gives one bit and the LMS can't converge.
     - serious
     - A fine threshold trim under the ladder, servoed to a balanced comparator bit during the LMS, and the
       quantised threshold in the model.
     - The logic servoes a fine code ``vfine`` (``tb_control``), and ``lf`` moves its comparator's threshold by
       0.82 to 0.94 mV a code at tt, ss and ff (bench ``lf``, outside the sign-off). The model quantises the
       threshold in the same 1/16 steps, with its code 0 on the ladder rather than the circuit's code 8.
   * - S2
     - A matched oscillator has no fundamental of its kick response, so a spur row fitted to matched benches passes
       with the DAC off.
     - serious
     - Fit the kick response on an oscillator with a stated imbalance (3-sigma mismatch and unequal wire loads) at
       every corner, and print the uncancelled spur beside the row.
     - Bench ``model`` fits the kick response on an oscillator with 5.8 mV of gate offset on one side of the
       pair (3 sigma) and 2 fF more on ``tp``, and prints ``spur_uncancelled_dbc`` and the coupling's own line.
       It is fitted at each corner's bench run.
   * - S3
     - A plain +-1 LSB dither accumulates, so the oscillator's phase walks away from the pattern accumulator within
       minutes.
     - serious
     - The LSB dither is first-differenced, b[n] - b[n-1], so its sum stays bounded.
     - Built in ``nukspur_mash``; the Icarus bench checks the bounded sum.
   * - S4
     - A band search or a cycle slip shifts acc1 against the pattern accumulator, which then cancels at the wrong
       phase on every later channel.
     - serious
     - After each relock, and before cancellation or LMS is enabled, reload the pattern accumulator from 2 acc1
       through the handshake, with the pipeline delay corrected.
     - ``nukspur_cancel`` and ``nukspur_phase_cdc``; ``tb_control`` checks the pattern accumulator against
       2 acc1 on 2,000 cycles after a reload.
   * - S5
     - A balanced early/late test never declares lock on an integer channel, where acc1 stands still, and comes
       late near one.
     - serious
     - Declare lock on a phase window: every feedback edge within about +-1 ns of its reference edge in all four
       windows.
     - ``nukspur_lock_detect`` with a delay-line window of about +-1 ns; ``tb_control`` declares lock after 162
       cycles.
   * - S6
     - Loss of lock is missed for frequency errors under 1/64, because the rule restarts its count every window.
     - serious
     - Keep a running difference of reference and feedback counts from the moment of lock, and clear ``locked``
       when it persistently differs by one.
     - ``nukspur_lock_detect``; ``tb_control`` drops lock 73 cycles into a 1 % error.
   * - B1
     - The DAC's sign alone moved 29 LSB at tt, through its load on ``ck_ref`` and its steering.
     - serious
     - ``ck_ref`` drives one fixed-load inverter, both outputs switch in every cycle, and each bit drives its switch
       through two inverters.
     - Row ``dac_sign_charge`` (bench ``dac``).
