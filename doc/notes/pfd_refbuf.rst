Reference buffer and PFD
========================

Reference buffer
----------------

The reference enters through a 0.5 pF MIM capacitor onto a self-biased inverter, whose 100 k res_high_po
feedback resistor holds the input at the trip point. Two inverters follow and drive ``ck_ref``. The cell
has three inversions, so ``ck_ref`` is the inverse of the pad signal. Every edge named below is an edge
of ``ck_ref``, because its rising edge is the one that the PFD, the DAC pulse and the spur model use.

``ck_ref`` and the first stage output rise, and take their charge from the rail, on the rising edge
of ``ck_ref``. The second stage output rises on the falling edge. To keep the falling-edge kick on
``vdd_osc`` small we:

- run the input stage and the second inverter from ``vpre``, a copy of ``vdd_osc`` behind 5 k and 3.9 pF
  (20 ns), so their current reaches the shared rail as a near-DC current;
- let only the output driver draw from ``vdd_osc`` directly. It charges ``ck_ref`` and its load on the
  rising edge, and its crossbar current is small because the second inverter drives only this gate;
- skew the driver (pfet 2 um, nfet 0.65 um), since the rising edge sets the timing.

The filter matters more than the pre-driver gate charge suggests. The coupling capacitor droops by about
90 mV in each half period, which leaves the input stage partly on in one half and off in the other. With
``vpre`` shorted to ``vdd_osc`` in a scratch copy of the cell (one tt run of the refbuf bench) the rail
current was 12 to 16 uA during the half period after the rising edge and under 0.2 uA in the other, a
square-wave component of about 60 fC a cycle, and the falling-edge share was 3.8 %. With the filter the
two half periods differ by 0.6 uA.

With a 0.8 V sine the input stage spends roughly 2 ns of each edge with both devices on (a hand estimate). That current also
flows from ``vpre`` and does not reach the edge windows. The sine drive delays the rising edge of
``ck_ref`` more than the falling edge, so its duty cycle drops below 50 %. The loop uses the rising edge
and ``cp_prop`` latches on the falling edge, so neither is affected.

.. list-table:: refbuf ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - input
     - 100 MHz reference from a 50 ohm source, AC-coupled inside
   * - ``out``
     - output
     - ``ck_ref``, CMOS, inverse of ``in``
   * - ``vdd_osc``
     - supply
     - shared rail, fed from ``vdd`` through ``rrail``
   * - ``vss``
     - ground
     -

The cell has 6 MOSFETs, 2 res_high_po resistors and 2 MIM capacitors.

PFD
---

The core is a precharged tri-state PFD. On each side a rising clock discharges node ``b``, which sets
``up`` or ``dn``. When both ``b`` nodes are low, a NOR gate, an inverter and a NAND with ``en`` raise
``rst``. ``rst`` pulls node ``a`` low, which recharges ``b``, and ``a`` stays low until its clock falls,
so a reset inside the high phase gives no second pulse. The NOR's pfets form two stacks in opposite
order, so the reset delay does not depend on which ``b`` node falls last. Each side's core takes its
clock from two inverters of its own, and each pin sees one inverter and the arbiter, so the core's edges
do not depend on what drives the pins.

Each ``b`` node drives its outputs through two paths. The true output goes through an always-on pass gate
and one inverter, and the complement through two inverters. ``up`` and ``upb`` drive the lvt pfet switches
of both pumps (15 fF of gates and 5 fF of wire each), ``dn`` and ``dnb`` their nfet switches (5 fF and
5 fF), so the up side's output stages are about twice as wide. The last stages are skewed so that each
switch pair makes before it breaks. ``up`` and ``upb`` fall fast and rise slowly and cross near 0.4 V,
where both pfet switches conduct, and ``dn`` and ``dnb`` cross near 1.3 V (ss, in the pump bench).

