Dividers
========

The divider path takes the tank at 4.6 to 4.8 GHz down to the four quadrature phases and on to the
feedback clock. It has four cells:

- ``qdiv``, a CML divide-by-two on ``nfet_01v8_lvt`` with CMOS outputs ``i``, ``ib``, ``q``, ``qb``.
- ``div23_cml``, the first 2/3 cell, clocked by ``i``/``ib``.
- ``div23_tspc``, the TSPC 2/3 cell used three times behind it.
- ``divcnt``, the gated counter on ``q``/``qb`` that the band search reads.

All figures below come from the schematics (kit models, junction areas on every device, stated
wire capacitors), run through ``signoff sim`` on the benches named in each table.

Quadrature divider
------------------

Two CML latches form the usual master-slave ring. The tank reaches the clock pairs through 200 fF
MIM capacitors, and 20 k resistors bias the gates from a divider at 0.69 vdd (about 1.24 V at
typical). We raised the bias from an early 0.53 vdd because the tails then sat at 0.2 V and the
latches never switched. Each latch takes 600 uA from a 6x copy of the ``vbn_cml`` diode, into
800 ohm ``res_high_po`` loads, for about 0.48 V of swing.

Each latch output is AC-coupled (50 fF) into a self-biased inverter with a 40 k feedback resistor,
then two more inverters. The p/n ratio of the later stages (3.6) balances the rise and fall delays,
which is what sets the duty cycle. Weak cross-coupled inverters tie ``i`` to ``ib`` and ``q`` to
``qb``. Every phase sees the same converter and the same load, because ``divcnt`` on ``q`` carries
the same six CML clock pairs as ``div23_cml`` on ``i``.

Note that the ring is symmetric, so a noiseless simulation can sit at its metastable point. Every
bench sets ``.ic v(x.l1p)=1.7 v(x.l1n)=1.3`` on the I latch to start it, and a level above must do
the same.

=========  =====================================================================
Port       Function
=========  =====================================================================
tp, tn     tank, AC-coupled inside
i, ib      I phase and complement, CMOS, loaded by ``div23_cml``
q, qb      Q phase and complement, CMOS, loaded by ``divcnt``, lagging ``i`` by 90°
vbn_cml    gate of the bias diode (nfet_01v8 W=2 L=0.5, 100 uA)
=========  =====================================================================

Feedback chain
--------------

The chain is ``i``/``ib`` into ``div23_cml`` (p = m0), then three ``div23_tspc`` cells (m1, m2, m3),
the last with ``modin`` tied to vdd. The period of ``ck_fb`` is N = 16 + 8 m3 + 4 m2 + 2 m1 + m0
periods of ``i``.

Every cell holds three flops clocked on the rising edge of its input:

- A' = NOR(A, B), which is the cell output ``o`` (the next cell's clock).
- B' = A AND modin AND p, which holds A low for one extra input period.
- E' = A AND modin, which is ``modout`` and the previous cell's ``modin``.

In ``div23_cml`` the flops are CML master-slave pairs (150 uA, 3 k loads). The NOR and AND sit in
the master latch as a parallel branch against a series branch, so no level shifting is needed. The
CMOS inputs ``modin`` and ``p`` switch at the bottom of the series stacks. ``o`` and ``modout`` leave
through lvt source followers, an lvt differential pair with a PMOS mirror, and two inverters.

In ``div23_tspc`` each flop is a TSPC flop whose first stage is the logic gate. The clock device sits
next to the output node in the first and third stages. With the clock device on the supply side,
charge on the stack nodes leaked onto the dynamic nodes, and the cells swallowed at the wrong time.

Feedback clock and modulus timing
---------------------------------

``ck_fb`` is the ``modout`` of the first ``div23_tspc`` cell (the second cell of the chain). Its
rising edge is the timing edge. It follows the ``i`` rising edge that launches it by 352 ps at
typical, 561 ps at ss and 237 ps at ff, and stays high for 2 or 3 periods of ``i`` (0.8 to 1.3 ns).
We took it one cell down from the first cell's ``modout`` because that output is high for a single
period of ``i`` (0.42 ns), which is short for kit flops at the slow corner.

The moduli written after a ``ck_fb`` rising edge set the length of the next full period, every
time. The cells sample their ``p`` only at fixed points of each period, so the chain needs no
retiming of ``p``. The window follows from those points:

- The first cell samples m0 one period of ``i`` after the launching edge. That is 180 ps after
  ``ck_fb`` at ff and before it at ss, so the bits must not change earlier than 0.3 ns after
  ``ck_fb``.
- The last cell samples m3 (N_min − 6) periods of ``i`` after the launching edge. With N ≥ 20
  and f_VCO ≤ 4.9 GHz the bits must settle within 5.0 ns of ``ck_fb``.

The logic's 1 to 2 ns (clock-to-output plus a ``sky130_fd_sc_hd__buf_2``) sits inside that window.
``benches/chain.sp`` runs the pattern with the moduli changing 1 ns and 2 ns after ``ck_fb``.

Counter
-------

``divcnt`` counts rising edges of ``q`` while ``en`` = 1. Its first stage is a copy of the CML core
of ``div23_cml``, so ``q``/``qb`` see the same six clock pairs. Only the A master differs. It has
toggle, hold and clear branches under the same clock switch, selected by ``en`` and ``rst``. The B
and E latches have no function here and stay as load. The CML stage keeps running with ``en`` = 0,
so the load on Q does not change between counting and idle.

