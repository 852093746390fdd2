# nukspur datasheet

nukspur is a fractional-N receive-clock PLL for a four-lane SerDes receiver in SKY130 (sky130A). An LC oscillator
runs from 4.60 to 4.80 GHz and a CML divide-by-two gives four quadrature phases at 2.30 to 2.40 GHz. A dual-path
charge-pump loop locks it to a 100 MHz reference through a 2/3 chain driven by a MASH 1-1. A signed current DAC in
the proportional pump adds A·sin(2πφR,frac + θ) once a reference cycle to cancel the fundamental fractional spur
that the reference buffer puts on the oscillator's shared rail, after *Canceling Fundamental Fractional Spurs Due
to Self-Interference in a Digital Phase-Locked Loop* (Sections III-B and IV).

Features:

- FCW of 46.0 to 48.0 in steps of 2^-20 (95 Hz at the oscillator), 6 integer and 20 fraction bits
- 32 bank bands with a 6-bit V_int preset, found by a counting band search over 48 reference cycles a trial
- dual-path loop (I_p 220 µA on R_p 23 kΩ and C_p 1.2 pF, I_i 40 µA on C_i 3.3 pF), closed-loop bandwidth near 2 MHz
- phase-aligned close, lock detection in a ±1 ns window and loss-of-lock on the running count difference
- stored band and V_int codes for 8 channels, so a hop skips the search
- spur cancellation with a 7-bit sign-and-magnitude DAC, sign-LMS calibration of A and θ, a rescale on every hop
  and a saturation flag (`cal_sat`)
- a 16-bit register port on `ck_ref`

```
 ref_in --> refbuf --ck_ref--+--> pfd --up/dn--+--> cp_int ----------> V_int --+
            (vdd_osc)        |    ^            +--> cp_prop + DAC --> V_prop -+--> vco + coil (vdd_osc) <-- band[4:0]
                             |    |                     ^ dac[6:0]              |  tp/tn
                             |    |                     |                       v
                             +----|---> logic: pattern (phi_R,frac, sine, A, theta)   qdiv --> I, IB, Q, QB --> spine --> lane taps 0 to 3
                                  |            MASH 1-1 <-- ck_fb                 |    |
                                  |              | mod[3:0]                       |    +--> divcnt (on Q) --> ck_cnt, cnt_low; 2/3 twin (on Q)
                                  +------ ck_fb -+-- chain: div23_cml, 3 x div23_tspc <--+ (on I); counter twin (on I)
```

Beside the pattern and the MASH, the logic holds the registers, the sequencer, the band search (`band`, `cnt_en`),
lock detection on `ck_ref` and `ck_fb`, and the sign-LMS. It presets V_int through the ladder in `lf` (`vpre`,
`preset`), sets the comparator's threshold (`vpre`, `vfine`) and reads its bit (`vcmp`) and the PFD's early/late
bit (`early`).

The analog blocks are hand-written SPICE subcircuits, one per leaf block, and the logic is synthesisable
SystemVerilog (`nukspur_logic`). The quadrature divider is drawn, judged on its extraction alone, and simulated
from its extraction in every bench of the loop. The other figures below are schematic or model.

## Pins

### Analog macro

The IP `nukspur` is the closed loop `nukspur_loop` and the clock spine `spine`. The loop holds every analog block,
a kit buffer (sky130_fd_sc_hd__buf_2) on each of the logic's fast outputs (`cp_en`, `cnt_en`, `mod`, `dac`) and one
on each of the counter's outputs to the logic. The pins below are the loop's, and the lane taps are listed with the
quadrature outputs. Index 0 of every bus is its LSB.

