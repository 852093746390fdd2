from pathlib import Path

import numpy as np
import pytest

from nukspur import spur

F_REF = 100e6
RATE = 8 * F_REF
CASES = Path(__file__).parent / "cases"


def peak_of(dbc, divide=2):
    """Phase peak (rad) at the oscillator that reads dbc at the quadrature outputs."""
    return 2 * divide * 10 ** (dbc / 20)


def record(samples, tones=(), ramp=0.0, noise=0.0, rate=RATE, seed=11):
    """Time and oscillator phase with (frequency, dBc) tones, a slope (rad/s) and white noise (rad rms)."""
    t = np.arange(samples) / rate
    phase = 0.4 + ramp * t + np.random.default_rng(seed).normal(0.0, noise, samples)
    for number, (frequency, dbc) in enumerate(tones):
        phase += peak_of(dbc) * np.sin(2 * np.pi * frequency * t + 0.3 + 1.1 * number)
    return t, phase


def samples_for(periods, frequency, rate=RATE):
    return int(round(periods / frequency * rate))


# OFFSET

def test_offset_folds_to_the_nearest_integer():
    assert spur.offset(47 + 1 / 64) == pytest.approx(F_REF / 64)
    assert spur.offset(47 - 1 / 64) == pytest.approx(F_REF / 64)
    assert spur.offset(46 + 1 / 1024) == pytest.approx(F_REF / 1024)
    assert spur.offset(47.5) == pytest.approx(F_REF / 2)
    assert spur.offset(46.5) == pytest.approx(F_REF / 2)
    assert spur.offset(47.25, f_ref=50e6) == pytest.approx(12.5e6)
    assert spur.offset(47.0) == 0


# FUNDAMENTAL LINE

@pytest.mark.parametrize("fcw", [47 + 1 / 64, 47 - 1 / 64, 46 + 1 / 1024, 47.5])
def test_known_tone_at_the_channel_offset(fcw):
    expected = spur.offset(fcw)
    samples = samples_for(40, expected)
    found = spur.line(*record(samples, [(expected, -45.0)]), fcw)
    assert found.dbc == pytest.approx(-45.0, abs=0.5)
    assert found.offset_hz == pytest.approx(expected, abs=RATE / samples)


def test_tone_between_bins_with_ramp_and_noise():
    fcw = 47 - 1 / 64
    expected = spur.offset(fcw)
    samples = samples_for(40.5, expected)
    ramp = 2 * np.pi * 300e3  # a frequency error of 300 kHz, about 64 ppm
    t, phase = record(samples, [(expected, -48.0)], ramp=ramp, noise=0.01)
    found = spur.line(t, phase, fcw)
    assert found.dbc == pytest.approx(-48.0, abs=0.5)
    assert found.offset_hz == pytest.approx(expected, abs=RATE / samples)
    assert not found.bound

    quiet = spur.line(*record(samples, ramp=ramp, noise=0.01), fcw)
    assert quiet.bound
    assert quiet.dbc == pytest.approx(quiet.floor_dbc + spur.RESOLVED_DB)
    assert quiet.dbc < -65


def test_divide_ratio_scales_the_level():
    fcw = 47 + 1 / 64
    t, phase = record(samples_for(40, spur.offset(fcw)), [(spur.offset(fcw), -45.0)], noise=1e-4)
    assert spur.line(t, phase, fcw, divide=1).dbc == pytest.approx(-45.0 + 20 * np.log10(2), abs=0.01)


def test_half_offset_line_does_not_leak_into_the_reading():
    fcw = 46 + 1 / 64
    expected = spur.offset(fcw)
    samples = samples_for(spur.MIN_PERIODS + 0.5, expected)
    t, phase = record(samples, [(expected, -55.0), (expected / 2, -27.0), (2 * expected, -35.0)])
    assert spur.line(t, phase, fcw).dbc == pytest.approx(-55.0, abs=0.5)


def test_other_sample_rate():
    fcw = 47 + 1 / 16
    expected = spur.offset(fcw)
    rate = 250e6
    samples = samples_for(40.25, expected, rate)
    found = spur.line(*record(samples, [(expected, -45.0)], rate=rate), fcw)
    assert found.dbc == pytest.approx(-45.0, abs=0.5)
    assert found.offset_hz == pytest.approx(expected, abs=rate / samples)


# NOISE FLOOR

def shaped_noise(samples, rms, seed=5):
    """White noise of rms (rad) differenced once, so that it rises with frequency as the MASH's does."""
    white = np.random.default_rng(seed).normal(0.0, rms, samples + 1)
    return np.diff(white)


