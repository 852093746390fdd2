import math
from collections import namedtuple
from fractions import Fraction

import numpy as np


class SpurError(Exception):
    """A phase record that is missing, garbled or unusable for the line asked for."""


# dbc is the line as read, or where the line does not stand RESOLVED_DB above the noise floor of the bins about
# it, the floor plus RESOLVED_DB, and bound is then true. floor_dbc is that floor as a line of one bin would read it.
Line = namedtuple("Line", "dbc offset_hz floor_dbc bound")

MIN_SAMPLES = 64
STEP_TOLERANCE = 0.01  # of the mean sample step
GRID = 16              # trial frequencies per bin
SEARCH_BINS = 0.5      # each side of the expected offset
RESOLVED_DB = 10.0

# NOISE FLOOR
# Bins FLOOR_GAP to FLOOR_GAP + FLOOR_BINS - 1 away on each side, clear of the Hann main lobe (two bins) about the
# search. The largest tenth of their powers is dropped, so that a tone or two among them does not lift the floor,
# and the mean of the rest is scaled to the mean of noise alone, whose bin powers are exponential.
FLOOR_GAP = 3
FLOOR_BINS = 24
FLOOR_KEPT = 0.9

# The lower floor bins must stay above the bins that the removed trend and DC touch.
MIN_PERIODS = FLOOR_GAP + FLOOR_BINS + 9


def read_phase(path):
    """Time (s) and excess phase (rad) from a text file of two numeric columns.

    Blank lines and lines starting with # are skipped, and a header of two words may precede the first sample.
    """
    try:
        with open(path) as table:
            lines = table.readlines()
    except OSError as error:
        raise SpurError(f"can't read the phase record {path}: {error.strerror}") from None

    # A clean record goes through numpy at once, which is several times faster over the long ones. Anything it
    # refuses is read line by line, which skips a header and names the line of an error.
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != 2:
        data = _read_lines(path, lines)
    if len(data) == 0:
        raise SpurError(f"the phase record {path} holds no samples")
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if len(bad):
        raise SpurError(f"sample {bad[0] + 1} of {path} holds a value that is not finite")
    return data[:, 0], data[:, 1]


