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
latches never switched. Each latch takes 800 uA from an 8x copy of the ``vbn_cml`` diode, into
800 ohm ``res_high_po`` loads, for about 0.64 V of swing at DC.

Each latch output is AC-coupled through an 8 by 8 um MIM capacitor into a self-biased inverter
(lvt, W = 8.4/4.2, the pfet at L = 0.35) with a 40 k feedback resistor, then two more inverters
(10.8/3 and 7.6/2, the nfets lvt). The p/n
ratio of the later stages (3.6) balances the rise and fall delays, which is what sets the duty cycle.
The first two stages are four and three times the sizes of the first schematic, and the capacitor
grew from 5 by 5 um. With the old sizes the drawn wiring took the first inverter's gain, and the
weak keepers held the second stage's outputs, so the extracted divider never toggled. With three
and two times the sizes it toggled, but missed the spacing at ss by 10 ps, because the ``i`` duty
cycle drifted. The larger stages raise the schematic's supply current at tt and 4.8 GHz from 2.15
to 2.60 mA (bias diode included). The clock pairs and their bias are unchanged.

Weak cross-coupled inverters tie ``i`` to ``ib`` and ``q`` to ``qb``. Every phase sees the same converter and the same load, because ``divcnt`` on ``q`` carries
the same six CML clock pairs as ``div23_cml`` on ``i``.

Note that the ring is symmetric, so a noiseless simulation can sit at its metastable point. The
schematic benches set ``.ic v(x.l1p)=1.7 v(x.l1n)=1.3`` on the I latch to start it, and a level
above must do the same. The divider's own bench sets none, and the extracted divider started at
every corner.

=========  =====================================================================
Port       Function
=========  =====================================================================
tp, tn     tank, AC-coupled inside
i, ib      I phase and complement, CMOS, loaded by ``div23_cml``
q, qb      Q phase and complement, CMOS, loaded by ``divcnt``, lagging ``i`` by 90°
vbn_cml    gate of the bias diode (nfet_01v8 W=2 L=0.5, 100 uA)
=========  =====================================================================

The layout (``layout/qdiv.tcl``, Magic) is one row of single-finger devices. Latch I stands left of
the centre and latch Q mirrors it on the right. The pairs that carry the latch outputs meet in the
middle, the tails stand at the outer ends, and the output slices I and IB sit left of latch I, Q and
QB right of latch Q. Each latch output climbs beside its tail to a level that runs out over its
slices to the coupling capacitors, and all four run equally far from the centre. The bias resistors
hang under the latch, and the 1 pF common-mode capacitor sits left of the row.

Symmetry between the four phases matters more than the total load. In the extracted netlist at tt
and 4.8 GHz, 1 fF more on ``zib`` and ``zqb`` delayed ``ib`` and ``qb`` by 1.6 ps, and 1 fF more on a
latch output moved its phase by about 0.5 ps. Three details keep the phases equal:

- ``gp``, ``vbn_cml`` and ``gn`` take adjacent levels in that order, so the bias line couples
  equally to both clocks.
- The tracks of ``zi`` and ``zq``, one level below those of ``zib`` and ``zqb``, run 7.4 um further.
- With equal capacitance on the latch outputs, latch Q led latch I by 0.7 ps and ``ib`` and ``qb``
  came early. ``l1p``, ``l2p`` and ``l2n`` run 4.7, 30.5 and 6.5 um past the common end. These
  lengths were set from runs of the extracted netlist with added capacitance, then confirmed by
  the sign-off run.

.. list-table:: Extracted wiring of the drawn divider (fF, to every other net)
   :header-rows: 1

   * - Nets
     - I
     - IB
     - Q
     - QB
   * - Latch output (``l1n``, ``l1p``, ``l2n``, ``l2p``)
     - 36.0
     - 36.4
     - 36.5
     - 37.4
   * - Converter input (``x``)
     - 15.6
     - 15.6
     - 15.6
     - 15.5
   * - First inverter output (``y``)
     - 12.0
     - 11.8
     - 12.0
     - 11.9
   * - Second inverter output (``z``)
     - 21.5
     - 21.6
     - 21.5
     - 21.6

The block is 25,958 um2 with 616 fF of wiring in all. The latch outputs still carry more than three
times the 10 fF we aimed for, mostly because the row is long and the tracks run far from the
devices.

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

