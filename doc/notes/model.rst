Real-number model
=================

The model (``model/nukspur_analog.sv``) stands in for every analog block around the logic. It keeps the tank's
phase in cycles, V_int, and V_prop less V_cm, all valid at one instant, and advances them in closed form from one
event to the next: a reference edge, a feedback edge, the end of a PFD packet, the DAC pulse, the comparator's
sample. Between events V_prop decays to V_cm with R_p C_p, V_int holds (or settles to the ladder with the preset
switch on), and the tank's frequency is the band's frequency plus K_vi and K_vp times the two controls. Each
feedback edge is placed where the tank's phase reaches the next crossing of the chain's count, found by Newton
steps on the closed form, plus the divider's delay. The pumps and the DAC deliver charge packets, the comparator
compares V_int with the ladder plus the fine code, and the reference buffer kicks the tank's phase through the
fitted Γ at both reference edges. The phase is written eight times a reference cycle for the spur meter, or
``samples_per_cycle`` times, two in the spur sweeps.

The logic runs with it in Verilator. ``benches/model.py`` fits the blocks at the corner through the sign-off's
header and netlist, with no cache, then runs the model: a lock run from the loop bench's channel and 50 ps step,
a sweep of channels with the DAC off (quiet and with coupling), the whole logic's cold starts and hop, and the
spur sweep after calibration.

Pumps
-----

The pumps are fitted on the charge of whole PFD cycles, under the conditions of lock. One transient drives the PFD
with ``ck_ref`` repeating the reference buffer's settled edges, taken from the buffer's own run at the corner with
the PFD as its load, and with ``ck_fb`` through a kit buffer, as the chain drives it. Each cycle places the
feedback edge at one offset (0, ±50, ±100, ±200 and ±400 ps). The integral pump's output is held at the channel's
V_int preset, and the proportional pump drives the filter's R_p and C_p to V_cm while the DAC's pulse switches
toggle at code 0. Each cycle's charge is read over 10 ns about its reference edge and fitted with a charge at zero
offset and one slope for each sign of the offset. The model takes the slopes as the up and down currents and adds
the rest of the charge at zero offset to every PFD packet (``q_i_off``, ``q_p_off``). The linear loop's figures
use the mean of the two slopes. The offset at which the integral pump's charge crosses zero is the loop's static
phase error without the MASH's spread, and the bench prints it as ``fit_pump_balance_ps``.

Fitted values
-------------

