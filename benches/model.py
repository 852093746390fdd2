#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nukspur import fit, lock, rig, spur  # noqa: E402
from nukspur.blocks import (build_model, channel_setting, dac_and_coupling, first_edge, fit_blocks,  # noqa: E402
                            lock_run, model_params, oscillator, run_model, sequences)
from nukspur.rig import F_REF, FCW, BenchError  # noqa: E402

NICENESS = 5                  # below the loop bench's runs

# SPUR SWEEP
# Both integer parities, both signs of FCW_frac,s, from 1/1024 to 1/2.
SWEEP = [46 + 1 / 1024, 46 + 1 / 64, 46 + 1 / 16, 46 + 1 / 4, 46.5, 47 - 1 / 4, 47 - 1 / 16, 47 - 1 / 64,
         47 - 1 / 1024, 47 + 1 / 1024, 47 + 1 / 64, 47 + 1 / 16, 47 + 1 / 4, 47.5, 48 - 1 / 64, 48 - 1 / 1024]
SWEEP_SETTLE = 10e-6          # closed loop before the record starts
# Records are whole periods of every channel's line grid (f_REF/2048 at the finest), with two phase samples a
# cycle: the lines read the same to 0.01 dB as at eight. At 2^17 cycles the MASH's noise near f_REF/64 sits about
# -61 dBc a bin at tt, so a line there must reach -51 dBc to be resolved, and the meter prints the rest as bounds.
SWEEP_CYCLES = 1 << 17
SAMPLES_PER_CYCLE = 2
GRID_CYCLES = 2048
DAC_CHANNEL = 47 + 1 / 64     # the DAC's own line, one LSB of pattern at f_REF/64

# CALIBRATED SWEEP
# The whole logic starts each channel cold, runs the sign-LMS from A = 0, and keeps the DAC running through the
# record. The LMS holds A wherever its correlation stays within the dead band, four standard deviations of noise
# alone, so with the fitted coupling A should stay at zero. The coarse blocks cover a large coupling in 4 LSB steps,
# the fine ones move A in single LSB. From |F| = 1/32 up the engine holds A and theta, so those channels run one
# block of each.
CAL_SOURCES = ["model/nukspur_analog.sv", "model/nukspur_sweep_tb.sv"]
CAL_TOP = "nukspur_sweep_tb"
CAL_SETTLE = 5e-6             # lock-mode dither and the stored A before the record
CAL_LMS = {"coarse_block_log2": 4, "coarse_step_log2": 8, "coarse_blocks": 16,
           "fine_block_log2": 8, "fine_step_log2": 6, "fine_blocks": 4}
CAL_HELD = {"coarse_blocks": 1, "fine_blocks": 1}
CAL_HOLD_FROM = 1 / 32        # |F| from which the engine holds A and theta
CAL_SETTLED_LSB = 4.0         # band about the coarse A's last value, for the reach and settle counts

# NORMAL COUPLING
# The calibrated sweep's worst channels that the LMS serves run again with the logic bench's normal coupling, once
# with the DAC off and once calibrated, on a schedule a little shorter than the logic bench's.
NORMAL_FUNDAMENTAL = 1500
NORMAL_CHANNELS = 2
NORMAL_LMS = {"coarse_block_log2": 7, "coarse_step_log2": 8, "coarse_blocks": 12,
              "fine_block_log2": 8, "fine_step_log2": 7, "fine_blocks": 12}


def record_span():
    # One cycle over, so that the record never falls a sample short of SWEEP_CYCLES
    return (SWEEP_CYCLES + 1) / F_REF


def whole_record(path):
    """The phase record, cut to its last whole number of line-grid periods."""
    t, phase = spur.read_phase(path)
    keep = len(t) // (GRID_CYCLES * SAMPLES_PER_CYCLE) * GRID_CYCLES * SAMPLES_PER_CYCLE
    if keep == 0:
        raise BenchError(f"{path} holds {len(t)} samples, less than one period of the line grid")
    return t[-keep:], phase[-keep:]


def read_lines(t, phase, fcw):
    """The line at the channel's offset and the largest on its MASH's line grid."""
    return spur.line(t, phase, fcw, F_REF), spur.largest(t, phase, F_REF, spacing=spur.spacing(fcw, F_REF))


