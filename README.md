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
the settling run only where 20 cycles with every block on transistors agree with it. The whole logic (registers,
sequencer, band search, lock detection, sign-LMS with the hop rescale) is written and runs around a real-number
model of the loop, fitted to the transistor blocks at each corner. The jitter budget, the clock spine and the drawn
divider are later work, and each stands in `signoff/pending`.

## Results

Every figure in the table comes from one `signoff run signoff/nukspur.toml` in a clean clone (the run that
`.ci/run` makes) of commit 9fd0b1d, whose circuits, logic and benches this commit keeps unchanged, read from its
benches' logs, at the corners of
the locked limits: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C,
low). Schematic means the hand-written cells with junction areas and stated wire loads; no block is drawn yet.
Model means the real-number model with its blocks fitted on the schematic at the corner. The loop bench runs at tt
alone in the sign-off.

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
| Phase error held, last 128 cycles (ps) | ≤ 20 | 5.61 | not run | not run | loop, settling run agreed by transistors |
| Frequency error, last 128 cycles (ppm) | ≤ 10 | 0.25 ± 1.53 | not run | not run | loop, settling run agreed by transistors |
| Transistor periods counted wrong, of 21 | 0 | 0 | not run | not run | loop, transistors |
| V_int moves with the PFD's summed error | 1 | 1 | not run | not run | loop, transistors |
| Largest transistor edge from the settling run's (ps) | ≤ 10 | 4.07 | not run | not run | loop, transistors against settling run |
| Loop power without the spine (mW) | | 14.4 | not run | not run | loop, transistors |
| Closed-loop bandwidth (MHz) | 1.4 to 2.6 | 1.968 | 1.566 | 1.879 | model, schematic fits |
| Phase margin (deg) | ≥ 55 | 59.6 | 60.2 | 56.4 | model, schematic fits |
| Hop relock (us) | ≤ 3 | 5.44 | not printed | not printed | model, schematic fits |
| Cold start to lock (us) | ≤ 10 | not printed | not printed | not printed | model, schematic fits |
| Worst MASH tone, DAC off, no coupling (dBc) | −50 aim | −40.3 | −42.8 | −40.9 | model, schematic fits |
| Uncancelled spur at f_SC, imbalanced oscillator (dBc) | | −43.9 | −45.3 | −43.9 | model, schematic fits |
| Logic bench cases failed, of 13 | 0 | 3 | | | logic, model at tt |
| Outputs unknown after reset | 0 | 0 | | | reset, Icarus |

