import math
from pathlib import Path

import numpy as np
import pytest

from nukspur import budget, fit

CASES = Path(__file__).parent / "cases"
CARRIER = 4.7e9
LOW, HIGH = budget.BAND


def jitter_of(variance, carrier=CARRIER):
    return math.sqrt(variance) / (2 * math.pi * carrier)


# INTEGRATION

def test_white_phase_noise_integrates_to_its_closed_form():
    offsets, dbc = budget.read_table(CASES / "budget_white.txt")
    expected = jitter_of(2 * 1e-12 * (HIGH - LOW))
    assert budget.rms_jitter(offsets, dbc, CARRIER) == pytest.approx(expected, rel=0.01, abs=0)


def test_twenty_db_a_decade_integrates_to_its_closed_form():
    offsets, dbc = budget.read_table(CASES / "budget_twenty_db.txt")
    # L(f) = 1e-10 (1 MHz / f)^2
    expected = jitter_of(2 * 1e-10 * 1e12 * (1 / LOW - 1 / HIGH))
    assert budget.rms_jitter(offsets, dbc, CARRIER) == pytest.approx(expected, rel=0.01, abs=0)


def test_band_edges_between_table_points_are_interpolated():
    offsets = np.array([1e3, 3e4, 2e6, 1e9])
    dbc = -100 - 20 * np.log10(offsets / 1e6)
    expected = jitter_of(2 * 1e-10 * 1e12 * (1 / 2e4 - 1 / 3e7))
    assert budget.rms_jitter(offsets, dbc, CARRIER, 2e4, 3e7) == pytest.approx(expected, rel=0.01, abs=0)


def test_table_short_of_the_band_fails():
    with pytest.raises(budget.BudgetError, match="short of"):
        budget.rms_jitter([1e5, 1e9], [-100, -160], CARRIER)



# IN-BAND LEVEL

def test_flat_phase_noise_gives_its_own_level():
    offsets = np.array([1e3, 1e5, 1e7])
    assert budget.inband_level(offsets, [-100.0, -100.0, -100.0]) == pytest.approx(-100.0, abs=0.01)


def test_twenty_db_a_decade_gives_its_band_mean():
    offsets = np.logspace(3, 8, 11)
    dbc = -100 - 20 * np.log10(offsets / 1e6)
    # 1e-10 * 1e12 * (1 / 1e4 - 1 / 1e6) over 0.99 MHz is 1e-8
    assert budget.inband_level(offsets, dbc) == pytest.approx(-80.0, abs=0.01)


def test_inband_level_follows_the_higher_table_in_both_orders():
    offsets = np.array([1e3, 1e5, 1e7])
    low, high = [-110.0, -110.0, -110.0], [-104.0, -104.0, -104.0]
    assert budget.inband_level(offsets, high) - budget.inband_level(offsets, low) == pytest.approx(6.0, abs=0.01)
    assert budget.inband_level(offsets, low) - budget.inband_level(offsets, high) == pytest.approx(-6.0, abs=0.01)


def test_inband_band_given_backwards_fails():
    with pytest.raises(budget.BudgetError, match="is empty"):
        budget.inband_level([1e3, 1e7], [-100.0, -100.0], 1e6, 1e4)


def test_inband_level_of_a_garbled_table_fails():
    with pytest.raises(budget.BudgetError, match="finite"):
        budget.inband_level([1e3, 1e5, 1e7], [-100.0, float("nan"), -100.0])

# BROKEN TABLES

def test_missing_table_fails():
    with pytest.raises(budget.BudgetError, match="does not exist"):
        budget.read_table(CASES / "budget_absent.txt")


def test_garbled_table_fails():
    with pytest.raises(budget.BudgetError, match="not two numbers"):
        budget.read_table(CASES / "budget_garbled.txt")


def test_unsorted_offsets_fail():
    with pytest.raises(budget.BudgetError, match="do not rise"):
        budget.read_table(CASES / "budget_unsorted.txt")


