Closed-loop logic
=================

The logic that acts while the loop runs holds the FCW register, a dithered MASH 1-1 that sets the moduli of the 2/3
chain, and the generator of the cancellation pattern for the DAC in ``cp_prop``. The MASH runs on ``ck_fb`` and
everything else on ``ck_ref``. A handshake carries each new FCW from the ``ck_ref`` domain to the MASH, so that the
MASH and the pattern's phase accumulator take it on the same reference cycle. Sign-LMS, band search, the sequencer,
lock detection and the register block are later work. Until then ``amp``, ``theta``, ``cal_dither`` and the FCW
write are ports.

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
     - ``ck_fb``
     - MASH 1-1, two LFSRs, ``mod`` register
   * - ``nukspur_pattern``
     - ``ck_ref``
     - φR,frac accumulator, 256-entry sine table, DAC code register
   * - ``nukspur_sync``
     - any
     - two-flop level synchroniser
   * - ``nukspur_reset_sync``
     - any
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
     - enables the second-stage dither, synchronised into ``ck_fb``
   * - ``mod[3:0]``
     - out
     - ``ck_fb``
     - chain moduli, N = 16 + ``mod``
   * - ``dac[6:0]``
     - out
     - ``ck_ref``
     - DAC code, ``dac[6]`` = 1 sinks, ``dac[5:0]`` magnitude

The parameter ``FCW_RESET`` (47.0) is the FCW held after reset.

Clocks and reset
----------------

``rst_n`` clears every flop at once and is released through a two-flop synchroniser in each domain. After reset
``mod`` is 7 (N = 23) and ``dac`` is 0. Both accumulators stay at zero until the first FCW write lands, so that
they start together. Before that the chain divides by the integer part of FCW_RESET/2.

MASH
----

The chain divides the ÷2 clock, so the MASH works on FCW/2. With 21 fraction bits the FCW word needs no shift:
``fcw[25:21]`` is the integer part of FCW/2 and ``fcw[20:0]`` its fraction x, in units of 2^-21. On each rising
edge of ``ck_fb``::

   s1   = acc1 + x + b[n] - b[n-1]              c1 = floor(s1 / 2^21),  acc1 = s1 mod 2^21
   s2   = acc2 + acc1 + r[n] - r[n-1]           c2 = floor(s2 / 2^21),  acc2 = s2 mod 2^21
   N    = floor(FCW/2) + c1[n] + c2[n] - c2[n-1]
   mod  = N - 16

The second stage adds the first accumulator's new value, so the two 21-bit adders sit in series in one ``ck_fb``
cycle. ``mod`` is registered and changes just after the edge.

- b is the top bit of a 31-bit LFSR (x^31 + x^28 + 1), stepped once a cycle. It enters first-differenced, so the
  accumulated dither is b[n] - b[0] and never leaves ±1 LSB. A plain ±1 LSB dither with a mean of half an LSB would
  move the oscillator 48 Hz off the pattern.
- r is the low 21 bits of a 41-bit LFSR (x^41 + x^38 + 1) stepped 21 times a cycle, so each word is new. It is
  uniform on [0, 1) and enters the second stage as (1 - z^-1) r while ``cal_dither`` is set.
- Both seeds are fixed (``BIT_SEED``, ``WORD_SEED``).
- With the word dither the second carry reaches -1 to +2, so the carries are kept 7 bits wide and signed.

The accumulated error of N against FCW/2, in units of 2^-21, equals exactly
acc1[0] - acc1[n] + b[n] - b[0] + 2^21 (c2[n] - c2[0]). It therefore stays within 2 periods of the ÷2 clock
(4 with ``cal_dither``), and the mean of N is FCW/2 exactly.

.. list-table:: Range of N
   :header-rows: 1

   * - Condition
     - Bound
     - Seen in the Icarus bench
   * - x ≠ 0
     - floor(FCW/2) - 1 to + 2
     - 22 to 25
   * - x = 0 (FCW 46.0 or 48.0)
     - floor(FCW/2) - 2 to + 2
     - 22 to 24 at 46.0, 23 to 25 at 48.0
   * - ``cal_dither`` set
     - floor(FCW/2) - 4 to + 4
     - 20 to 27, 21 to 27 at 48.0

For N to fit the chain's 16 to 31 the FCW must lie between 40.0 and 56.0. The PLL uses 46.0 to 48.0.

Cancellation pattern
--------------------

