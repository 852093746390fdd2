#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nukspur import lock  # noqa: E402
from nukspur.waves import WaveError  # noqa: E402

# CHANNEL
FCW = 47 + 1 / 64
F_REF = 100e6
# The fitted oscillator carries no rail coupling for the pattern to cancel, so the pattern only modulates the
# phase, with a period of 64 reference cycles at this channel, longer than the window. Two LSB keep that under a
# few ppm of slope over the window while the DAC still acts every cycle.
AMPLITUDE = 2                 # DAC pattern amplitude register, LSB
THETA = 64                    # DAC pattern phase register, 1/256 of a turn
PHASE_ERROR = 50e-12          # the reference leads the feedback edge when the loop closes
PHASE_TOLERANCE = 20e-12
OPEN_TRIES = 4

# STEPS
# The oscillator's search and the transistor run take T_VCO/50, the step that sets the tank's trapezoidal error.
# The settling run has no tank, so a coarser step serves and the pump edges set their own steps.
POINTS_PER_CYCLE = 50
SETTLE_STEP = 20e-12

# RUN LENGTHS
SEARCH_RUN = 20e-9
REF_DELAY = 9.66e-9            # first guess, near the closing place of the typical corner
SETTLED = 150e-9              # the MASH runs from here on, whatever the reference delay
OPEN_END = 350e-9             # 20 open cycles give the phase at the preset
CLOSE = 160e-9                # the pumps turn on
RUN = 2e-6                    # settling run after the loop closes
WINDOW = 0.5e-6
TRANSISTOR_CYCLES = 10
PRESET_PPM = 5                # the V_int search stops inside this

# NETLISTS
LOGIC_DELAY = 500e-12         # clock to output of the logic's flops; the counting chain's output takes it too
LOGIC_TOP = "nukspur_logic_cosim"
COUNTED_TOP = "standin_top"
TRANSISTOR_LEVELS = ["levels/chain.spice", "levels/nukspur_loop.spice"]
# The quadrature divider's ring sits at its metastable point unless one latch starts tipped.
TRANSISTOR_START = [".ic v(xloop.xqdiv.l1p)={vdd-0.1} v(xloop.xqdiv.l1n)={vdd-0.5}"]
# The settling run has no tank, so Gear integration serves; trapezoidal rings on the bridges' ramps and once
# stopped a run with a time step too small. More iterations a point ride out the pump edges.
SETTLE_OPTIONS = [".option method=gear itl4=40"]
FITTED_FIRST = ["benches/standins/fitted.spice"]
FITTED_LEVELS = ["levels/nukspur_loop.spice"]
RIG = "benches/loop_rig.spice"
COUNTED_RIG = "benches/standins/loop_rig_counted.spice"


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the sign-off tool runs this bench")
    return value


def build_logic(folder, name, top, extra=()):
    sources = sorted(map(str, (ROOT / "rtl").glob("*.sv"))) + [str(ROOT / "rtl/cosim/nukspur_logic_cosim.v"), *extra]
    target = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target), *sources], capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return target.name


def with_params(text, params):
    """The deck with its own .param defaults replaced, and the other parameters added once after the title."""
    left = dict(params)

    def replace(match):
        return f"{match[1]}={left.pop(match[1])}" if match[1] in left else match[0]

    lines = [re.sub(r"(\w+)=(\S+)", replace, line) if line.lower().startswith(".param") else line
             for line in text.split("\n")]
    extra = [".param " + " ".join(f"{name}={value}" for name, value in left.items())] if left else []
    return "\n".join(lines[:1] + extra + lines[1:])


