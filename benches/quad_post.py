import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nukspur.spacing import PHASES, measure, worst  # noqa: E402
from nukspur.waves import WaveError  # noqa: E402

TAGS = ("460", "480")
START = 8e-9  # the divider's start and the converters' self-bias are over by 7 ns at every corner
LANES = {lane: tuple(f"v(l{lane}_{phase})" for phase in PHASES) for lane in range(4)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("quad_post: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    found = {}
    try:
        for tag in TAGS:
            found[tag] = worst(measure(Path(folder) / f"quad_{tag}", LANES, float(vdd), start=START))
    except WaveError as error:
        print(f"quad_post: {error}", file=sys.stderr)
        return 1
    for tag, figures in found.items():
        print(f"spacing_err_ps_{tag} = {figures['spacing_err_ps']:.4g}")
        print(f"duty_err_pct_{tag} = {figures['duty_err_pct']:.4g}")
    print(f"spacing_err_ps = {max(figures['spacing_err_ps'] for figures in found.values()):.4g}")
    print(f"duty_err_pct = {max(figures['duty_err_pct'] for figures in found.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
