#!/usr/bin/env python3
"""Per-cycle model of the MASH's own tones through the linear dual-path loop."""

import argparse
import math

import numpy as np

# LOOP
F_REF = 100e6
T_REF = 1 / F_REF
I_P, R_P, C_P, K_VP = 220e-6, 20e3, 1.2e-12, 80e6
I_I, C_I, K_VI = 40e-6, 3.3e-12, 60e6

# MASH, as in the RTL
FRAC = 21
M = 1 << FRAC
BIT_SEED = 0x2A5C1F37
WORD_SEED = 0x0B36D2E95C1

N_LOW, N_HIGH = 22, 26

SETTLE = 8192
PERIOD = 2048  # every channel's pattern repeats within this many cycles

FRACTIONS = (1 / 1024, 1 / 256, 1 / 64, 1 / 16, 1 / 8, 1 / 4, 1 / 2)


def channels():
    rows = []
    for fraction in FRACTIONS:
        rows += [47 + fraction, 47 - fraction, 46 + fraction, 48 - fraction]
    return list(dict.fromkeys(rows)) + [46.0, 46 + 2 ** -20, 48 - 2 ** -20, 48.0]


def lfsr_streams(cycles):
    bits = np.empty(cycles, dtype=np.int64)
    words = np.empty(cycles, dtype=np.int64)
    bit_state, word_state = BIT_SEED, WORD_SEED
    for n in range(cycles):
        bits[n] = bit_state >> 30
        words[n] = word_state & (M - 1)
        bit_state = ((bit_state << 1) | (((bit_state >> 30) ^ (bit_state >> 27)) & 1)) & ((1 << 31) - 1)
        for _ in range(FRAC):
            word_state = ((word_state << 1) | (((word_state >> 40) ^ (word_state >> 37)) & 1)) & ((1 << 41) - 1)
    return bits, words


def mash(fcw_codes, shift, limit, bits, words):
    """N of every cycle for each FCW code (20 fraction bits), lock mode.

    shift is None for no second-stage dither, else r = word >> shift, uniform on [0, 2^-shift).
    With limit, N is held inside N_LOW to N_HIGH and the second carry takes the difference,
    so acc2 keeps what was not carried. Also returns the range of acc2.
    """
    n_int = fcw_codes >> FRAC
    x = fcw_codes & (M - 1)
    acc1 = np.zeros_like(x)
    acc2 = np.zeros_like(x)
    c2_prev = np.zeros_like(x)
    r_prev = np.zeros_like(x)
    b_prev = 0
    acc2_low = acc2_high = 0
    n_out = np.empty((len(bits), len(x)), dtype=np.int64)
    for n in range(len(bits)):
        b = int(bits[n])
        s1 = acc1 + x + b - b_prev
        c1 = s1 >> FRAC
        acc1 = s1 & (M - 1)

        r = r_prev if shift is None else np.full_like(x, int(words[n]) >> shift)
        s2 = acc2 + acc1 + r - r_prev
        c2 = s2 >> FRAC
        n_free = n_int + c1 + c2 - c2_prev
        n_out[n] = np.clip(n_free, N_LOW, N_HIGH) if limit else n_free
        c2 = c2 + n_out[n] - n_free
        acc2 = s2 - (c2 << FRAC)

        acc2_low, acc2_high = min(acc2_low, acc2.min()), max(acc2_high, acc2.max())
        c2_prev, r_prev, b_prev = c2, r, b
    return n_out, (acc2_low / M, acc2_high / M)


def loop_phase(n_cycles, fcw, mismatch):
    """Oscillator phase (rad) at each reference edge for the ratio sequence n_cycles."""
    t_in = 2 / (fcw * F_REF)
    t_vco = t_in / 2
    error_ratio = np.cumsum(n_cycles - fcw / 2, axis=0)
    decay = math.exp(-T_REF / (2 * R_P * C_P))
    p_gain = K_VP * R_P * C_P * (1 - decay)  # VCO cycles per volt of V_p over half a period
    up_scale, down_scale = 1 + mismatch / 2, 1 - mismatch / 2
    phase = np.zeros_like(fcw)
    v_int = np.zeros_like(fcw)
    v_p = np.zeros_like(fcw)
    out = np.empty(error_ratio.shape)
    for k in range(len(error_ratio)):
        out[k] = phase
        error = t_in * error_ratio[k] - t_vco * phase
        charge = error * np.where(error > 0, up_scale, down_scale)

        # half a period to the pump pulse, then the pulse, then the other half
        phase = phase + K_VI * v_int * T_REF / 2 + p_gain * v_p
        v_p = v_p * decay + I_P * charge / C_P
        v_int = v_int + I_I * charge / C_I
        phase = phase + K_VI * v_int * T_REF / 2 + p_gain * v_p
        v_p = v_p * decay
    return 2 * math.pi * out


