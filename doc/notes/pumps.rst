Bias, pumps and loop filter
===========================

These notes cover ``bias``, ``cp_int``, ``cp_prop`` and ``lf``. Every figure below comes from the schematic
(kit devices with junction areas, stated wire capacitors in the benches) and names the bench that made it.
Mismatch was not simulated.

Bias
----

The bias was redesigned for its 20 us power-up ramp and the pumps' in-band noise after the figures below were
taken: longer core nfets, wider pfets and a four-unit ``vbn_cp`` diode. Its start-up, references and noise are in
``doc/notes/bias.rst``, and the bias and DAC rows of the results table below describe the earlier cell.

A beta multiplier (K = 4, 8.6 k of res_high_po) runs 10 uA a branch and has a three-transistor start-up. A
pfet copy of ten times its branch current feeds the diode-connected nfet W=2 L=0.5 on ``vbn_cml``, so that node
carries 100 uA.

The pump reference is a V/R source. A divider of six equal res_high_po units gives vdd/6 and vdd/2. An amplifier
forces vdd/6 across R_b (three 10 k units of the R_p width) through an lvt nfet, and the drain current of that
nfet is the 10 uA diode on ``vbp_cp``. A pfet copy feeds the nfet diode on ``vbn_cp``. The pump current is then
vdd/(6 R_b), so I_p R_p depends only on vdd and a resistor ratio. We force vdd/6 rather than a larger share
because the pfet diode needs about 1.2 V of the supply, which leaves the pass device too little headroom at
vdd/3 and above.

``vcm`` comes from a two-stage Miller amplifier that buffers the vdd/2 tap. Its output stage is a pfet common
source with a 40 uA nfet sink, so it sources any current and sinks up to 40 uA. The current through R_p never
exceeds about 23 uA (0.45 V across 20 k), because C_p takes the pump pulses.

Pumps
-----

Both pumps steer always-on current sources. Each source is a copy of the reference diode (4 copies for
``cp_int``, 22 for ``cp_prop``), and lvt pfet and nfet switches steer it either to ``out`` or to a dummy node.
A unity-gain amplifier (lvt input pair and loads) holds the dummy node at the output voltage, and a MIM
capacitor on it (4 pF and 2 pF) takes the steered charge of one cycle. The amplifier only has to return the
average, which is zero in lock.

The sinks of ``cp_int`` take their gate from a replica loop, because the sources' and sinks' output conductances
turn the up/down balance over the integral voltage range (+2.6 % at 0.45 V to -3.7 % at 1.35 V at tt in the DC
check). The replica is half the pump with both switches on, every device a scaled copy. A copy of one source
unit feeds the sinks' diode (``vbn_rep``), and two input pairs add the difference between the replica node and a
filtered copy of ``out`` through folded mirrors: an lvt nfet pair for the upper range and an lvt pfet pair for
the lower range, where the nfet pair is off when cold. The pairs then only trim a few percent, so a starved tail
moves the balance little. The replica node's 0.5 pF sets the loop's dominant pole. ``out`` reaches the pairs
through 200 k and 2 pF (400 ns), so the per-cycle ripple on C_i does not reach the sinks. The sinks' gate has
1.5 pF of its own. The loop adds 44 uA (80 uW at tt, DC operating point) to the pump's 51 uA and settles within
about 50 ns of a 100 mV step of ``out`` at ss, with a damped ring of about 20 ns period after a 0.5 V step at
ff. ``cp_prop`` keeps the bias's sinks, because its output sits at V_cm.

Note that a pulse of more than a few nanoseconds drives the dummy node to a rail. The bias lines then need
about 0.3 us to recover from the gate coupling of the large source devices, and the next switching event shares
the charge of the common node. This only happens during acquisition.

Cancellation DAC
----------------

The DAC in ``cp_prop`` is a binary nfet array of units (W=0.42 L=4, about 20 nA at tt) whose bias diode is 148
units fed by a copy of the reference diode, so the DAC also scales as vdd/R_b. Each bit has a source switch sized
with its weight. The sign steers the summed current into one of two pfet diodes. The first one's copy is the
sourcing output, and the second one's copy feeds an nfet mirror that gives the sinking output. Each diode carries
a standing 1 uA, which is taken out again at its output, so that a small code does not wait for a mirror to leave
cut-off. The sinking output is 6 % over its diode, because its two mirrors fell 4 to 11 % short of the sourcing
copy at codes 32 and 63.

Each output has a pulse-gated switch pair that sends it to ``out`` while ``dac_pulse`` is high and to the dummy
node otherwise. Both pairs toggle on every cycle, and each sees its own output whatever the sign, so their
channel charge and the charge shared across the dummy node's offset do not depend on the code.

The code is latched while ``ck_ref`` is low. Each magnitude bit is held behind a single nfet pass device and
drives its switch through two inverters, and the sign is held by a clocked inverter followed by an inverter.
``ck_ref`` drives one inverter, whose only load is a second one, and the latches take their clocks from the
second and a third. No load on ``ck_ref`` then follows the code. The logic writes the code after the rising
edge of ``ck_ref``, so the DAC pulse that follows the next rising edge uses it, and the code cannot change
inside a pulse. The hold is dynamic and lasts 5 ns.

Loop filter
-----------

