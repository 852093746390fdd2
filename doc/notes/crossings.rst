Crossings of the operating range
================================

The three corners pair the slow process with the hot end and the fast process with the cold end. The
crossings move one of them to the other end of the range:

- slow cold: ss at -40 C and 1.71 V (``--corner ss --at temp=-40``);
- fast hot: ff at 125 C and 1.71 V (``--corner ff --at temp=125 --at vdd=1.71``);
- passives against transistors: resistors and capacitors at the opposite extreme to the transistors.

The loop's bias is a beta multiplier, whose current falls as mobility rises. Its CML reference is 98,
96 and 100 uA at tt, ss and ff, but 66 uA at the slow-cold crossing and 136 uA at the fast-hot one. The
quadrature divider, the chain and ``divcnt`` take their tails from it, so their benches must run on the
bias's own current at each corner and crossing.

Bias in the benches
-------------------

The chain bench instantiates the ``bias`` cell and feeds the tails of the divider, the chain and
``divcnt`` from it. A copy of one tail reference (W=2, L=0.5, drain at 0.6 V) prints the CML current
(``bias_cml_ua``) over the measured periods.

The whole deck's operating point leaves the beta multiplier in a false state, with ``vbn`` near 1.5 V
and several hundred microamps in the copy. Gmin stepping fails first and true gmin stepping ends there,
and a ``.nodeset`` on the bias's nodes did not move it. From that state the quadrature divider never
started at the fast-hot crossing (``i`` stayed between 0.03 and 0.28 V for 60 ns), and at ss the
reference was still 10 % high 20 ns into the run. We hold a rough running point at the start (``kick``
at 0 V, ``nb`` 0.8 V, ``pb`` 0.35 V, ``ns`` 0.09 V, ``vbn`` 1.1 V), the same values at every corner,
and start the measured periods at rise 5 of ``ck_fb`` (about 38 ns) instead of rise 3. At ss the
reference was then within 0.2 % of its 60 ns value from 40 ns on. The run is 255 ns instead of 235 ns.

The drawn divider's own configuration can't hold the bias, since the bias is not drawn and a kind-analog
configuration simulates the listed cells from their layout. Its bench takes the reference as the current
``icml`` (100 uA by default, which stands for the 96 to 100 uA at the three corners) and its two crossing
rows set 66 and 136 uA through ``at``, from the bias bench's schematic runs at those crossings.

Passives against transistors
----------------------------

A row's ``at`` moves temperature, supply and deck parameters only. ``--at res=low`` is taken as a deck
parameter ``{res}``, and signoff stops because the deck never uses it, so no row can put the resistors and
capacitors of an ss run at their low extreme. The corners keep them with the transistors (ss with high,
ff with low). We ran these cases outside the sign-off, from the decks that signoff wrote for the ss corner
with the kit's ``parameters_res_*``, ``parameters_cap_*`` and ``rescap/res_*__cap_*`` files swapped (and
for ff, the transistor files too):

- ss at -40 C and 1.71 V, resistors and capacitors low;
- ff at 125 C and 1.71 V, resistors and capacitors high.

The chain works in both of those cases. It stops dividing as asked at ss, 125 C and 1.71 V with resistors and
capacitors low, the ss corner with its passives moved: the chain bench at 4.8 GHz, from the decks of
``signoff sim signoff/nukspur.toml chain --corner ss`` at commit c28ebea with the kit's resistor and capacitor files
swapped to low, counts 8 of its 21 periods one short of the ratio asked, with -169 ps of slack on the first cell's
modulus input and 162 uA of CML current from the bias (5.5 minutes of CPU). The loop can't lock at that crossing.
The cause has not been traced past the slack and no mend has been tried. It stands as a listed miss
(``crossing_passives`` in the pending list), and no row of the sign-off runs it.

A crossing row names its corner (``corners = ["ss"]``) and its move (``at``). ``signoff sim`` at a
corner ran every row's move there, whatever the row's corners: the chain at ff also ran at ff with
-40 C, and the divider at ss also ran at ss with 125 C, 1.71 V and 136 uA. We could not check whether
``signoff run`` does the same without a whole run. If it does, each move costs one more run of the
bench at every corner.

Chain timing at the slow-cold crossing
--------------------------------------

The first cell samples its modulus input one input period (417 ps at 4.8 GHz) after the launching edge
of ``i``, so the path from that edge through the first cell's output converter and the second cell's
modulus output to ``mfb`` must fit in one period. The TSPC cells and the converter are slowest cold at
the low supply, and the converter's pair runs from the bias, which is weakest there.

