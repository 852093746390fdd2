# nukspur

nukspur is a fractional-N receive-clock PLL for a four-lane SerDes receiver in SKY130 (sky130A), 1.8 V ±5 %,
−40 to 125 °C. An LC oscillator runs from 4.60 to 4.80 GHz, a CML divide-by-two gives four quadrature phases at
2.30 to 2.40 GHz, and a dual-path charge-pump loop locks it to a 100 MHz reference. The proportional pump carries a
signed current DAC that cancels the fundamental fractional spur which the reference buffer's current puts on the
oscillator's shared supply rail (pattern-aware sinusoidal cancellation, after *Canceling Fundamental Fractional Spurs
Due to Self-Interference in a Digital Phase-Locked Loop*, Section III).

```
                      vdd_osc (through rrail)
                 +-------------+----------------------------+
 ref_in -> refbuf -> ck_ref -+-> pfd -> cp_int ---> V_int --+-> vco + coil -> tp/tn -> qdiv -> I, Q
                             |    \--> cp_prop + DAC -> V_prop           |                 |
                             |          ^ dac[6:0]                       |                 +-> chain (2/3 x4) -> ck_fb -> pfd
                             +-> pattern (sine, A, theta)                |                 +-> divcnt (on Q, load twin)
                                 MASH 1-1 <- ck_fb  -> mod[3:0] -> chain
```

## Results

RESULTS_TABLE

## Commands

| What | Command |
|---|---|
| Main job: the closed loop on transistors at the typical corner | `make loop` |
| Tests (measurement code and the logic's bench) | `make test` |
| Whole sign-off | `signoff run signoff/nukspur.toml` |

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with its
VPI library for d_cosim), Python 3 with numpy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While any row
or part stands in `signoff/pending` the run ends in `SIGNOFF OPEN`, which is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each leaf block |
| `levels/` | the chain and the closed loop (`nukspur_loop`), included by the decks |
| `rtl/` | synthesisable SystemVerilog of the logic that acts during the run; `rtl/cosim/` holds the d_cosim wrapper |
| `benches/` | ngspice decks, the loop bench's driver, and behavioural stand-ins used only while the loop was first closed |
| `nukspur/` | measurement code (lock figures, band overlap) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the logic, cases, and planted faults |
| `doc/` | design review, design notes, plots |
