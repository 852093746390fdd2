import numpy as np
import pytest

from nukspur import lock
from nukspur.waves import WaveError

F_REF = 100e6
FCW = 47 + 1 / 64
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def mash11(x, count):
    """Division ratios of a MASH 1-1 from reset, as the loop's logic makes them."""
    integer, fraction = divmod(x, 1.0)
    acc1 = acc2 = 0.0
    carry2_last = 0
    ratios = []
    for _ in range(count):
        acc1 += fraction
        carry1 = int(acc1 >= 1.0)
        acc1 -= carry1
        acc2 += acc1
        carry2 = int(acc2 >= 1.0)
        acc2 -= carry2
        ratios.append(int(integer) + carry1 + carry2 - carry2_last)
        carry2_last = carry2
    return np.array(ratios)


def edges(phase_ps=0.0, fast_ppm=0.0, cycles=300, delay=0.3):
    """Reference, feedback and divider-input edges of a loop held with a given phase and frequency error."""
    t_in_period = 2.0 / (FCW * F_REF) * (1 - fast_ppm * 1e-6)
    counts = mash11(FCW / 2, cycles)
    total = np.concatenate([[0], np.cumsum(counts)])
    t_in = np.arange(total[-1] + 1) * t_in_period
    t_fb = t_in[total] + delay * t_in_period
    t_ref = np.arange(cycles + 1) / F_REF + delay * t_in_period - phase_ps * 1e-12
    return t_ref, t_fb, t_in


def test_phase_offset_and_sign():
    found = lock.figures(*edges(phase_ps=12.0), FCW, F_REF, 0.5e-6)
    assert found["phase_err_signed_ps"] == pytest.approx(12.0, abs=2.0)
    assert found["phase_err_ps"] == pytest.approx(12.0, abs=2.0)
    assert found["freq_err_ppm"] < 0.5
    found = lock.figures(*edges(phase_ps=-12.0), FCW, F_REF, 0.5e-6)
    assert found["phase_err_signed_ps"] == pytest.approx(-12.0, abs=2.0)


def test_frequency_offset_and_sign():
    found = lock.figures(*edges(fast_ppm=5.0), FCW, F_REF, 0.5e-6)
    assert found["freq_err_signed_ppm"] == pytest.approx(5.0, abs=0.5)
    found = lock.figures(*edges(fast_ppm=-5.0), FCW, F_REF, 0.5e-6)
    assert found["freq_err_signed_ppm"] == pytest.approx(-5.0, abs=0.5)
    assert found["freq_err_ppm"] == pytest.approx(5.0, abs=0.5)


def test_ratios_follow_the_mash():
    found = lock.figures(*edges(), FCW, F_REF, 0.5e-6)
    assert (found["ratio_min"], found["ratio_max"]) == (22, 25)
    assert found["ratio_mean"] == pytest.approx(FCW / 2, abs=0.01)
    assert found["window_cycles"] == 51


def test_falling_reference_edge_is_not_the_lock_point():
    t_ref, t_fb, t_in = edges(phase_ps=12.0)
    found = lock.figures(t_ref + 0.5 / F_REF, t_fb, t_in, FCW, F_REF, 0.5e-6)
    assert found["phase_err_ps"] > 1000


def test_missed_input_edges_fail():
    t_ref, t_fb, t_in = edges()
    with pytest.raises(lock.LockError, match="outside"):
        lock.figures(t_ref, t_fb, t_in[::2], FCW, F_REF, 0.5e-6)
    with pytest.raises(lock.LockError, match="only"):
        lock.figures(t_ref[:3], t_fb, t_in, FCW, F_REF, 0.5e-6)
    with pytest.raises(lock.LockError, match="longer"):
        lock.figures(t_ref, t_fb, t_in, FCW, F_REF, 5e-6)


def square(time, rising, falling, high=1.8, edge=20e-12):
    """A PWL logic wave sampled on time, from its edge times."""
    points = sorted([(t - edge / 2, 0.0) for t in rising] + [(t + edge / 2, high) for t in rising]
                    + [(t - edge / 2, high) for t in falling] + [(t + edge / 2, 0.0) for t in falling])
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def test_table_from_a_wave_file(tmp_path):
    t_ref, t_fb, t_in = edges(phase_ps=8.0, cycles=120)
    period_in = t_in[1] - t_in[0]
    time = np.sort(np.concatenate([t_ref - 10e-12, t_ref + 10e-12, t_fb - 10e-12, t_fb + 10e-12,
                                   t_in - 10e-12, t_in + 10e-12, t_in + period_in / 2 - 10e-12, t_in + period_in / 2 + 10e-12]))
    time = np.unique(time[time > 0])
    ref = square(time, t_ref, t_ref + 5e-9)
    fb = square(time, t_fb, t_fb + 1e-9)
    divider = square(time, t_in, t_in + period_in / 2)
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([time, ref, fb, divider]), header="time ck_ref ck_fb ck_in", comments="")
    found = lock.from_table(path, FCW, F_REF, 0.2e-6, 0.9)
    assert found["phase_err_signed_ps"] == pytest.approx(8.0, abs=3.0)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(WaveError, match="No such file"):
        lock.from_table(tmp_path / "absent.txt", FCW, F_REF, 0.5e-6, 0.9)
    with pytest.raises(WaveError, match="unparsed"):
        lock.from_table(CASES / "lock_garbled.txt", FCW, F_REF, 0.5e-6, 0.9)
    with pytest.raises(WaveError, match="no column ck_fb"):
        lock.from_table(CASES / "lock_no_feedback.txt", FCW, F_REF, 0.5e-6, 0.9)
    assert lock.main([str(CASES / "lock_garbled.txt"), "--fcw", str(FCW), "--level", "0.9"]) == 1


