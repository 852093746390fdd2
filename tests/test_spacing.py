import numpy as np
import pytest

from nukspur import spacing
from nukspur.spacing import SpacingError
from nukspur.waves import WaveError

VDD = 1.8
PERIOD = 1 / 2.35e9
RISE = 30e-12  # 10 to 90 %
TAU = RISE / (2 * np.arctanh(0.8))
SPINE_DELAY = 7e-12  # per lane, common to its four phases


def columns(lanes, cycles=24, step=2e-12, seed=3, period=PERIOD):
    """Time and {column: wave} of lanes given as {lane: {"offset": {phase: ps}, "duty": {phase: fraction}}}.

    Every edge is a tanh of 30 ps 10-90 % rise that crosses vdd/2 exactly at its time, and the time step varies
    by up to 40 % around step, as in an ngspice run.
    """
    steps = step * np.random.default_rng(seed).uniform(0.6, 1.4, int(1.2 * (cycles + 1) * period / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= (cycles + 1) * period]
    waves = {}
    for lane, errors in lanes.items():
        for number, phase in enumerate(spacing.PHASES):
            offset = errors.get("offset", {}).get(phase, 0.0) * 1e-12
            duty = errors.get("duty", {}).get(phase, 0.5)
            rising = (np.arange(-1, cycles + 2) + number / 4) * period + SPINE_DELAY * (lane + 1) + offset
            waves[f"l{lane}_{phase}"] = square(time, rising, rising + duty * period)
    return time, waves


def square(time, rising, falling):
    """Logic wave from paired rising and falling edge times."""
    up = np.tanh((time[:, None] - rising[None, :]) / TAU).sum(axis=1)
    down = np.tanh((time[:, None] - falling[None, :]) / TAU).sum(axis=1)
    return VDD / 2 * (up - down)


def write(path, time, waves, order=None):
    names = list(waves) if order is None else order
    data = np.column_stack([time] + [waves[name] for name in names])
    np.savetxt(path, data, fmt="% .9e", header=" ".join(["time", *names]), comments="")
    return path


def lane_columns(order, phases=spacing.PHASES):
    return [f"l{lane}_{phase}" for lane in order for phase in phases]


UNEQUAL = {
    0: {},
    1: {"offset": {"i": 0.7}},
    2: {"offset": {"q": 2.0}},
    3: {"offset": {"ib": -1.2}},
}
# I late by 0.7 ps reads as the other three phases early by 0.7 ps.
UNEQUAL_READ = {0: 0.0, 1: 0.7, 2: 2.0, 3: 1.2}


# SPACING

@pytest.mark.parametrize("order", [lane_columns((0, 1, 2, 3)), lane_columns((3, 1, 0, 2), ("qb", "ib", "q", "i"))])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_lanes_in_both_orders(tmp_path, order, reverse):
    given = {lane: UNEQUAL[3 - lane if reverse else lane] for lane in range(4)}
    expected = {lane: UNEQUAL_READ[3 - lane if reverse else lane] for lane in range(4)}
    time, waves = columns(given)
    path = write(tmp_path / "quad.txt", time, waves, order)

    figures = spacing.measure(path, skip_cycles=1)
    assert list(figures) == [0, 1, 2, 3]
    for lane, figure in figures.items():
        assert figure.spacing_err_ps == pytest.approx(expected[lane], abs=0.05), lane
        assert figure.duty_err_pct < 0.05
        assert figure.period_ps == pytest.approx(PERIOD * 1e12, abs=0.05)
    found = spacing.worst(figures)
    assert found["spacing_err_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["spacing_lane"] == (1 if reverse else 2)
    late = figures[1 if reverse else 2].offset_ps
    early = figures[0 if reverse else 3].offset_ps
    assert late["q"] == pytest.approx(2.0, abs=0.05)
    assert early["ib"] == pytest.approx(-1.2, abs=0.05)
    assert early["q"] == pytest.approx(0.0, abs=0.05)


def test_coarse_time_step(tmp_path):
    time, waves = columns(UNEQUAL, step=5e-12)
    figures = spacing.measure(write(tmp_path / "quad.txt", time, waves), skip_cycles=1)
    for lane, figure in figures.items():
        assert figure.spacing_err_ps == pytest.approx(UNEQUAL_READ[lane], abs=0.05), lane


def swept(count, cycles):
    """Time at which a clock whose period grows by 1 % over cycles has run count periods."""
    return count * PERIOD * (1 + 0.005 * count / cycles)


def test_slow_wander_stays_out_of_the_spacing():
    """A period that drifts by 1 % over the window is wander, not spacing."""
    cycles = 30
    time = np.arange(0, (cycles + 1) * PERIOD, 2e-12)
    waves = []
    for number in range(4):
        # Edges where a slowly swept phase passes each quarter, and half a period later.
        count = np.arange(-1, cycles + 2) + number / 4
        waves.append(square(time, swept(count, cycles), swept(count + 0.5, cycles)))
    figure = spacing.lane_figures(time, waves, VDD / 2, skip_cycles=1)
    assert figure.spacing_err_ps < 0.05
    assert figure.duty_err_pct < 0.05


# DUTY

def test_known_duty_error(tmp_path):
    lanes = {0: {}, 1: {"duty": {"qb": 0.513}}, 2: {"duty": {"i": 0.489}}, 3: {"offset": {"q": 0.5}}}
    time, waves = columns(lanes)
    figures = spacing.measure(write(tmp_path / "quad.txt", time, waves), skip_cycles=1)
    assert figures[1].duty_err_pct == pytest.approx(1.3, abs=0.05)
    assert figures[1].duty_pct["qb"] == pytest.approx(51.3, abs=0.05)
    assert figures[2].duty_err_pct == pytest.approx(1.1, abs=0.05)
    assert figures[2].duty_pct["i"] == pytest.approx(48.9, abs=0.05)
    assert figures[0].duty_err_pct < 0.05
    assert figures[3].duty_err_pct < 0.05
    assert figures[3].spacing_err_ps == pytest.approx(0.5, abs=0.05)
    assert figures[1].spacing_err_ps < 0.05
    found = spacing.worst(figures)
    assert (found["duty_lane"], found["duty_err_pct"]) == (1, pytest.approx(1.3, abs=0.05))


# WINDOW

def test_start_up_cycles_are_left_out(tmp_path):
    time, waves = columns({0: {}, 1: {}})
    # Q of lane 1 settles after its third cycle.
    bad = time < 3 * PERIOD
    waves["l1_q"][bad] = np.interp(time[bad] - 20e-12, time, waves["l1_q"])
    path = write(tmp_path / "quad.txt", time, waves)
    lanes = spacing.default_lanes(2)

    assert spacing.measure(path, lanes)[1].spacing_err_ps == pytest.approx(20.0, abs=0.1)
    skipped = spacing.measure(path, lanes, skip_cycles=3)
    started = spacing.measure(path, lanes, start=3 * PERIOD)
    assert skipped[1].spacing_err_ps < 0.05
    assert skipped[1].cycles == started[1].cycles == 25 - 3 - 2
    assert started[1].spacing_err_ps == skipped[1].spacing_err_ps


def test_too_few_edges_in_the_window(tmp_path):
    time, waves = columns({0: {}}, cycles=12)
    path = write(tmp_path / "quad.txt", time, waves)
    assert spacing.measure(path, spacing.default_lanes(1), skip_cycles=3)[0].cycles == spacing.MIN_CYCLES
    with pytest.raises(SpacingError, match="lane 0: 9 I rising edges in the window"):
        spacing.measure(path, spacing.default_lanes(1), skip_cycles=4)


# BAD TABLES

def test_missing_column(tmp_path):
    time, waves = columns(UNEQUAL)
    del waves["l2_qb"]
    path = write(tmp_path / "quad.txt", time, waves)
    with pytest.raises(WaveError, match="no column l2_qb"):
        spacing.measure(path)
    with pytest.raises(WaveError, match="no column l0_qx"):
        spacing.measure(path, {0: ("l0_i", "l0_q", "l0_ib", "l0_qx")})


def test_truncated_column(tmp_path):
    time, waves = columns(UNEQUAL)
    path = write(tmp_path / "quad.txt", time, waves)
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="unparsed"):
        spacing.measure(path)


def test_value_not_finite(tmp_path):
    time, waves = columns(UNEQUAL)
    waves["l1_ib"][500] = np.nan
    with pytest.raises(WaveError, match="not finite"):
        spacing.measure(write(tmp_path / "quad.txt", time, waves))


def test_random_samples(tmp_path):
    time, waves = columns(UNEQUAL)
    waves["l3_q"] = np.random.default_rng(7).uniform(0.0, VDD, len(time))
    with pytest.raises(SpacingError, match="lane 3 Q"):
        spacing.measure(write(tmp_path / "quad.txt", time, waves))


def test_phase_missing_its_edges(tmp_path):
    time, waves = columns(UNEQUAL)
    waves["l2_qb"][time > 10 * PERIOD] = 0.0
    with pytest.raises(SpacingError, match="lane 2 QB: no rising edge within a period/8"):
        spacing.measure(write(tmp_path / "quad.txt", time, waves))


def test_flat_phase(tmp_path):
    time, waves = columns(UNEQUAL)
    waves["l1_i"][:] = VDD
    with pytest.raises(SpacingError, match="lane 1: 0 I rising edges"):
        spacing.measure(write(tmp_path / "quad.txt", time, waves))


def test_glitch_between_edges(tmp_path):
    time, waves = columns(UNEQUAL)
    # A 60 ps low pulse inside the high half of Ib's sixth cycle.
    middle = (5 + 0.5 + 0.25) * PERIOD + SPINE_DELAY
    waves["l0_ib"][np.abs(time - middle) < 30e-12] = 0.0
    with pytest.raises(SpacingError, match="lane 0 IB: an extra rising edge"):
        spacing.measure(write(tmp_path / "quad.txt", time, waves))


def test_period_that_jumps(tmp_path):
    lanes = {0: {}}
    time, waves = columns(lanes)
    # Every phase of lane 0 stretched by 15 % from the middle of the record on.
    later = time > 12 * PERIOD
    for name in waves:
        waves[name][later] = np.interp(12 * PERIOD + (time[later] - 12 * PERIOD) / 1.15, time, waves[name])
    with pytest.raises(SpacingError, match="lane 0 I: a period of .* beyond 5%"):
        spacing.measure(write(tmp_path / "quad.txt", time, waves), spacing.default_lanes(1))


def test_phases_swapped_in_the_mapping(tmp_path):
    time, waves = columns(UNEQUAL)
    path = write(tmp_path / "quad.txt", time, waves)
    with pytest.raises(SpacingError, match="lane 0 Q: no rising edge"):
        spacing.measure(path, {0: ("l0_i", "l0_qb", "l0_ib", "l0_q")})


# COMMAND LINE

def test_command_line(tmp_path, capsys):
    time, waves = columns(UNEQUAL)
    path = write(tmp_path / "quad.txt", time, waves, lane_columns((2, 0, 3, 1)))
    assert spacing.main([str(path), "--skip-cycles", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spacing_err_ps"]) == pytest.approx(2.0, abs=0.05)
    assert float(printed["duty_err_pct"]) < 0.05
    for lane, value in UNEQUAL_READ.items():
        assert float(printed[f"lane{lane}_spacing_err_ps"]) == pytest.approx(value, abs=0.05)

    assert spacing.main([str(path), "--lanes", "2", "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spacing_err_ps"]) == pytest.approx(0.7, abs=0.05)
    assert "lane2_spacing_err_ps" not in printed

    waves["l1_q"][:] = 0.0
    bad = write(tmp_path / "bad.txt", time, waves)
    assert spacing.main([str(bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("spacing: error: lane 1 Q") and captured.err.count("\n") == 1
    assert spacing.main([str(tmp_path / "absent.txt")]) == 1
    assert "No such file" in capsys.readouterr().err