Bit ``c0`` is A itself. Four TSPC toggle stages follow as a ripple counter (``c1`` to ``c4``), each
with a weak keeper (L = 4) so that the bits hold after the gate closes. ``rst`` = 1 clears all five
bits. The logic reads ``c4..c0`` as the count modulo 32 and counts the wraps itself.

=========  ===============================================================
Port       Function
=========  ===============================================================
q, qb      Q phase and complement
en         1 counts, 0 holds (the CML stage keeps toggling on its own clock)
rst        1 clears c0 to c4
c0 to c4   count of ``q`` rising edges modulo 32, CMOS, LSB first
=========  ===============================================================

Results
-------

Each bench was run once at every corner. The tank drive is a sine of 0.25 V per side around 1.8 V
(1.0 V peak-to-peak differential) from 150 ohm per side, except in the frequency sweep.

.. list-table:: Quadrature divider (``benches/qdiv.sp``)
   :header-rows: 1

   * - Corner
     - f_in (GHz)
     - Spacing error (ps)
     - Duty error (%)
     - Power (mW)
   * - tt
     - 4.6 / 4.8
     - 0.64 / 0.64
     - 0.47 / 0.70
     - 3.74 / 3.78
   * - ss
     - 4.6 / 4.8
     - 0.36 / 0.40
     - 0.38 / 0.20
     - 3.17 / 3.20
   * - ff
     - 4.6 / 4.8
     - 0.62 / 0.55
     - 0.59 / 0.36
     - 4.15 / 4.23

These are nominal figures at the divider outputs. The mismatch run and the lane taps belong to the
spine bench.

.. list-table:: Divide range at 0.8 V peak-to-peak differential (scratch sweep, 3.0 to 6.6 GHz)
   :header-rows: 1

   * - Corner
     - Divides correctly
     - First failure
   * - tt
     - 3.0 to 6.6 GHz
     - none up to 6.6 GHz
   * - ss
     - 3.0 to 5.8 GHz
     - 6.2 GHz
   * - ff
     - 3.0 to 6.6 GHz
     - none up to 6.6 GHz

.. list-table:: Chain at 4.8 GHz, N stepped 20 to 28 and back (``benches/chain.sp``)
   :header-rows: 1

   * - Corner
     - Wrong periods (1 ns / 2 ns)
     - ck_fb delay from i (ps)
     - div23_cml (mW)
     - 3 x div23_tspc (mW)
   * - tt
     - 0 / 0 of 12
     - 352
     - 1.99
     - 0.30
   * - ss
     - 0 / 0 of 12
     - 561
     - 1.60
     - 0.28
   * - ff
     - 0 / 0 of 12
     - 237
     - 2.29
     - 0.32

.. list-table:: Counter at 4.8 GHz, gate open 20 ns (``benches/divcnt.sp``)
   :header-rows: 1

   * - Corner
     - Expected count
     - Count error
     - After clear
     - Power, gated (mW)
   * - tt
     - 48
     - 0
     - 0
     - 1.87
   * - ss
     - 48
     - 0
     - 0
     - 1.48
   * - ff
     - 48
     - 0
     - 0
     - 2.16

The power of ``divcnt`` is taken from the chain bench, where it sits gated as in the loop. The
budgets are 12 mW for ``qdiv``, 4 mW for the chain and 2 mW for ``divcnt``. Note that ``divcnt``
draws 2.16 mW at ff, above its budget, because its CML stage keeps running while gated.

The 12 periods of the chain bench cover every ratio of the pattern (20, 22 to 26 and 28). The ss
and ff runs of the full chain bench came before its delay measurement was made unambiguous, and at
ss it read one period of ``i`` short. The ss delay above comes from a 40 ns run of the current deck
with one modulus delay.

Not run
-------

- No mismatch run. The spacing and duty figures above are nominal.
- No run at the crossed corners (slow and cold, fast and hot at low supply).
- The chain bench covers one pass of the ratio pattern (12 periods) at each modulus delay.

Design failures
---------------

- Clock bias of ``qdiv`` at 0.53 vdd left the tails at 0.2 V, in triode, and the ring never
  switched. The bias moved to 0.69 vdd.
- Clock pairs of W = 6 did not steer the whole tail at 0.4 V peak of drive, and cross pairs of
  W = 4 could not hold the state, so the ring lost amplitude at every frequency. The clock pairs
  went to W = 10 and the cross pairs to W = 6.
- The symmetric ring stayed at its metastable point in simulation. The benches set an initial
  imbalance on the I latch.
- TSPC stages with the clock device on the supply side shared stack charge onto the dynamic
  nodes. The A flop of ``div23_tspc`` then took a partial level and the cell swallowed late. The
  clock devices moved next to the output nodes.
- The CML-to-CMOS converter with ``nfet_01v8`` followers pushed the pair tail to 0 V, and ``c0``
  missed its first pulses after the gate opened. The followers and pair are now lvt.
- Releasing ``rst`` with a ripple stage clock high toggled the stage, so the counter started from
  30 instead of 0. Clear now also pulls x low and y high, with a series device in the second stage.
- The ripple keepers (L = 1) held ``z`` at 0.7 V against the stacked pull-up at ss and ff, so
  ``c1`` never toggled and the count read 2 instead of 16. The keepers are now L = 4 and the
  pull-up devices twice as wide.
- The first converter ratio (p/n = 2) gave a duty error of 3.1 % at 4.8 GHz. A ratio of 3.6 brings
  it under 0.7 % at every corner.
