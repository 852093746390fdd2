#!/usr/bin/env python3
"""Plots the lock transient of a loop run: V_int, V_prop and the PFD time error less the MASH's."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nukspur import lock  # noqa: E402

FCW = 47 + 1 / 64
F_REF = 100e6


def main(table, picture, title="bench loop, tt, schematic"):
    (t_ref, t_fb, t_in), wave = lock.edges_of(table, 0.9, more=("vint", "vprop"))
    times, residue = lock.residues(t_ref, t_fb, lock.ratios(t_fb, t_in), FCW, F_REF, t_fb[0])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(wave["time"] * 1e6, wave["vint"], label="V_int")
    upper.plot(wave["time"] * 1e6, wave["vprop"], label="V_prop", linewidth=0.5)
    upper.set_ylabel("V")
    upper.legend(loc="upper right", fontsize=8)
    lower.plot(times * 1e6, residue * 1e12, ".-", markersize=3)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("PFD error less MASH (ps)")
    lower.set_xlabel("time (us)")
    upper.set_title(f"Lock transient, FCW = 47 + 1/64 ({title})", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