The first cell swallows only if its ``modin`` is high one period of ``i`` (T_in, 417 ps at 4.8 GHz)
after the ``i`` edge that launches the feedback edge, or still high 3·T_in after it. ``modin`` is the
second cell's ``modout``, so the loop from ``i`` through the first cell, its CML-to-CMOS converter
and the second cell's E flop must close inside one T_in at every corner. We arranged the chain
around that loop:

- The second cell's ``modout`` (net ``mfb`` inside ``chain``) drives the first cell's ``modin``, a
  3 fF wire and one ``sky130_fd_sc_hd__buf_2``. Nothing else sits on it.
- That buffer drives the chain's ``ck_fb`` port, which carries the PFD (4.6 um of gate) and the
  logic's bridge. The port list of ``chain`` is unchanged.
- The converter on the first cell's ``o`` has lvt followers of W = 4 (was 1), an lvt pair of
  W = 4 on a 200 uA tail (was W = 2 on 100 uA), a PMOS mirror of W = 4 and inverters of
  1/2 and 2.25/4.5. With W = 1 followers the CML levels dropped 0.9 V at ss, the pair tail sat at
  50 mV and the converter alone took 390 ps.
- The E flop's clocked stack in ``div23_tspc`` is W = 2 (was 1), which speeds the rising ``modout``.
  All three TSPC cells carry it, since they share the subcircuit.
- ``divcnt`` carries the same converter sizes, so it stays the first cell's twin. Its clock pairs are
  unchanged, so the load on ``q``/``qb`` still matches ``i``/``ib``.

``ck_fb``'s rising edge is the timing edge. The MASH updates the moduli on its falling edge, and the
bits reach the chain through the logic's clock-to-output, the bridge and a kit buffer 0.5 to 0.8 ns
later. The first cell's sampling instants are then over, and the last cell's sampling of ``m3`` for
the next cascade is still 1.3 ns or more away.

The bits written after the falling edge that follows rising edge k of ``ck_fb`` set the period that
ends at rising edge k + 2. Every cell swallows once per output period, in a cascade from the last
cell (``m3``, sampled 2.5 to 5 ns before a rising edge of ``ck_fb``) to the first (``m0``, sampled
just after it), and each swallow lengthens the period that starts at that rising edge. Bits written
after rising edge k miss cascade k and are taken by cascade k + 1. The chain testbench checks the
lag bit by bit and prints it as ``pairing_lag``.

Counter
-------

``divcnt`` counts rising edges of ``q`` while ``en`` = 1. Its first stage is a copy of the CML core
of ``div23_cml``, so ``q``/``qb`` see the same six clock pairs. Only the A master differs. It has
toggle, hold and clear branches under the same clock switch. The B and E latches have no function
here and stay as load.

While ``en`` = 0 the stage is idle. Each of the nine tails has its own nfet switch between its drain
and the pair it feeds, as wide as the tail, and ``en`` turns them off, so nothing in the CML stage or
the ripple stages toggles. The tails' sources stay on ``vss``, so an idle tail sits in triode at zero
drain voltage with its channel formed. The clock pairs' gates stay on ``q``/``qb``, and their sources
float as before. Driven idle by a 2.4 GHz trapezoid, Q draws 0.25 % more current than with the first
cut at tt (143.9 against 143.6 uA rms, about 0.03 fF) and QB the same, the difference being the keep
switch's drain. Bit ``c0`` is held in a CMOS mux latch after the converter (``k1``). The hold branch
either restores the A flop from that latch or steers into the master's own cross pair, so that the
flop keeps its state (keep). The gate timing inside the cell is:

- ``en`` rising turns the tails on at once, and the hold branch restores the A flop to the latched
  ``c0``. ``run``, which is ``en`` delayed by three slow inverters and a fast one (about 1.9 ns at
  ss), then opens the latch and selects the toggle branch.
- ``late`` follows ``run`` two slow stages behind and ``late2`` two more. While ``late`` is high the
  hold branch keeps the flop as it stands.
- ``en`` falling lets ``run`` fall after the same delay, and the hold branch takes over, keeping the
  flop as it stands. The latch closes when ``late`` falls, once the converter has settled, and the
  tails switch off when ``late2`` falls.
