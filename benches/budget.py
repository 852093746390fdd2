#!/usr/bin/env python3
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nukspur import budget, fit, rig  # noqa: E402
from nukspur.blocks import (VINT_MIDDLE, build_model, channel_setting, first_edge, oscillator, prop_load,  # noqa: E402
                            run_model)
from nukspur.rig import F_REF, FCW, BenchError  # noqa: E402

# Every figure of this bench is an estimate from device noise (.noise at bias points) and the simulated impulse
# sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient.
ESTIMATE = ("budget bench: rj_ps and the phase-noise table are estimates from .noise device noise and the "
            "oscillator's simulated impulse sensitivity; ngspice has no periodic noise analysis")

NICENESS = 5                       # below the loop bench's runs

# IMPULSE SENSITIVITY RUN
KICKS = 24
KICK_CHARGE = 10e-15               # C across the tank, about 1 % of its peak charge
KICK_WIDTH = 10e-12                # triangle, a twentieth of a cycle
KICK_SPACING = 8 + 0.618034        # periods between kicks, so that the kicks walk over the cycle
KICK_SETTLE = 12e-9                # start-up before the first kick
KICK_SKIP = 4                      # periods after a kick left out of the phase fit, while the amplitude recovers
POINTS_PER_CYCLE = 200
ISF_HARMONICS = 3
BIAS_POINTS = 16                   # phases of the cycle at which .noise runs

# NOISE SWEEPS
SWEEP = "dec 5 1e3 1e10"
TABLE_POINTS = 61

ISF_DECK = """oscillator of the budget: small charge kicks across the tank at phases spread over the cycle
.option method=trap
vsupply vdd 0 {vdd}
rrail vdd vdd_osc {rrail}
ikick tn tp pulse(0 1m 0 20p 20p 100p 1)
iprobe tn tp pwl(@KICKS@)
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
vb4 b4 0 @B4@
vint_force vint 0 @VINT@
vprop_force vprop 0 @VPROP@
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
xvco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc 0 vco
xcoil tp tn vdd_osc 0 coil
xqdiv tp tn ck_in ck_inb ck_q ck_qb vbn_cml vdd 0 qdiv
cli ck_in 0 10f
clib ck_inb 0 10f
clq ck_q 0 10f
clqb ck_qb 0 10f
.ic v(xqdiv.l1p)={vdd-0.1} v(xqdiv.l1n)={vdd-0.5}
.nodeset v(xbias.nb)=0.79 v(xbias.pb)=0.43 v(xbias.kick)=0 v(vbn_cml)=1.1 v(vcm)=0.9
.control
set num_threads=1
tran @TMAX@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata isf.txt v(tp) v(tn) v(vdd_osc)
quit
.endc
.end
"""

# The tank's nodes are held at each bias point through 1 mohm, so the input-referred noise of a current source
# across the tank is the short-circuit noise current that the devices put across it. The coil's centre tap sits on
# an ideal supply because the held nodes drive a large DC current through the coil.
TANK_NOISE_DECK = """oscillator of the budget: noise current across the tank at bias points of the cycle
.option klu=0
vosc vdd_osc 0 @VDDOSC@
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
vb4 b4 0 @B4@
vint_force vint 0 @VINT@
vprop_force vprop 0 @VPROP@
vtp hold_p 0 dc 0.9
rtp hold_p tp 1m noisy=0
vtn hold_n 0 dc 0.9
rtn hold_n tn 1m noisy=0
iin tp tn dc 0 ac 1
xvco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc 0 vco
xcoil tp tn vdd_osc 0 coil
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINTS@
quit
.endc
.end
"""

