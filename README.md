# nukspur

nukspur is a fractional-N receive-clock PLL for a four-lane SerDes receiver in SKY130 (sky130A), 1.8 V ±5 %,
−40 to 125 °C. An LC oscillator runs from 4.60 to 4.80 GHz, a CML divide-by-two gives four quadrature phases at
2.30 to 2.40 GHz, and a dual-path charge-pump loop locks it to a 100 MHz reference. The proportional pump carries a
signed current DAC that cancels the fundamental fractional spur which the reference buffer's current puts on the
oscillator's shared supply rail. The pattern is A·sin(2πφR,frac + θ) once a reference cycle, after *Canceling
Fundamental Fractional Spurs Due to Self-Interference in a Digital Phase-Locked Loop* (Sections III-B and IV).

```
 ref_in --> refbuf --ck_ref--+--> pfd --up/dn--+--> cp_int ----------> V_int --+
            (vdd_osc)        |    ^            +--> cp_prop + DAC --> V_prop -+--> vco + coil (vdd_osc)
                             |    |                     ^ dac[6:0]              |  tp/tn
                             |    |                     |                       v
                             +----|---> logic: pattern (phi_R,frac, sine, A, theta)   qdiv --> I, IB, Q, QB
                                  |            MASH 1-1 <-- ck_fb                 |    |
                                  |              | mod[3:0]                       |    +--> divcnt and a 2/3 twin (on Q)
                                  +------ ck_fb -+-- chain: div23_cml, 3 x div23_tspc <--+ and a counter twin (on I)
```

Every block is built as transistors, and the IP (`levels/nukspur.spice`) is the closed loop and a clock spine
that carries the four phases to four lane taps. The quadrature divider is drawn in Magic, judged alone on its
extraction, and simulated from its extraction in every bench of the loop. The 2/3 chain's first cell has its own
modulus loop, the MASH runs on the falling edge of `ck_fb` with a whole-word second-stage dither in lock, and the
loop bench judges the settling run only where 20 cycles with every block on transistors agree with it, at tt, ss
and ff. The band search's counter `divcnt` counts the Q phase while the macro's `cnt_en_l` is high, and its bits
reach the logic on `ck_cnt` and `cnt_low0` to `cnt_low4`. The whole logic (registers, sequencer with a phase-aligned
close, band search, lock detection, sign-LMS with a dead band and the hop rescale) runs around a real-number model
of the loop, fitted to the transistor blocks at each corner, whose spur figures are lines resolved above their noise
floor or bounds. The jitter budget (`nukspur/budget.py`, bench `budget`) turns `.noise` and the oscillator's
simulated impulse sensitivity into random-jitter estimates at every corner and takes the MASH's term from the
logic's own MASH. The bias starts from power-up in its own bench, the pumps are benched over the control range with
the PFD, the pumps, the chain, the band search's counter and the reference buffer are also judged at the crossings
of the range, and the spacing meter reads the lane taps in a 20-sample mismatch bench. The logic goes through the
stock OpenROAD flow on sky130hd in the sign-off's `flow` bench, where it routes clean and meets hold but misses
setup at the slow corner. Its final netlist passes the logic bench's 13 cases in a functional gate-level run. What
is not met stands in `signoff/pending`.

## Results