The delays along the path come from 48 ns runs of the chain bench at ss, -40 C and 1.71 V, second
measured edge. The first two columns ran without the held bias point, on about 73 uA while the bias
was still settling, and the last with it, on 65 uA.

.. list-table:: modulus path at the slow-cold crossing (ps)
   :header-rows: 1

   * - Step
     - Before
     - Converter tail 4 x
     - And the wide modout stage
   * - ``i`` to the A slave's crossing
     - 47
     - 47
     - 50
   * - A slave to the followers
     - 18
     - 18
     - 20
   * - followers to ``cox``
     - 139
     - 114
     - 109
   * - ``cox`` to ``ob``
     - 79
     - 64
     - 65
   * - ``ob`` to ``c1``
     - 68
     - 61
     - 63
   * - ``c1`` to ``mfb``
     - 90
     - 91
     - 77
   * - whole path
     - 443
     - 395
     - 385

The converter's pair tail fell to 17 mV at its lowest, so the pair ran short of current. With the pair
at 3 x, larger output inverters (``ob`` 3/1.5, ``o`` 7/3.5) loaded ``cox`` and made the path 5 ps
slower than the pair alone, so we dropped them.

Attempts on the chain bench (``chain_ratios`` and ``slack_ps``, schematic, full 21-period runs):

.. list-table:: chain attempts
   :header-rows: 1

   * - Attempt
     - Change
     - Crossing
     - Ratio errors
     - Slack (ps)
     - CML (uA)
     - Chain power (mW)
   * - 0
     - bias cell in the bench, cells as before
     - ss, -40 C
     - 0
     - -27.6
     - 67.0
     - 1.67
   * - 1
     - converter pair tail 2 x to 4 x the bias diode (``XM61`` W=8)
     - ss, -40 C
     - 0
     - +21.1
     - 66.4
     - 1.69
   * - 2
     - and the second cell's modout stage wide (stack 3 um, driver 3/1.5)
     - ss, -40 C
     - 0
     - +32.5
     - 66.5
     - 1.75

Attempt 0 ran with the bench's start before the held bias point (measured from rise 3). Attempts 1 and
2 ran with the held point and from rise 5.

Attempt 2 stands. It holds at the corners and the fast-hot crossing as well (chain bench, schematic,
commit of these notes):

.. list-table:: chain with both changes
   :header-rows: 1

   * - Case
     - Ratio errors
     - Slack (ps)
     - CML (uA)
     - Chain power (mW)
     - Quadrature divider power (mW)
   * - tt
     - 0
     - 157.1
     - 98.0
     - 2.70
     - 4.61
   * - ss
     - 0
     - 59.0
     - 96.4
     - 2.21
     - 3.99
   * - ff
     - 0
     - 213.5
     - 100.8
     - 3.30
     - 5.28
   * - ss, -40 C
     - 0
     - 32.5
     - 66.5
     - 1.75
     - 3.00
   * - ff, 125 C, 1.71 V
     - 0
     - 175.9
     - 136.1
     - 3.05
     - 5.31
   * - ss, -40 C, resistors and capacitors low (outside the sign-off)
     - 0
     - 31.8
     - 98.3
     - 2.22
     - 3.68
   * - ff, 125 C, 1.71 V, resistors and capacitors high (outside the sign-off)
     - 0
     - 154.0
     - 93.1
     - 2.53
     - 4.55

At tt the same bench with the cells before the two changes gave 133.8 ps of slack, 374 ps of delay
and 2.51 mW in the chain, so the changes cost 0.19 mW there and shorten the chain's delay by 30 ps.

Low resistors raise the beta multiplier's current (66 to 98 uA at the slow-cold crossing), and the
slack stays about the same, because the converter's faster pair and the CML cell's smaller swing
cancel. The chain bench takes 4.5 to 6.5 minutes of CPU a run on a loaded machine.

Quadrature divider
------------------

The drawn divider's own bench (extracted, 4.60 and 4.80 GHz, the smallest tank swing) gives:

.. list-table:: drawn divider's quadrature error (ps)
   :header-rows: 1

   * - Case
     - Extracted
     - Schematic
   * - ss
     - 0.286
     - 0.043
   * - ff
     - 0.378
     -
   * - ss, -40 C, 66 uA
     - no output edges
     - 0.025
   * - ff, 125 C, 1.71 V, 136 uA
     - 0.281
     -
   * - ss, -40 C, 98 uA, resistors and capacitors low
     - no output edges
     -
   * - ff, 125 C, 1.71 V, 93 uA, resistors and capacitors high
     - 0.469
     -