def sweep(binary, folder, params, osc, coupling, extra=None, channels=SWEEP):
    """Phase records of the sweep's channels, DAC off unless extra sets it; each channel closes at once from its
    preset. A channel whose model broke an assertion (a rail) gets None in place of its record."""
    records = []
    for fcw in channels:
        band, vint = channel_setting(osc, fcw)
        name = f"sweep_{fcw:.6f}_{'kick' if coupling else 'quiet'}" + ("_dac" if extra else "")
        settings = {"fcw": f"{fcw:.9f}", "band": band, "vint0": f"{vint:.9f}", "amp": 0, "theta": 0,
                    "coupling": coupling, "t_close": "0", "ref_delay": f"{first_edge(params, fcw):.6e}",
                    "record_from": f"{SWEEP_SETTLE:.6e}", "t_stop": f"{SWEEP_SETTLE + record_span():.6e}",
                    "samples_per_cycle": SAMPLES_PER_CYCLE} | (extra or {})
        events = {}
        _, phase = run_model(binary, folder, name, params, settings, events)
        if events["assert_failures"]:
            print(f"model bench: error: sweep channel {fcw:.6f} ({'kicked' if coupling else 'quiet'}) broke "
                  f"{int(events['assert_failures'])} model assertions, the first: {events['first_error']}",
                  file=sys.stderr)
            records.append((fcw, None))
            continue
        records.append((fcw, whole_record(phase)))
        phase.unlink()
    return records


def calibrated_run(binary, folder, params, fcw, record, lms, fundamental=1, calibrate=True, withhold=False):
    """One channel of the calibrated sweep; its phase record and the run's printed figures. With withhold the run
    is the same to the end of the LMS, and the DAC's charge is kept from the loop from there on."""
    name = f"calibrated_{fcw:.6f}" + ("" if fundamental == 1 else f"_x{fundamental}") + ("" if calibrate else "_off") \
        + ("_withheld" if withhold else "")
    phase = folder / f"{name}_phase.txt"
    settings = {"fcw": f"{fcw:.9f}", "coupling": 1, "settle": f"{CAL_SETTLE:.6e}", "record": f"{record:.6e}",
                "record_from": "1e3", "samples_per_cycle": SAMPLES_PER_CYCLE, "fundamental": fundamental,
                "calibrate": int(calibrate), "withhold_dac": int(withhold)} | lms
    arguments = [f"+{key}={value}" for key, value in (params | settings).items()]
    arguments += [f"+phase_file={phase}", "+verilator+rand+reset+1", "+verilator+seed+1"]
    (folder / f"{name}.args").write_text("\n".join(arguments) + "\n")
    done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    printed, events, amps = {}, {}, []
    for words in (line.split() for line in done.stdout.split("\n")):
        if len(words) == 3 and words[1] == "=":
            printed[words[0]] = float(words[2])
        elif len(words) == 3 and words[0] == "event":
            events[words[1]] = float(words[2])
        elif len(words) == 4 and words[0] == "lms_block":
            amps.append(float(words[2]))
    if done.returncode or "model_cycles" not in printed or "record_dac_packets" not in printed:
        raise BenchError(f"calibrated run at {fcw:.6f} failed (exit {done.returncode}); see {folder / f'{name}.log'}")
    waited = [name for name in events if name.endswith("_timeout")]
    if waited:
        raise BenchError(f"calibrated run at {fcw:.6f}: the sequencer did not end {', '.join(waited)} in lock")
    if len(amps) != (lms["coarse_blocks"] + lms["fine_blocks"] if calibrate else 0):
        raise BenchError(f"calibrated run at {fcw:.6f} logged {len(amps)} LMS blocks, expected "
                         f"{lms['coarse_blocks'] + lms['fine_blocks']}")
    if printed["model_assert_failures"] != printed["start_assert_failures"]:
        raise BenchError(f"calibrated run at {fcw:.6f} broke "
                         f"{int(printed['model_assert_failures'] - printed['start_assert_failures'])} model "
                         f"assertions after the cold start; see {folder / f'{name}.log'}")
    if printed["record_lock_falls"] or not printed["record_locked"]:
        raise BenchError(f"calibrated run at {fcw:.6f} lost lock during the record")
    coarse = amps[:lms["coarse_blocks"]] or [0.0]
    near = [abs(amp - coarse[-1]) <= CAL_SETTLED_LSB for amp in coarse]
    away = [k for k, inside in enumerate(near) if not inside]
    return phase, printed | {"reach_blocks": near.index(True) + 1, "settle_blocks": away[-1] + 1 if away else 0}


