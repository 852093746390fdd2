import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    header = path.read_text().split("\n", 1)[0]
    if not header.startswith("# offset_hz"):
        raise ValueError(f"{path} does not start with the budget bench's header")
    names = header[1:].split("(", 1)[0].split()[1:]
    rows = np.loadtxt(path, comments="#", ndmin=2)
    if rows.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: {len(names)} names for {rows.shape[1] - 1} columns")
    return rows[:, 0], {name.replace("_", " "): rows[:, k + 1] for k, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from the budget bench's table.")
    parser.add_argument("table", help="phase_noise.txt written by the budget bench")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "plots" / "phase_noise_tt.png"))
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    try:
        offsets, sources = read_table(arguments.table)
    except ValueError as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1

    # The random total is summed here from the sources, so the MASH's column never enters it.
    random = {name: level for name, level in sources.items() if name not in ("total", "MASH quantization")}
    summed = 10 * np.log10(np.sum([10 ** (level / 10) for level in random.values()], axis=0))

    figure, axes = plt.subplots(figsize=(6.5, 4.5), dpi=100)
    for name, level in random.items():
        if level.max() > -190:
            axes.semilogx(offsets, level, linewidth=1, label=name)
    axes.semilogx(offsets, summed, color="black", linewidth=2, label="random, total")
    if "MASH quantization" in sources:
        axes.semilogx(offsets, sources["MASH quantization"], color="grey", linestyle="--", linewidth=1.2,
                      label="MASH quantization")
    axes.set_ylim(-190, -70)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz) at the oscillator")
    axes.set_title(f"Phase noise by source, {arguments.corner}, schematic, estimate from device noise", fontsize=9)
    axes.legend(fontsize=6, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_phase_noise: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
