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
