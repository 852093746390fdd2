Real-number model
=================

The model (``model/nukspur_analog.sv``) stands in for every analog block around the logic. It keeps the tank's
phase in cycles, V_int, and V_prop less V_cm, all valid at one instant, and advances them in closed form from one
event to the next: a reference edge, a feedback edge, the end of a PFD packet, the DAC pulse, the comparator's
sample. Between events V_prop decays to V_cm with R_p C_p, V_int holds (or settles to the ladder with the preset
switch on), and the tank's frequency is the band's frequency plus K_vi and K_vp times the two controls. The
varactors' gates sit on bias taps, so each control reaches the tank in two parts: most of it at once, and a slow
share (``slow_int``, ``slow_prop``) through a first-order lag with its own time constant. The model keeps both taps
as state and advances them in closed form with the rest. Each feedback edge is placed where the tank's phase
reaches the next crossing of the chain's count, found by Newton steps on the closed form, plus the divider's
delay. The pumps and the DAC deliver charge packets, the comparator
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

The DAC is fitted on the sign-off's own ``dac`` bench, which reads the sign alone and codes +63, -1, -32 and -63
against code 0 with the loop's drive (Bias, pumps and loop filter, "DAC against code 0"). The sourcing slope
(``dac_lsb``) comes from codes 0 and +63. A least-squares line over the sinking codes gives their slope
(``dac_lsb_sink``) and their charge at magnitude 0 (``dac_offset_sink``), and the model's packet is
``dac_offset_sink`` less the magnitude times ``dac_lsb_sink`` for a sinking code. The bench prints the three as
``fit_dac_lsb_fc``, ``fit_dac_lsb_sink_fc`` and ``fit_dac_offset_sink_fc``.

Oscillator's slow share
-----------------------

The model bench runs three of the loop bench's 150 ns oscillator step decks at the channel's band and V_int
preset: no step, V_int stepped by -50 mV and V_prop by -100 mV at 40 ns. Each step's phase against the flat run is
fitted to a frequency change that jumps to (1 - β) of its final value and settles to the rest with τ. The model
takes β and τ of each control, and the linear loop multiplies each gain by 1 - β + β / (1 + sτ). The loop bench
runs the fourth deck (both steps) for its fitted oscillator's cross term, which the model does not take.

.. list-table:: Model bench (``signoff sim`` of 21f2e2e at ss and ff, 40ec3f9 at tt, schematic), linear loop without and with the lag
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - β, τ of V_int
     - 0.111, 19.0 ns
     - 0.104, 9.3 ns
     - 0.129, 17.8 ns
   * - β, τ of V_prop
     - 0.085, 18.8 ns
     - 0.115, 10.5 ns
     - 0.099, 19.3 ns
   * - Bandwidth (MHz), phase margin (deg), without the lag
     - 2.078, 58.71
     - 1.672, 59.56
     - 1.941, 55.73
   * - The same with the lag
     - 2.096, 57.95
     - 1.685, 59.11
     - 1.960, 54.83

The lag costs 0.4 to 0.9 degrees of margin, and at ff the margin falls under the 55 degree row. At ss the taps
settle in about 10 ns, half their time at tt and ff. The loop bench's own steps at ss gave 0.113 and 8.3 ns for
V_int and 0.117 and 10.3 ns for V_prop, with the bias held at its operating point.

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

The hop's figures take the model's preset, one pole of 63 ns, which the circuit does not have. The sequencer
presets V_int for 20 cycles through the ladder, with the comparator's reference capacitor on the tap and
``cp_int``'s replica filter (2 pF behind 200 kOhm) on V_int, and on that path the hop fails the 3 us limit at tt
and ss and stands at the limit at ff. The row stays listed (``hop_preset_settling``) until the preset path is
mended.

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

The LMS's dead band (design notes of the logic) holds A at zero where its correlation is noise alone. The bench
prints the improvement (the kicked DAC-off sweep less calibrated) where the line of the kicked sweep is resolved
(``spur_cal_gain_min_db``). That figure compares two different records, so it also carries the spread between
two realisations of the MASH's noise (see below).

