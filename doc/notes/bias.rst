Bias
====

The ``bias`` cell runs from ``vdd`` with no enable and gives four outputs:

============ ========================================================================================
Port         Use
============ ========================================================================================
``vbn_cml``  gate of a 100 uA nfet diode (W=2 L=0.5), for the tails of ``qdiv``, ``div23_cml`` and
             ``divcnt``
``vbp_cp``   gate of the 10 uA pfet diode (W=8 L=1), for the up sources of both pumps and the DAC
``vbn_cp``   gate of the 40 uA nfet diode (4 units of W=4 L=1), for the down sources of both pumps
``vcm``      vdd/2 from a buffer that sources freely and sinks up to 40 uA, for R_p
============ ========================================================================================

All figures below come from the schematic (kit devices with junction areas, the bench's stated wire
capacitors) through ``signoff sim`` on the bench named. Mismatch was not simulated.

Design
------

A beta multiplier (K = 4, 8.3 k of ``res_high_po``) runs 10 uA a branch. Its nfets are W=8 L=4 and
its pfets W=8 L=1. A pfet copy ten times the branch current feeds the ``vbn_cml`` diode. The pump
reference is a V/R source: an amplifier forces vdd/6 across R_b (three 10 k units of the R_p width)
through an lvt nfet whose drain current is the ``vbp_cp`` diode's, so that I_p R_p depends on vdd and a
resistor ratio alone. A four-fold pfet copy of that current feeds the ``vbn_cp`` diode. ``vcm`` buffers
the vdd/2 tap of a six-unit divider through a two-stage Miller amplifier. The cell has 25 transistors.

A three-transistor start-up (a weak pull-up, a pull-down from ``nb`` and a kick device on ``pb``)
pulls ``pb`` low until the multiplier carries current. The kick acts on ``pb`` rather than on ``nb``,
because tied to ``nb`` it held both gates in a stable low state at ff and -40 C.

The core's current falls as mobility rises, so the CML reference spans 65 uA (ss, -40 C) to 152 uA
(ff, 125 C, 1.71 V). The CML blocks must serve that range, and their benches take the bias's own
current at the corner.

Start-up
--------

The sequencer waits 50 reference cycles (``BIAS_CYCLES``, 500 ns at 100 MHz, no register) after
``start`` before it presets V_int and searches the band, and the band search counts the divider, so
the CML current has to be settled by then. The bias bench starts two biases side by side, one from a
10 ns supply ramp and one from a 20 us ramp, each through 1 ohm and 1 nH into 200 pF of on-chip
decoupling. Both pumps (switched off, as during the wait and the search), 82 um of CML tails, the
filter on ``vcm`` and wire capacitors load each bias. The start-up time is the time from the supply's
95 % point at the bias's pin to the last sample at which the CML current lies outside 1 % of its value
from 23 to 24 us. The row ``bias_start`` holds the worse of the two ramps to 500 ns at every corner,
and ``bias_start_cold`` and ``bias_start_hot`` hold it at the two crossings.

The pump references are proportional to vdd by design, so on the slow ramp they stay outside 1 % until
the supply itself is within 1 %, about 0.8 us after its 95 % point. They are needed only when the
loop closes, after the preset and the 3 us band search.

The figures are from ``signoff sim`` runs of the bias bench at commit 565abd4.

================================================== ======= ======= ======= ========== ===============
Figure                                             tt      ss      ff      ss, -40 C  ff, 125 C,
                                                                                      1.71 V
================================================== ======= ======= ======= ========== ===============
CML start-up, 10 ns ramp (ns)                      213     325     164     205        308
CML start-up, 20 us ramp (ns)                      140     162     191     183        414
pump references' start-up, 10 ns ramp (ns)         153     225     94      195        138
pump references' start-up, 20 us ramp (ns)         1014    1033    1004    1020       1007
vbn_cml copy current (uA)                          98.1    98.9    100.8   65.1       151.8
vbn_cp copy current at 0.9 V (uA)                  10.06   8.02    12.61   8.64       10.56
vbp_cp copy current at 0.9 V (uA)                  9.88    7.84    12.41   8.50       10.32
vcm (V)                                            0.8990  0.8538  0.9440  0.8540     0.8533
vcm shift, 22 uA in through R_p (mV)               0.92    1.13    0.76    1.30       0.98
vcm shift, 22 uA out through R_p (mV)              -0.81   -1.03   -0.65   -0.98      -1.07
vcm peak, +-220 uA 2 ns pulses on vprop (mV)       35.7    28.4    43.4    29.0       41.8
bias power (uW)                                    420     387     477     282        590
================================================== ======= ======= ======= ========== ===============

