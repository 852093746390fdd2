#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nukspur.bands import BandTableError, figures, read_table  # noqa: E402
from nukspur.rig import BenchError, setting  # noqa: E402

# SPLIT
# Three decks side by side, one a sweep voltage. The gain steps (runs 96 to 99) pick their band from the
# V_int = 0.9 V sweep, so they follow it in its deck. The decks run at a lower priority, so that the loop bench,
# which sets the sign-off's length, keeps its cores.
SPLITS = [list(range(0, 32)), list(range(32, 64)) + list(range(96, 100)), list(range(64, 96))]
NICENESS = 10


def write_deck(folder, runs):
    title, body = (ROOT / "benches/osc.sp").read_text().split("\n", 1)
    whole = "compose run_list start=0 stop=99 step=1"
    if body.count(whole) != 1:
        raise BenchError("benches/osc.sp has no single run list to split")
    body = body.replace(whole, "compose run_list values " + " ".join(map(str, runs)))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "osc.sp"
    path.write_text("\n".join([title, f'.include "{setting("SIGNOFF_HEADER")}"',
                               f'.include "{setting("SIGNOFF_NETLIST")}"', body]))
    return path


def merge(folder, tables):
    """One table of all runs in order, each row from the deck that ran it."""
    lines = {}
    for runs, path in tables:
        rows = path.read_text().split("\n")
        header, rows = rows[0], [row for row in rows[1:] if row.strip()]
        if len(rows) != 100:
            raise BenchError(f"{path} holds {len(rows)} rows, not 100")
        lines.update({run: rows[run] for run in runs})
    path = folder / "bands.txt"
    path.write_text("\n".join([header] + [lines[run] for run in range(100)]) + "\n")
    return path


def run_decks(folder):
    """Every split's deck side by side, and the merged table."""
    runs, decks = [], []
    for number, split in enumerate(SPLITS):
        path = write_deck(folder / f"part{number}", split)
        with open(path.with_suffix(".log"), "w") as log:
            runs.append(subprocess.Popen(["nice", "-n", str(NICENESS), "ngspice", "-b", path.name], cwd=path.parent,
                                         stdout=log, stderr=subprocess.STDOUT))
        decks.append((split, path))
    failed = [path for (split, path), run in zip(decks, runs) if run.wait()]
    for split, path in decks:
        log = path.with_suffix(".log").read_text(errors="replace")
        if f"osc_runs = {len(split)}" not in log and path not in failed:
            failed.append(path)
    if failed:
        raise BenchError(f"ngspice failed on {', '.join(str(path.with_suffix('.log')) for path in failed)}")
    return merge(folder, [(split, path.parent / "bands.txt") for split, path in decks])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", type=Path, help="reduce this table of a finished run instead of running")
    args = parser.parse_args()
    table = args.table or run_decks(Path(setting("SIGNOFF_DIR")))
    for name, value in figures(read_table(table)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, BandTableError, OSError) as error:
        print(f"osc bench: error: {error}", file=sys.stderr)
        sys.exit(1)
