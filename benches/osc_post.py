import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nukspur.bands import BandTableError, figures, read_table  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("osc_post: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 2
    try:
        results = figures(read_table(Path(folder) / "bands.txt"))
    except BandTableError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