Every figure below comes from one clean-clone `.ci/run` of commit b600089 (`signoff run signoff/nukspur.toml`),
read from its report and its benches' logs, at the corners of the locked limits: tt (1.8 V, 27 °C), ss (1.71 V,
125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, low), and at the crossings where a row names one.
That run stopped at ss in the model bench and in the loop bench's agreement, on a chain deck that ended before
`ck_fb` fell. Commit cd30dc7 runs that deck to 26 ns, and the ss figures of those two benches come from
`signoff sim` of cd30dc7 (marked †). Every other row that failed in that run stands in `signoff/pending`.
Figures marked ‡ come from `signoff sim` of 7dd635d, whose `cp_prop` no longer lets the DAC's sign add charge of its
own: the pump and DAC benches, and the model's spur and one-LSB figures. The same model runs read the bandwidth,
phase margin, cold start and hop within 0.01 MHz, 0.1 deg and 0.01 µs of the rows below.
Schematic means the hand-written cells with junction areas and stated wire loads; every bench of the loop
simulates the drawn divider from its extraction. Model means the real-number model with its blocks fitted on the
schematics at the corner. Random jitter is an estimate from `.noise` device noise and the oscillator's simulated
impulse sensitivity.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency reached (GHz) | ≤ 4.60 | 4.207 | 3.990 | 4.443 | osc, schematic |
| Highest frequency reached (GHz) | ≥ 4.80 | 5.413 | 5.221 | 5.587 | osc, schematic |
| Least band overlap (share of a step) | ≥ 0.3334 | 0.776 | 0.393 | 0.898 | osc, schematic |
| Least reach either side of 0.9 V (share of a step) | ≥ 0.6 (own row) | 0.877 | 0.624 | 0.897 | osc, schematic |
| Phase error held, last 128 cycles (ps) | ≤ 20 | 1.46 | 9.47 | 4.98 | loop, settling run agreed by transistors |
| Frequency error, last 128 cycles (ppm) | ≤ 10 | 0.31 | 0.57 | 0.11 | loop, settling run agreed by transistors |
| Largest transistor edge from the settling run's, 20 cycles (ps) | ≤ 10 (bench) | 6.21 | 5.51 | 4.51 | loop, transistors against settling run |
| Transistor periods counted wrong, of 21 | 0 (own row) | 0 | 0 | 0 | loop, transistors |
| V_int moves with the PFD's summed error | 1 (own row) | 1 | 1 | 1 | loop, transistors |
| Model against transistors after the step (% of 50 ps) | ≤ 20 | 13.43 | 5.39 † | 10.49 | loop, model against transistors |
| Loop and spine power (mW) | ≤ 90 at tt | 39.52 | 33.42 | 46.32 | loop, transistors, and spine run |
| Closed-loop bandwidth (MHz) | 1.4 to 2.6 | 2.196 | 1.765 † | 2.036 | model |
| Phase margin (deg) | ≥ 55 | 58.13 | 59.17 † | 55.78 | model |
| Cold start to lock, 10 ppm and 20 ps (µs) | ≤ 10 | 6.60 | 6.76 † | 6.11 | model |
| Hop relock with stored codes (µs) | ≤ 3 | fails on the preset path as built; 2.81 on a one-pole preset | fails on the preset path as built; 2.89 † on a one-pole preset | at the limit on the preset path as built; 2.48 on a one-pole preset | model, with a one-pole 63 ns preset that the circuit does not have |
| Worst spur after calibration (dBc) | ≤ −42 (−45 stretch) | < −49.49 (bound) ‡ | < −50.98 (bound) ‡ | < −50.72 (bound) ‡ | model |
| One DAC LSB alone at f_REF/64 (dBc) | | −63.19 ‡ | −60.16 ‡ | −67.54 ‡ | model |
| Random jitter, 10 kHz to 50 MHz (ps rms) | ≤ 1.5 (1.2 stretch) | 0.474 | 0.624 | 0.351 | budget (estimate) |
| Random and MASH jitter (ps rms) | ≤ 1.5 (stretch) | 6.06 | 4.35 | 6.22 | budget (estimate) |
| In-band phase noise, 10 kHz to 1 MHz (dBc/Hz) | | −102.8 | −99.8 | −105.1 | budget (estimate) |
| Spacing error at the lane taps, nominal (ps) | ≤ 3 | 0.32 | 0.92 | 0.20 | quad, extracted divider, schematic spine |
| Duty error at the lane taps, nominal (%) | ≤ 2 | 0.94 | 0.91 | 0.93 | quad, extracted divider, schematic spine |
| Spacing error, 20 mismatch samples (ps) | ≤ 3 (mean + 3σ) | 14.71 (4.69 to 12.97) | | | quad, extracted divider, schematic spine |
| Duty error, the same samples (%) | ≤ 2 (mean + 3σ) | 4.35 (1.79 to 3.82) | | | quad, extracted divider, schematic spine |
| Logic flow: violations, setup and hold slack (ns) | 0, ≥ 0, ≥ 0 | 0, −2.305, 0.108 | | | flow, slow and fast Liberty |
| Pumps' mismatch over V_int with the PFD (%) | ≤ 1.5 (own row) | 0.62 ‡ | 1.16 ‡ | 1.36 ‡ | pump, schematic |
| DAC sign's own charge, worst of the sign alone and codes −1, −32, −63 (LSB) | ≤ 0.5 (own row) | 0.147 ‡ | 0.157 ‡ | 0.345 ‡ | dac, schematic |
| Buffer's falling-edge rail charge (share of rising) | ≤ 0.35 (own row) | 0.011 | 0.003 | 0.021 | refbuf, schematic |
| Chain periods counted wrong, of 21 at 4.8 GHz | 0 (own row) | 0 | 0 | 0 | chain, schematic |
| Chain slack on the first cell's modulus input (ps) | ≥ 0 (own row) | 147 | 50 | 206 | chain, schematic |
| Band search counter, counts off the tank's grid | 0 (own row) | 0 | 0 | 0 | divcnt, schematic on the divider's extraction |
| Comparator hysteresis, codes 8, 32, 56 (mV) | ≤ 0.83 (own row) | 3.38 | no crossing | 0.09 | lf, schematic |
| Comparator offset, the same codes (mV) | ≤ 3.3 (own row) | 0.50 | no crossing | 0.69 | lf, schematic |
| Bias start, supply at 95 % to CML current within 1 % (ns) | ≤ 500 (own row) | 208 | 325 | 192 | bias, schematic |
| Logic bench cases failed | 0 | 0 | | | logic, model at tt |
| Logic outputs unknown after reset | 0 | 0 | | | reset, Icarus |