| Pin | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| `ref_in` | in | 1 | 100 MHz | reference, AC-coupled into `refbuf`, driven in every bench from 50 Ω with 100 ps edges |
| `ck_ref` | out | 1 | | buffered reference, CMOS, from `refbuf` on `vdd_osc` |
| `ck_fb` | out | 1 | | chain output through a kit buffer, 9.17 ns at the shortest (N = 22 at 4.8 GHz) |
| `ck_in` | out | 1 | | I phase of the divider, which also clocks the chain |
| `mod_l0` to `mod_l3` | in | 4 | falling `ck_fb` | chain moduli from the logic, N = 16 + `mod` |
| `dac_l0` to `dac_l5`, `dac_l6` | in | 7 | `ck_ref` | DAC magnitude and sign (`dac_l6` = 1 sinks), latched while `ck_ref` is low |
| `b0` to `b4` | in | 5 | `ck_ref`, slow | bank code, 1 switches a bit's capacitance in, band 31 is the lowest frequency |
| `pre0` to `pre5` | in | 6 | `ck_ref`, slow | ladder code, the V_int preset and the comparator threshold |
| `fine0` to `fine3` | in | 4 | `ck_ref`, slow | comparator threshold above the ladder, 1/16 of a ladder step a code |
| `preset` | in | 1 | `ck_ref` | connects V_int to the ladder |
| `cp_en_l` | in | 1 | falling `ck_ref` | enables both pumps, and low holds the PFD in reset |
| `cnt_en_l` | in | 1 | `ck_ref` | gate of `divcnt` and of its twin on I, 1 counts the Q phase's rising edges |
| `ck_cnt` | out | 1 | | `divcnt` bit 4, which falls on every wrap of the count |
| `cnt_low0` to `cnt_low4` | out | 5 | `ck_cnt` | `divcnt` bits 0 to 4, steady while the gate is closed and never cleared |
| `early` | out | 1 | `ck_ref` | 1 when the `ck_fb` edge came before the `ck_ref` edge, updated once a cycle |
| `vcmp` | out | 1 | `ck_ref` | latch comparator, 1 when V_int is above the threshold, clocked once a cycle |
| `vint`, `vprop` | analog | 1 each | | integral and proportional control nodes |
| `tp`, `tn` | analog | 1 each | | tank nodes |
| `vdd` | supply | | | 1.8 V for the pumps, bias, PFD, filter, dividers and kit buffers |
| `vdd_osc` | supply | | | shared rail of the oscillator and the reference buffer, fed through `rrail` (1 Ω) in every bench |
| `vss` | ground | | | |

The loop bench finds the band and preset on the transistor oscillator rather than through the band search, and the
bank, ladder and fine codes come straight from the bench's sources. The pumps have no trim input yet, so
`pump_trim` drives nothing.

### Quadrature outputs and lane taps

`qdiv` gives four CMOS phases at f_VCO/2. Every phase carries the same converter and the same load, since `divcnt`
on Q carries the same six CML clock pairs as `div23_cml` on I.

| Output | Phase | Load in the macro |
|---|---|---|
| `i` | 0° | `div23_cml` (reaches the macro as `ck_in`) |
| `q` | 90° | `divcnt` |
| `ib` | 180° | `div23_cml` |
| `qb` | 270° | `divcnt` |
| `lane0_i`, `lane0_q`, `lane0_ib`, `lane0_qb` to `lane3_qb` | 0, 90, 180, 270° at each lane tap | a 50 fF sampler each, through the clock spine (`spine`) |

The ring is symmetric, so a noiseless simulation can sit at its metastable point. Every level above `qdiv` must set
an `.ic` on the I latch (`v(x.l1p)=1.7 v(x.l1n)=1.3`) to start it.

### Logic