# Both pumps on at once, as they are while the PFD resets, with their outputs held at the loop's operating point.
PUMP_NOISE_DECK = """pumps of the budget: output noise current with up and down on
.option klu=0
vdd vdd 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
ccml vbn_cml 0 200f
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vzero zero 0 0
xint up upb dn dnb oi vbn_cp vbp_cp vdd 0 cp_int
xprop up upb dn dnb zero zero zero zero zero zero zero zero zero op vbn_cp vbp_cp vdd 0 cp_prop
vhold_i hold_i 0 @VINT@
rhold_i hold_i oi 1m noisy=0
vhold_p hold_p 0 @VCM@
rhold_p hold_p op 1m noisy=0
iin_i 0 oi dc 0 ac 1
iin_p 0 op dc 0 ac 1
.nodeset v(xbias.nb)=0.79 v(xbias.pb)=0.43 v(xbias.kick)=0 v(vbn_cml)=1.1 v(vcm)=0.9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(oi) iin_i @SWEEP@ 1
setplot noise1
wrdata pump_int.txt all
noise v(op) iin_p @SWEEP@ 1
setplot noise3
wrdata pump_prop.txt all
quit
.endc
.end
"""

# The filter alone, its pump-side nodes left to the pumps' high output impedance.
FILTER_NOISE_DECK = """filter of the budget: open-circuit noise voltage on V_int and V_prop
.option klu=0
vdd vdd 0 {vdd}
vvcm vcm 0 @VCM@
vhold hold 0 @VINT@
rhold hold vint 1e12 noisy=0
iint 0 vint dc 0 ac 1
iprop 0 vprop dc 0 ac 1
vzero zero 0 0
xlf vint vprop vcm zero zero zero zero zero zero zero zero zero zero vdd zero vcmp vdd 0 lf
cvcmp vcmp 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vprop) iprop @SWEEP@
setplot noise1
wrdata filter_prop.txt onoise_spectrum
noise v(vint) iint @SWEEP@
setplot noise3
wrdata filter_int.txt onoise_spectrum
quit
.endc
.end
"""

# The edge's timing noise is set where the buffer is slowest, at its self-biased input stage (n1), so the noise
# voltage there at its trip point is read against that node's slew on a settled edge of the reference. The slew is
# taken 20 mV either side of the trip point on the last edge, because at ss two fixed levels were crossed
# on different edges.
REFBUF_NOISE_DECK = """reference buffer of the budget: noise and slew at its self-biased input stage
.option klu=0
vdd vdd 0 {vdd}
vsquare square 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n) ac 1
rsource square ref_in 50 noisy=0
xbuf ref_in ck_ref vdd 0 refbuf
xpfd ck_ref fb vdd up upb dn dnb early dac_pulse vdd 0 pfd
vfb fb 0 0
cload ck_ref 0 20f
.control
set num_threads=1
op
let n1_trip = v(xbuf.n1)
print n1_trip
let n1_upper = n1_trip + 0.02
let n1_lower = n1_trip - 0.02
set n1_upper_v = $&n1_upper
set n1_lower_v = $&n1_lower
noise v(xbuf.n1) vsquare @SWEEP@
setplot noise2
let n1_noise = onoise_total
print n1_noise
tran 2p 82n 0 5p
meas tran t_upper when v(xbuf.n1)=$n1_upper_v fall=last
meas tran t_lower when v(xbuf.n1)=$n1_lower_v fall=last
let n1_slew = 0.04/(t_lower - t_upper)
print n1_slew
quit
.endc
.end
"""

PFD_DECK = """PFD of the budget: width of the pulse that both pumps share when the edges coincide
.option method=trap
vdd vdd 0 {vdd}
vref ck_ref 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vfb ck_fb 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xpfd ck_ref ck_fb vdd up upb dn dnb early dac_pulse vdd 0 pfd
.control
set num_threads=1
tran 2p 20n 0 5p
let half = @VDD@/2
meas tran up_width trig v(up) val=half rise=2 targ v(up) val=half fall=2
meas tran dn_width trig v(dn) val=half rise=2 targ v(dn) val=half fall=2
quit
.endc
.end
"""


def band_levels(band, vdd):
    codes = rig.band_params(band)
    return {f"B{bit}": f"{codes[f'band{bit}'] * vdd:.4f}" for bit in range(5)}