At the crossings of the range (same run) the chain counts every ratio with 7.8 ps of slack at ss and −40 °C and
172 ps at ff, 125 °C and 1.71 V, the counter counts right at both, the reference buffer's fall share reads 0.010
and 0.018, and the bias starts in 215 and 415 ns. The pumps read 1.13 % and 2.16 % ‡, the second a miss in
`cp_prop`, and the DAC's row reads 0.006 and 0.037 LSB ‡. The comparator gives no crossing at some codes at ss and
−40 °C, and at ff, 125 °C and 1.71 V its offset reads 0.75 mV and its hysteresis 3.05 mV, a miss. With the passives
against the transistors, the chain stops dividing as asked at ss, 125 °C and 1.71 V with resistors and capacitors
low: its bench counts 8 of 21 periods one short, with −169 ps of slack (schematic, decks of `signoff sim` at commit
c28ebea with the kit's resistor and capacitor files swapped), so the loop can't lock there. That case is a listed
miss, and no row of the sign-off runs it. In band at tt the total is −102.8 dBc/Hz.

What is not met, each with its reason in `signoff/pending`:

- **Quadrature spacing and duty over the mismatch samples**, 14.71 ps and 4.35 % as mean + 3σ. Every sample
  now solves its operating point. Mismatch in the spine's near-minimum stages, at the lane taps and in the common
  path, causes most of it; the divider alone gives 0.8 to 2.7 ps.
- **The loop filter's comparator**: at ss it gives no crossing at any of the three codes, and at ss and −40 °C
  its latch does not evaluate at the ladder's low end. At tt and at ff, 125 °C and 1.71 V it reads over 3 mV of
  apparent hysteresis at one code, a band in which the bit seems not to be monotonic in V_int.
- **Pump mismatch at ff, 125 °C and 1.71 V**, 2.16 % ‡ in `cp_prop` at 1.35 V. The row is met at tt, ss and ff
  after a ninth attempt on `cp_int`'s switches.
- **Hop relock on the preset path as built.** The model's figures (2.81, 2.89 and 2.48 µs) take a one-pole 63 ns
  preset. The sequencer presets V_int for 20 cycles through the ladder, with `cp_int`'s filter and the comparator's
  reference capacitor behind it, and on that path the hop fails the 3 µs limit at tt and ss and stands at the
  limit at ff.
- **The chain at ss, 125 °C and 1.71 V with resistors and capacitors low**, where it counts 8 of 21 periods one
  short (−169 ps of slack).
- **The lock window's width on the flow's cells.** D times at 0.95 ns at tt_025C_1v80, 1.44 to 1.48 ns at
  ss_n40C_1v76 and 0.63 to 0.66 ns at ff on the cells alone (`flow/delay_line.tcl`, commit c28ebea), not in a band,
  and the window on the routed netlist is not timed by any bench.
- **Total jitter** with the MASH's quantization, 4.4 to 6.2 ps against the 1.5 ps stretch row.
- **Logic setup** at the slow corner, −2.305 ns, on output paths timed from the `ck_ref` tree's latency, which
  clock tree synthesis balances against the lock detector's delay line. The flow routes with no violation and
  meets hold.

Calibration is no worse than the DAC off on any channel at any corner: each calibrated record is paired with a
repeat that withholds the DAC's charge from the record stage on, and `spur_cal_excess_db` reads 0.00 at tt, ss
and ff, where the LMS leaves A at 0 on every channel with the fitted coupling. Every printed spur figure is a line
resolved 10 dB above its floor or a marked bound; the worst channels stay bounds near −50 dBc, so the −60 dBc aim
is not shown, and the MASH's own lines stay above the −55 dBc aim.

The lock plot (`doc/plots/lock.png`, drawn by `scripts/plot_lock.py` from the tt loop folder of the run of
b600089) shows the settling run and the transistor cycles on one time axis, and `doc/plots/phase_noise_tt.png`
(`scripts/plot_phase_noise.py`, from that run's tt budget folder) the phase noise by source.

## Logic on the gate netlist

The logic bench also runs on the flow's final netlist (`make logic-gates NETLIST=.../6_final.v`). This is a
functional gate-level run without timing. The kit's cells are modelled from the functions in the typical Liberty
(Yosys `read_liberty`), and every cell switches in zero time except those of the lock detector's two delay lines,
which make the phase window and carry the RTL's 125 ps a stage. Clock tree synthesis drops the buffers of the
`ck_ref` line and splits its last stage, so each inverter left there takes the whole stage.

The netlist keeps only its ports, so the testbench changes in this mode only where the RTL run reads internal
state:

- A and θ are read through the register port (AMP, THETA) in the half cycle before the edge at which the RTL
  run reads them.
- An RTL twin of the logic listens to the same inputs. The bench prints `twin_cycles_differ`, the reference
  cycles in which any output of the netlist, `reg_rdata` included, differs from the twin's.
- The phase reload case writes A = 63 and θ = 0 after the relock and withholds the DAC's charge from the model
  for its 2,000 cycles. A cycle counts as equal where the netlist's DAC code and modulus match the twin's and
  the twin's pattern phase equals its MASH phase. A and θ are then written back.

Those writes change the loop's later history, so the LMS figures of the two runs differ by a few LSB while both
pass.

| Run (logic bench, model at tt) | Cases | Failures | `twin_cycles_differ` | CPU |
|---|---|---|---|---|
| RTL, `signoff sim` of 54f60ca | 13 | 0 | | 354 s |
| Final netlist of the flow run of d9ef151, `make logic-gates` of 54f60ca | 13 | 0 | 0 | 2,659 s |

No case fails on the gates that passes on the RTL. Nothing here checks the netlist's timing, which the flow bench
judges with its own slack rows.

## Drawn divider

The quadrature divider is drawn by `layout/qdiv.tcl`, a Magic script that places the kit's device generators and
wires them by hand: latch Q mirrors latch I about the cell's centre, the four CML-to-CMOS converters sit beside
their latch nodes, and the four outputs and the clock inputs run on equal tracks. `signoff/qdiv.toml` (kind
analog) judges the extraction alone with `benches/qdiv.sp`, which drives it at 4.60 and 4.80 GHz with the smallest
tank swing (0.382 V peak differential, ss) through 150 ohm per side, all four outputs loaded by 10 fF. The
extracted latch nodes carry about 36 fF of wiring against the 3 fF once estimated, so the converters' first two
stages were made four and three times wider and their coupling capacitors 8 um square. At ss and −40 °C with the
bias's 66 uA the extraction then gave no output edges, because the self-biased first inverter had about 0.1 V of
overdrive, so the converters' devices are lvt and the latch tails eight units of the bias diode. That raised the
divider's current from 2.60 to 3.40 mA at tt (schematic, 4.18 mA extracted). The crossing rows state the bias's
current there as 66 and 136 uA, from the bias before its redesign, which now gives 65.1 and 151.8 uA. The loop's
benches simulate the extraction.

| Figure (`.ci/run` of commit 63ff54f, `signoff/qdiv.toml`, extracted) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Quadrature error, worse of 4.60 and 4.80 GHz (ps) | ≤ 1.0 | 0.429 | 0.575 | 0.371 |
| Same at ss, −40 °C, 66 uA, and at ff, 125 °C, 1.71 V, 136 uA (ps) | ≤ 1.0 | | 0.806 | 0.230 |
| Area (um²), extracted wiring (fF) | | 25,958, 616 | | |

DRC, LVS (65 devices, 9 ports) and extraction are clean. The planted fault `tests/faults/qdiv_wire.patch` runs
output i on 45 um of extra metal and is caught (quadrature 3.08 to 5.84 ps in the same run). The layout plot is
`doc/plots/qdiv_layout.png`.

## How the loop is judged

The whole loop on transistors (about 870 devices with the kit buffers) costs 20 to 35 ms of CPU a time point at
T_VCO/40, so a 3 us settling run would take hours a corner. The lock rows therefore take the two-run form, and each
figure names its run. One command bench (`benches/loop.py`) makes both runs at the corner:

1. **Bias and preset.** The bias alone is solved at the corner, and every run holds its 22 nodes there at t = 0,
   since gmin stepping fails on the whole loop. The bias is also started alone from a 10 ns supply ramp, and the
   bench prints the largest difference between the held values and that started state (`bias_held_err_mv`). A
   search on the transistor oscillator (30 fF on each phase in place of the spine and the chain) finds the band
   and V_int at the channel, FCW = 47 + 1/64. A 1.1 ns run of the whole loop at that preset with
   device bypass, started from the search's last run's tank, oscillator and divider nodes, gives every node a
   starting guess (`.nodeset`), from which each transistor run solves its own operating point with bypass off.
2. **Transistor run, open first.** The whole loop on transistors starts from the search's preset with the pumps
   off and the reference's edges at 2 ns + k·10 ns and the logic's reset released at 1.6 ns, while four steps of
   the search's deck give K_vi and K_vp, and four 150 ns runs of the same oscillator step V_int by -50 mV, V_prop
   by -100 mV, both, and neither at 40 ns. At
   23 ns the run writes its table, which gives its own tank's frequency over one reference period (13 to 23 ns),
   and waits. The bench's trim switch then sets V_int for 1 ns to the value that puts that tank on the channel
   through K_vi, as the `.ic` set the preset at the start. At 45 ns the run writes its table again, which gives
   the tank's frequency over two whole periods (25 to 45 ns) and every feedback edge of the transistor chain, and
   goes on. Every window holds whole reference periods, because the reference buffer's kicks move the tank's
   frequency within each period.
3. **Placement.** The settling run's oscillator is an XSPICE oscillator at the transistor tank's frequency, with
   an initial phase that puts its edges on the transistor chain's. Its frequency is linear in V_int and V_prop with
   their cross term, with the gains and the cross term of the step runs, and each control takes the step runs' slow
   share (10 to 13 %) through a lag of their time constant (about 19 ns), since the varactors' gates follow their
   bias taps. The counting
   chain inside the logic's co-simulation launches its first edges on the transistor chain's own edge times, then
   counts 16 + `mod`; it drives `ck_fb` through the transistor chain's own kit buffer and holds each pulse for the
   transistor chain's width, read from the open table, and the logic is clocked by the `ck_fb` that the loop sees,
   as on transistors. Every run moves the reference once, just after its fall near 87 ns: the next rise comes late
   by a shift below one period, so one period stretches and none is cut short. Fitted open runs repeat until their
   feedback edges sit within 1 ps of the transistor's, their pulses within 5 ps of its width, and the reference
   leads the feedback edge by 50 ps ±5 ps at the close. The transistor run stops at the move, reads the shift from a file and goes on, so it never waits
   when the placement is done first.
4. **Settling run and transistor cycles, side by side.** Both close on the reference source's rise nearest
   115 ns (`ck_ref`'s fall, as the buffer inverts), once the FCW handshake has landed (about 102 ns), so that the
   PFD leaves reset half a period from any rising edge of `ck_ref`.
   The settling run (transistor reference buffer, PFD, pumps with the DAC, filter, bias and kit buffers; fitted
   oscillator and dividers) runs 3.2 us, and its last 128 cycles, whole periods of the channel's MASH pattern,
   give the phase (mean), the frequency (least-squares slope, with its standard error) and the line at f_SC
   (`nukspur.lock`). The transistor run, every block on transistors, runs 20 reference cycles past the close.
   The clock spine is left out of it, since it raised the CPU of each time point by two thirds, and each phase
   carries the spine's first stage as a load. A third run beside them drives the drawn divider and the spine at
   the channel frequency and reads the spine's own supply current, and `power_mw` is the transistor loop's power
   in lock plus the spine's.
5. **Agreement.** `phase_err_ps` and `freq_err_ppm` are printed only where every transistor period counts the
   ratio the logic gave for it, equals the settling run's on the same cycle, and each transistor feedback edge lies
   within 10 ps of the settling run's (a fifth of the 50 ps step). Otherwise they are printed as
   `settle_phase_err_ps` and `settle_freq_err_ppm`, which no row reads.
6. **Model.** Beside the two runs, the bench fits the model's blocks at the corner (`nukspur/blocks.py`, as the
   `model` bench does) and runs the model from the transistor loop's band, V_int, tank frequency and gains. Its
   open-loop residue (PFD error less the MASH's accumulated phase from the MASH's first period) is placed on the
   transistor's at the cycle before the close, and its pumps turn on at the same cycle of the MASH. The model reads
   the reference buffer's own edges after the move, with the buffer's delay, from a run of the buffer alone, takes
   the chain's delay by the next ratio and with the PFD disabled from a chain run through ratios 20 to 28, and
   takes each control's slow share and time constant from the bench's step runs. `agree_err_pct` is the
   largest difference of the two residues over the closed cycles both run, as a share of the 50 ps step.

The whole settling run on transistors is `make loop-full`. It has not been run. `make loop-bypass` runs the
transistor cycles with and without device bypass and prints the largest difference of their feedback edges. At tt
it read 5.6 ps against the 1 ps allowed, for a 10 % saving of CPU, so bypass is off in every transistor run.

## Simulation time

The clean-clone `.ci/run` of commit b600089 took 84.5 minutes on eight cores, over the 80-minute budget: about 4
for the build and tests, 68.6 for the specification's runs, 8.4 for the planted faults and 3 for the divider's own
configuration. For 35 minutes of it two more benches (the model and the loop at ss, five processes) ran beside it
on the same machine. Since the run of 90e3c4d (74 minutes) the filter bench runs at five points for the
comparator's rows (about 7.5 minutes of CPU each), the counter's bench at five (about 45 s each), the pump bench
at two more, and the model bench runs three oscillator step decks a corner (about 145 s of CPU). The quadrature
bench's mismatch samples no longer time out (20 minutes of CPU saved), and the flow bench takes 26 minutes instead
of 36 from commit 186aac3 on, because make no longer rereads the library for every command. The planted fault on
the model's phase margin runs only at a release, since its three model runs would add about 30 minutes.

Wall time of each bench in the clean-clone `.ci/run` of commit 63ff54f, read from its files' times, with the
benches sharing eight cores (one thread a run), and CPU time where the bench prints it. The whole job took 46
minutes: 4.6 for the build and tests, 36 for the specification's runs, 6 for the planted faults.

| Run | tt | ss | ff |
|---|---|---|---|
| Oscillator, 32 bands at three V_int | 15.0 min | 15.1 min | 15.4 min |
| Model: block fits, model runs and the calibrated sweep | 18.9 min (725 s CPU) | 18.9 min (703 s CPU) | 12.2 min (706 s CPU) |
| Jitter budget: impulse sensitivity, .noise, fits and the MASH's record | 3.3 min (216 s CPU) | 3.1 min (186 s CPU) | 3.6 min (195 s CPU) |
| Logic around the model | 6.1 min (365 s CPU) | | |
| Loop bench, whole | 15.6 min | 15.4 min | 16.1 min |
| Loop: settling run, 3.315 us, points and CPU | 113,376, 315 s | 103,943, 293 s | 118,512, 334 s |
| Loop: transistor run, 320 ns from the start, points and CPU | 60,826, 634 s | 60,824, 569 s | 64,244, 748 s |
| Loop: spine run, CPU | 46 s | 47 s | 48 s |
| Chain, each corner and crossing | 2.8 min | 2.7 min | 3.0 min |
| Counter, each run (CPU, `signoff sim` of e0a8c37) | 41 s | 48 s | 46 s |
| Quadrature, nominal, and each of 19 mismatch samples at tt | 0.9 to 1.2 min | 1.0 min | 1.2 min |
| Reference buffer, pumps, bias, each | 1.1 min or less | | |

One mismatch sample of the quadrature bench timed out after 20 minutes in its operating point. The bench now
holds the chain at its nominal operating point until t = 0, and each of the 20 samples at tt ran in 80 to 96 s
(`signoff sim` of 672f594 on two cores, one thread a run). The loop bench starts its transistor run as soon as the
search and the 1.1 ns start run have ended, and the model's fits run beside it at a lower priority. Device bypass
stays off in every transistor run. The clean-clone run of b262f45 took 101 minutes and failed: the loop bench at ff
passed its 90 minutes in the start run's operating point, and the quadrature bench timed out at ff; the design
notes give both fixes.

The band search's count bench (`search_count`), added after those runs, took 3,511 s of CPU at tt in two
processes (`signoff sim` of da9010a on a shared machine), above the 2,500 s it was aimed at.
The clean-clone `.ci/run` of ab250a7, with the counter's pins, the mended `cp_prop` and the `dac` and
`search_count` benches, took 88.6 minutes on eight cores and 31,080 s of CPU (user and system), and ended SIGNOFF
OPEN for the loop, with only rows of the pending list open, and SIGNOFF PASS for the drawn divider. Its two
`search_count` runs finished last.

## Commands

| What | Command |
|---|---|
| Main job: the loop bench at the typical corner | `make loop` |
| Tests of the measurement code and the logic | `make test` |
| Whole sign-off | `signoff run signoff/nukspur.toml` |
| The chain at 4.8 GHz with the PFD as load | `make chain` |
| The counter at a corner and both crossing moves | `signoff sim signoff/nukspur.toml divcnt --corner ss` |
| The band search's count through the macro's pins, whole loop at tt | `signoff sim signoff/nukspur.toml search_count --corner tt` |
| Transistor cycles with and without device bypass | `make loop-bypass` |
| The settling run with every block on transistors (hours) | `make loop-full` |
| The real-number model at a corner | `signoff sim signoff/nukspur.toml model --corner tt` |
| The logic around the model | `signoff sim signoff/nukspur.toml logic` |
| The same bench on the flow's final netlist (45 minutes of CPU) | `make logic-gates NETLIST=.../6_final.v` |
| The jitter budget at a corner | `signoff sim signoff/nukspur.toml budget --corner tt` |
| The oscillator's bands at a corner | `make osc` |
| The bias from power-up, the pumps over V_int | `signoff sim signoff/nukspur.toml bias --corner tt`, `... pump ...` |
| Quadrature at the lane taps, nominal | `signoff sim signoff/nukspur.toml quad --corner tt --samples 0` |
| The logic's stock OpenROAD flow (26 minutes on three cores) | `python3 flow/run.py` |
| Plots from the last runs | `make plots` |

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 with its
library for d_cosim, Verilator 5, Python 3, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`make test` and `make loop` install numpy, pytest and matplotlib with pip where they are missing. Only a last
line of `SIGNOFF PASS` from
`signoff run` is signed off. While any row or part stands in `signoff/pending` the run ends in `SIGNOFF OPEN`,
which is not a sign-off.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each leaf block |
| `levels/` | the chain, the closed loop (`nukspur_loop`) and the IP (`nukspur`, loop and spine), included by the decks |
| `rtl/` | synthesisable SystemVerilog of the whole logic (`nukspur_logic`) and of its run-time core (`nukspur_core`); `rtl/cosim/` holds the d_cosim wrapper |
| `model/` | the real-number model of the analog blocks and its Verilator testbenches |
| `benches/` | ngspice decks, the bench drivers, and the behavioural stand-ins and fitted models in `standins/` |
| `nukspur/` | measurement code (lock figures, band overlap, spur meter, spacing meter), the jitter budget, the model's block fits (`fit.py`, `blocks.py`), its Verilator runs and its agreement with the transistor loop (`blocks.py`), and the writing and running of the loop's decks (`rig.py`) |
| `scripts/` | plots, and the per-cycle model that chose the MASH's lock-mode dither |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `flow/` | the stock OpenROAD flow's configuration for the logic, its constraints and its script |
| `tests/` | tests of the measurement code and the logic, their cases, and planted faults |
| `doc/` | design review, design notes, block notes and plots |
