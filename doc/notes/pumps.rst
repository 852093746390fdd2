Bias, pumps and loop filter
===========================

These notes cover ``bias``, ``cp_int``, ``cp_prop`` and ``lf``. Every figure below comes from the schematic
(kit devices with junction areas, stated wire capacitors in the benches) and names the bench that made it.
Mismatch was not simulated.

Bias
----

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
capacitor on it (1 pF and 2 pF) takes the steered charge of one cycle. The amplifier only has to return the
average, which is zero in lock.

Note that a pulse of more than a few nanoseconds drives the dummy node to a rail. The bias lines then need
about 0.3 us to recover from the gate coupling of the large source devices, and the next switching event shares
the charge of the common node. This only happens during acquisition.

Cancellation DAC
----------------

The DAC in ``cp_prop`` is a binary nfet array of units (W=0.42 L=4, 67.6 nA) whose bias diode is 148 units fed
by a copy of the reference diode, so the DAC also scales as vdd/R_b. Each bit has a source switch sized with its
weight. The summed current runs through a pfet mirror, which gives a sourcing copy, and through a second nfet
mirror, which gives a sinking copy. A standing 1 uA runs through both mirrors and is taken out again at each
output, so that a small code does not wait for a mirror to leave cut-off.

The sign selects one of the two copies and sends the other to the dummy node. A pulse-gated switch pair then
sends the selected copy to ``out`` while ``dac_pulse`` is high. The same pulse switches toggle on every cycle
whatever the sign, so their injected charge does not depend on the code.

The code is latched while ``ck_ref`` is low. The magnitude bits are held on the switch gates by single nfet pass
devices, and the sign by a clocked inverter followed by an inverter. The logic writes the code after the rising
edge of ``ck_ref``, so the DAC pulse that follows the next rising edge uses it, and the code cannot change
inside a pulse. The hold is dynamic and lasts 5 ns.

Loop filter
-----------

C_i is 3.3 pF and C_p 1.2 pF of cap_mim_m3_1, and R_p is one 20 k res_high_po unit (W 1.41, L 85.64) that also
sets the geometry of R_b.

The preset voltage comes from an R-2R ladder of 40 k res_high_po units. Each leg is driven to vdd or vss by two
inverters, and a 2R pair from the output to each rail maps code n to vdd/4 + n vdd/128 (0.45 to 1.34 V at
1.8 V, 14.1 mV a step) with a 20 k source resistance. A tapped string with an 8 x 8 selection tree needs over
150 transistors with its decoders. The ladder needs 24. The tap has 2 pF of MIM, because the comparator's tail
edge otherwise kicked the bare ladder node by tens of millivolts. ``preset`` connects ``vint`` to the tap
through a transmission gate.

The comparator is a StrongARM latch with an lvt input pair, so that it still decides at 0.45 V, followed by two
inverters and a NOR latch that holds ``vcmp`` for the whole cycle. ``vcmp`` is high when ``vint`` is above the
tap, and it changes shortly after the rising edge of ``ck_cmp``.

Transistor counts
-----------------

======== ============= ===============================================================
Cell     Transistors   Parts
======== ============= ===============================================================
bias     25            beta multiplier 4, start-up 3, CML reference 2, V/R 9, vcm 7
cp_int   11            sources 2, switches 4, dummy amplifier 5
cp_prop  59            pump 11, latches 16, DAC array 14, mirrors 10, steering 8
lf       51            ladder drivers 24, preset 4, comparator 11, output inverters 4, latch 8
======== ============= ===============================================================

Results
-------

The bias bench ramps vdd from zero over 1 us, reads one copy of each reference device (drains held at 0.6 V
for ``vbn_cml`` and 0.9 V for the pump references) and loads ``vcm`` with the real filter. The pump bench holds
each output at 0.45, 0.9 and 1.35 V and switches up and dn on for 0.4 us each through kit inverters, then
drives both pumps into the real filter with matched 300 ps up and dn pulses every 10 ns. The DAC bench holds
each code for six reference cycles and integrates the current into ``vprop`` over the last four pulses. The
filter bench presets ``vint`` to codes 8, 32 and 56, then ramps it past the tap at about 0.1 mV a comparator
cycle, up and then down. That step is the resolution of the offset figures.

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
preset at code 8 (V)                            lf       0.5646   0.5304   no run
preset at code 32 (V)                           lf       0.8946   0.8434   no run
preset at code 56 (V)                           lf       1.2316   1.1642   no run
preset error at code 32 (mV)                    lf        -5.43   -11.59   no run
comparator offset at code 8 (mV)                lf        -0.24  no flip   no run
comparator offset at code 32 (mV)               lf         0.32  no flip   no run
comparator offset at code 56 (mV)               lf         0.47  no flip   no run
comparator up minus down crossing, code 8 (mV)  lf         0.14  no flip   no run
comparator up minus down crossing, code 32 (mV) lf        -3.39  no flip   no run
comparator up minus down crossing, code 56 (mV) lf         0.08  no flip   no run
filter power (uW)                               lf           59       46   no run
=============================================== ====== ======== ======== ========

I_p R_p follows vdd alone. Divided by vdd, the 22 x copy current times R_p reads 2.458 V/V at tt, 2.472 at ss
and 2.451 at ff, a spread of 0.8 % while R_p moves by 36 %. The DAC LSB scales with the pump current (0.049 to
0.078 fC), and the LSB times R_p (1.25, 1.17 and 1.31 fC k) follows vdd within 2 %. The charge at code 0
(-0.05 to -0.23 fC a pulse) is the injection of the pulse switches, which toggle in every cycle. At ss the mismatch of
``cp_prop`` reaches -6.1 % at 1.35 V, which is outside the few percent aimed at. At the other corners and
voltages both pumps stay within 5 %.

The pump and DAC runs were made before the start-up change below. They start from the DC operating point,
which had the bias in its normal state at every corner, and the change does not move that state.

At ss the comparator made no decision change over the ramp at any code, and the ff run of the filter bench
stopped without results. Neither is resolved yet (see below).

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

Not yet done
------------

- No mismatch runs, so the comparator's offset below is the systematic part only.
- The settling of a DAC code step after a code change was not measured. The benches hold each code for six
  cycles.
- The crossings of corners (slow and cold, fast and hot at low supply) were not run.
- The filter bench has no result at ss or ff, and the ff run stopped without a message in its log.