def simulate(folder, name, deck, params, first=(), levels=(), logic=None, rig=RIG, lines=()):
    """Run one deck with the corner's header and the bench's cells, and return its measures and CPU time."""
    text = (ROOT / "benches" / deck).read_text().replace(f"$ROOT/{RIG}", f"$ROOT/{rig}")
    title, body = text.replace("$ROOT", str(ROOT)).split("\n", 1)
    top = [title, f'.include "{setting("SIGNOFF_HEADER")}"',
           *(f'.include "{ROOT / path}"' for path in first),
           f'.include "{setting("SIGNOFF_NETLIST")}"',
           *(f'.include "{ROOT / path}"' for path in levels)]
    if logic:
        vvp, plusargs = logic
        arguments = ", ".join(f'"{word}"' for word in [f"./{vvp}", *plusargs])
        top.append(f'.model logic d_cosim simulation="ivlng" delay={LOGIC_DELAY:.3g} sim_args=[{arguments}]')
    path = folder / f"{name}.sp"
    path.write_text(with_params("\n".join(top + list(lines) + [body]), params))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n")
              if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "aborted" in line or "Timestep too small" in line]
    failed = re.findall(r"(?m)^\s*(\w+)\s*=\s*failed", log) + re.findall(r"(?mi)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", log)
    if done.returncode or errors or failed:
        raise BenchError(f"ngspice run {name} failed: {(errors + failed + [f'exit {done.returncode}'])[0]}; see {path.with_suffix('.log')}")
    values = {key.lower(): float(value) for key, value in
              re.findall(r"(?m)^(\w+)\s+=\s+([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", log)}
    table = folder / "loop.txt"
    points = sum(1 for _ in open(table)) - 1 if deck == "loop.sp" and table.exists() else 0
    return values, cpu, points


def band_params(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


def search(folder, f_target, tmax):
    """Band and V_int that put the transistor oscillator on the channel, and its gains there."""
    runs = []

    def frequency(band, vint, vprop=0.9):
        params = band_params(band) | {"tmax": f"{tmax:.6g}", "vint_set": f"{vint:.6f}", "vprop_set": f"{vprop:.6f}",
                                      "tstop": f"{SEARCH_RUN:.6g}"}
        values, _, _ = simulate(folder, f"search{len(runs)}", "loop_search.sp", params)
        runs.append(values)
        return 48 / values["t_tank_span"], values  # rises 21 to 69 of the tank

    measured = {}

    def at_middle(band):
        if band not in measured:
            measured[band] = frequency(band, 0.9)[0]
        return measured[band]

    # BAND SEARCH AT THE MIDDLE OF V_INT
    low, high = 0, 31
    if not at_middle(low) > f_target > at_middle(high):
        raise BenchError(f"no band reaches {f_target / 1e9:.6f} GHz at V_int = 0.9 V")
    while high - low > 1:
        middle = (low + high) // 2
        if at_middle(middle) > f_target:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda one: abs(at_middle(one) - f_target))

    # V_INT BY SECANT STEPS
    points = [(0.9, at_middle(band))]
    vint = 0.9 + (f_target - points[0][1]) / 60e6
    for _ in range(6):
        vint = min(max(vint, 0.45), 1.35)
        found, values = frequency(band, vint)
        points.append((vint, found))
        if abs(found / f_target - 1) < PRESET_PPM * 1e-6:
            break
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise BenchError(f"V_int does not move the frequency at {v1:.4f} V")
        vint = v1 + (f_target - f1) * (v1 - v0) / (f1 - f0)
    else:
        raise BenchError(f"the V_int search ended {(found / f_target - 1) * 1e6:.1f} ppm off")

    # GAINS ABOUT THE PRESET
    vcm = values["vcm_avg"]
    up_int, _ = frequency(band, vint + 0.02, vcm)
    down_int, _ = frequency(band, vint - 0.02, vcm)
    centre, _ = frequency(band, vint, vcm)
    up_prop, _ = frequency(band, vint, vcm + 0.02)
    return {"band": band, "vint": vint, "vcm": vcm, "f": centre, "kvi": (up_int - down_int) / 0.04,
            "kvp": (up_prop - centre) / 0.02, "runs": len(runs), "err_ppm": (found / f_target - 1) * 1e6}