.. list-table:: Spur sweep, fitted coupling, records of 2^17 cycles (dBc at the quadrature outputs, < marks a bound)
   :header-rows: 1

   * - Corner
     - After calibration (channel, floor)
     - DAC off (channel)
     - No coupling, f_SC
     - No coupling, largest on the line grid
     - One DAC LSB at 47 + 1/64
   * - tt
     - < -49.79 (46 + 1/64, -59.79)
     - < -51.41 (47 + 1/64)
     - < -51.41 (47 + 1/64)
     - < -49.54 (46 + 1/1024, 2.98 MHz)
     - -63.87
   * - ss
     - < -51.40 (46 + 1/64, -61.40)
     - < -52.83 (47 + 1/64)
     - < -52.83 (47 + 1/64)
     - -50.46 (48 - 1/1024, 0.049 MHz)
     - -63.55
   * - ff
     - < -50.92 (47 + 1/64, -60.92)
     - < -51.67 (47 + 1/64)
     - < -51.67 (47 + 1/64)
     - < -50.14 (46 + 1/1024, 1.61 MHz)
     - -64.77
All but a few lines stay bounds on these records. The MASH's noise near 1.5 to 3 MHz sits at -60 to -62 dBc a bin
over 1.31 ms, so a line there must reach -50 to -52 dBc to be resolved, and the records would have to be about
ten times longer to resolve lines of -60 dBc. Resolved at tt: 46 + 1/1024 at f_SC (-71.3 dBc), 47 + 1/1024 and
48 - 1/1024 at f_SC (-74.2 and -74.4 dBc), the grid line of 46 + 1/16 at 3.125 MHz (-52.0 dBc, the N limit's line of
the logic notes), 46.75 at 12.5 MHz (-61.3 dBc) and 47.5 at 25 MHz (-66.0 dBc). The tone at f_REF·frac(FCW/2)
(0.78 MHz on 48 - 1/64) no longer stands out of the floor here: 48 - 1/64's largest grid line is a bound of
-50.4 dBc at 2.34 MHz. At ss two lines of the MASH stand out of the floor at f_REF·frac(FCW/2): -50.46 dBc at
48.8 kHz on 48 - 1/1024 and -51.36 dBc at 0.78 MHz on 46 + 1/64, the pumps' mismatch folding the first stage's
pattern (logic notes, "Lock-mode dither"), which the lock-mode dither cannot remove. The bench took 1,112 s of CPU
at tt (529 s in ngspice's fits, 306 s in the calibrated sweep, 147 s in the runs at the logic bench's coupling)
1,098 s at ss and 1,273 s at ff. The tt and ss runs were of the logic before θ took the dead band (the ff run
has it); with the fitted coupling A ended at 0 on every channel at all three corners.

At the logic bench's normal coupling (1500 times the fitted fundamental, 37 to 45 LSB at tt) the two worst
channels that the LMS serves were run again with the DAC off and after a calibration of 12 coarse blocks of 32,768
cycles in 4 LSB steps and 12 fine blocks of 65,536 cycles in 2 LSB steps (dBc):

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel
     - DAC off
     - Calibrated
     - A (LSB)
   * - tt
     - 47 - 1/64
     - -33.21
     - < -53.67
     - 34
   * - tt
     - 46 + 1/64
     - -31.93
     - -40.14
     - 44
   * - ss
     - 47 - 1/64
     - -30.31
     - -49.68
     - 44
   * - ss
     - 46 + 1/64
     - -31.83
     - -44.67
     - 38
   * - ff
     - 46 + 1/64
     - -33.82
     - -51.54
     - 36
   * - ff
     - 47 + 1/64
     - -37.76
     - < -53.57
     - 24
Calibration takes 8 to 20 dB off a coupling of this size. The residue is set by the dead band, about 5 LSB for
blocks of 65,536 cycles, and by θ's step.

Calibration against the DAC off
-------------------------------

