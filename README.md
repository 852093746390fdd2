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
                                  |              | mod[3:0]                       |    +--> divcnt (on Q, load twin)
                                  +------ ck_fb -+-- chain: div23_cml, 3 x div23_tspc <--+ (on I)
```

Every block is built as transistors, and the IP (`levels/nukspur.spice`) is the closed loop and a clock spine
that carries the four phases to four lane taps. The quadrature divider is drawn in Magic, judged alone on its
extraction, and simulated from its extraction in every bench of the loop. The 2/3 chain's first cell has its own
modulus loop, the MASH runs on the falling edge of `ck_fb` with a whole-word second-stage dither in lock, and the
loop bench judges the settling run only where 20 cycles with every block on transistors agree with it, at tt, ss
and ff. The whole logic (registers, sequencer with a phase-aligned close, band search, lock detection, sign-LMS
with a dead band and the hop rescale) runs around a real-number model of the loop, fitted to the transistor blocks
at each corner, whose spur figures are lines resolved above their noise floor or bounds. The jitter budget
(`nukspur/budget.py`, bench `budget`) turns `.noise` and the oscillator's simulated impulse sensitivity into
random-jitter estimates at every corner and takes the MASH's term from the logic's own MASH. The bias starts from
power-up in its own bench, the pumps are benched over the control range with the PFD, the chain and the
reference buffer are also judged at the crossings of the range, and the spacing meter reads the lane taps in a
20-sample mismatch bench. The logic's stock OpenROAD flow runs from `flow/`, but it takes 85 minutes and misses
setup at the slow corner, so no bench of the sign-off runs it. What is not met stands in `signoff/pending`.

## Results

The last sign-off that ran to its end is that of commit 9666178, whose table follows. The circuits have changed
since (bias, DAC, chain cells, divider converters, wire loads, the divider's extraction in the loop), and two
clean-clone runs of the new circuits were stopped part-way (below), so the table no longer describes the present
cells. `doc/design_notes.rst` records what those runs found.

### Partial runs of the present circuits

Both runs are `signoff run signoff/nukspur.toml` in a clean clone, stopped part-way. Model means the real-number
model with its blocks fitted on the schematics at the corner; the budget's random jitter is an estimate from
`.noise` device noise and the oscillator's simulated impulse sensitivity.

| Figure | tt | ss | ff | Run, source |
|---|---|---|---|---|
| Closed-loop bandwidth (MHz) | 2.089 | not printed | 1.948 | 8173abb, model |
| Phase margin (deg) | 58.8 | not printed | 56.0 | 8173abb, model |
| Cold start to lock (us) | 6.52 | not printed | 6.11 | 8173abb, model |
| Hop relock (us) | 2.73 | not printed | 2.48 | 8173abb, model |
| Worst spur after calibration (dBc) | < −49.8 (bound) | not printed | < −51.0 (bound) | 8173abb, model |
| One DAC LSB alone at f_REF/64 (dBc) | −63.9 | | −64.7 | 8173abb, model |
| Random jitter (ps rms) | 0.47 | 0.62 | 0.35 | 8173abb, budget (estimate) |
| Random and MASH jitter (ps rms) | 5.94 | 4.31 | 6.10 | 8173abb, budget (estimate) |
| In-band phase noise, 10 kHz to 1 MHz (dBc/Hz) | −103.0 | −100.1 | −105.4 | 8173abb, budget (estimate) |
| Transistor edges from the settling run's (ps) | 34.4 | 426 | not reached | 8173abb, loop, transistors |
| Same, with the enable at ck_ref's fall (ps) | 31.8 | 427 | not run | b505651, `signoff sim` loop, transistors |
| Loop and spine power (mW) | 36.8 | 31.3 | | 6ea4a0b, loop (transistors) and spine run |
| Spacing error, 12 of 20 samples at tt (ps) | 7.9 to 14.6 | | | 8173abb, quad, extracted divider and schematic spine |
| Duty error, the same samples (%) | 1.1 to 2.8 | | | 8173abb, quad, extracted divider and schematic spine |

The model bench at ss stopped in the chain fit, whose operating point failed under the sign-off's settings; the
fix (a starting guess for the bias) was run through the fit alone at tt, ss and ff, not through the bench. The
transistor cycles no longer agree with the settling run, so the lock rows are withheld; the cause is not found.

### Sign-off run of commit 9666178


Every figure in the table comes from one `signoff run signoff/nukspur.toml` in a clean clone (the run that
`.ci/run` makes) of commit 9666178, read from its benches' logs, except where a cell names commit 425d0a9, at the corners of the locked limits: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, low). Schematic means the hand-written cells with junction areas and
stated wire loads; the loop's benches simulate every block as schematic, the drawn divider included (its own
extracted figures are below). Model means the real-number model with its blocks fitted on the schematic at the
corner. Random jitter is an estimate from `.noise` device noise and the oscillator's simulated impulse
sensitivity. That run failed: the model bench at ff passed its 35-minute limit, beside the loop benches, after
printing its bandwidth and margin, and the chain bench was still running when the run was read. The cells marked
425d0a9 come from the run of that commit, whose chain and model benches are the same as 9666178's. The commit
after 9666178 raises the model, budget and oscillator benches' limits and runs the settling run at the transistor
run's priority again; no sign-off has run on it.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency reached (GHz) | ≤ 4.60 | 4.223 | 4.004 | 4.462 | osc, schematic |
| Highest frequency reached (GHz) | ≥ 4.80 | 5.448 | 5.253 | 5.624 | osc, schematic |
| Least band overlap (share of a step) | ≥ 0.3334 | 0.771 | 0.385 | 0.890 | osc, schematic |
| Least reach either side of 0.9 V (share of a step) | ≥ 0.6 (own row) | 0.874 | 0.620 | 0.894 | osc, schematic |
| K_vi, K_vp on the band nearest 4.7 GHz (MHz/V) | K_vp 80 ±20 % | 76.5, 79.7 | 65.8, 68.5 | 68.0, 70.7 | osc, schematic |
| Buffer's falling-edge rail charge (share of rising) | ≤ 0.35 (own row) | 0.010 | 0.003 | 0.020 | refbuf, schematic |
| Chain periods counted wrong, of 21 at 4.8 GHz | 0 (own row) | 0 | 0 | 0 | chain, schematic (425d0a9) |
| Chain slack on the first cell's modulus input (ps) | > 0 | 133 | 19 | 196 | chain, schematic (425d0a9) |
| Phase error held, last 128 cycles (ps) | ≤ 20 | 4.98 | 3.68 | 11.61 | loop, settling run agreed by transistors |
| Frequency error, last 128 cycles (ppm) | ≤ 10 | 0.72 ± 1.67 | 0.36 ± 1.21 | 1.07 ± 1.77 | loop, settling run agreed by transistors |
| Transistor periods counted wrong, of 21 | 0 (own row) | 0 | 0 | 0 | loop, transistors |
| V_int moves with the PFD's summed error | 1 (own row) | 1 | 1 | 1 | loop, transistors |
| Largest transistor edge from the settling run's (ps) | ≤ 10 | 4.70 | 5.03 | 6.03 | loop, transistors against settling run |
| Model against transistors after the step (% of 50 ps) | ≤ 20 | 10.3 | 15.0 | 8.5 | loop, model against transistors |
| Loop power without the spine (mW) | | 15.2 | 12.1 | 19.1 | loop, transistors |
| Closed-loop bandwidth (MHz) | 1.4 to 2.6 | 2.087 | 1.720 | 1.942 | model, schematic fits |
| Phase margin (deg) | ≥ 55 | 58.9 | 59.5 | 55.9 | model, schematic fits |
| Cold start to lock (us) | ≤ 10 | 5.69 | 7.06 | 6.31 (425d0a9) | model, schematic fits |
| Hop relock (us) | ≤ 3 | 2.56 | 4.96 | 2.48 (425d0a9) | model, schematic fits |
| Worst spur after calibration (dBc) | ≤ −42 (−45 stretch) | −46.38 | −45.19 | −46.61 (425d0a9) | model, schematic fits |
| Random jitter, 10 kHz to 50 MHz (ps rms) | ≤ 1.5 (1.2 stretch) | 0.80 | 1.02 | 0.58 | budget, schematic fits and `.noise` (estimate) |
| Random and MASH quantization jitter (ps rms) | ≤ 1.5 (stretch) | 4.39 | 3.30 | 4.49 | budget, schematic fits and `.noise` (estimate) |
| Logic bench cases failed, of 13 | 0 | 0 | | | logic, model at tt |
| Outputs unknown after reset | 0 | 0 | | | reset, Icarus |

The hop at ss relocks to 10 ppm in 3.04 us, but its phase takes until 4.96 us to hold within 20 ps, against the
3 us row. A model bench run at ss with the undrawn divider's smaller converters, whose delay was about 150 ps
shorter there, read 3.04 us. It stands in `signoff/pending`, with the power row, which waits for the clock spine, and the rows of the
spine, the mismatch bench and the flow. The random jitter is met at every corner. With the MASH's quantization
jitter added it reads 3.3 to 4.5 ps against the 1.5 ps stretch row, since the MASH 1-1's phase error passes the
2 MHz loop. After calibration the worst spur is the MASH's own line; the coupling fitted on the imbalanced
oscillator stays at −94 dBc or below, and the DAC's full scale is 6,000 to 9,500 times it (`dac_coupling_ratio`),
since ten times would need an LSB under one electron. `doc/design_notes.rst` gives what is known of each.

The lock plot (`doc/plots/lock.png`, drawn by `scripts/plot_lock.py` from this run's tt loop folder) shows the
settling run and the transistor cycles on one time axis, and `doc/plots/phase_noise_tt.png`
(`scripts/plot_phase_noise.py`, from this run's tt budget folder) the phase noise by source.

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

| Figure (sign-off run of commit 425d0a9, extracted) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Quadrature error at 4.60 GHz (ps) | ≤ 1.0 | 0.501 | 0.267 | 0.378 |
| Quadrature error at 4.80 GHz (ps) | ≤ 1.0 | 0.529 | 0.286 | 0.365 |
| Area (um²), extracted wiring (fF) | | 25,874, 612 | | |

DRC (KLayout and Magic), LVS and extraction are clean. The planted fault `tests/faults/qdiv_wire.patch` runs
output i on 45 um of extra metal and is caught (quadrature 4.57, 10.92 and 3.61 ps at tt, ss and ff in the same run). The layout plot is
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
   off and the reference's edges at 2 ns + k·10 ns, while four steps of the search's deck give K_vi and K_vp. At
   23 ns the run writes its table, which gives its own tank's frequency over one reference period (13 to 23 ns),
   and waits. The bench's trim switch then sets V_int for 1 ns to the value that puts that tank on the channel
   through K_vi, as the `.ic` set the preset at the start. At 45 ns the run writes its table again, which gives
   the tank's frequency over two whole periods (25 to 45 ns) and every feedback edge of the transistor chain, and
   goes on. Every window holds whole reference periods, because the reference buffer's kicks move the tank's
   frequency within each period.
3. **Placement.** The settling run's oscillator is an XSPICE oscillator linear in V_int and V_prop, at the
   transistor tank's frequency, with an initial phase that puts its edges on the transistor chain's. The counting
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
   the reference buffer's own edges after the move from a run of the buffer alone, and takes the chain's delay by
   the next ratio and with the PFD disabled from a chain run through ratios 20 to 28. `agree_err_pct` is the
   largest difference of the two residues over the closed cycles both run, as a share of the 50 ps step.

The whole settling run on transistors is `make loop-full`. It has not been run. `make loop-bypass` runs the
transistor cycles with and without device bypass and prints the largest difference of their feedback edges. At tt
it read 5.6 ps against the 1 ps allowed, for a 10 % saving of CPU, so bypass is off in every transistor run.

## Simulation time

Wall time of each bench in the sign-off run of commit 9666178, read from its files' times, with the benches sharing eight
cores (one thread a run, at most eight benches at once), and CPU time where the bench prints it:

| Run | tt | ss | ff |
|---|---|---|---|
| Oscillator, 32 bands at three V_int, three decks side by side | 18.4 min | 19.4 min | 27.9 min |
| Chain at 4.8 GHz, 235 ns at an 8 ps step (425d0a9) | 5.5 min | 5.0 min | 6.5 min |
| Reference buffer | 3.8 min | 3.7 min | 4.2 min |
| Model: block fits, model runs and the calibrated sweep | 29.8 min (918 s CPU) | 27.7 min (881 s CPU) | over 35 min, stopped |
| Jitter budget: impulse sensitivity, .noise and fits | 18.0 min (496 s CPU) | 19.3 min (526 s CPU) | 21.3 min (589 s CPU) |
| Logic around the model, 3.0 million model cycles | 6.0 min (331 s CPU) |  |  |
| Loop bench, whole | 50.6 min | 49.5 min | 51.9 min |
| Loop: settling run, 3.315 us, points and CPU | 104,499, 1,106 s | 98,550, 1,033 s | 108,765, 1,141 s |
| Loop: transistor run, 320 ns from the start, points and CPU | 60,827, 1,946 s | 60,827, 1,771 s | 63,653, 2,434 s |

The loop bench starts its transistor run as soon as the search and the 1.1 ns start run have ended, and the
transistor run measures its own tank, so no separate probe on transistors runs before it. The tank steps at
T_VCO/40 in the search and in the transistor run (0.2 % slow, the same in both), which cut the transistor run's
points by a fifth, and the loop closes at 115 ns. The model's fits run at a lower priority beside the
transistor run, and so do the model and budget benches and the oscillator bench's three decks. Device bypass stays
off in every transistor run. In the run above the settling run was at the lower priority too and ended after the
transistor run (design notes), and the oscillator, model and budget benches took two to three times their time
alone, because about fourteen runs shared the eight cores for the first half hour. The specification's runs took
59 minutes and the model bench at ff ran past its limit, so that sign-off failed (whole `.ci/run` 67 minutes;
the planted faults were caught and `signoff/qdiv.toml` passed). The run of 425d0a9 stopped its
loop benches on a program fault.

## Commands

| What | Command |
|---|---|
| Main job: the loop bench at the typical corner | `make loop` |
| Tests of the measurement code and the logic | `make test` |
| Whole sign-off | `signoff run signoff/nukspur.toml` |
| The chain at 4.8 GHz with the PFD as load | `make chain` |
| Transistor cycles with and without device bypass | `make loop-bypass` |
| The settling run with every block on transistors (hours) | `make loop-full` |
| The real-number model at a corner | `signoff sim signoff/nukspur.toml model --corner tt` |
| The logic around the model | `signoff sim signoff/nukspur.toml logic` |
| The jitter budget at a corner | `signoff sim signoff/nukspur.toml budget --corner tt` |
| The oscillator's bands at a corner | `make osc` |
| The bias from power-up, the pumps over V_int | `signoff sim signoff/nukspur.toml bias --corner tt`, `... pump ...` |
| Quadrature at the lane taps, nominal | `signoff sim signoff/nukspur.toml quad --corner tt --samples 0` |
| The logic's stock OpenROAD flow (85 minutes on three cores) | `python3 flow/run.py` |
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