The reset delay (later ``b`` to ``rst``) is about 130 ps at tt and 180 ps at ss. The later pulse, read
between the crossings of its switch pair, is then 250 ps at tt and 335 ps at ss, and the switch that
carries the current is fully on (within 10 % of its rail) for 280 to 290 ps of it at ss. A shorter reset,
with a later pulse of 278 ps at ss, left ``up`` at 85 % of the supply in the later pulse and raised the
pumps' fitted mismatch, so the reset is not shorter. There is no dead zone.

The early bit comes from a NAND latch on the two input pins that records which clock rose first. If
``ck_fb`` is still high from an earlier edge when ``ck_ref`` rises, the latch already holds the feedback
side, so its state equals ``ck_fb`` sampled on the rising edge of ``ck_ref``. The latch is symmetric, so
its offset comes from mismatch alone. A TSPC flop captures it on ``late``, the output of the DAC pulse
delay line, and ``early`` holds that value for the rest of the reference cycle. The logic should sample
``early`` on the falling edge of ``ck_ref`` or on the next rising edge.

``dac_pulse`` is ``ck_ref`` AND NOT ``late``, where ``late`` is ``ck_ref`` through an 11 k res_high_po and
76 fF MIM RC. It starts a fixed delay after the rising edge of ``ck_ref`` (two inverters, a NAND and the
output inverter). The width moves with R*C over corners. The DAC current is k*vdd/R_b of the same
resistor type, so the resistor corner mostly cancels in the DAC charge. From the kit's sheet-resistance
corners and the widths below, the charge per code should stay within +13 % and -11 % of typical. That
figure is an estimate and was not simulated with ``cp_prop``.

.. list-table:: pfd ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ck_ref``
     - input
     - reference clock from ``refbuf``
   * - ``ck_fb``
     - input
     - feedback clock from the divider chain
   * - ``up``, ``upb``
     - output
     - pump up and its complement, 15 fF of switch gates and 5 fF of wire each
   * - ``dn``, ``dnb``
     - output
     - pump down and its complement, 5 fF of switch gates and 5 fF of wire each
   * - ``early``
     - output
     - 1 when the ``ck_fb`` edge came before the ``ck_ref`` edge, updated once a cycle after the
       ``ck_ref`` rising edge
   * - ``dac_pulse``
     - output
     - 1 ns pulse after each ``ck_ref`` rising edge, 10 fF of DAC switch gates
   * - ``vdd``, ``vss``
     - supply
     -

Both clock pins see the same gate load. ``ck_fb``'s first inverter drives a twin of the ``ck_ref`` buffer's
second stage, and each latch output carries an equal inverter. The cell has 85 MOSFETs, one
res_high_po resistor and one MIM capacitor.

Benches
-------

``benches/refbuf.sp`` drives two buffers, one from a 0/1.8 V square with 100 ps edges and one from a
0.8 V amplitude sine, each through 50 ohm and each on its own ``rrail``. Each ``ck_ref`` drives a real
PFD held in lock, 15 fF for the ``cp_prop`` latch clock and the logic input, and 5 fF of route. The run
is 300 ns and the figures come from the 28th edge, after the coupling capacitor has settled. The charge
of an edge is the rail current integrated from 1 ns before to 1 ns after the 50 % crossing of
``ck_ref``, less the quiet current (the mean over 2 to 4 ns after each edge) times 2 ns. Figures of the
sine drive carry the suffix ``_sine``.

``benches/pfd.sp`` drives both clocks from 100 ps edge sources through ``sky130_fd_sc_hd__inv_2``. After a
warm-up cycle the feedback edge steps through -500, -50, -5, 0, 5, 50 and 500 ps, one offset a cycle.
The offset is the ``ck_fb`` edge minus the ``ck_ref`` edge at the pins, so a positive offset should give
a positive net width (``up`` minus ``dn``) and ``early`` = 0. The outputs carry 20 fF (``up``, ``upb``) and
10 fF (``dn``, ``dnb``) for the pumps' switch gates and wire. Each pulse is read between the crossings of
its output and complement, where its pump switch pair steers, since the skewed stages make the half-supply
crossings of each output differ from that instant by 50 to 80 ps.

