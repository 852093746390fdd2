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
SWEEP_PERIODS = 20            # of the spur's offset in the record; the meter needs 16
# The MASH's noise fills every bin, so the largest line is read on records long enough that a bin's share of the
# noise stays well under the tones.
SWEEP_MIN_RECORD = 100e-6

# CALIBRATED SWEEP
# The whole logic starts each channel cold, runs the sign-LMS from A = 0, and keeps the DAC running through the
# record. The LMS follows the MASH's own line of a few LSB, so the coarse A comes within 2 LSB of its last value in a
# few blocks and then wanders about it (both counts are printed). The fine blocks then move it in quarter LSB steps.
# From |F| = 1/32 up the engine holds A and theta, so those channels run one block of each.
CAL_SOURCES = ["model/nukspur_analog.sv", "model/nukspur_sweep_tb.sv"]
CAL_TOP = "nukspur_sweep_tb"
CAL_SETTLE = 5e-6             # lock-mode dither and the stored A before the record
CAL_LMS = {"coarse_block_log2": 2, "coarse_step_log2": 6, "coarse_blocks": 32,
           "fine_block_log2": 4, "fine_step_log2": 4, "fine_blocks": 16}
CAL_HELD = {"coarse_blocks": 1, "fine_blocks": 1}
CAL_HOLD_FROM = 1 / 32        # |F| from which the engine holds A and theta
CAL_SETTLED_LSB = 2.0         # band about the coarse A's last value, for the reach and settle counts


def sweep(binary, folder, params, osc, coupling):
    """Phase records of the sweep's channels, DAC off; each channel closes at once from its preset."""
    records = []
    for fcw in SWEEP:
        band, vint = channel_setting(osc, fcw)
        record = max(SWEEP_PERIODS / spur.offset(fcw, F_REF), SWEEP_MIN_RECORD)
        name = f"sweep_{fcw:.6f}_{'kick' if coupling else 'quiet'}"
        settings = {"fcw": f"{fcw:.9f}", "band": band, "vint0": f"{vint:.9f}", "amp": 0, "theta": 0,
                    "coupling": coupling, "t_close": "0", "ref_delay": f"{first_edge(params, fcw):.6e}",
                    "record_from": f"{SWEEP_SETTLE:.6e}", "t_stop": f"{SWEEP_SETTLE + record:.6e}"}
        _, phase = run_model(binary, folder, name, params, settings)
        records.append((fcw, *spur.read_phase(phase)))
    return records


def calibrated_run(binary, folder, params, fcw, record, lms):
    """One channel of the calibrated sweep; its phase record and the run's printed figures."""
    name = f"calibrated_{fcw:.6f}"
    phase = folder / f"{name}_phase.txt"
    settings = {"fcw": f"{fcw:.9f}", "coupling": 1, "settle": f"{CAL_SETTLE:.6e}", "record": f"{record:.6e}",
                "record_from": "1e3"} | lms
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
    if done.returncode or "model_cycles" not in printed:
        raise BenchError(f"calibrated run at {fcw:.6f} failed (exit {done.returncode}); see {folder / f'{name}.log'}")
    waited = [name for name in events if name.endswith("_timeout")]
    if waited:
        raise BenchError(f"calibrated run at {fcw:.6f}: the sequencer did not end {', '.join(waited)} in lock")
    if len(amps) != lms["coarse_blocks"] + lms["fine_blocks"]:
        raise BenchError(f"calibrated run at {fcw:.6f} logged {len(amps)} LMS blocks, expected "
                         f"{lms['coarse_blocks'] + lms['fine_blocks']}")
    if printed["model_assert_failures"] != printed["start_assert_failures"]:
        raise BenchError(f"calibrated run at {fcw:.6f} broke "
                         f"{int(printed['model_assert_failures'] - printed['start_assert_failures'])} model "
                         f"assertions after the cold start; see {folder / f'{name}.log'}")
    if printed["record_lock_falls"] or not printed["record_locked"]:
        raise BenchError(f"calibrated run at {fcw:.6f} lost lock during the record")
    coarse = amps[:lms["coarse_blocks"]]
    near = [abs(amp - coarse[-1]) <= CAL_SETTLED_LSB for amp in coarse]
    away = [k for k, inside in enumerate(near) if not inside]
    return phase, printed | {"reach_blocks": near.index(True) + 1, "settle_blocks": away[-1] + 1 if away else 0}


