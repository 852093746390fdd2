Closed-loop logic
=================

The logic that acts while the loop runs holds the FCW register, a dithered MASH 1-1 that sets the moduli of the 2/3
chain, and the generator of the cancellation pattern for the DAC in ``cp_prop``. The MASH runs on the falling edge
of ``ck_fb`` and everything else on ``ck_ref``. A handshake carries each new FCW from the ``ck_ref`` domain to the
MASH, so that the MASH and the pattern's phase accumulator take it on the same reference cycle. Sign-LMS, band
search, the sequencer, lock detection and the register block are later work. Until then ``amp``, ``theta``,
``cal_dither`` and the FCW write are ports.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Contents
   * - ``nukspur_logic``
     - both
     - top level, reset synchronisers, ``cal_dither`` synchroniser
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

.. list-table:: Ports of ``nukspur_logic``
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
     - pattern phase θ, 1/256 of a turn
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
The index truncates φR,frac, which shifts the pattern by half a table step, a constant that θ absorbs. The code is
computed from the next value of the accumulator, so after each rising edge the ``dac`` register holds the code of
the φR,frac value that the accumulator then holds. ``cp_prop`` latches the code on the falling edge.

FCW handshake
-------------

A write is taken on a rising ``ck_ref`` edge r0 where ``fcw_write`` is high and ``fcw_busy`` is low. The agreed
cycle is the third rising edge after it:

- The pattern's accumulator adds the new fraction first at r3.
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
between φR,frac and 2·acc1, which every later write in lock keeps and calibration absorbs into θ.

``fcw_busy`` stays high until the acknowledge toggle returns through a synchroniser on ``ck_ref``, at most
6 reference cycles in the bench. A write while it is high is ignored, and so is a write before the ``ck_fb`` domain
has left reset. The first write after reset lands about ten reference cycles after ``rst_n`` rises.

Constraints for the flow
------------------------

- ``ck_fb`` is its own clock at 8 ns, and every flop on it is clocked by its falling edge. Its longest path runs
  through both MASH adders and the lock-mode limit into ``mod`` and ``acc2``. ``mod`` leaves on the falling edge.
- ``u_fcw.request_launch`` is launched on the falling edge of ``ck_ref`` and caught by a synchroniser. The path is
  asynchronous.
- ``u_fcw.fcw`` into the ``ck_fb`` domain is held for at least two ``ck_fb`` cycles before the load and needs no
  single-cycle timing.
- The first flops of ``u_request_sync``, ``u_ack_sync``, ``u_ready_sync`` and ``u_cal_sync`` are synchronisers.

d_cosim link
------------

``rtl/cosim/nukspur_logic_cosim.v`` wraps the logic for ngspice's ``d_cosim`` with Icarus (``simulation="ivlng"``).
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
   * - DAC code against round(A sin) in real arithmetic
     - 855,953 cycles, all 64 amplitudes at all 256 indices
   * - FCW lands in both domains in the reference cycle of the third edge after the write
     - 14 writes in lock
   * - ``fcw_busy`` falls within 20 cycles of a write, and a write while busy is ignored
     - 15 writes, 1 case

Commands, from the project root:

- ``make -f mk/rtl.mk rtl`` builds ``build/rtl/nukspur_logic.vvp`` for d_cosim.
- ``make rtl-test`` runs the bench (about 150 s) and leaves ``build/rtl/tb_logic.log``.
- ``make rtl-synth`` reads the RTL with ``read_slang`` into Yosys, runs ``synth`` and fails on any latch. The last
  run gave 2,118 generic cells, 271 of them flops (186 on the falling edge of ``ck_fb``, one on the falling edge of
  ``ck_ref``), and no latch.
- ``make rtl-lint`` runs Verilator's lint with ``-Wall``, which is clean.
- ``python3 scripts/mash_tones.py`` prints the lock-mode table above; ``--sweep`` compares dither sizes,
  ``--mismatch`` sets the pump mismatch and ``--record`` the record length.

Not run yet: the stock OpenROAD flow and its timing, so the 8 ns ``ck_fb`` path through both MASH adders and the
limit is unconfirmed. If it fails, the second stage can take the registered acc1 with c1 delayed a cycle. That keeps
the noise shaping but moves the pattern by one reference cycle against the PFD error, which the per-cycle model
would then have to follow. Nor has the logic run in a closed loop with the model.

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

Word-dither check failing in lock
   The first bench run with the lock-mode dither failed 8 of the word-dither checks, which asked the running sum to
   peak above 3/4 of a word. The peak of r[n] - r[0] depends on r[0] and can stay near one half. The check now asks
   for more than 1/4.