def floor_of_shaped(rms, frequency, rate, samples, divide=2):
    """Per-bin floor (dBc) of shaped_noise at frequency, as a line of one bin would read it under a Hann window."""
    density = rms * 2 * abs(np.sin(np.pi * frequency / rate))
    return 20 * np.log10(2 * density * np.sqrt(3 * samples / 8) / (samples / 2) / (2 * divide))


def test_floor_of_white_noise_is_its_known_level():
    fcw = 47 + 1 / 64
    expected = spur.offset(fcw)
    samples = samples_for(400, expected)
    t, phase = record(samples, noise=3e-3)
    found = spur.line(t, phase, fcw)
    level = 20 * np.log10(2 * 3e-3 * np.sqrt(3 * samples / 8) / (samples / 2) / 4)
    assert found.floor_dbc == pytest.approx(level, abs=2.0)
    assert found.bound
    assert found.dbc == pytest.approx(found.floor_dbc + spur.RESOLVED_DB)


@pytest.mark.parametrize("fcw", [47 + 1 / 64, 47 - 1 / 64])
def test_tone_under_shaped_noise_is_a_bound_until_the_record_resolves_it(fcw):
    expected = spur.offset(fcw)
    rate = 8 * expected
    short = samples_for(40, expected, rate)
    level = floor_of_shaped(1.0, expected, rate, short) - 2.0
    rms = 10 ** ((-60.0 - level) / 20)

    t, phase = record(short, [(expected, -60.0)], rate=rate)
    found = spur.line(t, phase + shaped_noise(short, rms), fcw)
    assert found.floor_dbc == pytest.approx(floor_of_shaped(rms, expected, rate, short), abs=2.0)
    assert found.floor_dbc > -60.0
    assert found.bound
    assert found.dbc == pytest.approx(found.floor_dbc + spur.RESOLVED_DB)

    long = samples_for(15000, expected, rate)
    t, phase = record(long, [(expected, -60.0)], rate=rate)
    found = spur.line(t, phase + shaped_noise(long, rms), fcw)
    assert found.floor_dbc == pytest.approx(floor_of_shaped(rms, expected, rate, long), abs=2.0)
    assert found.floor_dbc < -75.0
    assert not found.bound
    assert found.dbc == pytest.approx(-60.0, abs=0.5)
    assert found.offset_hz == pytest.approx(expected, abs=rate / long)


def test_tone_three_bins_beside_the_offset_is_not_the_line():
    fcw = 47 - 1 / 64
    expected = spur.offset(fcw)
    samples = samples_for(200, expected)
    beside = expected + 3 * RATE / samples
    t, phase = record(samples, [(beside, -40.0), (expected, -60.0)], noise=1e-5)
    found = spur.line(t, phase, fcw)
    assert found.dbc == pytest.approx(-60.0, abs=0.5)
    assert not found.bound

    t, phase = record(samples, [(beside, -40.0)], noise=1e-5)
    assert spur.line(t, phase, fcw).dbc < -65.0


def test_record_too_short_for_a_floor_fails():
    fcw = 47 + 1 / 16
    expected = spur.offset(fcw)
    t, phase = record(samples_for(20, expected), [(expected, -45.0)])
    with pytest.raises(spur.SpurError, match="too short for the spur at 6250 kHz and the noise floor about it"):
        spur.line(t, phase, fcw)


def test_describe_marks_a_bound():
    assert spur.describe(spur.Line(-61.234, 1e6, -75.0, False)) == "-61.23 dBc, floor -75.00 dBc a bin"
    assert spur.describe(spur.Line(-52.0, 1e6, -62.0, True)) == "< -52.00 dBc, floor -62.00 dBc a bin"


# LARGEST LINE

def test_largest_line_in_a_band():
    samples = samples_for(64, F_REF / 1024)
    tones = [(F_REF / 256, -52.0), (F_REF / 128, -38.5), (F_REF / 16, -44.0)]
    t, phase = record(samples, tones, ramp=2 * np.pi * 1e6, noise=0.003)
    found = spur.largest(t, phase)
    assert found.dbc == pytest.approx(-38.5, abs=0.5)
    assert found.offset_hz == pytest.approx(F_REF / 128, abs=RATE / samples)

    above = spur.largest(t, phase, f_min=F_REF / 64, f_max=F_REF / 2)
    assert above.dbc == pytest.approx(-44.0, abs=0.5)
    assert above.offset_hz == pytest.approx(F_REF / 16, abs=RATE / samples)