- ``rst`` = 1 forces ``k1`` high (``c0`` = 0) through the latch and clears the ripple stages,
  whether the tails run or not.

The toggle select is ``run`` gated by ``rst``, and the hold select is its complement from one
inverter, so the master changes branch in one crossover of about 40 ps at ss. The counting window is
the ``en`` window shifted by the ``run`` delay. A wake-up of the band search therefore costs nothing
but that shift. Four TSPC toggle stages follow as a ripple counter (``c1`` to ``c4``), each with a
weak keeper (L = 4) so that the bits hold after the gate closes. The logic reads ``c4..c0`` as the
count modulo 32 and counts the wraps itself.

In the chain level ``rst`` is tied low, because the logic takes differences of the count and never
clears it. ``en`` comes from the macro's pin ``cnt_en_l`` through a kit buffer at the logic's edge,
and the counter twin on ``i`` takes the same gate, so that I and Q carry the same load while the
search counts as well as in lock. Kit buffers beside the counter drive ``c4`` to the pin ``ck_cnt``
and ``c0`` to ``c4`` to ``cnt_low0`` to ``cnt_low4``, each on 150 um of wire to the logic's edge.

=========  ===============================================================
Port       Function
=========  ===============================================================
q, qb      Q phase and complement
en         1 counts, 0 holds the count with the CML stage off
rst        1 clears c0 to c4
c0 to c4   count of ``q`` rising edges modulo 32, CMOS, LSB first
=========  ===============================================================

Results
-------

Each bench was run once at every corner. The divider's own bench drives the tank ports with
0.191 V per side around vdd less 7 mV from 150 ohm per side, the smallest swing the oscillator
bench showed, and loads each output with 10 fF. The other benches drive 0.25 V per side around
1.8 V, except the frequency sweep.

.. list-table:: Quadrature divider, extracted (``benches/qdiv.sp``, ``signoff run signoff/qdiv.toml``)
   :header-rows: 1

   * - Corner
     - f_in (GHz)
     - Spacing error (ps)
     - Limit (ps)
   * - tt
     - 4.6 / 4.8
     - 0.50 / 0.53
     - 1.0
   * - ss
     - 4.6 / 4.8
     - 0.27 / 0.29
     - 1.0
   * - ff
     - 4.6 / 4.8
     - 0.38 / 0.36
     - 1.0

The spacing error is the worst departure of the four rising edges from a quarter period over the
last 30 of 70 output cycles. The schematic gave 0.026 ps at tt and 4.8 GHz in the same bench. These
are nominal figures, and the mismatch run and the lane taps belong to the spine bench.

The planted fault adds 45 um of metal3 to the ``i`` track (4.1 fF). It raises the spacing error to
4.6, 10.9 and 3.6 ps at tt, ss and ff, and the row fails.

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

.. list-table:: Chain at 4.8 GHz with the PFD on ``ck_fb`` (``benches/chain.sp``, ``signoff sim``, schematic)
   :header-rows: 1

   * - Corner
     - Wrong ratios
     - Lag
     - Slack on ``mfb`` (ps)
     - Delay to ``ck_fb`` (ps)
     - Early bits after the fall (ps)
     - Late bits after the fall (ps)
     - Chain with idle ``divcnt`` (mW)
     - CPU (s)
   * - tt
     - 0 of 21
     - 2
     - 128.4
     - 379.8
     - 458 to 498
     - 759 to 799
     - 2.49
     - 487
   * - ss
     - 0 of 21
     - 2
     - 16.3
     - 524.8
     - 485 to 522
     - 784 to 823
     - 2.04
     - 397
   * - ff
     - 0 of 21
     - 2
     - 193.1
     - 294.5
     - 445 to 476
     - 742 to 776
     - 2.87
     - 554

Each row is one run of ``signoff sim signoff/nukspur.toml chain --corner tt`` (or ``ss``, ``ff``) on
the schematics.
The testbench echoes one line per period with the ratio counted, the ratios set two and one rising
edges before, the rise of ``mfb`` and the delay after the launching ``i`` edge, and the first and
last bit to move after the fall. We checked every printed figure against those lines. At every
corner each of the 21 periods counted the ratio set two rising edges before, and none matched the
ratio set one edge before. The slack at ss is thin (16 ps).

