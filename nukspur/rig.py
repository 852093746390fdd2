import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# CHANNEL
FCW = 47 + 1 / 64
F_REF = 100e6
# The fitted oscillator carries no rail coupling for the pattern to cancel, so the pattern only modulates the
# phase, with a period of 64 reference cycles at this channel. Two LSB keep that under a few ppm of slope over the
# window while the DAC still acts every cycle.
AMPLITUDE = 2                 # DAC pattern amplitude register, LSB
THETA = 64                    # DAC pattern phase register, 1/256 of a turn
PHASE_ERROR = 50e-12          # the reference leads the feedback edge when the loop closes
OPEN_TRIES = 5

# STEPS
# The oscillator's search and the transistor runs take T_VCO/40, the step that sets the tank's trapezoidal error
# (0.2 % slow), the same in both, so the preset holds.
POINTS_PER_CYCLE = 40

# RUN LENGTHS
SEARCH_RUN = 20e-9
CLOSE = 115e-9                # the pumps turn on, once the FCW handshake has landed (about 102 ns)
OPEN_END = CLOSE + 110e-9       # ten cycles of the MASH before the loop would close
RUN = 3.2e-6                  # settling run after the loop closes
WINDOW_CYCLES = 128           # whole periods of the channel's MASH pattern

# NETLISTS
LOGIC_DELAY = 500e-12         # clock to output of the logic's flops; the counting chain's output takes it too
RIG = "benches/loop_rig.spice"

# BIAS START
# Gmin stepping fails on the whole loop's operating point, and the other homotopies can leave the beta multiplier
# near its zero-current state (V_cm 0.34 V at ss), from which the start-up circuit takes tens of nanoseconds. The
# bias alone converges, and nothing draws DC from its outputs in the loop, so every run holds the bias's nodes at
# the bias's own operating point at the corner. Held 1 mV off instead, V_cm's Miller loop took 40 ns to recover.
BIAS_NODES = ["nb", "pb", "ns", "kick", "vsixth", "d2", "vhalf", "d4", "d5", "ao", "ad", "at", "rb", "rb1", "rb2",
              "vd", "vo", "vt"]
BIAS_PORTS = ["vbn_cml", "vbn_cp", "vbp_cp", "vcm"]
BIAS = {}


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the sign-off tool runs this bench")
    return value


def with_params(text, params):
    """The deck with its own .param defaults replaced, and the other parameters added once after the title."""
    left = dict(params)

    def replace(match):
        return f"{match[1]}={left.pop(match[1])}" if match[1] in left else match[0]

    lines = [re.sub(r"(\w+)=(\S+)", replace, line) if line.lower().startswith(".param") else line
             for line in text.split("\n")]
    extra = [".param " + " ".join(f"{name}={value}" for name, value in left.items())] if left else []
    return "\n".join(lines[:1] + extra + lines[1:])


def write_deck(folder, name, deck, params, first=(), levels=(), logic=None, rig=RIG, lines=(), control=("run",)):
    """One deck with the corner's header and the bench's cells, written into folder. A loop deck runs its control
    lines in place of its plain run, then takes the supply's mean current."""
    text = (ROOT / "benches" / deck).read_text().replace(f"$ROOT/{RIG}", f"$ROOT/{rig}")
    if deck == "loop.sp":
        stop, close = float(params["tstop"]), float(params["t_close"])
        begin = max(min(close, stop - 1e-9), stop - 0.5e-6)
        control = [*control, f"meas tran i_supply avg i(vsupply) from={begin:.9g} to={stop:.9g}"]
        text = text.replace("\nrun\n", "\n" + "\n".join(control) + "\n", 1)
    title, body = text.replace("$ROOT", str(ROOT)).split("\n", 1)
    top = [title, f'.include "{setting("SIGNOFF_HEADER")}"',
           *(f'.include "{ROOT / path}"' for path in first),
           f'.include "{setting("SIGNOFF_NETLIST")}"',
           *(f'.include "{ROOT / path}"' for path in levels)]
    if logic:
        vvp, plusargs = logic
        arguments = ", ".join(f'"{word}"' for word in [f"./{vvp}", *plusargs])
        top.append(f'.model logic d_cosim simulation="ivlng" delay={LOGIC_DELAY:.3g} sim_args=[{arguments}]')
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(with_params("\n".join(top + bias_start(deck) + list(lines) + [body]), params))
    return path


