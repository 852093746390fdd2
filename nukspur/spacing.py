"""Quadrature spacing and duty cycle of the four phases at each lane tap, from an ngspice wrdata table.

A lane is read by itself, against its I phase. Cycle k runs from I rising edge k to I rising edge k + 1, and that
span is the cycle's period T. The rising edges of Q, Ib and Qb belong T/4, T/2 and 3T/4 after I edge k. The spacing
error is the largest distance (ps) of one of these edges from its place, over the window's cycles. I carries no
error by this definition, so a late I reads as the same error on the other three phases. Because each cycle has
its own origin and period, rather than a line fitted through the whole window, slow wander of the clock stays out
of the figure. An edge more than T/8 from its place can't be paired and stops the reading.

The duty error is the largest distance of high time over period from 50 % (percentage points), over the four
phases and the window's cycles. The high time runs from a phase's rising edge to its next falling edge, and the
period to its next rising edge.

Unless a mapping is given, lane n has the single-ended columns ln_i, ln_q, ln_ib and ln_qb (l0_i to l3_qb for four
lanes). Edges are crossings of a threshold, vdd/2 by default.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .waves import WaveError, crossings, read_table

PHASES = ("i", "q", "ib", "qb")
MIN_CYCLES = 8
PERIOD_TOLERANCE = 0.05  # of the window's median I period
REACH = 0.125            # of the period, the farthest an edge is looked for from its place


class SpacingError(WaveError):
    """Phases whose edges can't give a spacing or duty figure."""


@dataclass
class Lane:
    spacing_err_ps: float
    duty_err_pct: float
    period_ps: float
    cycles: int
    offset_ps: dict  # mean signed distance of each phase's rising edge from its place
    duty_pct: dict   # mean duty cycle of each phase


def default_lanes(count=4):
    """Column names (I, Q, Ib, Qb) of lanes 0 to count - 1."""
    return {lane: tuple(f"l{lane}_{phase}" for phase in PHASES) for lane in range(count)}


def nearest(edges, targets):
    """Index of the edge nearest each target."""
    index = np.clip(np.searchsorted(edges, targets), 1, len(edges) - 1)
    earlier = np.abs(targets - edges[index - 1]) <= np.abs(edges[index] - targets)
    return index - earlier


def refined_crossings(time, value, level, rising=True):
    """Crossings of level, each moved onto the cubic through the two samples either side of it.

    Linear interpolation alone misplaces a 30 ps edge by up to 0.06 ps at a 5 ps time step. A crossing is left
    where the line put it when it lacks two samples on a side or the cubic's root leaves the sample interval.
    """
    found = crossings(time, value, level, rising)
    index = np.searchsorted(time, found, side="right") - 1
    inner = (index >= 1) & (index + 2 < len(time))
    index, start = index[inner], found[inner]
    if not len(index):
        return found

    # Local coordinates in units of the interval, so the 4 by 4 systems stay well conditioned.
    width = time[index + 1] - time[index]
    points = index[:, None] + np.arange(-1, 3)
    x = (time[points] - start[:, None]) / width[:, None]
    coefficients = np.linalg.solve(x[:, :, None] ** np.arange(4), (value[points] - level)[:, :, None])[:, :, 0]
    root = np.zeros(len(index))
    for _ in range(4):
        powers = root[:, None] ** np.arange(4)
        slope = coefficients[:, 1] + 2 * coefficients[:, 2] * root + 3 * coefficients[:, 3] * root**2
        root -= np.sum(coefficients * powers, axis=1) / np.where(slope == 0, np.inf, slope)
    refined = start + root * width
    keep = (refined >= time[index]) & (refined <= time[index + 1]) & np.isfinite(refined)
    found[np.nonzero(inner)[0][keep]] = refined[keep]
    return found


def check_periods(periods, typical, what):
    bad = np.nonzero(np.abs(periods - typical) > PERIOD_TOLERANCE * typical)[0]
    if len(bad):
        raise SpacingError(f"{what}: a period of {periods[bad[0]] * 1e12:.1f} ps against a median of "
                           f"{typical * 1e12:.1f} ps, beyond {PERIOD_TOLERANCE:.0%}")