The ratio sequence is 22 23 22 24 22 25 22 26 23 24 23 25 23 26 24 25 24 26 25 26, which holds
every transition among 22 to 26. Successive falls take the early and the late bit delay in turn, and
the two bit columns give the range of each path over the run.
The slack is T_in less the worst rise of ``mfb`` after its launching ``i`` edge, both at vdd/2. The
delay runs from that ``i`` edge to the buffered ``ck_fb`` at vdd/2, averaged over the periods, and
is the τ_d of the cancellation's rescale. Before the change, ``ck_fb`` itself rose 352 ps after
``i`` at tt with the chain bench's load and 370 ps with the PFD on it, 561 to 579 ps at ss and
237 ps at ff.

The deck runs with ``bypass=1`` and an 8 ps maximum step over 235 ns. Against trap alone at 4 ps
(the earlier deck's step) at tt, slack moved by 0.3 ps (128.7 to 128.4 ps) and the delay by
0.6 ps (379.2 to 379.8 ps), and the CPU time fell from 1091 s to 545 s. Nearly every time point
is set by the maximum step (29,920 accepted, none rejected, in 235 ns at 8 ps) and the sequencer's
events add almost none, so the step is what sets the cost. The cost per time point was 18.4 ms
without bypass at 4 ps and 18.8 ms with it at 8 ps, so bypass showed no gain of its own.

The count starts at rise 3 of ``ck_fb``, because the two periods before it belong to the start
(they counted 8 and 15 at tt). When that rise comes depends on how the chain starts: 9.8 ns at tt,
12.8 ns at ff, 14.3 ns at ss and 22.9 ns in the 4 ps run without bypass. The 21st period then ends
near 232 ns at the latest, so the run cannot be much shorter than 235 ns. A run too short for 21
periods stops with an error.

The counter's bench drives the drawn divider's extraction with the tank-like source at 4.8 GHz, puts
the first chain cell on I, and feeds every tail from the ``bias`` cell, so each corner and crossing
runs on the bias's own current. The gate opens at 10 ns for 20 ns, the count is read at 40 ns, and a
clear at 44 ns must leave zero. The bench lays the tank's grid of Q periods from the last rise of ``q``
before the gate and expects every grid edge between the two handovers of the A flop's master (hold to
toggle as the gate opens, back as it closes). The master decides in the ``q`` low phase that holds a
handover, so the first rise after each handover, or within 30 ps before it, may count either way.
``count_errors`` is the distance of the count, modulo 32, from the nearest value so allowed, plus the
count left after the clear. A failed measure stops the run.

.. list-table:: Counter at 4.8 GHz, gate open 20 ns (``divcnt`` bench, ``signoff sim`` of commit e0a8c37, schematic counter, extracted divider)
   :header-rows: 1

   * - Case
     - CML current (uA)
     - Grid edges, sure and either way
     - Count read
     - ``count_errors``
     - Selects' crossover, open and close (ps)
     - ``q`` off its grid (ps)
   * - tt
     - 98.3
     - 47 + 2
     - 49
     - 0
     - 28, 30
     - 2.6
   * - ss
     - 99.1
     - 47 + 2
     - 49
     - 0
     - 40, 37
     - 2.8
   * - ff
     - 101.1
     - 47 + 2
     - 49
     - 0
     - 18, 23
     - 3.6
   * - ss, -40 C
     - 65.3
     - 48 + 2
     - 50
     - 0
     - 40, 41
     - 7.4
   * - ff, 125 C, 1.71 V
     - 152.0
     - 48 + 2
     - 49
     - 0
     - 31, 23
     - 2.2

The count read is modulo 32 in the bench (17 or 18), shown here as the whole count. Every case counts
after the clear as 0. At tt the same command also ran tt at -40 C (79.2 uA) and at 125 C and 1.71 V
(119.5 uA), both with no error. Each run takes 40 to 50 s of CPU, and ``signoff sim`` at a corner runs
the corner and both crossing moves, about 2.1 to 2.4 minutes of CPU.