Settled references are equal after both ramps at every corner. At ff, 125 C and 1.71 V the bias draws
590 uW, past its 0.5 mW, mostly in the 152 uA CML branch. One deck of the bench takes about 32 s
of CPU, and ``signoff sim`` at a corner runs three (the corner and both crossing settings), 94 to
102 s in all.

The loop bench holds the bias's 22 nodes at its DC solution at t = 0. It also starts the bias alone
from a 10 ns ramp at the corner and prints ``bias_held_err_mv``, the largest difference between the
two states. In the loop bench at tt (commit 3f21972) the two states differed by 0.015 mV at most, on
the start-up's ``kick`` node, and a run of the same two decks at ff, 125 C and 1.71 V gave the same.

Noise
-----

The bias reaches the oscillator through the pumps' sources. Noise on ``vbp_cp`` moves the up and the
down sources together, because ``vbn_cp`` is a copy of it, and cancels while both are on. The noise
of the ``vbn_cp`` diode and of its pfet feed moves the down sources alone. With one 10 uA unit each, the
diode's white noise reached the proportional pump's output about 13 dB above that pump's own
sources, and through the budget's duty weighting it set the in-band phase noise near -98 dBc/Hz.

That noise falls as 1/m with the number of units at the pump's source geometry, so the diode now runs
four units (40 uA, 54 uW more at tt). The table gives the budget bench at tt for one unit (790c884)
and four units (the cells of ecdfa70), and for eight units the pump ``.noise`` run scaled into the
same table. Every figure is an estimate from device noise and the simulated impulse sensitivity. The
in-band level is the flat L with the same phase power from 10 kHz to 1 MHz.

=========================================== ========== =========== ==============
Source                                      1 unit     4 units     8 units
                                                                   (scaled)
=========================================== ========== =========== ==============
bias via the integral pump (fs rms)         371        186         131
bias via the proportional pump (fs rms)     645        327         231
pumps' own sources (fs rms)                 234        234         234
random jitter, all sources (ps rms)         0.795      0.470       0.387
in-band level, all sources (dBc/Hz)         -98.6      -103.0
in-band level, bias alone (dBc/Hz)          -99.2      -105.2
in-band level, pumps' own (dBc/Hz)          -107.8     -107.8
=========================================== ========== =========== ==============

At ss and ff the budget bench with four units gives 0.62 and 0.35 ps of random jitter (1.02 and
0.58 ps at 790c884), with in-band levels of -100.1 and -105.4 dBc/Hz, of which the bias alone
-102.4 and -107.8 and the pumps' own -105.5 and -109.7.

We kept four units, because eight would take the bias past 0.5 mW at ff. The bias still stands 2.5 dB
above the pumps' own noise in band and about 4 dB above it in jitter. In the integral path the two
are equal, and the proportional path holds the rest.

An RC filter on the pump lines does not serve here. Below its corner the resistor's own thermal noise
replaces the diode's, and it is larger than the diode's 1/gm by the resistor's ratio to it. Above the
corner the line's noise is 4kT/(w^2 R C^2), so a useful reduction at 1 MHz needs a time constant of
tens of microseconds with 10 pF, far past the 500 ns wait and the cold-start budget. With 315 k and
10 pF on both lines, counting the resistors' noise, the scaled estimate raised the bias's noise at
10 kHz by 8 dB and cut rj only from 795 to 569 fs, because the noise moved to the low offsets.

Design failures met
-------------------

- A 20 us ramp left the CML current outside 1 % for 550 to 670 ns after the supply's 95 % point, past
  the 500 ns wait. The core's current moved 0.53 %/% with vdd near the top of the range, and its nfet
  pair ran short of headroom at the low supply. Nfets of L=4 and pfets of W=8 cut the slope to about
  0.25 %/%. The CML current at ff, 125 C and 1.71 V then rose from 136 to 152 uA, because the old core
  was still headroom-limited there.
- Pfets of W=16 L=2 cut the slope further, but their gate load on ``pb`` slowed the start from a 10 ns
  ramp to 400 ns at tt.
- With the core at L=4 the ``vcm`` sink (then W=2 L=1) no longer copied the branch current and could
  not sink 22 uA at ss and -40 C, which drove ``vcm`` to 1.86 V. The sink and the amplifier's tail now
  share the core's geometry.
- The body of ``res_xhigh_po`` is a resistor whose value depends on its own voltage, which ngspice
  turns into a noiseless behavioural source, so ``.noise`` counts only its heads. A 315 k
  ``res_xhigh_po`` read 1.7 nV/rtHz against 72 nV/rtHz for a plain resistor. The body of
  ``res_high_po`` is a plain model resistor and is noisy. Count an ``xhigh_po`` resistor's noise by hand.