Results
-------

The figures come from the schematics (with junction areas), one run per bench and corner. The reference
buffer's figures come from ``signoff sim`` runs of its bench at commit 0c79cd9.

.. list-table:: refbuf, square drive
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rising-edge charge ``q_rise_fc`` (fC)
     - 47.1
     - 44.1
     - 48.7
   * - falling-edge charge ``q_fall_fc`` (fC)
     - 0.50
     - 0.14
     - 1.03
   * - ``fall_share``
     - 0.011
     - 0.003
     - 0.021
   * - quiet current (uA)
     - 9.3
     - 8.0
     - 10.9
   * - pad to ``ck_ref`` rise / fall delay (ps)
     - 232 / 219
     - 298 / 305
     - 185 / 162
   * - ``ck_ref`` 20-80 % rise / fall (ps)
     - 103 / 116
     - 117 / 165
     - 93 / 84
   * - ``ck_ref`` duty cycle (%)
     - 49.9
     - 50.1
     - 49.8
   * - rail power (uW)
     - 25.4
     - 21.0
     - 29.8

.. list-table:: refbuf, sine drive
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``q_rise_fc_sine`` (fC)
     - 45.6
     - 44.1
     - 47.0
   * - ``q_fall_fc_sine`` (fC)
     - -0.34
     - -0.45
     - -0.01
   * - ``fall_share_sine``
     - -0.007
     - -0.010
     - 0.000
   * - pad to ``ck_ref`` rise / fall delay (ps)
     - 613 / 275
     - 694 / 472
     - 482 / 76
   * - ``ck_ref`` 20-80 % rise / fall (ps)
     - 104 / 116
     - 122 / 168
     - 93 / 86
   * - ``ck_ref`` duty cycle (%)
     - 46.6
     - 47.8
     - 45.9
   * - rail power (uW)
     - 20.8
     - 18.0
     - 24.7

The falling edge takes at most 2.1 % of the rising edge's charge in these runs. A negative charge
means that the edge window drew less than the quiet current.

.. list-table:: pfd
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - net width at -500 ps (ps)
     - -512.8
     - -516.3
     - -509.9
   * - net width at -50 ps (ps)
     - -63.3
     - -66.6
     - -60.3
   * - net width at -5 ps (ps)
     - -18.9
     - -22.1
     - -16.0
   * - net width at 0 ps (ps)
     - -14.5
     - -17.7
     - -11.6
   * - net width at +5 ps (ps)
     - -10.0
     - -13.2
     - -7.1
   * - net width at +50 ps (ps)
     - 37.7
     - 33.1
     - 41.5
   * - net width at +500 ps (ps)
     - 494.4
     - 489.8
     - 498.5
   * - ``early`` at -500, -50, -5, 0 ps
     - 1 1 1 1
     - 1 1 1 1
     - 1 1 1 1
   * - ``early`` at +5, +50, +500 ps
     - 0 0 0
     - 0 0 0
     - 0 0 0
   * - ``up`` / ``dn`` pulse at 0 ps (ps)
     - 247 / 261
     - 336 / 354
     - 189 / 200
   * - reset delay, ``b_dn`` to ``rst`` (ps)
     - 142
     - 194
     - 109
   * - ``upb`` minus ``up`` at half supply, set / reset edge (ps)
     - -58 / 73
     - -66 / 74
     - -55 / 79
   * - ``dnb`` minus ``dn`` at half supply, set edge (ps)
     - 49
     - 78
     - 36
   * - ``dac_pulse`` width (ps)
     - 1028
     - 1479
     - 718
   * - ``ck_ref`` to ``dac_pulse`` delay (ps)
     - 191
     - 263
     - 147
   * - ``ck_ref`` to ``early`` delay (ps)
     - 1201
     - 1708
     - 852
   * - power (uW)
     - 94
     - 90
     - 99

