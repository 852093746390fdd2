Design notes
============

Each failure met while the loop was first closed, with its cause and fix. Notes on single blocks are in
``doc/notes/``.

Closing the loop
----------------

Logic clocked twice on each edge
   The first stand-in loop divided by about 11 where the MASH asked for 23. The adc_bridge models had two
   thresholds, so each clock edge passed through the unknown state, and Verilog's ``posedge`` fires on 0 to X and
   again on X to 1. Every bridge into the logic now has one threshold at vdd/2.

Initial condition across the coil
   An ``.ic`` on the tank nodes, meant to start the oscillator, was enforced through the coil's inductance at the
   operating point and left 2e9 A in it, so the first step failed. The decks now start the tank with one 100 ps,
   1 mA current kick across it, the same in every run.

Frequency read through a digital bridge
   The stand-in divider passed its edges through XSPICE bridges, which place each edge on a time point, so the
   preset search saw no change for a 2 mV step of V_int. The preset now reads the tank's own zero crossings, over
   48 periods.

MASH idle until the FCW lands
   The MASH holds the integer ratio until the FCW handshake lands, which takes about ten feedback cycles after reset.
   At FCW = 47 + 1/64 each idle cycle moves the feedback edge 216 ps early, so the loop started 2 ns off and was
   still 150 ps off after 1.2 us. The pumps now stay off (``cp_en`` low, which holds the PFD in reset) until the
   MASH runs. The bench first runs the loop open at the preset, measures the settled phase, and moves the reference
   so that the loop closes with the reference 50 ps ahead.

MASH error taken over idle cycles
   The lock measurement takes out the mean of the MASH's accumulated error. Cycles before the MASH runs shift that
   mean by about 50 ps, so they are now left out of it (``settled``).

One co-simulation for each run
   ngspice's Icarus bridge runs one Verilog simulation in a process, and a second d_cosim instance stops with "This
   VVP simulation has already run". The counting stand-in for the 2/3 chain therefore runs inside the logic's own
   co-simulation (``benches/standins/standin_top.v``), and reaches the loop on a global node.

Closed loop too slow on transistors
   Ten nanoseconds of the whole loop on transistors (about 700 devices with the kit buffers) took 2,384 time points,
   7,730 Newton iterations and 54 s of CPU at tt, or 22.5 ms a point. A 2.3 us settling run at T_VCO/50 is about
   550,000 points, or some 3.4 hours a corner, well past the 30 minutes that a corner may take. The lock rows
   therefore take the two-run form: a settling run with the oscillator and dividers behavioural, fitted at the
   corner, and ten reference cycles on transistors started in lock. The whole run on transistors stays a make
   target (``make loop-full``).

Integrated phase node stalls Newton
   The first fitted oscillator integrated its phase on a capacitor and drove a sine from it. With the controls
   acting on that node the run took 23 Newton iterations a point at 0.7 ps steps, 350 s for 20 ns. The fitted
   oscillator is now an XSPICE ``d_osc`` whose control is the fitted frequency, and its divide-by-two output stays
   digital into the counting chain, so its edges place no analog time points.

Co-simulation output delay
   d_cosim delays its outputs by 1 ns unless told otherwise, which moved the counting chain's feedback edge 1 ns from
   the count it logged. The delay is now set to 500 ps, the clock to output of the logic's flops, in every deck.

Batch decks ran twice
   ngspice in batch mode runs a deck's ``.tran`` card again after its ``.control`` block, which had already run
   it. The settling run thus cost double, and its second pass, with the co-simulated logic already spent, stopped
   with a time step too small. Every deck that has both now ends its ``.control`` block with ``quit``.

Time step too small in the settling run
   The first pass of the tt settling run also stopped, at 1.589 us, with a time step too small at the ideal source
   that drove the PFD's enable. The enable now comes through a kit buffer like every other logic output, and the
   settling run, which has no tank, integrates with Gear and up to 40 iterations a point.

Frequency error of the settling run
   The tt settling run holds the phase (7 ps) but not the frequency row, because its residue wanders with the
   channel's 64-cycle period (0.64 us), longer than the 0.5 us window, so the least-squares slope reads the wander.
   Attempts so far, each a whole settling run at tt:

   ========  =========================================  ============  ===============================
   Attempt   Change                                     Slope (ppm)   Wander at 64 cycles (ps peak)
   ========  =========================================  ============  ===============================
   1         DAC pattern at 16 LSB                      30.3          6.3
   2         DAC pattern at 2 LSB                       12.8          4.2
   3         repaired chain, lock-mode MASH dither,     37.6          not read
             128-cycle window; run stopped at 1.65 us
   ========  =========================================  ============  ===============================

   Attempt 3 read its last 128 cycles before the stop, from 0.37 to 1.65 us, while the loop was still settling,
   so it does not measure the held frequency.

   The pattern accounted for about a third of the wander. What remains is not explained yet; pump mismatch
   (up to 4 % at the rails) folding the MASH's +-425 ps error into a tone at the channel offset is the likely
   cause, and a small pump offset current, which keeps one pump always on, is the next attempt.

Ten transistor cycles count 22 for 23
   In the ten cycles on transistors every period that the logic asks for as 23 counts 22 on the divider input, at
   tt before and after the MASH runs, while 22 and 24 count right. The chain bench counts every ratio from 20 to 28
   right at every corner, so the loop adds something the bench lacks. The first suspect is the PFD's load on
   ``ck_fb``, which is also the first cell's ``modin`` and sets when it may swallow. A buffer between the chain and
   the PFD is the next attempt, to be checked on the chain bench with the PFD as its load.

Transistor run placed from the fitted run
   The ten cycles on transistors take the reference delay that the fitted settling run found. The transistor
   chain's delay differs from the counting chain's, and its ratio error shifts the edges too, so the first closed
   cycle saw 995 ps at tt and -3.9 ns at ss, not 50 ps. The sign check holds (V_int moved -4.6 mV for -420 ps of
   summed error at tt), but the run does not start in lock until the reference is placed from the transistor
   chain itself.

Ten transistor cycles at ff run past the bench's time
   At ff the ten cycles on transistors took over 3,300 s of CPU and were still running when the loop bench reached
   its 75 minutes, where tt and ss took 1,725 s and 1,630 s. The cause is not looked into yet. The bench keeps its
   75 minutes so that a whole sign-off stays well inside CI's two hours, and the ff loop rows stay pending.