C_i is 3.3 pF and C_p 1.2 pF of cap_mim_m3_1, and R_p is one 23 k res_high_po_1p41 resistor (W 1.41, L 98.91),
whose width also sets the geometry of R_b. R_p was 20 k (L 85.64) in every run of the tables in this note. The
fitted loop then held 53.9 deg of phase margin at ff, where the pumps' whole-cycle current is 7 % below their static
current, so R_p was raised by 10 %, which raises I_p R_p by 10 % at every corner. The varactors' slow share later
cost 0.9 deg at ff, and R_p was raised by another 5 %.

The preset voltage comes from an R-2R ladder of 40 k res_high_po units. Each leg is driven to vdd or vss by two
inverters, and the two fine ladders below load the output as a 2R pair to each rail would, which maps code n
to vdd/4 + n vdd/128 (0.45 to 1.34 V at 1.8 V, 14.1 mV a step) with a 20 k source resistance. A tapped string
with an 8 x 8 selection tree needs over 150 transistors with its decoders. The ladder needs 24. ``preset``
connects ``vint`` to the tap through a transmission gate of lvt devices, since a standard-vt gate is open near
mid-range at ss, -40 C and 1.71 V.

The comparator is a StrongARM latch with an lvt input pair, so that it still decides at 0.45 V, followed by two
inverters and a NOR latch that holds ``vcmp`` for the whole cycle. ``vcmp`` is high when ``vint`` is above
``ref``, and it changes shortly after the rising edge of ``ck_cmp``. ``ref`` has 2 pF of MIM, because the
comparator's tail edge otherwise kicked the bare node by tens of millivolts.

Fine threshold
--------------

The comparator's reference ``ref`` sits on the tap through R_x (0.62 k). Two 4-bit R-2R ladders of the preset
ladder's 40 k unit take the place of the 2R pair. The main ladder runs on ``fine[3:0]`` and feeds the tap
through R_c and R_x, 80 k in all. The spare ladder runs on the inverted code, has its termination at vdd
instead of vss, and feeds the tap through one unit. Their two currents into the tap add up to the same at every
code, so the preset voltage does not follow the fine code. ``ref`` then sits

   ref - tap = (code - 16 tap/vdd) vdd/2048

above the tap. A fine code moves the threshold by vdd/2048 (0.88 mV at 1.8 V), a sixteenth of a ladder step, at
every tap voltage, and only resistor ratios set it. Code 8 sits on the tap at mid-range and about 3.5 mV above
or below it at the ends of the ladder. Taken as the low four bits under the ladder code, the fine code gives a
ten-bit threshold that rises at every count: by a fine step, or by 0.875 of one where the fine code wraps,
because ``ref`` sees 127/128 of a ladder step. Note that fine code 0 lies 3.5 to 10.4 mV below the tap, so a
SAR capture run at fine code 0 rounds V_int to the nearest ladder code at mid-range, and with a quarter step of
bias either way at the ends of the ladder.

We did not trim the latch itself. An extra input device or a current on its tap side moves the threshold by
an amount that scales with the input pair's overdrive, and that changes several-fold between 0.45 and 1.34 V.
The ``vint`` side of the comparator is unchanged.

- The bit drivers (pfet W 3.78, nfet W 0.84) are about 0.3 k against the 80 k legs. At this 4.5 to 1 ratio a
  leg pulled high and its spare twin pulled low load the tap alike. With 3 to 1 drivers the tap moved 0.7 mV
  over the codes in the DC check at tt, and now 0.17 mV (0.65 mV at ss, 0.17 mV at ff).
- R_c and the spare's series unit are 0.32 k short of a unit, so that with the drivers in their legs the tap
  sits within 0.25 mV of where the 2R pair put it at codes 0, 8, 32, 56 and 63.
- R_x and the 2 pF on ``ref`` have a 1.2 ns time constant, so the ladder's settling is that of the tap as
  before.
- The ladders add 16 transistors, take 28 units and R_x where the pair had 4 units, and add about 20 uW at
  tt. At ff the filter then draws 103 uW, just above its 0.1 mW budget.

Transistor counts
-----------------

======== ============= =======================================================================================
Cell     Transistors   Parts
======== ============= =======================================================================================
bias     25            beta multiplier 4, start-up 3, CML reference 2, V/R 9, vcm 7
cp_int   31            sources 2, switches 4, dummy amplifier 5, replica 4, replica amplifier 16
cp_prop  87            pump 11, clock and latches 44, DAC array 14, mirrors 12, steering 6
lf       67            ladder drivers 24, fine drivers 16, preset 4, comparator 11, output inverters 4, latch 8
======== ============= =======================================================================================

Results
-------