def open_phase(table, vdd, start, end, logged=None):
    """Mean PFD time error less the MASH's over the open loop's settled cycles, s.

    The ratios are counted on ck_in, or taken from the counting chain's log where it is given.
    """
    (t_ref, t_fb, t_in), _ = lock.edges_of(table, vdd / 2)
    t_fb = t_fb[(t_fb > start) & (t_fb < end)]
    counts = lock.ratios(t_fb, t_in) if logged is None else lock.paired(t_fb[1:], np.loadtxt(logged, ndmin=2))
    _, residue = lock.residues(t_ref, t_fb, counts, FCW, F_REF, t_fb[0])
    return residue.mean()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=float, default=RUN, help="settling run after the loop closes, s")
    parser.add_argument("--no-transistor-run", action="store_true", help="leave out the ten transistor cycles")
    parser.add_argument("--full", action="store_true", help="the whole settling run on transistors instead")
    args = parser.parse_args()
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    f_target = FCW * F_REF
    tmax = 1 / f_target / POINTS_PER_CYCLE
    plusargs = [f"+fcw={FCW:.9f}", f"+amp={AMPLITUDE}", f"+theta={THETA}"]
    counted = (build_logic(folder, "counted", COUNTED_TOP, [str(ROOT / "benches/standins/standin_top.v")]), plusargs)

    # PRESET AND FIT ON THE TRANSISTOR OSCILLATOR
    preset = search(folder, f_target, tmax)
    fit = {"osc_f": f"{preset['f']:.9g}", "osc_vint": f"{preset['vint']:.6f}", "osc_vprop": f"{preset['vcm']:.6f}",
           "osc_kvi": f"{preset['kvi']:.6g}", "osc_kvp": f"{preset['kvp']:.6g}"}
    base = fit | band_params(preset["band"]) | {"tmax": f"{SETTLE_STEP:.6g}", "vint_set": f"{preset['vint']:.6f}",
                                                 "vprop_set": f"{preset['vcm']:.6f}"}

    if args.full:
        return full(folder, vdd, preset, plusargs, tmax, args.run)

    # SETTLING RUN, OPEN FIRST
    # The loop opened at the preset gives the phase, and the reference moves so that the loop closes with it
    # PHASE_ERROR ahead. A move can shift the cycle on which the FCW handshake lands, and so the MASH's start,
    # by one idle cycle, so the open run repeats at the new place until the phase holds.
    ref_delay, opened = REF_DELAY, []
    for _ in range(OPEN_TRIES):
        simulate(folder, f"settle_open{len(opened)}", "loop.sp", base | {
            "ref_delay": f"{ref_delay:.6g}", "tstop": f"{OPEN_END:.6g}", "t_close": "1"},
            FITTED_FIRST, FITTED_LEVELS, counted, COUNTED_RIG, SETTLE_OPTIONS)
        opened.append(open_phase(folder / "loop.txt", vdd, SETTLED, OPEN_END, folder / "chain_counts.txt"))
        if abs(opened[-1] - PHASE_ERROR) < PHASE_TOLERANCE:
            break
        ref_delay += opened[-1] - PHASE_ERROR
        ref_delay += 10e-9 * (ref_delay < 1e-9)
    else:
        raise BenchError(f"the open loop's phase did not settle at the reference delays tried: {opened}")
    values, settle_cpu, settle_points = simulate(
        folder, "settle", "loop.sp", base | {"ref_delay": f"{ref_delay:.6g}", "tstop": f"{CLOSE + args.run:.6g}",
                                             "t_close": f"{CLOSE:.6g}"},
        FITTED_FIRST, FITTED_LEVELS, counted, COUNTED_RIG, SETTLE_OPTIONS)
    (folder / "loop.txt").rename(folder / "settle.txt")
    logged = np.loadtxt(folder / "chain_counts.txt", ndmin=2)
    found = lock.from_table(folder / "settle.txt", FCW, F_REF, WINDOW, vdd / 2, SETTLED, logged)

    print(f"preset_band = {preset['band']}")
    print(f"preset_vint = {preset['vint']:.6f}")
    print(f"preset_err_ppm = {preset['err_ppm']:.3f}")
    print(f"preset_runs = {preset['runs']}")
    print(f"fit_kvi_mhz_v = {preset['kvi'] / 1e6:.4g}")
    print(f"fit_kvp_mhz_v = {preset['kvp'] / 1e6:.4g}")
    print(f"open_phase_ps = {opened[-1] * 1e12:.2f}")
    print(f"open_runs = {len(opened)}")
    print(f"ref_delay_ns = {ref_delay * 1e9:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"settle_time_points = {settle_points}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    if args.no_transistor_run:
        return 0

    # TEN CYCLES ON TRANSISTORS
    logic = (build_logic(folder, "logic", LOGIC_TOP), plusargs)
    stop = CLOSE + TRANSISTOR_CYCLES / F_REF
    params = band_params(preset["band"]) | {"tmax": f"{tmax:.6g}", "vint_set": f"{preset['vint']:.6f}",
                                            "vprop_set": f"{preset['vcm']:.6f}", "ref_delay": f"{ref_delay:.6g}",
                                            "tstop": f"{stop:.6g}", "t_close": f"{CLOSE:.6g}"}
    values, cpu, points = simulate(folder, "transistor", "loop.sp", params, (), TRANSISTOR_LEVELS, logic,
                                   lines=TRANSISTOR_START)
    (folder / "loop.txt").rename(folder / "transistor.txt")
    check = ten_cycles(folder / "transistor.txt", folder / "nukspur_logic_n.txt", vdd)
    for name, value in check.items():
        print(f"{name} = {value:.6g}")
    print(f"loop_power_mw = {abs(values['i_supply']) * vdd * 1e3:.4g}")
    print(f"transistor_time_points = {points}")
    print(f"transistor_cpu_s = {cpu:.1f}")
    return 0


def full(folder, vdd, preset, plusargs, tmax, run):
    """The settling run with every block on transistors, for the record: hours of CPU, so never in CI."""
    logic = (build_logic(folder, "logic", LOGIC_TOP), plusargs)
    base = band_params(preset["band"]) | {"tmax": f"{tmax:.6g}", "vint_set": f"{preset['vint']:.6f}",
                                          "vprop_set": f"{preset['vcm']:.6f}"}
    simulate(folder, "full_open", "loop.sp", base | {"ref_delay": f"{REF_DELAY:.6g}", "tstop": f"{OPEN_END:.6g}",
                                                      "t_close": "1"}, (), TRANSISTOR_LEVELS, logic,
             lines=TRANSISTOR_START)
    ref_delay = REF_DELAY + open_phase(folder / "loop.txt", vdd, SETTLED, OPEN_END) - PHASE_ERROR
    ref_delay += 10e-9 * (ref_delay < 1e-9)
    values, cpu, points = simulate(folder, "full", "loop.sp", base | {
        "ref_delay": f"{ref_delay:.6g}", "tstop": f"{CLOSE + run:.6g}", "t_close": f"{CLOSE:.6g}"},
        (), TRANSISTOR_LEVELS, logic, lines=TRANSISTOR_START)
    found = lock.from_table(folder / "loop.txt", FCW, F_REF, WINDOW, vdd / 2, SETTLED)
    for name, value in found.items():
        print(f"full_{name} = {value:.6g}")
    print(f"full_power_mw = {abs(values['i_supply']) * vdd * 1e3:.4g}")
    print(f"full_time_points = {points}")
    print(f"full_cpu_s = {cpu:.1f}")
    return 0


def ten_cycles(table, ratios_logged, vdd):
    """Ratio count against the logic's, and the integral node's move against the charge the PFD asked for."""
    (t_ref, t_fb, t_in), wave = lock.edges_of(table, vdd / 2, more=("vint",))
    counted = lock.ratios(t_fb, t_in)
    logged = np.loadtxt(ratios_logged, ndmin=2)
    asked = np.array([logged[np.argmin(np.abs(logged[:, 0] - edge)), 1] for edge in t_fb[1:]])
    running = t_fb[1:] > SETTLED

    # The logic logs each ratio at the edge that ends its cycle, and the chain takes the ratio written at the
    # edge before, so the two pair with no lag.
    wrong = int(np.sum((counted != asked)[running]))

    closed = t_fb > CLOSE
    nearest = np.clip(np.searchsorted(t_ref, t_fb), 1, len(t_ref) - 1)
    before, after = t_ref[nearest - 1], t_ref[nearest]
    error = t_fb - np.where(t_fb - before < after - t_fb, before, after)
    asked_charge = np.sum(error[closed])
    moved = (np.interp(t_fb[closed][-1] + 2e-9, wave["time"], wave["vint"])
             - np.interp(CLOSE, wave["time"], wave["vint"]))
    return {"transistor_cycles": int(closed.sum()), "transistor_ratio_errors": wrong,
            "transistor_start_phase_ps": error[closed][0] * 1e12, "transistor_error_sum_ps": asked_charge * 1e12,
            "transistor_dvint_mv": moved * 1e3,
            "transistor_correction_sign": float(np.sign(moved) == np.sign(asked_charge))}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveError, lock.LockError, KeyError, OSError) as error:
        print(f"loop bench: error: {error}", file=sys.stderr)
        sys.exit(1)