def calibrated_sweep(folder, params):
    """Spur line of every sweep channel after the sign-LMS, with the figures of each calibration."""
    binary = build_model(folder, CAL_TOP, CAL_SOURCES)
    found = []
    for fcw in SWEEP:
        record = max(SWEEP_PERIODS / spur.offset(fcw, F_REF), SWEEP_MIN_RECORD)
        lms = CAL_LMS | (CAL_HELD if spur.offset(fcw, F_REF) >= CAL_HOLD_FROM * F_REF else {})
        phase, printed = calibrated_run(binary, folder, params, fcw, record, lms)
        t, values = spur.read_phase(phase)
        found.append((fcw, spur.line(t, values, fcw, F_REF), printed))
    return found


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
              "k_vi": osc["k_vi"], "fcw": FCW}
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
    for name in ("i_i_up", "i_i_dn", "i_p_up", "i_p_dn"):
        print(f"fit_{name}_ua = {blocks[name] * 1e6:.4g}")
    for path in ("i", "p"):
        print(f"fit_q_{path}_zero_fc = {blocks[f'q_{path}_zero'] * 1e15:.4g}")
        print(f"fit_q_{path}_residue_fc = {blocks[f'q_{path}_residue'] * 1e15:.3g}")
    # Feedback offset at which the integral pump's charge crosses zero, the loop's static phase error without the MASH
    slope = blocks["i_i_up"] if blocks["q_i_zero"] < 0 else blocks["i_i_dn"]
    print(f"fit_pump_balance_ps = {-blocks['q_i_zero'] / slope * 1e12:.2f}")
    print(f"fit_dac_lsb_fc = {blocks['dac_lsb'] * 1e15:.4g}")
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
    found, pfd = lock_run(binary, folder, params, osc)
    print(f"model_open_phase_ps = {found['open_phase_ps']:.3f}")
    for name in ("phase_err_ps", "freq_err_ppm", "freq_err_stderr_ppm", "residue_rms_ps", "ratio_min", "ratio_max"):
        print(f"model_{name} = {found[name]:.6g}")
    print(f"model_pfd_cycles = {sum(1 for _ in open(pfd)) - 1}")

    quiet = sweep(binary, folder, params, osc, 0)
    kicked = sweep(binary, folder, params, osc, 1)
    tones = [spur.largest(t, phase, F_REF) for _, t, phase in quiet]
    worst_tone = max(range(len(tones)), key=lambda k: tones[k].dbc)
    print(f"mash_tone_dbc = {tones[worst_tone].dbc:.2f}")
    print(f"mash_tone_offset_mhz = {tones[worst_tone].offset_hz / 1e6:.4f}")
    print(f"mash_tone_fcw = {SWEEP[worst_tone]:.6f}")
    print(f"mash_fsc_dbc = {max(spur.line(t, phase, fcw, F_REF).dbc for fcw, t, phase in quiet):.2f}")
    lines = [spur.line(t, phase, fcw, F_REF) for fcw, t, phase in kicked]
    alone = [spur.line(t, kick - still, fcw, F_REF) for (fcw, t, kick), (_, _, still) in zip(kicked, quiet)]
    worst = max(range(len(lines)), key=lambda k: lines[k].dbc)
    print(f"spur_uncancelled_dbc = {lines[worst].dbc:.2f}")
    print(f"spur_uncancelled_fcw = {SWEEP[worst]:.6f}")
    print(f"spur_coupling_alone_dbc = {max(one.dbc for one in alone):.2f}")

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
    calibrated = calibrated_sweep(folder, params)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    worst = max(range(len(calibrated)), key=lambda k: calibrated[k][1].dbc)
    print(f"spur_worst_dbc = {calibrated[worst][1].dbc:.2f}")
    print(f"spur_worst_fcw = {calibrated[worst][0]:.6f}")
    print(f"spur_worst_amp_lsb = {calibrated[worst][2]['cal_amp_lsb']:.2f}")
    print(f"spur_cal_amp_max_lsb = {max(one[2]['cal_amp_lsb'] for one in calibrated):.2f}")
    print(f"spur_cal_sat_channels = {sum(int(one[2]['cal_sat']) for one in calibrated)}")
    print(f"lms_coarse_blocks = {CAL_LMS['coarse_blocks']}")
    print(f"lms_coarse_reach_blocks = {max(one[2]['reach_blocks'] for one in calibrated)}")
    print(f"lms_coarse_settle_blocks = {max(one[2]['settle_blocks'] for one in calibrated)}")
    print(f"spur_cold_start_asserts = {int(sum(one[2]['start_assert_failures'] for one in calibrated))}")
    for fcw, found, printed in calibrated:
        print(f"model bench: calibrated {fcw:.6f}: {found.dbc:.2f} dBc, A {printed['cal_amp_lsb']:.2f} LSB, "
              f"theta {printed['cal_theta_turn']:.4f} turn, coarse A near its end after {printed['reach_blocks']} "
              f"blocks and for good after {printed['settle_blocks']}",
              file=sys.stderr)
    print(f"calibrated_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")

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