The bias bench ramps vdd from zero over 1 us, reads one copy of each reference device (drains held at 0.6 V
for ``vbn_cml`` and 0.9 V for the pump references) and loads ``vcm`` with the real filter. The pump rows of the
table come from the first static pump bench on the first cut's ``cp_int`` (no replica loop). It held each output
at 0.45, 0.9 and 1.35 V and switched up and dn on for 0.4 us each through kit inverters, then drove both pumps into
the real filter with matched 300 ps up and dn pulses every 10 ns. The PFD-driven bench that replaced it is
described under "Pump mismatch over V_int" below. The DAC rows come from an earlier deck, which held
each code for six reference cycles and integrated the current into ``vprop`` over the last four pulses. The
filter bench presets ``vint`` to codes 8, 32 and 56 for 2 us each (0.6 us in the table's runs), then ramps it
past the tap at about 0.1 mV a comparator cycle, up and then down, with the fine code at 8. That step is the resolution of the threshold figures, which
include ``ref``'s own place at fine code 8 (2.6, 0 and -2.6 mV at tt from the formula above).

=============================================== ====== ======== ======== ========
Figure                                          Bench        tt       ss       ff
=============================================== ====== ======== ======== ========
vbn_cml copy current (uA)                       bias       98.2     95.9    100.4
vbn_cp copy current at 0.9 V (uA)               bias      10.06     8.02    12.61
vbp_cp copy current at 0.9 V (uA)               bias       9.85     7.83    12.38
R_p (k)                                         bias      20.00    23.97    16.70
22 x vbn_cp copy x R_p (V)                      bias      4.425    4.227    4.633
vcm (V)                                         bias     0.8990   0.8538   0.9441
vcm shift, 22 uA in through R_p (mV)            bias       0.91     1.13     0.75
vcm shift, 22 uA out through R_p (mV)           bias      -0.80    -1.02    -0.64
vcm peak, +-220 uA 2 ns pulses on vprop (mV)    bias       40.0     32.2     48.5
bias power (uW)                                 bias        366      336      404
90 % of vbn_cml current after ramp start (ns)   bias        876      899      854
cp_int up at 0.9 V (uA)                         pump       39.1     31.0     49.2
cp_int dn at 0.9 V (uA)                         pump       39.6     31.3     49.9
cp_int mismatch at 0.45 V (%)                   pump       2.74     2.83     3.05
cp_int mismatch at 0.9 V (%)                    pump      -1.22    -0.93    -1.46
cp_int mismatch at 1.35 V (%)                   pump      -3.68    -4.86    -3.78
cp_prop up at 0.9 V (uA)                        pump      214.7    170.4    270.0
cp_prop dn at 0.9 V (uA)                        pump      217.7    172.4    274.3
cp_prop mismatch at 0.45 V (%)                  pump       2.69     2.73     2.95
cp_prop mismatch at 0.9 V (%)                   pump      -1.36    -1.18    -1.56
cp_prop mismatch at 1.35 V (%)                  pump      -4.03    -6.05    -4.08
cp_int net charge, matched 300 ps pulses (fC)   pump      0.076    0.037   -0.087
cp_prop net charge, matched 300 ps pulses (fC)  pump      0.719    0.462    0.095
vint ripple in one such cycle (mV)              pump       0.77     0.62     1.06
vprop ripple in one such cycle (mV)             pump      10.39     8.14    14.55
DAC charge at -63 (fC)                          dac      -4.078   -3.173   -5.092
DAC charge at -32 (fC)                          dac      -2.183   -1.682   -2.693
DAC charge at -1 (fC)                           dac      -0.254   -0.140   -0.274
DAC charge at 0 (fC)                            dac      -0.184   -0.053   -0.232
DAC charge at 1 (fC)                            dac      -0.120   -0.003   -0.150
DAC charge at 32 (fC)                           dac       1.828    1.457    2.324
DAC charge at 63 (fC)                           dac       3.766    2.963    4.783
DAC LSB, 63 to -63 (fC)                         dac      0.0623   0.0487   0.0784
DAC LSB, 1 to -1 (fC)                           dac      0.0672   0.0684   0.0620
preset at code 8 (V)                            lf       0.5649   0.5312   0.5915
preset at code 32 (V)                           lf       0.8948   0.8442   0.9417
preset at code 56 (V)                           lf       1.2318   1.1650   1.2952
preset error at code 32 (mV)                    lf        -5.22   -10.79    -3.32
threshold minus tap, code 8 (mV)                lf         2.39  no flip     2.55
threshold minus tap, code 32 (mV)               lf         0.30  no flip     0.48
threshold minus tap, code 56 (mV)               lf        -1.94  no flip    -2.04
comparator up minus down crossing, code 8 (mV)  lf         0.05  no flip     0.04
comparator up minus down crossing, code 32 (mV) lf        -3.39  no flip     0.07
comparator up minus down crossing, code 56 (mV) lf         0.07  no flip     0.09
filter power (uW)                               lf           79       61      103
=============================================== ====== ======== ======== ========

The filter bench then presets code 32 and lets ``vint`` track the threshold, with 50 nA against the last
comparator bit (0.15 mV a cycle, and 400 nA for the first 0.3 us). The fine code steps from 0 to 15 every
0.3 us, and the mean of ``vint`` less the mean of the tap over the last 20 cycles of each code is the threshold
where the bits balance. The figures below come from one run of the filter bench at each corner through
``signoff sim`` (schematic netlists), 15.8 us of simulated time, 12.8 min of CPU at tt. The first table gives
the threshold less the tap in mV, at ladder code 32.

============ ======== ======== ========
Fine code          tt       ss       ff
============ ======== ======== ========
0               -5.25    -5.54    -7.58
1               -4.40    -4.72    -6.64
2               -3.54    -3.94    -5.73
3               -2.67    -3.07    -4.81
4               -1.78    -2.21    -3.85
5               -0.94    -1.39    -2.96
6               -0.05    -0.64    -1.89
7                0.76     0.23    -1.01
8                1.59     0.95    -0.22
9                2.50     1.85     0.79
10               3.31     2.58     1.93
11               4.19     3.50     2.71
12               5.03     4.30     3.76
13               5.87     5.10     4.64
14               6.79     5.92     5.42
15               7.61     6.73     6.57
============ ======== ======== ========

======================================== ======== ======== ========
Figure                                         tt       ss       ff
======================================== ======== ======== ========
mean step, codes 0 to 15 (mV)               0.857    0.818    0.944
smallest step (mV)                          0.812    0.721    0.777
largest step (mV)                           0.919    0.925    1.156
tap at code 15 minus code 0 (mV)             0.03     0.23    -0.11
======================================== ======== ======== ========

Every step is positive at every corner, so the threshold is monotonic in the fine code. The mean step is
vdd/2048 within 3 % (0.879, 0.835 and 0.923 mV). The DC check of the two ladders alone, at ladder codes 0, 8,
32, 56 and 63, gives 0.878, 0.813 and 0.940 mV with the smallest step 0.84, 0.77 and 0.90 mV, so most of the
spread above comes from the tracking. The preset voltage moves by 0.23 mV at most between fine codes 0 and 15.

At ss a short deck that runs only the fourth segment, from the DC operating point, read every code about 2 mV
lower than the full bench, with the same steps. The comparator's slow regeneration at ss (see below) is the
likely cause, but this was not run down.

I_p R_p follows vdd alone. Divided by vdd, the 22 x copy current times R_p reads 2.458 V/V at tt, 2.472 at ss
and 2.451 at ff, a spread of 0.8 % while R_p moves by 36 %. The DAC LSB scales with the pump current (0.049 to
0.078 fC), and the LSB times R_p (1.25, 1.17 and 1.31 fC k) follows vdd within 2 %. The charge at code 0
(-0.05 to -0.23 fC a pulse) is the injection of the pulse switches, which toggle in every cycle. In the static bench the
mismatch of ``cp_prop`` reached -6.1 % at 1.35 V at ss, but in the loop its output sits at V_cm, where the
PFD-driven bench reads its currents within 1.1 % at every corner.

The pump and DAC runs were made before the start-up change below. They start from the DC operating point,
which had the bias in its normal state at every corner, and the change does not move that state.

At ss the comparator made no decision change over the ramp at any code. There the preset leaves ``vint``
about 10 mV below the tap, so the ramp, 6 mV either side of the released preset, stays below the threshold.
The bench still prints numbers for those rows, from crossings outside the ramp, and they mean nothing.

The bench now holds each preset for 2 us, because ``cp_int``'s replica filter on ``vint`` pulled it back after
a shorter one, reads each crossing inside its own segment, and prints the comparator's own offset (less
``ref``'s place at fine code 8) and the worst offset and hysteresis of the three codes, which the rows
``lf_cmp_offset`` and ``lf_cmp_hysteresis`` read. With the lvt preset switch (``signoff sim``, schematic,
7.7 min of CPU at tt):

=============================================== ====================== ====================== ======================
Figure                                          tt                     ss                     ff
=============================================== ====================== ====================== ======================
preset error at codes 8, 32 and 56 (mV)         2.1, -3.0, -3.9        -0.1, -3.3, -4.3       0.9, -3.1, -4.0
own offset at codes 8, 32 and 56 (mV)           -0.24, 0.28, 0.50      none                   -0.20, 0.45, 0.69
hysteresis at codes 8, 32 and 56 (mV)           0.11, -3.38, -0.03     none                   0.07, 0.09, 0.08
fine step, least and most (mV)                  0.82, 0.88             0.68, 0.89             0.86, 0.99
=============================================== ====================== ====================== ======================

At ff every figure is met (7.4 min). At ss the preset now lands within 4.3 mV of the ideal tap, yet the
comparator still gives no crossing at any code, so that run fails. The negative hysteresis at code 32 at tt is the same as before: the rise comes at
``vint`` 1.4 mV below the tap and the fall, 20 ns into the down ramp, 2.0 mV above it. No fixed threshold gives
that, so the bit is likely not monotonic in ``vint`` over a band of about 3.4 mV there. This was not run down.

Pump mismatch over V_int
------------------------

The pump bench drives both pumps from the PFD, as the model's pump fit does. ``ck_ref`` comes from the
reference buffer, fed a square through 50 ohm, and the feedback edge from a source through 50 ohm and a kit
buffer. The nets carry estimated wire loads (``ck_ref`` 20 fF, ``ck_fb`` 10 fF, each pump control 5 fF,
``vint`` and ``vprop`` 20 fF). ``cp_int`` charges C_i inside the filter, which starts at V_int and floats with
the preset switch open. ``cp_prop`` runs into R_p and C_p to V_cm, with the DAC at code 0. After two cycles at
zero the feedback edge steps through the offsets of the model's fit (0, +-50, +-100, +-200 and +-400 ps). The
reference buffer's delay departs from the kit buffer's over the corners, so a 32 ns run first reads the lag of
``ck_ref`` behind ``ck_fb`` at the third cycle, and every feedback edge moves by it. The lag is 5 ps at tt, 43 ps
at ss, -24 ps at ff, 41 ps at ss and -40 C and -11 ps at ff, 125 C and 1.71 V. The offsets then hold at the PFD's
pins within 9 ps, the drift of the reference buffer's edge over the run. The bench reads each offset at the pins
and each cycle's charge from 3 ns before to 7 ns after its ``ck_ref`` edge. A least-squares fit of zero + up
max(offset, 0) + down min(offset, 0) gives the up and down currents, and their difference over their mean is the
mismatch (``mismatch_pct``, the worst of both pumps at V_int 0.45, 0.9 and 1.35 V). The slopes over the +-200
and +-400 ps cycles alone give the currents away from the point where the PFD's edges meet
(``current_mismatch_pct``). Each figure is printed only when the lag and all six of its fits have landed. A run
takes about 73 s of CPU, and ``signoff sim`` at a corner also runs the crossings' moves there, three runs and
3.7 min of CPU in all.

The table gives the fit of each pump at V_int 0.45, 0.9 and 1.35 V, in percent, from schematic runs of the bench
through ``signoff sim`` with the switch sizes of attempt 9 below (commit 487eb70, and tt at 6d67175 on the same
cells). The currents alone are in brackets.

=================== ================================================ ================================================
Corner              ``cp_int``                                       ``cp_prop``
=================== ================================================ ================================================
tt                  +0.52 -0.23 -0.38 (-1.15 -1.91 -2.56)            +0.36 +0.50 +0.76 (-0.77 -0.56 -0.24)
ss                  +1.25 +1.00 +0.51 (-0.38 -0.79 -1.32)            +0.25 +0.30 +0.38 (-0.95 -0.88 -0.73)
ff                  -0.86 -0.28 +0.99 (-1.44 -0.34 -0.05)            +1.31 +1.22 +1.12 (+1.51 +1.37 +1.33)
ss, -40 C           +0.99 +0.31 +0.68 (-0.85 -0.82 -0.39)            +0.38 +0.40 +0.55 (-0.06 -0.18 -0.26)
ff, 125 C, 1.71 V   +0.01 +0.05 -0.21 (-1.56 -2.21 -3.04)            +1.88 +1.95 +2.01 (+0.35 +0.41 +0.52)
=================== ================================================ ================================================

The worst figure is 0.76 % at tt, 1.25 % at ss and 1.31 % at ff, so ``pump_mismatch`` (1.5 % at every corner) is
met, and 0.99 % at ss and -40 C. At ff, 125 C and 1.71 V ``cp_prop`` reads 2.01 % and misses
``pump_mismatch_fast_hot``, while ``cp_int`` reads 0.21 % or less there. The currents alone of ``cp_prop`` part
by 0.52 % at most at that crossing, so most of its figure comes from the cycles near zero offset.

On the ``cp_prop`` of 7dd635d, whose DAC outputs both sit on their pulse switches in every cycle, the bench reads
0.62 % at tt, 1.16 % at ss and 1.36 % at ff, 1.13 % at ss and -40 C (``cp_int``) and 2.16 % at ff, 125 C and
1.71 V (``cp_prop``, 2.02 to 2.16 % over V_int, its currents alone within 0.60 %), from ``signoff sim``.

Before the lag, the bench read 0.95 % at tt, 3.77 % at ss and 2.20 % at ff (commit 0c79cd9), against 4.58, 7.95
and 2.28 % for the first cut of ``cp_int`` with the earlier PFD (clean-clone run of 63ff54f). At ss its offsets
then ran from -452 to +348 ps, and the same cells read 1.56 % once they were centred (Design notes, "Pump bench's
far slopes at ss"). The up and down currents of ``cp_int`` in that bench were 31.7 and 30.7 uA at 0.45 V at ss,
while the DC check of the same cell read them within 0.3 %.

The model bench at commit 0c79cd9 (model from schematic fits) reads the PFD's overlap as 334 ps at ss, against
381 ps with the earlier PFD, and 192 ps at ff. Its own pump fits drive the clocks with ideal edges and no wire
loads, and read ``cp_int`` within 1.14 % and ``cp_prop`` within 0.73 % at ss and ff.

============================================ ======== ========
Model figure                                       ss       ff
============================================ ======== ========
``model_phase_err_ps``                          +16.0     +1.8
``cold_lock_us``                                 6.52     6.11
``hop_relock_us``                                2.81     2.48
bandwidth (MHz)                                  1.67     1.94
phase margin (deg)                               59.6     55.7
============================================ ======== ========

The phase error at ss changed sign (-14 to -22 ps before). It is now set by the charge at zero offset, -2.69 fC
from ``cp_prop`` at ss, rather than by the mismatch over the overlap.

At tt the model reads a phase error of +4.0 ps, cold start 6.52 us, hop 2.81 us, 2.08 MHz and 58.7 deg, with an
overlap of 251 ps.

The loop bench on transistors at the same commit reads a phase error of 0.50 ps at tt and 10.6 ps at ss and a
frequency error of 0.45 and 0.50 ppm, with the 20 transistor cycles within 7.8 and 8.6 ps of the settling run.
The model's agreement reads 13.2 and 18.4 %, against 9.8 and 15.0 % in the clean-clone run of 63ff54f.
At ff the transistor cycles part from the settling run by up to 13.1 ps, against the bench's 10 ps, so the
phase is withheld there as before. The settling run alone holds +4.7 ps and 0.95 ppm at ff, where it held
-21.8 ps in the clean-clone run of 63ff54f.

Three things set the fitted figure, in this order of size:

- The PFD's later pulse. With ``ck_ref`` from the reference buffer (about 140 ps edges) and ``ck_fb`` from a
  kit buffer (about 90 ps), the end of dn against the end of up moved by 11 ps with the order of the edges in
  the earlier PFD, and its net width stepped by 11 to 15 ps across the point where the edges meet (tt). The
  later side's ``b`` node had not settled when the reset came. The PFD is now symmetric in this respect (see
  its note), and the net width, read where each switch pair crosses, follows the offset within 6.2 ps from
  -400 to +400 ps at tt and 4.7 ps at ss. These PFD figures come from hand runs of the bench's deck with the
  tool's corner headers.
- The switch pairs' crossing. The PFD's outputs crossed near mid-rail (commit df3d2d6), where both lvt pfet
  switches (and both nfet switches) of a pair are nearly off, so the switch node jumped by 130 mV (``pc``) and
  dipped by 195 mV (``nc``) at ss at every edge, and its recovery took longer than the shortest pulses. With
  the skewed output stages the pairs cross near 0.4 V and 1.3 V, the jumps fall to 35 and 90 mV, and
  ``cp_prop`` reads within 0.05 % at ss.
- The dummy node's drift within a cycle. While only one of the two pulses is on, one half of the pump still
  feeds the dummy node, which therefore moves by I t / C. At the later pulse's start the other switch node then
  shares charge with ``out`` in proportion to that drift and so to the offset. With 1 pF on ``cp_int``'s dummy node
  that is 14 mV for a 450 ps one-sided pulse at ss. 4 pF brought the worst fit at ss from 5.02 to 3.77 % and at tt
  from 2.58 to 0.95 %. What remains at ss and ff has not been traced. ``cp_prop``, which has 2 pF for 5.5 times
  the current, shows little of it, so a further cause inside ``cp_int`` is likely.

Attempts on the row, each judged with this bench (worst fit at tt, ss and ff unless stated):

1. Replica with the sinks' diode driven from an lvt nfet pair alone (DC check only, tt): the pair's tail
   starved at 0.45 V and left the replica 150 mV above ``out``, +1.8 % at 0.45 V, within 0.5 % from 0.6 V.
2. A copy of one source unit feeding the diode and the pair adding only its difference (DC within 0.5 % over
   the range at tt, ss and ff): in the PFD-driven bench at tt the fit went to +2.7, +5.6 and +6.1 %, because
   the pair followed the ripple of each cycle on C_i into the sinks' gate.
3. The 400 ns filter before the pair, 1.5 pF on the sinks' gate and a 0.5 pF replica pole: 2.41, 6.67 and
   2.66 %, against 4.47, 7.86 and 2.14 % on the first cut.
4. An exact half-size replica and an lvt pfet pair for the low end, the replica loop as it stands: 2.13, 6.46 and
   2.95 % with the earlier PFD (commit 75053ed).
5. The replica loop with the PFD's reset and output paths matched (symmetric NOR, own core clocks, faster ``b``
   nodes, output stages sized to their loads, reset delay cut from about 155 to 130 ps at tt): 1.57, 5.15 and
   2.80 % (commit df3d2d6). ``cp_prop`` fell to 1.0 to 1.6 % at tt, but its currents alone read +2.8 % at ss.
