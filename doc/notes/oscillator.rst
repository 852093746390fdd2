Oscillator
==========

The oscillator is an NMOS cross-coupled pair on a 1.0 nH centre-tapped coil, with a tail mirror, MOS
varactors for the two loop paths and a 5-bit switched MIM bank. The coil stays a pi model (``coil``) outside
the drawn cell (``vco``). Every figure below comes from the schematics with the kit models, junction areas on
every MOSFET and a stated 20 fF of wiring on each tank node, run through ``signoff sim`` on the ``osc`` bench.

Circuit
-------

- The pair is nfet_01v8 W=192 L=0.15 (48 fingers) on a tail of 4.0 mA at typical. The tail mirrors a
  res_high_po reference into a diode (x35), so the cell needs no bias port.
- The tank rests at ``vdd_osc``. The swing is limited partly by the tail current and partly by the on
  device entering triode once the differential peak passes about one threshold. It runs from 0.29 V
  (ss, band 31) to 0.94 V (ff, band 0) differential peak.
- The varactors are cap_var_lvt (W=5 L=0.5 fingers), gates on the tank side through 410 fF MIM couplers and
  wells on ``vint`` or ``vprop``. Raising either control lowers the gate-to-well voltage, lowers the
  capacitance and raises the frequency.
- The varactors sit in three equal groups whose gates are biased at 0.97, 0.72 and 0.46 of ``vdd_osc`` by a
  res_high_po string. Each group holds 2.4 units on ``vint`` and 2.5 units on ``vprop``. The staggered
  C-V curves add up to a gain that stays within about 10 % of its mean from 0.45 to 1.35 V at typical.
- Each bank bit is 2^k copies of one cell: a MIM (W=L=4.37) from each tank node to an nfet switch
  (W=16 L=0.15), with 81 k res_high_po pulling the switch nodes to 0 V when the bit is on and to
  ``vdd_osc`` when it is off (a local inverter drives them). b = 31 is the lowest frequency.
- A fixed MIM of 450 fF across the tank puts 4.70 GHz on band 16 at typical.

The coil has 0.5 nH and 1.35 ohm per half, and 40 fF in series with 400 ohm to ``vss`` at each end. Its
differential Q is 10.0 at 4.7 GHz.

