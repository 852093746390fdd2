#!/usr/bin/env python3
"""Plots the lock transient of the loop bench's settling run: V_int, V_prop and the PFD error less the MASH's."""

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
SETTLED = 150e-9


def main(folder, picture):
    folder = Path(folder)
    (t_ref, t_fb, _), wave = lock.edges_of(folder / "settle.txt", 0.9, more=("vint", "vprop"))
    counts = lock.paired(t_fb[1:], np.loadtxt(folder / "chain_counts.txt", ndmin=2))
    first = int(np.searchsorted(t_fb, SETTLED))
    times, residue = lock.residues(t_ref, t_fb[first:], counts[first:], FCW, F_REF, t_fb[first])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(wave["time"] * 1e6, wave["vint"], label="V_int")
    upper.plot(wave["time"] * 1e6, wave["vprop"], label="V_prop", linewidth=0.5)
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(times * 1e6, residue * 1e12, ".-", markersize=3)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("PFD error less MASH (ps)")
    lower.set_xlabel("time (us)")
    upper.set_title("Lock at FCW = 47 + 1/64, bench loop, settling run, tt\n"
                    "(transistor PFD, pumps, filter, bias, buffer; oscillator and dividers fitted)", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