6. Skewed PFD output stages, so that each switch pair makes before it breaks: 2.58, 5.02 and 2.97 %.
   ``cp_prop`` fell to 1.1 % or less at every corner, and ``cp_int`` rose with V_int by 2.7 to 5.1 % over the
   range.
7. 2 pF on ``cp_int``'s dummy node: 1.50 and 4.01 % at tt and ss. 4 pF, kept: 0.95, 3.77 and 2.20 %. A dummy
   amplifier with twice the tail current (1 pF, attempt 5's PFD) or twice the input pair's width (4 pF) moved
   the figure at ss by under 0.2 %, and neither was kept.
8. A shorter reset (the ``a`` pull-downs at twice and the NOR and its inverter at 1.5 times the width) cut the
   later pulse at ss from 335 to 278 ps between the switch pairs' crossings, but left the dummy pfet's gate at
   85 % of the supply and the fit at 2.46 % (tt) and 6.03 % (ss), so the reset of attempt 6 stays.
9. With the offsets centred at the PFD's pins, the cells of attempt 7 read 0.89, 1.56 and 1.98 % (tt, ss, ff),
   0.91 % at ss and -40 C and 2.22 % at ff, 125 C and 1.71 V (commit ca95794). ``cp_int``'s charge does not lie
   on two lines: at ff, 125 C and 1.71 V and 1.35 V its up slope falls from 44.0 uA between 0 and 48 ps to
   38.3 uA between 194 and 393 ps, while the down slope rises from 37.4 to 39.0 uA, so the fit takes more up
   current than the far cycles give. At each end of the range one switch works in triode: the up switch at
   1.35 V, where ``pc`` sits 117 mV above ``out``, and the down switch at 0.45 V, where ``nc`` sits 64 mV below
   it (DC check at ff, 125 C and 1.71 V). The triode switch's width moved the figure at its end. Up switches of
   W 4, 2 and 1.5 gave 7.74, 2.22 and 0.00 % at 1.35 V at that crossing, and down switches of W 1, 1.5 and 2
   (with W 1.5 up) gave 1.58, 1.45 and 1.25 % at 0.45 V at ss. Up switches of W 1.5 and down switches of W 2,
   with the replica's halves, were kept (table above). The gates on ``up`` and ``upb`` shrink by 5 % and those
   on ``dn`` and ``dnb`` grow by about 20 %, which moved ``cp_prop``'s figure by up to 0.2 %. The currents alone
   of ``cp_int`` moved the other way at the hot end (-1.85 to -3.04 % at ff, 125 C and 1.71 V, -0.97 to -1.32 %
   at ss, both at 1.35 V), so the sizes balance the cycles near zero against the long pulses and do not remove
   the cause, which is still not traced. The narrower up switch also leaves the source less headroom at the low
   supply: in the DC check at ff, 125 C and 1.71 V the up current at 1.35 V falls from 39.03 to 38.15 uA, and
   the replica loop leaves the two currents 0.90 % apart there, against 0.04 % before (0.82 % at 0.45 V, 0.97 %
   before). At tt, ss, ff and ss and -40 C the DC check keeps them within 0.54 %. The model bench meets its rows
   on these cells as before (``signoff sim``, model from schematic fits, 13 to 14 min of CPU a corner, ss at
   487eb70, tt and ff at 6d67175 with the same cells). The spur figures are bounds.

   ==================================== ======== ======== ========
   Model figure                               tt       ss       ff
   ==================================== ======== ======== ========
   cold start (us)                          6.52     6.52     6.11
   hop (us)                                 2.73     2.81     2.48
   bandwidth (MHz)                         2.078    1.669    1.940
   phase margin (deg)                       58.8     59.6     55.8
   worst spur, bound below (dBc)          -49.85   -51.41   -51.06
   ``model_phase_err_ps``                   +5.3    +15.5     +1.1
   ==================================== ======== ======== ========

   The budget bench on the same cells (a5dbc6a, 3.3 min of CPU a corner) reads 0.472 ps of random jitter at tt
   and 0.622 ps at ss, and at tt the pumps' in-band share is -104.3 dBc/Hz in a total of -102.6 dBc/Hz, as
   before. The sweeps were hand runs of the sign-off's own decks with the cell edited, and the kept cell was then
   run through ``signoff sim``.

DAC against code 0
------------------

The ``dac`` bench runs six copies of the loop's drive of ``cp_prop`` side by side. Each copy has its own bias,
reference buffer (a square through 50 ohm, 100 ps edges), PFD, ``cp_int`` with V_int held at 0.9 V, ``ck_fb``
from a kit buffer aligned to ``ck_ref``, kit buffers on the code and the loop level's wire loads, and V_prop is
held at V_cm by a source. A twin holds code 0, and the others hold +63, the sign alone, -1, -32 and -63, each
from the operating point. The twin's charge is taken from each copy's cycle by cycle, because a picosecond of
drift in the reference buffer's edge moves the proportional pump's charge by about 0.2 fC (ten LSB). The mean
over the fourth to the seventh cycle is each code's charge. The LSB is that of codes 0 to +63, and each
sinking code's error is its charge in LSB less its expected -k. Row ``dac_sign_charge`` holds the worst of
|error| less 5 % of k to 0.5 LSB. A run takes 2.8 to 3.5 minutes of CPU.

The figures below are errors in LSB from ``signoff sim signoff/nukspur.toml dac`` (schematic) on the cell of
7dd635d, and on the cell of 082e351 before the fix below, where the crossings were not run.

=================== ========== ======== ======== ======== ======== ============ ==============
Corner              LSB (fC)   sign     -1       -32      -63      row (LSB)    082e351 row
=================== ========== ======== ======== ======== ======== ============ ==============
tt                  0.02049    +0.15    +0.09    -1.21    -1.92    0.147        29.0
ss                  0.02375    -0.15    -0.21    -1.38    -1.90    0.157        19.3
ff                  0.01822    +0.35    +0.30    -0.62    -1.00    0.345        31.2
ss, -40 C           0.02193    -0.01    -0.01    -0.54    -0.96    0.006
ff, 125 C, 1.71 V   0.01992    -0.04    -0.07    -0.83    -1.17    0.037
=================== ========== ======== ======== ======== ======== ============ ==============

Codes -32 and -63 read 1.5 to 4.3 % over their magnitude at every corner. Part of that is the sourcing side's
own bow, since code +32 read 32.8 LSB at tt in a hand run of the bench's deck on an intermediate cell.

Design failures
---------------

V/R pass device in triode
   The first reference forced vdd/3 across R_b below an nfet pass device whose drain was the pfet diode on
   ``vbp_cp``. The pfet diode takes 1.19 V at 10 uA, so the pass device had 30 mV across it and its gate sat at
   1.65 V, out of the amplifier's range at the slow corner. R_b now takes vdd/6 through an lvt pass device, and
   the amplifier has a pfet input pair.

Dummy amplifier starved at low outputs
   With regular devices the dummy amplifier's input pair had no tail headroom below about 0.7 V and its pfet
   loads none above 1 V. Its pair and loads are now lvt and twice as wide, with twice the tail current. The
   dummy node still sits 45 mV (``cp_int``) and 62 mV (``cp_prop``) above a 0.45 V output, at typical, in the
   DC check of the two pumps with both switches off.

Static currents read during bias recovery
   The first pump bench read the currents 40 ns after switching, while the bias lines were still recovering from
   the dummy node reaching a rail, and showed 3.6 % more mismatch than at DC. The bench now holds each state for
   0.4 us.

DAC code 1 delivered no charge
   The DAC's pfet steering switches were regular devices, whose threshold is close to 1 V, so at 0.9 V they
   passed 63 nA only after their node had moved, and the pulse charge went into that node. They are now lvt
   devices. Code 1 still delivered nothing after a code of 0, because the mirrors were in cut-off and needed
   over 200 ns to reach 63 nA. The standing 1 uA fixed that.

DAC bit 5 short by 18 %
   The unit devices are in weak inversion, so the drop across a shared-size source switch cut the 2 uA bit by
   18 %. The switches now scale with the bit.

DAC sign added charge of its own
   The sign alone read +29, +19 and +31 LSB against code 0 at tt, ss and ff in the ``dac`` bench, and every
   sinking code was off by as much. The sign latch's clocked inverter hung on ``ck_ref`` with a channel that
   follows the stored bit, so ``ck_ref`` rose 1.6 ps earlier with the sign set and the proportional pump's up
   pulse gave 0.46 fC more at tt. The sign also chose which mirror output sat on the pulse switches, and the
   magnitude latches' pass devices kicked the units at each closing into the mirror the sign had chosen.
   ``ck_ref`` now drives one inverter with a fixed load, the sign steers the current between two diodes while
   both outputs stay on their pulse switches, and each bit drives its switch through two inverters.

Comparator offset from kickback on the tap
   The comparator showed 4 mV of hysteresis and lost its decisions at codes 32 and 56. The tail edge kicked the
   ladder node (20 k, tens of fF) by tens of millivolts, and the hold latch loaded the two latch nodes unequally.
   The tap now has 2 pF and the latch nodes drive equal inverters.

Start-up held in a low state at ff
   At ff and -40 C the first start-up device, which tied pb to nb, stayed on after the supply ramp and held the
   core at a quarter of its current (``vbn_cml`` at 23 uA), while the vcm amplifier could then sink only 9 uA.
   The kick device now pulls pb to vss, the pull-up is weaker (L = 20) and the sense device wider (W = 4). All
   three corners start within 900 ns of the start of the 1 us ramp.

Comparator slow at ss, low inputs
   At ss and 125 C, with both inputs near 0.53 V, one latch node falls only to 0.4 V in the 5 ns evaluation
   phase, because the lvt input pair carries little current at that common mode. The decision is still read
   correctly from the inverter threshold, but the bench's ramp (6 mV either side of the released preset)
   never crossed the threshold at any code, and no offset was read. A wider input pair and tail and a wider
   ramp are the next steps. This is open.

Fine threshold switches starved at mid-range
   The first fine threshold was a resistor string in the ladder's output pair, with ``ref`` inside it
   and binary-weighted transmission gates shorting the segments. At a 0.9 V tap neither switch device had enough
   gate drive, and with gates of 4 and 8 um the steps at ladder code 32 fell to 0.17 mV and one of them went
   negative. The R-2R ladders above carry no switch in series with a signal.

Replica amplifier followed the cycle ripple
   Each PFD cycle steps V_int by up to 5 mV on C_i. With ``out`` wired straight to the replica amplifier, the
   step reached the sinks' gate within the cycle and cut the down current by 5 % at 1.35 V at tt. ``out`` now
   reaches the amplifier through 200 k and 2 pF.

Replica amplifier off at the low end when cold
   At ff and -40 C the lvt nfet pair carried almost nothing at 0.45 V and the replica settled 32 mV above
   ``out``. An lvt pfet pair now covers the low end.

Switch pairs off together at the crossing
   The PFD drove each switch pair with complementary edges that crossed near mid-rail, where the lvt pfet
   switches see about 0.2 V of gate drive from a 1.11 V switch node at ss, and the nfet switches 0.25 V. Both
   switches of a pair were then nearly off for tens of picoseconds, the source charged ``pc`` by 130 mV and the
   sink pulled ``nc`` down by 195 mV, and each node took 300 to 400 ps to return, which the fit reads as current
   on the side whose pulse grows. The PFD's last stages are now skewed so that each pair makes before it breaks.

Dummy node left behind within a cycle
   The dummy amplifier returns the dummy node over several cycles, and during a one-sided pulse the node moves
   by I t / C. With 1 pF on ``cp_int`` it sat 1 to 22 mV above ``out`` 1.5 ns after the reference edges of the
   bench at ss (0.9 V), in step with the offset, and still 5.6 to 11.9 mV above it at the next cycle's start.
   The switch nodes share that difference with ``out`` at the next switching.
   The capacitor is now 4 pF, which brought the fit at ss from 5.0 to 3.8 %.

Not yet done
------------

- ``pump_mismatch_fast_hot`` is missed by ``cp_prop`` (2.16 % at 1.35 V on the cell of 7dd635d). ``pump_mismatch`` is met at every
  corner only through attempt 9's switch sizes, which trade the cycles near zero against the long pulses. The
  dynamic cause in ``cp_int`` was not traced.
- The loop bench has not run on attempt 9's cells. The model and budget benches have (attempt 9). On the
  ``cp_prop`` of 7dd635d the model bench has run, and the loop, budget and bias benches have not.
- Each PFD cycle's charge depended on the cycle before by a few percent in the earlier runs (opposite order of
  the offsets, by hand). The dummy node's slow return is one path of that memory. The order test was not
  repeated on the present cells.
- No mismatch runs, so the comparator's offset below is the systematic part only.
- A code step kicks the DAC units' common gate: one copy stepped from 0 to +63 moved it by 24 mV, and the charge
  of the sign alone after a step from +63 had not settled after 11 cycles (earlier cell, a version of the
  ``dac`` bench that stepped one copy through the codes). The ``dac`` bench holds each code from the operating
  point, and the model takes each code's settled charge.
- The crossings of corners (slow and cold, fast and hot at low supply) were run for the pump and ``dac`` benches
  alone.
- The filter bench's ramp rows have no result at ss, because the preset there is about 10 mV low.