`nukspur_logic` runs on the rising edge of `ck_ref`, except the MASH and the far sides of its handshakes (falling
`ck_fb`), the lock detector's feedback count (falling `ck_fb`) and the band search's wrap counter (falling `ck_cnt`).

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| `rst_n` | in | 1 | async | reset, active low, released through a synchroniser in each domain |
| `reg_addr` | in | 5 | `ck_ref` | register address |
| `reg_wdata` | in | 16 | `ck_ref` | write data |
| `reg_we` | in | 1 | `ck_ref` | write strobe, taken on a rising `ck_ref` edge |
| `reg_rdata` | out | 16 | comb. | read data, combinational from `reg_addr` |
| `locked` | out | 1 | `ck_ref` | lock flag |
| `cal_sat` | out | 1 | `ck_ref` | DAC saturation flag |
| `ck_ref` | in | 1 | | reference clock, 100 MHz |
| `ck_fb` | in | 1 | | feedback clock, constrained at 8 ns |
| `ck_cnt` | in | 1 | | `divcnt` bit 4, which falls on every wrap (about 73 MHz) |
| `cnt_low` | in | 5 | `ck_cnt` | `divcnt` bits 4 to 0, read only while the gate is closed |
| `early` | in | 1 | async | PFD early/late bit, synchronised, readable in STATUS only |
| `vcmp` | in | 1 | async | comparator bit, synchronised |
| `band` | out | 5 | `ck_ref` | bank code |
| `mod` | out | 4 | falling `ck_fb` | chain moduli, N = 16 + `mod`, 7 after reset |
| `dac` | out | 7 | `ck_ref` | DAC code, `dac[6]` = 1 sinks, `dac[5:0]` magnitude, 0 after reset |
| `vpre` | out | 6 | `ck_ref` | ladder code |
| `vfine` | out | 4 | `ck_ref` | fine threshold above the ladder |
| `preset` | out | 1 | `ck_ref` | V_int on the ladder |
| `cp_en` | out | 1 | falling `ck_ref` | pump enable, from a falling-edge flop so that it rises half a period from the reference edges |
| `cnt_en` | out | 1 | `ck_ref` | `divcnt` gate |
| `pump_trim` | out | 2 | `ck_ref` | pump trim from TRIM |

## Registers

Every register is 16 bits. A write is taken on a rising `ck_ref` edge with `reg_we` high, and a read is
combinational. Bits not listed read 0, and addresses 0x0D to 0x0F read 0 and ignore writes. Commands are taken only
in the states named under Sequences, so software should wait for STATUS.busy to fall before the next one.

**CONTROL (0x00)**, reset 0x0000

| Bits | Access | Meaning |
|---|---|---|
| [0] | W, strobe | start: cold start on the current FCW |
| [1] | W, strobe | hop: relock on the new FCW with the stored codes of CHANNEL |
| [2] | W, strobe | calibrate: run the sign-LMS |
| [3] | R/W | manual mode |
| [4] | R/W | `cp_en` in manual mode |
| [5] | R/W | `preset` in manual mode |
| [6] | R/W | calibration dither in manual mode |

Strobes act for one cycle and read 0.

**STATUS (0x01)**, read only

| Bits | Meaning |
|---|---|
| [0] | `locked` |
| [1] | `cal_sat` |
| [2] | busy: a sequence or a rescale is running (clear in states 0, 8 and 12) |
| [3] | `fcw_busy`: FCW handshake in progress, or the `ck_fb` domain still in reset |
| [4] | `early`, synchronised |
| [5] | `vcmp`, synchronised |
| [11:8] | sequencer state (see Sequences) |

**FCW_LOW (0x02)**, reset 0x0000, and **FCW_HIGH (0x03)**, reset 0x02F0

| Register | Bits | Access | Meaning |
|---|---|---|---|
| FCW_LOW | [15:0] | R/W | FCW[15:0], staged by a write, while a read returns the committed FCW |
| FCW_HIGH | [9:0] | R/W | FCW[25:16], and a write commits both halves |

The FCW word is in units of 2^-20, so FCW[25:20] is the integer part (FCW_HIGH[9:4]). The reset value is 47.0.
For example, 47 + 1/64 is FCW_HIGH = 0x02F0 and FCW_LOW = 0x4000. Outside manual mode a write only sets the target,
and the FCW reaches the MASH and the pattern through start or hop.

**CHANNEL (0x04)**, reset 0x0000

| Bits | Access | Meaning |
|---|---|---|
| [2:0] | R/W | code table entry that the SAR fills and a hop reads |

**BAND (0x05)**, reset 0x0010

| Bits | Access | Meaning |
|---|---|---|
| [4:0] | R/W | a read returns `band`, and a write sets the manual band (reset 16) |

**THRESHOLD (0x06)**, reset 0x0820

| Bits | Access | Meaning |
|---|---|---|
| [5:0] | R/W | a read returns `vpre`, and a write sets the manual `vpre` (reset 32) |
| [11:8] | R/W | a read returns `vfine`, and a write sets the manual `vfine` (reset 8) |

**AMP (0x07)**, reset 0x0000

| Bits | Access | Meaning |
|---|---|---|
| [11:0] | R/W | A in DAC LSB with 6 fraction bits, of which the pattern uses A[11:6]. The engine writes it too, and a bus write clears `cal_sat` |

