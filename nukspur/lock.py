"""Lock figures of the closed loop from its reference, feedback and divider-input edges.

The PFD time error of cycle k is e[k] = t_fb[k] - t_ref[k]. The MASH moves each feedback edge by its accumulated
error q[k] = T_in * sum(N[j] - FCW/2), which is known from the division ratios counted on the divider input
(T_in = 2 / (FCW * f_REF)). q is bounded with zero mean, so its mean over the whole record is taken out. The phase
error is the mean of e - q over the final window, and the frequency error is the least-squares slope of e - q there.
The line at f_SC = |FCW_frac,s| * f_REF is the amplitude of e - q at that offset, after its mean and slope, read also
as dBc at the quadrature outputs, where a time error of amplitude A gives sidebands of pi * f_VCO * A / 2.
"""

import argparse
import sys

import numpy as np

from .waves import WaveError, crossings, read_table


class LockError(Exception):
    """Edges that can't give a lock figure."""


def ratios(t_fb, t_in):
    """Divider-input periods between successive feedback edges."""
    counts = np.diff(np.searchsorted(t_in, t_fb, side="right"))
    if np.any((counts < 16) | (counts > 31)):
        bad = counts[(counts < 16) | (counts > 31)]
        raise LockError(f"division ratio {bad[0]} is outside the chain's 16 to 31")
    return counts


def residues(t_ref, t_fb, counts, fcw, f_ref, start):
    """Feedback edge times from start on, and e - q at each, with one index offset pairing them all.

    counts[k] is the ratio of the cycle that ends at t_fb[k + 1].
    """
    t_period_in = 2.0 / (f_ref * fcw)
    accumulated = np.concatenate([[0.0], np.cumsum(counts - fcw / 2.0)]) * t_period_in
    known = accumulated - accumulated.mean()

    # A slip then shows as drift, not as a jump back to the nearest edge.
    chosen = np.nonzero(t_fb >= start)[0]
    shift = int(np.argmin(np.abs(t_ref - t_fb[chosen[0]]))) - chosen[0]
    chosen = chosen[(chosen + shift >= 0) & (chosen + shift < len(t_ref))]
    if len(chosen) < 8:
        raise LockError("fewer than 8 feedback edges have a reference edge")
    return t_fb[chosen], t_fb[chosen] - t_ref[chosen + shift] - known[chosen]


def offset_line(times, residue, frequency):
    """Amplitude of residue's component at frequency, fitted with its mean and slope."""
    x = times - times[0]
    basis = np.column_stack([np.ones_like(x), x, np.cos(2 * np.pi * frequency * x), np.sin(2 * np.pi * frequency * x)])
    solution, *_ = np.linalg.lstsq(basis, residue, rcond=None)
    return float(np.hypot(solution[2], solution[3]))


def figures(t_ref, t_fb, t_in, fcw, f_ref, window, settled=0.0, counts=None, cycles=None):
    """Lock figures over the final window (s), or over the last cycles feedback edges where given. Edge times in s.

    Feedback edges before settled (s), while the MASH does not run yet, are left out of the MASH's error. The
    ratios come from the divider-input edges t_in, or are given as counts, one for each feedback cycle.
    """
    t_ref, t_fb = (np.asarray(edges, float) for edges in (t_ref, t_fb))
    if counts is None:
        t_in = np.asarray(t_in, float)
        if len(t_in) < 16 * 8:
            raise LockError(f"only {len(t_in)} divider input edges")
        counts = ratios(t_fb, t_in)
    counts = np.asarray(counts)
    if len(counts) != len(t_fb) - 1:
        raise LockError(f"{len(counts)} ratios for {len(t_fb)} feedback edges")
    first = int(np.searchsorted(t_fb, settled))
    t_fb, counts = t_fb[first:], counts[first:]
    for name, edges in (("reference", t_ref), ("feedback", t_fb)):
        if len(edges) < 8:
            raise LockError(f"only {len(edges)} {name} edges")
    if cycles is not None:
        if cycles > len(t_fb) - 1:
            raise LockError(f"the window of {cycles} cycles is longer than the record of {len(t_fb) - 1}")
        start = t_fb[-cycles]
    elif window > t_fb[-1] - t_fb[0]:
        raise LockError(f"the window of {window * 1e6:g} us is longer than the record")
    else:
        start = t_fb[-1] - window

    times, residue = residues(t_ref, t_fb, counts, fcw, f_ref, start)
    (slope, _), covariance = np.polyfit(times - times[0], residue, 1, cov=True)
    found = {
        "phase_err_ps": abs(residue.mean()) * 1e12,
        "phase_err_signed_ps": residue.mean() * 1e12,
        "freq_err_ppm": abs(slope) * 1e6,
        "freq_err_signed_ppm": -slope * 1e6,
        "freq_err_stderr_ppm": float(np.sqrt(covariance[0, 0])) * 1e6,
        "residue_rms_ps": residue.std() * 1e12,
        "window_cycles": len(times),
        "ratio_min": int(counts.min()),
        "ratio_max": int(counts.max()),
        "ratio_mean": float(counts.mean()),
    }
    offset = abs(fcw - np.floor(fcw + 0.5)) * f_ref
    if offset > 0:
        line = offset_line(times, residue, offset)
        found["residue_fsc_ps"] = line * 1e12
        found["residue_fsc_dbc"] = 20 * np.log10(np.pi * fcw * f_ref * line / 2)
    return found


def edges_of(path, level, names=("ck_ref", "ck_fb", "ck_in"), more=()):
    """Rising edges of the three clocks in a wrdata table, and the table."""
    wave = read_table(path, [*names, *more])
    return [crossings(wave["time"], wave[name], level) for name in names], wave


def from_table(path, fcw, f_ref, window, level, settled=0.0, counts=None, cycles=None):
    """Lock figures of a wrdata table; counts, where given, are (time, ratio) rows paired with the nearest edge."""
    (t_ref, t_fb, t_in), _ = edges_of(path, level)
    if counts is not None:
        counts = paired(t_fb[1:], counts)
    return figures(t_ref, t_fb, t_in, fcw, f_ref, window, settled, counts, cycles)


def paired(edges, rows):
    """The value of the (time, value) row nearest each edge; a row must lie within 1 ns."""
    rows = np.asarray(rows, float).reshape(-1, 2)
    nearest = np.abs(rows[:, 0][None, :] - np.asarray(edges)[:, None]).argmin(axis=1)
    if np.any(np.abs(rows[nearest, 0] - edges) > 1e-9):
        raise LockError("a feedback edge has no logged ratio within 1 ns")
    return rows[nearest, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nukspur.lock", description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata file with columns time ck_ref ck_fb ck_in")
    parser.add_argument("--fcw", type=float, required=True)
    parser.add_argument("--fref", type=float, default=100e6)
    parser.add_argument("--window", type=float, default=0.5e-6)
    parser.add_argument("--level", type=float, required=True, help="logic threshold, V")
    parser.add_argument("--settled", type=float, default=0.0, help="the MASH runs from here on, s")
    args = parser.parse_args(argv)
    try:
        found = from_table(args.table, args.fcw, args.fref, args.window, args.level, args.settled)
    except (WaveError, LockError) as error:
        print(f"lock: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