At ss and -40 C the extracted divider's latches divide (``l1p`` between 1.20 and 1.66 V, 100 uA),
but the first AC-coupled output inverter swings only from 0.52 to 0.98 V and the four outputs hold
still. More current (100 uA), a larger swing (0.25 V a side) or a kick on the first latch did not
start them. At ss with 96 uA the outputs toggled at 27 C but reached only 1.1 to 1.2 V, and at 0 C
one of them reached 0.36 V. The schematic divides cleanly at -40 C, so the drawn output stage's
wiring load is what fails cold. This needs a change to the drawn cell and stays open.

Other blocks at the crossings
-----------------------------

The reference buffer holds its row at both crossings (falling-edge share 0.0097 at ss and -40 C,
0.0169 at ff, 125 C and 1.71 V, against 0.35), at 1.5 minutes of CPU a run. With the passives
against the transistors (outside the sign-off) it gave 0.036 and -0.003.

The pumps have their own crossing rows (``pump_mismatch_slow_cold`` and ``pump_mismatch_fast_hot``, 1.5 %).
With ``cp_int``'s switch sizes of its ninth attempt the pump bench reads 0.99 % at ss and -40 C, met, and
2.01 % at ff, 125 C and 1.71 V, where ``cp_prop`` misses the row at 1.35 V (``signoff sim`` of 487eb70,
schematic, 73 s of CPU a run). There ``ck_ref`` lags ``ck_fb`` by 41 and -11 ps for the same source edges, and
each run moves its feedback edges by that lag, as the pumps' notes describe.

The PFD bench (schematic, outside the sign-off) gave the same phase transfer and early bit at both
crossings. Its up pulse is 398 ps at ss and -40 C and 272 ps at ff, 125 C and 1.71 V, and its DAC
pulse 1.47 and 0.85 ns, with 250 and 165 ps of delay from ``ck_ref``. With the passives moved as well,
the DAC pulse became 0.96 ns at ss and -40 C and 1.30 ns at ff, 125 C and 1.71 V, since its width
comes from a resistor and a capacitor.

The ``divcnt`` bench first ran outside the sign-off with its fixed bias current replaced by the
bias's own. It counted 37 of 42 gated edges at ss and -40 C with 66 uA, and one edge short at ff, 125 C
and 1.71 V and at ff. At ss and -40 C the quadrature divider also stalled for two periods of about
1.6 ns as the gate opened, so ``q`` gave only 42 rises in the 20 ns gate. The counter's tails pulled
``vbn_cml`` down as they switched on, its c0 latch could not lift ``k1`` at the cold end, and its
select left the A flop without data for 100 ps. The dividers' notes give the three fixes. The bench
now runs in the sign-off on the ``bias`` cell, with rows at the corners and at both crossings, and
counts without error at 65.3 uA (ss, -40 C) and 152.0 uA (ff, 125 C, 1.71 V).

The filter bench stopped at ss and -40 C: the comparator output never fell in the segments of codes
32 and 56, so their falling-edge measures failed (6.2 minutes of CPU). At ff, 125 C and 1.71 V it ran
(7.8 minutes), with preset errors of 2.2, -2.1 and -3.0 mV at codes 8, 32 and 56 and a comparator
hysteresis of -3.2 mV at code 56.

The preset had not settled at ss and -40 C (54 and 81 mV short at codes 32 and 56), and the design notes
give the two causes and the fixes: an lvt preset switch, and a 2 us preset in the bench with each crossing
read inside its own segment. The bench then reads, in ``signoff sim`` runs of the schematic:

=================================================== ==================== ====================
Figure                                              ss, -40 C            ff, 125 C, 1.71 V
=================================================== ==================== ====================
preset error at codes 8, 32 and 56 (mV)             2.1, -4.4, -5.2      2.2, -1.7, -2.7
comparator own offset at codes 8, 32 and 56 (mV)    none, none, 0.35     -0.29, 0.41, 0.75
comparator hysteresis at codes 8, 32 and 56 (mV)    none, none, 0.01     0.10, -0.07, -3.05
fine step, least and most (mV)                      0.80, 0.86           0.73, 0.90
CPU (minutes)                                       6.7                  7.1
=================================================== ==================== ====================

At ss and -40 C the comparator gives no crossing at codes 8 and 32, so the run fails. At 0.54 V it does not
evaluate at all, as the design notes record. At ff, 125 C and 1.71 V the code 56 rise comes 0.11 us into
the up ramp, at V_int 3.2 mV below the tap's mean, and the fall at 0.2 mV below it, while codes 8 and 32
read a tenth of a millivolt. The cause has not been found. A negative hysteresis of 3 mV sits beyond the
fine step the threshold servo works in, and it leaves the SAR's decision level 3 mV off at the top of the
ladder, within the quarter step the SAR allows.