def _read_lines(path, lines):
    rows = []
    for number, text in enumerate(lines, start=1):
        fields = text.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise SpurError(f"line {number} of {path} has {len(fields)} fields, not 2 (time, phase)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if not rows and not any(_numeric(field) for field in fields):
                continue
            raise SpurError(f"line {number} of {path} is not numeric: {text.strip()}") from None
    return np.array(rows, dtype=float).reshape(-1, 2)


def _numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def offset(fcw, f_ref=100e6):
    """Offset of the fundamental fractional spur, |FCW_frac,s| * f_ref, with FCW_frac,s in (-1/2, 1/2]."""
    fraction = fcw - np.ceil(fcw - 0.5)
    return float(abs(fraction) * f_ref)


def _prepared(t, phase):
    """Sample step, and the phase without its mean and slope, windowed; also the window's sum."""
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if t.ndim != 1 or t.shape != phase.shape:
        raise SpurError(f"time and phase differ in shape ({t.shape} and {phase.shape})")
    if len(t) < 2:
        raise SpurError(f"the record holds {len(t)} samples, fewer than the {MIN_SAMPLES} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(phase))):
        where = int(np.nonzero(~(np.isfinite(t) & np.isfinite(phase)))[0][0])
        raise SpurError(f"sample {where} is not finite (t = {t[where]}, phase = {phase[where]})")

    # Time must be uniform, since the transform runs on the sample index
    step = (t[-1] - t[0]) / (len(t) - 1)
    if step <= 0:
        raise SpurError("time does not rise over the record")
    error = np.abs(np.diff(t) - step)
    if error.max() > STEP_TOLERANCE * step:
        where = int(np.argmax(error))
        raise SpurError(f"time is not uniform: the step after sample {where} is {t[where + 1] - t[where]:.6g} s "
                        f"against a mean of {step:.6g} s")
    if len(t) < MIN_SAMPLES:
        raise SpurError(f"the record holds {len(t)} samples, fewer than the {MIN_SAMPLES} needed")

    index = np.arange(len(t)) - (len(t) - 1) / 2
    slope, intercept = np.polyfit(index, phase, 1)
    window = np.hanning(len(t))
    return step, (phase - slope * index - intercept) * window, window.sum()


def _check_resolved(frequency, step, count, what):
    duration = step * count
    rate = 1 / step
    if frequency * duration < MIN_PERIODS * (1 - 1e-9):
        raise SpurError(f"the record of {duration * 1e6:.6g} us is too short for {what} at {frequency / 1e3:.6g} kHz "
                        f"and the noise floor about it: it holds {frequency * duration:.3g} periods, at least "
                        f"{MIN_PERIODS} are needed ({MIN_PERIODS / frequency * 1e6:.6g} us)")
    if frequency > (rate / 2 - MIN_PERIODS / duration) * (1 + 1e-9):
        raise SpurError(f"{what} at {frequency / 1e6:.6g} MHz is too close to the Nyquist frequency of "
                        f"{rate / 2e6:.6g} MHz for a rate of {rate / 1e6:.6g} MS/s")


def _amplitude(samples, step, frequency):
    """Peak amplitude of the windowed samples' component at frequency, before the window's gain is divided out."""
    phasor = np.exp(-2j * np.pi * frequency * step * np.arange(len(samples)))
    return 2 * abs(np.dot(samples, phasor))


def _peak(samples, step, low, high):
    """Frequency and amplitude of the largest line between low and high (Hz), on a fine grid with a parabolic step."""
    bin_width = 1 / (step * len(samples))
    trials = np.linspace(low, high, max(3, int(np.ceil((high - low) / bin_width * GRID)) + 1))
    index = np.arange(len(samples))
    turned = samples * np.exp(-2j * np.pi * low * step * index)
    turn = np.exp(-2j * np.pi * (trials[1] - trials[0]) * step * index)
    levels = np.empty(len(trials))
    for number in range(len(trials)):
        levels[number] = 2 * abs(turned.sum())
        turned *= turn

    best = int(np.argmax(levels))
    if 0 < best < len(trials) - 1:
        before, at, after = np.log(levels[best - 1:best + 2] + 1e-300)
        curvature = before - 2 * at + after
        if curvature < 0:
            refined = trials[best] + 0.5 * (before - after) / curvature * (trials[1] - trials[0])
            level = _amplitude(samples, step, refined)
            if level > levels[best]:
                return refined, level
    return trials[best], levels[best]


def _dbc(amplitude, window_sum, divide):
    # A phase tone of peak p gives sidebands of p/2 against the carrier (narrow-band, p << 1), and the divider
    # divides the phase by its ratio before the quadrature outputs.
    return float(20 * np.log10(amplitude / window_sum / (2 * divide)))


def _floor(samples, step, frequency):
    """Mean noise amplitude of one bin about frequency (Hz), from the bins beside it, before the window's gain."""
    centre = int(round(frequency * step * len(samples)))
    return float(_floors(np.abs(np.fft.rfft(samples)) ** 2, np.array([centre]), step)[0])


def _floors(power, centres, step):
    """_floor for each bin of centres, from the bin powers of the windowed record."""
    count = 2 * (len(power) - 1)
    distance = np.arange(FLOOR_GAP, FLOOR_GAP + FLOOR_BINS)
    bins = np.concatenate([centres[:, None] - distance, centres[:, None] + distance], axis=1)
    if bins.min() < 1 or bins.max() > len(power) - 2:
        where = centres[np.argmax((bins < 1).any(axis=1) | (bins > len(power) - 2).any(axis=1))]
        raise SpurError(f"the record of {count * step * 1e6:.6g} us is too short to give a noise floor about "
                        f"{where / (count * step) / 1e3:.6g} kHz: bins {bins.min()} to {bins.max()} are needed, and "
                        f"it has 1 to {len(power) - 2}")
    kept = np.sort(power[bins], axis=1)[:, :int(FLOOR_KEPT * bins.shape[1])]
    edge = -np.log(1 - FLOOR_KEPT)
    return 2 * np.sqrt(kept.mean(axis=1) / (1 - edge * (1 - FLOOR_KEPT) / FLOOR_KEPT))


def _line(samples, step, window_sum, frequency, amplitude, divide, margin=RESOLVED_DB):
    floor = _floor(samples, step, frequency)
    if amplitude <= 0 or floor <= 0:
        raise SpurError(f"no line at all near {frequency / 1e3:.6g} kHz (the record is flat)")
    level, floor_dbc = _dbc(amplitude, window_sum, divide), _dbc(floor, window_sum, divide)
    if level < floor_dbc + margin:
        return Line(floor_dbc + margin, float(frequency), floor_dbc, True)
    return Line(level, float(frequency), floor_dbc, False)


def describe(found, digits=2):
    """A line as the benches print it: the level, or '< level' for a bound, and the floor beside it."""
    level = f"{'< ' if found.bound else ''}{found.dbc:.{digits}f}"
    return f"{level} dBc, floor {found.floor_dbc:.{digits}f} dBc a bin"


def line(t, phase, fcw, f_ref=100e6, divide=2):
    """The fundamental fractional spur of channel fcw, read within half a bin of its offset, with its floor."""
    expected = offset(fcw, f_ref)
    if expected == 0:
        raise SpurError(f"FCW = {fcw!r} is an integer channel, which has no fractional spur")
    step, samples, window_sum = _prepared(t, phase)
    _check_resolved(expected, step, len(samples), "the spur")

    bin_width = 1 / (step * len(samples))
    frequency, amplitude = _peak(samples, step, expected - SEARCH_BINS * bin_width, expected + SEARCH_BINS * bin_width)
    return _line(samples, step, window_sum, frequency, amplitude, divide)


def largest(t, phase, f_ref=100e6, divide=2, f_min=None, f_max=None, spacing=None):
    """The largest line from f_min to f_max (Hz).

    By default the band runs from MIN_PERIODS bins above DC to f_ref/2. A band reaching closer to DC is refused,
    because there the removed trend and the window's main lobe take part of a line with them.

    With spacing (Hz), only its multiples are read, each as a line with its own floor, and the record must hold a
    whole number of periods of spacing. A MASH on a channel whose FCW/2 has a fraction of D = 2^k repeats every D
    cycles, so all its lines fall on multiples of f_ref / D. Without spacing every bin is searched, and since noise
    alone has its largest bin of n about ln n times the mean power above the floor (11 dB for 400,000 bins), a line
    must stand that much more above its floor to count as resolved, and a bound adds it as well.
    """
    step, samples, window_sum = _prepared(t, phase)
    count = len(samples)
    duration = step * count
    low = MIN_PERIODS / duration if f_min is None else float(f_min)
    high = min(f_ref / 2, 1 / (2 * step) - MIN_PERIODS / duration) if f_max is None else float(f_max)
    if not low < high:
        raise SpurError(f"the band from {low / 1e3:.6g} kHz to {high / 1e3:.6g} kHz is empty")
    _check_resolved(low, step, count, "the band's lower edge")
    _check_resolved(high, step, count, "the band's upper edge")
    power = np.abs(np.fft.rfft(samples)) ** 2

    if spacing is not None:
        periods = float(spacing) * duration
        if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
            raise SpurError(f"the record of {duration * 1e6:.6g} us holds {periods:.6g} periods of the line spacing "
                            f"of {spacing / 1e3:.6g} kHz, not a whole number")
        multiples = np.arange(int(np.ceil(low / spacing - 1e-9)), int(np.floor(high / spacing + 1e-9)) + 1)
        if len(multiples) == 0:
            raise SpurError(f"the band from {low / 1e3:.6g} kHz to {high / 1e3:.6g} kHz holds no multiple of "
                            f"{spacing / 1e3:.6g} kHz")
        centres = multiples * int(round(periods))
        levels = 2 * np.sqrt(power[centres])
        floors = _floors(power, centres, step)
        found = [Line(_dbc(level, window_sum, divide), float(k * spacing), _dbc(floor, window_sum, divide), False)
                 for k, level, floor in zip(multiples, levels, floors)]
        found = [one if one.dbc >= one.floor_dbc + RESOLVED_DB
                 else Line(one.floor_dbc + RESOLVED_DB, one.offset_hz, one.floor_dbc, True) for one in found]
        return max(found, key=lambda one: one.dbc)

    # Coarse search on the FFT, then the fine grid about its best bin
    spectrum = np.sqrt(power)
    frequencies = np.fft.rfftfreq(count, step)
    inside = np.nonzero((frequencies >= low) & (frequencies <= high))[0]
    if len(inside) == 0:
        raise SpurError(f"the band from {low / 1e3:.6g} kHz to {high / 1e3:.6g} kHz holds no bin")
    centre = frequencies[inside[np.argmax(spectrum[inside])]]
    bin_width = 1 / duration
    frequency, amplitude = _peak(samples, step, max(low, centre - bin_width), min(high, centre + bin_width))
    chance = 10 * np.log10(max(1.0, np.log(len(inside))))
    return _line(samples, step, window_sum, frequency, amplitude, divide, RESOLVED_DB + chance)


def spacing(fcw, f_ref=100e6):
    """Spacing (Hz) of the lines of a MASH on FCW/2, f_ref over the denominator of FCW/2's fraction."""
    half = Fraction(fcw).limit_denominator(1 << 24) / 2
    return float(f_ref / (half - math.floor(half)).denominator)
