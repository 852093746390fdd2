import numpy as np

BANDS = 32
SWEEP_VINT = (0.45, 0.9, 1.35)
PRESET_VINT = 0.9
VPROP_LOCK = 0.9
COLUMNS = ("run", "band", "vint", "vprop", "freq")


class BandTableError(Exception):
    """An oscillator table that can't give the band figures."""


def read_table(path):
    """Rows of (band, vint, vprop, freq) from the oscillator bench's table."""
    try:
        with open(path) as table:
            lines = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise BandTableError(f"can't read the oscillator table {path}: {error.strerror}") from None
    if not lines:
        raise BandTableError(f"the oscillator table {path} is empty")
    if tuple(lines[0]) != COLUMNS:
        raise BandTableError(f"the oscillator table {path} starts with {' '.join(lines[0])!r}, "
                             f"not {' '.join(COLUMNS)!r}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise BandTableError(f"line {number} of {path} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BandTableError(f"line {number} of {path} is not numeric: {' '.join(fields)}") from None
        if not all(np.isfinite(values)):
            raise BandTableError(f"line {number} of {path} holds a value that is not finite")
        rows.append(values[1:])
    rows = np.array(rows, dtype=float).reshape(-1, 4)

    bands = rows[:, 0]
    if np.any(bands != np.round(bands)) or np.any((bands < 0) | (bands >= BANDS)):
        raise BandTableError(f"{path} holds a band outside 0 to {BANDS - 1}")
    if np.any(rows[:, 3] <= 0):
        raise BandTableError(f"{path} holds a frequency that is not positive, so an oscillator did not start")
    return rows


def _near(values, target):
    return np.isclose(values, target, rtol=0, atol=1e-6)


def sweep_grid(rows):
    """Frequency at every band (rows) and sweep voltage (columns, SWEEP_VINT order) at V_prop = 0.9 V."""
    grid = np.full((BANDS, len(SWEEP_VINT)), np.nan)
    at_lock = _near(rows[:, 2], VPROP_LOCK)
    for column, vint in enumerate(SWEEP_VINT):
        for band in range(BANDS):
            found = rows[at_lock & _near(rows[:, 1], vint) & (rows[:, 0] == band), 3]
            if len(found) != 1:
                raise BandTableError(f"the table holds {len(found)} runs for band {band} at V_int = {vint} V, "
                                     f"not one")
            grid[band, column] = found[0]
    return grid


def _slope(volts, freqs, name):
    if len(volts) < 2 or np.ptp(volts) == 0:
        raise BandTableError(f"the table holds no steps of {name} for the gain")
    return np.polyfit(volts, freqs, 1)[0]


def gains(rows):
    """K_vi and K_vp (Hz/V) from the small steps around the preset, and the band they were taken at."""
    sweep = np.zeros(len(rows), dtype=bool)
    for vint in SWEEP_VINT:
        sweep |= _near(rows[:, 1], vint) & _near(rows[:, 2], VPROP_LOCK)
    steps = rows[~sweep]
    if len(steps) == 0:
        raise BandTableError("the table holds no gain steps")
    bands = np.unique(steps[:, 0])
    if len(bands) != 1:
        raise BandTableError(f"the gain steps are spread over bands {bands.astype(int).tolist()}")
    band = int(bands[0])

    here = rows[rows[:, 0] == band]
    centre = here[_near(here[:, 1], PRESET_VINT) & _near(here[:, 2], VPROP_LOCK)]
    vint_steps = here[_near(here[:, 2], VPROP_LOCK) & (np.abs(here[:, 1] - PRESET_VINT) < 0.2)]
    vprop_steps = np.vstack([centre, here[_near(here[:, 1], PRESET_VINT) & ~_near(here[:, 2], VPROP_LOCK)]])
    kvi = _slope(vint_steps[:, 1], vint_steps[:, 3], "V_int")
    kvp = _slope(vprop_steps[:, 2], vprop_steps[:, 3], "V_prop")
    return kvi, kvp, band


def overlaps(grid):
    """Overlap of band k+1 over band k, as a share of the step between them at the preset (k = 0 to 30)."""
    low, preset, high = grid[:, 0], grid[:, 1], grid[:, 2]
    step = preset[:-1] - preset[1:]
    return (high[1:] - low[:-1]) / step


def reaches(grid):
    """Reach of each band above and below the preset, each as a share of the step to the neighbour that way."""
    low, preset, high = grid[:, 0], grid[:, 1], grid[:, 2]
    step = preset[:-1] - preset[1:]
    step_up = np.concatenate([step[:1], step])
    step_down = np.concatenate([step, step[-1:]])
    return (high - preset) / step_up, (preset - low) / step_down


def figures(rows):
    grid = sweep_grid(rows)
    kvi, kvp, band = gains(rows)
    up, down = reaches(grid)
    return {
        "f_low_ghz": grid.min() / 1e9,
        "f_high_ghz": grid.max() / 1e9,
        "overlap_min": overlaps(grid).min(),
        "reach_min": min(up.min(), down.min()),
        "kvi_mhz_v": kvi / 1e6,
        "kvp_mhz_v": kvp / 1e6,
        "gain_band": band,
        "step_pct": 100 * np.mean((grid[:-1, 1] - grid[1:, 1]) / grid[1:, 1]),
    }


def preset(grid, f_target):
    """Band and V_int that put the tank at f_target, from the sweep (quadratic through the three voltages)."""
    band = int(np.argmin(np.abs(grid[:, 1] - f_target)))
    low, preset_freq, high = grid[band]
    if not min(low, high) <= f_target <= max(low, high):
        raise BandTableError(f"band {band} does not reach {f_target / 1e9:.6f} GHz")
    fit = np.polyfit(SWEEP_VINT, grid[band], 2)
    fit[-1] -= f_target
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12
             and SWEEP_VINT[0] - 1e-9 <= root.real <= SWEEP_VINT[-1] + 1e-9]
    if not roots:
        raise BandTableError(f"no V_int in band {band} gives {f_target / 1e9:.6f} GHz")
    return band, min(roots, key=lambda root: abs(root - PRESET_VINT))