The loop at ss and ff was run outside the sign-off (`signoff sim ... loop --corner ss` and `ff`, with the loop
bench's corner check removed in a scratch copy), on the circuits before the fine threshold was added to `lf` and
with device bypass still on. Both agreed with their transistor cycles: ss held 4.6 ps and 0.06 ± 1.18 ppm, ff held
11.7 ps and 0.51 ± 1.58 ppm, with every transistor ratio right and the transistor edges within 7.5 ps (ss) and
7.7 ps (ff) of the settling run. One corner takes 55 to 64 minutes with the machine shared, so the
sign-off keeps the loop bench at tt, and rows `lock` and `lock_freq` stand in `signoff/pending` with these figures.

The model's own lock run at tt, closed from the loop bench's channel and phase step, holds 17.9 ps, against the
settling run's 5.61 ps. Its pumps are fitted with a 5 % up/down mismatch, which the 291 ps overlap of the PFD turns
into the static error. The sign-LMS cases fail at two negative offsets and the cold starts rail V_int before lock
(`signoff/pending`). The DAC is still sized for the plan's coupling estimate, about a thousand times the coupling
fitted on the imbalanced oscillator.

The lock plot (`doc/plots/lock.png`, drawn by `scripts/plot_lock.py` from this run's loop folder) shows the
settling run and the transistor cycles on one time axis.

The chain counts every ratio right at every corner with the PFD as load, and the oscillator rows hold at tt, ss
and ff. Every unmet row and every part not built stands in `signoff/pending` with its figure or reason, and
`doc/design_notes.rst` gives what is known of each failure.

## How the loop is judged

The whole loop on transistors (about 870 devices with the kit buffers) costs 20 to 30 ms of CPU a time point at
T_VCO/50, so a 3 us settling run would take hours a corner. The lock rows therefore take the two-run form, and each
figure names its run. One command bench (`benches/loop.py`) makes both runs at the corner:

1. **Bias and preset.** The bias alone is solved at the corner, and every run holds its 22 nodes there at t = 0,
   since gmin stepping fails on the whole loop. A search on the transistor oscillator (10 fF in place of the chain) finds the band and V_int at
   the channel, FCW = 47 + 1/64, and four steps give K_vi and K_vp. Beside them a 25 ns open run of the whole loop
   on transistors measures the loop's own tank, and V_int moves by its error through K_vi.
2. **Transistor run, open first.** The whole loop on transistors starts from the moved preset with the pumps off
   and the reference's edges at 2 ns + k·10 ns. At 45 ns it writes its table so far, which gives the tank's settled
   frequency (25 to 45 ns) and every feedback edge of the transistor chain, and goes on.
3. **Placement.** The settling run's oscillator is an XSPICE oscillator linear in V_int and V_prop, at the
   transistor tank's frequency, with an initial phase that puts its edges on the transistor chain's. The counting
   chain inside the logic's co-simulation launches its first edges on the transistor chain's own edge times, then
   counts 16 + `mod`. Every run moves the reference once, just after its fall near 87 ns: the next rise comes late
   by a shift below one period, so one period stretches and none is cut short. Fitted open runs repeat until their
   feedback edges sit within 1 ps of the transistor's and the reference leads the feedback edge by 50 ps ±5 ps at
   the close. The transistor run stops at the move, reads the shift from a file and goes on, so it never waits
   when the placement is done first.
4. **Settling run and transistor cycles, side by side.** Both close at 120 ns, once the FCW handshake has landed.
   The settling run (transistor reference buffer, PFD, pumps with the DAC, filter, bias and kit buffers; fitted
   oscillator and dividers) runs 3.2 us, and its last 128 cycles, whole periods of the channel's MASH pattern,
   give the phase (mean), the frequency (least-squares slope, with its standard error) and the line at f_SC
   (`nukspur.lock`). The transistor run, every block on transistors, runs 20 reference cycles past the close.
5. **Agreement.** `phase_err_ps` and `freq_err_ppm` are printed only where every transistor period counts the
   ratio the logic gave for it, equals the settling run's on the same cycle, and each transistor feedback edge lies
   within 10 ps of the settling run's (a fifth of the 50 ps step). Otherwise they are printed as
   `settle_phase_err_ps` and `settle_freq_err_ppm`, which no row reads.
6. **Model.** Beside the two runs, the bench fits the model's blocks at the corner (`benches/model.py`, as the
   `model` bench does) and runs the model from the transistor loop's band, V_int, tank frequency and gains. Its
   open-loop residue (PFD error less the MASH's accumulated phase from the MASH's first period) is placed on the
   transistor's at the cycle before the close, and its pumps turn on at the same cycle of the MASH. `agree_err_pct`
   is the largest difference of the two residues over the closed cycles both run, as a share of the 50 ps step.

The whole settling run on transistors is `make loop-full`. It has not been run. `make loop-bypass` runs the
transistor cycles with and without device bypass and prints the largest difference of their feedback edges. At tt
it read 5.6 ps against the 1 ps allowed, for a 10 % saving of CPU, so bypass is off in every transistor run.

## Simulation time

Wall time of each bench in the sign-off run above, read from its files' times, with the benches sharing eight
cores (one thread a run), and CPU time where the bench prints it:

| Run | tt | ss | ff |
|---|---|---|---|
| Oscillator, 32 bands at three V_int | 16.8 min | 17.0 min | 19.6 min |
| Chain at 4.8 GHz, 235 ns at an 8 ps step | 9.2 min | 8.9 min | 9.6 min |
| Reference buffer | 2.9 min | 3.6 min | 3.4 min |
| Model: block fits and model runs | 9.7 min | 9.5 min | 10.5 min |
| Logic around the model, 3.0 million model cycles | 5.2 min | | |
| Loop: bias, search (11 runs of 20 ns), gain steps beside the 25 ns probe on transistors | 5.6 min | not run | not run |
| Loop: 45 ns open run on transistors | 8.5 min | not run | not run |
| Loop: three fitted open runs of 230 ns | 3.9 min | not run | not run |
| Loop: settling run, 3.32 us (104,490 points, 864 s CPU) | 14.9 min | not run | not run |
| Loop: 20 transistor cycles, 325 ns (77,058 points, 2,193 s CPU), beside the settling run | 37.2 min | not run | not run |

The loop bench took 55 minutes at tt, past the 45 minutes aimed at, and has 70 in the configuration. Its
transistor cycles close at 120 ns, once the FCW handshake has landed, and device bypass is off. The whole
`.ci/run` took 71 minutes (198 minutes of CPU) and ended `SIGNOFF OPEN`, with 16 of the 32 specification items
met and every other one in `signoff/pending`.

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
| `levels/` | the chain and the closed loop (`nukspur_loop`), included by the decks |
| `rtl/` | synthesisable SystemVerilog of the whole logic (`nukspur_logic`) and of its run-time core (`nukspur_core`); `rtl/cosim/` holds the d_cosim wrapper |
| `model/` | the real-number model of the analog blocks and its Verilator testbenches |
| `benches/` | ngspice decks, the loop bench's driver, and the behavioural stand-ins and fitted models in `standins/` |
| `nukspur/` | measurement code (lock figures, band overlap, spur meter) and the model's block fits |
| `scripts/` | plots, and the per-cycle model that chose the MASH's lock-mode dither |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the logic, their cases, and planted faults |
| `doc/` | design review, design notes, block notes and plots |