def test_cycles_before_the_mash_runs_are_left_out():
    t_in_period = 2.0 / (FCW * F_REF)
    counts = np.concatenate([np.full(10, 23), mash11(FCW / 2, 290)])
    total = np.concatenate([[0], np.cumsum(counts)])
    t_in = np.arange(total[-1] + 1) * t_in_period
    t_fb = t_in[total] + 0.3 * t_in_period
    start = t_fb[10]
    t_ref = start + np.arange(-10, 291) / F_REF - 12e-12
    found = lock.figures(t_ref, t_fb, t_in, FCW, F_REF, 0.5e-6, settled=start)
    assert found["phase_err_signed_ps"] == pytest.approx(12.0, abs=2.0)
    biased = lock.figures(t_ref, t_fb, t_in, FCW, F_REF, 0.5e-6)
    assert abs(biased["phase_err_signed_ps"] - 12.0) > 5


def test_given_ratios_match_counted_ones():
    t_ref, t_fb, t_in = edges(phase_ps=12.0)
    counted = lock.figures(t_ref, t_fb, t_in, FCW, F_REF, 0.5e-6)
    given = lock.figures(t_ref, t_fb, None, FCW, F_REF, 0.5e-6, counts=lock.ratios(t_fb, t_in))
    assert given == counted
    rows = np.column_stack([t_fb[1:] + 50e-12, lock.ratios(t_fb, t_in)])
    assert np.array_equal(lock.paired(t_fb[1:], rows), rows[:, 1])
    with pytest.raises(lock.LockError, match="within 1 ns"):
        lock.paired(t_fb[1:], rows + [5e-9, 0])
    with pytest.raises(lock.LockError, match="ratios for"):
        lock.figures(t_ref, t_fb, None, FCW, F_REF, 0.5e-6, counts=lock.ratios(t_fb, t_in)[1:])


def channel_edges(fcw, cycles, line_ps=0.0, offset=0.0, noise_ps=0.0, seed=5):
    """Edges of a loop on channel fcw whose feedback carries a tone of line_ps at offset (Hz) and white noise."""
    t_in_period = 2.0 / (fcw * F_REF)
    counts = mash11(fcw / 2, cycles)
    total = np.concatenate([[0], np.cumsum(counts)])
    t_in = np.arange(total[-1] + 1) * t_in_period
    t_ref = np.arange(cycles + 1) / F_REF + 0.3 * t_in_period
    wander = line_ps * 1e-12 * np.sin(2 * np.pi * offset * t_ref + 0.7)
    wander += np.random.default_rng(seed).normal(0.0, noise_ps * 1e-12, len(t_ref))
    t_fb = t_in[total] + 0.3 * t_in_period + wander
    return t_ref, t_fb, t_in


@pytest.mark.parametrize("fcw", [47 + 1 / 64, 47 - 1 / 64])
def test_line_at_the_channel_offset(fcw):
    offset = F_REF / 64
    found = lock.figures(*channel_edges(fcw, 400, line_ps=3.0, offset=offset), fcw, F_REF, None, cycles=128)
    assert found["window_cycles"] == 128
    assert found["residue_fsc_ps"] == pytest.approx(3.0, abs=0.15)
    expected = 20 * np.log10(np.pi * fcw * F_REF * 3e-12 / 2)
    assert found["residue_fsc_dbc"] == pytest.approx(expected, abs=0.5)
    away = lock.figures(*channel_edges(fcw, 400, line_ps=3.0, offset=2 * offset), fcw, F_REF, None, cycles=128)
    assert away["residue_fsc_ps"] < 0.5


def test_slope_standard_error_follows_the_noise():
    cycles = 256
    found = lock.figures(*channel_edges(FCW, 400, noise_ps=2.0), FCW, F_REF, None, cycles=cycles)
    spread = np.arange(cycles) / F_REF
    expected = 2e-12 / np.sqrt(np.sum((spread - spread.mean()) ** 2)) * 1e6
    assert found["freq_err_stderr_ppm"] == pytest.approx(expected, rel=0.25)
    quiet = lock.figures(*channel_edges(FCW, 400, noise_ps=1.0), FCW, F_REF, None, cycles=cycles)
    assert quiet["freq_err_stderr_ppm"] == pytest.approx(found["freq_err_stderr_ppm"] / 2, rel=0.25)


def test_window_longer_than_the_record_fails():
    with pytest.raises(lock.LockError, match="128 cycles"):
        lock.figures(*channel_edges(FCW, 100), FCW, F_REF, None, cycles=128)
