"""Block fits for the real-number model of the loop, and the linear loop they give.

Each fit runs short transistor decks through the corner's header and netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST) and
keeps nothing between runs. The open loop is

    L(s) = [I_p R_p K_vp / (1 + s R_p C_p) + I_i K_vi / (s C_i)] e^(-s T_REF / 2) / (FCW s)

with K in Hz/V.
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
def open_loop(frequency, values):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    v = values
    path = v["i_p"] * v["r_p"] * v["k_vp"] / (1 + s * v["r_p"] * v["c_p"]) + v["i_i"] * v["k_vi"] / (s * v["c_i"])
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


def run(path):
    """Run one deck in its folder; its printed figures and its CPU time (s)."""
    path = Path(path)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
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
PUMP_DECK = """pumps and DAC of the model: static currents at 0.9 V and the DAC's charge per pulse
.option method=trap
vdd vdd 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
ccml vbn_cml 0 200f
cwn vbn_cp 0 100f
cwp vbp_cp 0 100f

* PUMP DRIVE
* up from 150 to 250 ns, dn from 300 to 400 ns
vup up 0 pwl(0 0 150n 0 150.05n {vdd} 250n {vdd} 250.05n 0)
vupb upb 0 pwl(0 {vdd} 150n {vdd} 150.05n 0 250n 0 250.05n {vdd})
vdn dn 0 pwl(0 0 300n 0 300.05n {vdd} 400n {vdd} 400.05n 0)
vdnb dnb 0 pwl(0 {vdd} 300n {vdd} 300.05n 0 400n 0 400.05n {vdd})
vint_out oi 0 0.9
vprop_out op 0 0.9
xint up upb dn dnb oi vbn_cp vbp_cp vdd 0 cp_int
xprop up upb dn dnb 0 0 0 0 0 0 0 0 0 op vbn_cp vbp_cp vdd 0 cp_prop

* DAC AT FULL SCALE
* A 1 ns pulse 0.3 ns after each ck_ref edge; the sign turns to sink at 227 ns, while ck_ref is low.
vck ck 0 pulse(0 {vdd} 100n 50p 50p 4.95n 10n)
vpl pl 0 pulse(0 {vdd} 100.3n 50p 50p 0.95n 10n)
vmag mag 0 {vdd}
vsg sg 0 pwl(0 0 227n 0 227.05n {vdd})
vdac_out od 0 0.9
xdac 0 {vdd} 0 {vdd} pl ck mag mag mag mag mag mag sg od vbn_cp vbp_cp vdd 0 cp_prop

.control
set num_threads=1
tran 20p 450n 0 50p
meas tran iup_int avg i(vint_out) from=200n to=250n
meas tran idn_int avg i(vint_out) from=350n to=400n
meas tran iup_prop avg i(vprop_out) from=200n to=250n
meas tran idn_prop avg i(vprop_out) from=350n to=400n
meas tran q_source integ i(vdac_out) from=150n to=190n
meas tran q_sink integ i(vdac_out) from=250n to=290n
meas tran q_idle integ i(vdac_out) from=430n to=450n
quit
.endc
.end
"""


def pumps(folder):
    """Pump currents (A) and the DAC's LSB (C), at 0.9 V on the outputs."""
    values, cpu = run(write(folder, "pumps", PUMP_DECK))
    idle = figure(values, "q_idle", "pumps") * 2
    lsb = ((figure(values, "q_source", "pumps") - idle) - (figure(values, "q_sink", "pumps") - idle)) / (4 * 126)
    return {"i_i_up": values["iup_int"], "i_i_dn": -values["idn_int"], "i_p_up": values["iup_prop"],
            "i_p_dn": -values["idn_prop"], "dac_lsb": lsb}, cpu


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
xchain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 ck_fb vbn_cml vdd 0 chain

* PFD AS LOAD
* ck_ref leads the second ck_fb edge by a few hundred ps.
vref ck_ref 0 pulse(0 {vdd} 6n 50p 50p 4.95n 10n)
xpfd ck_ref ck_fb vdd up upb dn dnb early dac_pulse vdd 0 pfd

.param tin=@TIN@
.control
set num_threads=1
tran 5p 18.5n 0 5p
let half = @VDD@/2
meas tran t_fb when v(ck_fb)=half rise=2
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

    ck_fb's second edge lies M input periods and the delay after the first input edge, with M the same in both
    runs, so the two rates give both.
    """
    # The prescaler on Q idles here and does not load I, so it is left out.
    level = (root / CHAIN_LEVEL).read_text()
    level, count = re.subn(r"(?m)^xcnt\b.*\n", "", level)
    if count != 1:
        raise FitError(f"{CHAIN_LEVEL} no longer holds the prescaler where the chain deck expects it")
    runs, cpu = [], 0.0
    for index, rate in enumerate(CHAIN_RATES):
        text = CHAIN_DECK.replace(".option method=trap", ".option method=trap\n" + level)
        values, used = run(write(folder, f"chain{index}", text, {"TIN": f"{1 / rate:.6e}", "VDD": vdd}))
        runs.append(values)
        cpu += used
    (first, second), (t1, t2) = runs, [1 / rate for rate in CHAIN_RATES]
    y1, y2 = figure(first, "t_fb", "chain") - 1e-9, figure(second, "t_fb", "chain") - 1e-9
    periods = (y1 - y2) / (t1 - t2)
    whole = round(periods)
    if abs(periods - whole) > 0.3:
        raise FitError(f"the chain's two runs disagree on the launching edge ({periods:.2f} input periods)")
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
SHAPE_FROM, SHAPE_TO, SHAPE_STEP = -0.3e-9, 0.5e-9, 10e-12


def refbuf(folder, vdd):
    """Rail charge of the rising and falling edges less the quiet current (C), and each edge's current against
    time from the output's crossing (s, A)."""
    path = write(folder, "refbuf", REFBUF_DECK)
    _, cpu = run(path)
    rows = np.loadtxt(path.parent / "refbuf.txt", skiprows=1)
    time, current, out = rows[:, 0], rows[:, 1], rows[:, 2]
    up = np.nonzero((out[:-1] < vdd / 2) & (out[1:] >= vdd / 2))[0]
    down = np.nonzero((out[:-1] >= vdd / 2) & (out[1:] < vdd / 2))[0]
    if len(up) < REFBUF_EDGE or len(down) < REFBUF_EDGE:
        raise FitError(f"the reference buffer gave {len(up)} rising and {len(down)} falling edges")
    found = {}
    for name, index in (("rise", up[REFBUF_EDGE - 1]), ("fall", down[REFBUF_EDGE - 1])):
        edge = time[index] + (vdd / 2 - out[index]) * (time[index + 1] - time[index]) / (out[index + 1] - out[index])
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
