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

Fitted values
-------------

From ``signoff sim signoff/nukspur.toml model`` at each corner, on the schematic, before the sign-off run of this
commit (the sign-off run's own values are in its ``model`` logs).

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
   * - I_i up, down (uA)
     - 39.1, 37.3
     - 31.0, 29.8
     - 49.2, 47.4
   * - I_p up, down (uA)
     - 214.8, 205.0
     - 170.3, 164.2
     - 270.1, 260.2
   * - DAC LSB (fC)
     - 0.074
     - 0.064
     - 0.088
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
     - 1.97, 59.6
     - 1.57, 60.2
     - 1.88, 56.4

The kicks are fitted on an oscillator with a stated imbalance: 5.8 mV of gate offset on one device of the cross
pair (3 sigma of the pair from the kit's mismatch slope) and 2 fF more on ``tp``. Their fundamental is a few
microradians, some 50 dB under the plan's first estimate, while their second harmonic (25 to 37 urad) is larger.

Limits
------

- The pumps are fitted at 0.9 V, where up and down differ by about 5 %, and the model turns that into an 18 ps
  static phase error through the PFD's overlap (design notes).
- The comparator's fine code adds 1/16 of a ladder step a code above the ladder, while ``lf`` centres code 8
  near the ladder (1.6 mV above it at tt), so the model's threshold sits about 0.4 of a ladder step above the
  circuit's at the same code.
- The bank's other bands come from a 1/f² law fitted to the bands the search visited (3 to 22 ppm residue), with
  the varactor gains scaled as f³.
- The model ignores the pump trim.