def test_one_point_fails():
    with pytest.raises(budget.BudgetError, match="at least 2"):
        budget.read_table(CASES / "budget_one_point.txt")


def test_non_finite_level_fails():
    with pytest.raises(budget.BudgetError, match="finite"):
        budget.rms_jitter([1e3, 1e9], [-100, float("nan")], CARRIER)


# LOOP

def test_loop_shaping_ends():
    values = dict(fit.NOMINAL)
    assert budget.oscillator_shaping([1e9], values)[0] == pytest.approx(1, rel=0.05, abs=0)
    assert budget.oscillator_shaping([1e3], values)[0] < 1e-4
    assert budget.reference_shaping([1e3], values)[0] == pytest.approx(values["fcw"] ** 2, rel=0.01, abs=0)
    assert budget.reference_shaping([1e9], values)[0] < 1


def test_pump_current_in_band_reads_as_phase_at_the_pfd():
    # In band the loop holds the pumps' mean current at zero, so a noise current on the integral node reads as
    # the phase that cancels it, FCW times over at the oscillator.
    values = dict(fit.NOMINAL)
    low = np.array([1e3])
    direct = budget.current_shaping(low, values, "int")
    loop_gain = values["i_i"] / (2 * math.pi)
    assert direct[0] == pytest.approx(values["fcw"] ** 2 / loop_gain ** 2, rel=0.02, abs=0)


def test_missing_loop_value_fails():
    values = dict(fit.NOMINAL)
    del values["c_p"]
    with pytest.raises(budget.BudgetError, match="c_p"):
        budget.oscillator_shaping([1e6], values)


# OSCILLATOR

def test_even_cycle_matches_the_hajimiri_form():
    phases = np.random.default_rng(3).permutation(2 * np.pi * np.arange(32) / 32)
    q_max = 1e-12
    gamma = 0.2 + np.cos(phases)                       # rad per q_max
    noise = 1e-23
    dc, rms, weights = budget.isf_terms(phases, gamma / q_max)
    assert dc * q_max == pytest.approx(0.2, rel=1e-9, abs=0)
    assert rms * q_max == pytest.approx(math.sqrt(0.04 + 0.5), rel=1e-9, abs=0)
    frequency = np.array([1e6])
    found = budget.oscillator_noise(frequency, weights, gamma / q_max, np.full(32, noise))
    assert found[0] == pytest.approx(budget.hajimiri(frequency, rms * q_max, noise, q_max)[0], rel=1e-9, abs=0)


def test_flicker_converts_through_the_sensitivity_mean():
    phases = 2 * np.pi * np.arange(16) / 16
    _, _, weights = budget.isf_terms(phases, np.ones(16))
    frequency = np.array([1e4, 1e5])
    flicker = np.outer(np.ones(16), 1e-20 / frequency)
    odd = budget.oscillator_noise(frequency, weights, np.cos(phases), np.zeros(16), flicker)
    even = budget.oscillator_noise(frequency, weights, np.ones(16), np.zeros(16), flicker)
    assert np.all(odd < 1e-12 * even)
    assert even[0] == pytest.approx(1e-20 / 1e4 / (2 * (2 * np.pi * 1e4) ** 2), rel=1e-9, abs=0)


# QUANTIZATION

def test_mash_phase_matches_a_simulated_mash():
    # MASH 1-1 fed an irrational fraction; the feedback phase error sums the modulus errors.
    cycles, fraction = 1 << 16, 0.6180339887
    first = second = 0.0
    carries = np.zeros(cycles)
    previous = 0
    for k in range(cycles):
        first += fraction
        c1, first = int(first), first - int(first)
        second += first
        c2, second = int(second), second - int(second)
        carries[k] = c1 + c2 - previous
        previous = c2
    phase = 2 * math.pi * 2 * np.cumsum(carries - fraction)       # two oscillator periods a step
    frequency = np.linspace(1, budget.F_REF / 2, 20001)
    expected = np.trapezoid(budget.mash_phase(frequency), frequency)
    assert np.var(phase[1000:]) == pytest.approx(expected, rel=0.1, abs=0)


