import os
import re
import subprocess
from pathlib import Path

import numpy as np

from nukspur import fit, lock, rig
from nukspur.rig import CLOSE, F_REF, FCW, OPEN_END, PHASE_ERROR, ROOT, RUN, WINDOW_CYCLES, BenchError
from nukspur.waves import crossings, read_table

# OSCILLATOR RUNS
VINT_MIDDLE = 0.9
GAIN_STEP = 0.02

MODEL_SOURCES = ["model/nukspur_analog.sv", "model/nukspur_model_tb.sv"]
MODEL_TOP = "nukspur_model_tb"
DAC_CODES = 63
MODEL_PUMP_POINTS = 3         # the analog model's PUMP_POINTS

# SEQUENCES
# Cold starts at both ends of the range, then a hop back to the first with the codes its start stored.
SYSTEM_SOURCES = ["model/nukspur_analog.sv", "model/nukspur_system_tb.sv"]
SYSTEM_TOP = "nukspur_system_tb"
FIRST_CHANNEL = 46 + 1 / 64
SECOND_CHANNEL = 48 - 1 / 64
LOCK_PHASE = 20e-12           # the lock rows' phase and frequency bounds
LOCK_PPM = 10
WINDOW_STEP = 8               # cycles between the starts of successive windows


# OSCILLATOR
def oscillator(folder, f_target, tmax):
    """Band search at the middle of V_int on the transistor oscillator, then the gains at the chosen band."""
    measured, cpu = {}, 0.0

    def frequency(band, vint, vprop, name):
        nonlocal cpu
        deck = rig.write_deck(folder, name, "loop_search.sp", rig.search_params(band, vint, vprop, tmax))
        (values, used, _), = rig.run_decks([deck])
        cpu += used
        return rig.tank_frequency(values), values["vcm_avg"]

    vcm = None
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        measured[middle], found_vcm = frequency(middle, VINT_MIDDLE, VINT_MIDDLE, f"search_band{middle}")
        vcm = found_vcm if vcm is None else vcm
        if measured[middle] > f_target:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if band not in measured:
            measured[band], _ = frequency(band, VINT_MIDDLE, VINT_MIDDLE, f"search_band{band}")
    band = min((low, high), key=lambda one: abs(measured[one] - f_target))
    up, _ = frequency(band, VINT_MIDDLE + GAIN_STEP, VINT_MIDDLE, "gain_int_up")
    down, _ = frequency(band, VINT_MIDDLE - GAIN_STEP, VINT_MIDDLE, "gain_int_down")
    prop, _ = frequency(band, VINT_MIDDLE, VINT_MIDDLE + GAIN_STEP, "gain_prop_up")
    k_vi = (up - down) / (2 * GAIN_STEP)
    k_vp = (prop - measured[band]) / GAIN_STEP

    # BANK LAW
    # The bank adds equal units of capacitance, so 1/f^2 is linear in the code. The fit fills the bands the search
    # did not visit, and the chosen band keeps its own measurement.
    codes = np.array(sorted(measured))
    inverse = 1 / np.array([measured[code] for code in codes]) ** 2
    slope, intercept = np.polyfit(codes, inverse, 1)
    law = 1 / np.sqrt(intercept + slope * np.arange(32))
    residue = max(abs(law[code] / measured[code] - 1) for code in codes)
    bands = law.copy()
    bands[band] = measured[band]
    # V_prop rests at V_cm in the loop, a little off the 0.9 V of these runs.
    bands += k_vp * (vcm - VINT_MIDDLE) * (bands / bands[band]) ** 3
    preset_vint = VINT_MIDDLE + (f_target - bands[band]) / k_vi

    # SLOW SHARE
    # The steps run side by side at the channel's preset, as in the loop bench. The model takes no cross term, so
    # the run that steps both controls is left out.
    stepped = rig.run_decks(step_decks(Path(folder), band, preset_vint, vcm, tmax, cross=False))
    cpu += sum(used for _, used, _ in stepped)
    return {"band": band, "f_bands": bands, "k_vi": k_vi, "k_vp": k_vp, "vcm": vcm, "law_ppm": residue * 1e6,
            "runs": len(measured) + 3 + len(stepped), "preset_vint": preset_vint} \
        | slow_response(Path(folder), cross=False), cpu


# SLOW RESPONSE
# The varactors' gates sit on bias taps, so a control step moves the tank by about nine tenths at once and by the
# rest over about 18 ns. At ff the loop moves V_int by 50 mV and V_prop by 100 mV after the close, and a fitted
# oscillator with the whole gain at once, on the gain steps' slopes, ran 9 ps behind the transistor oscillator on
# the same controls. Four 150 ns runs step V_int, V_prop, both and neither, over the range the loop sweeps, and
# give each control's gain, slow share and time constant, and their cross term. The 20 mV gain steps read only
# ten periods and scatter by 3 %.
STEP_AT = 40e-9
STEP_RUN = 150e-9
STEP_INT = -0.05
STEP_PROP = -0.1
STEPS = {"step_flat": (0, 0), "step_int": (STEP_INT, 0), "step_prop": (0, STEP_PROP), "step_both": (STEP_INT, STEP_PROP)}


def step_decks(folder, band, vint, vcm, tmax, cross=True):
    """The step decks; without cross, the run that steps both controls is left out."""
    return [rig.write_deck(folder / name, name, "loop_step.sp", rig.search_params(band, vint, vcm, tmax) | {
        "vint_step": f"{vint + int_step:.6f}", "vprop_step": f"{vcm + prop_step:.6f}", "t_step": f"{STEP_AT:.6g}",
        "tstop": f"{STEP_RUN:.6g}"}) for name, (int_step, prop_step) in STEPS.items() if cross or name != "step_both"]