The φR,frac accumulator is 20 bits wide and adds ``fcw[19:0]`` on each rising ``ck_ref`` edge. Modulo 2^20 the
unsigned fraction equals FCW_frac,s, the signed fraction in (-1/2, 1/2], so no sign handling is needed. Because the
MASH's first accumulator adds ``fcw[20:0]`` once per ``ck_fb`` cycle, its low 20 bits (2·acc1 modulo 1) track φR,frac
exactly while one ``ck_fb`` edge falls in each reference cycle. The LSB dither makes them differ by b[n], at most one
LSB.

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
- The MASH adds the new FCW/2 first at the ``ck_fb`` edge paired with r3.
- The request toggle is copied on the falling edge of ``ck_ref`` after r0 and passes a two-flop synchroniser on
  ``ck_fb``. The MASH loads the FCW when the synchronised toggle differs from its delayed copy.

The cycle count holds as long as every ``ck_fb`` rising edge stays clear of the ``ck_ref`` falling edge by the
synchroniser's setup and hold plus the launching flop's clock-to-output. In lock the ``ck_fb`` edges lie within
±0.425 ns of the ``ck_ref`` rising edges, 4.5 ns from the falling edge. A hop must therefore write the FCW while the
loop is still locked to the old channel, and change the band and preset only after ``fcw_busy`` falls. A write made
out of lock can land a cycle apart in the two domains. That leaves a fixed offset between φR,frac and 2·acc1, which
every later write in lock keeps and calibration absorbs into θ.

``fcw_busy`` stays high until the acknowledge toggle returns through a synchroniser on ``ck_ref``, at most
6 reference cycles in the bench. A write while it is high is ignored, and so is a write before the ``ck_fb`` domain
has left reset. The first write after reset lands about ten reference cycles after ``rst_n`` rises.

Constraints for the flow
------------------------

- ``ck_fb`` is its own clock at 8 ns. Its longest path runs through both MASH adders into ``mod``.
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
significant bit. After reset the wrapper writes the FCW once ``fcw_busy`` is low, and on each rising ``ck_fb`` edge
it appends the time in seconds and the N of the cycle that ends to a text file in the working folder.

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
     - second-stage dither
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
mean over the same 170 cycles.

Verification
------------

``tests/rtl/tb_logic.sv`` is a self-checking Icarus bench. Its ``ck_fb`` either follows ``ck_ref`` with a seeded
random offset of up to ±450 ps on either side, one edge per reference cycle, or runs free at 9.17 ns. Each FCW case
writes the FCW as a hop, without reset, and then sums N over a window. The bench prints one line per check group
and ends with ``N passed, N failed``. It exits with status 1 under ``vvp -N`` when a group fails.

.. list-table:: Icarus bench (Icarus 13.0, 69 groups, 0 failed)
   :header-rows: 1

   * - Check
     - Extent
   * - outputs known (no X or Z) 1 ps after every clock edge, in and out of reset
     - 1,665,326 checks
   * - ``mod`` = 7 and ``dac`` = 0 right after an asynchronous reset, at start and mid-run
     - 2
   * - each MASH window: accumulated error equals the state difference exactly, and stays within the bound
     - 100,000 cycles at 47 + 1/64 with and without ``cal_dither``, 20,000 in 10 further cases
   * - each window: N within the bounds above and reaching near both ends
     - 12 cases
   * - each window: LSB dither sum within ±1 and moving on 45 to 55 % of cycles, word dither sum within one
       word and active only with ``cal_dither``
     - 12 cases
   * - φR,frac equals the MASH's accumulated FCW/2 (acc1 less the dither bit) and lies within 1 LSB of 2·acc1
     - 397,585 reference cycles, across 13 writes
   * - sine table against 2^14 times the magnitude of sin, rounded
     - 256 entries
   * - DAC code against round(A sin) in real arithmetic
     - 415,920 cycles, all 64 amplitudes at all 256 indices
   * - FCW lands in both domains on the third edge after the write
     - 12 writes in lock
   * - ``fcw_busy`` falls within 20 cycles of a write, and a write while busy is ignored
     - 13 writes, 1 case

Commands, from the project root:

- ``make -f mk/rtl.mk rtl`` builds ``build/rtl/nukspur_logic.vvp`` for d_cosim.
- ``make -f mk/rtl.mk rtl-test`` runs the bench (about 70 s) and leaves ``build/rtl/tb_logic.log``.
- ``make -f mk/rtl.mk rtl-synth`` reads the RTL with ``read_slang`` into Yosys, runs ``synth`` and fails on any
  latch. The last run gave 1,953 generic cells, 261 of them flops, and no latch.
- ``make -f mk/rtl.mk rtl-lint`` runs Verilator's lint with ``-Wall``, which is clean.

Not run yet: the stock OpenROAD flow and its timing, so the 8 ns ``ck_fb`` path through both MASH adders is
unconfirmed. If it fails, the second stage can take the registered acc1 with c1 delayed a cycle. That keeps the
noise shaping but moves the pattern by one reference cycle against the PFD error, which the per-cycle model would
then have to follow. Nor has the logic run in a closed loop with the model.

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
