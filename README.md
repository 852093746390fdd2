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

The first cut is built as transistors at every block. The 2/3 chain's first cell has its own modulus loop, the
MASH runs on the falling edge of `ck_fb` with a whole-word second-stage dither in lock, and the loop bench judges
the settling run only where 20 cycles with every block on transistors agree with it. The settling run does not
reach its end yet, so no lock row is met (Results). Sign-LMS, band search, sequencer, lock detection, the real-number model, the jitter budget, the
clock spine and the drawn divider are later work, and each stands in `signoff/pending`.

## Results

Every figure below comes from one `signoff run signoff/nukspur.toml` in a clean clone (the run that `.ci/run`
makes) of the circuits, logic and benches in this commit, read from its benches' logs (the planted fault's
reruns had not finished then), at the corners of the locked limits: tt (1.8 V, 27 °C),
ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, low). Schematic means the hand-written
cells with junction areas and stated wire loads; no block is drawn yet. The loop bench runs at tt alone in the
sign-off.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency reached (GHz) | ≤ 4.60 | 4.223 | 4.004 | 4.462 | osc, schematic |
| Highest frequency reached (GHz) | ≥ 4.80 | 5.448 | 5.253 | 5.624 | osc, schematic |
| Least band overlap (share of a step) | ≥ 0.3334 | 0.771 | 0.386 | 0.889 | osc, schematic |
| Least reach either side of 0.9 V (share of a step) | ≥ 0.6 (own row) | 0.874 | 0.620 | 0.894 | osc, schematic |
| K_vi, K_vp on the band nearest 4.7 GHz (MHz/V) | K_vp 80 ±20 % | 76.5, 79.7 | 65.8, 68.5 | 67.9, 70.7 | osc, schematic |
| Buffer's falling-edge rail charge (share of rising) | ≤ 0.35 (own row) | 0.010 | 0.003 | 0.020 | refbuf, schematic |
| Chain periods counted wrong, of 21 at 4.8 GHz | 0 (own row) | 0 | 0 | 0 | chain, schematic |
| Chain slack on the first cell's modulus input (ps) | > 0 | 128 | 16 | 193 | chain, schematic |
| Chain delay, divider input to `ck_fb` (ps) | | 380 | 525 | 295 | chain, schematic |
| Lock rows on transistors at tt | phase ≤ 20 ps, frequency ≤ 10 ppm, ratios 0 wrong, correction 1 | not printed | not run | not run | loop |