Repairing the loop on transistors
---------------------------------

Settling run and transistor cycles on different edges
   The transistor cycles took the reference delay found on the fitted run, but the fitted oscillator started at
   full frequency at t = 0 and the counting chain counted from its own first edge, while the transistor tank and
   chain start from the operating point. The two runs' feedback edges were unrelated, so the transistor loop closed
   995 ps off at tt. The bench now runs the open loop on transistors to 45 ns first. The fitted oscillator takes the
   tank's settled frequency from 25 to 45 ns and an initial phase that puts its edges on the transistor chain's
   edges, and the counting chain launches its first edges on the transistor chain's own edge times
   (``+fb_edges``). The fitted open run then repeats until its feedback edges sit within 1 ps of the transistor's
   and its phase within 5 ps of the 50 ps step.

Loop closing later than planned
   The FCW handshake lands about ten reference cycles after reset (two cycles each for the reset synchroniser, the
   ready synchroniser and the request synchroniser, plus the write itself), so the MASH first moves N at 100 to
   110 ns at tt. The pumps stay off until then, so the loop closes at 120 ns and not within 60 ns. The pre-close
   part is a third of the transistor run.

File name taken for a parameter
   A d_cosim argument ``+fb_edges=fb_edges.txt`` stopped the run with "Undefined parameter", because ngspice's
   parameter parser read the file name as an expression. The name is now given as ``./fb_edges.txt``.

Too few open cycles
   With the loop closing at 120 ns, the open run's 60 ns after the close time held fewer than the eight edges that
   the lock measurement needs. The open run now goes 110 ns past the close time.

Bias started from its zero-current state
   Once the repaired chain and the idle prescaler were in the loop, gmin stepping failed on the loop's operating
   point, and source stepping left the beta multiplier near its zero-current state. Its start-up circuit then took
   tens of nanoseconds to bring it up, with ``vbn_cml`` at 1.6 V and V_cm at 0.24 V at t = 0, so the tank ran
   5,300 ppm slow and V_prop fell 280 mV through the open run. A first attempt moved the preset search onto a more
   loaded deck and found the offset unchanged, and a ``.nodeset`` on the core was lost with gmin stepping. The
   rigs and the search deck now solve the operating point with the core held at its running state (``.ic`` on
   ``nb`` and ``pb``), which gives ``vbn_cml`` 1.11 V and V_cm 0.899 V at t = 0 at tt. The start-up itself is a
   matter for the bias bench at power-up, which is not run yet.

Preset taken on a lightly loaded tank
   The preset search runs the tank with 10 fF in place of the chain and the prescaler, which put it about 150 ppm
   fast of the loop's at tt with the first chain. A 25 ns open run on transistors measured the loop's own tank,
   beside the gain steps, and the preset moved by its error through K_vi before the open run that places the
   settling run. What is left is printed as ``open_tank_err_ppm``. That run cost 4 to 6 minutes before the
   transistor run could start, so the transistor run now measures its own tank and a bench switch trims V_int
   (see below).

Settling run stopped at 0.96 us
   The first tt settling runs of the repaired loop stopped at 0.96 us and at 1.65 us with a time step too small,
   blamed on the branch of the pumps' enable source. A 50 ohm source resistor and a 1 Tohm shunt on every node did
   not cure it. A rerun with every node saved up to the stop showed a quiet circuit at 20 ps steps right up to it,
   and the step then collapsed to 2.5e-23 s. We take the cause to be the time's resolution. ngspice's smallest step
   is 1e-11 of the largest (2e-22 s at 20 ps), while a double resolves time near 1.65 us only to 2.1e-22 s and the
   fitted oscillator's phase, some 4,000 turns by then, places its edges no closer than that. An edge that landed a
   resolution step behind a time point would force a backup shorter than the smallest step. This was not traced
   inside ngspice. The settling run now takes a 50 ps largest step, whose smallest step (5e-22 s) stays above the
   resolution at the run's end (4.2e-22 s at 3.3 us). The same deck then ran its whole 3.3 us at 50 ps and at 40
   ps, and reached 1.7 us at 10 ps and with the trapezoidal rule.

Open tank drifting after the bias was held
   With the bias core, vbn_cml and V_cm held as initial conditions, the open transistor tank still drifted 120 ppm
   between 25 and 45 ns. V_cm was held at 0.900 V, 1 mV off its own value, and its buffer's Miller loop took 40 ns
   to recover, pulling V_cm down to 0.827 V on the way. V_prop follows V_cm through R_p and C_p (24 ns), so it
   dipped by 24 mV and moved the tank through K_vp. The settling run showed the same dip. Given as a node set
   instead, the five values let dynamic gmin stepping converge at tt with no dip (drift 19 ppm, settling run 5.6 ps
   and 0.4 ppm), but at ss true gmin stepping then left V_cm at 0.34 V and vbn_cml at 1.53 V. The bias alone
   converges at every corner, and the loop draws no DC from its outputs, so the loop bench now solves the bias
   alone at the corner first and holds all 22 of its nodes at that point as initial conditions in every run.
   Dynamic gmin stepping then converges at ss with V_cm at its own 0.854 V.

Too few feedback edges in the probe at ss
   The 25 ns probe run on transistors is there for the tank's frequency, but it shared the open run's check of at
   least three feedback edges after the logic's reset. At ss the tank starts later and the probe held two, so the
   bench stopped. The probe now reads the tank alone.

Device bypass moved the edges
   With and without .option bypass=1, the 20 transistor cycles at tt placed their feedback edges up to 5.6 ps
   apart, against the 1 ps allowed, while bypass saved only 10 % of their CPU (2,274 s against 2,524 s). Bypass is
   off in every transistor run.

Operating point lost again after the enable's resistor
   With the 50 ohm resistor on the enable's source, gmin stepping failed again on the loop's operating point, and
   true gmin stepping returned a point with ``nb`` and ``pb`` held but the start-up node at 0.64 V and
   ``vbn_cml`` at 1.6 V, so the first whole sign-off run probed the tank 4,400 ppm slow. Holding the start-up node,
   ``vbn_cml`` and V_cm as well lets dynamic gmin stepping converge, with the bias at its running state.

