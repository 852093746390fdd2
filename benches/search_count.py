#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loop import TRANSISTOR_LEVELS, TRANSISTOR_START, nodeset, nodeset_lines, oscillator_guess  # noqa: E402
from nukspur.rig import (BIAS, BIAS_NODES, BIAS_PORTS, F_REF, POINTS_PER_CYCLE, BenchError, band_params,  # noqa: E402
                         bias_point, run_decks, search_params, setting, tank_frequency, write_deck)
from nukspur.waves import WaveError, crossings, read_table  # noqa: E402

# OPERATING POINTS
# Band and V_int near each end of the range at tt. The loop's search deck gave 4.610 GHz on band 18 and
# 4.824 GHz on band 12 at 0.9 V, and moved by about 70 and 77 MHz/V below it.
POINTS = {"low": (18, 0.76), "high": (12, 0.60)}

# GATE
# The logic's band search gates the counter for 48 reference cycles and reads six cycles after the close.
GATE_CYCLES = 48
READ_CYCLES = 6
WANT_OPEN = 2.5e-9             # mid-period; the gate opens on the next rising edge of ck_ref, near 7 ns
START_RUN = 1.1e-9
# The tank and Q run from about 2 ns. The count is judged on the run's own tank edges, so the count runs take
# T_VCO/30 rather than the loop's T_VCO/40 to hold their CPU, and their tank runs about 0.15 % slower.
COUNT_POINTS = 30
APERTURE = 30e-12              # a q edge this close before a handover may count either way, as in the divcnt bench
COUNT_WRAP = 8192              # the logic's 13-bit count


def decks(folder, name, lines, tmax, tstop):
    paths = []
    for key, (band, vint) in POINTS.items():
        params = band_params(band) | {"vint_set": f"{vint:.6f}", "vprop_set": f"{BIAS['vcm']:.6f}",
                                      "tmax": f"{tmax[key]:.6g}", "tstop": f"{tstop:.6g}",
                                      "want_open": f"{WANT_OPEN:.6g}",
                                      "want_shut": f"{WANT_OPEN + GATE_CYCLES / F_REF:.6g}"}
        paths.append(write_deck(folder / key, name, "search_count.sp", params, (), TRANSISTOR_LEVELS,
                                lines=TRANSISTOR_START + lines[key]))
    return paths


def first_after(times, t):
    later = times[times > t]
    if len(later) == 0:
        raise BenchError(f"no crossing after {t * 1e9:.3f} ns")
    return later[0]


def last_before(times, t):
    earlier = times[times < t]
    if len(earlier) == 0:
        raise BenchError(f"no crossing before {t * 1e9:.3f} ns")
    return earlier[-1]


def low_bits(wave, t, vh):
    return sum(int(np.interp(t, wave["time"], wave[f"cnt_low{bit}"]) > vh) << bit for bit in range(5))