def lane_figures(time, waves, level, start=0.0, skip_cycles=0, name="lane"):
    """Spacing and duty of one lane from its four waves (I, Q, Ib, Qb) sampled on time (s).

    The window begins at the first I rising edge at or after start (s), past skip_cycles further I edges.
    """
    time = np.asarray(time, float)
    waves = [np.asarray(wave, float) for wave in waves]
    if len(waves) != 4:
        raise SpacingError(f"{name}: {len(waves)} phases, not 4")
    if not all(np.all(np.isfinite(wave)) for wave in [time, *waves]):
        raise SpacingError(f"{name}: values that are not finite")
    rising = [refined_crossings(time, wave, level) for wave in waves]
    falling = [refined_crossings(time, wave, level, rising=False) for wave in waves]

    # WINDOW
    reference = rising[0][rising[0] >= start][skip_cycles:]
    if len(reference) < MIN_CYCLES + 2:
        raise SpacingError(f"{name}: {len(reference)} I rising edges in the window, at least {MIN_CYCLES + 2} needed")
    periods = np.diff(reference)
    typical = float(np.median(periods))
    check_periods(periods, typical, f"{name} I")

    # The last I cycle is not read, so that Qb's falling edge and next rising edge in every cycle read lie inside
    # the record.
    periods, reference = periods[:-1], reference[:-2]

    # EDGES OF EACH PHASE
    offsets, duties = [], []
    for step, (phase, up, down) in enumerate(zip(PHASES, rising, falling)):
        what = f"{name} {phase.upper()}"
        if len(up) < 2:
            raise SpacingError(f"{what}: {len(up)} rising edges in the record")
        place = reference + step * periods / 4
        index = nearest(up, place)
        offset = up[index] - place
        far = np.nonzero(np.abs(offset) > REACH * periods)[0]
        if len(far):
            raise SpacingError(f"{what}: no rising edge within a period/8 of its place at "
                               f"{place[far[0]] * 1e9:.4f} ns")
        extra = np.nonzero(np.diff(index) != 1)[0]
        if len(extra):
            raise SpacingError(f"{what}: an extra rising edge after {up[index[extra[0]]] * 1e9:.4f} ns")
        if index[-1] + 1 >= len(up):
            raise SpacingError(f"{what}: the record ends before the rising edge after {up[index[-1]] * 1e9:.4f} ns")

        # Crossings of one wave alternate, so exactly one falling edge lies between two rising edges.
        edge, after = up[index], up[index + 1]
        first = np.searchsorted(down, edge, side="right")
        own = after - edge
        check_periods(own, typical, what)
        offsets.append(offset)
        duties.append((down[first] - edge) / own)

    offsets, duties = np.array(offsets), np.array(duties)
    return Lane(
        spacing_err_ps=float(np.abs(offsets).max()) * 1e12,
        duty_err_pct=float(np.abs(duties - 0.5).max()) * 100,
        period_ps=float(periods.mean()) * 1e12,
        cycles=len(reference),
        offset_ps={phase: float(row.mean()) * 1e12 for phase, row in zip(PHASES, offsets)},
        duty_pct={phase: float(row.mean()) * 100 for phase, row in zip(PHASES, duties)},
    )


def measure(path, lanes=None, vdd=1.8, level=None, start=0.0, skip_cycles=0):
    """{lane: Lane} of a wrdata table, for a mapping lane -> (I, Q, Ib, Qb) column names."""
    lanes = default_lanes() if lanes is None else lanes
    if not lanes:
        raise SpacingError("no lanes asked for")
    for lane, names in lanes.items():
        if len(names) != 4:
            raise SpacingError(f"lane {lane}: {len(names)} column names, not 4 (I, Q, Ib, Qb)")
    wave = read_table(path, [name for names in lanes.values() for name in names])
    level = vdd / 2 if level is None else level
    return {lane: lane_figures(wave["time"], [wave[name] for name in names], level, start, skip_cycles, f"lane {lane}")
            for lane, names in lanes.items()}


def worst(figures):
    """Worst spacing and duty errors over lanes, with the lane of each."""
    spacing = max(figures, key=lambda lane: figures[lane].spacing_err_ps)
    duty = max(figures, key=lambda lane: figures[lane].duty_err_pct)
    return {"spacing_err_ps": figures[spacing].spacing_err_ps, "spacing_lane": spacing,
            "duty_err_pct": figures[duty].duty_err_pct, "duty_lane": duty}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nukspur.spacing", description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata file with columns time l0_i l0_q l0_ib l0_qb ... per lane")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply, V; the threshold is half of it")
    parser.add_argument("--lanes", type=int, default=4)
    parser.add_argument("--start", type=float, default=0.0, help="window start, s")
    parser.add_argument("--skip-cycles", type=int, default=0, help="I cycles left out after the start")
    args = parser.parse_args(argv)
    if args.lanes < 1 or args.skip_cycles < 0:
        parser.error("--lanes must be at least 1 and --skip-cycles at least 0")
    try:
        figures = measure(args.table, default_lanes(args.lanes), args.vdd, None, args.start, args.skip_cycles)
    except WaveError as error:
        print(f"spacing: error: {error}", file=sys.stderr)
        return 1

    found = worst(figures)
    print(f"spacing_err_ps = {found['spacing_err_ps']:.4f}")
    print(f"duty_err_pct = {found['duty_err_pct']:.4f}")
    for lane, figure in figures.items():
        print(f"lane{lane}_spacing_err_ps = {figure.spacing_err_ps:.4f}")
        print(f"lane{lane}_duty_err_pct = {figure.duty_err_pct:.4f}")
        print(f"lane{lane}_period_ps = {figure.period_ps:.3f}")
        print(f"lane{lane}_cycles = {figure.cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