def bias_start(deck):
    """The .ic card that holds the bias at its own operating point, for a deck that holds the bias."""
    if not BIAS or deck in ("loop_bias.sp", "loop_bias_ramp.sp"):
        return []
    inside, outside = ("xbias.", "") if deck in ("loop_search.sp", "loop_step.sp", "loop_spine.sp") else ("xloop.xbias.", "xloop.")
    held = [f"v({inside}{node})={BIAS[node]:.9g}" for node in BIAS_NODES]
    held += [f"v({outside}{port})={BIAS[port]:.9g}" for port in BIAS_PORTS]
    return [".ic " + " ".join(held)]


def bias_point(folder):
    values, _, _ = simulate(folder, "bias", "loop_bias.sp", {})
    missing = [name for name in BIAS_NODES + BIAS_PORTS if f"bias_{name}" not in values]
    if missing:
        raise BenchError(f"the bias operating point lacks {', '.join(missing)}")
    return {name: values[f"bias_{name}"] for name in BIAS_NODES + BIAS_PORTS}


class Run:
    """One ngspice process on a deck, started at once."""

    def __init__(self, path):
        self.path = path
        with open(path.with_suffix(".log"), "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                                            stderr=subprocess.STDOUT)
        self.status = self.usage = None

    def running(self):
        if self.status is None:
            pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if pid:
                self.status, self.usage = status, usage
        return self.status is None

    def wait_for(self, path):
        """Wait until the run writes path; fail if it ends first."""
        while not path.exists():
            if not self.running():
                raise BenchError(f"ngspice run {self.path.stem} ended before it wrote {path.name}; "
                                 f"see {self.path.with_suffix('.log')}")
            time.sleep(1)

    def finish(self):
        """The run's measures, CPU time and time points, once it ends."""
        if self.status is None:
            _, self.status, self.usage = os.wait4(self.process.pid, 0)
        path, code = self.path, os.waitstatus_to_exitcode(self.status)
        log = path.with_suffix(".log").read_text(errors="replace")
        errors = [line for line in log.split("\n")
                  if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "aborted" in line or "Timestep too small" in line]
        failed = (re.findall(r"(?m)^\s*(\w+)\s*=\s*failed", log)
                  + re.findall(r"(?mi)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", log))
        if code or errors or failed:
            raise BenchError(f"ngspice run {path.stem} failed: {(errors + failed + [f'exit {code}'])[0]}; "
                             f"see {path.with_suffix('.log')}")
        values = {key.lower(): float(value) for key, value in
                  re.findall(r"(?m)^(\w+)\s+=\s+([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", log)}
        # A run that quits after its open table writes no loop.txt.
        table = path.parent / "loop.txt"
        points = sum(1 for _ in open(table)) - 1 if table.exists() and "wrdata loop.txt" in path.read_text() else 0
        return values, self.usage.ru_utime + self.usage.ru_stime, points

    def stop(self):
        if self.status is None:
            self.process.kill()
            self.finish_quietly()

    def finish_quietly(self):
        _, self.status, self.usage = os.wait4(self.process.pid, 0)


def run_decks(paths):
    """Run decks side by side, one ngspice process each, and return each one's measures, CPU time and points."""
    runs = [Run(path) for path in paths]
    try:
        return [run.finish() for run in runs]
    finally:
        for run in runs:
            run.stop()


def simulate(folder, name, deck, params, first=(), levels=(), logic=None, rig=RIG, lines=(), control=("run",)):
    """Run one deck and return its measures, CPU time and time points."""
    return run_decks([write_deck(folder, name, deck, params, first, levels, logic, rig, lines, control)])[0]


def band_params(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


def search_params(band, vint, vprop, tmax):
    return band_params(band) | {"tmax": f"{tmax:.6g}", "vint_set": f"{vint:.6f}", "vprop_set": f"{vprop:.6f}",
                                "tstop": f"{SEARCH_RUN:.6g}"}


def tank_frequency(values):
    return 48 / values["t_tank_span"]  # rises 21 to 69 of the tank