Static phase error in the model
   The model's lock run at tt held -17.9 ps, against 5.6 ps in the settling run on transistor pumps. The pump fit
   ran each pump for 100 ns at 0.9 V and read the down current 100 ns after the up pulse, while the bias lines were
   still recovering from the dummy node reaching a rail, so the integral pump showed 39.1 uA up and 37.3 uA down.
   The PFD's 291 ps overlap turned that 5 % into the error. The pumps are now fitted on the charge of each PFD
   cycle, with the PFD driving them, the integral output held at the channel's preset, the proportional one in the
   filter, ``ck_ref`` repeating the reference buffer's settled edges and ``ck_fb`` through a kit buffer, at feedback
   offsets from -400 to 400 ps. At tt the integral pump's two slopes differ by 0.6 %, its charge crosses zero at
   9.4 ps, and the model's lock run holds 9.3 ps. With it the model bench prints 6.18 us for the cold start and
   2.64 us for the hop at tt, where the hop read 5.44 us and the cold start was withheld. The same cells driven by
   ideal 50 ps edges balanced at -18.5 ps, so the PFD's balance depends on the shape of its input edges. The
   settling run drives ``ck_fb`` straight from its bridge, without the chain's kit buffer.

Static phase error at ss
   With the pumps fitted as above, the integral pump's charge at ss crosses zero at 35.3 ps, at the lock run's
   preset of 1.26 V, and the model's lock run holds 37.0 ps against the 20 ps bound. The settling run at ss held
   4.6 ps, on the circuits before the fine threshold, with device bypass on and with ideal ``ck_fb`` edges. At ff
   the same fit gives 0.8 ps with the kit buffer on ``ck_fb`` and 7.9 ps without it, against 11.7 ps in the ff
   settling run. The model applies the lock run's balance to the cold starts and the hop, which run near 0.9 V, so
   at ss it withholds both figures. Not fixed yet: the pumps' balance at ss needs a fit at the channels' own V_int
   and a settling run with the chain's buffer, and then a fix in the PFD or the pumps if it holds.

DAC LSB read during the pumps' recovery
   The DAC's charge was read in the same deck as the pumps' long pulses and shared their bias, so it was read while
   the bias lines recovered and gave 0.074 fC a code at tt, where the DAC bench gave 0.062 fC. The model now takes
   each sign's slope from the ``dac`` bench, which holds the output at V_cm.

Cold starts rail V_int in the model
   After the band search the sequencer closed the loop at whatever phase the feedback edge had, and it released
   the pumps on a reference edge, so a feedback edge just behind that edge started a down pulse of nearly a whole
   period. On 7 of 12 cold starts in the logic bench V_int ran into a rail for 7 to 29 cycles before lock, and at
   ss and ff the model bench's cold start broke the same assertion. The sequencer now aligns the phase first. With
   the pumps off and V_int held on the ladder it adds one to a single ratio of the chain every 4 cycles, which moves
   the feedback edge 0.43 ns later each time, until the lock window sees a feedback edge within 1 ns of a reference
   edge. The pumps then come on at a falling edge of ``ck_ref``, so the PFD pairs the first feedback edge with the
   nearer reference edge. The hop closes the same way. With plan values and the reference 8 ns late, the earlier
   sequencer closed the first cold start 3 ns off and railed V_int, while the new one closes every start and the
   hop within 1.1 ns and V_int overshoots its path to lock by 0.06 V at most. The logic bench's cold starts no
   longer break the model's assertion, and the model bench's cold starts no longer rail V_int at ss and ff.

Phase margin at ff with the pulse-fitted pumps
   On PFD cycles the proportional pump's charge rises with the feedback offset at 200 uA at tt and 247 uA at ff,
   7 to 8 % below its static current, and the linear loop now uses that slope. The phase margin at ff fell from 56.4 to 53.9 degrees,
   against the 55 degree limit. Fixed by raising R_p by 10 % to 22 k (L 94.20): the model bench then read 55.85
   degrees and 1.94 MHz at ff and 58.87 degrees and 2.09 MHz at tt (``signoff sim`` of this change, schematic fits).

Sign-LMS short at negative offsets
   In the logic bench the sign-LMS settled 27 and 28 % below the kicks' fundamental at 47 - 1/64 and 48 - 1/64. The
   logic was not at fault. The bench multiplied every term of the fitted kicks by 3000, so the second harmonic kicked
   the tank by 0.11 rad an edge and mixed with the tank's own phase at the offset. The line at the offset then
   stopped being linear in A. With A and theta set by hand in the model at 47 - 1/64 (lock-mode dither, a grid of
   five amplitudes and four phases), the tank's line was smallest near A = 14 LSB (23 mrad) and grew to 75 mrad at 17
   LSB, the fundamental's own amplitude, so the LMS at 10.5 to 12 LSB sat near the real minimum. Correlating with
   round(7 sin) in place of the square wave, which removes the third harmonic from the reference, left A where it
   was. The LMS cases now scale only the fundamental and keep the other terms at their fitted size, and all four
   settle within 6 % (22.5, 16.5, 16.5 and 18.5 LSB against 21.4, 16.5, 17.4 and 19.3).

Sign-LMS ran away at \|F\| = 1/1024
   In the first calibrated sweep A rose by one LSB every block at all four channels 1/1024 from an integer, to 36
   LSB after 48 blocks, and the line there rose from -57 to -33 dBc. The correlation turned the pattern back by
   arg H, the ratio of the DAC's path to the coupling's, where it needs the phase of the loop's transfer from the
   DAC to the synchronised comparator bit. A per-cycle model of the loop puts that phase 162 degrees away from
   arg H at 1/1024, 9 degrees at 1/64 and 119 degrees at 1/16. ``nukspur_cancel`` now takes the rotation from
   that model with the typical fit, in half octaves of \|F\| below 1/32. At 1/1024 A now ends at 0.5 to 1 LSB.

Comparator's null away from the output's above 1/32
   With the rotation corrected, A climbed to 23 LSB at 47 - 1/16 and the line there rose from -54 to -43 dBc. Runs of
   the model with the DAC at fixed codes (calibration dither, coupling 1) found V_int's line nulled at 15 LSB while
   the tank's line was nulled at 2 LSB, and at 46 + 1/4 at 1053 and 14 LSB. The DAC barely reaches V_int through the
   loop at these offsets. We have not traced what else puts the line into V_int. The pumps rectifying the MASH's
   first-stage pattern are the likely source. The engine now holds A and theta from \|F\| = 1/32 up, so calibration
   there stores the A and theta it started with.