**THETA (0x08)**, reset 0x0000

| Bits | Access | Meaning |
|---|---|---|
| [15:0] | R/W | θ in 2^-16 turns, of which the pattern uses θ[15:8]. The engine writes it too |

**TRIM (0x09)**, reset 0x0001

| Bits | Access | Meaning |
|---|---|---|
| [1:0] | R/W | `pump_trim` |

**LMS (0x0A)**, reset 0x4024

| Bits | Access | Meaning |
|---|---|---|
| [3:0] | R/W | b: a block is 2^(8+b) cycles (reset 4, 4,096 cycles) |
| [7:4] | R/W | s: a step is 2^s/64 LSB in A and 2^(s+2)·2^-16 turn in θ (reset 2) |
| [15:8] | R/W | blocks per calibration, 0 runs one (reset 64) |

One calibration moves A by at most blocks × 2^s/64 LSB from where it starts, 4 LSB at the reset values. A
calibration reaches the DAC's full range (63 63/64 LSB) and can raise `cal_sat` only where that product passes 64,
for example 0x1487 (20 blocks in 4 LSB steps) followed by 0x0C68 for the fine steps (see Calibration).

**QUIET (0x0B)**, reset 0x0020

| Bits | Access | Meaning |
|---|---|---|
| [5:0] | R/W | \|F\| index in 1/128 steps from which a clamp of A leaves `cal_sat` low (reset 32, so 1/4) |

**SEARCH (0x0C)**, read only, reset 0x0000

| Bits | Meaning |
|---|---|
| [12:0] | count of the band that the last search chose |

**CODE0 to CODE7 (0x10 to 0x17)**, reset 0x0000

| Bits | Access | Meaning |
|---|---|---|
| [15] | R/W | valid |
| [10:5] | R/W | V_int code |
| [4:0] | R/W | band |

The SAR writes entry CHANNEL after the first lock of a channel, and wins over a bus write in the same cycle.

**PHASOR (0x18 to 0x1F)**, reset 0x0000, entries invalid

| Address | Bits | Access | Meaning |
|---|---|---|---|
| 0x18 + 2e | [11:0] | R/W | stored A of entry e |
| 0x19 + 2e | [15:0] | R/W | stored θ of entry e |

Entry e = 2·(odd integer part) + (negative offset), and an offset of exactly 1/2 counts as positive. A phasor is
referred to F = 0 and FCW = 0. Calibration stores a phasor and marks its entry valid, and so does a bus write of
either word. A rescale acts only on a valid entry.

## Operating conditions

| Quantity | Value |
|---|---|
| Supplies `vdd`, `vdd_osc` | 1.8 V ±5 % (1.71 to 1.89 V) |
| Temperature | −40 to 125 °C |
| Reference | 100 MHz |
| FCW | 46.0 to 48.0, so f_VCO 4.60 to 4.80 GHz and outputs 2.30 to 2.40 GHz |
| Shared rail resistance `rrail` | 1 Ω, stated in every bench |
| Chain ratio N | 22 to 26 in lock, about 20 to 28 during calibration |

The MASH's lock-mode limit assumes an FCW of 46.0 to 48.0. Every figure is judged at three corners:

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical |
| ss | ss | 1.71 V | 125 °C | high |
| ff | ff | 1.89 V | −40 °C | low |

## Sequences

The sequencer's state reads in STATUS[11:8]: 0 idle, 1 write, 2 bias, 3 preset, 4 search, 5 close, 6 reload,
7 SAR, 8 run, 9 calibration, 10 hop write, 11 hop load, 12 manual, 13 align. After reset the pumps are off, `band` is 16,
`vpre` 32, `mod` 7 and `dac` 0.

### Cold start

Software writes FCW_LOW and FCW_HIGH and then sets CONTROL.start, which is taken in states 0, 13, 5 and 8.

1. Write (1) sends the FCW through the handshake. It lands in both domains on the third `ck_ref` edge after the write,
   and `fcw_busy` clears within 6 cycles.