def measure(table, vdd):
    """Tank frequency, the count expected from the tank's own edges inside the counter's window, and the count
    read from ck_cnt and cnt_low as the logic reads it."""
    names = ["tank", "ck_q", "ck_ref", "cnt_en_l", "tog", "hold", "ck_cnt"] + [f"cnt_low{bit}" for bit in range(5)]
    wave = read_table(table, names)
    time, vh = wave["time"], vdd / 2
    rises = {name: crossings(time, wave[name], vh) for name in ("ck_q", "ck_ref", "cnt_en_l", "tog", "hold")}
    falls = {name: crossings(time, wave[name], vh, rising=False) for name in ("cnt_en_l", "tog", "hold", "ck_cnt")}
    tank = crossings(time, wave["tank"], 0.0)

    # GATE AGAINST CK_REF
    en_on = first_after(rises["cnt_en_l"], 0.0)
    en_off = first_after(falls["cnt_en_l"], en_on)
    ref_open = last_before(rises["ck_ref"], en_on)
    ref_close = last_before(rises["ck_ref"], en_off)
    after = rises["ck_ref"][rises["ck_ref"] > ref_close]
    if len(after) < READ_CYCLES:
        raise BenchError(f"the run ends {len(after)} ck_ref edges after the gate closes, before the read")
    ref_read = after[READ_CYCLES - 1]

    # COUNT READ
    # As the logic does: the low bits before the gate and after the read, joined to the falls of ck_cnt between.
    before, read = low_bits(wave, ref_open - 10e-12, vh), low_bits(wave, ref_read - 10e-12, vh)
    wraps = int(np.sum((falls["ck_cnt"] > ref_open) & (falls["ck_cnt"] < ref_read)))
    count = (32 * wraps + read - before) % COUNT_WRAP

    # COUNTING WINDOW
    # The A flop's master counts on the toggle branch between the two handovers, and the first q rise after each
    # handover, or within the aperture before it, may count either way.
    tog_on, hold_off = first_after(rises["tog"], en_on), first_after(falls["hold"], en_on)
    tog_off, hold_on = first_after(falls["tog"], tog_on), first_after(rises["hold"], hold_off)
    open_start = min(tog_on, hold_off) - APERTURE
    close_start = min(hold_on, tog_off) - APERTURE

    # EXPECTED COUNT
    # Q's grid is every second rising crossing of the tank from the last rise of q before the gate, at that
    # rise's delay, so it follows the tank's own period, which the reference buffer's kicks move within each
    # reference period.
    q_start = last_before(rises["ck_q"], en_on)
    first = np.searchsorted(tank, q_start) - 1
    if first < 0:
        raise BenchError("no tank edge before the last q rise ahead of the gate")
    grid = tank[first::2] + (q_start - tank[first])
    if grid[-1] <= close_start:
        raise BenchError("the tank's edges end before the gate closes")
    sure = either = 0
    opened = False
    for edge in grid[1:]:
        if edge > close_start:
            either += 1
            break
        if opened:
            sure += 1
        elif edge > open_start:
            either += 1
            opened = True
    distance = [(count - n) % COUNT_WRAP for n in range(sure, sure + either + 1)]
    errors = min(min(d, COUNT_WRAP - d) for d in distance)

    # Q AGAINST THE GRID
    inside = rises["ck_q"][(rises["ck_q"] > tog_on) & (rises["ck_q"] < tog_off)]
    slip = np.abs(inside[:, None] - grid[None, :]).min(axis=1).max() if len(inside) else np.inf
    counted = tank[(tank > tog_on) & (tank < tog_off)]
    return {"tank_ghz": (len(counted) - 1) / (counted[-1] - counted[0]) / 1e9,
            "window_ns": (tog_off - tog_on) * 1e9, "gate_after_ck_ref_ps": (en_on - ref_open) * 1e12,
            "close_after_ck_ref_ps": (en_off - ref_close) * 1e12, "count_expected": sure,
            "count_either_way": either, "count_read": count, "count_wraps": wraps, "q_slip_ps": slip * 1e12,
            "count_errors": errors, "time_points": len(time)}


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    BIAS.update(bias_point(folder))
    held = {f"xloop.xbias.{node}" for node in BIAS_NODES} | {f"xloop.{port}" for port in BIAS_PORTS}
    held |= {"vint", "vprop", "xloop.xqdiv.l1p", "xloop.xqdiv.l1n"}
    cpu = 0.0

    # OSCILLATOR ALONE
    # The search deck's oscillator gives the whole loop's tank, oscillator and divider nodes a first guess,
    # and its tank frequency stands beside the macro's.
    tmax, guesses = {}, {}
    searches = [write_deck(folder / key, "search", "loop_search.sp",
                           search_params(band, vint, BIAS["vcm"], 1 / 4.7e9 / POINTS_PER_CYCLE))
                for key, (band, vint) in POINTS.items()]
    for key, path, (values, used, _) in zip(POINTS, searches, run_decks(searches)):
        cpu += used
        tmax[key] = 1 / tank_frequency(values) / COUNT_POINTS
        guesses[key] = nodeset_lines(oscillator_guess(path.with_suffix(".log")))
        print(f"{key}_search_tank_ghz = {tank_frequency(values) / 1e9:.4f}")

    # START RUN AND COUNT RUNS
    # As in the loop bench, a short run with device bypass gives every node a guess, from which each count run
    # solves its own operating point with bypass off.
    starts = decks(folder, "start", {key: [".option bypass=1"] + lines for key, lines in guesses.items()}, tmax,
                   START_RUN)
    cpu += sum(used for _, used, _ in run_decks(starts))
    counts = decks(folder, "count", {key: nodeset(path, held) for key, path in zip(POINTS, starts)}, tmax,
                   WANT_OPEN + (GATE_CYCLES + READ_CYCLES + 1) / F_REF)
    results = run_decks(counts)
    errors = 0
    for key, path, (_, used, _) in zip(POINTS, counts, results):
        cpu += used
        found = measure(path.parent / "count.txt", vdd)
        for name, value in found.items():
            print(f"{key}_{name} = {value:.6g}")
        print(f"{key}_cpu_s = {used:.1f}")
        errors += found["count_errors"]
    print(f"count_errors = {errors}")
    print(f"search_count_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveError, KeyError, OSError) as error:
        print(f"search_count bench: error: {error}", file=sys.stderr)
        sys.exit(1)
