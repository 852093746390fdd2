"""Block fits for the real-number model of the loop, and the linear loop they give.

Each fit runs short transistor decks through the corner's header and netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST) and
keeps nothing between runs. The open loop is

    L(s) = [I_p R_p K_vp V_p(s) / (1 + s R_p C_p) + I_i K_vi V_i(s) / (s C_i)] e^(-s T_REF / 2) / (FCW s)

with K in Hz/V. The varactors take a share beta of each control through their bias taps, so
V(s) = 1 - beta + beta / (1 + s tau), with beta = 0 where no step runs were fitted.
"""

import math
import os
import re
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np

F_REF = 100e6

# Values of the plan, for the linear loop's reference figures.
NOMINAL = {"i_p": 220e-6, "r_p": 20e3, "c_p": 1.2e-12, "k_vp": 80e6, "i_i": 40e-6, "c_i": 3.3e-12, "k_vi": 60e6,
           "fcw": 47 + 1 / 64}

# IMBALANCE OF THE KICKED OSCILLATOR
# The kit's nfet_01v8 mismatch: sigma(V_th) = slope / sqrt(W L), with the larger of the two slopes in its bins
# (vth0_slope1 = 7.356 mV um). The cross pair is 192 um by 0.15 um, and the pair's difference is sqrt(2) of one
# device's sigma.
VTH_SLOPE = 7.356e-3 * 1e-6          # V m
PAIR_AREA = 192e-6 * 0.15e-6         # m^2
PAIR_SIGMA = math.sqrt(2) * VTH_SLOPE / math.sqrt(PAIR_AREA)
PAIR_OFFSET = 3 * PAIR_SIGMA         # V, on the gate of XM1
WIRE_EXTRA = 2e-15                   # F on tp alone, a tenth of the tank's 20 fF wiring estimate

# KICK RUN
KICK_EDGES = 24                      # alternately rising and falling, twelve of each for five terms
KICK_SCALE = 20                      # the refbuf's edge current is drawn this many times over, response divided back
KICK_SETTLE = 15e-9
KICK_HARMONICS = 2


class FitError(Exception):
    """A block run that failed or gave a figure the model can't use."""


# LINEAR LOOP
def varactor_lag(s, values, path):
    share = values.get(f"beta_{path}", 0.0)
    return 1 - share + share / (1 + s * values.get(f"tau_{path}", 0.0))


def open_loop(frequency, values):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    v = values
    path = v["i_p"] * v["r_p"] * v["k_vp"] * varactor_lag(s, v, "p") / (1 + s * v["r_p"] * v["c_p"]) \
        + v["i_i"] * v["k_vi"] * varactor_lag(s, v, "i") / (s * v["c_i"])
    return path * np.exp(-s / F_REF / 2) / (v["fcw"] * s)


LoopFigures = namedtuple("LoopFigures", "bw_hz pm_deg crossover_hz peaking_db")


def loop_figures(values, points=200001):
    frequency = np.logspace(3, 9, points)
    gain = open_loop(frequency, values)
    closed = np.abs(gain / (1 + gain))
    below = np.nonzero(np.abs(gain) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the open loop has no unity-gain crossing between 1 kHz and 1 GHz")
    cross = below[0]
    low = np.nonzero(20 * np.log10(closed) < -3)[0]
    if len(low) == 0:
        raise FitError("the closed loop stays above -3 dB up to 1 GHz")
    phase = np.degrees(np.angle(gain[cross]))
    return LoopFigures(frequency[low[0]], 180 + phase, frequency[cross], 20 * np.log10(closed.max()))


# RUNS
def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set; the sign-off tool runs this bench")
    return value


def write(folder, name, text, replace=None):
    """A deck of the corner: the title, the header, the netlist and the body."""
    for key, value in (replace or {}).items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z0-9]+@", text)
    if leftover:
        raise FitError(f"deck {name} has unset fields {leftover}")
    title, body = text.split("\n", 1)
    path = Path(folder) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([title, f'.include "{setting("SIGNOFF_HEADER")}"',
                               f'.include "{setting("SIGNOFF_NETLIST")}"', body]))
    return path


# A bench whose fits run beside its own longest run lowers their priority.
NICENESS = 0


