"""Phase-noise and jitter budget of the loop.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate
from simulated sensitivities and device noise. Phase noise L(f) is single-sideband, in dBc/Hz or as a power ratio
per hertz, and the phase's own single-sided spectrum is 2 L(f).
"""

import math
from pathlib import Path

import numpy as np

from nukspur import fit

F_REF = fit.F_REF
BAND = (10e3, 50e6)                  # integration band of the jitter rows
INBAND = (10e3, 1e6)                 # in-band level's band, inside the loop's 2 MHz
MIN_POINTS = 2


class BudgetError(Exception):
    """A noise table or a loop that the budget can't use."""


# PHASE-NOISE TABLES
def check_table(offsets, dbc, name="phase-noise table"):
    offsets = np.asarray(offsets, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if offsets.ndim != 1 or offsets.shape != dbc.shape:
        raise BudgetError(f"{name}: offsets and levels differ in shape")
    if len(offsets) < MIN_POINTS:
        raise BudgetError(f"{name}: {len(offsets)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(dbc))):
        raise BudgetError(f"{name}: holds a value that is not a finite number")
    if offsets[0] <= 0:
        raise BudgetError(f"{name}: offsets must be positive, the first is {offsets[0]:g} Hz")
    if np.any(np.diff(offsets) <= 0):
        where = int(np.nonzero(np.diff(offsets) <= 0)[0][0]) + 1
        raise BudgetError(f"{name}: offsets do not rise at point {where + 1} ({offsets[where]:g} Hz after "
                          f"{offsets[where - 1]:g} Hz)")
    return offsets, dbc


def read_table(path):
    """Offsets (Hz) and L (dBc/Hz) from a text table, one offset and its level a line; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"phase-noise table {path} does not exist")
    offsets, dbc = [], []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BudgetError(f"{path}:{number}: expected an offset and a level, found {len(words)} fields")
        try:
            offsets.append(float(words[0]))
            dbc.append(float(words[1]))
        except ValueError:
            raise BudgetError(f"{path}:{number}: '{line.strip()}' is not two numbers") from None
    return check_table(offsets, dbc, str(path))


def level(offsets, dbc, frequency):
    """L (dBc/Hz) at frequency, straight lines in dB against log frequency between the table's points."""
    offsets, dbc = check_table(offsets, dbc)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < offsets[0] * (1 - 1e-9)) or np.any(frequency > offsets[-1] * (1 + 1e-9)):
        raise BudgetError(f"the table spans {offsets[0]:g} to {offsets[-1]:g} Hz, short of the asked offsets")
    return np.interp(np.log10(frequency), np.log10(offsets), dbc)


def phase_variance(offsets, dbc, low=BAND[0], high=BAND[1]):
    """Phase variance (rad^2) of both sidebands from low to high.

    Between two points the table is a power law, so each piece integrates in closed form.
    """
    offsets, dbc = check_table(offsets, dbc)
    if low <= 0 or high <= low:
        raise BudgetError(f"integration band {low:g} to {high:g} Hz is empty")
    inside = (offsets > low) & (offsets < high)
    points = np.concatenate([[low], offsets[inside], [high]])
    levels = level(offsets, dbc, points)
    total = 0.0
    for f1, f2, l1, l2 in zip(points[:-1], points[1:], levels[:-1], levels[1:]):
        ratio = f2 / f1
        slope = (l2 - l1) / 10 / math.log10(ratio)            # power-law exponent of the piece
        start = 10 ** (l1 / 10) * f1
        if abs(slope + 1) < 1e-9:
            total += start * math.log(ratio)
        else:
            total += start / (slope + 1) * (ratio ** (slope + 1) - 1)
    return 2 * total


def rms_jitter(offsets, dbc, carrier, low=BAND[0], high=BAND[1]):
    """Rms jitter (s) of a carrier (Hz) with phase noise dbc (dBc/Hz) at offsets (Hz), integrated low to high."""
    if carrier <= 0:
        raise BudgetError(f"carrier {carrier:g} Hz is not positive")
    return math.sqrt(phase_variance(offsets, dbc, low, high)) / (2 * math.pi * carrier)


def inband_level(offsets, dbc, low=INBAND[0], high=INBAND[1]):
    """L (dBc/Hz) of a flat phase noise with the table's phase power from low to high."""
    return 10 * math.log10(phase_variance(offsets, dbc, low, high) / 2 / (high - low))


def to_dbc(power):
    return 10 * np.log10(np.maximum(np.asarray(power, dtype=float), 1e-300))


# LOOP
# The loop's values carry the names of the model's fits: i_i, c_i, k_vi for the integral path, i_p, r_p, c_p, k_vp
# for the proportional path (R_p and C_p in parallel onto V_prop), and fcw. K is in Hz/V.
LOOP_NAMES = ("i_i", "c_i", "k_vi", "i_p", "r_p", "c_p", "k_vp", "fcw")


def check_loop(values):
    missing = [name for name in LOOP_NAMES if name not in values]
    if missing:
        raise BudgetError(f"loop values lack {', '.join(missing)}")
    bad = [name for name in LOOP_NAMES if not (np.isfinite(values[name]) and values[name] > 0)]
    if bad:
        raise BudgetError(f"loop values {', '.join(bad)} are not positive numbers")
    return values


def open_loop(frequency, values):
    return fit.open_loop(frequency, check_loop(values))


def oscillator_shaping(frequency, values):
    """|1 / (1 + L)|^2, the high pass from the free oscillator's phase to the locked one."""
    return np.abs(1 / (1 + open_loop(frequency, values))) ** 2


def reference_shaping(frequency, values):
    """|FCW L / (1 + L)|^2, from phase at the PFD (rad of the reference) to the oscillator's phase."""
    gain = open_loop(frequency, values)
    return np.abs(values["fcw"] * gain / (1 + gain)) ** 2


def current_shaping(frequency, values, path):
    """From a noise current (A) into the integral ("int") or proportional ("prop") node to the oscillator's phase."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if path == "int":
        forward = values["k_vi"] / (s * values["c_i"])
    elif path == "prop":
        forward = values["k_vp"] * values["r_p"] / (1 + s * values["r_p"] * values["c_p"])
    else:
        raise BudgetError(f"unknown path {path!r}, expected 'int' or 'prop'")
    return np.abs(2 * np.pi * forward / s / (1 + open_loop(frequency, values))) ** 2


def voltage_shaping(frequency, values, path):
    """From a noise voltage (V) in series with the integral or proportional node to the oscillator's phase."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if path not in ("int", "prop"):
        raise BudgetError(f"unknown path {path!r}, expected 'int' or 'prop'")
    gain = values["k_vi"] if path == "int" else values["k_vp"]
    return np.abs(2 * np.pi * gain / s / (1 + open_loop(frequency, values))) ** 2


def pump_phase(current_psd, pump_current):
    """Phase noise at the PFD (rad^2/Hz) of a pump whose output noise is current_psd (A^2/Hz, averaged over the
    cycle) and whose current is pump_current: the pump gives I/(2 pi) of mean current a radian."""
    return np.asarray(current_psd) * (2 * math.pi / pump_current) ** 2


def sampled_edge_phase(timing_variance, f_ref=F_REF):
    """Phase noise at the PFD (rad^2/Hz, single-sided) of edges with a white timing variance (s^2) a cycle.

    Sampling folds each edge's variance onto 0 to f_ref/2.
    """
    return (2 * math.pi * f_ref) ** 2 * timing_variance / (f_ref / 2)


# OSCILLATOR
def isf_terms(phases, sensitivity):
    """Mean and rms over one cycle of the sensitivity samples taken at phases spread over the cycle.

    Each sample is weighted by the span of phase closest to it, so that an uneven spread reads the cycle evenly.
    The weights come back in the order of the samples.
    """
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    order = np.argsort(phases)
    phases, sensitivity = phases[order], np.asarray(sensitivity, dtype=float)[order]
    if len(phases) < 4:
        raise BudgetError(f"{len(phases)} sensitivity samples can't describe a cycle")
    before = np.diff(np.concatenate([[phases[-1] - 2 * math.pi], phases]))
    after = np.diff(np.concatenate([phases, [phases[0] + 2 * math.pi]]))
    weights = np.empty_like(phases)
    weights[order] = (before + after) / (4 * math.pi)
    sensitivity = sensitivity[np.argsort(order)]
    return float(weights @ sensitivity), float(np.sqrt(weights @ sensitivity ** 2)), weights


def hajimiri(frequency, gamma_rms, noise_psd, q_max):
    """L (power ratio per Hz) of white current noise noise_psd (A^2/Hz) across a tank of peak charge q_max (C) with
    an impulse sensitivity of rms gamma_rms (rad per q_max)."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return gamma_rms ** 2 * noise_psd / (2 * q_max ** 2 * omega ** 2)


def oscillator_noise(frequency, weights, sensitivity, white, flicker=None):
    """L (power ratio per Hz) of one noise source of the oscillator, free running.

    sensitivity holds the phase step per unit charge (rad/C) at each sampled phase of the cycle, weights the share
    of the cycle each sample stands for. white holds the source's white current PSD across the tank (A^2/Hz) at each
    sampled phase, and flicker (phases by offsets) its 1/f part at each offset. The white part adds in power over
    the cycle. The flicker part changes slowly against a cycle, so it adds in amplitude, weighted by the
    sensitivity, and only the dc of that product converts into phase noise.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    weights = np.asarray(weights, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    if np.any(white < 0):
        raise BudgetError("a white noise PSD is negative")
    power = (weights * sensitivity ** 2) @ white * np.ones_like(omega)
    if flicker is not None:
        flicker = np.asarray(flicker, dtype=float)
        if flicker.shape != (len(weights), len(omega)):
            raise BudgetError(f"flicker table of shape {flicker.shape}, expected {(len(weights), len(omega))}")
        power = power + ((weights * sensitivity) @ np.sqrt(np.maximum(flicker, 0))) ** 2
    return power / (2 * omega ** 2)


# QUANTIZATION
def mash_phase(frequency, order=2, step_periods=2, f_ref=F_REF):
    """Phase noise at the PFD (rad^2/Hz of the oscillator's phase) of a MASH of the given order.

    The modulus error is (1 - z^-1)^(order-1) applied to a white quantization error of variance 1/12 a cycle, and
    one modulus step is step_periods oscillator periods (two through the divide-by-two). The feedback edge's phase
    error sums the modulus errors, so its spectrum is shaped by (2 sin(pi f/f_ref))^(2 (order - 1)).
    """
    frequency = np.asarray(frequency, dtype=float)
    shaping = (2 * np.sin(np.pi * frequency / f_ref)) ** (2 * (order - 1))
    return (2 * math.pi * step_periods) ** 2 / 12 / (f_ref / 2) * shaping


def mash_output(frequency, values, order=2, step_periods=2):
    """The MASH's phase noise at the oscillator (rad^2/Hz) through the closed loop's low pass."""
    gain = open_loop(frequency, values)
    return mash_phase(frequency, order, step_periods) * np.abs(gain / (1 + gain)) ** 2


# QUANTIZATION FROM A SEQUENCE
# The MASH's lock-mode dither adds its own shaped noise to the quantization error, so the formula above reads low
# in lock. The budget takes the ratio sequence that the logic's MASH makes instead, and passes its spectrum through
# the same closed loop. Each ratio counts divider-input periods, two oscillator periods each.
RATIO_RANGE = (16, 31)               # every ratio the 2/3 chain can divide by
DRIFT_LIMIT = 64                     # accumulated ratio error (divider periods) that no running MASH reaches
MIN_SPAN_CYCLES = 4                  # of the band's low edge that a record must hold


def check_ratios(ratios, fcw, name="ratio sequence"):
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or len(ratios) < 2:
        raise BudgetError(f"{name}: {ratios.size} ratios, a sequence is needed")
    if not np.all(np.isfinite(ratios)) or np.any(ratios != np.round(ratios)):
        raise BudgetError(f"{name}: holds a ratio that is not a whole number")
    low, high = ratios.min(), ratios.max()
    if low < RATIO_RANGE[0] or high > RATIO_RANGE[1]:
        raise BudgetError(f"{name}: ratios run from {low:.0f} to {high:.0f}, outside the chain's "
                          f"{RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    drift = np.cumsum(ratios - fcw / 2)
    if np.ptp(drift) > DRIFT_LIMIT:
        raise BudgetError(f"{name}: the ratios average {ratios.mean():.6f}, not FCW/2 = {fcw / 2:.6f}, so the "
                          f"feedback phase runs away")
    return ratios


def read_ratios(path, column=4):
    """Ratio of each feedback period from a table with a header line, one period a line (the model's PFD file)."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"ratio table {path} does not exist")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BudgetError(f"{path}: not a table of numbers ({error})") from None
    if rows.shape[1] <= column:
        raise BudgetError(f"{path}: {rows.shape[1]} columns, the ratio is column {column + 1}")
    return rows


def ratio_phase(ratios, fcw):
    """Feedback phase error (rad of the oscillator) at each reference edge, from the ratio of each period."""
    return 2 * math.pi * 2 * np.cumsum(check_ratios(ratios, fcw) - fcw / 2)


def spectrum(samples, rate):
    """One-sided PSD (unit^2/Hz) of a uniformly sampled record, its straight-line trend removed first.

    One Hann-windowed transform of the whole record is used, since only integrals over many bins are taken.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    index = np.arange(count)
    slope, offset = np.polyfit(index, samples, 1)
    window = np.hanning(count)
    transform = np.fft.rfft((samples - slope * index - offset) * window)
    psd = 2 * np.abs(transform) ** 2 / (rate * np.sum(window ** 2))
    return np.arange(len(psd)) * rate / count, psd


def band_jitter(frequency, psd, carrier, low=BAND[0], high=BAND[1]):
    """Rms jitter (s) of a carrier from the phase's one-sided PSD (rad^2/Hz) on even bins, low to high."""
    if carrier <= 0:
        raise BudgetError(f"carrier {carrier:g} Hz is not positive")
    if low <= 0 or high <= low:
        raise BudgetError(f"integration band {low:g} to {high:g} Hz is empty")
    step = frequency[1] - frequency[0]
    if frequency[-1] < high - step * (1 + 1e-9):
        raise BudgetError(f"the spectrum ends at {frequency[-1]:g} Hz, short of the band's {high:g} Hz")
    if low < MIN_SPAN_CYCLES * step:
        raise BudgetError(f"the record spans {1 / step * 1e6:.1f} us, short of {MIN_SPAN_CYCLES} periods of the "
                          f"band's low edge ({low:g} Hz)")
    inside = (frequency >= low) & (frequency <= high * (1 + 1e-9))
    return math.sqrt(np.sum(psd[inside]) * step) / (2 * math.pi * carrier)


def sequence_noise(ratios, fcw, values, f_ref=F_REF):
    """Bin frequencies and the one-sided PSD (rad^2/Hz) at the oscillator of a ratio sequence's quantization
    error, through the closed loop's low pass."""
    frequency, psd = spectrum(ratio_phase(ratios, fcw), f_ref)
    gain = open_loop(frequency[1:], values)
    return frequency[1:], psd[1:] * np.abs(gain / (1 + gain)) ** 2


def on_grid(frequency, psd, grid):
    """Mean of a PSD on even bins over the span of each grid point, from halfway (in log) to the points beside it."""
    grid = np.asarray(grid, dtype=float)
    edges = np.sqrt(grid[1:] * grid[:-1])
    edges = np.concatenate([[grid[0] ** 2 / edges[0]], edges, [grid[-1] ** 2 / edges[-1]]])
    places = np.searchsorted(frequency, edges)
    if frequency[0] > edges[0] or np.any(np.diff(places) == 0):
        raise BudgetError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz in bins of "
                          f"{frequency[1] - frequency[0]:g} Hz leaves a point of the grid without a bin")
    return np.array([np.mean(psd[start:end]) for start, end in zip(places[:-1], places[1:])])


def sequence_jitter(ratios, fcw, values, carrier, low=BAND[0], high=BAND[1], f_ref=F_REF):
    """Rms jitter (s) at the oscillator of the quantization error of a ratio sequence, low to high."""
    frequency, psd = sequence_noise(ratios, fcw, values, f_ref)
    return band_jitter(frequency, psd, carrier, low, high)


# PHASE RECORDS
def check_record(time, phase, name="phase record"):
    """Time (s) and phase (rad) of a record on an even time step; the step comes back too."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape:
        raise BudgetError(f"{name}: times and phases differ in shape")
    if len(time) < 16:
        raise BudgetError(f"{name}: {len(time)} samples, far too few for a spectrum")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise BudgetError(f"{name}: holds a value that is not a finite number")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        where = int(np.argmax(np.abs(steps - step))) + 1
        raise BudgetError(f"{name}: the time step is not even (sample {where + 1} comes {steps[where - 1]:.4g} s "
                          f"after the one before, against {step:.4g} s)")
    return time, phase, step


def read_record(path):
    """Time (s) and phase (rad) from a record of two columns, one sample a line (the model's phase file)."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"phase record {path} does not exist")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BudgetError(f"{path}: not a table of numbers ({error})") from None
    if rows.shape[1] != 2:
        raise BudgetError(f"{path}: {rows.shape[1]} columns, expected a time and a phase")
    return rows[:, 0], rows[:, 1]


def record_jitter(time, phase, carrier, low=BAND[0], high=BAND[1]):
    """Rms jitter (s) of a carrier whose excess phase (rad) was sampled evenly at time (s), integrated low to high."""
    time, phase, step = check_record(time, phase)
    frequency, psd = spectrum(phase, 1 / step)
    return band_jitter(frequency, psd, carrier, low, high)


# SUM
def grid(low=BAND[0], high=BAND[1], points=401):
    return np.logspace(math.log10(low), math.log10(high), points)


def total(sources):
    """Sum of the sources' L (power ratio per Hz), each an array on one grid."""
    if not sources:
        raise BudgetError("no noise source to sum")
    return np.sum([np.asarray(value, dtype=float) for value in sources.values()], axis=0)


def jitter_by_source(frequency, sources, carrier, low=BAND[0], high=BAND[1]):
    """Rms jitter (s) of each source and of their sum, from L (power ratio per Hz) on the grid frequency."""
    found = {name: rms_jitter(frequency, to_dbc(value), carrier, low, high) for name, value in sources.items()}
    found["total"] = rms_jitter(frequency, to_dbc(total(sources)), carrier, low, high)
    return found


def total_jitter(random_jitter, quantization_jitter):
    """Random and quantization jitter added in power, the two being uncorrelated."""
    return math.hypot(random_jitter, quantization_jitter)