def sweep_lms(fcw):
    return CAL_LMS | (CAL_HELD if spur.offset(fcw, F_REF) >= CAL_HOLD_FROM * F_REF else {})


def calibrated_sweep(binary, folder, params):
    """Spur line of every sweep channel after the sign-LMS, with the figures of each calibration, and the line of
    its paired record with the DAC's charge withheld. The pair is run where the DAC delivered charge in the record
    stage. Elsewhere the two runs would be the same, so the paired line is the calibrated one, and the record is
    kept for the check that they are."""
    found, failed, silent = [], [], {}
    for fcw in SWEEP:
        try:
            phase, printed = calibrated_run(binary, folder, params, fcw, record_span(), sweep_lms(fcw))
            t, values = whole_record(phase)
            phase.unlink()
            line = spur.line(t, values, fcw, F_REF)
            paired, alone = line, None
            if printed["record_dac_packets"]:
                phase, _ = calibrated_run(binary, folder, params, fcw, record_span(), sweep_lms(fcw), withhold=True)
                twin, withheld = whole_record(phase)
                phase.unlink()
                if not np.array_equal(t, twin):
                    raise BenchError(f"the paired run at {fcw:.6f} did not sample at the calibrated run's times")
                paired = spur.line(t, withheld, fcw, F_REF)
                alone = spur.line(t, values - withheld, fcw, F_REF)
            else:
                silent[fcw] = (t, values)
        except BenchError as error:
            print(f"model bench: error: {error}", file=sys.stderr)
            failed.append(fcw)
            continue
        found.append((fcw, line, printed, paired, alone))
    return found, failed, silent


def twin_matches(binary, folder, params, fcw, record):
    """Whether the paired run of a channel whose DAC stayed silent repeats its calibrated record sample for sample."""
    phase, printed = calibrated_run(binary, folder, params, fcw, record_span(), sweep_lms(fcw), withhold=True)
    t, withheld = whole_record(phase)
    phase.unlink()
    return not printed["record_dac_packets"] and np.array_equal(record[0], t) and np.array_equal(record[1], withheld)


def normal_coupling(binary, folder, params, channels):
    """Line of each channel at the logic bench's normal coupling, with the DAC off and after calibration."""
    found = []
    for fcw in channels:
        lines = []
        for calibrate in (False, True):
            phase, printed = calibrated_run(binary, folder, params, fcw, record_span(), NORMAL_LMS,
                                            NORMAL_FUNDAMENTAL, calibrate)
            t, values = whole_record(phase)
            phase.unlink()
            lines.append(spur.line(t, values, fcw, F_REF))
        found.append((fcw, *lines, printed))
    return found


def printed_line(name, found):
    """A line's figures: its level (a bound where it is not resolved), its floor, and 1 for a bound."""
    print(f"{name}_dbc = {found.dbc:.2f}")
    print(f"{name}_floor_dbc = {found.floor_dbc:.2f}")
    print(f"{name}_bound = {int(found.bound)}")