def slow_response(folder, cross=True):
    """Each control's slow share and time constant, its gain over the step, and with cross the cross term."""
    names = [name for name in STEPS if cross or name != "step_both"]
    crossings_of = {}
    for name in names:
        table = read_table(folder / name / "tank.txt", ["tank"])
        crossings_of[name] = crossings(table["time"], table["tank"], 0.0)
    flat = crossings_of["step_flat"]
    try:
        found = {name: fit.slow_response(flat, crossings_of[name], STEP_AT) for name in names[1:]}
    except fit.FitError as error:
        raise BenchError(f"oscillator steps: {error}") from None
    df_int, df_prop = found["step_int"]["df"], found["step_prop"]["df"]
    response = {"beta_i": found["step_int"]["beta"], "tau_i": found["step_int"]["tau"],
                "beta_p": found["step_prop"]["beta"], "tau_p": found["step_prop"]["tau"],
                "kvi_step": df_int / STEP_INT, "kvp_step": df_prop / STEP_PROP}
    if cross:
        response["kx"] = (found["step_both"]["df"] - df_int - df_prop) / (STEP_INT * STEP_PROP)
    return response


def channel_setting(osc, fcw):
    """Band and V_int that put the model's oscillator on the channel."""
    f_target = fcw * F_REF
    scale = (osc["f_bands"] / osc["f_bands"][osc["band"]]) ** 3
    vint = VINT_MIDDLE + (f_target - osc["f_bands"]) / (osc["k_vi"] * scale)
    band = int(np.argmin(np.abs(vint - VINT_MIDDLE)))
    return band, float(vint[band])