def worst_line(phase, record):
    """Largest line (dBc at the oscillator) and its offset.

    Hann window over the last record cycles. Only the harmonics of f_REF/PERIOD are read, where
    every pattern's lines fall, and each is read with the noise in its bin.
    """
    tail = phase[-record:] - phase[-record:].mean(axis=0)
    window = np.hanning(record)[:, None]
    amplitude = 2 * np.abs(np.fft.rfft(tail * window, axis=0)) / window.sum()
    harmonics = np.arange(record // PERIOD, record // 2, record // PERIOD)
    lines = amplitude[harmonics]
    peak = lines.argmax(axis=0)
    level = 20 * np.log10(np.maximum(lines[peak, np.arange(phase.shape[1])], 1e-12) / 2)
    return level, harmonics[peak] * F_REF / record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shift", type=int, default=0, help="lock dither r on [0, 2^-shift)")
    parser.add_argument("--mismatch", type=float, default=0.0, help="up current less down, share of the mean")
    parser.add_argument("--record", type=int, default=19, help="log2 of the cycles in the spectrum")
    parser.add_argument("--sweep", action="store_true", help="worst line and N range against the dither's size")
    args = parser.parse_args()
    record = 1 << args.record

    fcw = np.array(channels())
    codes = np.array([round(value * (1 << 20)) for value in fcw], dtype=np.int64)
    bits, words = lfsr_streams(SETTLE + record)
    toned = np.abs(fcw - np.round(fcw)) > 1e-4

    forms = {"LSB only": (None, False), f"limited 2^-{args.shift}": (args.shift, True)}
    if args.sweep:
        forms = {"LSB only": (None, False)}
        for shift in (3, 2, 1, 0):
            forms[f"plain 2^-{shift}"] = (shift, False)
            forms[f"limited 2^-{shift}"] = (shift, True)

    results = {}
    for name, (shift, limit) in forms.items():
        n_cycles, acc2_range = mash(codes, shift, limit, bits, words)
        level, offset = worst_line(loop_phase(n_cycles, fcw, args.mismatch), record)
        results[name] = (level - 20 * math.log10(2), offset, n_cycles.min(axis=0), n_cycles.max(axis=0), acc2_range)

    print(f"pump mismatch {args.mismatch:.3f}, {record} cycles after {SETTLE}, Hann window, "
          f"bins of {F_REF / record / 1e3:.2f} kHz, worst line in dBc at the quadrature outputs")
    if args.sweep:
        print(f"{'form':>14} {'worst dBc':>10} {'N':>7} {'acc2':>14}")
        for name, (level, _, low, high, (acc2_low, acc2_high)) in results.items():
            print(f"{name:>14} {level[toned].max():10.1f} {low.min():3d}..{high.max():2d} "
                  f"{acc2_low:6.2f}..{acc2_high:5.2f}")
        return

    header = f"{'FCW':>13} {'frac_s':>10}"
    for name in forms:
        header += f" | {name + ' dBc':>18} {'MHz':>6} {'N':>6}"
    print(header)
    for i, value in enumerate(fcw):
        line = f"{value:13.8f} {value - round(value):+10.7f}"
        for level, offset, low, high, _ in results.values():
            tone = f"{level[i]:18.1f} {offset[i] / 1e6:6.3f}" if toned[i] else f"{'':>18} {'':>6}"
            line += f" | {tone} {low[i]:2d}..{high[i]:2d}"
        print(line)
    for name, (level, _, low, high, (acc2_low, acc2_high)) in results.items():
        print(f"{name}: worst {level[toned].max():.1f} dBc, N {low.min()} to {high.max()}, "
              f"acc2 {acc2_low:.3f} to {acc2_high:.3f}")


if __name__ == "__main__":
    main()