def read_columns(path):
    """Columns of a wrdata file with vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != len(names):
        raise BenchError(f"{path.name}: {len(names)} names for {rows.shape[1]} columns")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


# IMPULSE SENSITIVITY
def kick_pwl(times):
    points = [(0.0, 0.0)]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for when in times:
        points += [(when - KICK_WIDTH / 2, 0.0), (when, peak), (when + KICK_WIDTH / 2, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def sensitivity(folder, vdd, band, vint, vprop, f_osc):
    """Phase step per unit charge (rad/C) of each kick, its phase from the tank's rising crossing, the tank's node
    voltages at BIAS_POINTS phases of an unkicked cycle, and the oscillator's period.

    The unkicked reference is the run's own crossing train: one least-squares fit takes a start, a period, a slow
    drift and a step at each kick, from the crossings that lie at least KICK_SKIP periods after the last kick.
    """
    period = 1 / f_osc
    times = KICK_SETTLE + KICK_SPACING * period * np.arange(KICKS)
    tmax = period / POINTS_PER_CYCLE
    tstop = times[-1] + KICK_SPACING * period
    fields = band_levels(band, vdd) | {"VINT": f"{vint:.6f}", "VPROP": f"{vprop:.6f}", "KICKS": kick_pwl(times),
                                       "TMAX": f"{tmax:.4e}", "TSTOP": f"{tstop:.4e}"}
    path = fit.write(Path(folder) / "isf", "isf", ISF_DECK, fields)
    _, cpu = fit.run(path)
    wave = read_columns(path.parent / "isf.txt")
    time, tp, tn = wave["time"], wave["v(tp)"], wave["v(tn)"]
    crossings = fit.rising_crossings(time, tp - tn)
    crossings = crossings[crossings > KICK_SETTLE / 2]
    period = float(np.median(np.diff(crossings)))

    # JOINT FIT
    index = np.arange(len(crossings), dtype=float)
    kept = np.ones(len(crossings), bool)
    for when in times:
        kept &= ~((crossings > when - KICK_WIDTH) & (crossings < when + KICK_SKIP * period))
    columns = [np.ones_like(index), index, (index / len(index)) ** 2]
    columns += [(crossings > when).astype(float) for when in times]
    matrix = np.stack(columns, axis=1)[kept]
    coefficients, *_ = np.linalg.lstsq(matrix, crossings[kept], rcond=None)
    residue = crossings[kept] - matrix @ coefficients
    steps = coefficients[3:]
    # A later crossing is a phase lag.
    per_charge = -2 * math.pi * steps / period / KICK_CHARGE
    phases = np.array([2 * math.pi * (((when - crossings[crossings < when][-1]) / period) % 1) for when in times])

    # BIAS POINTS
    start = crossings[crossings < times[0] - 2 * period][-1]
    sampled = start + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {"phase": 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS, "tp": np.interp(sampled, time, tp),
            "tn": np.interp(sampled, time, tn),
            "vdd_osc": float(np.mean(np.interp(sampled, time, wave["v(vdd_osc)"])))}
    swing = float(np.max(np.abs(tp - tn)[(time > start) & (time < start + period)]))
    return per_charge, phases, bias, period, {"isf_fit_residue_fs": float(np.sqrt(np.mean(residue ** 2))) * 1e15,
                                              "tank_swing_v": swing}, cpu


# OSCILLATOR NOISE
OSCILLATOR_GROUPS = (("cross pair", ("xvco.xm1.", "xvco.xm2.")),
                     ("tail and mirror", ("xvco.xm3.", "xvco.xm4.", "xvco.xr1.")),
                     ("coil", ("xcoil.",)),
                     ("varactor bias", ("xvco.xr2.", "xvco.xr3.", "xvco.xr4.", "xvco.xr5.", "xvco.xr6.", "xvco.xr7.",
                                        "xvco.xr8.", "xvco.xr9.", "xvco.xr10.", "xvco.xr11.", "xvco.xv")),
                     ("bank", ("xvco.",)))


def group_of(name, groups):
    for group, keys in groups:
        if any(key in name for key in keys):
            return group
    return None


def device_spectra(columns, groups):
    """Input-referred PSD (A^2/Hz) of each group against frequency, white and flicker apart, from a noise1 table
    written with per-device densities.

    ngspice writes each device's total and then its parts under longer names (m.x.msky130_fd_pr__nfet_01v8.id,
    r.xcoil.rp_thermal), so only names that no other name extends are summed.
    """
    frequency = columns["frequency"]
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    names = sorted(name for name in columns if name.startswith("onoise") and name not in
                   ("onoise_spectrum", "onoise_total"))
    leaves = [name for k, name in enumerate(names)
              if not (k + 1 < len(names) and names[k + 1][:len(name) + 1] in (name + ".", name + "_"))]
    white = {group: np.zeros_like(frequency) for group, _ in groups}
    flicker = {group: np.zeros_like(frequency) for group, _ in groups}
    unplaced = []
    for name in leaves:
        group = group_of(name, groups)
        if group is None:
            unplaced.append(name)
            continue
        psd = (columns[name] / gain) ** 2
        (flicker if name.endswith("1overf") else white)[group] += psd
    if not leaves:
        raise BenchError("the noise table holds no device densities")
    return frequency, white, flicker, unplaced


def tank_noise(folder, vdd, band, vint, vprop, bias, f_osc):
    """White current PSD across the tank at f_osc and its flicker part against frequency, for each group at each
    bias point (groups by points, and groups by points by frequencies)."""
    lines = []
    for k, (high, low) in enumerate(zip(bias["tp"], bias["tn"])):
        lines += [f"alter vtp dc = {high:.6f}", f"alter vtn dc = {low:.6f}", f"noise v(tp,tn) iin {SWEEP} 1",
                  f"setplot noise{2 * k + 1}", f"wrdata tank{k}.txt all"]
    fields = band_levels(band, vdd) | {"VINT": f"{vint:.6f}", "VPROP": f"{vprop:.6f}",
                                       "VDDOSC": f"{bias['vdd_osc']:.6f}", "POINTS": "\n".join(lines)}
    path = fit.write(Path(folder) / "tank", "tank", TANK_NOISE_DECK, fields)
    _, cpu = fit.run(path)
    names = [group for group, _ in OSCILLATOR_GROUPS]
    white = {group: [] for group in names}
    flicker = {group: [] for group in names}
    frequency = None
    for k in range(BIAS_POINTS):
        frequency, found_white, found_flicker, unplaced = device_spectra(
            read_columns(path.parent / f"tank{k}.txt"), OSCILLATOR_GROUPS)
        if unplaced:
            raise BenchError(f"tank noise sources in no group: {', '.join(unplaced[:4])}")
        for group in names:
            white[group].append(np.exp(np.interp(math.log(f_osc), np.log(frequency),
                                                 np.log(np.maximum(found_white[group], 1e-300)))))
            flicker[group].append(found_flicker[group])
    return frequency, {g: np.array(v) for g, v in white.items()}, {g: np.array(v) for g, v in flicker.items()}, cpu


def interpolate(frequency, psd, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


# IN-BAND SOURCES
def pump_noise(folder, vdd, vint, vcm):
    path = fit.write(Path(folder) / "pump_noise", "pump_noise", PUMP_NOISE_DECK,
                     {"VINT": f"{vint:.6f}", "VCM": f"{vcm:.6f}", "SWEEP": SWEEP})
    _, cpu = fit.run(path)
    groups = (("bias", ("xbias.",)), ("pump", ("xint.", "xprop.")))
    found = {}
    for path_name in ("int", "prop"):
        frequency, white, flicker, unplaced = device_spectra(read_columns(path.parent / f"pump_{path_name}.txt"),
                                                            groups)
        if unplaced:
            raise BenchError(f"pump noise sources in no group: {', '.join(unplaced[:4])}")
        for group, _ in groups:
            found[(path_name, group)] = (white[group], flicker[group])
    return frequency, found, cpu


def filter_noise(folder, vdd, vint, vcm):
    path = fit.write(Path(folder) / "filter_noise", "filter_noise", FILTER_NOISE_DECK,
                     {"VINT": f"{vint:.6f}", "VCM": f"{vcm:.6f}", "SWEEP": SWEEP})
    _, cpu = fit.run(path)
    prop = read_columns(path.parent / "filter_prop.txt")
    integral = read_columns(path.parent / "filter_int.txt")
    return prop["frequency"], prop["onoise_spectrum"] ** 2, integral["onoise_spectrum"] ** 2, cpu


def refbuf_noise(folder, vdd):
    """Timing variance (s^2) of one reference edge."""
    path = fit.write(Path(folder) / "refbuf_noise", "refbuf_noise", REFBUF_NOISE_DECK, {"SWEEP": SWEEP})
    values, cpu = fit.run(path)
    noise = fit.figure(values, "n1_noise", "refbuf_noise")
    slew = abs(fit.figure(values, "n1_slew", "refbuf_noise"))
    return noise ** 2 / slew ** 2, cpu


def pfd_overlap(folder, vdd):
    values, cpu = fit.run(fit.write(Path(folder) / "pfd_overlap", "pfd_overlap", PFD_DECK, {"VDD": vdd}))
    return min(fit.figure(values, "up_width", "pfd_overlap"), fit.figure(values, "dn_width", "pfd_overlap")), cpu


# MASH IN LOCK
# The model runs the logic's own MASH, lock-mode dither and all, on the budget's loop with the DAC off and the rail
# quiet. Its ratios give the MASH term through the linear loop, and its phase record the model's own figure. The
# chain's delay by ratio stays at the model's plan value of zero, since the fitted one moved the model's figure by
# under 0.1 % at tt.
MASH_SETTLE = 10e-6
MASH_CYCLES = 400_000
MODEL_T_DIV = 0.5e-9               # the model's plan value, which places ck_ref on the first ck_fb edge


def mash_run(folder, vdd, osc, blocks, t_reset):
    """Ratios of the model's feedback periods after MASH_SETTLE, and its phase record over the same span."""
    params = {f"f_band{b}": f"{osc['f_bands'][b]:.9e}" for b in range(32)}
    params |= {"k_vi": f"{osc['k_vi']:.6e}", "k_vp": f"{osc['k_vp']:.6e}", "k_band": osc["band"],
               "vint_ref": VINT_MIDDLE, "vdd": vdd, "vcm": f"{osc['vcm']:.6f}", "t_reset": f"{t_reset:.6e}",
               "t_div": f"{MODEL_T_DIV:.6e}"}
    params |= {key: f"{blocks[key]:.6e}" for key in
               ("i_i_up", "i_i_dn", "i_p_up", "i_p_dn", "r_p", "c_i", "c_p", "preset_tau")}
    for path in ("i", "p"):
        share = (blocks[f"i_{path}_up"] - blocks[f"i_{path}_dn"]) * t_reset
        params[f"q_{path}_off"] = f"{blocks[f'q_{path}_zero'] - share:.6e}"
    band, vint = channel_setting(osc, FCW)
    t_stop = MASH_SETTLE + (MASH_CYCLES + 0.5) / F_REF
    settings = {"fcw": f"{FCW:.9f}", "band": band, "vint0": f"{vint:.9f}", "amp": 0, "theta": 0, "coupling": 0,
                "t_close": "0", "ref_delay": f"{first_edge(params, FCW):.6e}", "record_from": f"{MASH_SETTLE:.6e}",
                "t_stop": f"{t_stop:.6e}"}
    pfd, phase = run_model(build_model(folder), folder, "mash", params, settings)
    rows = budget.read_ratios(pfd)
    ratios = rows[rows[:, 2] > MASH_SETTLE, 4][:MASH_CYCLES]
    if len(ratios) < MASH_CYCLES:
        raise BenchError(f"the model's MASH run gave {len(ratios)} feedback periods for {MASH_CYCLES}")
    return ratios, budget.read_record(phase)


