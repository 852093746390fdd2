Closed-loop logic
=================

The logic that acts while the loop runs holds the FCW register, a dithered MASH 1-1 that sets the moduli of the 2/3
chain, and the generator of the cancellation pattern for the DAC in ``cp_prop``. The MASH runs on the falling edge
of ``ck_fb`` and everything else on ``ck_ref``. A handshake carries each new FCW from the ``ck_ref`` domain to the
MASH, so that the MASH and the pattern's phase accumulator take it on the same reference cycle. This part is
``nukspur_core``, which the loop bench runs through d_cosim with ``amp``, ``theta``, ``cal_dither`` and the FCW write
as ports. The whole on-chip logic, ``nukspur_logic``, is described under "Full logic" at the end of this note.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Contents
   * - ``nukspur_core``
     - both
     - top level of the closed-loop part, reset synchronisers, ``cal_dither`` synchroniser
   * - ``nukspur_fcw_cdc``
     - both
     - FCW register, request and acknowledge toggles, agreed-cycle strobes
   * - ``nukspur_mash``
     - ``ck_fb``, falling
     - MASH 1-1, two LFSRs, lock-mode limit of N, ``mod`` register
   * - ``nukspur_pattern``
     - ``ck_ref``
     - φR,frac accumulator, 256-entry sine table, DAC code register
   * - ``nukspur_sync``
     - any, either edge
     - two-flop level synchroniser
   * - ``nukspur_reset_sync``
     - any, either edge
     - reset with asynchronous assertion and synchronous release
   * - ``nukspur_sum``
     - none
     - sum of two to four words, kept as a block of its own in synthesis

.. list-table:: Ports of ``nukspur_core``
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - ``ck_ref``
     - in
     -
     - reference clock, 100 MHz
   * - ``ck_fb``
     - in
     -
     - output of the 2/3 chain
   * - ``rst_n``
     - in
     - async
     - reset, active low
   * - ``fcw_in[25:0]``
     - in
     - ``ck_ref``
     - FCW, 6 integer and 20 fraction bits
   * - ``fcw_write``
     - in
     - ``ck_ref``
     - write strobe, taken on a rising edge where ``fcw_busy`` is low
   * - ``fcw_busy``
     - out
     - ``ck_ref``
     - handshake in progress, or the ``ck_fb`` domain still in reset
   * - ``amp[5:0]``
     - in
     - ``ck_ref``
     - pattern amplitude A, DAC LSB
   * - ``theta[7:0]``
     - in
     - ``ck_ref``
     - pattern phase θ, 1/256 of a turn, seen by ``dac`` one cycle after ``amp``
   * - ``cal_dither``
     - in
     - ``ck_ref``
     - calibration mode of the second stage (N not limited), synchronised into ``ck_fb``
   * - ``mod[3:0]``
     - out
     - ``ck_fb``, falling
     - chain moduli, N = 16 + ``mod``
   * - ``dac[6:0]``
     - out
     - ``ck_ref``
     - DAC code, ``dac[6]`` = 1 sinks, ``dac[5:0]`` magnitude

The parameter ``FCW_RESET`` (47.0) is the FCW held after reset.

Clocks and reset
----------------

Every flop of the ``ck_fb`` domain, synchronisers included, runs on the falling edge of ``ck_fb``. The first 2/3
cell samples its modulus input T_in and 3·T_in after ``ck_fb`` rises (T_in is about 425 ps). Bits launched on the
rising edge reached the chain about 0.6 ns later, which at ss is inside the second sampling window, so the cell
could take a new m0 with the old m1 to m3 and miscount by one. The falling edge comes 0.85 to 1.3 ns after the rise,
so the bits now change clear of both sampling instants, one cycle ahead of the cell that loads them. We moved the
synchronisers and the handshake flops of that domain with the MASH because the falling edge follows the rise by only
0.85 ns. A path from a rising-edge flop into the MASH would have had that long at most. Every path inside the domain
now runs from one falling edge to the next.

``rst_n`` clears every flop at once and is released through a two-flop synchroniser in each domain. After reset
``mod`` is 7 (N = 23) and ``dac`` is 0. Both accumulators stay at zero until the first FCW write lands, so that
they start together. Before that the chain divides by the integer part of FCW_RESET/2.

MASH
----

The chain divides the ÷2 clock, so the MASH works on FCW/2. With 21 fraction bits the FCW word needs no shift:
``fcw[25:21]`` is the integer part of FCW/2 and ``fcw[20:0]`` its fraction x, in units of 2^-21. On each falling
edge of ``ck_fb``::

   s1   = acc1 + x + b[n] - b[n-1]         c1 = floor(s1 / 2^21),  acc1 = s1 mod 2^21
   s2   = acc2 + acc1 + r[n] - r[n-1]      c  = floor(s2 / 2^21)
   N'   = floor(FCW/2) + c1 + c - c2[n-1]
   N    = N' limited to 22 to 26 in lock, N' with cal_dither
   c2   = c + N - N'                       acc2 = s2 - 2^21 c2
   mod  = N - 16

The second stage adds the first accumulator's new value, so the two adders sit in series in one ``ck_fb`` cycle,
followed by the limit. ``mod`` is registered on the same edge.

- b is the top bit of a 31-bit LFSR (x^31 + x^28 + 1), stepped once a cycle. It enters first-differenced, so the
  accumulated dither is b[n] - b[0] and never leaves ±1 LSB. A plain ±1 LSB dither with a mean of half an LSB would
  move the oscillator 48 Hz off the pattern.
- r is the low 21 bits of a 41-bit LFSR (x^41 + x^38 + 1) stepped 21 times a cycle, so each word is new. It is
  uniform on [0, 1) and enters the second stage as (1 - z^-1) r in lock and in calibration alike.
- Both seeds are fixed (``BIT_SEED``, ``WORD_SEED``).
- With ``cal_dither`` set, N is not limited. acc2 then stays in [0, 1), c2 equals c, and N spans about 20 to 28.
- In lock N is held inside 22 to 26. The second carry takes the difference and acc2 keeps what was not carried, so
  acc2 leaves [0, 1). It is 25 bits, signed (-8 to 8). No bound on it is proven. The per-cycle model saw -1.84 to
  1.83 and the Icarus bench -1.69 to 1.33. The limit assumes an FCW of 46.0 to 48.0, which keeps the mean of N at
  least one above 22 and two below 26.

The accumulated error of N against FCW/2, in units of 2^-21, equals exactly
acc1[0] - acc1[n] + b[n] - b[0] + 2^21 (c2[n] - c2[0]) in both modes. c2 stays bounded because acc2 does, so the
mean of N is FCW/2 exactly. The bench bounds the accumulated error by 4 periods of the ÷2 clock and saw at most
2.7.

