import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nukspur.bands import BANDS, SWEEP_VINT, BandTableError, read_table, sweep_grid  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Tuning curves of the 32 bands from the osc bench's table.")
    parser.add_argument("table", help="bands.txt written by the osc bench")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "plots" / "tuning.png"))
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    try:
        grid = sweep_grid(read_table(arguments.table))
    except BandTableError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    colours = plt.cm.viridis([band / (BANDS - 1) for band in range(BANDS)])
    for band in range(BANDS):
        axes.plot(SWEEP_VINT, grid[band] / 1e9, marker=".", color=colours[band], linewidth=1)
        axes.annotate(str(band), (SWEEP_VINT[-1], grid[band, -1] / 1e9), xytext=(3, 0), textcoords="offset points",
                      fontsize=5, va="center")
    for edge in (4.60, 4.80):
        axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)

    axes.set_xlabel("V_int (V), V_prop = 0.9 V")
    axes.set_ylabel("f_VCO (GHz)")
    axes.set_title(f"Band tuning, bench osc, {arguments.corner}, schematic", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