Whether calibration makes a channel worse is read on a paired record. Each calibrated run is repeated with the
same seeds, the same logic and the same LMS, and the DAC's charge is withheld from the start of the record stage
(``+withhold_dac=1`` of the sweep testbench, which makes the model drop the DAC's packets from that instant). The
settle time of 5 us lets the loop lose the DAC's line before the record opens. The two records then differ by the
DAC's own effect alone, and their difference holds no MASH noise. ``spur_cal_excess_db`` is the largest
excess of a calibrated line over its paired DAC-off line, and a bound is compared as its value.

The model counts the DAC packets that carry charge in the record stage (``record_dac_packets``). The paired run
is made only where that count is not zero. Elsewhere the DAC delivers no charge, so the paired run would repeat
the calibrated one exactly, and its line is taken as the calibrated line. As a check the bench runs the pair
all the same on the silent channel with the largest calibrated line and prints ``spur_cal_twin_identical``,
which is 1 where the two records agree sample for sample. The excess is withheld where that check fails. The
bench prints the number of paired runs it made (``spur_cal_paired_runs``), and for each channel the calibrated
line, the paired line, the DAC's own line where a pair ran, and the kicked sweep's line, all with their floors.

The earlier comparison took the kicked sweep of ``nukspur_model_tb`` as the DAC-off record. That run closes at
once from its preset, while the calibrated run starts the whole logic cold, so the two records hold other dither
and start states. With A at 0 on every channel the bench still printed excesses of 3.13, 4.19 and 3.96 dB at tt,
ss and ff, and an improvement of -1.05 dB at tt (46.999023, -65.00 against -66.05 dBc, 16 dB over the floor).
A line 16 dB over its floor moves by about ±1.4 dB with the noise in its bin, and most of the excess was one bound
against another. The fix is the paired record above. The improvement figure stays on the kicked sweep, because
the paired run of a silent channel is the calibrated run itself.

The runs at the logic bench's normal coupling still compare two records, because their DAC-off run skips the
LMS. There the lines differ by 8 to 20 dB, far beyond the spread of the noise.

.. list-table:: Calibrated against paired DAC off, fitted coupling (model bench as of d4e9181, schematic fits, dBc)
   :header-rows: 1

   * - Corner
     - Paired runs
     - Silent pair the same
     - ``spur_cal_excess_db``
     - Worst channel, A, θ
     - Calibrated, paired DAC off, DAC alone
   * - tt
     - 0
     - yes (46 + 1/64)
     - 0.00
     - every channel at A = 0
     - same record
   * - ss
     - 1
     - yes (46 + 1/64)
     - 2.36
     - 48 - 1/1024, 1 LSB, 0
     - -58.87, -61.23, -70.63
   * - ff
     - 0
     - yes (47 + 1/64)
     - 0.00
     - every channel at A = 0
     - same record

At tt and ff the LMS left A at 0 on every channel, the DAC delivered no charge in any record stage, and
calibration leaves every line exactly as it is with the DAC off. In the same runs the improvement on the kicked
sweep read -1.05 dB at tt (46.999023) and +1.15 dB at ff, which is the spread between two records alone.

At ss calibration makes 48 - 1/1024 worse by 2.36 dB. Its line with the DAC off is -61.2 dBc, 20 dB over the
floor, and far above the coupling's -94 dBc, so it comes from the loop's own MASH and pumps. The coarse blocks
held A at 0, and the third fine block stood outside the dead band and stepped A to 1 LSB with θ at 0. The DAC's
own line of -70.6 dBc then adds to the channel's line at about 26 degrees from it, where cancellation needs
180 (from the three levels, two lines of which can add at most 2.54 dB). The cause is not established. The correlation's rotation is not it, because the logic's formula gives 160
degrees at 1/1024 with the ss fit against the table's 165 from the typical fit. The LMS nulls the correlation of
the comparator's bit, that is V_int's line, and a line that the pumps put on both paths need not have its V_int
null where the output's null is (as at \|F\| of 1/32 and above, logic notes). The improvement on the kicked sweep read -4.19 dB on the same channel, of
which 1.8 dB is the spread between the two DAC-off records.

A paired run takes 12.7 to 13.3 s of CPU. The bench took 679, 674 and 710 s at tt, ss and ff, of which the
paired runs were 1.9 %, 3.9 % and about 1.8 %.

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

The full scale was about 6,000 times the coupling at ss, the worst corner, where the review asked for ten. A DAC
of ten times that coupling would need an LSB of 1.1 urad, or 1.0e-19 C through R_p at ss, which is less than one
electron, so that aim can't be met by scaling this DAC. The coupling needs no cancellation at its fitted size
(-94 dBc at its worst).

The DAC's own line set the size instead. With the DAC at 0.066 fC an LSB (tt), one LSB of pattern at 47 + 1/64
made -53.2 dBc at the quadrature outputs on its own, read as the difference of two 1 ms runs with A = 1 and A = 0,
which holds no MASH noise. The sign-LMS left A at 0.5 to 2.5 LSB on noise, so calibration added a line of -45 to
-53 dBc. The reference diode of the DAC's magnitude is now cut from W = 8 to W = 1.2 (``cells/cp_prop.spice``),
which takes the LSB of the sourcing codes to 0.0205 fC at tt (``dac`` bench, schematic, ``signoff sim`` of
7dd635d), and the bench prints the one-LSB line as ``dac_lsb_dbc``. A pulse cut to a third gave a like mean step in
the earlier DAC deck, but code 1 then delivered 0.008 fC against
0.022 fC for the mean, and source and sink differed by 30 %, because the sign mirrors do not settle within
0.35 ns, so the width stays at 1 ns. The standing current through the sign mirrors keeps its 1 uA (48 units).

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