The loop bench prints no figure at tt. Its settling run stops at 1.65 us with a time step too small at the
pumps' enable source, and the bench fails once the transistor cycles end. Over the last 128 cycles before the stop
(0.37 to 1.65 us, while the loop is still settling) the settling run held 21.2 ps and 37.6 ± 1.7 ppm, with the
MASH's line at f_SC at 1.4 ps (−39.7 dBc at the quadrature outputs). These were read from that run's waveform with
`nukspur.lock`, outside the sign-off, and judge nothing. The open transistor run placed the settling run's edges
within 0.01 ps of the transistor chain's and the reference 50.5 ps ahead at the close. The 20 transistor cycles
of the same run, checked afterwards with the bench's own `transistor_cycles` against the settling run's waveform up
to its stop, count every ratio right (0 of 21 wrong, and equal to the settling run's), move V_int with the sign of
the PFD's summed error, and stay within 7.8 ps of the settling run (3.3 ps before the close), inside the 10 ps
bound. These too were read outside the sign-off.

The lock plot (`doc/plots/lock.png`) is still the first loop's settling run, from before the chain's repair;
`make plots` redraws it with the transistor cycles once the settling run reaches its end.

The chain now counts every ratio right at every corner with the PFD as load, and the oscillator rows hold at tt,
ss and ff. Every unmet row and every part not built stands in `signoff/pending` with its figure or reason, and
`doc/design_notes.rst` gives what is known of each failure.

## How the loop is judged

The whole loop on transistors (about 870 devices with the kit buffers) costs 20 to 30 ms of CPU a time point at
T_VCO/50, so a 3 us settling run would take hours a corner. The lock rows therefore take the two-run form, and each
figure names its run. One command bench (`benches/loop.py`) makes both runs at the corner:

1. **Preset.** A search on the transistor oscillator (10 fF in place of the chain) finds the band and V_int at
   the channel, FCW = 47 + 1/64, and four steps give K_vi and K_vp. Beside them a 25 ns open run of the whole loop
   on transistors measures the loop's own tank, and V_int moves by its error through K_vi.
2. **Open run on transistors.** The whole loop, pumps off, runs to 45 ns from the moved preset. It gives the tank's
   settled frequency (25 to 45 ns) and every feedback edge of the transistor chain.
3. **Placement.** The settling run's oscillator is an XSPICE oscillator linear in V_int and V_prop, at the
   transistor tank's frequency, with an initial phase that puts its edges on the transistor chain's. The counting
   chain inside the logic's co-simulation launches its first edges on the transistor chain's own edge times, then
   counts 16 + `mod`. Fitted open runs repeat until their feedback edges sit within 1 ps of the transistor's and
   the reference leads the feedback edge by 50 ps ±5 ps at the close.
4. **Settling run and transistor cycles, side by side.** Both close at 120 ns, once the FCW handshake has landed.
   The settling run (transistor reference buffer, PFD, pumps with the DAC, filter, bias and kit buffers; fitted
   oscillator and dividers) runs 3.2 us more, and its last 128 cycles, whole periods of the channel's MASH
   pattern, give the phase (mean), the frequency (least-squares slope, with its standard error) and the line at
   f_SC (`nukspur.lock`). The transistor run, every block on transistors, runs 20 reference cycles.
5. **Agreement.** `phase_err_ps` and `freq_err_ppm` are printed only where every transistor period counts the
   ratio the logic gave for it, equals the settling run's on the same cycle, and each transistor feedback edge lies
   within 10 ps of the settling run's (a fifth of the 50 ps step). Otherwise they are printed as
   `settle_phase_err_ps` and `settle_freq_err_ppm`, which no row reads.

The whole settling run on transistors is `make loop-full`. It has not been run. `make loop-bypass` runs the
transistor cycles with and without device bypass and prints the largest difference of their feedback edges.

## Simulation time

Wall time of each run in the whole sign-off run above, read from its files' times, with the benches sharing
eight cores (one thread a run):

| Run | tt | ss | ff |
|---|---|---|---|
| Oscillator, 32 bands at three V_int | 14.5 min | | |
| Chain at 4.8 GHz, 235 ns at an 8 ps step | 8.1 min | 8.0 min | 8.6 min |
| Loop: search, 11 runs of 20 ns on the oscillator | 1.4 min | not run | not run |
| Loop: gain steps beside the 25 ns open run on transistors | 3.0 min | not run | not run |
| Loop: 45 ns open run on transistors | 6.0 min | not run | not run |
| Loop: three fitted open runs of 230 ns | 4.6 min | not run | not run |
| Loop: settling run, stopped at 1.65 us (91,957 points) | 9.5 min | not run | not run |
| Loop: 20 transistor cycles, 325 ns (77,059 points), beside the settling run | 34.5 min | not run | not run |

The loop bench took 49.5 minutes at tt, past the 45 minutes aimed at, and has 70 in the configuration. It ended
on the settling run's error, so it printed no CPU time of its own.

## Commands

| What | Command |
|---|---|
| Main job: the loop bench at the typical corner | `make loop` |
| Tests of the measurement code and the logic | `make test` |
| Whole sign-off | `signoff run signoff/nukspur.toml` |
| The chain at 4.8 GHz with the PFD as load | `make chain` |
| Transistor cycles with and without device bypass | `make loop-bypass` |
| The settling run with every block on transistors (hours) | `make loop-full` |
| Plots from the last runs | `make plots` |

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 with its
library for d_cosim, Python 3, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`make test` and `make loop` install numpy, pytest and matplotlib with pip where they are missing. Only a last
line of `SIGNOFF PASS` from
`signoff run` is signed off. While any row or part stands in `signoff/pending` the run ends in `SIGNOFF OPEN`,
which is not a sign-off.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each leaf block |
| `levels/` | the chain and the closed loop (`nukspur_loop`), included by the decks |
| `rtl/` | synthesisable SystemVerilog of the logic that acts during the run; `rtl/cosim/` holds the d_cosim wrapper |
| `benches/` | ngspice decks, the loop bench's driver, and the behavioural stand-ins and fitted models in `standins/` |
| `nukspur/` | measurement code (lock figures, band overlap) |
| `scripts/` | plots, and the per-cycle model that chose the MASH's lock-mode dither |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the logic, their cases, and planted faults |
| `doc/` | design review, design notes, block notes and plots |