=========  ======================================================================
Port       Function
=========  ======================================================================
tp, tn     tank nodes, to the coil ends and the quadrature divider
vint       integral varactor wells (K_vi)
vprop      proportional varactor wells (K_vp)
b0 to b4   bank code, LSB first, CMOS levels, 1 switches a bit's capacitance in
vdd_osc    shared oscillator rail and coil centre tap (through the coil's ``ct``)
vss        ground
=========  ======================================================================

Bench
-----

``benches/osc.sp`` loads the tank with the real ``qdiv`` (its ``vbn_cml`` from a 100 uA source into a
diode-connected nfet_01v8 W=2 L=0.5, its four outputs loaded by 10 fF each) and feeds ``vdd_osc`` from
``vdd`` through ``{rrail}``. One ngspice session runs 100 transients:

- all 32 bands at V_int = 0.45, 0.9 and 1.35 V with V_prop = 0.9 V,
- V_int at 0.85 and 0.95 V and V_prop at 0.85 and 0.95 V on the band nearest 4.7 GHz at 0.9 V.

Each run starts from ``.ic`` offsets of +-5 mV on the tank nodes, settles for 40 cycles and counts the
next 32 rising zero crossings of v(tp) - v(tn). The divider divides without an ``.ic`` of its own,
because the kick breaks its symmetry (checked at band 16, typical). The maximum step is 4.25 ps with trapezoidal integration (50 points a cycle, which runs the tank
about 0.13 % slow). The loop's preset does not come from this bench, because the loop bench searches its
own tank at its own step. ``benches/osc.py`` runs the deck as three decks side by side, one for each
sweep voltage with the gain steps after the 0.9 V sweep, merges their ``bands.txt`` in run order and
reduces it through ``nukspur.bands``:

- ``overlap_min`` is the least of (f_k+1(1.35 V) - f_k(0.45 V)) / (f_k(0.9 V) - f_k+1(0.9 V)).
- ``reach_min`` is the least reach of a band from 0.9 V to 1.35 V and to 0.45 V, each divided by the
  step to the neighbouring band on that side.
- ``kvi_mhz_v`` and ``kvp_mhz_v`` are the slopes through the small steps.

``scripts/plot_tuning.py`` draws the curves from the same table (``doc/plots/tuning.png``, typical).

Results
-------

Bench ``osc``, schematic, one run at each corner.

=====================  ========  ========  ========  =====================
Figure                 tt        ss        ff        Row
=====================  ========  ========  ========  =====================
f_low_ghz              4.223     4.004     4.462     at most 4.60
f_high_ghz             5.448     5.253     5.624     at least 4.80
overlap_min            0.771     0.386     0.889     at least 0.3334
reach_min              0.874     0.620     0.894     at least 0.6
kvi_mhz_v              76.5      65.8      67.9
kvp_mhz_v              79.7      68.5      70.7      80 +-20 %
gain_band              16        11        23
step_pct (mean)        0.78      0.84      0.70
=====================  ========  ========  ========  =====================

At typical the tank sits at 4.7015625 GHz (FCW = 47 + 1/64) on band 16 with V_int = 0.867 V, interpolated
from the sweep. K_vi is higher than the 60 MHz/V of the loop plan, because at the slow corner the tuning
range must still cover 4/3 of a step. The loop takes K_vi and K_vp from this bench.

The bench takes about 11 minutes of CPU a corner (660 s at typical), most of it in the divider.

Separate runs of the same cell give the operating point, the stress on the pair and the startup gain.
The swing and stress come from transients with the divider load, and band 0 has the largest swing. The
startup gain is the pair's negative conductance over the tank's loss, from an AC analysis with 20 fF in
place of the divider.

======================================  ========  ========  ========
Quantity                                tt        ss        ff
======================================  ========  ========  ========
vdd_osc current (mA), band 16           4.14      3.18      5.37
differential peak swing (V), band 0     0.68      0.50      0.94
differential peak swing (V), band 31    0.48      0.29      0.74
peak gate-drain voltage (V)             0.68      0.50      0.94
peak drain-source voltage (V)           0.98      0.95      1.02
peak drain voltage to vss (V)           2.09      1.92      2.30
startup gain, band 31 (small signal)    2.4       1.5       4.7
======================================  ========  ========  ========

The pair sees its largest gate-drain voltage when one drain is at its minimum and the other at its
maximum, which equals the differential peak. It stays well inside the 1.8 V rating at every corner.

Design failures
---------------

Pair that did not start
   The first cut (W=40, 2.9 mA) had a small-signal loop gain just above one, and the tank decayed from
   its kick. The tank Q with varactors, bank and couplers is near 7, not 10. The pair is now W=192 and the
   tail 4.0 mA, which leaves a small-signal gain of 1.5 at ss on band 31.

Swing limited by triode
   A current-limited swing of 1.3 V was expected, but the tank stopped near 0.65 V differential whatever
   the tail current, because the on device enters triode once the gate-drain voltage passes its
   threshold and shorts the tank to the tail node. We kept the limited swing at this power and sized the
   varactors for it.

S-shaped tuning
   With one gate bias the small swing hardly smears the varactor C-V curve, and K_vi ran from 25 to
   180 MHz/V across 0.45 to 1.35 V. Three groups with biases about 0.46 V apart flatten it. K_vp first sat
   in the middle group alone and fell to 45 MHz/V at ss, so the proportional varactors are now spread
   over the three groups as well.

Kick too large
   An ``.ic`` of +-0.1 V on the tank forced 74 mA through the coil in the initial solution (the coil is a
   short there), which started the tank at 2 V and drove the varactor model out of its range. The bench
   now uses +-5 mV.

Slow gate bias
   With 19 k gate resistors the varactor gate bias drifted for 80 ns after start-up and moved the
   frequency by 700 ppm. The gate resistors are now 5 k.

Bank steps at the corners
   Bits scaled by area alone stepped 12 % heavier at the most significant bit at typical, and the MIM edge
   term moved the bit weights by 3 % between the capacitor corners. Every bit is now made of unit cells
   (MIM, switch and pull resistors each with m = 2^k), which gives weights within 0.3 % of binary at tt,
   ss and ff.

Open points
-----------

- The slow corner keeps 0.05 of overlap and 0.02 of reach above their rows. Its steps are 8 % larger and
  its varactor gain 14 % lower than at typical. A smaller bank unit (W=L=4.2) and taps 25 mV higher would
  add margin. This has not been run.
- K_vp is measured on one band at each corner. Across the bands that cover 4.6 to 4.8 GHz it moves with
  the cube of the frequency, about +-6 %.
- The bench settles for 40 cycles. The gate bias and the bank's switch nodes still settle after that,
  which leaves the measured frequency about 30 ppm above its final value. This offset is common to every
  run, so it cancels from the gains, overlaps and reaches.

Planted fault
-------------

``tests/faults/bank_weight.patch`` gives bit 4 the MIM count of bit 3 (m = 8). Band 16 then lands next to
band 8, above band 15, and ``band_overlap`` fails at typical. Applied to a copy of the tree, the bench
printed overlap_min = -1.22 and reach_min = -0.12 at tt, with the range rows still met.