def test_total_jitter_adds_in_power():
    assert budget.total_jitter(0.6e-12, 0.8e-12) == pytest.approx(1.0e-12, rel=1e-9, abs=0)


# QUANTIZATION FROM A SEQUENCE

def mash_ratios(cycles, fraction, dithered, seed=5):
    """Ratios of a MASH 1-1 about 23 + fraction; with dithered, a uniform word on [0, 1) enters the second stage
    first-differenced."""
    words = np.random.default_rng(seed).random(cycles) if dithered else np.zeros(cycles)
    first = second = 0.0
    ratios = np.empty(cycles)
    c2_previous = word_previous = 0.0
    for k in range(cycles):
        first += fraction
        c1 = math.floor(first)
        first -= c1
        second += first + words[k] - word_previous
        c2 = math.floor(second)
        second -= c2
        ratios[k] = 23 + c1 + c2 - c2_previous
        c2_previous, word_previous = c2, words[k]
    return ratios


FRACTION = 0.6180339887
SEQUENCE_FCW = 2 * (23 + FRACTION)


def formula_jitter(values):
    frequency = budget.grid()
    return budget.rms_jitter(frequency, budget.to_dbc(budget.mash_output(frequency, values) / 2), CARRIER)


def test_undithered_sequence_matches_the_mash_formula():
    values = dict(fit.NOMINAL) | {"fcw": SEQUENCE_FCW}
    found = budget.sequence_jitter(mash_ratios(1 << 17, FRACTION, False), SEQUENCE_FCW, values, CARRIER)
    assert found == pytest.approx(formula_jitter(values), rel=0.05, abs=0)


def test_dithered_sequence_reads_twice_the_power():
    # The first-differenced dither word adds a second error of variance 1/12, shaped as the quantization's own.
    values = dict(fit.NOMINAL) | {"fcw": SEQUENCE_FCW}
    found = budget.sequence_jitter(mash_ratios(1 << 17, FRACTION, True), SEQUENCE_FCW, values, CARRIER)
    assert found == pytest.approx(math.sqrt(2) * formula_jitter(values), rel=0.05, abs=0)


def test_sequence_on_the_grid_keeps_its_jitter():
    values = dict(fit.NOMINAL) | {"fcw": SEQUENCE_FCW}
    frequency, psd = budget.sequence_noise(mash_ratios(1 << 17, FRACTION, True), SEQUENCE_FCW, values)
    grid = budget.grid(points=61)
    gridded = budget.rms_jitter(grid, budget.to_dbc(budget.on_grid(frequency, psd, grid) / 2), CARRIER)
    assert gridded == pytest.approx(budget.band_jitter(frequency, psd, CARRIER), rel=0.02, abs=0)


def test_coarse_bins_leave_the_grid_short():
    frequency = np.arange(0, 50e6 + 1, 1e5)
    with pytest.raises(budget.BudgetError, match="without a bin"):
        budget.on_grid(frequency, np.ones_like(frequency), budget.grid(points=61))


def test_ratios_of_another_fcw_fail():
    ratios = mash_ratios(4096, FRACTION, False)
    with pytest.raises(budget.BudgetError, match="runs away"):
        budget.ratio_phase(ratios, SEQUENCE_FCW + 0.1)


def test_ratio_that_is_not_whole_fails():
    ratios = mash_ratios(4096, FRACTION, False)
    ratios[100] += 0.5
    with pytest.raises(budget.BudgetError, match="not a whole number"):
        budget.ratio_phase(ratios, SEQUENCE_FCW)


def test_ratio_outside_the_chain_fails():
    ratios = mash_ratios(4096, FRACTION, False)
    ratios[100], ratios[101] = 40, 6
    with pytest.raises(budget.BudgetError, match="outside the chain"):
        budget.ratio_phase(ratios, SEQUENCE_FCW)