We also moved the gate in eight steps of 52 ps over one Q period, with the decks that ``signoff sim``
wrote for commit e0a8c37 run by hand, at ss, at ss and -40 C, and at ff, 125 C and 1.71 V. All 24 runs
counted without error (47 or 48 sure edges and two either way, reads of 48 to 50).

The chain's power in the table above includes ``divcnt`` idle, which draws only leakage. The
budgets are 12 mW for ``qdiv``, 4 mW for the chain and 2 mW for ``divcnt``. While counting, the
converter's pair tail now takes four units of the bias diode instead of two, about 0.2 mA more at tt
from the tail ratio (not simulated apart).

Counter through the macro's pins
--------------------------------

Bench ``search_count`` reads the count through the macro, as the logic does. It runs the whole loop
(``nukspur_loop``, every block on transistors, the divider extracted) twice side by side, on band 18 at
0.76 V and on band 12 at 0.60 V, with the pumps off and V_int held by its initial condition. The bias
and the operating point start as in the loop bench. A flop on ``ck_ref`` with the logic's 500 ps
clock-to-output drives ``cnt_en_l`` high for 48 reference cycles. Six cycles after the close the bench
joins the falls of ``ck_cnt`` to the change of ``cnt_low0`` to ``cnt_low4``. The expected count is every
second rising crossing of the tank inside the counter's window, laid from the last ``q`` rise before the
gate, with the edge next to each handover allowed either way as in the counter's own bench. Each pin
carries 2 fF for the logic's input.

.. list-table:: Count through the pins, 480 ns gate (``search_count``, ``signoff sim`` of commit da9010a, tt, schematic, divider extracted)
   :header-rows: 1

   * - Case
     - Tank (GHz)
     - Tank edges, sure and either way
     - Count read
     - ``count_errors``
     - ``q`` off the tank's edges (ps)
     - CPU (s)
   * - band 18, 0.76 V
     - 4.5927
     - 1101 + 2
     - 1102
     - 0
     - 2.4
     - 1,574
   * - band 12, 0.60 V
     - 4.7951
     - 1150 + 2
     - 1150
     - 0
     - 2.3
     - 1,856

The count runs take T_VCO/30, so their tank runs about 0.15 % slower than at the loop's T_VCO/40, and
the expectation follows the run's own tank. The bench took 3,511 s of CPU in all on a shared machine,
20 to 22 ms a time point. A run of the same tree at T_VCO/40 with the gate opening at 17 ns read 1105
and 1153 against 1103 + 2 and 1151 + 2, with no error, in 3,932 s.

Return to the loop
------------------

The loop's configuration now simulates the drawn divider's extraction in every bench. Its ``[[cell]]``
entry for ``qdiv`` carries ``layout = "build/layout/qdiv.gds"``, so ``$SIGNOFF_NETLIST`` and the decks'
cells hold Magic's netlist in place of the schematic. The schematic carried no wire capacitors of its own
since the layout was drawn, and it still matches the layout in LVS.

.. list-table:: Oscillator bench with the divider as load, tt (``osc``, vco and coil schematic)
   :header-rows: 1

   * - Figure
     - Divider schematic (9666178)
     - Divider extracted (fdc20ea)
   * - Lowest frequency (GHz)
     - 4.223
     - 4.208
   * - Highest frequency (GHz)
     - 5.448
     - 5.415
   * - Least band overlap (share of a step)
     - 0.771
     - 0.777
   * - Least reach about 0.9 V (share of a step)
     - 0.874
     - 0.878
   * - K_vi, K_vp on band 16 (MHz/V)
     - 76.5, 79.7
     - 75.5, 78.7

The extracted divider's input row adds wiring to the tank nodes, which lowers both ends of the range by
0.4 to 0.6 % and the gains by about 1.3 %. Every figure stays well inside its row, so nothing in the loop
was resized. The run took 862 s of CPU, its three decks sharing two cores.

