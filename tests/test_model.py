import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nukspur import blocks, fit, spur
from nukspur.rig import F_REF, FCW

ROOT = Path(__file__).resolve().parents[1]


# LINEAR LOOP
def test_nominal_loop_figures():
    figures = fit.loop_figures(fit.NOMINAL)
    assert figures.bw_hz == pytest.approx(1.94e6, abs=0.02e6)
    assert figures.pm_deg == pytest.approx(63, abs=0.5)
    assert figures.crossover_hz == pytest.approx(1.27e6, abs=0.02e6)
    assert figures.peaking_db == pytest.approx(1.5, abs=0.1)


def test_more_gain_widens_the_loop():
    wider = fit.loop_figures(fit.NOMINAL | {"k_vp": 1.25 * fit.NOMINAL["k_vp"]})
    assert wider.bw_hz > fit.loop_figures(fit.NOMINAL).bw_hz


def test_varactor_lag_costs_margin():
    plain = fit.loop_figures(fit.NOMINAL)
    lagged = fit.loop_figures(fit.NOMINAL | {"beta_i": 0.12, "tau_i": 19e-9, "beta_p": 0.12, "tau_p": 19e-9})
    assert lagged.pm_deg < plain.pm_deg
    assert fit.loop_figures(fit.NOMINAL | {"beta_p": 0.0, "tau_p": 19e-9}) == plain


# COUPLING FIT
def test_gamma_fit_recovers_its_terms():
    phases = np.random.default_rng(7).uniform(0, 2 * np.pi, 20)
    terms = np.array([3e-6, 2e-6, -1e-6, 5e-6, 0.5e-6])
    steps = (terms[0] + terms[1] * np.cos(phases) + terms[2] * np.sin(phases)
             + terms[3] * np.cos(2 * phases) + terms[4] * np.sin(2 * phases))
    found, residue = fit.fit_gamma(steps, phases)
    assert found == pytest.approx(terms, abs=1e-12)
    assert residue < 1e-12


def test_gamma_fit_refuses_too_few_kicks():
    with pytest.raises(fit.FitError, match="can't fit"):
        fit.fit_gamma(np.zeros(6), np.linspace(0, 6, 6))


def test_imbalance_lands_on_the_cross_pair():
    text = fit.imbalanced_vco((ROOT / "cells/vco.spice").read_text())
    assert ".subckt vco_imbalanced" in text
    assert "XM1 tp tn_offset tail" in text
    assert f"voffset tn_offset tn {fit.PAIR_OFFSET:.6e}" in text
    assert fit.PAIR_OFFSET == pytest.approx(5.8e-3, abs=0.1e-3)


def test_imbalance_refuses_an_unknown_oscillator():
    with pytest.raises(fit.FitError, match="no vco"):
        fit.imbalanced_vco(".subckt other a b\n.ends\n")


# PUMP FIT
def test_charge_fit_recovers_both_currents():
    offsets = np.array([0, 50, -50, 100, -100, 200, -200, 400, -400]) * 1e-12
    charges = -0.4e-15 + 39.5e-6 * np.maximum(offsets, 0) + 39.3e-6 * np.minimum(offsets, 0)
    zero, up, down, residue = fit.charge_fit(offsets, charges)
    assert zero == pytest.approx(-0.4e-15, abs=1e-19)
    assert up == pytest.approx(39.5e-6, rel=1e-6)
    assert down == pytest.approx(39.3e-6, rel=1e-6)
    assert residue < 1e-20


def test_pump_edges_place_each_offset():
    wave = np.linspace(-0.5e-9, 0.5e-9, 11)
    edges = {"wave_rise": (wave, np.linspace(0, 1.8, 11)), "wave_fall": (wave, np.linspace(1.8, 0, 11)),
             "high_time": 5e-9}
    ref, feedback, cycles = fit.pump_edges(1.8, edges)
    assert cycles == fit.PUMP_WARM + len(fit.PUMP_OFFSETS)
    times = np.array([float(word) for word in feedback.split()[0::2]])
    rises = times[1::4] + fit.PUMP_BUFFER_DELAY - fit.PUMP_FIRST - 10e-9 * np.arange(cycles)
    assert np.allclose(rises[fit.PUMP_WARM:], fit.PUMP_OFFSETS, atol=1e-15)
    assert np.all(np.diff([float(word) for word in ref.split()[0::2]]) > 0)


