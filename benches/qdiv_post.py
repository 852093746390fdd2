import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nukspur.waves import WaveError, crossings, read_table  # noqa: E402

OUTPUTS = ["v(i)", "v(q)", "v(ib)", "v(qb)"]
SETTLE_CYCLES = 24
COUNT_CYCLES = 30


def spacing_error(path, level):
    """Worst departure of successive rising output edges from a quarter of the local period, in seconds."""
    table = read_table(path, OUTPUTS)
    edges = {name: crossings(table["time"], table[name], level) for name in OUTPUTS}
    starts = edges["v(i)"][-(COUNT_CYCLES + 1):]
    if len(starts) < COUNT_CYCLES + 1:
        raise WaveError(f"{path}: i has {len(edges['v(i)'])} rising edges, fewer than the {COUNT_CYCLES + 1} measured")
    settled = SETTLE_CYCLES * np.median(np.diff(starts))
    if starts[0] < settled:
        raise WaveError(f"{path}: the measured cycles start at {starts[0]:.4g} s, before {SETTLE_CYCLES} "
                        f"output cycles ({settled:.4g} s) have passed")
    worst = 0.0
    order = None
    for cycle in range(COUNT_CYCLES):
        t_i = starts[cycle]
        period = starts[cycle + 1] - t_i
        # each other output's first rising edge after this one of i
        times = [t_i]
        for name in OUTPUTS[1:]:
            later = edges[name][edges[name] > t_i]
            if len(later) == 0:
                raise WaveError(f"{path}: {name} has no rising edge after {t_i:.4g} s")
            times.append(later[0])
        ranked = list(np.argsort(times))
        if order is None:
            order = ranked
        elif ranked != order:
            raise WaveError(f"{path}: the output order changed at {t_i:.4g} s")
        sequence = np.append(np.sort(times), t_i + period)
        worst = max(worst, np.max(np.abs(np.diff(sequence) - period / 4)))
    names = [OUTPUTS[index][2:-1] for index in order]
    if names not in (["i", "q", "ib", "qb"], ["i", "qb", "ib", "q"]):
        raise WaveError(f"{path}: outputs rise in the order {' '.join(names)}, not in quadrature")
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("qdiv_post: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    level = float(vdd) / 2
    results = {}
    try:
        for tag in ("460", "480"):
            results[tag] = spacing_error(Path(folder) / f"qdiv_{tag}", level)
    except WaveError as error:
        print(f"qdiv_post: {error}", file=sys.stderr)
        return 1
    for tag, value in results.items():
        print(f"quad_err_ps_{tag} = {value * 1e12:.4g}")
    print(f"quad_err_ps = {max(results.values()) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