# MODEL
def build_model(folder, top=MODEL_TOP, sources=MODEL_SOURCES):
    target = folder / f"{top}_obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs", "-Wno-ZERODLY",
               "--x-initial", "unique", "-y", str(ROOT / "rtl"), "--top-module", top, "-Mdir", str(target),
               *(str(ROOT / source) for source in sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise BenchError("verilator is not installed; the model can't run") from None
    if done.returncode:
        raise BenchError(f"verilator failed: {(done.stderr or done.stdout).strip()[-600:]}")
    return target / f"V{top}"


def run_model(binary, folder, name, params, settings, events=None):
    """One closed-loop run of the model; its PFD and phase tables. Where events is given, it takes the run's event
    lines and its count of broken assertions, which then do not stop the bench."""
    pfd, phase = folder / f"{name}_pfd.txt", folder / f"{name}_phase.txt"
    arguments = [f"+{key}={value}" for key, value in (params | settings).items()]
    # Every flop starts at one, so that the reset's falling edge reaches the asynchronous resets behind the
    # reset synchronisers in two-state simulation.
    arguments += [f"+pfd_file={pfd}", f"+phase_file={phase}", "+verilator+rand+reset+1", "+verilator+seed+1"]
    (folder / f"{name}.args").write_text("\n".join(arguments) + "\n")
    done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    printed = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            printed[words[0]] = float(words[2])
    if done.returncode or "model_cycles" not in printed:
        raise BenchError(f"model run {name} failed (exit {done.returncode}); see {folder / f'{name}.log'}")
    errors = [line for line in done.stdout.split("\n") if "error" in line]
    failures = int(printed.get("model_assert_failures", 1))
    if events is not None:
        events.update({words[1]: float(words[2]) for words in (line.split() for line in done.stdout.split("\n"))
                       if len(words) == 3 and words[0] == "event"})
        events |= {"assert_failures": failures, "first_error": errors[0] if errors else ""}
    elif failures:
        raise BenchError(f"model run {name} broke {failures} assertions: {errors[0] if errors else ''}")
    return pfd, phase


def pfd_edges(path, ref_delay):
    """Reference edges, feedback edges and the ratio of the period ending at each feedback edge."""
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(rows) < 8:
        raise BenchError(f"{path} holds {len(rows)} feedback edges")
    t_fb, ratio = rows[:, 2], rows[:, 4].astype(int)
    t_ref = ref_delay + np.arange(int(t_fb[-1] * F_REF) + 2) / F_REF
    return t_ref, t_fb, ratio


def open_phase(path, ref_delay, start, end):
    """Mean PFD error less the MASH's over the open loop's feedback edges from start to end (s)."""
    t_ref, t_fb, ratio = pfd_edges(path, ref_delay)
    chosen = (t_fb > start) & (t_fb < end)
    if chosen.sum() < 4:
        raise BenchError(f"only {chosen.sum()} feedback edges in the open loop")
    _, residue = lock.residues(t_ref, t_fb[chosen], ratio[chosen][1:], FCW, F_REF, t_fb[chosen][0])
    return residue.mean()


def lock_run(binary, folder, params, osc):
    """The model closed at the loop bench's channel, preset and phase step."""
    band, vint = channel_setting(osc, FCW)
    ref_delay = first_edge(params, FCW)
    settings = {"fcw": f"{FCW:.9f}", "band": band, "vint0": f"{vint:.9f}", "ref_delay": f"{ref_delay:.6e}",
                "amp": rig.AMPLITUDE, "theta": rig.THETA, "coupling": 0, "osc_phase": "0"}

    # PLACEMENT
    # With the pumps off the model is exact in its initial phase. A move of the phase can shift the cycle on which
    # the FCW handshake lands, and with it the MASH's start, so the open run repeats until the phase holds.
    phase, opened = 0.0, []
    for _ in range(rig.OPEN_TRIES):
        path = run_model(binary, folder, f"lock_open{len(opened)}", params,
                         settings | {"t_close": 1, "t_stop": f"{OPEN_END:.6e}"})[0]
        start = first_mash_edge(path)
        if start > CLOSE - 0.5 / F_REF:
            raise BenchError(f"the model's MASH starts at {start * 1e9:.1f} ns, after the loop closes")
        opened.append(open_phase(path, ref_delay, start, OPEN_END))
        if abs(opened[-1] - PHASE_ERROR) < 0.1e-12:
            break
        phase -= (PHASE_ERROR - opened[-1]) * FCW * F_REF
        settings["osc_phase"] = f"{phase:.12f}"
    else:
        raise BenchError("the model's open loop did not settle on the phase step: "
                         + ", ".join(f"{one * 1e12:.2f} ps" for one in opened))

    pfd, _ = run_model(binary, folder, "lock", params,
                       settings | {"t_close": f"{CLOSE:.6e}", "t_stop": f"{CLOSE + RUN:.6e}"})
    t_ref, t_fb, ratio = pfd_edges(pfd, ref_delay)
    found = lock.figures(t_ref, t_fb, None, FCW, F_REF, None, settled=start, counts=ratio[1:],
                         cycles=WINDOW_CYCLES)
    return {"open_phase_ps": opened[-1] * 1e12, "open_runs": len(opened), "band": band, "vint": vint} | found, pfd


def first_edge(params, fcw):
    """Time of the model's first ck_fb edge, modulo the reference period, so that ck_ref starts on it."""
    return (46 / (fcw * F_REF) + float(params["t_div"])) % (1 / F_REF)


def first_mash_edge(path):
    # The first two periods run before the chain's modulus leaves reset.
    rows = np.loadtxt(path, skiprows=1, ndmin=2)[2:]
    moved = np.nonzero(rows[:, 4] != 23)[0]
    if len(moved) == 0:
        raise BenchError("the MASH never ran in the model's open loop")
    return rows[moved[0], 2] - 1.5 / F_REF


def dac_and_coupling(blocks, osc, edges):
    """Full scale of the DAC and the worst fundamental of the coupling, both as tank phase per reference cycle (rad).

    A DAC packet's charge decays through R_p, so it turns the tank by 2 pi K_vp R_p Q in all. The coupling's
    fundamental is P_r + P_f exp(j pi FCW), which takes P_r + P_f or P_r - P_f on the two integer parities.
    """
    full_scale = DAC_CODES * 2 * np.pi * osc["k_vp"] * blocks["r_p"] * blocks["dac_lsb"]
    rise = edges["gamma_rise"][1] - 1j * edges["gamma_rise"][2]
    fall = edges["gamma_fall"][1] - 1j * edges["gamma_fall"][2]
    return full_scale, max(abs(rise + fall), abs(rise - fall))


def settle_time(path, fcw, begin, end, phase_bound=LOCK_PHASE):
    """Time from begin (s) to the end of the first 128-cycle window after which every window up to end holds the
    phase and frequency bounds; None if the last window fails."""
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    rows = rows[(rows[:, 2] > begin) & (rows[:, 2] < end)]
    t_fb, ratio = rows[:, 2], rows[:, 4].astype(int)
    ref_delay = rows[0, 1] % (1 / F_REF)
    t_ref = ref_delay + np.arange(int(t_fb[-1] * F_REF) + 2) / F_REF
    passed = []
    for start in range(0, len(t_fb) - WINDOW_CYCLES - 1, WINDOW_STEP):
        window = t_fb[start:start + WINDOW_CYCLES + 1]
        counts = ratio[start + 1:start + WINDOW_CYCLES + 1]
        try:
            found = lock.figures(t_ref, window, None, fcw, F_REF, None, counts=counts, cycles=WINDOW_CYCLES)
        except lock.LockError:
            passed.append((False, window[-1]))
            continue
        passed.append((found["phase_err_ps"] <= phase_bound * 1e12 and found["freq_err_ppm"] <= LOCK_PPM, window[-1]))
    if not passed or not passed[-1][0]:
        return None
    failed = [index for index, (ok, _) in enumerate(passed) if not ok]
    return passed[failed[-1] + 1 if failed else 0][1] - begin


def sequences(folder, params):
    """Cold-start and hop times of the whole logic around the model, or a reason why there are none."""
    missing = [name for name in ("nukspur_logic.sv", "nukspur_sequencer.sv") if not (ROOT / "rtl" / name).exists()]
    if missing:
        return None, f"the logic has no sequencer yet ({', '.join(missing)} missing)"
    binary = build_model(folder, SYSTEM_TOP, SYSTEM_SOURCES)
    events = {}
    pfd, _ = run_model(binary, folder, "sequences", params,
                       {"fcw_first": f"{FIRST_CHANNEL:.9f}", "fcw_second": f"{SECOND_CHANNEL:.9f}"}, events)
    if events["assert_failures"]:
        return None, f"{int(events['assert_failures'])} assertions broke, the first: {events['first_error']}"
    waited = [name for name in events if name.endswith("_timeout")]
    if waited:
        return None, f"the sequencer never stood ready and locked after {', '.join(waited)}"
    spans = {"cold_first": (FIRST_CHANNEL, events["cold_first"], events["cold_second"]),
             "cold_second": (SECOND_CHANNEL, events["cold_second"], events["hop"]),
             "hop": (FIRST_CHANNEL, events["hop"], np.inf)}
    times = {name: settle_time(pfd, *span) for name, span in spans.items()}
    times |= {f"{name}_freq": settle_time(pfd, *span, phase_bound=np.inf) for name, span in spans.items()}
    return times, None


def model_params(blocks, osc, edges):
    params = {f"f_band{b}": f"{osc['f_bands'][b]:.9e}" for b in range(32)}
    params |= {"k_vi": f"{osc['k_vi']:.6e}", "k_vp": f"{osc['k_vp']:.6e}", "k_band": osc["band"],
               "vint_ref": f"{VINT_MIDDLE}", "vdd": os.environ["SIGNOFF_VDD"], "vcm": f"{osc['vcm']:.6f}"}
    params |= {"slow_int": f"{osc['beta_i']:.6e}", "slow_int_tau": f"{osc['tau_i']:.6e}",
               "slow_prop": f"{osc['beta_p']:.6e}", "slow_prop_tau": f"{osc['tau_p']:.6e}"}
    params |= {key: f"{blocks[key]:.6e}" for key in
               ("i_i_up", "i_i_dn", "i_p_up", "i_p_dn", "r_p", "dac_lsb", "dac_lsb_sink", "dac_offset_sink", "t_reset",
                "fb_high", "preset_tau")}
    params |= {"c_i": f"{blocks['c_i']:.6e}", "c_p": f"{blocks['c_p'] + blocks['c_p_load']:.6e}"}
    params |= {"t_d": f"{blocks['t_dac']:.6e}", "dac_width": f"{blocks['dac_width']:.6e}",
               "t_div": f"{blocks['t_qdiv'] + blocks['t_div']:.6e}"}
    # The model's PFD gives (up - down) t_reset at zero offset, and the offset carries the rest of the fitted charge.
    for path in ("i", "p"):
        share = (blocks[f"i_{path}_up"] - blocks[f"i_{path}_dn"]) * blocks["t_reset"]
        params[f"q_{path}_off"] = f"{blocks[f'q_{path}_zero'] - share:.6e}"
    if len(blocks["pump_table"]) != MODEL_PUMP_POINTS:
        raise BenchError(f"the model takes {MODEL_PUMP_POINTS} pump fits, given {len(blocks['pump_table'])}")
    for k, (vint, found) in enumerate(blocks["pump_table"]):
        params[f"pump_vint{k}"] = f"{vint:.6f}"
        for path in ("i", "p"):
            up, down = found[f"i_{path}_up"], found[f"i_{path}_dn"]
            params[f"i_{path}_up_at{k}"] = f"{up:.6e}"
            params[f"i_{path}_dn_at{k}"] = f"{down:.6e}"
            params[f"q_{path}_off_at{k}"] = f"{found[f'q_{path}_zero'] - (up - down) * blocks['t_reset']:.6e}"
    params |= {f"div_late{ratio}": f"{late:.6e}" for ratio, late in blocks["div_late"].items()}
    params["div_idle"] = f"{blocks['div_idle']:.6e}"
    for name, terms in (("gamma_r", edges["gamma_rise"]), ("gamma_f", edges["gamma_fall"])):
        params |= {f"{name}{k}": f"{value:.6e}" for k, value in enumerate(terms)}
    return params


# CHAIN DELAY BY RATIO
# The chain's feedback edge moves with the ratio of the period that it begins. One run steps the modulus through
# every ratio the MASH can give, each taken 2 ns after the feedback edge before, as the logic's falling-edge load
# does. Only the delays against the ratio 23 are kept, and the two-rate fit gives the delay at 23 itself. The PFD
# is enabled after the second edge, because an enabled PFD loads ck_fb more and delays it by a few picoseconds.
CHAIN_SEQUENCE = (23, 23, 23, 20, 21, 22, 24, 25, 26, 27, 28)
CHAIN_ENABLED = 2                     # first edge with the PFD enabled
CHAIN_FIRST_EDGE = 4.8e-9             # ck_fb's first edge with the modulus at 23 from the start
CHAIN_LOAD_AFTER = 2e-9
CHAIN_RAMP = 60e-12                   # the logic bridge's edges

CHAIN_RATIO_DECK = """divider chain of the model: ck_fb's delay against the ratio of the period it begins
.option method=trap
vdd vdd 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
* The whole deck's operating point fails gmin and source stepping without a guess for the bias, and the
* transient start then moves the chain's first edges. With the idle counter's twin on I it failed with the guess
* too, at ss; a 1 Tohm shunt on every node lets true gmin stepping converge (first edge at 14.69 ns, as before).
* With the PFD of skewed output stages every step fails again at ss and ff, and the operating point comes from
* ngspice's transient start, which can move the chain's first edges by whole input periods.
.nodeset v(xbias.nb)=0.74 v(xbias.pb)=0.61 v(xbias.kick)=0 v(vbn_cml)=1.1
.option rshunt=1e12
ccml vbn_cml 0 200f

* QUADRATURE PHASES
vi ck_in 0 pulse(0 {vdd} 1n 30p 30p {tin/2-30p} {tin})
vib ck_inb 0 pulse({vdd} 0 1n 30p 30p {tin/2-30p} {tin})
vq ck_q 0 pulse(0 {vdd} {1n+tin/4} 30p 30p {tin/2-30p} {tin})
vqb ck_qb 0 pulse({vdd} 0 {1n+tin/4} 30p 30p {tin/2-30p} {tin})

* MODULUS FROM THE SEQUENCE
vm0 m0 0 pwl(@M0@)
vm1 m1 0 pwl(@M1@)
vm2 m2 0 pwl(@M2@)
vm3 m3 0 pwl(@M3@)
xchain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 0 ck_fb cnt0 cnt1 cnt2 cnt3 cnt4 vbn_cml vdd 0 chain

* PFD AS LOAD
* ck_ref rises 200 ps before each feedback edge, as the reference leads it at the loop's close.
vref ck_ref 0 pwl(@REF@)
ven en 0 pwl(0 0 @ENABLE@ 0 @ENABLE_END@ {vdd})
xpfd ck_ref ck_fb en up upb dn dnb early dac_pulse vdd 0 pfd

.param tin=@TIN@
.control
set num_threads=1
tran 5p @TSTOP@ 0 5p
set wr_singlescale
wrdata chain_ratios.txt v(ck_fb)
quit
.endc
.end
"""


def chain_sequence_sources(vdd, period):
    """Points of the modulus bits and of ck_ref for CHAIN_SEQUENCE, the PFD's enable and the run's end."""
    edges = CHAIN_FIRST_EDGE + period * np.concatenate([[0], np.cumsum(CHAIN_SEQUENCE[:-1])])
    bits = [[(0.0, vdd * ((23 - 16) >> bit & 1))] for bit in range(4)]
    for edge, ratio in zip(edges[:-1], CHAIN_SEQUENCE[1:]):
        for bit, points in enumerate(bits):
            level = vdd * ((ratio - 16) >> bit & 1)
            points += [(edge + CHAIN_LOAD_AFTER, points[-1][1]), (edge + CHAIN_LOAD_AFTER + CHAIN_RAMP, level)]
    ref = [(0.0, 0.0)]
    for edge in edges:
        ref += [(edge - 200e-12, 0.0), (edge - 150e-12, vdd), (edge + 4.75e-9, vdd), (edge + 4.8e-9, 0.0)]
    text = [" ".join(f"{t:.6e} {v:.4f}" for t, v in points) for points in bits + [ref]]
    return text, edges[CHAIN_ENABLED - 1] + 5e-9, edges[-1] + 1e-9


def chain_by_ratio(folder, vdd, t_div):
    """Feedback edge delay against the ratio of the period it begins, less the delay at 23 (s), by ratio; and the
    delay with the PFD disabled less the delay with it enabled (s)."""
    level = (ROOT / fit.CHAIN_LEVEL).read_text()
    level, count = re.subn(r"(?m)^(xcnt|xtwq)\b.*\n", "", level)
    if count != 2:
        raise fit.FitError(f"{fit.CHAIN_LEVEL} no longer holds the counter and the Q twin where the chain deck expects them")
    period = 1 / fit.CHAIN_RATES[0]
    (m0, m1, m2, m3, ref), enable, tstop = chain_sequence_sources(vdd, period)
    text = CHAIN_RATIO_DECK.replace(".option method=trap", ".option method=trap\n" + level)
    path = fit.write(folder, "chain_ratios", text, {"TIN": f"{period:.6e}", "M0": m0, "M1": m1, "M2": m2, "M3": m3,
                                                    "REF": ref, "ENABLE": f"{enable:.4e}",
                                                    "ENABLE_END": f"{enable + 100e-12:.4e}", "TSTOP": f"{tstop:.4e}"})
    _, cpu = fit.run(path)
    rows = np.loadtxt(path.parent / "chain_ratios.txt")
    edges = fit.rising_crossings(rows[:, 0], rows[:, 1], vdd / 2)
    # The chain's start can toggle ck_fb once in the first nanoseconds, a part of a count before its first counted
    # edge, and is then left out.
    if len(edges) == len(CHAIN_SEQUENCE) + 1 and abs((edges[1] - edges[0]) / period - CHAIN_SEQUENCE[0]) > 0.5:
        edges = edges[1:]
    # At ff and 1.89 V, with the idle counter's twin on I, the chain's start took longer and its first edge did not
    # come. That edge is only a start and no delay is taken from it, so the run goes on without it.
    missing = int(len(edges) == len(CHAIN_SEQUENCE) - 1
                  and edges[0] > CHAIN_FIRST_EDGE + 0.5 * CHAIN_SEQUENCE[0] * period)
    if len(edges) != len(CHAIN_SEQUENCE) - missing:
        raise fit.FitError(f"the chain's ratio run gave {len(edges)} feedback edges, expected {len(CHAIN_SEQUENCE)}")
    launched = edges - 1e-9 - t_div
    delay = np.concatenate([[np.nan] * missing, edges - 1e-9 - np.round(launched / period) * period])
    counted = np.diff(np.round(launched / period)).astype(int)
    if np.any(counted != CHAIN_SEQUENCE[missing:-1]):
        raise fit.FitError(f"the chain's ratio run counted {counted.tolist()}, asked {list(CHAIN_SEQUENCE[missing:-1])}")
    # The first edge comes out of the chain's start and is left out.
    base = delay[CHAIN_ENABLED]
    late = {ratio: delay[k] - base for k, ratio in enumerate(CHAIN_SEQUENCE) if k > CHAIN_ENABLED}
    return late, delay[CHAIN_ENABLED - 1] - base, cpu


# REFERENCE BUFFER UNDER THE LOOP'S LOADS
# The pump fit takes ck_ref's edge shape from this run. The buffer's own fit carries a 20 fF wiring estimate on
# ck_ref, which the loop's netlist does not have. Its edge took 109 ps from 20 to 80 % at tt against the loop's
# 60 ps, and the pumps' charge at zero offset then differed from the loop's by 0.5 fC (integral) and about 3 fC
# (proportional). Here ck_ref drives the PFD, the proportional pump's latch and the filter's comparator clock, as
# in the loop.
LOADED_REFBUF_DECK = """reference buffer of the model: ck_ref's edges under the loop's loads, for the pump fit
.option method=trap
vdd vdd 0 {vdd}
rrail vdd vdd_osc {rrail}
vsquare square 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rsource square ref_in 50
xbuf ref_in ck_ref vdd_osc 0 refbuf
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
ccml vbn_cml 0 200f
vfb fb 0 pulse(0 {vdd} 6.2n 100p 100p 4.9n 10n)
xpfd ck_ref fb vdd up upb dn dnb early dac_pulse vdd 0 pfd
xprop up upb dn dnb dac_pulse ck_ref 0 0 0 0 0 0 0 vprop vbn_cp vbp_cp vdd 0 cp_prop
vint vint 0 @VINT@
xlf vint vprop vcm 0 0 0 0 0 0 0 0 0 0 0 ck_ref vcmp vdd 0 lf
cvcmp vcmp 0 5f
.control
set num_threads=1
tran 5p 160n 0 5p
set wr_singlescale
wrdata loaded_refbuf.txt v(ck_ref)
quit
.endc
.end
"""


def loaded_reference(folder, vdd, vint):
    """ck_ref's waveform about its rising and falling crossings (s, V) and its high time (s), as fit.refbuf gives
    them, with the loop's loads on ck_ref."""
    path = fit.write(folder, "loaded_refbuf", LOADED_REFBUF_DECK, {"VINT": f"{vint:.6f}"})
    _, cpu = fit.run(path)
    rows = np.loadtxt(path.parent / "loaded_refbuf.txt")
    time, out = rows[:, 0], rows[:, 1]
    up = np.nonzero((out[:-1] < vdd / 2) & (out[1:] >= vdd / 2))[0]
    down = np.nonzero((out[:-1] >= vdd / 2) & (out[1:] < vdd / 2))[0]
    if len(up) < fit.REFBUF_EDGE or len(down) < fit.REFBUF_EDGE:
        raise fit.FitError(f"the loaded reference buffer gave {len(up)} rising and {len(down)} falling edges")
    found, crossed = {}, {}
    grid = np.arange(-fit.EDGE_SPAN, fit.EDGE_SPAN + fit.SHAPE_STEP / 2, fit.SHAPE_STEP)
    for name, index in (("rise", up[fit.REFBUF_EDGE - 1]),
                        ("fall", down[np.searchsorted(down, up[fit.REFBUF_EDGE - 1])])):
        edge = time[index] + (vdd / 2 - out[index]) * (time[index + 1] - time[index]) / (out[index + 1] - out[index])
        crossed[name] = edge
        found[f"wave_{name}"] = (grid, np.interp(edge + grid, time, out))
    found["high_time"] = crossed["fall"] - crossed["rise"]
    return found, cpu


# LOAD ON V_PROP
# The oscillator's varactors and the pump's output add to C_p, which the filter's fit measures alone. With the tank
# running on the filter, a 2 fC step into V_prop gives its whole capacitance, less the filter's own. The varactors
# rectify the tank's swing while it starts, so the node still drifts at the step. The drift is taken from two
# windows before the step and carried across it, and the decay through R_p is taken out of the step. V_int is held
# at the preset. Its own load is left out, because the loop's integral steps put it near 2 % of C_i.
LOAD_CHARGE = 2e-15
LOAD_STEP = 16e-9                     # after the tank's start
LOAD_WINDOW = 1.5e-9                  # two windows before the step and one after it, from 1 ns on
LOAD_WIDTH = 190e-12                  # the current pulse's flat 180 ps and half of its ramps

LOAD_DECK = """filter node of the model: capacitance that the oscillator and the pump add at V_prop
.option method=trap
vsupply vdd 0 {vdd}
rrail vdd vdd_osc {rrail}
ikick tn tp pulse(0 1m 0 20p 20p 100p 1)
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
vb4 b4 0 @B4@
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
ccml vbn_cml 0 200f
xvco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc 0 vco
xcoil tp tn vdd_osc 0 coil
xqdiv tp tn ck_in ck_inb ck_q ck_qb vbn_cml vdd 0 qdiv
cli ck_in 0 10f
clib ck_inb 0 10f
clq ck_q 0 10f
clqb ck_qb 0 10f

* FILTER AND IDLE PUMP
vint_force vint 0 @VINT@
xlf vint vprop vcm 0 0 0 0 0 0 0 0 0 0 0 0 vcmp vdd 0 lf
cvcmp vcmp 0 5f
xcpp 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 vprop vbn_cp vbp_cp vdd 0 cp_prop
iprop 0 vprop pulse(0 @CURRENT@ @T_PROP@ 10p 10p 180p 1)
.ic v(xqdiv.l1p)={vdd-0.1} v(xqdiv.l1n)={vdd-0.5}
* The kick runs' guesses for the bias, and V_cm and V_prop held at the corner's V_cm: with guesses alone, gmin
* stepping overflowed a varactor's cosh at ff before source stepping found the point.
.nodeset v(xbias.nb)=0.79 v(xbias.pb)=0.43 v(xbias.kick)=0 v(vbn_cml)=1.1
.ic v(vcm)=@VCM@ v(vprop)=@VCM@
.control
set num_threads=1
tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
quit
.endc
.end
"""


def prop_load(folder, vdd, osc, f_target, r_p, c_p):
    """Capacitance (F) that the running oscillator and the idle pump add at V_prop."""
    levels = rig.band_params(osc["band"])
    starts = {"early": LOAD_STEP - 2 * LOAD_WINDOW, "late": LOAD_STEP - LOAD_WINDOW, "after": LOAD_STEP + 1e-9}
    measures = [f"meas tran prop_{name} avg v(vprop) from={start:.6e} to={start + LOAD_WINDOW:.6e}"
                for name, start in starts.items()]
    fields = {f"B{bit}": levels[f"band{bit}"] * vdd for bit in range(5)} | {
        "VINT": f"{osc['preset_vint']:.6f}", "VCM": f"{osc['vcm']:.6f}", "CURRENT": f"{LOAD_CHARGE / LOAD_WIDTH:.6e}",
        "T_PROP": f"{LOAD_STEP:.6e}", "TMAX": f"{1 / f_target / 50:.4e}",
        "TSTOP": f"{LOAD_STEP + 1e-9 + LOAD_WINDOW:.6e}", "MEASURES": "\n".join(measures)}
    values, cpu = fit.run(fit.write(folder, "load", LOAD_DECK, fields))
    early, late, after = (fit.figure(values, f"prop_{name}", "load") for name in starts)
    # The window centres lie 1.5 ns apart before the step and 2.5 ns apart across it.
    moved = after - late - (late - early) * (1e-9 + LOAD_WINDOW) / LOAD_WINDOW
    if moved <= 0:
        raise fit.FitError(f"the charge step moved V_prop by {moved * 1e3:.3f} mV")
    whole = LOAD_CHARGE / moved
    for _ in range(3):
        whole = LOAD_CHARGE / (moved * np.exp((1e-9 + LOAD_WINDOW / 2) / (r_p * whole)))
    if not c_p < whole < 3 * c_p:
        raise fit.FitError(f"the charge step into V_prop gave {whole * 1e12:.3f} pF against C_p's {c_p * 1e12:.3f}")
    return whole - c_p, cpu


def fit_blocks(folder, vdd, osc, f_target):
    """Pumps, filter, chain and reference buffer at the corner, and the coupling at the oscillator's preset."""
    cpu = {}

    # The pumps are fitted at three integral voltages across the bands' range and V_cm, on the reference buffer's
    # edges under the loop's loads, and taken at the oscillator's preset for the linear loop.
    blocks, cpu["filter"] = fit.lf_values(folder, vdd)
    chained, cpu["chain"] = fit.chain(folder, ROOT, vdd)
    blocks |= chained
    blocks["div_late"], blocks["div_idle"], cpu["chain_ratios"] = chain_by_ratio(folder, vdd, blocks["t_div"])
    buffer, cpu["refbuf"] = fit.refbuf(folder, vdd)
    loaded, cpu["refbuf_loaded"] = loaded_reference(folder, vdd, osc["preset_vint"])
    blocks["c_p_load"], cpu["load"] = prop_load(folder, vdd, osc, f_target, blocks["r_p"], blocks["c_p"])
    table, cpu["pumps"] = fit.pumps_over_vint(folder, vdd, loaded)
    dac_fit, cpu["dac"] = fit.dac(folder)
    blocks |= dac_fit
    blocks |= fit.pump_point(table, osc["preset_vint"]) | {"pump_table": table}
    for path in ("i", "p"):
        blocks[f"q_{path}_residue"] = max(found[f"q_{path}_residue"] for _, found in table)

    # COUPLING
    codes = rig.band_params(osc["band"])
    netlist = Path(rig.setting("SIGNOFF_NETLIST")).read_text()
    steps, phases, qdiv_delay, cpu["kicks"] = fit.kicks(
        folder, netlist, [codes[f"band{bit}"] * vdd for bit in range(5)], osc["preset_vint"], osc["vcm"], f_target,
        buffer, vdd)
    blocks["t_qdiv"] = qdiv_delay
    gamma_rise, rms_rise = fit.fit_gamma(steps[0::2], phases[0::2])
    gamma_fall, rms_fall = fit.fit_gamma(steps[1::2], phases[1::2])
    edges = {"gamma_rise": gamma_rise, "gamma_fall": gamma_fall}
    return blocks, buffer, edges, (steps, gamma_rise, rms_rise, gamma_fall, rms_fall), cpu


# AGREEMENT WITH THE TRANSISTOR LOOP
def step_residues(error, ratios, first, fcw=FCW):
    """PFD errors less the MASH's accumulated phase, from the MASH's first period on. ratios[k] is the ratio of the
    period that begins at edge k, and the MASH's phase is zero at edge first."""
    moved = (np.asarray(ratios[first:-1], float) - fcw / 2) * 2 / (fcw * F_REF)
    return np.asarray(error[first:], float) - np.concatenate([[0.0], np.cumsum(moved)])


# REFERENCE BUFFER THROUGH THE MOVE
# The buffer's input is AC-coupled, so its delay settles for tens of cycles after the start and again after the
# reference's move, by 10 ps a cycle at the close. The model's ck_ref takes the buffer's own edges from a run on the
# same source, with the PFD enabled at the loop's close, because the enabled PFD loads ck_ref 2 ps more.
REFBUF_MOVE_DECK = """reference buffer of the model: ck_ref edges through the loop bench's reference and its move
.option method=trap
vdd_buf vdd_buf 0 {vdd}
rrail vdd_buf vdd_osc {rrail}
vsource source 0 pwl(@SOURCE@)
rsource source ref_in 50
xbuf ref_in ck_ref vdd_osc 0 refbuf
ven en_source 0 pwl(0 0 @CLOSE@ 0 @CLOSE_END@ {vdd})
ren en_source en 50
vfb fb 0 pwl(@FB@)
xpfd ck_ref fb en up upb dn dnb early dac_pulse vdd_buf 0 pfd
.control
set num_threads=1
tran 5p @TSTOP@ 0 5p
set wr_singlescale
wrdata refbuf_move.txt v(ck_ref)
quit
.endc
.end
"""


def reference_edges(folder, vdd, reference, tstop):
    """ck_ref's rising edges from the reference buffer on the loop bench's source: pulses from reference["first"],
    moved after reference["switch"] by reference["shift"]. Each feedback edge of the PFD's load comes 250 ps after
    the source's fall, near ck_ref's edge."""
    period, high = 1 / F_REF, 4.9e-9
    rises = [reference["first"] + k * period for k in range(int(tstop * F_REF) + 1)]
    rises = [t for t in rises if t + high + 0.2e-9 < reference["switch"]]
    moved = reference["switch"] + 4.8e-9 + reference["shift"]
    rises += [moved + k * period for k in range(int((tstop - moved) * F_REF) + 1)]
    rises = [t for t in rises if t + high + 0.6e-9 < tstop]
    source, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for rise in rises:
        source += [(rise, 0.0), (rise + 100e-12, vdd), (rise + high + 100e-12, vdd), (rise + high + 200e-12, 0.0)]
        edge = rise + high + 400e-12
        fb += [(edge, 0.0), (edge + 50e-12, vdd), (edge + 1.4e-9, vdd), (edge + 1.45e-9, 0.0)]
    fields = {"SOURCE": " ".join(f"{t:.6e} {v:.4f}" for t, v in source),
              "FB": " ".join(f"{t:.6e} {v:.4f}" for t, v in fb),
              "CLOSE": f"{CLOSE:.6e}", "CLOSE_END": f"{CLOSE + 100e-12:.6e}", "TSTOP": f"{tstop:.6e}"}
    path = fit.write(folder, "refbuf_move", REFBUF_MOVE_DECK, fields)
    _, cpu = fit.run(path)
    rows = np.loadtxt(path.parent / "refbuf_move.txt")
    edges = fit.rising_crossings(rows[:, 0], rows[:, 1], vdd / 2)
    if len(edges) != len(rises):
        raise BenchError(f"the reference buffer run gave {len(edges)} ck_ref edges for {len(rises)} source pulses")
    return edges, cpu


def agreement(folder, vdd, point, fitted, transistor):
    """The model started where the transistor loop starts, and its PFD error after the step against the
    transistor's, cycle by cycle from the MASH's first period. The model's ck_ref takes the reference buffer's
    edges on the same source.

    point holds the loop bench's band, V_int and V_prop, the transistor tank's frequency there, the gains, and each
    control's slow share and time constant from the loop bench's step runs.
    transistor holds the residues and ratios from the MASH's first period on, and the index of the first closed
    cycle among them. The model's pumps turn on at the same cycle of the MASH, and its open-loop residue is placed
    on the transistor's at the cycle before.
    """
    blocks, _, edges, _, _ = fitted
    f_band = point["f"] - point["kvi"] * (point["vint"] - VINT_MIDDLE) - point["kvp"] * (point["vprop"] - point["vcm"])
    osc = {"band": point["band"], "k_vi": point["kvi"], "k_vp": point["kvp"], "vcm": point["vcm"],
           "f_bands": f_band * (1 + 0.01 * (point["band"] - np.arange(32)))}
    osc |= {name: point[name] for name in ("beta_i", "tau_i", "beta_p", "tau_p")}
    params = model_params(blocks, osc, edges)
    binary = build_model(folder)
    # The reference moves as the transistor run's does, so the logic counts the same edges from reset to the FCW
    # load and the MASH's dither starts from the same state.
    reference = transistor["reference"]
    settings = {"fcw": f"{FCW:.9f}", "band": point["band"], "vint0": f"{point['vint']:.9f}",
                "ref_delay": f"{reference['first']:.9e}", "ref_switch": f"{reference['switch']:.9e}",
                "ref_shift": f"{reference['shift']:.9e}", "amp": rig.AMPLITUDE, "theta": rig.THETA,
                "coupling": 1, "osc_phase": "0"}
    close, target = transistor["close"], transistor["residues"]

    # The model's ck_ref rises where the transistor's does, at the source's fall plus the buffer's delay. With that
    # delay taken off, the model's ck_ref ran 5.45 ns early at ss, the placement matched its MASH a reference cycle
    # later, and the model met the buffer's settling after the move one cycle further on.
    t_stop = transistor["t_close"] + (len(target) - close + 6) / F_REF
    buffered, _ = reference_edges(folder, vdd, reference, t_stop)
    ideal = reference["first"] + np.arange(len(buffered)) / F_REF
    late = buffered - np.where(ideal > reference["switch"], ideal + reference["shift"], ideal)
    (folder / "ref_late.txt").write_text("".join(f"{value:.6e}\n" for value in late))
    settings["ref_file"] = folder / "ref_late.txt"

    def series(path):
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
        ratios = np.append(rows[1:, 4], 0)
        moved = np.nonzero(ratios[2:] != 23)[0]
        if len(moved) == 0:
            raise BenchError("the MASH never ran in the model's open loop")
        first = int(moved[0]) + 2
        return rows, first, ratios, step_residues(rows[:, 3], ratios, first)

    # PLACEMENT
    phase, opened = 0.0, []
    for _ in range(rig.OPEN_TRIES):
        path = run_model(binary, folder, f"agree_open{len(opened)}", params,
                         settings | {"t_close": 1, "t_stop": f"{OPEN_END:.6e}"})[0]
        rows, first, _, residues = series(path)
        if first + close >= len(rows):
            raise BenchError("the model's open loop ends before the cycle on which the loop closes")
        opened.append(residues[close - 1] - target[close - 1])
        if abs(opened[-1]) < 0.1e-12:
            break
        phase += opened[-1] * FCW * F_REF
        settings["osc_phase"] = f"{phase:.12f}"
    else:
        raise BenchError("the model's open loop did not settle on the transistor's phase: "
                         + ", ".join(f"{one * 1e12:.2f} ps" for one in opened))

    # STEP
    t_close = transistor["t_close"] + rows[first, 2] - transistor["t_first"]
    path = run_model(binary, folder, "agree", params, settings | {
        "t_close": f"{t_close:.9e}", "t_stop": f"{t_close + (len(target) - close + 4) / F_REF:.9e}"})[0]
    rows, first_closed, ratios, residues = series(path)
    if first_closed != first:
        raise BenchError("the model's MASH started on another cycle in the closed run")
    closed = np.nonzero(rows[:, 7] > 0)[0]
    if len(closed) == 0 or closed[0] != first + close:
        raise BenchError("the model's pumps did not turn on at the transistor loop's first closed cycle")
    count = min(len(target), len(residues)) - close
    if np.any(ratios[first + close:first + close + count - 1] != transistor["ratios"][close:close + count - 1]):
        raise BenchError("the model's ratios after the step differ from the transistor loop's")
    difference = residues[close:close + count] - target[close:close + count]
    return {"agree_err_pct": np.abs(difference).max() / PHASE_ERROR * 100, "agree_cycles": count,
            "agree_open_diff_ps": opened[-1] * 1e12, "agree_model_open_runs": len(opened),
            "agree_first_diff_ps": difference[0] * 1e12}