def run(path):
    """Run one deck in its folder; its printed figures and its CPU time (s)."""
    path = Path(path)
    log = path.with_suffix(".log")
    command = ["ngspice", "-b", path.name]
    if NICENESS:
        command = ["nice", "-n", str(NICENESS)] + command
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    errors = [line for line in text.split("\n")
              if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "aborted" in line or "Timestep too small" in line]
    failed = re.findall(r"(?m)^\s*(\w+)\s*=?\s*failed", text)
    code = os.waitstatus_to_exitcode(status)
    if code or errors or failed:
        raise FitError(f"ngspice run {path.stem} failed: {(errors + failed + [f'exit {code}'])[0]}; see {log}")
    values = {key.lower(): float(value) for key, value in
              re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", text)}
    return values, usage.ru_utime + usage.ru_stime


def figure(values, name, deck):
    if name not in values:
        raise FitError(f"deck {deck} printed no {name}")
    return values[name]


# PUMPS AND DAC
# In lock the PFD's pulses last a few hundred picoseconds, the outputs sit at V_int's preset and at V_cm, and the
# PFD takes ck_ref from the reference buffer and ck_fb from the chain's kit buffer. The pumps are fitted on the
# charge that each PFD cycle delivers under those conditions, against the feedback edge's offset at the PFD's pins.
# Static pulses of 100 ns read the down current while the bias lines still recovered from the up pulse, and ideal
# 50 ps edges on the PFD's pins moved its balance by 28 ps at tt.
PUMP_OFFSETS = (0, 50e-12, -50e-12, 100e-12, -100e-12, 200e-12, -200e-12, 400e-12, -400e-12)
PUMP_WARM = 2                        # cycles at zero offset before the first one read
PUMP_FIRST = 20e-9                   # first ck_ref edge
PUMP_READ = (-3e-9, 7e-9)            # each cycle's charge is read over this span about its ck_ref edge
# The kit buffer's delay at tt only places the edges; the fit takes each offset from the crossings.
PUMP_BUFFER_DELAY = 105e-12

PUMP_DECK = """pumps of the model: charge of each PFD cycle at the loop's operating point, against the feedback offset
.option method=trap
vdd vdd 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
ccml vbn_cml 0 200f

* PFD
* ck_ref repeats the reference buffer's settled output edges, and ck_fb comes from a kit buffer, as in the loop.
vref ck_ref 0 pwl(@REF@)
vfb fb_in 0 pwl(@FB@)
xfb fb_in 0 0 vdd vdd ck_fb sky130_fd_sc_hd__buf_2
ven en 0 {vdd}
xpfd ck_ref ck_fb en up upb dn dnb early dac_pulse vdd 0 pfd

* PUMPS AND FILTER
* V_int is held at the channel's preset. V_prop runs on the filter's R_p and C_p to V_cm, and the DAC's pulse
* switches toggle at code 0 as they do in every cycle of the loop.
xint up upb dn dnb oi vbn_cp vbp_cp vdd 0 cp_int
vint_out oi 0 @VINT@
xprop up upb dn dnb dac_pulse ck_ref 0 0 0 0 0 0 0 op vbn_cp vbp_cp vdd 0 cp_prop
vprop_out op vprop 0
vhold hold 0 @VINT@
xlf hold vprop vcm 0 0 0 0 0 0 0 0 0 0 0 0 vcmp vdd 0 lf
cvcmp vcmp 0 5f

* The comparator's clock stays low, because V_int is held and the clock only adds time points. At a 50 ps
* largest step the charge of a cycle scattered by 0.4 fC about the fit; at 20 ps the balance moved 0.1 ps from a
* run at 10 ps.
.control
set num_threads=1
tran 5p @TSTOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata pumps.txt i(vint_out) i(vprop_out) v(ck_ref) v(ck_fb)
quit
.endc
.end
"""

# The DAC is fitted on the sign-off's own bench (benches/dac.sp), which runs a copy of the loop's drive at each
# code beside a twin at code 0 and prints each code's charge against the twin's (dq_fc_*).
DAC_BENCH = Path(__file__).resolve().parent.parent / "benches" / "dac.sp"
DAC_CODES = {"p63": (0, 63), "sign": (1, 0), "m1": (1, 1), "m32": (1, 32), "m63": (1, 63)}
DAC_RESIDUE = 1.0                    # LSB, largest rms misfit of the sinking line


def pump_edges(vdd, edges):
    """Points of the ck_ref and feedback sources, and the number of cycles."""
    offsets = [0.0] * PUMP_WARM + list(PUMP_OFFSETS)
    fb, ref = [(0.0, 0.0)], [(0.0, 0.0)]
    (rise_t, rise_v), (fall_t, fall_v) = edges["wave_rise"], edges["wave_fall"]
    for cycle, offset in enumerate(offsets):
        start = PUMP_FIRST + cycle * 10e-9
        ref += list(zip(start + rise_t, rise_v)) + list(zip(start + edges["high_time"] + fall_t, fall_v))
        rise = start + offset - PUMP_BUFFER_DELAY
        fb += [(rise, 0.0), (rise + 50e-12, vdd), (rise + 0.95e-9, vdd), (rise + 1e-9, 0.0)]
    return tuple(" ".join(f"{t:.6e} {v:.4f}" for t, v in points) for points in (ref, fb)) + (len(offsets),)


def charge_fit(offsets, charges):
    """Charge at zero offset and the slopes for a late and an early feedback edge, which are the up and the down
    current; and the rms residue (C)."""
    matrix = np.stack([np.ones_like(offsets), np.maximum(offsets, 0), np.minimum(offsets, 0)], axis=1)
    (zero, up, down), *_ = np.linalg.lstsq(matrix, charges, rcond=None)
    return zero, up, down, float(np.sqrt(np.mean((charges - matrix @ [zero, up, down]) ** 2)))


def pumps(folder, vdd, vint, edges, name="pumps"):
    """Pump currents (A) and charge at zero offset (C) of each pump, fitted on PFD cycles with the integral output at
    vint, the proportional one in the filter and ck_ref's edges from the reference buffer's run (edges)."""
    ref, fb, cycles = pump_edges(vdd, edges)
    tstop = PUMP_FIRST + cycles * 10e-9
    path = write(folder, name, PUMP_DECK, {"REF": ref, "FB": fb, "VINT": f"{vint:.6f}",
                                           "TSTOP": f"{tstop:.4e}"})
    _, cpu = run(path)
    rows = np.loadtxt(path.parent / "pumps.txt", skiprows=1)
    time = rows[:, 0]
    refs = rising_crossings(time, rows[:, 3], vdd / 2)
    fbs = rising_crossings(time, rows[:, 4], vdd / 2)
    refs, fbs = refs[refs > PUMP_FIRST / 2], fbs[fbs > PUMP_FIRST / 2]
    if len(refs) < cycles or len(fbs) < cycles:
        raise FitError(f"the pump run gave {len(refs)} ck_ref and {len(fbs)} ck_fb edges for {cycles} cycles")
    refs, fbs = refs[PUMP_WARM:cycles], fbs[PUMP_WARM:cycles]
    offsets = fbs - refs
    if offsets.min() > -200e-12 or offsets.max() < 200e-12:
        raise FitError(f"the pump run's feedback offsets span only {offsets.min() * 1e12:.0f} to "
                       f"{offsets.max() * 1e12:.0f} ps")
    found = {"pump_offset_min": offsets.min(), "pump_offset_max": offsets.max()}
    for column, pump in ((1, "i"), (2, "p")):
        drawn = np.concatenate([[0.0], np.cumsum(np.diff(time) * (rows[1:, column] + rows[:-1, column]) / 2)])
        charges = np.interp(refs + PUMP_READ[1], time, drawn) - np.interp(refs + PUMP_READ[0], time, drawn)
        zero, up, down, residue = charge_fit(offsets, charges)
        if not (0 < up and 0 < down):
            raise FitError(f"the {'integral' if pump == 'i' else 'proportional'} pump's fitted currents are "
                           f"{up * 1e6:.2f} and {down * 1e6:.2f} uA")
        found |= {f"i_{pump}_up": up, f"i_{pump}_dn": down, f"q_{pump}_zero": zero, f"q_{pump}_residue": residue}
    return found, cpu


def dac_signs(charges):
    """Each sign's slope (C a code) and the sinking side's charge at magnitude 0 (C), from charges against code 0
    (C) keyed by (sign, magnitude) as in DAC_CODES. The sourcing side is taken through code 0 itself."""
    missing = [code for code in DAC_CODES.values() if code not in charges]
    if missing:
        raise FitError(f"the DAC bench gave no charge for codes {missing}")
    if not all(np.isfinite(value) for value in charges.values()):
        raise FitError("the DAC bench gave a charge that is not a number")
    source = charges[(0, 63)] / 63
    magnitudes = np.array([magnitude for sign, magnitude in charges if sign == 1], dtype=float)
    sunk = np.array([charges[(1, int(magnitude))] for magnitude in magnitudes])
    matrix = np.stack([np.ones_like(magnitudes), -magnitudes], axis=1)
    (offset, sink), *_ = np.linalg.lstsq(matrix, sunk, rcond=None)
    if not (source > 0 and sink > 0):
        raise FitError(f"the DAC's slopes are {source * 1e18:.2f} aC sourcing and {sink * 1e18:.2f} aC sinking a code; "
                       "a sign is swapped")
    residue = float(np.sqrt(np.mean((sunk - matrix @ [offset, sink]) ** 2))) / source
    if residue > DAC_RESIDUE:
        raise FitError(f"the sinking codes lie {residue:.2f} LSB rms off a line")
    return {"dac_lsb": source, "dac_lsb_sink": sink, "dac_offset_sink": offset}


def dac(folder):
    """The DAC's fit of dac_signs from the DAC bench's deck at the corner, and the CPU time (s)."""
    values, used = run(write(folder, "dac", DAC_BENCH.read_text()))
    charges = {code: figure(values, f"dq_fc_{name}", "dac") * 1e-15 for name, code in DAC_CODES.items()}
    return dac_signs(charges), used


# PUMPS OVER V_INT
# The integral pump's balance moves with its output voltage, so the model takes both pumps at each cycle's V_int
# from fits at these voltages, which span the bands' range.
PUMP_VINTS = (0.45, 0.9, 1.35)
PUMP_KEYS = ("i_i_up", "i_i_dn", "q_i_zero", "i_p_up", "i_p_dn", "q_p_zero")


def pumps_over_vint(folder, vdd, edges, vints=PUMP_VINTS):
    """The pump fit at each of vints (a list of (vint, fit) pairs, rising) and the CPU time (s)."""
    table, cpu = [], 0.0
    for vint in vints:
        found, used = pumps(folder, vdd, vint, edges, name=f"pumps_{vint * 100:03.0f}")
        table.append((vint, found))
        cpu += used
    return table, cpu


def pump_point(table, vint):
    """The table's pump values at vint, linear between its voltages and held beyond its ends."""
    vints = [point for point, _ in table]
    if any(later <= earlier for earlier, later in zip(vints, vints[1:])):
        raise FitError(f"pump fit voltages {vints} are not rising")
    return {key: float(np.interp(vint, vints, [found[key] for _, found in table])) for key in PUMP_KEYS}


def pump_mismatch(values, pump):
    """Up less down current of pump ("i" or "p") over their mean, in percent."""
    up, down = values[f"i_{pump}_up"], values[f"i_{pump}_dn"]
    return 200 * (up - down) / (up + down)


# FILTER
FILTER_DECK = """loop filter of the model: C_i, R_p and C_p from small-signal impedances
.option method=trap
vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vhold hold 0 0.9
* V_int floats with the preset switch open; 1 Tohm gives it an operating point.
rhold hold vint 1e12
iint 0 vint dc 0 ac 1
iprop 0 vprop dc 0 ac 1
xlf vint vprop vcm 0 0 0 0 0 0 0 0 0 0 vdd 0 vcmp vdd 0 lf
cvcmp vcmp 0 5f
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_int = imag(1/v(vint))/(2*pi*1e6)
print c_int
ac lin 1 1k 1k
let r_prop = real(v(vprop))
print r_prop
ac lin 1 20meg 20meg
let c_prop = imag(1/v(vprop))/(2*pi*20e6)
print c_prop
quit
.endc
.end
"""


PRESET_DECK = """preset of V_int through the ladder and its switch, from a quarter of vdd to code 32
.option method=trap
vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vpre5 pre5 0 {vdd}
vpreset preset 0 pwl(0 0 1n 0 1.05n {vdd})
xlf vint vprop vcm 0 0 0 0 0 pre5 preset 0 0 0 vdd 0 vcmp vdd 0 lf
cvcmp vcmp 0 5f
.ic v(vint)={vdd/4}
.control
set num_threads=1
tran 0.1n 600n 0 0.5n
let goal = @VDD@/4 + 0.632*(v(vint)[length(v(vint))-1] - @VDD@/4)
meas tran t_goal when v(vint)=goal rise=1
let preset_tau = t_goal - 1n
print preset_tau
quit
.endc
.end
"""


def lf_values(folder, vdd):
    """C_i, R_p and C_p, and the time constant of the preset (s): the time to 63 % of a step of a quarter vdd."""
    values, cpu = run(write(folder, "filter", FILTER_DECK))
    preset, used = run(write(folder, "preset", PRESET_DECK, {"VDD": vdd}))
    return {"c_i": figure(values, "c_int", "filter"), "r_p": figure(values, "r_prop", "filter"),
            "c_p": figure(values, "c_prop", "filter"), "preset_tau": figure(preset, "preset_tau", "preset")}, \
        cpu + used


# CHAIN AND PFD
CHAIN_DECK = """divider chain and PFD of the model: delay from the divider input to ck_fb, and the PFD's pulses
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
* Ideal rail-to-rail phases with 30 ps edges; the first I edge rises at 1 ns.
vi ck_in 0 pulse(0 {vdd} 1n 30p 30p {tin/2-30p} {tin})
vib ck_inb 0 pulse({vdd} 0 1n 30p 30p {tin/2-30p} {tin})
vq ck_q 0 pulse(0 {vdd} {1n+tin/4} 30p 30p {tin/2-30p} {tin})
vqb ck_qb 0 pulse({vdd} 0 {1n+tin/4} 30p 30p {tin/2-30p} {tin})

* RATIO 23
vm0 m0 0 {vdd}
vm1 m1 0 {vdd}
vm2 m2 0 {vdd}
vm3 m3 0 0
xchain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 0 ck_fb cnt0 cnt1 cnt2 cnt3 cnt4 vbn_cml vdd 0 chain

* PFD AS LOAD
* ck_ref leads the second ck_fb edge by a few hundred ps.
vref ck_ref 0 pulse(0 {vdd} 6n 50p 50p 4.95n 10n)
xpfd ck_ref ck_fb vdd up upb dn dnb early dac_pulse vdd 0 pfd

.param tin=@TIN@
.control
set num_threads=1
* At ss the chain's start can pass 10 ns, and its next edge then falls after 21 ns.
tran 5p 26n 0 5p
let half = @VDD@/2
meas tran t_fb when v(ck_fb)=half rise=1 td=10n
meas tran t_fb_fall when v(ck_fb)=half fall=1 td=t_fb
meas tran t_ref when v(ck_ref)=half rise=2
meas tran t_dac when v(dac_pulse)=half rise=1 td=t_ref
meas tran t_dac_end when v(dac_pulse)=half fall=1 td=t_dac
let from = min(t_ref, t_fb) - 100p
meas tran up_width trig v(up) val=half rise=1 td=$&from targ v(up) val=half fall=1 td=$&from
meas tran dn_width trig v(dn) val=half rise=1 td=$&from targ v(dn) val=half fall=1 td=$&from
quit
.endc
.end
"""
CHAIN_LEVEL = "levels/chain.spice"
CHAIN_RATES = (2.35e9, 2.25e9)        # divider input frequencies of the two runs


def chain(folder, root, vdd):
    """Delay from the divider input's rising edge to ck_fb's (s), ck_fb's high time, and the PFD's reset delay and
    DAC pulse.

    ck_fb's second counted edge, the first after 10 ns, so that an edge out of the chain's start is passed over,
    lies M input periods and the delay after the first input edge, with M the same in both
    runs, so the two rates give both.
    """
    # The counter and the running twin on Q do not load I, and Q is not driven here, so both are left out; the
    # idle counter twin on I stays.
    level = (root / CHAIN_LEVEL).read_text()
    level, count = re.subn(r"(?m)^(xcnt|xtwq)\b.*\n", "", level)
    if count != 2:
        raise FitError(f"{CHAIN_LEVEL} no longer holds the counter and the Q twin where the chain deck expects them")
    runs, cpu = [], 0.0
    for index, rate in enumerate(CHAIN_RATES):
        text = CHAIN_DECK.replace(".option method=trap", ".option method=trap\n" + level)
        values, used = run(write(folder, f"chain{index}", text, {"TIN": f"{1 / rate:.6e}", "VDD": vdd}))
        runs.append(values)
        cpu += used
    (first, second), (t1, t2) = runs, [1 / rate for rate in CHAIN_RATES]
    y1, y2 = figure(first, "t_fb", "chain") - 1e-9, figure(second, "t_fb", "chain") - 1e-9
    # The chain's start can take up to two input periods more in one run than in the other, so the two counts are
    # taken together, as the pair whose delays agree. A count off by one in both moves them apart by t1 - t2.
    most = int(y1 / t1)
    pairs = [(abs((y1 - m1 * t1) - (y2 - m2 * t2)), m1, m2) for m1 in range(most - 3, most + 1)
             for m2 in range(m1 - 2, m1 + 3) if 0 < y1 - m1 * t1 < 2 * t1 and 0 < y2 - m2 * t2 < 2 * t2]
    if not pairs:
        raise FitError(f"the chain's runs give no delay under two input periods ({y1 * 1e9:.3f} and "
                       f"{y2 * 1e9:.3f} ns)")
    spread, whole, _ = min(pairs)
    if spread > 0.3 * abs(t1 - t2):
        raise FitError(f"the chain's two runs disagree on the delay by {spread * 1e12:.1f} ps")
    periods = whole
    return {"t_div": y1 - whole * t1, "fb_high": first["t_fb_fall"] - first["t_fb"],
            "t_reset": min(first["up_width"], first["dn_width"]), "t_dac": first["t_dac"] - first["t_ref"],
            "dac_width": first["t_dac_end"] - first["t_dac"], "chain_periods": periods}, cpu


# REFERENCE BUFFER
REFBUF_DECK = """reference buffer of the model: rail current on each edge
.option method=trap
vdd_buf vdd_buf 0 {vdd}
vdd_load vdd_load 0 {vdd}
rrail vdd_buf rail {rrail}
vsense rail vdd_osc 0
vsquare square 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rsource square ref_in 50
xbuf ref_in ck_ref vdd_osc 0 refbuf
vfb fb 0 pulse(0 {vdd} 6.2n 100p 100p 4.9n 10n)
xpfd ck_ref fb vdd_load up upb dn dnb early dac_pulse vdd_load 0 pfd
cload ck_ref 0 20f
.control
set num_threads=1
tran 2p 160n 0 5p
set wr_singlescale
set wr_vecnames
wrdata refbuf.txt i(vsense) v(ck_ref)
quit
.endc
.end
"""
REFBUF_EDGE = 14                     # rising edge read, after the input's bias has settled
EDGE_SPAN = 0.5e-9                   # ck_ref's waveform kept either side of each crossing, for the pump run
SHAPE_FROM, SHAPE_TO, SHAPE_STEP = -0.3e-9, 0.5e-9, 10e-12


def refbuf(folder, vdd):
    """Rail charge of the rising and falling edges less the quiet current (C), each edge's current against time
    from the output's crossing (s, A), the output's waveform about each crossing (s, V) and its high time (s)."""
    path = write(folder, "refbuf", REFBUF_DECK)
    _, cpu = run(path)
    rows = np.loadtxt(path.parent / "refbuf.txt", skiprows=1)
    time, current, out = rows[:, 0], rows[:, 1], rows[:, 2]
    up = np.nonzero((out[:-1] < vdd / 2) & (out[1:] >= vdd / 2))[0]
    down = np.nonzero((out[:-1] >= vdd / 2) & (out[1:] < vdd / 2))[0]
    if len(up) < REFBUF_EDGE or len(down) < REFBUF_EDGE:
        raise FitError(f"the reference buffer gave {len(up)} rising and {len(down)} falling edges")
    found = {}
    crossed = {}
    for name, index in (("rise", up[REFBUF_EDGE - 1]), ("fall", down[np.searchsorted(down, up[REFBUF_EDGE - 1])])):
        edge = time[index] + (vdd / 2 - out[index]) * (time[index + 1] - time[index]) / (out[index + 1] - out[index])
        crossed[name] = edge
        grid = np.arange(-EDGE_SPAN, EDGE_SPAN + SHAPE_STEP / 2, SHAPE_STEP)
        found[f"wave_{name}"] = (grid, np.interp(edge + grid, time, out))
        quiet_mask = (time > edge + 2e-9) & (time < edge + 4e-9)
        quiet = np.trapezoid(current[quiet_mask], time[quiet_mask]) / (time[quiet_mask][-1] - time[quiet_mask][0])
        window = (time > edge - 1e-9) & (time < edge + 1e-9)
        shape_t, shape_i = time[window] - edge, current[window] - quiet
        found[f"q_{name}"] = np.trapezoid(shape_i, shape_t)

        # SHAPE FOR THE KICKS
        # Charge kept in 10 ps bins from 0.3 ns before the crossing to 0.5 ns after, where the edge draws it, so
        # that the kicked oscillator's current source has few breakpoints.
        drawn = np.concatenate([[0.0], np.cumsum(np.diff(shape_t) * (shape_i[1:] + shape_i[:-1]) / 2)])
        grid = np.arange(SHAPE_FROM, SHAPE_TO + SHAPE_STEP / 2, SHAPE_STEP)
        binned = np.diff(np.interp(grid, shape_t, drawn)) / SHAPE_STEP
        found[f"shape_{name}"] = ((grid[1:] + grid[:-1]) / 2, binned)
    found["high_time"] = crossed["fall"] - crossed["rise"]
    return found, cpu


# COUPLING
KICK_DECK = """oscillator with a stated imbalance, kicked by the reference buffer's edge current through the rail
.option method=trap
vsupply vdd 0 {vdd}
rrail vdd vdd_osc {rrail}
ikick tn tp pulse(0 1m 0 20p 20p 100p 1)
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
vb4 b4 0 @B4@
vint_force vint 0 @VINT@
vprop_force vprop 0 @VPROP@
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
xvco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc 0 vco_imbalanced
xcoil tp tn vdd_osc 0 coil
xqdiv tp tn ck_in ck_inb ck_q ck_qb vbn_cml vdd 0 qdiv
cli ck_in 0 10f
clib ck_inb 0 10f
clq ck_q 0 10f
clqb ck_qb 0 10f
.ic v(xqdiv.l1p)={vdd-0.1} v(xqdiv.l1n)={vdd-0.5}
.nodeset v(xbias.nb)=0.79 v(xbias.pb)=0.43 v(xbias.kick)=0 v(vbn_cml)=1.1 v(vcm)=0.9
btank tank 0 v = v(tp) - v(tn)

* EDGE CURRENT
iedge vdd_osc 0 pwl(@EDGES@)

@VCO@
.control
set num_threads=1
tran @TMAX@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(tank) v(ck_in)
quit
.endc
.end
"""


def imbalanced_vco(netlist_text):
    """The netlist's oscillator with a gate offset on one side of the cross pair and extra wiring on tp."""
    found = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b[^\n]*", netlist_text)
    if not found:
        raise FitError("the netlist has no vco subcircuit")
    text = re.sub(r"(?im)^\.subckt\s+vco\b", ".subckt vco_imbalanced", found[0])
    text, count = re.subn(r"(?im)^(xm1\s+tp\s+)tn(\s+tail\b)", r"\1tn_offset\2", text)
    if count != 1:
        raise FitError("the oscillator's cross pair is not where the imbalance expects it (XM1 tp tn tail)")
    extra = [f"voffset tn_offset tn {PAIR_OFFSET:.6e}", f"cextra tp vss {WIRE_EXTRA:.3e}"]
    return re.sub(r"(?im)^\.ends\b", "\n".join(extra) + "\n.ends", text)


def edge_pwl(times, shapes, scale):
    """Points of a current source that repeats each edge's current at its time, scaled."""
    points = [(0.0, 0.0)]
    for when, (shape_t, shape_i) in zip(times, shapes):
        points.append((when + shape_t[0] - 1e-12, 0.0))
        points.extend(zip(when + shape_t, scale * shape_i))
        points.append((when + shape_t[-1] + 1e-12, 0.0))
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def rising_crossings(time, wave, level=0.0):
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def slow_response(flat, stepped, t_step, settle=2e-9, taus=np.arange(2e-9, 80.25e-9, 0.25e-9)):
    """Final frequency change, slow share and time constant of an oscillator's answer to a control step.

    flat and stepped are the tank's rising crossings without and with the step at t_step. Their difference in
    cycles after the step is fitted to df (x - beta tau (1 - exp(-x / tau))), the phase of a frequency change that
    jumps to (1 - beta) df and settles to df with tau.
    """
    flat, stepped = np.asarray(flat), np.asarray(stepped)
    end = min(flat[-1], stepped[-1])
    if len(flat) < 100 or len(stepped) < 100 or end < t_step + 10 * settle:
        raise FitError("too few tank crossings after the step")
    time = np.arange(t_step, end, 0.1e-9)
    cycles = np.interp(time, stepped, np.arange(len(stepped))) - np.interp(time, flat, np.arange(len(flat)))
    x = time - t_step
    used = x > settle
    y = cycles[used] - cycles[0]
    best = None
    for tau in taus:
        basis = np.c_[x[used], -tau * (1 - np.exp(-x[used] / tau))]
        terms, *_ = np.linalg.lstsq(basis, y, rcond=None)
        left = float(np.sum((basis @ terms - y) ** 2))
        if best is None or left < best[0]:
            best = (left, tau, terms)
    _, tau, (change, slow) = best
    if tau in (taus[0], taus[-1]) or change == 0:
        raise FitError(f"the step's slow response has no time constant inside {taus[0] * 1e9:g} to "
                       f"{taus[-1] * 1e9:g} ns")
    return {"df": change, "beta": slow / change, "tau": tau}


def kicks(folder, netlist_text, band_levels, vint, vprop, f_osc, edges, vdd):
    """Phase step of the imbalanced oscillator at each reference buffer edge, the oscillator phase there, and the
    quadrature divider's delay from the tank's rising crossing to the I phase's rise, modulo one tank period.

    Two runs draw the edge current with opposite signs, so that whatever both share cancels in their difference.
    Each step is the difference's mean over the 1.2 ns before the next edge less its mean over the 1.2 ns before
    this one.
    """
    period = 1 / f_osc
    spacing = (11 + 0.618034) * period
    times = KICK_SETTLE + spacing * np.arange(KICK_EDGES)
    shapes = [edges["shape_rise"] if k % 2 == 0 else edges["shape_fall"] for k in range(KICK_EDGES)]
    tstop = times[-1] + spacing
    tmax = period / 50
    vco = imbalanced_vco(netlist_text)
    crossings, cpu, qdiv = [], 0.0, None
    for sign, name in ((1, "kick_plus"), (-1, "kick_minus")):
        fields = {f"B{bit}": band_levels[bit] for bit in range(5)} | {
            "VINT": f"{vint:.6f}", "VPROP": f"{vprop:.6f}", "EDGES": edge_pwl(times, shapes, sign * KICK_SCALE),
            "VCO": vco, "TMAX": f"{tmax:.4e}", "TSTOP": f"{tstop:.4e}"}
        path = write(Path(folder) / name, name, KICK_DECK, fields)
        _, used = run(path)
        cpu += used
        rows = np.loadtxt(path.parent / "kick.txt", skiprows=1)
        tank = rising_crossings(rows[:, 0], rows[:, 1])
        crossings.append(tank)
        if qdiv is None:
            ck_in = rising_crossings(rows[:, 0], rows[:, 2], vdd / 2)
            ck_in = ck_in[(ck_in > KICK_SETTLE / 2) & (ck_in < KICK_SETTLE)]
            last = tank[np.searchsorted(tank, ck_in) - 1]
            qdiv = float(np.median((ck_in - last) % period))
    count = min(len(crossings[0]), len(crossings[1]))
    plus, minus = crossings[0][:count], crossings[1][:count]
    if np.max(np.abs(plus - minus)) > period / 4:
        raise FitError("the two kicked runs lost count of the oscillator's cycles")
    # A later crossing is a phase lag.
    lag = -2 * np.pi * (plus - minus) / 2 / period / KICK_SCALE
    steps, phases = [], []
    for k, when in enumerate(times):
        before = (plus > when - 1.2e-9) & (plus < when)
        after = (plus > when + spacing - 1.2e-9) & (plus < when + spacing)
        if before.sum() < 3 or after.sum() < 3:
            raise FitError(f"too few oscillator cycles about kick {k}")
        steps.append(lag[after].mean() - lag[before].mean())
        last = plus[plus < when][-1]
        phases.append(2 * np.pi * ((when - last) / period % 1))
    return np.array(steps), np.array(phases), qdiv, cpu


def fit_gamma(steps, phases, harmonics=KICK_HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of the kick against oscillator phase, and the rms residue."""
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * phases), np.sin(h * phases)]
    matrix = np.stack(columns, axis=1)
    if len(steps) < 2 * matrix.shape[1]:
        raise FitError(f"{len(steps)} kicks can't fit {matrix.shape[1]} coefficients")
    coefficients, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residue = steps - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residue ** 2)))


# MODEL PARAMETERS
def write_params(path, params):
    """The model's parameter file, one plusarg a line."""
    lines = [f"+{name}={value:.9e}" if isinstance(value, float) else f"+{name}={value}"
             for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return lines