MASH's line out of the DAC's reach
   The coupling fitted on the imbalanced oscillator (about 4 urad of fundamental, -96 dBc) is a hundredth of a
   DAC LSB, so after calibration the line at f_SC is the MASH's own. The LMS sees that line through V_int in the
   calibration dither, while the record runs in the lock-mode dither. At 46 + 1/64 the output's null lay at 0.75
   LSB in the calibration dither and 0.41 LSB in lock, with V_int's null at 1.0 LSB. So calibration moves the worst
   line by a few dB either way (-43.9 to -45.1 dBc at tt) and cannot remove it. Not fixed.
The chain's own tone
   Over the model's sweep with the DAC off and no coupling, the largest line is the chain's tone at f_REF
   frac(FCW/2) (0.78 MHz at 46 + 1/64): -40.3 dBc at tt, -42.8 at ss and -40.9 at ff, against the -50 dBc aim, and
   the MASH's line at f_SC reaches -43.9 dBc. The MASH's lock-mode dither and the pumps' mismatch have not been
   separated as causes yet. Not fixed yet.

DAC six thousand times the coupling
   The review asks for a DAC full scale of about ten times the coupling's fundamental at the worst corner. Taken
   both as the tank's phase per reference cycle, the full scale is 41,116 urad at ss against a coupling of 6.8 urad,
   6,035 times over (10,412 at tt and 14,046 at ff). Ten times the coupling would need an LSB of 1.0e-19 C through
   R_p, less than one electron, so ``cp_prop`` is unchanged. Not fixed: either the cancellation takes another form
   or the coupling, at -94 dBc at its worst, is left uncancelled.

Loop bench time
   At tt the loop bench took 55 minutes in the sign-off, against a 45-minute aim, and 55 to 64 at ss and ff. The
   open transistor run to 45 ns (8.5 minutes) repeated the first 45 ns of the transistor run, which could not start
   before the placement had fixed the reference. Device bypass saved 10 % but moved edges by 5.6 ps, and a close
   before 120 ns needs the FCW handshake to land earlier. Fixed by letting the transistor run start at once and
   place the reference later: every lock run moves its reference just after a fall near 87 ns, and the transistor
   run writes its open table at 45 ns and stops at the move until the placement is written. At the first stop
   ngspice has at times reported "Too many iterations without convergence" in place of "pause requested", and
   then resumed as usual; the transistor edges from then on agreed with the settling run's within 4.8 ps at
   every corner.

Operating point of the whole loop at ff
   With the fine threshold in ``lf`` and device bypass off, the whole loop's operating point failed at ff: dynamic
   and true gmin stepping and source stepping all failed, the matrix went singular at a varactor's internal node,
   and the varactor's charge expression overflowed (cosh of 8391). Node guesses for the varactors' internal nodes
   at their control voltages, and ngspice's transient operating point, did not help. With device bypass, true
   gmin stepping converged at the preset's band and V_int, though not at band 16 and 0.9 V. The loop bench
   therefore first runs the whole loop for 1.1 ns at the preset with bypass, and every transistor run takes that
   run's initial solution as ``.nodeset`` (less the nodes held by ``.ic``) and solves its own point with bypass
   off. The chain's latches may settle in another state than without the guesses, which is as valid a start.

The ss settling run at 28.2 ps
   Before the chain's repair an ss settling run held 28.2 ps against the 20 ps row. It has not recurred: with the
   repaired chain, the held bias and the fine threshold, ss holds 4.7 ps. Its cause was not isolated; the pumps'
   up/down mismatch at ss (31.0 against 29.8 uA on the integral pump in the model's fit) and leakage at 125 °C
   were not separated.

Model against the transistor loop after the step
   The loop bench runs the model from the transistor run's band, V_int, tank frequency and reference moves, with
   its open-loop residue placed on the transistor's and its pumps turned on at the same cycle of the MASH. In the
   sign-off run it differed by 42.0, 66.7 and 29.5 % of the 50 ps step at tt, ss and ff, against 20 % allowed;
   with the pumps fitted at 0.9 V it had differed by 58 % at tt. Three causes were seen. The logic's dither
   started from another state in the model until the model's reference moved as the transistor run's does,
   because the MASH's LFSRs step on every feedback edge from reset. The transistor chain's feedback edge comes
   1.8 ps early to 1.7 ps late with the ratio of the next period (22 and 26 early, 25 late, fitted within
   0.07 ps on a 45-period run of the chain with the PFD as load at tt), which the model's fixed delay lacks. And
   on the first closed cycle, before the PFD has acted, the two residues already differ by 7.9 to 13.8 ps, more
   than the chain explains.

   Replayed offline on that run's saved tables and fit logs (the transistor loop was not rerun), four changes to
   the model brought the difference to 10.8, 15.4 and 7.6 %:

   - The reference buffer's input is AC-coupled, so its delay settles again after the reference moves: the
     transistor's ck_ref edges came 10.1 and 5.3 ps early on the two cycles before the close. The bench now runs
     the buffer alone on the same source and move, and the model reads those edges. It also takes the chain's
     delay by the next ratio from a chain deck that steps the modulus through 20 to 28 (27.2, 25.8, 21.9 %).
   - The pump fit took its ck_ref edge from the buffer fit, whose 20 fF load gave a 109 ps edge against the
     loop's 58 ps. The pumps are now fitted on ck_ref driving the loop's own loads.
   - The first closed period ran 3.2 to 4.0 ps long on transistors, because an enabled PFD loads ck_fb more.
     The chain deck enables the PFD after its second edge, and the model adds that delay while cp_en is low
     (first closed cycle within 0.27, 0.48 and 0.73 ps).
   - V_prop decays with about 34 ns in the loop, not R_p C_p alone: the tank's varactors and the pump add about
     0.24 pF. A short deck steps 2 fC into V_prop with the tank running, and C_p takes that load.

   What is left, 4 to 7 ps after the first five to seven closed cycles, may come from the unfitted load on V_int
   (about 2 % of C_i), 0.15 fC of the integral pump's zero-offset charge and a 1.4 ps step in the transistor's
   ck_ref near the 15th closed cycle.

Planted R_p slip crashed the model bench
   The planted fault that draws R_p at half its length took the fitted bandwidth to 1.30, 1.01 and 1.37 MHz at
   tt, ss and ff, below the row. At ff the model bench then broke a V_int rail assertion on the DAC-off sweep
   channel 47 + 63/64, where the loop closes at once from its preset with the halved R_p's lower phase margin,
   and exited, and the sign-off does not count a crash as a catch. The fault stays out of the configuration until
   a slip is found that moves the row without breaking the model's assertions.

   The model bench now reports a railed sweep channel and goes on. With the patch on d9ef151 (``signoff sim``,
   schematic fits) it completed at tt and ff: the bandwidth read 1.339 MHz at tt, below the row, but 1.402 MHz at
   ff, just above it, while the phase margin read 42.5 and 35.6 degrees and the hop relock 4.49 and 3.60 us, both
   rows missed at both corners. At ff four DAC-off sweep runs (47 + 63/64 and 48 - 1/1024, quiet and kicked) broke
   the V_int rail assertion at 240 ns and were reported. The slip moves the bandwidth row at tt (and at ss in the
   earlier run), and the phase margin row at every corner run.

Sign-off past its time on a slower machine
   The sign-off of commit 90f7350 took 84 minutes here, and on the CI machine the chain bench ran past its
   15 minutes at all three corners and the loop bench at ff past its 70, so the run failed after 92 minutes. The
   loop bench at ff and the planted bank fault's oscillator run (12 minutes, alone after the specification's
   runs) set the length. The transistor run now starts once the search and the whole-loop start run end, with the
   gain steps beside it, in place of a separate 25 ns probe on transistors;
   the tank runs at T_VCO/40 in the search and the transistor runs alike (0.2 % slow, the same in both); the loop
   closes at 115 ns; and the oscillator bench runs its three sweep voltages as three decks side by side at a lower
   priority (4.5 minutes at tt alone, from 17.5, with the same figures). The benches' time limits were raised so
   that a slower machine finishes rather than failing on a limit.