2. Bias (2) waits 50 cycles (0.5 µs) for the bias with the pumps off.
3. Preset (3) holds V_int on the ladder at code 32 (mid-range) for 20 cycles.
4. Search (4) runs a binary search of the bank in 5 trials. A trial waits 4 cycles after the band change, gates
   `divcnt` for 48 cycles and reads 6 cycles later, so it takes 58 cycles. The target is 24·FCW counts (about 1,128
   at FCW 47), compared in 1/16 of a count, and the search ends on the nearer of the last kept and last rejected
   band. Every trial's count is kept, and the SEARCH register reads the chosen one. When the phasor entry of the channel's
   parity and sign is valid, A and θ are rescaled from it (see Hop).
5. Align (13) keeps the pumps off and moves the feedback edge one divider input period (about 0.43 ns) later every
   4 cycles until the lock window sees it. After 63 steps the loop closes regardless.
6. Close (5) turns the pumps on at the next falling `ck_ref` edge and enables lock detection. `locked` rises after four
   32-cycle windows in a row in which every reference edge had its feedback edge within ±D. D is 8 delay cells,
   1.0 ns in the RTL simulation. The MASH alone moves the edges by up to ±425 ps. On the cells that the flow places
   for a stage (`clkinv_1` and `clkbuf_1`) the line times at 0.95 to 0.96 ns at tt_025C_1v80, 1.44 to 1.48 ns at
   ss_n40C_1v76, 1.89 to 1.95 ns at ss_n40C_1v60 (the flow's slow Liberty) and 0.63 to 0.66 ns at ff_n40C_1v95 and
   ff_100C_1v95, so D is not held to any band over the corners (`flow/delay_line.tcl`, OpenSTA on the kit's Liberty,
   cells alone without wire, `sta -no_init -exit flow/delay_line.tcl` at commit c28ebea). The window on the routed netlist is not timed by any bench.
7. Reload (6) reloads φR,frac from 2·acc1 through a second handshake, because the search and the alignment moved the
   oscillator's phase by whole cycles that the pattern never saw.
8. SAR (7), on a channel's first lock, captures V_int's code in 6 steps of 32 cycles (16 to settle the ladder, then a
   vote of 16 comparator bits in which 9 keep the bit), 192 cycles in all, and stores it with the band in CODE[CHANNEL].
9. Run (8) turns the DAC pattern on.

Loss of lock in any closed state returns to state 5, and the reload runs again. `locked` falls at once on a count
difference of two or more, or after 32 cycles in a row with a difference of one, so a 1 % frequency error is seen
within about 130 cycles.

### Hop

Software sets CHANNEL to the new channel's entry, writes the FCW and then sets CONTROL.hop, which is taken in state 8.
Hop write (10) sends the FCW while the loop still holds the old channel, so that it lands on the agreed cycle in both
domains. Once `fcw_busy` falls the pumps go off. With a valid CODE entry, hop load (11) loads the stored band and V_int
code, presets V_int for 20 cycles and rescales A and θ, and the loop then closes through align, close and reload
without a search or a SAR. The rescale gives A = \|H\|·A_stored and θ = θ_stored + ψ + 2π·FCW·f_REF·τ_d from the
committed table of \|H\| and ψ against \|F\| (64 bins), and takes 34 cycles on one serial multiplier. A channel
without valid codes takes the preset, the search and the SAR as in a cold start.

### Calibration

CONTROL.calibrate is taken in state 8 with `locked` high. Calibration (9) turns on the whole-word dither of the MASH's second stage,
which makes the comparator's bit independent of φR,frac, and correlates the synchronised `vcmp` with the signs of
the sine and cosine of the pattern's index turned back by the loop's phase. Each block (LMS.b) ends in one step of
A and one of θ against the sign of each sum. A and θ step only where \|F\| is below 1/32, and above it they hold. The
same block moves the 10-bit threshold {`vpre`, `vfine`} by one fine step when the comparator's balance leaves
1/16 of the block. After the last block the phasor is referred to F = 0 and stored in the entry of the channel's
parity and sign. With the reset values a calibration runs 64 blocks of 4,096 cycles (2.6 ms) in steps of 1/16 LSB,
so one calibration moves A by at most 4 LSB of the DAC's 63 and can't clamp A or raise `cal_sat` from A = 0. To reach
the DAC's full range, software runs a coarse calibration with larger steps and then a fine one, as the logic bench
does around the model: LMS = 0x1487 (20 blocks of 32,768 cycles in 4 LSB steps, up to 80 LSB), then LMS = 0x0C68
(12 blocks of 65,536 cycles in 1 LSB steps). With that sequence its case of a coupling beyond the DAC's range
(`lms_over_range`) clamps A and raises `cal_sat`. The control bench (`tb_control`) reaches 29 LSB against a 30 LSB
coupling with 0x2862 (40 blocks of 1,024 cycles in 1 LSB steps) and then 0x1056 (16 blocks of 16,384 cycles in
1/2 LSB steps), and raises `cal_sat` against 90 LSB with 0x5062 (80 blocks of 1,024 cycles in 1 LSB steps).

Software calibrates one channel of each integer parity and each sign of the offset, near the spur's peak, and the
rescale serves the rest. Loss of lock, start or hop ends a calibration without storing. When an LMS step or a
rescale asks for more than 63 63/64 LSB, A is clamped there, and `cal_sat` rises only where the \|F\| index is
below QUIET. A new calibration, a rescale within range or a write of AMP clears it.

### Manual mode

CONTROL.manual hands `band`, `vpre`, `vfine`, `preset`, `cp_en` and the calibration dither to the registers, A and
θ come from AMP and THETA, the DAC runs, and every FCW_HIGH write goes through the handshake. Clearing it returns
to state 0.

## Electrical characteristics

Every row of the specification and of the project's own configuration is listed. Each figure comes from the
clean-clone `.ci/run` of commit b600089 (`signoff run signoff/nukspur.toml`), except the model's ss figures and the
model's agreement at ss, which come from `signoff sim` of commit cd30dc7 (marked †), because that run's chain deck
ended before `ck_fb` fell at ss. The count through the macro's pins comes from `signoff sim` of commit da9010a
(marked §). Figures marked ‡ come from `signoff sim` of commit 7dd635d, whose `cp_prop` no
longer lets the DAC's sign add charge of its own: the pump and DAC benches, and the model's spur and one-LSB
figures. The same model runs read the bandwidth, phase margin, cold start and hop within 0.01 MHz, 0.1 deg and
0.01 µs of the rows below. Schematic means the hand-written cells with junction areas and stated wire loads,
and every bench of the loop simulates the drawn divider from its extraction. Model means the real-number model
with its blocks fitted on the schematics at the corner. The divider's own quadrature row is on its extraction
(`signoff/qdiv.toml`, run of 63ff54f: 0.429, 0.575 and 0.371 ps at tt, ss and ff, 0.806 ps at ss and −40 °C). The
loop rows take the two-run form. The settling run (fitted oscillator and dividers) gives the figure, which stands
only where 20 reference cycles with every block on transistors agree with it within 10 ps.

| Parameter | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency reached (GHz) | ≤ 4.60 | 4.207 | 3.990 | 4.443 | osc, schematic | met |
| Highest frequency reached (GHz) | ≥ 4.80 | 5.413 | 5.221 | 5.587 | osc, schematic | met |
| Least band overlap (share of a step) | ≥ 0.3334 | 0.776 | 0.393 | 0.898 | osc, schematic | met |
| Least reach either side of 0.9 V (share of a step) | ≥ 0.6 (own row) | 0.877 | 0.624 | 0.897 | osc, schematic | met |
| Phase error held, last 128 cycles (ps) | ≤ 20 | 1.46 | 9.47 | 4.98 | loop, settling run agreed by transistors | met |
| Frequency error, last 128 cycles (ppm) | ≤ 10 | 0.31 | 0.57 | 0.11 | loop, settling run agreed by transistors | met |
| Largest transistor edge from the settling run's (ps) | ≤ 10 (bench) | 6.21 | 5.51 | 4.51 | loop, transistors | met |
| Transistor periods counted wrong, of 21 | 0 (own row) | 0 | 0 | 0 | loop, transistors | met |
| V_int moves with the PFD's summed error | 1 (own row) | 1 | 1 | 1 | loop, transistors | met |
| Model against transistors after a 50 ps step (%) | ≤ 20 | 13.43 | 5.39 † | 10.49 | loop, model against transistors | met |
| Loop plus spine power (mW) | ≤ 90 at tt | 39.52 | 33.42 | 46.32 | loop, transistors, and spine run | met |
| Cold start to lock, 10 ppm and 20 ps (µs) | ≤ 10 | 6.60 | 6.76 † | 6.11 | model | met |
| Hop relock with stored codes (µs) | ≤ 3 | fails on the circuit's preset path; 2.81 on a one-pole preset | fails on the circuit's preset path; 2.89 † on a one-pole preset | at the limit on the circuit's preset path; 2.48 on a one-pole preset | model with a one-pole 63 ns preset that the circuit does not have | not met |
| Worst fundamental fractional spur after calibration (dBc) | ≤ −42 | < −49.49 ‡ | < −50.98 ‡ | < −50.72 ‡ | model, bounds | met |
| Same, stretch | ≤ −45 | < −49.49 ‡ | < −50.98 ‡ | < −50.72 ‡ | model, bounds | stretch, met |
| One DAC LSB alone at f_REF/64 (dBc) | no row | −63.19 ‡ | −60.16 ‡ | −67.54 ‡ | model | |
| Closed-loop bandwidth (MHz) | 1.4 to 2.6 | 2.196 | 1.765 † | 2.036 | model | met |
| Phase margin (deg) | ≥ 55 | 58.13 | 59.17 † | 55.78 | model | met |
| Random jitter, 10 kHz to 50 MHz (ps rms) | ≤ 1.5 | 0.474 | 0.624 | 0.351 | budget, schematic, estimate from device noise | met |
| Same, stretch | ≤ 1.2 | 0.474 | 0.624 | 0.351 | budget, schematic, estimate from device noise | stretch, met |
| Random and MASH quantization jitter (ps rms) | ≤ 1.5, stretch | 6.06 | 4.35 | 6.22 | budget, schematic, estimate | stretch, not met |
| In-band phase noise, 10 kHz to 1 MHz (dBc/Hz) | no row | −102.8 | −99.8 | −105.1 | budget, schematic, estimate | |
| Quadrature spacing error at the lane taps, nominal (ps) | ≤ 3 | 0.32 | 0.92 | 0.20 | quad, extracted divider, schematic spine | met |
| Same, 20 mismatch samples at tt (ps) | ≤ 3, mean + 3σ | 14.71 | | | quad, extracted divider, schematic spine | not met |
| Duty-cycle error at the lane taps, nominal (%) | ≤ 2 | 0.94 | 0.91 | 0.93 | quad, extracted divider, schematic spine | met |
| Same, 20 mismatch samples at tt (%) | ≤ 2, mean + 3σ | 4.35 | | | quad, extracted divider, schematic spine | not met |
| Pumps' mismatch with the PFD over V_int (%) | ≤ 1.5 (own row) | 0.62 ‡ | 1.16 ‡ | 1.36 ‡ | pump, schematic | met |
| DAC sign's own charge, worst of the sign alone and codes −1, −32, −63 (LSB) | ≤ 0.5 (own row) | 0.147 ‡ | 0.157 ‡ | 0.345 ‡ | dac, schematic | met |
| Buffer's falling-edge rail charge (share of rising) | ≤ 0.35 (own row) | 0.011 | 0.003 | 0.021 | refbuf, schematic | met |
| Chain periods counted wrong, of 21 at 4.8 GHz | 0 (own row) | 0 | 0 | 0 | chain, schematic | met |
| Chain slack on the first cell's modulus input (ps) | ≥ 0 (own row) | 147 | 50 | 206 | chain, schematic | met |
| Band search counter, counts off the tank's grid | 0 (own row) | 0 | 0 | 0 | divcnt, schematic | met |
| Band search count through the macro's pins, counts off the tank's edges | 0 (own row, tt) | 0 § | | | search_count, schematic | met |
| Comparator hysteresis, codes 8, 32 and 56 (mV) | ≤ 0.83 (own row) | 3.38 | no crossing | 0.09 | lf, schematic | not met at tt and ss |
| Comparator offset, the same codes (mV) | ≤ 3.3 (own row) | 0.50 | no crossing | 0.69 | lf, schematic | not met at ss |
| Bias start to 1 % of the CML current (ns) | ≤ 500 (own row) | 208 | 325 | 192 | bias, schematic | met |
| Logic bench cases failed | 0 at tt | 0 | | | logic, model at tt | met |
| Logic outputs unknown after reset | 0 | 0 | | | reset, Icarus | met |
| Routing, DRC and antenna violations of the logic | 0 | 0 | | | flow, the flow's own checks | met |
| Setup slack of the logic, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | −2.305 (slow), +1.137 (fast) | | | flow, the flow's own extraction | not met |
| Hold slack of the logic, the same corners (ns) | ≥ 0 | 0.108 | | | flow, the flow's own extraction | met |

At the crossings of the range (own rows, same run) the chain counts every ratio with 7.8 ps of slack at ss and
−40 °C and 172 ps at ff, 125 °C and 1.71 V, the counter counts right at both, the reference buffer's fall share
reads 0.010 and 0.018, and the bias starts in 215 and 415 ns. The pumps read 1.13 % and 2.16 % ‡ (a miss), and
the DAC's row reads 0.006 and 0.037 LSB ‡. The
comparator gives no crossing at some codes at ss and −40 °C, and reads 0.75 mV of offset and 3.05 mV of
hysteresis (a miss) at ff, 125 °C and 1.71 V. With the passives against the transistors, the chain stops dividing as
asked at ss, 125 °C and 1.71 V with resistors and capacitors low: its bench counts 8 of 21 periods one short, with
−169 ps of slack on the first cell's modulus input (schematic, decks of `signoff sim` at commit c28ebea with the
kit's resistor and capacitor files swapped), so the loop can't lock there. That case is a listed miss, and no row of
the sign-off runs it.

The status column follows the pending list (`signoff/pending`), which holds each open row with its reason:

- Device mismatch in the spine's near-minimum stages moves the lane taps' spacing by up to 13 ps, though the
  nominal spacing and duty are met at every corner.
- The filter's comparator does not evaluate at the ladder's low end at ss and −40 °C, gives no crossing at ss,
  and shows a band of about 3.4 mV in which its bit seems not to be monotonic in V_int at tt and at the fast-hot
  crossing.
- The proportional pump's mismatch reads 2.16 % ‡ at ff, 125 °C and 1.71 V.
- The hop relock row is met only on the model's one-pole preset. The sequencer presets V_int for 20 cycles
  through the ladder, with `cp_int`'s filter and the comparator's reference capacitor behind it, and on that path
  the hop fails the 3 µs limit at tt and ss and stands at the limit at ff.
- The chain stops dividing as asked at ss, 125 °C and 1.71 V with resistors and capacitors low.
- The logic's flow routes clean and meets hold but misses setup at the slow corner on output paths timed from the
  `ck_ref` tree's latency.

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so
the budget bench combines `.noise` at 16 bias points of the cycle with the oscillator's impulse sensitivity from
small charge kicks in one transient. The MASH's quantization jitter is not random. It is the larger part of the
total and is printed beside it.

## Plots

![Band tuning](plots/tuning.png)

Tuning curves of the 32 bands against V_int with V_prop at 0.9 V (osc bench, tt, schematic). The committed plot
was drawn from the oscillator bench's table at tt in the clean-clone run of 63ff54f. `make plots` redraws it from
the last sign-off's tt folder.

![Lock transient](plots/lock.png)

Lock at FCW = 47 + 1/64 (loop bench, tt, clean-clone run of b600089). V_int and the PFD error less the MASH's
accumulated phase are shown for the settling run (oscillator and dividers fitted, schematic) and the transistor
cycles (every block, schematic, divider extracted) on one time axis.

![Phase noise by source](plots/phase_noise_tt.png)

Phase noise at the oscillator by source (budget bench, tt, schematic, clean-clone run of b600089), an estimate from device noise.
The dashed line is the MASH's quantization noise, which is not random noise.

![Quadrature divider layout](plots/qdiv_layout.png)

The drawn quadrature divider (`layout/qdiv.tcl`, Magic, 25,958 um² in the run of 63ff54f), the only analog block drawn so far.

![Logic layout](plots/logic_layout.png)

The logic (`nukspur_logic`) placed and routed by the stock OpenROAD flow on sky130hd (`flow/`, diffusion, poly
and metal, 625 by 625 um die), drawn by `flow/layout_image.py` from the flow run of commit 186aac3.
