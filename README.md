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

RESULTS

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