def test_largest_of_noise_alone_is_a_bound():
    samples = samples_for(64, F_REF / 1024)
    tones = [(F_REF / 128, -60.0)]
    t, phase = record(samples, noise=3e-3, seed=3)
    found = spur.largest(t, phase)
    assert found.bound
    assert found.dbc > found.floor_dbc + spur.RESOLVED_DB + 10

    found = spur.largest(*record(samples, tones, noise=3e-4, seed=3))
    assert not found.bound
    assert found.dbc == pytest.approx(-60.0, abs=0.5)


def test_line_spacing_of_the_mash():
    assert spur.spacing(47 + 1 / 64) == pytest.approx(F_REF / 128)
    assert spur.spacing(48 - 1 / 64) == pytest.approx(F_REF / 128)
    assert spur.spacing(46 + 1 / 1024) == pytest.approx(F_REF / 2048)
    assert spur.spacing(46.5) == pytest.approx(F_REF / 4)
    assert spur.spacing(47.25) == pytest.approx(F_REF / 8)


def test_largest_on_the_line_grid():
    grid = F_REF / 128
    samples = 512 * 128 * 8
    tones = [(3 * grid, -58.0), (5 * grid, -66.0)]
    t, phase = record(samples, tones, noise=1e-3, seed=4)
    found = spur.largest(t, phase, spacing=grid)
    assert found.dbc == pytest.approx(-58.0, abs=0.5)
    assert found.offset_hz == pytest.approx(3 * grid)
    assert not found.bound

    found = spur.largest(t, phase, spacing=grid, f_min=4.5 * grid)
    assert found.offset_hz == pytest.approx(5 * grid)
    assert found.dbc == pytest.approx(-66.0, abs=1.0)

    quiet = spur.largest(*record(samples, noise=1e-3, seed=4), spacing=grid)
    assert quiet.bound
    assert quiet.dbc == pytest.approx(quiet.floor_dbc + spur.RESOLVED_DB)

    with pytest.raises(spur.SpurError, match="not a whole number"):
        spur.largest(t[:-100], phase[:-100], spacing=grid)


def test_largest_refuses_a_band_reaching_dc():
    t, phase = record(samples_for(64, F_REF / 1024), [(F_REF / 128, -40.0)])
    with pytest.raises(spur.SpurError, match="too short for the band's lower edge"):
        spur.largest(t, phase, f_min=10e3)
    with pytest.raises(spur.SpurError, match="empty"):
        spur.largest(t, phase, f_min=2e6, f_max=1e6)


# FILES

def test_record_read_from_a_file(tmp_path):
    fcw = 47 + 1 / 64
    expected = spur.offset(fcw)
    t, phase = record(samples_for(40.3, expected), [(expected, -46.0)], ramp=1e5)
    path = tmp_path / "phase.txt"
    np.savetxt(path, np.column_stack([t, phase]), fmt="%.12e", header="time phase", comments="")
    read_t, read_phase = spur.read_phase(path)
    assert np.array_equal(read_t, t)
    found = spur.line(read_t, read_phase, fcw)
    assert found.dbc == pytest.approx(-46.0, abs=0.5)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(spur.SpurError, match="line 5 of .* is not numeric"):
        spur.read_phase(CASES / "spur_garbled.txt")
    with pytest.raises(spur.SpurError, match="No such file"):
        spur.read_phase(tmp_path / "absent.txt")

    t, phase = spur.read_phase(CASES / "spur_uneven_time.txt")
    assert len(t) == 6
    with pytest.raises(spur.SpurError, match="time is not uniform: the step after sample 2"):
        spur.line(t, phase, 47 + 1 / 64)


# UNUSABLE RECORDS

def test_short_or_broken_records_fail():
    fcw = 46 + 1 / 1024
    expected = spur.offset(fcw)
    t, phase = record(samples_for(10, expected), [(expected, -45.0)])
    with pytest.raises(spur.SpurError, match="too short for the spur .* noise floor .* 36 are needed"):
        spur.line(t, phase, fcw)

    with pytest.raises(spur.SpurError, match="fewer than the 64 needed"):
        spur.line(t[:40], phase[:40], fcw)

    broken = phase.copy()
    broken[1000] = np.nan
    with pytest.raises(spur.SpurError, match="sample 1000 is not finite"):
        spur.line(t, broken, fcw)

    with pytest.raises(spur.SpurError, match="integer channel"):
        spur.line(t, phase, 47.0)


def test_offset_near_nyquist_fails():
    t, phase = record(4096, [(10e6, -45.0)], rate=F_REF)
    with pytest.raises(spur.SpurError, match="Nyquist"):
        spur.line(t, phase, 47.5)