From ``signoff sim signoff/nukspur.toml model`` at each corner, on the schematic, with the pumps fitted on PFD
cycles (the sign-off run's own values are in its ``model`` logs).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - Band at the channel, V_int preset (V)
     - 16, 0.874
     - 11, 1.259
     - 23, 0.788
   * - K_vi, K_vp (MHz/V)
     - 77.1, 80.9
     - 65.7, 68.0
     - 67.7, 70.6
   * - I_i up, down, slopes on PFD cycles (uA)
     - 39.6, 39.4
     - 30.7, 31.3
     - 49.7, 49.5
   * - I_p up, down, slopes on PFD cycles (uA)
     - 200.5, 198.2
     - 162.6, 160.1
     - 248.3, 246.5
   * - Charge at zero offset, integral and proportional pump (fC)
     - -0.37, -2.01
     - -1.09, -2.65
     - -0.04, -0.11
   * - Integral pump's balance, feedback late by (ps)
     - 9.4
     - 35.3
     - 0.8
   * - DAC LSB (fC)
     - 0.066
     - 0.054
     - 0.082
   * - C_i (pF), R_p (kohm), C_p (pF)
     - 3.30, 20.0, 1.21
     - 3.70, 24.0, 1.36
     - 2.93, 16.7, 1.07
   * - Chain delay, PFD reset (ps)
     - 394, 291
     - 539, 381
     - 309, 227
   * - Reference buffer charge, rising and falling edge (fC)
     - 47.9, 1.0
     - 46.4, 0.4
     - 50.6, 2.0
   * - Kick fundamental, rising and falling edge (urad)
     - 3.7, 2.2
     - 6.1, 0.7
     - 2.2, 1.4
   * - Closed-loop bandwidth (MHz), phase margin (deg)
     - 1.91, 58.1
     - 1.53, 59.3
     - 1.82, 53.9
   * - Lock run's phase error (ps)
     - 9.3
     - 37.0
     - 0.8

The kicks are fitted on an oscillator with a stated imbalance: 5.8 mV of gate offset on one device of the cross
pair (3 sigma of the pair from the kit's mismatch slope) and 2 fF more on ``tp``. The fit takes 24 kicks, twelve
on each edge, for its five terms. Their fundamental is a few
microradians, some 50 dB under the plan's first estimate, while their second harmonic (25 to 37 urad) is larger.

Cold starts and hop
-------------------

The system testbench starts the whole logic cold at 46 + 1/64 and at 48 - 1/64, then hops back to the first channel
with the codes its start stored. Each time is taken from the command to the end of the first 128-cycle window from
which every window holds 20 ps and 10 ppm, and the bench prints the time to 10 ppm alone beside it. With the phase
alignment no cold start railed V_int in the runs below.

.. list-table:: Model bench, sequences (us)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``cold_lock_us``
     - 6.18
     - withheld
     - 6.44
   * - ``hop_relock_us``
     - 2.64
     - withheld
     - 2.40
   * - ``cold_first_freq_us``, ``cold_second_freq_us``
     - 6.08, 6.18
     - 6.82, 5.70
     - 6.38, 6.44
   * - ``hop_freq_us``
     - 2.64
     - 3.05
     - 2.40

At ss the phase bound is not held, because the model carries the 35 ps balance of the lock run's channel (design
notes). The bench took 482, 483 and 508 s of CPU at tt, ss and ff.

Spur sweep after calibration
----------------------------

The spur row is read on the whole logic around the model (``model/nukspur_sweep_tb.sv``), with one run for each
of the sweep's sixteen channels: \|FCW_frac,s\| of 1/1024, 1/64, 1/16, 1/4 and 1/2, both signs and both integer
parities. Each run starts the channel cold with the fitted coupling on, clears A and runs the sign-LMS: 16 coarse
blocks of 4,096 cycles with 4 LSB steps, then 4 fine blocks of 65,536 cycles with 1 LSB steps. The DAC then runs
on in the lock-mode dither, and after 5 us the tank's phase is recorded for 2^17 reference cycles (1.31 ms), two
samples a cycle. The line at f_SC is read as in the DAC-off sweep.

Every line is printed with the noise floor of the bins beside it (``*_floor_dbc``). A line less than 10 dB above
its floor is unresolved, and the bench prints the floor plus 10 dB as a bound, with ``*_bound = 1``. On records of
100 us (10 kHz bins) the MASH's noise in the bins about f_REF/64 read about -43 dBc, and every figure of the
earlier sweeps was that noise. The record is now a count of cycles that holds whole periods of every channel's
line grid (f_REF/2048 at the finest), so the largest line with the DAC off is read only on that grid, each
multiple against its own floor. Two samples a cycle read the DAC's line and the channel's line within 0.01 dB of
eight samples a cycle on the same run.

The calibration length comes from the LMS's own counts. With the fitted coupling the LMS follows a line of a few
LSB at most. The bench counts the coarse blocks until A first comes within 2 LSB of its value at the end of the
coarse blocks (``lms_coarse_reach_blocks``, worst channel) and the block after which it never leaves that band
again (``lms_coarse_settle_blocks``). A reached its band within 12 of the 32 blocks at every corner and then
wandered about it by a step or two, so the last exit came as late as block 29. The fine blocks, at a quarter of
the step, then set A within that band. From \|F\| = 1/32 up the engine holds A and theta (design notes), so
those channels run one block of each, which keeps the bench within its 10 minutes (475 s of CPU at tt, 474 s at
ss and 513 s at ff, one core each).

.. list-table:: Spur sweep, fitted coupling (dBc at the quadrature outputs)
   :header-rows: 1

   * - Corner
     - After calibration (channel, A)
     - DAC off
     - DAC off, no coupling, at f_SC
     - Largest line, DAC off, no coupling
     - Coarse blocks to reach, to settle
   * - tt
     - -45.08 (47 - 1/64, 2.5 LSB)
     - -43.85
     - -43.86
     - -40.32 (0.78 MHz)
     - 1, 23
   * - ss
     - -44.09 (47 - 1/64, 3.5 LSB)
     - -45.26
     - -45.26
     - -42.81 (0.78 MHz)
     - 4, 27
   * - ff
     - -45.79 (46 + 1/16, held at 0)
     - -43.93
     - -43.94
     - -40.87 (0.78 MHz)
     - 12, 29

After calibration the worst line is the MASH's own, moved by a dB or two either way, so the row is met at every
corner and the stretch is missed at ss. The coupling alone stays at -94 dBc or below, under a hundredth of a DAC
LSB, and the LMS cannot remove the MASH's line, because it sees that line through V_int in the calibration dither
while the record runs in the lock-mode dither (design notes). The lines read here include the MASH's noise in a
10 kHz bin, which sits at -51 to -53 dBc near the 1/64 channels. Two runs of 47 + 1/64 at tt that ended
calibration with A = 0, after 24 and 48 blocks, read -43.2 and -51.0 dBc. On 4 to 6 channels a corner the cold
start breaks the model's V_int rail assertion before lock (the cold-start row's open item). The bench counts these
(``spur_cold_start_asserts``) and fails a run only for assertions broken after the cold start.