Trim windows inside a reference period
   The first trim measured the tank over 13 ns before the trim and 15 ns after it. The reference buffer's kick
   moves the tank's frequency within every reference period, by about 400 ppm peak in 2 ns windows at ff, so a
   window that is not a whole number of periods reads its own part of the kick. The probe window is one period
   (13 to 23 ns) and the open window two (25 to 45 ns).

Logic's long paths at the slow corner
   The logic's first run through the stock flow (flow/, sky130hd, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate)
   held -15.8 ns of worst setup slack after the clock tree and -17.2 ns after global route, against 8 ns on ck_fb
   and 10 ns on ck_ref. The longest paths: the MASH from the FCW load through both accumulators, the carry
   limit and c2 (-16.4 ns at placement); the pattern from the phase reload through the sine table and the
   6 by 15 multiply (-15.7 ns); the cancellation engine's theta and correlation sums (-10.6 to -12.7 ns); the
   band search's count error and compare (-10.5 ns); and the lock detector's Gray decode and difference (-6.4
   ns). No flow setting closes these. Each needs a register in rtl/ (a pipelined MASH 1-1 fed from the
   registered acc1, a registered reload offset and table index, a registered count error and difference).
   Detailed route had not finished after 65 minutes on two cores, so the flow is not yet a bench of the sign-off.

Start run at the middle band at ff
   To save its 1.7 minutes, the whole-loop start run was moved beside the search, at band 16 and 0.9 V, since its
   solution only gives node guesses. With the larger converters of the drawn divider, its operating point at ff
   then failed gmin and source stepping and fell to a transient operating point, which had run 12 minutes when the
   sign-off was stopped. At the preset (band 23, 0.832 V) true gmin stepping converged, so the start run again
   follows the search.

Settling run behind the transistor run at a lower priority
   The settling run and the model's fits were given nice 5 beside the transistor run, which was the longest run
   of the loop bench. In the sign-off run of commit 9666178 about fourteen runs shared the eight cores for its
   first half hour, and the settling run, 850 s of CPU, then took 36 minutes at ss and ended after the transistor
   run, so the lower priority lengthened the bench instead. The settling run is back at the transistor run's
   priority; only the fits, needed after the transistor run, stay lower. In the same run the model bench at ff,
   at its own lower priority, passed its 35-minute limit and was stopped, so the sign-off failed. Its limit is
   60 minutes now, the budget bench's 40 and the oscillator bench's 60.

Fitted oscillator's settings named like a module
   The loop bench kept the fitted oscillator's settings in a local variable named ``fit``, which hid the module
   ``nukspur.fit`` once the bench began to set that module's priority, and the loop bench stopped at every corner
   after its open runs. The settings are now ``fitted_osc``.

Load deck's operating point at ff
   The deck that measures the load on V_prop failed at ff: gmin stepping overflowed a varactor's cosh before
   source stepping found the point, and the error line stops the fit. With V_cm and V_prop held at the corner's
   V_cm as initial conditions, source stepping converges without the error.

Buffer's slew read on two edges at ss
   The jitter budget first read the reference buffer's input slew between two fixed levels, each on its eighth
   fall. At ss the start-up crossed one level once more than the other, so the two times came from different
   edges and the edge jitter read 210 ps (rj 45.7 ps). The slew is now read 20 mV either side of the node's own
   trip point on the last edge: 0.22 ps an edge at ss, rj 1.02 ps.