def pump_table(up_045, up_135):
    rows = []
    for vint, up in ((0.45, up_045), (0.9, (up_045 + up_135) / 2), (1.35, up_135)):
        rows.append((vint, {"i_i_up": up, "i_i_dn": 40e-6, "q_i_zero": -0.2e-15 * vint,
                            "i_p_up": 200e-6, "i_p_dn": 201e-6, "q_p_zero": 0.0}))
    return rows


def test_pump_point_follows_the_integral_voltage():
    table = pump_table(41e-6, 39e-6)
    assert fit.pump_point(table, 0.675)["i_i_up"] == pytest.approx(40.5e-6, rel=1e-9)
    assert fit.pump_point(table, 1.2)["i_i_up"] == pytest.approx(39.333333e-6, rel=1e-6)
    assert fit.pump_point(table, 0.675)["q_i_zero"] == pytest.approx(-0.135e-15, rel=1e-9)
    assert fit.pump_point(table, 0.2)["i_i_up"] == pytest.approx(41e-6, rel=1e-9)
    assert fit.pump_point(table, 1.6)["i_i_up"] == pytest.approx(39e-6, rel=1e-9)
    assert fit.pump_point(pump_table(39e-6, 41e-6), 0.675)["i_i_up"] == pytest.approx(39.5e-6, rel=1e-9)


def test_pump_mismatch_takes_up_less_down():
    table = pump_table(41e-6, 39e-6)
    assert fit.pump_mismatch(fit.pump_point(table, 0.45), "i") == pytest.approx(200 * 1 / 81)
    assert fit.pump_mismatch(fit.pump_point(table, 1.35), "i") == pytest.approx(-200 * 1 / 79)
    assert fit.pump_mismatch(fit.pump_point(table, 0.9), "p") == pytest.approx(-200 * 1 / 401)


def test_pump_point_refuses_unordered_voltages():
    table = pump_table(41e-6, 39e-6)
    with pytest.raises(fit.FitError, match="not rising"):
        fit.pump_point([table[1], table[0], table[2]], 0.9)


# DAC
def dac_charges(source, sink, offset):
    return {(sign, magnitude): (offset - magnitude * sink) if sign else magnitude * source
            for sign, magnitude in fit.DAC_CODES.values()}


def test_dac_fit_recovers_each_sign():
    found = fit.dac_signs(dac_charges(20e-18, 18e-18, -0.5e-18))
    assert found["dac_lsb"] == pytest.approx(20e-18, rel=1e-9)
    assert found["dac_lsb_sink"] == pytest.approx(18e-18, rel=1e-9)
    assert found["dac_offset_sink"] == pytest.approx(-0.5e-18, abs=1e-24)


def test_dac_fit_refuses_a_swapped_sign():
    with pytest.raises(fit.FitError, match="swapped"):
        fit.dac_signs(dac_charges(20e-18, -20e-18, 0.0))


def test_dac_fit_refuses_a_garbled_bench():
    charges = dac_charges(20e-18, 20e-18, 0.0)
    with pytest.raises(fit.FitError, match="off a line"):
        fit.dac_signs(charges | {(1, 32): charges[(1, 63)]})
    with pytest.raises(fit.FitError, match="no charge"):
        fit.dac_signs({code: value for code, value in charges.items() if code != (1, 1)})
    with pytest.raises(fit.FitError, match="not a number"):
        fit.dac_signs(charges | {(1, 1): float("nan")})