DAC against the coupling
------------------------

We compare the two as the tank's phase per reference cycle. A DAC packet of charge Q decays through R_p C_p and
turns the tank by 2π K_vp R_p Q in all, so the full scale is 63 times that for the fitted LSB at the corner's K_vp
and R_p. The coupling's fundamental is \|P_r + P_f\| or \|P_r - P_f\|, whichever integer parity is worse, from
the fitted kicks. The bench prints ``dac_full_scale_urad``, ``coupling_first_urad`` and ``dac_coupling_ratio``.

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC LSB (fC)
     - Full scale (urad)
     - Coupling fundamental (urad)
     - Ratio
   * - tt
     - 0.0739
     - 47,374
     - 4.55
     - 10,412
   * - ss
     - 0.0637
     - 41,116
     - 6.81
     - 6,035
   * - ff
     - 0.0882
     - 41,181
     - 2.93
     - 14,046

The full scale is about 6,000 times the coupling at ss, the worst corner, where the review asked for ten. A DAC
of ten times that coupling would need an LSB of 1.1 urad, or 1.0e-19 C through R_p at ss, which is less than one
electron, so the aim can't be met by scaling this DAC, and ``cp_prop`` is unchanged. The coupling needs no
cancellation at this size (-94 dBc at its worst). At today's size one LSB moves the tank's line at \|F\| = 1/64
by 7.5 mrad at tt, about as much as the MASH's own line there (3 to 7 mrad). With the model's DAC LSB scaled down
eight times at tt and a shorter calibration (16 coarse and 8 fine blocks), the worst line after calibration was
-40.2 dBc, against -38.8 dBc at full size with the same calibration, so a smaller DAC alone does not bring the
MASH's line down.

Limits
------

- The pumps are fitted at one V_int, the preset of the lock run's channel (1.26 V at ss), and the model uses that
  balance on every channel. The cold starts and the hop run near 0.9 V.
- The PFD's balance depends on the shape of its input edges. At tt the cells balanced at -18.5 ps with ideal 50 ps
  edges on both inputs and at 9.4 ps with the buffers' edges. The fit takes ``ck_ref``'s edges from the reference
  buffer's run, whose load is the PFD and 20 fF.
- The proportional pump's slope on short pulses is 7 to 8 % below its static current (200 against 215 uA at tt),
  and the linear loop now uses the slope.
- The comparator's fine code adds 1/16 of a ladder step a code above the ladder, while ``lf`` centres code 8
  near the ladder (1.6 mV above it at tt), so the model's threshold sits about 0.4 of a ladder step above the
  circuit's at the same code.
- The bank's other bands come from a 1/f² law fitted to the bands the search visited (3 to 22 ppm residue), with
  the varactor gains scaled as f³.
- The model ignores the pump trim.
