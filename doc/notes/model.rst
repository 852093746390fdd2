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
fitted Γ at both reference edges. The phase is written eight times a reference cycle for the spur meter.

The logic runs with it in Verilator. ``benches/model.py`` fits the blocks at the corner through the sign-off's
header and netlist, with no cache, then runs the model: a lock run from the loop bench's channel and 50 ps step,
a sweep of channels with the DAC off (quiet and with coupling), and the whole logic's cold starts and hop.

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
     - 3.9, 2.3
     - 6.1, 0.6
     - 2.0, 2.2
   * - Closed-loop bandwidth (MHz), phase margin (deg)
     - 1.91, 58.1
     - 1.53, 59.3
     - 1.82, 53.9
   * - Lock run's phase error (ps)
     - 9.3
     - 37.0
     - 0.8

The kicks are fitted on an oscillator with a stated imbalance: 5.8 mV of gate offset on one device of the cross
pair (3 sigma of the pair from the kit's mismatch slope) and 2 fF more on ``tp``. Their fundamental is a few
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