.. list-table:: Range of N
   :header-rows: 1

   * - Mode
     - Bound
     - Seen in the Icarus bench
   * - lock
     - 22 to 26, by the limit
     - 22 to 26, 22 to 25 at 46.0
   * - ``cal_dither`` set
     - floor(FCW/2) - 4 to + 4
     - 20 to 27, 21 to 27 at 48.0

In lock the limit serves an FCW of 46.0 to 48.0. In calibration N fits the chain's 16 to 31 for an FCW of 40.0 to
56.0.

Lock-mode dither
----------------

With the LSB dither alone, a MASH 1-1 fed a simple fraction repeats a short pattern (128 cycles at FCW = 47 + 1/64,
where the MASH sees 23 + 65/128), and the loop passes its harmonics. We chose the lock-mode form with a per-cycle
model, ``scripts/mash_tones.py``. It runs the MASH with the RTL's word widths, LFSRs and seeds (the LFSRs start at
the first active cycle), turns the accumulated N - FCW/2 into the PFD's time error T_in·Σ(N - FCW/2) with T_in =
2/(FCW·f_REF), and closes the linear dual-path loop once a reference cycle (I_p 220 µA, R_p 20 kΩ, C_p 1.2 pF, K_vp
80 MHz/V, I_i 40 µA, C_i 3.3 pF, K_vi 60 MHz/V, pump pulse half a period after the reference edge). Its closed loop
has a -3 dB point of 1.93 MHz and 1.5 dB of peaking, which match the continuous L(s) within 0.1 dB up to 6 MHz. The
oscillator's phase is read once a cycle over 2^19 cycles after 8,192 of settling, with a Hann window, at the
harmonics of f_REF/2048, where every listed channel's pattern puts its lines. Each figure is a line plus the noise
in its 0.19 kHz bin, in dBc at the quadrature outputs (the oscillator's level less 6 dB). There is no coupling and
no DAC.

The dither had to be a whole word. A first-differenced r uniform on [0, a) with a below one leaves the second
stage's mean error a function of acc1, and the lines stay (``--sweep --record 17``, worst of 26 channels):

.. list-table:: Second-stage forms in the per-cycle model
   :header-rows: 1

   * - Form
     - Worst line (dBc)
     - N
   * - LSB dither only (the previous lock mode)
     - -23.8
     - 22 to 25
   * - r on [0, 1/8), [0, 1/4), [0, 1/2), N free
     - -24.6, -27.7, -31.0
     - 21 to 26
   * - r on [0, 1), N free (the calibration mode)
     - -54.1
     - 20 to 27
   * - r on [0, 1), N limited to 22 to 26 (chosen)
     - -51.5
     - 22 to 26

A full word alone lets N reach 20 and 27, so the lock mode limits N and keeps the rest in acc2. Two other ways of
keeping the range brought the lines back to about -30 dBc: carrying only 0 or 1 from the second stage, and keeping
the old word on cycles where a new one would take the carry outside 0 and 1. Both make the carry deterministic on
too many cycles.

The table below is the model's figure from ``python3 scripts/mash_tones.py`` (2 minutes 6 s of one core). Rows
without a line are integer channels, shown for N alone.

::

   pump mismatch 0.000, 524288 cycles after 8192, Hann window, bins of 0.19 kHz, worst line in dBc at the quadrature outputs
             FCW     frac_s |       LSB only dBc    MHz      N |   limited 2^-0 dBc    MHz      N
     47.00097656 +0.0009766 |              -50.4  3.076 22..25 |              -61.6  2.881 22..26
     46.99902344 -0.0009766 |              -50.4  2.197 22..25 |              -61.9  5.127 22..26
     46.00097656 +0.0009766 |              -50.2  3.076 22..24 |              -57.8  2.881 22..26
     47.99902344 -0.0009766 |              -50.6  2.197 23..25 |              -62.3  3.223 22..26
     47.00390625 +0.0039062 |              -40.3  3.613 22..25 |              -60.3  2.344 22..26
     46.99609375 -0.0039062 |              -41.7  5.762 22..25 |              -59.1  2.930 22..26
     46.00390625 +0.0039062 |              -41.7  3.809 22..24 |              -54.0  3.223 22..26
     47.99609375 -0.0039062 |              -40.9  3.418 23..25 |              -63.3  2.295 22..26
     47.01562500 +0.0156250 |              -37.6  7.422 22..25 |              -58.7  1.562 22..26
     46.98437500 -0.0156250 |              -41.0  6.641 22..25 |              -60.5  2.881 22..26
     46.01562500 +0.0156250 |              -36.4  1.953 22..24 |              -51.9  0.781 22..26
     47.98437500 -0.0156250 |              -37.1  5.859 23..25 |              -60.3  1.953 22..26
     47.06250000 +0.0625000 |              -32.8  1.562 22..25 |              -62.2  3.125 22..26
     46.93750000 -0.0625000 |              -39.2  4.688 22..25 |              -56.0  4.688 22..26
     46.06250000 +0.0625000 |              -31.1  1.562 22..24 |              -46.7  3.125 22..26
     47.93750000 -0.0625000 |              -37.5 14.062 23..25 |              -61.6  4.102 22..26
     47.12500000 +0.1250000 |              -34.1  6.250 22..25 |              -60.8  3.271 22..26
     46.87500000 -0.1250000 |              -31.5  3.125 22..25 |              -53.4  3.125 22..26
     46.12500000 +0.1250000 |              -25.3  3.125 22..24 |              -49.8  6.250 22..26
     47.87500000 -0.1250000 |              -37.3 15.625 23..25 |              -63.4  4.639 22..26
     47.25000000 +0.2500000 |              -32.5 18.750 22..25 |              -56.9  6.250 22..26
     46.75000000 -0.2500000 |              -23.8  6.250 22..24 |              -50.2  6.250 22..26
     46.25000000 +0.2500000 |              -25.1  6.250 22..24 |              -51.1  6.250 22..26
     47.75000000 -0.2500000 |              -37.6 18.750 23..25 |              -63.4  2.539 22..26
     47.50000000 -0.5000000 |              -36.3 12.500 23..25 |              -62.4  3.223 22..26
     46.50000000 +0.5000000 |              -28.4 12.500 23..24 |              -60.7 12.500 22..26
     46.00000000 +0.0000000 |                           23..23 |                           22..25
     46.00000095 +0.0000010 |                           22..24 |                           22..26
     47.99999905 -0.0000010 |                           23..25 |                           22..26
     48.00000000 +0.0000000 |                           24..24 |                           22..26
   LSB only: worst -23.8 dBc, N 22 to 25, acc2 0.000 to 1.000
   limited 2^-0: worst -46.7 dBc, N 22 to 26, acc2 -1.842 to 1.825

The chosen form misses -50 dBc just above FCW = 46.0: -46.7 dBc at 46 + 1/16 and -49.8 dBc at 46 + 1/8, where the
mean of N sits one above the limit and about 6 % of cycles are limited. The limit's corrections then follow the
pattern's phase and make a line at its fundamental. At 2^18 cycles the same channel read -50.5 dBc, so the line
sits near the noise of a shorter record. Every other listed channel is below -50 dBc, 46.75 by only 0.2 dB, and
the worst line of the table falls from -23.8 dBc with the LSB dither alone to -46.7 dBc. Dithers of 3/4 and 7/8 of
a word limit fewer cycles but leave lines of -37 and -44 dBc, and a triangular dither (the sum of two words) gave
-47.7 dBc worst over eight channels near 46, so neither is better.

A pump mismatch of 4 % (``--mismatch 0.04``, the up current 2 % above the mean and the down current 2 % below)
folds the MASH's noise onto the first stage's pattern. Within 1/16 of 46.0 or 48.0 the worst line then rises to -41
to -48 dBc with the chosen form (-31 to -38 dBc with the LSB dither alone), mostly at f_REF·frac(FCW/2). The worst
over all channels is -41.0 dBc, at 46 + 1/64. Channels with an odd integer part stay at -50.5 to -62.5 dBc. The
dither cannot remove this line, because it comes from the first stage's residue acc1, which the pump rectifies. A
pump offset that keeps the PFD on one side of zero would.

Cancellation pattern
--------------------

The φR,frac accumulator is 20 bits wide and adds ``fcw[19:0]`` on each rising ``ck_ref`` edge. Modulo 2^20 the
unsigned fraction equals FCW_frac,s, the signed fraction in (-1/2, 1/2], so no sign handling is needed. Because the
MASH's first accumulator adds ``fcw[20:0]`` once per ``ck_fb`` cycle, its low 20 bits (2·acc1 modulo 1) track
φR,frac exactly while one ``ck_fb`` edge falls in each reference cycle. The LSB dither makes them differ by b[n], at
most one LSB.

The table holds the magnitude of sin(2πk/256) for k = 0 to 255 with 14 fraction bits, computed at elaboration.
The index is the top 8 bits of φR,frac plus θ. The code is::

   dac[5:0] = floor((A · table[index] + 2^13) / 2^14)     which equals round(A · |sin(2π(φR,frac + θ/256))|)
   dac[6]   = index[7] and dac[5:0] ≠ 0

Fourteen bits are the fewest for which this matches round(A·sin) exactly at all 64 amplitudes and 256 indices.
The index truncates φR,frac, which shifts the pattern by half a table step, a constant that θ absorbs. After each
rising edge the ``dac`` register holds the code of the φR,frac value that ``phase`` then holds. ``cp_prop`` latches
the code on the falling edge.

The accumulator runs two cycles ahead of ``phase``, and the table entry is registered a cycle before the code, so
the index add and the table take one cycle and the product the next. The entry is read with θ as it stood on the
earlier edge, while A enters the product on the code's own edge. A change of θ therefore reaches ``dac`` one
reference cycle later than a change of A. Before this pipeline both reached it on the same edge. The ``amp``
gating of the full logic (``cancel_on``) is applied to the code after the product, which gives the same zero code
as a zero amplitude.

FCW handshake
-------------

A write is taken on a rising ``ck_ref`` edge r0 where ``fcw_write`` is high and ``fcw_busy`` is low. The agreed
cycle is the third rising edge after it:

- The pattern's accumulator adds the new fraction first at r3. It runs two cycles ahead of φR,frac, so it reads
  the handshake's first stage (``apply_ahead``), set on the edge after r0.
- The MASH adds the new FCW/2 first at the falling ``ck_fb`` edge that follows r3, inside the same reference cycle.
  By the falling edge of ``ck_ref`` after r3 both accumulators hold the new cycle's values.
- The request toggle is copied on the falling edge of ``ck_ref`` after r0 and passes a two-flop synchroniser on
  the falling edge of ``ck_fb``. The MASH loads the FCW when the synchronised toggle differs from its delayed copy.

The cycle count holds as long as every falling ``ck_fb`` edge stays clear of the ``ck_ref`` falling edge by the
synchroniser's setup and hold plus the launching flop's clock-to-output. In lock the rising ``ck_fb`` edges lie
within ±0.45 ns of the rising ``ck_ref`` edges and the falling edges 0.85 to 1.3 ns later, so the synchroniser
samples 0.4 to 1.75 ns after the rising ``ck_ref`` edge, at least 3.2 ns from the request's change. A hop must
therefore write the FCW while the loop is still locked to the old channel, and change the band and preset only after
``fcw_busy`` falls. A write made out of lock can land a cycle apart in the two domains. That leaves a fixed offset
between φR,frac and 2·acc1, which every later write in lock keeps and calibration absorbs into θ. The MASH also
adds the FCW to its dither a cycle before its sums use it. Out of lock, a request seen less than 8 ns after the
write could add the old fraction once, which leaves an offset of the same kind.

``fcw_busy`` stays high until the acknowledge toggle returns through a synchroniser on ``ck_ref``, at most
6 reference cycles in the bench. A write while it is high is ignored, and so is a write before the ``ck_fb`` domain
has left reset. The first write after reset lands about ten reference cycles after ``rst_n`` rises.

Constraints for the flow
------------------------

- ``ck_fb`` is its own clock at 8 ns, and every flop on it is clocked by its falling edge. The MASH forms both
  sums a cycle ahead, once for a load in the next cycle and once without. Each candidate is a sum of two or three
  registers (the lead sums, and the FCW or the held FCW plus the dithers' first differences, added a cycle ahead),
  and the load or the running flag only picks one, so no adder follows the load. The ratio is worked out for both values of the load
  in the same way. A load never follows a load, because the handshake waits for the acknowledge, and before the
  first load acc1 and acc2 are zero, which the candidates use. ``mod`` leaves on the falling edge.
- ``u_fcw.request_launch`` is launched on the falling edge of ``ck_ref`` and caught by a synchroniser. The path is
  asynchronous.
- ``u_fcw.fcw`` into the ``ck_fb`` domain is held for at least two ``ck_fb`` cycles before the load. The MASH's
  registers that add it to the dither a cycle ahead get one ``ck_fb`` period, because in lock the first falling
  ``ck_fb`` edge that can see the request comes 10.4 ns or more after the write.
- The first flops of ``u_request_sync``, ``u_ack_sync``, ``u_ready_sync`` and ``u_cal_sync`` are synchronisers.

d_cosim link
------------

``rtl/cosim/nukspur_logic_cosim.v`` wraps ``nukspur_core`` for ngspice's ``d_cosim`` with Icarus (``simulation="ivlng"``).
It has one input vector ``digital_in[2:0]`` (``ck_ref``, ``ck_fb``, ``rst_n``) and one output vector
``digital_out[10:0]`` (``mod[3:0]``, ``dac[6:0]``). The shim maps the first node of a d_cosim vector to the most
significant bit. After reset the wrapper writes the FCW once ``fcw_busy`` is low. On each rising ``ck_fb`` edge it
appends a line to a text file in the working folder: the time of that edge in seconds and N = 16 + ``mod`` as it
stands there, which is the value set on the falling edge before it.

.. list-table:: Plusargs of the wrapper, given in ``sim_args``
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - ``+fcw=``
     - 47.015625
     - FCW, rounded to 2^-20
   * - ``+amp=``
     - 0
     - A
   * - ``+theta=``
     - 0
     - θ
   * - ``+cal_dither=``
     - 0
     - calibration mode of the second stage
   * - ``+nfile=``
     - ``nukspur_logic_n.txt``
     - name of the N log

``benches/cosim.sp`` drives ``ck_ref`` and ``ck_fb`` (10 ns, ``ck_fb`` 0.3 ns later) and ``rst_n`` from pulse
sources through 50 Ω into ``adc_bridge`` (threshold vdd/2, 10 ps), runs the logic with a d_cosim delay of 500 ps for
the flops' clock-to-output, and drives eleven ``sky130_fd_sc_hd__buf_2`` through ``dac_bridge`` (100 ps edges), each
loaded by 5 fF. It runs 2 µs with FCW = 47 + 1/64 and A = 40. N is decoded from the buffers just before each
``ck_fb`` edge, and the mean leaves out the cycles before 0.3 µs, which run before the FCW lands. The bound on the
mean is 2/cycles. It was run with ``signoff sim build/dev/rtl.toml cosim --corner CORNER``, one corner at a time.

.. list-table:: Cosimulation results (logic in Icarus, kit buffers as transistors)
   :header-rows: 1

   * - Corner
     - ``ck_fb`` cycles
     - Cycles in mean
     - Mean N
     - Error
     - Bound
     - DAC code
     - Time points
     - CPU
   * - tt
     - 200
     - 170
     - 23.5118
     - 0.0040
     - 0.0118
     - -40 to 40
     - 34,232
     - 26.0 s
   * - ss
     - 200
     - 170
     - 23.5118
     - 0.0040
     - 0.0118
     - -40 to 40
     - 33,672
     - 25.4 s
   * - ff
     - 200
     - 170
     - 23.5118
     - 0.0040
     - 0.0118
     - -40 to 40
     - 34,927
     - 26.5 s

The target is FCW/2 = 23.5078. CPU is ngspice's analysis time, Icarus included. The wrapper's N log gives the same
mean over the same 170 cycles. These runs predate the falling-edge MASH and the lock-mode dither, and have not been
repeated. With the full-word dither the accumulated error can pass 2 periods (2.14 in an Icarus run of the wrapper
with the same clocks), so the bench's bound of 2/cycles no longer holds by construction. The design's bound is
4/cycles.

Verification
------------

``tests/rtl/tb_logic.sv`` is a self-checking Icarus bench. Its ``ck_fb`` either follows ``ck_ref`` with a seeded
random offset of up to ±450 ps on either side, one edge per reference cycle, or runs free at 9.17 ns. In lock
``ck_fb`` stays high for a seeded 850 to 1,300 ps, and 1,075 ps when free. The MASH monitors read the state on the
rising ``ck_fb`` edge, between the MASH's updates. Each FCW case
writes the FCW as a hop, without reset, and then sums N over a window. The bench prints one line per check group
and ends with ``N passed, N failed``. It exits with status 1 under ``vvp -N`` when a group fails.

.. list-table:: Icarus bench (Icarus 13.0, 101 groups, 0 failed)
   :header-rows: 1

   * - Check
     - Extent
   * - outputs known (no X or Z) 1 ps after every clock edge, in and out of reset
     - 3,423,505 checks
   * - ``mod`` = 7 and ``dac`` = 0 right after an asynchronous reset, at start and mid-run
     - 2
   * - each MASH window: accumulated error equals the state difference exactly, and stays within 4 periods
     - 100,000 cycles in lock at 46.0, 46 + 1/1024, 47 + 1/64, 47.5, 47 + 511/1024 and 48.0, and at 47 + 1/64 with
       ``cal_dither``; 20,000 in 7 further cases
   * - each window: N within its bounds and reaching near both ends, and in lock inside 22 to 26 with acc2 inside
       (-2, 2)
     - 14 cases, 11 in lock
   * - each window: LSB dither sum within ±1 and moving on 45 to 55 % of cycles, word dither sum within one word
       and moving in both modes
     - 14 cases
   * - φR,frac equals the MASH's accumulated FCW/2 (acc1 less the dither bit) and lies within 1 LSB of 2·acc1
     - 837,618 reference cycles, across 15 writes
   * - sine table against 2^14 times the magnitude of sin, rounded
     - 256 entries
   * - DAC code against round(A sin) in real arithmetic, with A of the code's edge and θ of the edge before
     - 855,953 cycles, all 64 amplitudes at all 256 indices
   * - FCW lands in both domains in the reference cycle of the third edge after the write
     - 14 writes in lock
   * - ``fcw_busy`` falls within 20 cycles of a write, and a write while busy is ignored
     - 15 writes, 1 case

Commands, from the project root:

- ``make -f mk/rtl.mk rtl`` builds ``build/rtl/nukspur_logic.vvp`` for d_cosim.
- ``make rtl-test`` runs the bench (about 150 s) and leaves ``build/rtl/tb_logic.log``.
- ``make rtl-synth`` reads the RTL with ``read_slang`` into Yosys, runs ``synth`` and fails on any latch. With
  ``nukspur_core`` as the top it gave 2,118 generic cells, 271 of them flops (186 on the falling edge of ``ck_fb``,
  one on the falling edge of ``ck_ref``), and no latch. The full logic's figures are under "Full logic".
- ``make rtl-lint`` runs Verilator's lint with ``-Wall``, which is clean.
- ``python3 scripts/mash_tones.py`` prints the lock-mode table above; ``--sweep`` compares dither sizes,
  ``--mismatch`` sets the pump mismatch and ``--record`` the record length.

The stock OpenROAD flow has run on the pipelined logic (``doc/notes/flow.rst``). At commit a4e5e30 it routes
clean with hold met, and setup misses by 2.3 ns at the slow corner, in output ports timed against the clock
tree's latency and in the MASH's dither difference. The MASH's sums and the pattern's code are no longer the
worst paths.

Failure notes
-------------

Known-output check failing on known values
   The first bench run failed 1,665,325 of 1,665,326 known-output checks while every output was 0 or 1. Icarus 13
   returned 1 from ``$isunknown`` on a concatenation of the outputs in that block. The bench now compares the
   reduction XOR of the outputs with ``1'bx``.

Handshake landing seen one cycle late
   The first landing checks reported the fourth edge after the write. The bench's edge counter was incremented in
   another block on the same edge, so the monitors read it before or after the increment. The edge index is now
   computed from the simulation time.

Plusarg with a path in ``sim_args``
   ``"+nfile=/tmp/n.txt"`` in a d_cosim model line stopped ngspice with "Undefined parameter", because the text
   after ``=`` went through parameter substitution. Numeric plusargs pass. The N log therefore has a default name in
   the working folder.

Mean check too loose for a small bias
   A bound of 2 periods over 100,000 cycles cannot see a mean off by half an LSB, the signature of an undifferenced
   dither. The bench now also checks the exact identity between the accumulated error and the MASH state. Planted
   faults in a scratch copy, each failing the bench: the pattern taking the FCW one cycle early, either dither
   undifferenced, the c2[n-1] term dropped, and the table product without its rounding term.

Lock dither too small to remove the lines
   Per the model, a first-differenced second-stage dither of 1/8 to 1/2 of a word left lines of -24.6 to -31.0 dBc
   at coarse fractions (6.25 and 12.5 MHz at 46.75 and 46.5). A non-subtractive dither narrower than one step of the
   second stage's quantizer leaves that stage's mean error a function of acc1. The lock mode now uses the whole word.

Range kept by clipping the second carry
   Limiting the second carry to 0 or 1, or keeping the old word when a new one would take the carry outside 0 and 1,
   kept N inside 22 to 25 but left lines of about -30 dBc. The carry became deterministic on too many cycles. N
   itself is now limited to 22 to 26, and the second accumulator keeps the remainder.

Line from the limit just above 46.0
   With N limited, the model still shows -46.7 dBc at 46 + 1/16 and -49.8 dBc at 46 + 1/8. There the mean of N sits
   one above the lower limit and about 6 % of cycles are limited, at a rate that follows the pattern's phase. This
   is open. Smaller or triangular dithers did not help.

LMS following the MASH's noise
   Around the model with the fitted coupling, the sine sums of the LMS's blocks stayed within about ±√N (±32 for
   1,024 cycles, ±65 for 4,096), noise alone, and the signed steps walked A to 0.5 to 2.5 LSB. The DAC's own line
   from such an A exceeded the line it was to cancel. The correlation with a residue is weak: with the coupling at
   3000 times the fitted one (about 20 LSB of the old DAC at A = 0), the sums reached only 15 to 25 % of N. A now
   holds unless the sine sum leaves four standard deviations of noise, so A stays at zero on noise, and a
   calibration against a real coupling ends within about 4·√N / (0.003·N) LSB of it (10 LSB for blocks of 16,384
   cycles, 5 LSB for 65,536). The logic bench's schedules were lengthened to match: 20 coarse blocks of 32,768
   cycles in 4 LSB steps and 12 fine blocks of 65,536 cycles in 1 LSB steps. With θ still stepping on noise,
   one channel's θ moved by 0.027 turn over the last six fine blocks, beyond the bench's 0.02, so θ now holds
   inside the same band.

Word-dither check failing in lock
   The first bench run with the lock-mode dither failed 8 of the word-dither checks, which asked the running sum to
   peak above 3/4 of a word. The peak of r[n] - r[0] depends on r[0] and can stay near one half. The check now asks
   for more than 1/4.

Full logic
----------

``nukspur_logic`` is everything the chip holds in logic. It wraps the closed-loop part (FCW handshake, MASH and
pattern, as in ``nukspur_core``) with a register block, a sequencer, the band search, lock detection, the phase
reload and the cancellation engine. All of it runs on the rising edge of ``ck_ref`` except the MASH and the
handshakes' far sides (falling ``ck_fb``), the feedback counter of the lock detector (falling ``ck_fb``), its phase
samples (rising edge of a delayed ``ck_ref``) and the wrap counter of the band search (falling ``ck_cnt``). The
register port is synchronous to ``ck_ref``. A model closes the loop around it through the ports below alone.

.. list-table:: Modules added for the full logic
   :header-rows: 1

   * - Module
     - Contents
   * - ``nukspur_logic``
     - top level, reset synchronisers, synchronisers for ``vcmp``, ``early`` and ``cal_dither``, the slip of the
       phase alignment
   * - ``nukspur_regs``
     - register map, code table of 8 channels
   * - ``nukspur_sequencer``
     - start-up, hop, phase alignment, SAR and calibration sequence, manual mode, comparator threshold
   * - ``nukspur_band_search``
     - binary search with ``divcnt``, wrap counter on ``ck_cnt``
   * - ``nukspur_lock_detect``
     - phase window, Gray-coded feedback count, running count difference
   * - ``nukspur_delay``, ``nukspur_delay_cell``
     - delay lines of the phase window
   * - ``nukspur_phase_cdc``
     - reload of φR,frac from 2·acc1
   * - ``nukspur_cancel``
     - A and θ, sign-LMS, threshold servo requests, stored phasors, hop rescale, ``cal_sat``
   * - ``nukspur_rescale_table``
     - \|H\|, 1/\|H\| and ψ against \|F\|, generated by ``scripts/rescale_table.py``

Ports
~~~~~

.. list-table:: Ports of ``nukspur_logic``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rst_n``
     - in
     - reset, active low, asynchronous assertion
   * - ``reg_addr[4:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - in
     - register write, taken on a rising ``ck_ref`` edge
   * - ``reg_rdata[15:0]``
     - out
     - register read, combinational from ``reg_addr``
   * - ``locked``, ``cal_sat``
     - out
     - lock and saturation flags
   * - ``ck_ref``, ``ck_fb``
     - in
     - reference and feedback clocks
   * - ``ck_cnt``
     - in
     - ``divcnt`` bit 4, which falls on every wrap of the count
   * - ``cnt_low[4:0]``
     - in
     - ``divcnt`` bits 4 to 0, read while the gate is closed
   * - ``early``
     - in
     - PFD early/late bit, readable in STATUS only
   * - ``vcmp``
     - in
     - comparator bit, 1 when V_int is above the threshold
   * - ``band[4:0]``
     - out
     - oscillator bank code
   * - ``mod[3:0]``
     - out
     - chain moduli, N = 16 + ``mod``
   * - ``dac[6:0]``
     - out
     - DAC code, sign (1 sinks) and magnitude
   * - ``vpre[5:0]``
     - out
     - ladder code, the V_int preset and the comparator threshold
   * - ``vfine[3:0]``
     - out
     - fine threshold trim above the ladder, 1/16 of a ladder step a code (new, for ``lf``)
   * - ``preset``
     - out
     - connects V_int to the ladder
   * - ``cp_en``
     - out
     - enables both pumps
   * - ``cnt_en``
     - out
     - ``divcnt`` gate
   * - ``pump_trim[1:0]``
     - out
     - pump trim from TRIM (new, for the pumps)

``vfine`` and ``pump_trim`` have no counterpart in the cells yet.

Registers
~~~~~~~~~

Every register is 16 bits. Bits not listed read 0. Control strobes read 0 and act for one cycle. A command is
taken only in the states named below, so software should wait for ``busy`` to fall before the next one.

.. list-table:: Register map
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Description
   * - 0x00
     - CONTROL
     - [0] start, [1] hop, [2] calibrate (strobes); [3] manual, [4] manual ``cp_en``, [5] manual ``preset``,
       [6] manual ``cal_dither``
     - 0
     - commands and manual mode
   * - 0x01
     - STATUS
     - [0] locked, [1] cal_sat, [2] busy, [3] ``fcw_busy``, [4] early, [5] vcmp, [11:8] sequencer state
     - read only
     - flags
   * - 0x02
     - FCW_LOW
     - [15:0] FCW[15:0]
     - 0
     - staged until FCW_HIGH is written; reads the committed FCW
   * - 0x03
     - FCW_HIGH
     - [9:0] FCW[25:16]
     - 47
     - a write commits both halves
   * - 0x04
     - CHANNEL
     - [2:0]
     - 0
     - code table entry used by start, SAR and hop
   * - 0x05
     - BAND
     - [4:0]
     - 16
     - reads ``band``; writes the manual band
   * - 0x06
     - THRESHOLD
     - [5:0] ``vpre``, [11:8] ``vfine``
     - 32, 8
     - reads the outputs; writes the manual values
   * - 0x07
     - AMP
     - [11:0] A, 6 fraction bits
     - 0
     - DAC amplitude; written by the engine too, and a write clears ``cal_sat``
   * - 0x08
     - THETA
     - [15:0] θ in 2^-16 turns
     - 0
     - pattern phase; written by the engine too
   * - 0x09
     - TRIM
     - [1:0]
     - 1
     - pump trim
   * - 0x0A
     - LMS
     - [3:0] b, [7:4] s, [15:8] blocks
     - 4, 2, 64
     - a step every 2^(8+b) cycles, of 2^s/64 LSB in A and 2^(s+2) in θ; blocks per calibration
   * - 0x0B
     - QUIET
     - [5:0]
     - 32
     - \|F\| index (1/128 steps) from which a clamp of A leaves ``cal_sat`` low
   * - 0x0C
     - SEARCH
     - [12:0]
     - read only
     - count of the band the last search chose
   * - 0x10 to 0x17
     - CODE0 to CODE7
     - [15] valid, [10:5] V_int code, [4:0] band
     - 0
     - stored codes per channel, written by the SAR
   * - 0x18 to 0x1F
     - PHASOR
     - 0x18 + 2e: [11:0] A; 0x19 + 2e: [15:0] θ
     - 0
     - stored phasor e = 2·(odd integer part) + (negative offset), referred to F = 0 and FCW = 0

Sequences
~~~~~~~~~

The sequencer state reads as STATUS[11:8]:

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Outputs
   * - 0
     - IDLE, after reset
     - pumps off, ``preset`` low, ``band`` 16, ``vpre`` 32
   * - 1, 2, 3
     - FCW write, bias settling (50 cycles), preset (20 cycles)
     - pumps off; ``preset`` high from state 3 with ``vpre`` 32
   * - 4
     - band search
     - ``preset`` high, ``cnt_en`` from the search
   * - 13
     - phase alignment
     - pumps off, ``preset`` high, a step of the feedback phase every 4 cycles
   * - 5, 6, 7
     - wait for lock, phase reload, SAR
     - ``cp_en`` high from the next falling ``ck_ref`` edge, lock detection on
   * - 8, 9
     - run, calibration
     - DAC on; ``cal_dither`` high in 9
   * - 10, 11
     - hop: FCW write, then codes and preset (20 cycles)
     - pumps on in 10, off in 11
   * - 12
     - manual
     - every analog control from the registers, DAC on, lock detection follows manual ``cp_en``

A cold start is a write of FCW_HIGH followed by start, taken in states 0, 5 and 8. It writes the FCW through the
handshake, waits 0.5 µs for the bias, presets V_int to mid-range with the pumps off, searches the bank with
``preset`` still high, aligns the feedback phase (below), then closes the loop. Once ``locked`` rises, φR,frac is reloaded, and after the first lock of
a channel the SAR captures V_int's code into the code table with the band. The DAC runs from then on. A loss of
lock in any closed state goes back to state 5, so the reload is repeated after every relock.

A hop (taken in state 8) writes the new FCW while the old channel is still locked, so that it lands on the agreed
cycle in both domains. Once it has landed the pumps go off, the channel's stored band and V_int code are loaded,
V_int is preset for 20 cycles and A and θ are rescaled, and the loop closes after the phase alignment. A channel
without valid codes takes the search instead, and its codes are captured after lock.

Calibrate (taken in state 8 with ``locked`` high) runs the LMS for the number of blocks in LMS with the
second-stage dither on, then stores the phasor of the current parity and sign. The software calibrates once at each
integer parity and each sign of FCW_frac,s, and the rescale serves every other channel. Loss of lock, start or hop
ends a calibration without storing.

Manual mode hands ``band``, ``vpre``, ``vfine``, ``preset``, ``cp_en`` and ``cal_dither`` to the registers, and A
and θ come from AMP and THETA. Each FCW_HIGH write is sent through the handshake. The loop bench can run this way.

Band search
~~~~~~~~~~~

Each trial sets the trial band, waits 4 cycles, reads the count, opens ``cnt_en`` for 48 cycles, waits 6 cycles
and reads the count again, so a trial takes 60 cycles (0.6 µs) and the search 3 µs. The count is the wrap counter
(clocked by the falling ``ck_cnt``) joined to ``cnt_low``, and the trial's count is the difference of the two
reads, so ``divcnt`` needs no reset between trials. Both reads are taken while the gate is closed and nothing moves.
The target is 24·FCW counts (about 1,128 at FCW = 47), compared in 1/16 of a count.

A bank bit adds capacitance, so a count above the target keeps the bit. The last kept trial is then the final code
k and the last rejected trial is k + 1, and the search ends on whichever of the two counted nearer the target. Every
trial's count is kept. When every trial is rejected the search ends on band 0, which it never counted.

Phase alignment
~~~~~~~~~~~~~~~

After a search or a hop the feedback edge stands at any phase against the reference. A loop closed there pumps up
to a whole period of error into the filter, and the wrong way when the first edge the PFD sees after the release is
a feedback edge just behind a reference edge. The sequencer therefore closes the loop only near phase coincidence.
In state 13 the pumps stay off and V_int stays on the ladder. Every 4 cycles the sequencer reads the lock window's
bit for a recent reference edge (``edge_in_window``, three cycles old). If it is clear, the sequencer toggles
``slip``, and the ``ck_fb`` domain adds one to a single ratio, which moves every later feedback edge one divider
input period (about 0.43 ns) later. Once the bit is set the loop closes. The window is seen late, so the edge
moves one or two steps past its first hit. In the model's sequences with plan values every close found its first
feedback edges within 1.1 ns of their reference edges, the MASH's own ±425 ps included. A whole period takes 24
steps, about 1 µs, and more when the search left the oscillator drifting against the steps (up to 40 ps a cycle).
After 63 steps the loop closes regardless.

``cp_en`` comes from a flop on the falling edge of ``ck_ref``. It rises half a period after the loop closes, half a
period from the reference edges, so the PFD pairs the first feedback edge with the nearer reference edge, and falls
half a period after the loop opens. Decoded from the state, it glitched in Icarus between two closed states.

The slip is synchronised into the ``ck_fb`` domain by two falling-edge flops, and an edge detector marks the cycle in
which ``mod`` is the MASH's output plus one. The MASH and the pattern do not see the slips. They shift the
oscillator's phase by whole cycles, as the search does, and the phase reload after lock takes them up.

Lock detection
~~~~~~~~~~~~~~

The phase window uses two delay lines of ``nukspur_delay_cell``. A toggle flop on the rising ``ck_fb`` edge is
sampled at the rising edge of ``ck_ref`` delayed by D, once directly and once through a delay of 2·D. The two
samples differ exactly when one feedback edge falls within ±D of the reference edge. D is 8 cells, ±1.0 ns with the
RTL simulation's 125 ps a cell. The MASH alone moves the edges by up to ±425 ps. Lock is declared after four 32-cycle
windows in a row in which every reference edge had its feedback edge.

On the kit's cells that the flow places for a stage (``clkinv_1`` and ``clkbuf_1``) D is not held to a band over the
corners. OpenSTA times the eight stages alone, without wire, as below (``sta -no_init -exit flow/delay_line.tcl``,
commit c28ebea). Clock tree synthesis also takes the buffers out of the ``ck_ref`` line, and the window on the
routed netlist is not timed by any bench.

.. list-table:: delay line D on the kit's Liberty, rising and falling input (ns)
   :header-rows: 1

   * - Liberty
     - D
   * - tt_025C_1v80
     - 0.947, 0.963
   * - ss_n40C_1v76
     - 1.441, 1.476
   * - ss_n40C_1v60 (the flow's slow corner)
     - 1.893, 1.946
   * - ss_100C_1v60
     - 1.739, 1.760
   * - ff_n40C_1v95 (the flow's fast corner)
     - 0.627, 0.642
   * - ff_100C_1v95
     - 0.664, 0.663

The feedback count is a binary counter on the falling ``ck_fb`` edge, registered Gray-coded and sampled on the
falling ``ck_ref`` edge, then decoded. At lock the difference of this count and a reference count is stored, and
from then on the difference is compared with it on every cycle. ``locked`` falls at once on a difference of two or
more, or after 32 cycles in a row with a difference of one. A 1 % frequency error therefore takes about 100 cycles
to build one count and 32 more to be seen.

Phase reload
~~~~~~~~~~~~

The reload uses a second toggle handshake with the same timing as the FCW's. In lock the MASH's phase (2·acc1 less
the dither bit) is snapped on the falling ``ck_fb`` edge of the third reference cycle after the request, and the
pattern's phase is marked on that cycle's rising edge, where the two belong to the same cycle. When the
acknowledge returns, the pattern adds the difference once. Only the difference is carried, so the acknowledge's
own delay needs no correction. The reload is known one cycle ahead (``reload_next``) and the accumulator runs two
cycles ahead of φR,frac, so the difference reaches ``phase`` and ``dac`` one reference cycle later than it did
before the pipeline.

Cancellation engine
~~~~~~~~~~~~~~~~~~~

A is 12 bits with 6 fraction bits and θ 16 bits in 2^-16 turns. The pattern takes the top 6 and 8 bits.

- LMS. Each cycle the synchronised ``vcmp`` is correlated with the signs of the sine and cosine of the pattern's own
  index turned back by ψ(F), a square-wave form of e^(−j2πφR,frac). A block of 2^(8+b) cycles ends in one step of A
  and one of θ against the sign of each sum. A residue along the pattern lowers A, and one along its cosine lowers
  θ. An A that would pass zero turns θ by half a turn. The two cycles of ``vcmp``'s synchroniser turn the
  correlation by 2·F of a turn, which ψ must absorb once the model's table replaces this one.
- Dead band. A steps only when the sine sum leaves ±4·√N for a block of N = 2^(8+b) cycles, four standard
  deviations of noise alone (64·2^(b/2), with 91 for odd b), and θ only when the cosine sum does. The band is
  registered from b, so a write of b reaches it a cycle later.
- Threshold servo. The same block sums ``vcmp`` and moves the 10-bit threshold {``vpre``, ``vfine``} by one fine
  step when the sum leaves ±2^(4+b), which is 1/16 of the block.
- Stored phasors. At the end of a calibration A·(1/\|H\|) and θ − ψ − rotation are stored for the channel's parity and
  sign. The rotation is 2π·FCW·f_REF·τ_d, so a rescale adds the rotation of the new FCW and the difference is
  2π·Δf_VCO·τ_d. The rescale gives A = \|H\|·A_stored and θ = θ_stored + ψ + rotation. One serial 26 by 16 multiplier
  does the products, so a rescale takes 34 cycles. θ for the rescale is summed every cycle into a register that
  the last step reads, so a bus write of the same entry in the cycle before that step is not seen.
- cal_sat. A rescale or an LMS step that asks for more than 63 63/64 LSB clamps A there, and raises ``cal_sat`` only
  when the \|F\| index is below QUIET (1/4 by default). A new calibration, a rescale within range or a write of AMP
  clears it.

The table is the continuous-time guide of the architecture, H(F) = (1 + j·F·f_REF/f_p)·e^(j2π·F·f_REF·t_d) with
f_p = 6.6 MHz and t_d = 1 ns, at the centre of each of 64 bins of \|F\| from 0 to 1/2, and τ_d = 0.5 ns. At the last
bin it gives \|H\| = 7.58 and ψ = 100.3°. The fitted per-cycle model's table replaces it when that model exists.
``python3 scripts/rescale_table.py --check`` fails if the committed file differs from the generator.

The engine keeps one phasor per parity and sign and rescales each on its own. It does not split P_r from P_f, so
the change of e^(jπ·FCW) with the fraction inside one parity is not followed.

Constraints for the flow (full logic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Yosys must read ``nukspur_delay_cell`` as a black box (``read_slang --blackboxed-module nukspur_delay_cell``), and
  the flow must place a kit delay cell with dont-touch in each of the 24 instances. Read as logic, each line
  collapses to one inverter and the window closes.
- ``u_lock.ck_ref_late`` is a generated clock, ``ck_ref`` delayed by the line. The path from its second sample flops
  into the ``ck_ref`` domain has one period less D.
- The first flops of ``u_lock.sample_now``, ``u_lock.sample_before``, ``u_phase.u_request_sync``,
  ``u_phase.u_ack_sync``, ``u_vcmp_sync``, ``u_early_sync`` and ``u_slip_sync`` are synchronisers, and ``u_lock.gray_sampled`` samples
  a Gray code.
- ``ck_cnt`` is its own clock (about 73 MHz). The paths from ``u_search.wraps`` and ``cnt_low`` into the ``ck_ref``
  domain are false paths, because they are read only while the gate is closed.
- ``u_phase.snapshot`` into the ``ck_ref`` domain is read only after the acknowledge and needs no single-cycle
  timing.

Verification of the full logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/rtl/tb_control.sv`` runs ``nukspur_logic`` in Icarus against behavioural stand-ins for the analog side:

- an oscillator whose band k runs at 4.70 GHz + (16 − k)·37.6 MHz at the preset voltage, counted by a ``divcnt``
  model behind a 1.7 ns gate delay;
- a ``ck_fb`` that runs free from that oscillator with the MASH's ratio while ``cp_en`` is low, and otherwise puts
  edge k within ±425 ps of reference edge k (half a sawtooth at the channel's offset, half seeded uniform jitter),
  or runs 1 % slow;
- a comparator with V_int at 37.1 ladder steps, moved by 0.02 steps per LSB of the residue between the DAC code and
  a stated coupling, plus ±0.8 steps of seeded uniform noise.

It ends with ``N passed, N failed`` and exits with status 1 under ``vvp -N`` when a group fails.

.. list-table:: Control bench (Icarus 13.0, 12 groups, 0 failed)
   :header-rows: 1

   * - Group
     - Case and result
   * - loop closes near phase coincidence
     - at each of the 8 closes after a search or a hop, ``cp_en`` rose while ``ck_ref`` was low and the last
       free-running feedback edge lay within 1.5 ns of a reference edge
   * - lock declared after four windows
     - manual mode at \|F\| = 1/1024: ``locked`` 162 cycles after the enable (128 to 170 allowed)
   * - lock held 10,000 windows
     - 320,000 cycles each at \|F\| = 1/1024 and 1/2 with ±425 ps of edge jitter, no loss
   * - lock lost on a 1 % error
     - ``ck_fb`` 1 % slow: ``locked`` falls 73 cycles later (60 to 250 allowed)
   * - band search picks the nearer band
     - cold starts at 47 + 1/64, 0.4 counts above band 16, where the decided bits give 15 and the search ends on
       16; 3 MHz below band 15, where it ends on 15 and a search that keeps the band below the target would end on
       16; and 10 MHz either side of the midpoint of bands 15 and 16 (16, then 15)
   * - trial counts
     - the chosen band's count within one of the model's, every trial's count kept
   * - phase reload after a search
     - φR,frac differs from 2·acc1 after the free-running search, and equals it exactly on every one of 2,000
       cycles after the reload
   * - SAR captures the V_int code
     - code table entry 0 holds valid, V_int code 37 and band 16
   * - hop rescale of A and θ
     - stored A = 5.0 rescaled to 47.125: A = 10.969 (10.971 from \|H\| in real arithmetic), θ = 0.5438 turn
       (ψ plus rotation, 0.5438)
   * - cal_sat and its clamp
     - no flag at A = 11.0; stored A = 40 at \|F\| = 1/8 clamps A and raises ``cal_sat``; at \|F\| = 1/2 it clamps A
       without the flag
   * - sign-LMS converges
     - against a coupling of 30 LSB, 40 blocks of 1,024 cycles with 1 LSB steps and then 16 blocks of 16,384
       cycles with 1/2 LSB steps end at A = 29.00 without the flag; on noise alone 40 blocks of 1,024 cycles leave
       A at 0; against 90 LSB A clamps and ``cal_sat`` rises
   * - fine threshold servo
     - during that calibration the threshold moves from 37 + 8/16 to 37 + 2/16 for V_int at 37.1

``tests/rtl/tb_reset.sv`` applies reset with both clocks running, releases it, writes the FCW, gives a cold start
and steps the read address through the whole map for 600 reference cycles. It prints one line,
``unknown_outputs = N``, the number of output bits that were X or Z 1 ps after any clock edge from the start of
reset on. The run gave ``unknown_outputs = 0``. A scratch copy in which TRIM had no reset value gave 4.

``tests/rtl/tb_core_match.sv`` compares ``mod`` and ``dac`` of ``nukspur_core`` over 2,000 ``ck_fb`` cycles from
reset (an FCW write, a change of A and θ, a hop and ``cal_dither``) with ``tests/cases/core_sequence.txt``. That
file was recorded with ``+record=`` from the logic of commit fe1216d, before the rename and the reload ports. All
2,000 cycles match. One changed code in a copy of the file made the bench fail. With θ reaching the code a cycle
later, exactly one recorded code changed: at ``ck_fb`` cycle 802, the first code after A and θ change together,
the code is 15 (A = 23 with the old θ = 0) where it was 87. The file was recorded again, and that line is its only
difference.

Commands and results:

- ``make rtl-lint`` is clean with ``nukspur_logic`` as the top, and so is the same lint with ``nukspur_core``.
- ``make rtl-synth`` with the delay cells as black boxes gave 9,559 generic cells, 1,116 of them flops and 24 of
  them delay cells, and no latch. Without the black boxes it gave 9,427 cells, with each delay line collapsed.
- A Verilator ``--binary --timing`` build of the reset bench runs and prints ``unknown_outputs = 0``. Verilator has
  no X, so only the Icarus run counts.

The logic bench of the sign-off also runs on the flow's final netlist with ``benches/logic.py --gates`` (``make
logic-gates``). The bench builds models of the kit's cells from the typical Liberty with Yosys, gives the cells of
both delay lines the RTL's stage delay (``model/nukspur_delay_gates.v``), renames the netlist's top to
``nukspur_logic_gates`` and runs the same 13 cases, with an RTL twin beside it as the reference for the state that
the ports do not show. The bench stops with an error if a delay line lacks a stage or holds a cell other than a
buffer or inverter, and a kit cell without a function in the Liberty (the clock gates) has no model, so a
netlist that used one would not build. The figures of the first run are in the README.

Not done
~~~~~~~~

- Nothing here has run with the model or in a closed loop. The sign of the LMS steps, ψ with the synchroniser's lag,
  the lock window and the 32-cycle persistence are set from the architecture and the stand-ins above.
- The rescale table is the continuous-time guide, not the fitted per-cycle model.
- P_r and P_f are not separated (see "Cancellation engine").
- The stock OpenROAD flow misses setup by 2.3 ns at the slow corner (commit a4e5e30), in output ports and the
  MASH's dither difference. The ``flow`` bench of the sign-off runs it.
- ``lf`` has no fine trim input and the pumps no trim input yet.