def main():
    # A lower priority keeps the loop bench, which sets the sign-off's length, on its cores.
    os.nice(NICENESS)
    folder = Path(rig.setting("SIGNOFF_DIR"))
    vdd = float(rig.setting("SIGNOFF_VDD"))
    f_target = FCW * F_REF
    tmax = 1 / f_target / rig.POINTS_PER_CYCLE
    cpu = {}

    # BLOCKS
    osc, cpu["oscillator"] = oscillator(folder, f_target, tmax)
    blocks, buffer, edges, kicked, fitted_cpu = fit_blocks(folder, vdd, osc, f_target)
    cpu |= fitted_cpu
    steps, gamma_rise, rms_rise, gamma_fall, rms_fall = kicked

    values = {"i_p": (blocks["i_p_up"] + blocks["i_p_dn"]) / 2, "i_i": (blocks["i_i_up"] + blocks["i_i_dn"]) / 2,
              "r_p": blocks["r_p"], "c_p": blocks["c_p"], "c_i": blocks["c_i"], "k_vp": osc["k_vp"],
              "k_vi": osc["k_vi"], "fcw": FCW} | {name: osc[name] for name in ("beta_i", "tau_i", "beta_p", "tau_p")}
    linear = fit.loop_figures(values)
    params = model_params(blocks, osc, edges)
    fit.write_params(folder / "model_params.txt", params)

    print(f"fit_band = {osc['band']}")
    print(f"fit_preset_vint = {osc['preset_vint']:.6f}")
    print(f"fit_f_band_ghz = {osc['f_bands'][osc['band']] / 1e9:.6f}")
    print(f"fit_bank_law_ppm = {osc['law_ppm']:.1f}")
    print(f"fit_kvi_mhz_v = {osc['k_vi'] / 1e6:.4g}")
    print(f"fit_kvp_mhz_v = {osc['k_vp'] / 1e6:.4g}")
    print(f"fit_vcm = {osc['vcm']:.5f}")
    print(f"fit_slow_int = {osc['beta_i']:.4f}")
    print(f"fit_slow_int_ns = {osc['tau_i'] * 1e9:.2f}")
    print(f"fit_slow_prop = {osc['beta_p']:.4f}")
    print(f"fit_slow_prop_ns = {osc['tau_p'] * 1e9:.2f}")
    print(f"step_kvi_mhz_v = {osc['kvi_step'] / 1e6:.4g}")
    print(f"step_kvp_mhz_v = {osc['kvp_step'] / 1e6:.4g}")
    for name in ("i_i_up", "i_i_dn", "i_p_up", "i_p_dn"):
        print(f"fit_{name}_ua = {blocks[name] * 1e6:.4g}")
    for path in ("i", "p"):
        print(f"fit_q_{path}_zero_fc = {blocks[f'q_{path}_zero'] * 1e15:.4g}")
        print(f"fit_q_{path}_residue_fc = {blocks[f'q_{path}_residue'] * 1e15:.3g}")
    for vint, found in blocks["pump_table"]:
        for path in ("i", "p"):
            print(f"fit_{path}_mismatch_pct_{vint * 100:03.0f} = {fit.pump_mismatch(found, path):.3f}")
    # Worst up/down mismatch of either pump that the model applies on the sweep's channels, at each one's V_int
    used = [fit.pump_point(blocks["pump_table"], channel_setting(osc, fcw)[1]) for fcw in SWEEP]
    worst = max(abs(fit.pump_mismatch(values, path)) for values in used for path in "ip")
    print(f"model_pump_mismatch_pct = {worst:.3f}")
    # Feedback offset at which the integral pump's charge crosses zero, the loop's static phase error without the MASH
    slope = blocks["i_i_up"] if blocks["q_i_zero"] < 0 else blocks["i_i_dn"]
    print(f"fit_pump_balance_ps = {-blocks['q_i_zero'] / slope * 1e12:.2f}")
    print(f"fit_dac_lsb_fc = {blocks['dac_lsb'] * 1e15:.4g}")
    print(f"fit_dac_lsb_sink_fc = {blocks['dac_lsb_sink'] * 1e15:.4g}")
    print(f"fit_dac_offset_sink_fc = {blocks['dac_offset_sink'] * 1e15:.4g}")
    print(f"fit_ci_pf = {blocks['c_i'] * 1e12:.4g}")
    print(f"fit_rp_kohm = {blocks['r_p'] / 1e3:.4g}")
    print(f"fit_cp_pf = {blocks['c_p'] * 1e12:.4g}")
    print(f"fit_preset_tau_ns = {blocks['preset_tau'] * 1e9:.4g}")
    print(f"fit_chain_delay_ps = {blocks['t_div'] * 1e12:.1f}")
    print(f"fit_chain_periods = {blocks['chain_periods']:.3f}")
    print(f"fit_chain_idle_ps = {blocks['div_idle'] * 1e12:.2f}")
    print(f"fit_cp_load_pf = {blocks['c_p_load'] * 1e12:.4g}")
    print(f"fit_qdiv_delay_ps = {blocks['t_qdiv'] * 1e12:.1f}")
    print(f"fit_fb_high_ps = {blocks['fb_high'] * 1e12:.1f}")
    print(f"fit_pfd_reset_ps = {blocks['t_reset'] * 1e12:.1f}")
    print(f"fit_dac_delay_ps = {blocks['t_dac'] * 1e12:.1f}")
    print(f"fit_refbuf_q_rise_fc = {buffer['q_rise'] * 1e15:.4g}")
    print(f"fit_refbuf_q_fall_fc = {buffer['q_fall'] * 1e15:.4g}")
    print(f"fit_pair_offset_mv = {fit.PAIR_OFFSET * 1e3:.3f}")
    print(f"fit_wire_extra_ff = {fit.WIRE_EXTRA * 1e15:.3g}")
    print(f"fit_kicks = {len(steps)}")
    for name, terms, rms in (("rise", gamma_rise, rms_rise), ("fall", gamma_fall, rms_fall)):
        print(f"fit_gamma_{name}_dc_urad = {terms[0] * 1e6:.4g}")
        print(f"fit_gamma_{name}_first_urad = {np.hypot(terms[1], terms[2]) * 1e6:.4g}")
        print(f"fit_gamma_{name}_second_urad = {np.hypot(terms[3], terms[4]) * 1e6:.4g}")
        print(f"fit_gamma_{name}_residue_urad = {rms * 1e6:.4g}")
    full_scale, coupling = dac_and_coupling(blocks, osc, edges)
    print(f"dac_full_scale_urad = {full_scale * 1e6:.1f}")
    print(f"coupling_first_urad = {coupling * 1e6:.3f}")
    print(f"dac_coupling_ratio = {full_scale / coupling:.0f}")
    print(f"bw_mhz = {linear.bw_hz / 1e6:.4f}")
    print(f"pm_deg = {linear.pm_deg:.2f}")
    print(f"crossover_mhz = {linear.crossover_hz / 1e6:.4f}")
    print(f"peaking_db = {linear.peaking_db:.3f}")

    # MODEL RUNS
    binary = build_model(folder)
    try:
        found, pfd = lock_run(binary, folder, params, osc)
    except (BenchError, lock.LockError) as error:
        print(f"model bench: error: the lock run failed, and its figures are not printed: {error}", file=sys.stderr)
    else:
        print(f"model_open_phase_ps = {found['open_phase_ps']:.3f}")
        for name in ("phase_err_ps", "freq_err_ppm", "freq_err_stderr_ppm", "residue_rms_ps", "ratio_min",
                     "ratio_max"):
            print(f"model_{name} = {found[name]:.6g}")
        print(f"model_pfd_cycles = {sum(1 for _ in open(pfd)) - 1}")

    # DAC OFF
    # With no coupling the line at f_SC and the largest line on the channel's grid; with the fitted coupling the
    # line at f_SC, and the coupling's own line as the difference of the two records, which holds no MASH noise.
    quiet = sweep(binary, folder, params, osc, 0)
    kicked = sweep(binary, folder, params, osc, 1)
    read = {fcw: read_lines(*record, fcw) for fcw, record in quiet if record is not None}
    for fcw, (at_offset, anywhere) in read.items():
        print(f"model bench: quiet {fcw:.6f}: f_SC {spur.describe(at_offset)}; largest at "
              f"{anywhere.offset_hz / 1e6:.4f} MHz {spur.describe(anywhere)}", file=sys.stderr)
    uncancelled = {fcw: spur.line(*record, fcw, F_REF) for fcw, record in kicked if record is not None}
    alone = [spur.line(kick[0], kick[1] - still[1], fcw, F_REF)
             for (fcw, kick), (_, still) in zip(kicked, quiet) if kick is not None and still is not None]
    railed = sum(record is None for _, record in quiet + kicked)
    print(f"sweep_rail_channels = {railed}")
    if railed:
        print("model bench: mash_*, spur_uncancelled_* and spur_coupling_alone_dbc are not printed: "
              f"{railed} sweep runs broke the model's assertions", file=sys.stderr)
    else:
        worst_tone = max(read, key=lambda fcw: read[fcw][1].dbc)
        printed_line("mash_tone", read[worst_tone][1])
        print(f"mash_tone_offset_mhz = {read[worst_tone][1].offset_hz / 1e6:.4f}")
        print(f"mash_tone_fcw = {worst_tone:.6f}")
        worst_fsc = max(read, key=lambda fcw: read[fcw][0].dbc)
        printed_line("mash_fsc", read[worst_fsc][0])
        print(f"mash_fsc_fcw = {worst_fsc:.6f}")
        print(f"mash_bound_lines = {sum(one.bound for pair in read.values() for one in pair)}")
        worst = max(uncancelled, key=lambda fcw: uncancelled[fcw].dbc)
        printed_line("spur_uncancelled", uncancelled[worst])
        print(f"spur_uncancelled_fcw = {worst:.6f}")
        print(f"spur_coupling_alone_dbc = {max(one.dbc for one in alone):.2f}")

    # One LSB of pattern, against the same channel with the DAC off
    lsb = sweep(binary, folder, params, osc, 0, {"amp": 1}, [DAC_CHANNEL])[0][1]
    still = dict(quiet)[DAC_CHANNEL]
    if lsb is None or still is None:
        print("model bench: dac_lsb_dbc is not printed: the model railed", file=sys.stderr)
    else:
        printed_line("dac_lsb", spur.line(lsb[0], lsb[1] - still[1], DAC_CHANNEL, F_REF))

    timed, reason = sequences(folder, params)
    if timed is None:
        print(f"model bench: cold_lock_us and hop_relock_us are not printed: {reason}", file=sys.stderr)
    else:
        # Frequency alone, beside the rows, for the case where the phase bound is not held.
        for name in ("cold_first", "cold_second", "hop"):
            if timed[f"{name}_freq"] is not None:
                print(f"{name}_freq_us = {timed[f'{name}_freq'] * 1e6:.3f}")
        cold = [timed["cold_first"], timed["cold_second"]]
        if None in cold:
            print("model bench: cold_lock_us is not printed: the model's loop does not hold 20 ps and 10 ppm at the "
                  "end of a cold start", file=sys.stderr)
        else:
            print(f"cold_lock_us = {max(cold) * 1e6:.3f}")
        if timed["hop"] is None:
            print("model bench: hop_relock_us is not printed: the model's loop does not hold 20 ps and 10 ppm at the "
                  "end of the hop", file=sys.stderr)
        else:
            print(f"hop_relock_us = {timed['hop'] * 1e6:.3f}")

    # CALIBRATED SWEEP
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    binary = build_model(folder, CAL_TOP, CAL_SOURCES)
    calibrated, failed, silent = calibrated_sweep(binary, folder, params)
    if not calibrated:
        raise BenchError("every channel of the calibrated sweep failed")
    # The silent channel with the largest line has its paired run all the same, as a check that the two are one run.
    checked, matched = None, None
    if silent:
        checked = max((one for one in calibrated if one[0] in silent), key=lambda one: one[1].dbc)[0]
        try:
            matched = twin_matches(binary, folder, params, checked, silent[checked])
        except BenchError as error:
            print(f"model bench: error: the paired run of {checked:.6f} failed: {error}", file=sys.stderr)
            matched = False
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spur_failed_channels = {len(failed)}")
    worst = max(range(len(calibrated)), key=lambda k: calibrated[k][1].dbc)
    if failed:
        print(f"model bench: spur_worst_dbc is not printed: the calibrated runs at "
              f"{', '.join(f'{fcw:.6f}' for fcw in failed)} failed", file=sys.stderr)
    else:
        printed_line("spur_worst", calibrated[worst][1])
    print(f"spur_worst_fcw = {calibrated[worst][0]:.6f}")
    print(f"spur_worst_amp_lsb = {calibrated[worst][2]['cal_amp_lsb']:.2f}")
    print(f"spur_cal_amp_max_lsb = {max(one[2]['cal_amp_lsb'] for one in calibrated):.2f}")
    print(f"spur_cal_sat_channels = {sum(int(one[2]['cal_sat']) for one in calibrated)}")
    print(f"lms_coarse_blocks = {CAL_LMS['coarse_blocks']}")
    print(f"lms_coarse_reach_blocks = {max(one[2]['reach_blocks'] for one in calibrated)}")
    print(f"lms_coarse_settle_blocks = {max(one[2]['settle_blocks'] for one in calibrated)}")
    print(f"spur_cold_start_asserts = {int(sum(one[2]['start_assert_failures'] for one in calibrated))}")

    # Improvement on the kicked sweep's records where the uncancelled line is resolved
    gains = []
    for fcw, found, _, _, _ in calibrated:
        before_line = uncancelled.get(fcw)
        if before_line is not None and not before_line.bound:
            gains.append(before_line.dbc - found.dbc)
    print(f"spur_cal_resolved_channels = {len(gains)}")
    if gains:
        print(f"spur_cal_gain_min_db = {min(gains):.2f}")

    # PAIRED DAC OFF
    # Calibration against its own record with the DAC's charge withheld. A bound after calibration at or under the
    # paired line (or bound) counts as no worse.
    print("model bench: the paired DAC-off run repeats a calibrated run to the end of its LMS and withholds the "
          "DAC's charge from the record stage on; it is run where the DAC delivered charge in that stage, and "
          "elsewhere it would be the same run, so its line is the calibrated one", file=sys.stderr)
    excess = []
    for fcw, found, printed, paired, alone in calibrated:
        text = f"model bench: calibrated {fcw:.6f}: {spur.describe(found)}, A {printed['cal_amp_lsb']:.2f} LSB, " \
               f"theta {printed['cal_theta_turn']:.4f} turn, {int(printed['record_dac_packets'])} DAC packets; "
        if alone is None:
            text += "paired DAC off the same run"
        else:
            text += f"paired DAC off {spur.describe(paired)}; DAC alone {spur.describe(alone)}"
        excess.append((found.dbc - paired.dbc, fcw))
        before_line = uncancelled.get(fcw)
        if before_line is not None:
            text += f"; kicked sweep {spur.describe(before_line)}"
            if not before_line.bound:
                text += f", improvement {before_line.dbc - found.dbc:.2f} dB"
        print(text, file=sys.stderr)
    print(f"spur_cal_paired_runs = {sum(one[4] is not None for one in calibrated)}")
    if matched is not None:
        print(f"spur_cal_twin_identical = {int(matched)}")
        print(f"model bench: paired run of the silent channel {checked:.6f}: "
              f"{'the same record' if matched else 'error: the record differs from the calibrated one'}",
              file=sys.stderr)
    if failed:
        print("model bench: spur_cal_excess_db is not printed: a calibrated run failed", file=sys.stderr)
    elif matched is False:
        print("model bench: spur_cal_excess_db is not printed: a paired run of a silent channel did not repeat its "
              "calibrated record", file=sys.stderr)
    else:
        most, where = max(excess)
        print(f"spur_cal_excess_db = {most:.2f}")
        if most > 0:
            printed = next(one[2] for one in calibrated if one[0] == where)
            print(f"model bench: calibration is worse than its paired DAC-off record at {where:.6f}, by {most:.2f} dB, "
                  f"with A {printed['cal_amp_lsb']:.2f} LSB and theta {printed['cal_theta_turn']:.4f} turn",
                  file=sys.stderr)
    print(f"calibrated_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")

    # NORMAL COUPLING
    served = [k for k, (fcw, *_) in enumerate(calibrated) if spur.offset(fcw, F_REF) < CAL_HOLD_FROM * F_REF]
    chosen = sorted(served, key=lambda k: calibrated[k][1].dbc)[-NORMAL_CHANNELS:]
    try:
        normal = normal_coupling(binary, folder, params, [calibrated[k][0] for k in chosen])
    except BenchError as error:
        print(f"model bench: error: the runs at normal coupling failed: {error}", file=sys.stderr)
        normal = []
    for k, (fcw, off, on, printed) in enumerate(normal):
        print(f"model bench: normal coupling {fcw:.6f}: DAC off {spur.describe(off)}, calibrated "
              f"{spur.describe(on)}, A {printed['cal_amp_lsb']:.2f} LSB", file=sys.stderr)
        printed_line(f"normal{k}_off", off)
        printed_line(f"normal{k}_cal", on)
        print(f"normal{k}_fcw = {fcw:.6f}")
        print(f"normal{k}_amp_lsb = {printed['cal_amp_lsb']:.2f}")
    print(f"normal_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - after.ru_utime:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    for stage, used in cpu.items():
        print(f"cpu_{stage}_s = {used:.1f}")
    print(f"ngspice_cpu_s = {sum(cpu.values()):.1f}")
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, spur.SpurError, lock.LockError, OSError, KeyError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
