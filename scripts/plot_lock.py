#!/usr/bin/env python3
"""Plots the loop bench's lock transient: the settling run and the transistor cycles on one time axis."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nukspur import lock  # noqa: E402

FCW = 47 + 1 / 64
F_REF = 100e6
LEVEL = 0.9


def mash_start(logged):
    rows = np.loadtxt(logged, ndmin=2)
    return rows[np.nonzero(rows[:, 1] != 23)[0][0], 0]


def residue(table, counts, start):
    (t_ref, t_fb, _), wave = lock.edges_of(table, LEVEL, more=("vint",))
    t_fb = t_fb[t_fb >= start]
    times, values = lock.residues(t_ref, t_fb, counts(t_fb), FCW, F_REF, t_fb[0])
    return times, values, wave


def main(folder, picture):
    folder = Path(folder)
    start = mash_start(folder / "settle" / "nukspur_logic_n.txt")
    logged = np.loadtxt(folder / "settle" / "chain_counts.txt", ndmin=2)
    settle = residue(folder / "settle" / "loop.txt", lambda t_fb: lock.paired(t_fb[1:], logged), start)
    (_, _, t_in), _ = lock.edges_of(folder / "transistor" / "loop.txt", LEVEL)
    transistor = residue(folder / "transistor" / "loop.txt", lambda t_fb: lock.ratios(t_fb, t_in), start)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(settle[2]["time"] * 1e6, settle[2]["vint"], label="V_int, settling run")
    upper.plot(transistor[2]["time"] * 1e6, transistor[2]["vint"], label="V_int, transistor cycles")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(settle[0] * 1e6, settle[1] * 1e12, ".-", markersize=3, label="settling run")
    lower.plot(transistor[0] * 1e6, transistor[1] * 1e12, "x", markersize=4, label="transistor cycles")
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("PFD error less MASH (ps)")
    lower.set_xlabel("time (us)")
    lower.set_xscale("symlog", linthresh=0.4)
    lower.legend(loc="upper right", fontsize=8)
    upper.set_title("Lock at FCW = 47 + 1/64, bench loop, tt\n"
                    "settling run: oscillator and dividers fitted; transistor cycles: every block", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