# CLOSED LOOP IN VERILATOR
def built_model(tmp_path):
    """The model's binary, an oscillator of 32 bands about the channel, and its band parameters."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model can't run")
    binary = blocks.build_model(tmp_path)
    f_channel = FCW * F_REF
    osc = {"band": 16, "f_bands": f_channel * (1 - 0.008 * (np.arange(32) - 16)), "k_vi": 60e6, "k_vp": 80e6}
    params = {f"f_band{b}": f"{osc['f_bands'][b]:.9e}" for b in range(32)} | {"t_div": "0.5e-9"}
    return binary, osc, params


def test_model_locks_with_the_core(tmp_path):
    binary, osc, params = built_model(tmp_path)
    found, pfd = blocks.lock_run(binary, tmp_path, params, osc)
    assert found["open_phase_ps"] == pytest.approx(50, abs=0.1)
    assert found["freq_err_ppm"] < 5
    assert found["phase_err_ps"] < 20
    assert 22 <= found["ratio_min"] and found["ratio_max"] <= 26
    samples = np.loadtxt(tmp_path / "lock_phase.txt")
    assert np.allclose(np.diff(samples[:, 0]), 1.25e-9, rtol=1e-6)


def test_model_locks_with_the_varactors_lag(tmp_path):
    binary, osc, params = built_model(tmp_path)
    plain, _ = blocks.lock_run(binary, tmp_path, params, osc)
    lagged, _ = blocks.lock_run(binary, tmp_path, params | {"slow_int": "0.12", "slow_int_tau": "19e-9",
                                                            "slow_prop": "0.12", "slow_prop_tau": "19e-9"}, osc)
    assert lagged["open_phase_ps"] == pytest.approx(50, abs=0.1)
    assert lagged["freq_err_ppm"] < 5
    assert lagged["phase_err_ps"] < 20
    assert lagged["residue_rms_ps"] != plain["residue_rms_ps"]


# A switching charge of 0.8 fC a cycle at the lock's V_int is cancelled by the feedback edge 20 ps early.
def test_model_takes_the_pumps_at_its_integral_voltage(tmp_path):
    binary, osc, params = built_model(tmp_path)
    plain, _ = blocks.lock_run(binary, tmp_path, params, osc)
    table = {"pump_vint0": "0.45", "pump_vint1": "0.9", "pump_vint2": "1.35"}
    for k, charge in enumerate((-0.8e-15, 0.8e-15, 2.4e-15)):
        table |= {f"i_i_up_at{k}": "40e-6", f"i_i_dn_at{k}": "40e-6", f"q_i_off_at{k}": f"{charge:.3e}",
                  f"i_p_up_at{k}": "220e-6", f"i_p_dn_at{k}": "220e-6", f"q_p_off_at{k}": "0"}
    moved, _ = blocks.lock_run(binary, tmp_path, params | table, osc)
    assert moved["vint"] == pytest.approx(0.9, abs=0.01)
    shift = moved["phase_err_signed_ps"] - plain["phase_err_signed_ps"]
    assert shift == pytest.approx(-20, abs=3)


def plan_params(f_channel):
    bands = f_channel * (1 - 0.008 * (np.arange(32) - 16))
    return {f"f_band{b}": f"{bands[b]:.9e}" for b in range(32)} | {"t_div": "0.5e-9"}


# A loop closed at whatever phase the search left ran V_int into a rail on most cold starts. With the reference
# 8 ns late the first cold start of the earlier sequencer closed 3 ns off and railed V_int. Each close must now
# find its first feedback edges near their reference edges, and V_int must not overshoot its path to lock.
def test_cold_starts_and_hop_close_near_coincidence(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model can't run")
    times, reason = blocks.sequences(tmp_path, plan_params(47 * F_REF) | {"ref_delay": "8e-9"})
    assert reason is None
    assert None not in times.values()
    assert max(times["cold_first"], times["cold_second"]) < 10e-6
    assert times["hop"] < 3e-6
    rows = np.loadtxt(tmp_path / "sequences_pfd.txt", skiprows=1)
    closes = np.nonzero(np.diff(rows[:, 7]) > 0)[0] + 1
    assert len(closes) == 3
    for close in closes:
        assert np.all(np.abs(rows[close:close + 3, 3]) < 1.5e-9)
        v_int = rows[close:close + 400, 5]
        start, end = v_int[0], v_int[-50:].mean()
        assert max(v_int.max() - max(start, end), min(start, end) - v_int.min()) < 0.1


# DAC AGAINST COUPLING
def test_dac_full_scale_goes_through_r_p():
    fitted = {"r_p": 20e3, "dac_lsb": 63e-18}
    edges = {"gamma_rise": np.array([0, 4e-6, 0, 0, 0]), "gamma_fall": np.zeros(5)}
    full_scale, coupling = blocks.dac_and_coupling(fitted, {"k_vp": 80e6}, edges)
    assert full_scale == pytest.approx(63 * 2 * np.pi * 80e6 * 20e3 * 63e-18)
    assert coupling == pytest.approx(4e-6)


def test_coupling_takes_the_worse_parity():
    # The falling edge's phasor adds on one parity and subtracts on the other, whatever its phase.
    fitted = {"r_p": 20e3, "dac_lsb": 63e-18}
    edges = {"gamma_rise": np.array([1e-6, 0, 3e-6, 9e-6, 0]), "gamma_fall": np.array([0, 0, -1e-6, 0, 0])}
    _, coupling = blocks.dac_and_coupling(fitted, {"k_vp": 80e6}, edges)
    assert coupling == pytest.approx(4e-6)


# PAIRED DAC-OFF RECORD
# A coupling of 10 mrad at the reference's rising edge, about 13 LSB of DAC, which short LMS blocks can hear.
SWEEP_SOURCES = ["model/nukspur_analog.sv", "model/nukspur_sweep_tb.sv"]
PAIRED_CHANNEL = 47 + 1 / 64
PAIRED_LMS = {"coarse_block_log2": 4, "coarse_step_log2": 8, "coarse_blocks": 8,
              "fine_block_log2": 4, "fine_step_log2": 6, "fine_blocks": 8}


def paired_run(binary, folder, calibrate, withhold):
    name = f"paired_{calibrate}{withhold}"
    settings = {"fcw": f"{PAIRED_CHANNEL:.9f}", "coupling": 1, "gamma_r1": "1e-2", "settle": "5e-6",
                "record": f"{(1 << 14) / F_REF:.6e}", "record_from": "1e3", "samples_per_cycle": 2,
                "calibrate": calibrate, "withhold_dac": withhold} | PAIRED_LMS
    arguments = [f"+{key}={value}" for key, value in (plan_params(47 * F_REF) | settings).items()]
    arguments += [f"+phase_file={folder / name}.txt", "+verilator+rand+reset+1", "+verilator+seed+1"]
    done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = {words[0]: float(words[2]) for words in (line.split() for line in done.stdout.split("\n"))
               if len(words) == 3 and words[1] == "="}
    assert printed["record_locked"] == 1 and printed["model_assert_failures"] == 0
    t, phase = spur.read_phase(folder / f"{name}.txt")
    keep = len(t) // 4096 * 4096
    return t[-keep:], phase[-keep:], printed


def test_withheld_dac_pairs_the_calibrated_record(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model can't run")
    binary = blocks.build_model(tmp_path, "nukspur_sweep_tb", SWEEP_SOURCES)

    # With A at zero the DAC is silent, and withholding it changes nothing
    t, off, printed = paired_run(binary, tmp_path, 0, 0)
    _, off_withheld, printed_withheld = paired_run(binary, tmp_path, 0, 1)
    assert printed["record_dac_packets"] == 0 and printed_withheld["record_dac_packets"] == 0
    assert np.array_equal(off, off_withheld)

    # After the LMS the twin loses the DAC's line and keeps the coupling's
    t, calibrated, printed = paired_run(binary, tmp_path, 1, 0)
    _, withheld, printed_withheld = paired_run(binary, tmp_path, 1, 1)
    assert printed["cal_amp_lsb"] > 4
    assert printed_withheld["cal_amp_lsb"] == printed["cal_amp_lsb"]
    assert printed["record_dac_packets"] > 1000
    uncancelled = spur.line(t, off, PAIRED_CHANNEL, F_REF)
    paired = spur.line(t, withheld, PAIRED_CHANNEL, F_REF)
    cancelled = spur.line(t, calibrated, PAIRED_CHANNEL, F_REF)
    assert not uncancelled.bound and not paired.bound
    assert paired.dbc == pytest.approx(uncancelled.dbc, abs=1.0)
    assert cancelled.dbc < paired.dbc - 4
