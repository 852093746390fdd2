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

The first cut is built as transistors at every block and closes the loop at the typical corner. Sign-LMS, band
search, sequencer, lock detection, the real-number model, the jitter budget, the clock spine and the drawn
divider are later work, and each stands in `signoff/pending`.

## Results

Every figure below comes from one `signoff run signoff/nukspur.toml` in a clean clone (the run that `.ci/run`
makes) of the circuits, logic and benches in this commit, at the corners of the locked limits: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, low). Schematic means the hand-written cells with junction areas and
stated wire loads; no block is drawn yet.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency reached (GHz) | ≤ 4.60 | 4.223 | 4.004 | 4.462 | osc, schematic |
| Highest frequency reached (GHz) | ≥ 4.80 | 5.448 | 5.253 | 5.624 | osc, schematic |
| Least band overlap (share of a step) | ≥ 0.3334 | 0.771 | 0.386 | 0.889 | osc, schematic |
| Least reach either side of 0.9 V (share of a step) | ≥ 0.6 (own row) | 0.874 | 0.620 | 0.894 | osc, schematic |
| K_vi, K_vp on the band nearest 4.7 GHz (MHz/V) | K_vp 80 ±20 % | 76.5, 79.7 | 65.8, 68.5 | 67.9, 70.7 | osc, schematic |
| Buffer's falling-edge rail charge (share of rising) | ≤ 0.35 (own row) | 0.010 | 0.003 | 0.020 | refbuf, schematic |
| Phase error held, last 0.5 us (ps) | ≤ 20 (tt row); ≤ 20 every corner | 7.0 | 28.2 | 13.1 * | loop, settling run |
| Frequency error held, last 0.5 us (ppm) | ≤ 10 | 12.8 | 23.1 | 15.6 * | loop, settling run |
| Cycles whose ratio differs from the logic's, of 11 after the MASH runs | 0 (own row, tt) | 9 | 7 | past 75 min * | loop, ten cycles on transistors |
| V_int moves with the PFD's summed error | 1 (own row, tt) | 1 | 1 | past 75 min * | loop, ten cycles on transistors |
| Loop power, no spine (mW) | spine not built | 15.9 | 12.4 | past 75 min * | loop, ten cycles on transistors |

\* At ff the bench's ten transistor cycles run past its 75 minutes, so the bench prints nothing there. The ff
settling-run figures were read from that run's own waveform with `nukspur.lock`, outside the sign-off.

The loop holds its phase at tt but misses the frequency row at every corner and the phase row at ss, and the ten
transistor cycles count 22 where the logic asks 23. Each miss stands in `signoff/pending` with its figure, and
`doc/design_notes.rst` gives what is known of its cause.

The rows of the model, the jitter budget, the quadrature spacing and the logic's flow are not built yet; they
stand in `signoff/pending` with their reasons, as do the parts not built.

## How the loop is judged

The whole loop on transistors (about 700 devices with the kit buffers) costs 22.5 ms of CPU a time point at
T_VCO/50: 10 ns took 2,384 points and 54 s at tt. A 2.3 us run is about 550,000 points, some 3.4 hours a corner,
far past 30 minutes. The lock rows therefore take the two-run form, and each figure names its run:

- **Settling run.** The reference buffer, PFD, both pumps with the DAC, the filter, the bias and the kit buffers
  are transistors, and the logic runs in Icarus through d_cosim. The oscillator and its divide-by-two are an
  XSPICE oscillator whose frequency is linear in V_int and V_prop, with the gains and the preset fitted to the
  transistor oscillator at the same corner by the bench's own search runs. The 2/3 chain counts inside the
  logic's co-simulation. The run closes at 160 ns with the reference 50 ps ahead and runs 2 us more; the phase
  and frequency errors come from its last 0.5 us (`nukspur.lock`).
- **Ten cycles on transistors.** Every block is transistors, with the same preset and reference placement. The
  run closes at 160 ns and runs ten reference cycles. It shows that every feedback cycle counts the ratio the logic
  asked for, and that V_int moves with the sign of the PFD's summed error.
- The whole settling run on transistors is `make loop-full`. It has not been run yet.

## Simulation time

CPU time of one thread on this machine, from the loop bench's own report at each corner:

| Run | tt points | tt CPU | ss CPU | ff CPU |
|---|---|---|---|---|
| Settling run, 2.16 us (fitted oscillator and dividers) | 120,075 | 607 s | 551 s | not printed |
| Ten cycles on transistors, 260 ns | 61,638 | 1,725 s | 1,630 s | over 3,300 s |
| Search and open runs before them | about 14 runs of 20 ns and 1 or 2 of 350 ns | | | |

The whole bench takes about 50 minutes at tt and ss and runs past its 75 minutes at ff; the three corners run
side by side in `signoff run`.

## Commands

| What | Command |
|---|---|
| Main job: the loop bench at the typical corner | `make loop` |
| Tests of the measurement code and the logic | `make test` |
| Whole sign-off | `signoff run signoff/nukspur.toml` |
| The settling run with every block on transistors (hours) | `make loop-full` |
| Plots from the last runs | `make plots` |

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 with its
library for d_cosim, Python 3 with numpy and pytest (matplotlib for the plots), the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the logic, their cases, and planted faults |
| `doc/` | design review, design notes, block notes and plots |
