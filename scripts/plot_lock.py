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


def main(folder, picture):
    folder = Path(folder)
    logged = np.loadtxt(folder / "settle" / "nukspur_logic_n.txt", ndmin=2)
    start = logged[np.nonzero(logged[:, 1] != 23)[0][0], 0]

    # SETTLING RUN
    (t_ref, t_fb, _), settle = lock.edges_of(folder / "settle" / "loop.txt", LEVEL, more=("vint",))
    t_fb = t_fb[t_fb >= start]
    counts = lock.paired(t_fb[1:], np.loadtxt(folder / "settle" / "chain_counts.txt", ndmin=2))
    times, residue = lock.residues(t_ref, t_fb, counts, FCW, F_REF, t_fb[0])

    # TRANSISTOR CYCLES
    # Both runs share the reference edges, so a transistor cycle's error less the MASH's is the settling run's
    # on the same cycle plus the difference of their feedback edges.
    (_, fb_transistor, _), transistor = lock.edges_of(folder / "transistor" / "loop.txt", LEVEL, more=("vint",))
    fb_transistor = fb_transistor[fb_transistor >= start]
    nearest = np.argmin(np.abs(times[None, :] - fb_transistor[:, None]), axis=1)
    moved = residue[nearest] + fb_transistor - times[nearest]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(settle["time"] * 1e6, settle["vint"], label="V_int, settling run")
    upper.plot(transistor["time"] * 1e6, transistor["vint"], label="V_int, transistor cycles")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(times * 1e6, residue * 1e12, ".-", markersize=3, label="settling run")
    lower.plot(fb_transistor * 1e6, moved * 1e12, "x", markersize=4, label="transistor cycles")
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("PFD error less MASH (ps)")
    lower.set_xlabel("time (us)")
    lower.set_xscale("symlog", linthresh=0.5, linscale=2)
    lower.legend(loc="upper right", fontsize=8)
    upper.set_title("Lock at FCW = 47 + 1/64, bench loop, tt\n"
                    "settling run: oscillator and dividers fitted; transistor cycles: every block", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