The divider's duty cycle was never part of its own row, and on the extraction it is far from 50 %. With
about 10 fF on each output and the smallest tank swing, the outputs run 47 % high at tt and 4.8 GHz, 39
to 40 % at ss and 4.6 GHz, and 30 to 32 % at ss and 4.8 GHz. The rising edges, which its row judges,
stay within 0.4 ps of quadrature at tt. The spine restores the duty cycle at tt, ff and ss at 4.6 GHz,
but not at ss and 4.8 GHz (see the spine's notes).

Two of the divider's loads changed in the loop:

- In lock ``divcnt`` idles with its tails off, so it is no longer the first cell's load twin, and the
  divider saw Q lighter than I. Kit buffers on the chain level's four inputs fixed that, but the chain
  then counted wrong ratios at ss, so they were taken out and the fix is open.
- ``vbn_cml`` carries a 1 pF MIM capacitor at the dividers. The first cell's tail kicks on the shared line
  moved I and Q by 0.6 ps on alternate cycles at tt and broke the divider's rhythm at ss.

Not run
-------

- No mismatch run. The spacing figures above are nominal.
- No run at the crossed corners (slow and cold, fast and hot at low supply), except the chain and the
  counter.
- The quadrature, loop and oscillator benches were not rerun with the counter's new tail switches and
  select. Its idle load was checked by the drive current alone.
- The chain bench was not rerun on the chain level as it is now (unchanged from before).
- Each transition of the ratio sequence runs once, with one of the two bit delays, and 20 and 28
  are left out.
- Bypass and the 8 ps step were judged together against the 4 ps run without bypass. Runs with
  bypass alone at 4 ps and with a 10 ps step were started and ended by a signal before they
  finished.
- The tt and ff rows come from runs that stopped at 222 ns, which held their 21 periods. Only ss
  was run with the final stop of 235 ns. The figures cover the same periods, but the tt and ff
  CPU times are about 5 % below what the final deck takes.
- The chain bench took 397 s of CPU at ss (235 ns) and 487 s and 554 s at tt and ff (222 ns) on a
  shared machine. The same tt deck took 545 s over 235 ns, so a corner can exceed 8 minutes.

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
- The drawn divider with the schematic's first converter sizes never toggled. Its latch outputs
  carried 41 to 44 fF of wiring against the 3 fF estimated, and the converter nets 10 to 19 fF. A
  mirrored floorplan, balanced levels and larger converter stages fixed it.
- The first converter ratio (p/n = 2) gave a duty error of 3.1 % at 4.8 GHz. A ratio of 3.6 brings
  it under 0.7 % at every corner.
- In lock the idle ``divcnt`` loaded Q less than the running first cell loaded I, and Q led I by
  5 ps at the lane taps. Kit buffers (buf_2, then buf_4) on the chain level's inputs, with 3 fF wires
  between the cells, made the chain count wrong ratios at ss, and were taken out again.
- The first cell's tail kicks on ``vbn_cml`` broke the extracted divider's rhythm at ss. The line now
  carries 1 pF of decoupling at the dividers.
- With the PFD on ``ck_fb`` the first cell's ``modin`` rose 370 ps after the launching ``i`` edge
  at tt, within the cell's setup of T_in, so the cell never swallowed and every 23 counted 22. The
  second cell's ``modout`` now drives the first cell alone, and a kit buffer carries ``ck_fb``.
- The converter on the first cell's ``o`` took 390 ps at ss. Its W = 1 lvt followers dropped the
  CML levels by 0.9 V, which left the pair tail at 50 mV and the pair nearly without current. Wider
  followers and a 200 uA pair brought ``o`` from 455 to 311 ps after ``i``.
- The first idle ``divcnt`` had an even number of inversions from ``en`` to ``run``, so it counted
  while gated off and idled while counting. One stage of the delay line became a plain inverter.
- The tail switch of ``divcnt`` left its narrow converter unable to lift ``cox`` above 1.38 V at ss,
  and the counter read 1 for 47 edges. The converter took the first cell's new sizes.
- One switch under all nine tails of ``divcnt`` let their common source float to 0.64 V while idle at
  ss and -40 C, and it fell to 0 V within 0.1 ns as the gate opened. The tails drew their channel
  charge from ``vbn_cml``, which fell 84 mV for about 1 ns (65 to 38 uA on the bias cell, without the
  loop's 1 pF), and the quadrature divider's Q stalled for periods of 1.31 and 1.28 ns. Each tail now
  has its own switch at its drain, as wide as the tail, with its source on ``vss``. The line now rises
  22 mV as the gate opens, and Q keeps every period (within 7.4 ps of the tank's grid).
- The c0 latch pulled ``k1`` up through two W = 2 pfets in series, which reached only 1.2 V in the
  converter's low phase at ss and -40 C, so ``c1`` never toggled and the count read 1 for 48 edges. The
  two pfets are W = 4 and the converter's pair tail is four units of the bias diode, as in the chain's
  first cell, and ``k1`` swings rail to rail there.
- The toggle select of ``divcnt`` rose about 100 ps after the hold select fell at ss, one inverter
  and a slow NOR later, and the master floated in between. A ``q`` edge in the gap left the A flop
  unresolved for 0.4 ns, and the count lost 2 of 48. A cross-coupled pair that kept both selects on
  through the change gave 200 ps with opposite data on the master instead. The hold select is now the
  toggle select's complement from one inverter (crossover 18 to 41 ps).
- The c0 latch closed with ``run`` while the last toggle was still on its way through the converter,
  and a ``k1`` edge within the latch's feedback delay of the close reverted and clocked the first
  ripple stage. Restoring the A flop from c0 at the close undid the last toggle, since the loop through
  the converter and the latch lags the flop by more than a Q period at ss. The master now keeps its
  own state from ``run`` falling, the latch closes on ``late`` about 1 ns later, and the tails switch
  off on ``late2``.
- The chain level tied the counter's gate to ``vss`` and its clear to ``vdd`` and left its bits
  unconnected, and the macro had no ``cnt_en``, ``ck_cnt`` or ``cnt_low`` pins. The logic joined to
  the macro would have read a count of zero on every trial and ended its search on band 0. The model
  and the logic bench gave the logic a counter of their own, and the counter's bench drove the cell
  alone, so no bench saw it. The gate now comes in on ``cnt_en_l`` through a kit buffer, the clear is
  tied low, kit buffers carry the bits out, and bench ``search_count`` reads them through the pins.

Testbench failures
------------------

- The counters in the chain bench's control script reused names of the deck's nodes (``s0`` to
  ``s3``, ``g0`` to ``g3``), so the sums read waveforms and the printed figures were nonsense. The
  counters were renamed.
- The same renaming turned the probe on the first cell's output (``xchain.c1``) into
  ``xchain.aft1``, a net that does not exist, and the trace back to the launching ``i`` edge
  would have failed in the first period. It was found by reading the deck before the run and set
  back to ``c1``.
- A measure that fails inside the period loop leaves the previous period's vector in place, so a
  missed edge would have gone on as a stale time. Every measure in the loop now deletes its vector
  first, so that a miss stops the run with an error.
- ``pairing_lag`` printed 0 when neither pairing held, and the bit delays printed their start
  values when no bit moved. Both cases now stop the run with an error.
- The bit delays were the minimum and maximum over all falls, which mixed the two paths. They are
  now split by the parity of the fall, and an overlap between the paths stops the run.
- The loop ran to the last rise before 235 ns (22 periods) and averaged the power over a fixed
  window. It now counts exactly 21 periods and averages over them.
- A stop at 222 ns held the 21 periods at tt and ff, but at ss rise 3 came 4.6 ns later than at
  tt, the 21st period had no end, and the run stopped with an error. The stop went back to 235 ns.
- The counter's bench fed its tails from an ideal 100 uA source. It now carries the ``bias`` cell, and
  the deck's own operating point lands on the bias's current at every corner and crossing, so it needs
  no held start. The chain bench's held point left the bias more than 10 % high for 80 ns at ss and
  -40 C.
- The counter's bench expected the ``q`` rises inside the ``en`` window, though the cell counts on
  ``run``, and it counted ``q`` itself, so the periods the divider dropped at ss and -40 C dropped out
  of the expectation too. Its ``count_err`` could be negative and ignored the clear. It now counts
  the tank's grid inside the cell's window and prints ``count_errors``, as described above.

Drawn divider at the slow-cold crossing
---------------------------------------

At ss, -40 C and 1.71 V the bias gives the divider 66 uA of CML reference, and the extracted divider
gave no output edges there. The latches divided, but their swing was only 0.31 V, and the self-biased
first inverter of each converter sat near 0.75 V with about 0.1 V of overdrive on each standard
device. Its gain at 2.3 GHz was close to one, so the second stage never overcame the keepers. The
schematic met the row, and removing the extracted wiring of either ``y`` or ``z`` from the netlist
was enough to make the outputs swing, so the drawn wiring tipped a converter that had no margin.

We made every converter nfet lvt and the first pfet lvt as well. The lvt pfet needs L = 0.35, which
raises the gate load that the latch sees through the coupling capacitor. At ss and 125 C the latch is
the weak part (0.26 V of swing at 4.80 GHz), and there that extra load stopped the division or let
the ring run free. The latch tails went from 6x to 8x the bias diode, and the first stage stayed at
8.4/4.2, the widest that still locked at ss and 4.80 GHz. With the lvt converters ``ib`` came late at
every corner, so the extra track on ``l1p`` went from 16.5 to 4.7 um (37.4 to 36.4 fF).

Attempts, each judged on the extracted divider by ``signoff sim`` or ``signoff run`` at its commit
(quadrature figure in ps, worst of 4.60 and 4.80 GHz):

.. list-table:: slow-cold attempts (extracted)
   :header-rows: 1

   * - Attempt
     - Slow cold
     - ss
     - tt
     - ff
     - Fast hot
   * - Before (ae73a83)
     - no edges
     - 0.29 to 0.53 over the three
     -
     -
     - 0.281
   * - 1: lvt nfets, first stage 6x (not committed)
     - 19 edges of ``i``
     - not run
     - not run
     - not run
     - not run
   * - 2: lvt pfets (L = 0.35) in the first two stages (0fe5828)
     - 0.460
     - no division
     - 0.353
     - 0.403
     - 0.302
   * - 3: and 1 k latch loads (fb42b6d)
     - 0.568
     - ring not locked
     - 0.401
     - 0.410
     - 0.367
   * - 4: first stage 6.72/3.36, standard second pfet, 8x tails (c801b15)
     - 1.365
     - 0.938
     - 0.389
     - 0.291
     - 0.277
   * - 5: first stage 8.4/4.2, shorter ``l1p`` track (9a6427b)
     - 0.806
     - 0.575
     - 0.429
     - 0.371
     - 0.230

The schematic of attempt 5 gives 0.035 ps at tt, and 0.023 and 0.070 ps with the tt process moved
to the temperatures, supplies and currents of the two crossings.

At the slow-cold crossing the chain from a latch output crossing to the rising output takes about
212 ps, of which the first stage takes 81 ps. There the latch edges follow the clock, so 1 fF more on
both outputs of latch Q moved ``q`` by 0.02 ps, against 0.5 ps at tt. The remaining 0.8 ps is in the
converters (the ``q`` chain is about 0.7 ps faster than the ``i`` chain), and no wiring trim moves it
without moving tt as much.

.. list-table:: supply current of attempt 5 at 4.80 GHz, bias diode included (mA)
   :header-rows: 1

   * - Netlist
     - tt
     - ss
     - ff
     - Slow cold
     - Fast hot
   * - Extracted
     - 4.18
     - 3.48
     - 4.85
     - 2.87
     - 4.85
   * - Schematic
     - 3.40
     -
     -
     -
     -

Against the divider before these changes, the extracted current at tt rose from 3.11 to 4.18 mA
(0.4 mA in the tails, the rest in the lvt converters, whose first stages draw their current at the
trip point). The schematic figure rose from 2.60 to 3.40 mA. At ff, 1.89 V and 4.85 mA the divider
takes 9.2 mW of its 12 mW budget. The currents come from copies of the sign-off decks that also
save the supply current, run at 4.80 GHz only.

Design failures met here:

- Standard devices in the self-biased inverter left it too little overdrive at ss and -40 C, so the
  drawn converter had no gain into its wiring. The converter devices became lvt.
- A first stage of 10.08/5.04 with the lvt pfet at L = 0.35 loaded the latch outputs enough that the
  latches at ss and 125 C stopped dividing. The stage went back to 8.4/4.2.
- 1 k latch loads (for more swing) slowed the latch at ss and 125 C until the ring ran free near
  1.8 GHz and no longer followed 4.80 GHz. The loads stayed at 800 ohm and the tails grew to 8x.

Not run: mismatch, the passives-against-transistors cases of the crossings, and the loop and chain
benches with the new divider (its tails now take 8x the bias diode's current from ``vbn_cml``).