def test_sequence_too_short_for_the_band_fails():
    values = dict(fit.NOMINAL) | {"fcw": SEQUENCE_FCW}
    with pytest.raises(budget.BudgetError, match="short of 4 periods"):
        budget.sequence_jitter(mash_ratios(4096, FRACTION, True), SEQUENCE_FCW, values, CARRIER)


def test_ratio_table_reads_its_columns(tmp_path):
    table = tmp_path / "pfd.txt"
    table.write_text("cycle t_ref_s t_fb_s err_s ratio\n2 1e-8 1.1e-8 -1e-12 23\n3 2e-8 2.1e-8 2e-12 25\n")
    rows = budget.read_ratios(table)
    assert list(rows[:, 4]) == [23, 25]
    assert list(rows[:, 2]) == [1.1e-8, 2.1e-8]


def test_missing_ratio_table_fails():
    with pytest.raises(budget.BudgetError, match="does not exist"):
        budget.read_ratios(CASES / "budget_ratios_absent.txt")


def test_garbled_ratio_table_fails():
    with pytest.raises(budget.BudgetError, match="not a table of numbers"):
        budget.read_ratios(CASES / "budget_ratios_garbled.txt")


def test_ratio_table_without_its_column_fails():
    with pytest.raises(budget.BudgetError, match="the ratio is column 5"):
        budget.read_ratios(CASES / "budget_ratios_short_row.txt")


# PHASE RECORDS
RATE = 200e6


def test_white_record_integrates_to_its_closed_form():
    sigma = 1e-3
    phase = np.random.default_rng(7).normal(0, sigma, 1 << 18)
    time = np.arange(len(phase)) / RATE
    expected = jitter_of(2 * sigma ** 2 / RATE * (HIGH - LOW))
    assert budget.record_jitter(time, phase, CARRIER) == pytest.approx(expected, rel=0.03, abs=0)


def test_random_walk_record_integrates_to_its_closed_form():
    # Sampled at exactly twice the band's top, over 21 ms so that the bins near 10 kHz average well.
    step, rate = 1e-4, 100e6
    phase = np.cumsum(np.random.default_rng(0).normal(0, step, 1 << 21))
    time = 1e-5 + np.arange(len(phase)) / rate
    frequency = np.linspace(LOW, HIGH, 400001)
    one_sided = 2 * step ** 2 / rate / (2 * np.sin(np.pi * frequency / rate)) ** 2
    expected = jitter_of(np.trapezoid(one_sided, frequency))
    assert budget.record_jitter(time, phase, CARRIER) == pytest.approx(expected, rel=0.05, abs=0)


def test_slow_record_fails():
    time = np.arange(1 << 14) / 80e6
    with pytest.raises(budget.BudgetError, match="short of the band"):
        budget.record_jitter(time, np.zeros_like(time), CARRIER)


def test_short_record_fails():
    time = np.arange(1 << 14) / RATE
    with pytest.raises(budget.BudgetError, match="short of 4 periods"):
        budget.record_jitter(time, np.zeros_like(time), CARRIER)


def test_missing_record_fails():
    with pytest.raises(budget.BudgetError, match="does not exist"):
        budget.read_record(CASES / "budget_record_absent.txt")


def test_garbled_record_fails():
    with pytest.raises(budget.BudgetError, match="not a table of numbers"):
        budget.read_record(CASES / "budget_record_garbled.txt")


def test_uneven_record_fails():
    time, phase = budget.read_record(CASES / "budget_record_uneven.txt")
    with pytest.raises(budget.BudgetError, match="time step is not even"):
        budget.record_jitter(time, phase, CARRIER)


def test_record_with_a_gap_in_value_fails():
    time = np.arange(1 << 18) / RATE
    phase = np.zeros_like(time)
    phase[5] = np.inf
    with pytest.raises(budget.BudgetError, match="finite"):
        budget.record_jitter(time, phase, CARRIER)
