import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nukspur import bands

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load(name):
    return bands.read_table(CASES / f"bands_{name}.txt")


# KNOWN ANSWER
# 30 MHz steps down from 5.0 GHz at band 0, 60 MHz/V on V_int, 80 MHz/V on V_prop.

def test_linear_table():
    result = bands.figures(load("linear"))
    assert result["f_low_ghz"] == pytest.approx(4.043, abs=1e-9)
    assert result["f_high_ghz"] == pytest.approx(5.027, abs=1e-9)
    assert result["overlap_min"] == pytest.approx(0.8, abs=1e-9)
    assert result["reach_min"] == pytest.approx(0.9, abs=1e-9)
    assert result["kvi_mhz_v"] == pytest.approx(60.0, abs=1e-6)
    assert result["kvp_mhz_v"] == pytest.approx(80.0, abs=1e-6)
    assert result["gain_band"] == 16


def test_preset_on_linear_table():
    grid = bands.sweep_grid(load("linear"))
    band, vint = bands.preset(grid, 5.0e9 - 16 * 30e6 + 0.2 * 60e6)
    assert band == 16
    assert vint == pytest.approx(1.1, abs=1e-9)


def test_target_outside_every_band():
    grid = bands.sweep_grid(load("linear"))
    with pytest.raises(bands.BandTableError, match="does not reach"):
        bands.preset(grid, 6.0e9)


# WORST OF UNEQUAL STEPS
# Steps of 45 MHz and 40 MHz leave overlaps of 0.2 and 0.35 and a least reach of 0.6.

@pytest.mark.parametrize("name, worst, other", [("worst_first", 3, 27), ("worst_last", 27, 3)])
def test_unequal_steps(name, worst, other):
    rows = load(name)
    shares = bands.overlaps(bands.sweep_grid(rows))
    assert int(np.argmin(shares)) == worst
    assert shares[worst] == pytest.approx(0.2, abs=1e-9)
    assert shares[other] == pytest.approx(0.35, abs=1e-9)

    result = bands.figures(rows)
    assert result["overlap_min"] == pytest.approx(0.2, abs=1e-9)
    assert result["reach_min"] == pytest.approx(0.6, abs=1e-9)
    assert result["f_low_ghz"] == pytest.approx(4.018, abs=1e-9)


# SWAPPED ORDER AND SIGN

def test_swapped_band_order_fails_the_rows():
    result = bands.figures(load("order_swapped"))
    assert result["overlap_min"] == pytest.approx(-2.8, abs=1e-9)
    assert result["reach_min"] == pytest.approx(-0.9, abs=1e-9)


def test_swapped_tuning_sign_fails_the_rows():
    result = bands.figures(load("sign_swapped"))
    assert result["overlap_min"] == pytest.approx(-2.8, abs=1e-9)
    assert result["reach_min"] == pytest.approx(-0.9, abs=1e-9)
    assert result["kvi_mhz_v"] == pytest.approx(-60.0, abs=1e-6)
    assert result["kvp_mhz_v"] == pytest.approx(-80.0, abs=1e-6)


# BAD INPUT

def test_missing_table(tmp_path):
    with pytest.raises(bands.BandTableError, match="can't read"):
        bands.read_table(tmp_path / "bands.txt")


def test_garbled_table():
    with pytest.raises(bands.BandTableError, match="line 41"):
        load("garbled")


def test_missing_run():
    with pytest.raises(bands.BandTableError, match="band 7 at V_int = 0.45"):
        bands.figures(load("missing_row"))


def test_empty_table(tmp_path):
    (tmp_path / "bands.txt").write_text("")
    with pytest.raises(bands.BandTableError, match="empty"):
        bands.read_table(tmp_path / "bands.txt")


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "osc.py"), "--table", str(folder / "bands.txt")],
                          cwd=ROOT, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    (tmp_path / "bands.txt").write_text((CASES / "bands_linear.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "overlap_min = 0.8\n" in done.stdout
    assert "kvp_mhz_v = 80\n" in done.stdout


@pytest.mark.parametrize("case", [None, "garbled"])
def test_post_fails_loudly(tmp_path, case):
    if case:
        (tmp_path / "bands.txt").write_text((CASES / f"bands_{case}.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "osc bench:" in done.stderr
    assert " = " not in done.stdout