The PFD figures are hand runs of ``benches/pfd.sp`` at commit 0c79cd9 with the sign-off tool's corner
headers, since the bench is not in the configuration. At zero offset the net width is -14.5 ps at tt, where
it was -1.2 ps with the earlier output stages and 5 fF loads. The skewed stages move the switch pairs'
crossings, and the ``dn`` pair now steers 14.5 ps longer than the ``up`` pair at zero offset. The loop locks where the charge balances, so this is a static phase offset, which the model's fits carry.
``early`` now reads 1 at exactly 0 ps, so the arbiter's decision point moved by less than 5 ps. The power
rose from 69 to 94 uW at tt with the wider output stages and the core's clock buffers.

Design notes
------------

- The first coupling network (1 pF, 190 k) took about 150 ns per time constant to centre a square
  input, and the bench had not settled after 400 ns. We moved to 0.5 pF and 100 k (50 ns), which
  droops by about 90 mV per half period.
- A TSPC flop sampling ``ck_fb`` on a buffered ``ck_ref`` gave ``early`` = 1 at +5 and +50 ps. Its clock
  buffer carried the DAC pulse RC and the flop clock, so it lagged the data buffer. We replaced it with
  a latch that records which clock rose first, followed by a flop clocked by ``late``.
- A NOR latch on the buffered clocks still read ``early`` = 0 at -5 ps, because the two buffers drove
  unequal loads. The latch moved to the pins as a NAND latch.
- That latch then read ``early`` = 1 at +5 ps, because only the reference-side output drove the flop.
  An equal inverter on each latch output fixed it.
- The first DAC pulse RC (20 um of res_high_po) gave 1.39 ns at tt. It is now 11 um, for 1.03 ns.
- In the pump bench, where ``ck_ref`` comes from the reference buffer with 20 fF of wire and ``ck_fb``
  from a kit buffer with 10 fF, the later pulse was about 233 ps wide when ``up`` was later and 273 ps
  when ``dn`` was (tt), and the net width stepped by 11 to 15 ps across the point where the edges meet.
  The pumps read that step as up/down mismatch. Three things caused it. The NOR's single pfet stack gave
  a reset delay 17 ps longer when ``b_up`` fell last. The ``up`` outputs carry twice the load of the
  ``dn`` outputs from the same drivers, so ``up`` rose in 100 ps and did not reach the rail in a later
  pulse. The later side's ``b`` node, discharged by the slower ``ck_ref`` edge through 0.84 um devices,
  had not settled when ``rst`` came, so it recharged sooner than the earlier side's. The symmetric NOR,
  the core's own clock buffers, ``b`` pull-downs and pull-ups at 1.68 um and output stages sized to
  their loads remove the step. Of the three, the ``b`` nodes' settling mattered most: with it, the net
  width at tt followed the offset within 3.2 ps from -400 to +400 ps.
- The output stages then crossed near mid-rail, where both switches of a pump's pair are nearly off.
  The pumps' switch nodes jumped by up to 195 mV at each edge, and ``cp_prop``'s currents read 2.8 %
  apart at ss. The skewed last stages fixed that (see the pumps' note).

Open items
----------

- The 15 fF on ``ck_ref`` stands in for the ``cp_prop`` latch clock and the logic input until those
  cells exist.
- The MIM bottom-plate capacitance is not in the kit model and is not added. The coupling capacitor's
  bottom plate is on the pad side, and the filter capacitor's on ``vss``.
- No mismatch run, no crossing run (slow and cold, fast and hot at low supply) and no layout yet. The
  early bit's offset at 5 ps relies on the latch symmetry, so a mismatch run should check it.
- The PFD's own offset between its pins depends on the edges that drive them. In the pump bench the
  net width at zero offset, read between the switch pairs' crossings, is about -28 ps at tt and -39 ps
  at ss, from the reference buffer's slower edge and the up side's heavier outputs. The loop locks where the charge
  balances, so this is a static phase offset of the loop.