# TABLE
def write_table(path, frequency, sources, mash, carrier):
    """L of each random source, their sum, and the MASH's quantization noise beside them (dBc/Hz)."""
    names = list(sources)
    lines = [f"# offset_hz {' '.join(name.replace(' ', '_') for name in names)} total MASH_quantization   (L in "
             f"dBc/Hz, estimates from device noise, carrier {carrier / 1e9:.4f} GHz)"]
    summed = budget.total(sources)
    for k, offset in enumerate(frequency):
        levels = [sources[name][k] for name in names] + [summed[k], mash[k]]
        lines.append(f"{offset:.6e} " + " ".join(f"{budget.to_dbc(value):.2f}" for value in levels))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    # A lower priority keeps the loop bench, which sets the sign-off's length, on its cores.
    os.nice(NICENESS)
    folder = Path(rig.setting("SIGNOFF_DIR"))
    vdd = float(rig.setting("SIGNOFF_VDD"))
    f_target = FCW * F_REF
    cpu = {}
    print(ESTIMATE, file=sys.stderr)

    # LOOP VALUES
    osc, cpu["oscillator"] = oscillator(folder, f_target, 1 / f_target / rig.POINTS_PER_CYCLE)
    blocks, cpu["filter"] = fit.lf_values(folder, vdd)
    buffer, cpu["refbuf"] = fit.refbuf(folder, vdd)
    pumped, cpu["pumps"] = fit.pumps(folder, vdd, osc["preset_vint"], buffer)
    blocks |= pumped
    # The running oscillator and the idle pump load V_prop beside C_p, as in the model.
    load, cpu["load"] = prop_load(folder, vdd, osc, f_target, blocks["r_p"], blocks["c_p"])
    blocks["c_p"] += load
    values = {"i_p": (blocks["i_p_up"] + blocks["i_p_dn"]) / 2, "i_i": (blocks["i_i_up"] + blocks["i_i_dn"]) / 2,
              "r_p": blocks["r_p"], "c_p": blocks["c_p"], "c_i": blocks["c_i"], "k_vp": osc["k_vp"],
              "k_vi": osc["k_vi"], "fcw": FCW}
    figures = fit.loop_figures(values)

    # OSCILLATOR
    vint, vprop = osc["preset_vint"], osc["vcm"]
    per_charge, phases, bias, period, isf_extra, cpu["isf"] = sensitivity(folder, vdd, osc["band"], vint, vprop,
                                                                          f_target)
    gamma, gamma_residue = fit.fit_gamma(per_charge, phases, ISF_HARMONICS)
    gamma_dc, gamma_rms, _ = budget.isf_terms(phases, per_charge)
    columns = [np.ones(BIAS_POINTS)]
    for h in range(1, ISF_HARMONICS + 1):
        columns += [np.cos(h * bias["phase"]), np.sin(h * bias["phase"])]
    at_bias = np.stack(columns, axis=1) @ gamma
    weights = np.full(BIAS_POINTS, 1 / BIAS_POINTS)
    f_osc = 1 / period
    frequency_sweep, white, flicker, cpu["tank_noise"] = tank_noise(folder, vdd, osc["band"], vint, vprop, bias,
                                                                    f_osc)

    grid = budget.grid(points=TABLE_POINTS)
    shaping = budget.oscillator_shaping(grid, values)
    sources = {}
    free = {}
    for group in white:
        flicker_grid = np.array([interpolate(frequency_sweep, row, grid) for row in flicker[group]])
        free[group] = budget.oscillator_noise(grid, weights, at_bias, white[group], flicker_grid)
        sources[f"oscillator {group}"] = free[group] * shaping

    # IN-BAND SOURCES
    t_on, cpu["pfd"] = pfd_overlap(folder, vdd)
    duty = t_on * F_REF
    frequency_pump, pumps, cpu["pump_noise"] = pump_noise(folder, vdd, vint, vprop)
    # The pumps pass noise only while both are on. White noise then averages to duty times its PSD, while flicker,
    # slow against the pulse, moves each pulse's charge whole and averages to duty squared.
    for (path, group), (white_psd, flicker_psd) in pumps.items():
        psd_grid = (interpolate(frequency_pump, white_psd, grid) * duty
                    + interpolate(frequency_pump, flicker_psd, grid) * duty ** 2)
        name = f"{group} via {'integral' if path == 'int' else 'proportional'} pump"
        sources[name] = psd_grid * budget.current_shaping(grid, values, path) / 2
    frequency_filter, prop_psd, int_psd, cpu["filter_noise"] = filter_noise(folder, vdd, vint, vprop)
    sources["filter on V_prop"] = (interpolate(frequency_filter, prop_psd, grid)
                                   * budget.voltage_shaping(grid, values, "prop") / 2)
    sources["filter on V_int"] = (interpolate(frequency_filter, int_psd, grid)
                                  * budget.voltage_shaping(grid, values, "int") / 2)
    edge_variance, cpu["refbuf_noise"] = refbuf_noise(folder, vdd)
    sources["reference buffer"] = (budget.sampled_edge_phase(edge_variance)
                                   * budget.reference_shaping(grid, values) / 2)

    # FIGURES
    jitter = budget.jitter_by_source(grid, sources, f_osc)
    random_jitter = jitter.pop("total")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ratios, (record_time, record_phase) = mash_run(folder, vdd, osc, blocks, t_on)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["mash_model"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    mash_bins, mash_psd = budget.sequence_noise(ratios, FCW, values)
    mash = budget.on_grid(mash_bins, mash_psd, grid) / 2
    mash_jitter = budget.band_jitter(mash_bins, mash_psd, f_osc)
    undithered = budget.rms_jitter(grid, budget.to_dbc(budget.mash_output(grid, values) / 2), f_osc)
    model_mash = budget.record_jitter(record_time, record_phase, f_osc)
    write_table(folder / "phase_noise.txt", grid, sources, mash, f_osc)

    # rj_ps is an estimate from device noise and the simulated impulse sensitivity, never a noiseless run's jitter.
    print(f"rj_ps = {random_jitter * 1e12:.4f}")
    print(f"tj_ps = {budget.total_jitter(random_jitter, mash_jitter) * 1e12:.4f}")
    print(f"mash_jitter_ps = {mash_jitter * 1e12:.4f}")
    print(f"mash_undithered_ps = {undithered * 1e12:.4f}")
    print(f"model_mash_ps = {model_mash * 1e12:.4f}")
    print(f"mash_model_diff_pct = {(mash_jitter / model_mash - 1) * 100:.2f}")
    print(f"mash_cycles = {len(ratios)}")
    for name, value in sorted(jitter.items(), key=lambda item: -item[1]):
        print(f"budget bench: {name}: {value * 1e15:.1f} fs rms", file=sys.stderr)
    total = budget.total(sources)
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        k = int(np.argmin(np.abs(grid - offset)))
        print(f"pn_{label}_dbc = {budget.to_dbc(total[k]):.2f}")
    inband = {"": total,
              "_bias": budget.total({name: psd for name, psd in sources.items() if name.startswith("bias via")}),
              "_pump": budget.total({name: psd for name, psd in sources.items() if name.startswith("pump via")})}
    for suffix, psd in inband.items():
        print(f"inband{suffix}_dbc_hz = {budget.inband_level(grid, budget.to_dbc(psd)):.2f}")
    free_total = budget.total(free)
    k = int(np.argmin(np.abs(grid - 1e6)))
    print(f"osc_free_1mhz_dbc = {budget.to_dbc(free_total[k]):.2f}")
    print(f"isf_kicks = {KICKS}")
    print(f"isf_dc_per_fc = {gamma_dc * 1e-15:.5g}")
    print(f"isf_rms_per_fc = {gamma_rms * 1e-15:.5g}")
    print(f"isf_fit_residue_per_fc = {gamma_residue * 1e-15:.3g}")
    print(f"isf_crossing_residue_fs = {isf_extra['isf_fit_residue_fs']:.3g}")
    print(f"tank_swing_v = {isf_extra['tank_swing_v']:.4f}")
    print(f"f_osc_ghz = {f_osc / 1e9:.6f}")
    print(f"pfd_overlap_ps = {t_on * 1e12:.1f}")
    print(f"refbuf_edge_jitter_fs = {math.sqrt(edge_variance) * 1e15:.2f}")
    print(f"bw_mhz = {figures.bw_hz / 1e6:.4f}")
    print(f"pm_deg = {figures.pm_deg:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    for stage, used in cpu.items():
        print(f"cpu_{stage}_s = {used:.1f}")
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, budget.BudgetError, fit.FitError, OSError, KeyError, ValueError) as error:
        print(f"budget bench: error: {error}", file=sys.stderr)
        sys.exit(1)
