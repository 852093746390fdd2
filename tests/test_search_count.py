import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import search_count  # noqa: E402
from nukspur.waves import WaveError  # noqa: E402

VDD = 1.8
F_TANK = 4.6e9
STEP = 10e-12
EN_ON = 7.5e-9                 # half a nanosecond after the reference edge at 7 ns
HANDOVER = 0.61e-9             # gate to the counter's handover, between two q rises


def square(time, rises, falls):
    """A rail-to-rail wave with 20 ps edges that rises at rises and falls at falls."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - fall) / 20e-12, 0, 1)
    return VDD * value


def write_run(path, lost=0, start=13, columns=None):
    """A count run's table: tank, q at half the tank, ck_ref, the gate, the counter's handovers and bits. The counter
    counts every q rise between its handovers but lost ones from halfway through the gate."""
    time = np.arange(0, search_count.WANT_OPEN + 56e-9 + 500e-9, STEP)
    q_period = 2 / F_TANK
    q_rises = np.arange(0.1e-9, time[-1], q_period)
    en_off = EN_ON + search_count.GATE_CYCLES / 100e6
    tog_on, tog_off = EN_ON + HANDOVER, en_off + HANDOVER
    ref_rises = np.arange(1e-9, time[-1], 10e-9)

    counted = q_rises[(q_rises > tog_on) & (q_rises < tog_off)]
    middle = len(counted) // 2
    kept = np.delete(counted, range(middle, middle + lost))
    count = np.searchsorted(kept, time) + start
    waves = {
        "tank": np.sin(2 * np.pi * F_TANK * (time - 0.1e-9)),
        "ck_q": square(time, q_rises, q_rises + q_period / 2),
        "ck_ref": square(time, ref_rises, ref_rises + 5e-9),
        "cnt_en_l": square(time, [EN_ON], [en_off]),
        "tog": square(time, [tog_on], [tog_off]),
        "hold": VDD - square(time, [tog_on], [tog_off]),
        "ck_cnt": VDD * ((count >> 4) & 1),
    }
    waves |= {f"cnt_low{bit}": VDD * ((count >> bit) & 1) for bit in range(5)}
    names = columns or list(waves)
    table = np.column_stack([time] + [waves[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="")
    return len(counted)


def test_counts_every_q_rise(tmp_path):
    expected = write_run(tmp_path / "count.txt")
    found = search_count.measure(tmp_path / "count.txt", VDD)
    assert found["count_errors"] == 0
    assert found["count_read"] == expected
    assert found["count_expected"] <= expected <= found["count_expected"] + found["count_either_way"]
    assert found["tank_ghz"] == pytest.approx(F_TANK / 1e9, rel=1e-3)


@pytest.mark.parametrize("lost", [3, 4, 40])
def test_lost_counts_are_errors(tmp_path, lost):
    # The counts next to the two handovers may go either way, so an error is the distance outside that range.
    expected = write_run(tmp_path / "count.txt", lost=lost)
    found = search_count.measure(tmp_path / "count.txt", VDD)
    assert found["count_read"] == expected - lost
    assert found["count_errors"] == found["count_expected"] - (expected - lost)
    assert found["count_errors"] >= lost - 2


def test_count_across_the_wrap_of_the_low_bits(tmp_path):
    for start in (0, 31, 8000):
        write_run(tmp_path / "count.txt", start=start)
        assert search_count.measure(tmp_path / "count.txt", VDD)["count_errors"] == 0


def test_missing_column_fails(tmp_path):
    write_run(tmp_path / "count.txt", columns=["tank", "ck_q", "ck_ref", "cnt_en_l", "tog", "hold", "ck_cnt"])
    with pytest.raises(WaveError):
        search_count.measure(tmp_path / "count.txt", VDD)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path / "count.txt")
    lines = (tmp_path / "count.txt").read_text().splitlines()
    lines[100] = "garbled"
    (tmp_path / "count.txt").write_text("\n".join(lines))
    with pytest.raises(WaveError):
        search_count.measure(tmp_path / "count.txt", VDD)