Pumps' enable racing a reference edge at ss
   The loop benches raised the pumps' enable at a fixed 115 ns, while the placement puts the reference's edges
   wherever the chain's phase asks. In the aborted clean-clone run of commit 6ea4a0b at ss a reference edge
   reached the PFD about 0.1 ns before the enable left reset and its feedback edge 0.3 ns after, so the settling
   run pumped down for a whole period (V_prop fell from 0.85 to 0.1 V) while the transistor run did not, and the
   two runs' feedback edges parted by up to 757 ps. The enable now rises half a period from any rising edge of
   ``ck_ref``, in both runs (``close_time`` in ``benches/loop.py``, set with the reference's move), and the
   analysis takes its closed cycles from that instant. The reference buffer inverts, so that instant is the rise
   of the reference source nearest 115 ns. A first version took the source's fall, which is ``ck_ref``'s rise, and
   put every close on the race (clean-clone run of 8173abb: 34 ps at tt, 426 ps at ss). The settling deck of the
   ss run, rerun to 155 ns with the fix, raises the enable at 119.9 ns between ``ck_ref`` edges at 115.1 and
   125.1 ns and gives ordinary pulses of 0.3 to 0.6 ns at the close. No loop bench has run with this fix.

Floating wire loads in the model's chain decks
   The model's chain fits take the chain level and delete the prescaler's line. With the counter's output wire
   loads added to the level, those nets were left with capacitors alone, the chain decks ran with a singular
   matrix, and the model bench stopped at every corner in the same run. The counter's outputs leave the level
   nowhere, so their loads were taken out again; the chain's own 3 fF wires stay.

Integral pump's replica loop against the transistor run's trim
   In the same run at tt the transistor cycles drifted from the settling run by about 1.4 ps a cycle, 29 ps after
   20 cycles, with V_int and V_prop parting by 2 to 9 mV. The replica loop added to ``cp_int`` hangs a 2 pF filter
   behind 200 k on V_int, the one new slow node there. The transistor run's trim switch moves V_int by a few
   millivolts at 23 ns, and that filter then pulls V_int back over hundreds of nanoseconds, which the settling
   run, started at the trimmed V_int, never sees. The replica loop was taken out of ``cp_int`` before the
   sign-off run, so the pump row keeps the earlier cell's figures. The runs that followed drifted the same way
   without it, so it was not the cause (next notes).

Chain's start-up edge in the model's ratio deck
   With the chain's converter tail and modout stage widened for the slow-cold crossing, the model's chain deck saw
   ``ck_fb`` rise once at 1.45 ns at tt, out of the chain's start, before the first counted edge at 4.8 ns, and the
   fit stopped on twelve edges where it expects eleven. At ff the chain gives no such edge and counts from 2.6 ns.
   An extra first edge less than a count before the next is now left out; the ratios counted after it are 23, 23,
   23, 20 to 27, as asked, at tt, ss and ff.

Chain fit's count at ss
   Under the sign-off's own ngspice settings the model's chain decks failed gmin and source stepping, and the
   transient start then moved the chain's first edges: at ss the edge the fit reads fell past the run's 18.5 ns,
   and at 2.25 and 2.35 GHz the chain's start took different counts of input periods, so the fit stopped. The
   chain decks now give the bias a starting guess, with which true gmin stepping converges and the edge returns to
   14.69 ns. The fit reads the first edge after 10 ns, and takes the two runs' counts together, as the pair whose
   delays agree; a count off by one in both runs parts the delays by the two periods' difference, 19 ps, so the
   pair is unique. Run through the fit with the sign-off's settings at tt, ss and ff, the chain's delay reads
   368, 498 and 293 ps, and every ratio of the ratio deck is counted as asked.

Stand-in chain's edge against the chain's buffer
   With the replica loop out, the transistor cycles still drifted from the settling run by about 1.5 ps a cycle at
   tt (31.8 ps after 20 cycles, ``signoff sim`` of 1777a73). The settling run's stand-in chain drove ``ck_fb``
   through 100 ohm, an edge of about 40 ps, while the transistor chain's kit buffer, since the level gave
   ``ck_fb`` its 15 fF wire load, rises in about 150 ps. The first proportional pulse after the close moved V_prop
   by 41 mV on transistors and by 50 mV in the settling run, for the same feedback edge at vdd/2. That run's
   settling deck, rerun alone to 20 cycles with 200 fF of varactor load on V_prop and 150 fF on V_int, drifted as
   before; rerun with the kit buffer in the stand-in (its 135 ps taken into the placement), its 20 cycles stayed
   within 7.0 ps of the transistor run. The stand-in now drives ``ck_fb`` through the same buffer, and the
   placement's first guess carries its delay.

MASH's first ratio at ss
   At ss 13 of the 20 transistor ratios differed from the settling run's, from the MASH's first cycle (24 on
   transistors, 25 in the settling run), and the edges parted by one divider-input period. The settling run's
   logic was clocked by the stand-in's launch, 0.53 ns before the ``ck_fb`` that the loop sees, and the stand-in
   held its pulse for two divider-input periods (0.85 ns at ss) against the chain's 1.03 ns. In the open loop
   ``ck_fb``'s falls slide past ``ck_ref``'s rises, and at 27.5 ns a fall came 50 ps before a rise in the
   settling run and 130 ps after it on transistors, so the FCW handshake's crossings differed. Clocking the logic
   by the loop's ``ck_fb`` alone did not help (same 13 ratios). The stand-in now also holds its pulse for the
   transistor chain's width, read from the open transistor table and matched in the open runs within 5 ps.

Start run's operating point at ff and -40 C
   With the loop's cells of this round the start run's operating point at ff (1.89 V, -40 C) failed again with
   bypass (singular matrix at a varactor's internal node) and fell to a transient operating point that had run
   25 minutes of CPU when it was stopped; in the clean-clone run of b262f45 the loop bench at ff passed its 90
   minutes. The start run now takes the tank's, the oscillator's and the divider's nodes from the search's last
   run at the same band and V_int as ``.nodeset``; with them true gmin stepping converged in seconds.

Quadrature bench's operating point at ff
   The quad deck, which holds the bias cell, failed gmin and source stepping at ff (1.89 V, -40 C) under the
   sign-off's settings and fell to a transient operating point; the clean-clone run of b262f45 timed out there
   and on one tt sample. A starting guess for the bias alone did not help; a 1 Tohm shunt on every node
   (``rshunt``) lets source stepping finish in 8 s. Mismatch sample 1 at tt still failed every stepping with the
   divider's outputs at their metastable middle; a guess at the rails for those outputs lets it finish (9.19 ps,
   2.34 %), but in the clean-clone run of 86765a7 sample 11 then failed its operating point and timed out instead.

Quadrature bench's operating point over the mismatch samples
   With a still tank the chain's CML latches and their CMOS converters sit at metastable middles in the
   operating point, and the bias needs gmin stepping of its own. Under the sign-off's settings sample 1 at tt
   failed gmin, true gmin and source stepping (a plain ``op`` of the deck of d9ef151 had run 88 s of CPU when it
   was stopped). With the divider's outputs and last converter stages held by ``.ic`` alone, 19 of 60 samples
   still needed true gmin stepping, and sample 27 failed it and fell to the transient operating point, which
   ignores ``.ic``. The deck now holds every node of the chain level by ``.ic`` at the nominal operating point
   (scaled with vdd and released at t = 0), holds the divider's outputs at one valid state (I and Q high), and
   gives the bias its nominal point as ``.nodeset``. The values are in ``benches/quad_start.spice``, written by
   ``scripts/quad_start.py`` from the log of a nominal run at tt. Every one of 60 samples at tt then solved its
   operating point by plain Newton, in 3.6 s of CPU with the deck's parsing, and the bench's 20 samples ran in 80
   to 96 s each (``signoff sim`` of 672f594 on two cores; the nominal run and sample 1 took 78 and 80 s of CPU
   when timed by hand).

   The start moved the nominal figures to 0.33, 1.02 and 0.20 ps of spacing and 0.93, 0.82 and 0.94 % of duty
   error at tt, ss and ff, from 0.37, 0.67 and 0.21 ps and 0.96, 0.73 and 0.93 % in the clean-clone run of
   90e3c4d. At ss IB now alternates by up to 0.5 ps from cycle to cycle, and Q is still 1.0 ps late at 8.1 ns,
   where the reading starts; the cells that divide I and Q probably start in another relative phase, which was
   not traced. At ff the operating point still takes dynamic gmin stepping (138 s for the run).

Transistor cycles against the settling run at ff
   With the stand-in's buffer and pulse width, tt and ss agreed within 6.6 and 7.5 ps, but ff parted by 12.2 ps
   (clean-clone run of 63ff54f). Edges at the PFD were alike in both runs, and V_int and V_prop agreed in means
   over whole periods before the close. Two runs of the loop bench at ff left it as it was: the dividers fed from a
   second bias cell (12.04 ps), and the model's agreement run given the transistor chain's pulse width.

   The cause is the oscillator's slow answer to its controls. The varactors' gates sit on bias taps, so a step of
   V_int or V_prop moves the tank by 87 to 90 % at once and by the rest over 18 to 20 ns (step runs at ff, 50 mV
   on V_int, 100 mV on V_prop). At ff the loop moves V_int by 50 mV and V_prop by up to 130 mV in period means
   after the close, far more than at tt and ss, and the fitted oscillator, whose whole gain acted at once, ran
   9 ps behind the transistor tank on the transistor run's own controls over 170 ns (1.4 ps at tt and ss). The
   gains also came from 20 mV steps read over ten periods, which scatter by about 3 %. The fitted oscillator now
   takes from four 150 ns step runs (flat, V_int, V_prop, both) each control's gain over the range the loop
   sweeps, the slow share and time constant through a lag node, and the cross term. The transistor cycles then
   stayed within 4.70 ps of the settling run at ff and 4.03 ps at tt (``signoff sim`` of e8adfb1 and ed4e014,
   outside the sign-off). At ff the lock figure is then printed, and it misses the row (22.8 ps).

Model's dither at ff
   The model's agreement run at ff gave other ratios than the transistor loop from the MASH's first period on. At
   ff the transistor chain puts out a 50 ps runt on ck_fb at 1.24 ns as it starts from the operating point,
   0.14 ns after the logic left reset, so the MASH's LFSRs stepped once more on transistors than in the model,
   which has no runt. The rigs now release the logic's reset at 1.6 ns, and the model's agreement at ff read
   18.4 % (``signoff sim`` of ed4e014).

Q leading I at the lane taps
   The quad bench read 5.7, 8.1 and 3.8 ps of spacing error at tt, ss and ff (clean-clone run of 63ff54f): the idle
   counter on Q loads it less than the running first cell of the chain loads I. A running 2/3 cell alone added on
   Q overshot the other way (12.8, 16.8 and 10.6 ps, ``signoff sim`` outside the sign-off): the idle counter's
   load is as large as most of the difference. With one running 2/3 cell and one idle counter on each phase (a
   running twin on Q and an idle counter twin on I in the chain level) the spacing read 0.37, 0.67 and 0.21 ps,
   and with the spine's output pfets at W=11 over the nfets' 4 the duty read 0.96, 0.73 and 0.93 %; the twins
   alone had pulled the duty at ss to 2.001 %. The loop bench agreed at tt and ss as before (7.5 and 7.0 ps). With
   the twin on I the model's chain decks failed their operating point at ss, which a 1 Tohm shunt on every node
   mended, but in the clean-clone run of 701b940 the model's chain ratio deck at ff then gave 10 feedback edges
   where the fit expects 11, and the model bench stopped there; the model's agreement at ss also read 22.9 %. The
   twins were taken out for a time and are back. At ff and 1.89 V the chain's start takes longer with the twin on
   I, and its first edge, from which no delay is taken, does not come, so the ratio deck now goes on without it.
   With the twins the quad bench reads 0.37, 0.67 and 0.21 ps of spacing and 0.96, 0.73 and 0.93 % of duty error
   at tt, ss and ff, and the model bench at ff passes its chain fits (``signoff sim`` of 0027087 and eaad56b,
   outside the sign-off). The model's agreement at ss still reads 22.9 %: after the step the transistor loop's
   PFD error peaks at 42.9 ps and the model's at 31.7 ps, the model correcting faster. The model's oscillator
   takes its whole gain at once, as the settling run's did before its fix at ff (above), which would make it
   correct faster; this is not yet built into the model, so the row stands pending at ss.

Model's chain runs with the new PFD
   With the load twins and the PFD of skewed output stages, every operating-point step of the model's chain decks
   failed at ss and ff, and ngspice's transient start then moved the chain's first edges. At ss the run at
   2.25 GHz put its second counted edge at 17.5 ns, so the fall of ``ck_fb`` came after the 18.5 ns stop, and the
   two rates' counts lay two input periods apart, which the fit did not pair. A 1 Tohm shunt alone no longer
   converged, and spice3's fixed gmin steps converged in one run and failed in the next. The decks now run to 21 ns
   and the fit pairs counts up to two periods apart; the chain fits then passed at ss and ff (by hand, from the
   decks of 357e8af), and the loop bench printed the model's agreement at ss and ff (``signoff sim`` of 3b4d110).

Pump bench's far slopes at ss
   The pump bench placed its feedback edges for the delays of the reference buffer and the chain's kit buffer at
   tt. At ss ``ck_ref`` reaches the PFD 43 ps later against ``ck_fb``, so every offset moved by about -43 ps and
   the +200 ps cycle read 149.7 ps, inside the 150 ps bound of the far cycles. The up side's far slope then had a
   single point and divided by zero, and the ss deck gave no value in the clean-clone run of 90e3c4d, as at ss
   and -40 C before. The fit itself ran on offsets from -452 to +348 ps there, so part of its 3.77 % came from
   their uneven spread about zero. The currents alone printed at ss in the earlier runs (+2.01, +1.35 and
   +2.62 %) set the fit's up slope against the far down slope, and mean nothing. The bench now reads the lag at
   the third cycle in a 32 ns run and moves every feedback edge by it, so the offsets hold at the PFD's pins
   within 9 ps at every corner. A figure is printed only when the lag and all six of its fits have landed, since
   ngspice goes on past a failed line. With the same cells the fit read 0.89 % at tt, 1.56 % at ss and 1.98 % at
   ff, 0.91 % at ss and -40 C and 2.22 % at ff, 125 C and 1.71 V (``signoff sim`` of ca95794, schematic).

Model's oscillator took its whole gain at once
   The model's agreement at ss read 28.1 % in the clean-clone run of 90e3c4d. The model's oscillator took its
   whole gain at once, while the transistor tank takes 8 to 13 % of a control step through its varactors'
   gate-bias taps, which the settling run's fitted oscillator already carries. The model bench now runs the loop
   bench's step decks at the channel's preset, and the model's tank takes each control's slow share through a lag
   of its fitted time constant, in closed form between events. The linear loop carries the same lag, which costs
   0.4 to 0.9 degrees of margin (table in the model notes). With the lag alone the agreement at ss read 27.9 %
   (loop bench, ``signoff sim`` of 21f2e2e), against 28.1 % without it on the same run's tables, because at ss the
   taps settle in about 10 ns. The lag first made each model run 1.8 times as long; one evaluation now gives the
   tank's phase and frequency for the Newton steps, and a sweep channel at ff takes 1.3 times as long as before.

Model's ck_ref a reference cycle off in the agreement run
   After the step at ss the model's feedback periods stayed within 1 ps of the transistor's, but its reference
   periods ran 5.6, 3.9, 2.3 and 1.9 ps longer on the first closed cycles, which added up to 14 ps of difference
   by the sixth. The model's ck_ref took the reference buffer's edges less the buffer's delay at its last edge, so
   it rose at the source's rise, 5.45 ns before the transistor's ck_ref. The placement then matched the model's
   residue with its MASH a reference cycle later than on transistors, and after the move the model met the
   buffer's settling delay one cycle further on. The model's ck_ref now keeps the buffer's own delay. The loop
   bench then read 4.34 % at ss (``signoff sim`` of 4b238e5, the same figure as a replay on the earlier run's
   tables), and the two residues stayed within 2.2 ps over the 21 closed cycles.

Phase margin at ff with the varactors' lag
   With the lag in the linear loop the model bench read 54.83 degrees at ff against the 55 degree row (2.096 MHz and
   57.95 degrees at tt, 1.685 MHz and 59.11 degrees at ss). R_p was raised by 5 % to 23 k (L 98.91). The model bench
   at ff then read 55.67 degrees and 2.037 MHz, with the cold start at 6.11 us, the hop at 2.48 us and the spur at
   -50.70 dBc (``signoff sim`` of 40ec3f9 with the new R_p, schematic fits). At tt it read 58.08 degrees and 2.196
   MHz, 6.60 us, 2.81 us (2.73 before) and -49.48 dBc, and at ss 59.08 degrees and 1.767 MHz, 6.76 us (6.52 before),
   2.81 us and -50.96 dBc (0a2a785 with the new R_p). The DAC's full scale rises with R_p, and one LSB of pattern
   read -64.27 dBc at ff against -64.56. The loop bench at ff with the new R_p held 6.56 ps and 0.08 ppm, its
   transistor cycles stayed within 5.41 ps of the settling run, and the model agreed within 10.73 % (``signoff sim``
   of 0a2a785 with the new R_p). The loop bench at tt and ss has not run with it.

Preset switch open at ss and -40 C
   The filter bench gave no comparator crossing at codes 32 and 56 at ss, -40 C and 1.71 V. V_int ended its
   0.6 us preset 54 and 81 mV below the ideal taps, so the ramp of ±6 mV never reached the threshold, and the
   rise of code 8 was read from an edge 6 us later, in another segment. The standard-vt transmission gate was
   320 k at 0.9 V there, because the body effect leaves neither device on at mid-range (DC sweep of the gate
   alone). The gate is now an lvt pair (nfet W 2, pfet W 4 L 0.35), under 5 k from 0.4 to 1.4 V at that crossing
   and 7 pA off at ff and 125 C with 0.9 V across. The preset then still ended 17 and 24 mV short at codes 32 and
   56, since ``cp_int``'s replica filter (2 pF behind 200 k) hangs on V_int and follows the preset with a time
   constant of about 0.5 us cold, and after the preset it pulls V_int back by two fifths of its own lag. The bench
   now holds each preset for 2 us and takes each crossing inside its own half of the segment. With both changes
   the preset lands within 1.7 mV of the tap at every code at ss and -40 C (``signoff sim`` of the bench,
   schematic). The sequencer's 20-cycle preset on a hop is shorter than either time constant allows for a large
   step, which the model's fixed 63 ns preset does not show.

Comparator idle at low inputs at ss and -40 C
   With the preset fixed, the bench at ss and -40 C still gave no crossing at codes 8 and 32, while code 56 read
   0.35 mV of offset and 0.01 mV of hysteresis and the fine threshold stepped 0.80 to 0.86 mV a code. In the code 8
   segment ``vcmp`` stayed low while V_int passed 6.4 mV above ``ref``. The comparator alone at that crossing, with
   V_int 5 mV either side of ``ref`` at 0.54 V, never discharged its latch nodes in the 5 ns evaluation, so the
   hold latch kept its last bit. The lvt pair has too little gate drive there. A pair four times wider began to
   discharge them (1.09 and 1.57 V at the end of the phase) but did not decide, and lvt cross-coupled nfets alone
   changed nothing. At 0.85 V the comparator alone decides 5 mV either way, so the missing crossing of code 32 in
   the bench is not explained yet. Not fixed: the low end of the ladder needs a comparator with a pfet input or a
   complementary input, or a longer evaluation.

Model's chain deck ended before ck_fb fell at ss
   In the clean-clone run of b600089 the model bench and the loop bench's agreement stopped at ss on the chain
   deck's second rate (2.25 GHz): its first ``ck_fb`` edge after 10 ns rose at 19.71 ns and fell after the run's
   21 ns end. With the counter's twin on I now holding per-tail switches, the chain's start at ss took one feedback
   period longer, and its edges came 5 ns later than the 14.69 ns of earlier runs. The deck now runs to 26 ns. Run
   by hand on that run's ss decks it gives edges at 18.51 and 19.71 ns, falls at 19.55 and 21.23 ns, and a pair of
   counts whose delays agree within 1 ps.

