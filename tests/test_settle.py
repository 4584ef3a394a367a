"""Settling measurement"""

import math

import pytest

from measure.settle import SettleError, read_columns, separate_runs, settling_time, steps, window_mean


def exponential(start_v, end_v, tau, t_step, stop, dt=10e-9, t0=0.0):
    times, volts, t = [], [], t0
    while t <= stop + 1e-15:
        volts.append(start_v if t < t_step else end_v + (start_v - end_v) * math.exp(-(t - t_step) / tau))
        times.append(t)
        t += dt
    return times, volts


def test_mean_of_a_ramp():
    assert window_mean([0, 1e-6], [0.0, 1.0], 0.0, 1e-6) == pytest.approx(0.5)
    assert window_mean([0, 1e-6, 2e-6], [0.0, 1.0, 1.0], 0.5e-6, 2e-6) == pytest.approx((0.375 + 1.0) / 1.5)


@pytest.mark.parametrize("start_v, end_v", [(0.4, 0.6), (0.6, 0.4)])
def test_known_time_constant(start_v, end_v):
    tau = 3e-6
    times, volts = exponential(start_v, end_v, tau, 10e-6, 210e-6)
    time, final = settling_time(times, volts, 10e-6, 210e-6, 0.010)
    assert final == pytest.approx(end_v, abs=1e-6)
    assert time == pytest.approx(tau * math.log(0.2 / 0.010), rel=0.01)


# a slow tail read against a final taken too early looks settled; a long hold shows it
def test_slow_tail_is_seen():
    tau = 15e-6
    times, volts = exponential(0.4, 0.6, tau, 0.0, 200e-6)
    early, _ = settling_time(times, volts, 0.0, 25e-6, 0.010)
    late, _ = settling_time(times, volts, 0.0, 200e-6, 0.010)
    assert late == pytest.approx(tau * math.log(20), rel=0.01)
    assert early < 20e-6 < late


@pytest.mark.parametrize("order", [1, -1])
def test_each_step_and_law(order):
    first = exponential(0.4, 0.6, 2e-6, 10e-6, 110e-6)
    second = exponential(0.6, 0.4, 5e-6, 110e-6, 210e-6, t0=first[0][-1] + 10e-9)
    times, volts = first[0] + second[0], first[1] + second[1]
    plan = [("up", 10e-6, 110e-6, -40.0, -20.0), ("down", 110e-6, 210e-6, -20.0, -40.0)][::order]
    results, volts_per_db = steps(times, volts, plan)
    assert volts_per_db == pytest.approx(0.010, rel=1e-3)
    found = {name: time for name, time, _ in results}
    assert found["up"] == pytest.approx(2e-6 * math.log(0.2 / 0.010), rel=0.01)
    assert found["down"] == pytest.approx(5e-6 * math.log(0.2 / 0.010), rel=0.01)


def test_window_outside_run_fails():
    times, volts = exponential(0.4, 0.6, 2e-6, 10e-6, 50e-6)
    with pytest.raises(SettleError):
        settling_time(times, volts, 10e-6, 60e-6, 0.01)


def test_falling_law_fails():
    times, volts = exponential(0.6, 0.4, 2e-6, 10e-6, 110e-6)
    with pytest.raises(SettleError):
        steps(times, volts, [("a", 0.0, 9e-6, -20.0, -40.0), ("b", 10e-6, 110e-6, -40.0, -20.0)])


@pytest.mark.parametrize("text", ["", "0 0.4\n1e-6 nan\n", "0 0.4\n1e-6\n", "0 0.4\nx y\n", "1e-6 0.4\n0 0.5\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "rssi.txt"
    path.write_text(text)
    with pytest.raises(SettleError):
        read_columns(path)


# up and down as two runs, each with its own hold before the step
@pytest.mark.parametrize("order", [1, -1])
def test_separate_runs(order):
    up = exponential(0.5, 0.7, 2e-6, 20e-6, 220e-6)
    down = exponential(0.7, 0.5, 6e-6, 20e-6, 220e-6)
    runs = [("up", *up, 20e-6, 220e-6, -20.0, 0.0), ("down", *down, 20e-6, 220e-6, 0.0, -20.0)][::order]
    results, volts_per_db = separate_runs(runs)
    assert volts_per_db == pytest.approx(0.010, rel=1e-3)
    found = {name: time for name, time, _ in results}
    assert found["up"] == pytest.approx(2e-6 * math.log(0.2 / 0.010), rel=0.01)
    assert found["down"] == pytest.approx(6e-6 * math.log(0.2 / 0.010), rel=0.01)


# the levels given the wrong way round make the output fall with level
def test_separate_runs_swapped_levels_fail():
    up = exponential(0.5, 0.7, 2e-6, 20e-6, 220e-6)
    down = exponential(0.7, 0.5, 6e-6, 20e-6, 220e-6)
    with pytest.raises(SettleError):
        separate_runs([("up", *up, 20e-6, 220e-6, 0.0, -20.0), ("down", *down, 20e-6, 220e-6, -20.0, 0.0)])


def test_separate_runs_same_level_fails():
    up = exponential(0.5, 0.7, 2e-6, 20e-6, 220e-6)
    with pytest.raises(SettleError):
        separate_runs([("up", *up, 20e-6, 220e-6, -20.0, 0.0), ("again", *up, 20e-6, 220e-6, -20.0, 0.0)])


def test_separate_runs_short_waveform_fails():
    up = exponential(0.5, 0.7, 2e-6, 20e-6, 120e-6)
    down = exponential(0.7, 0.5, 6e-6, 20e-6, 220e-6)
    with pytest.raises(SettleError):
        separate_runs([("up", *up, 20e-6, 220e-6, -20.0, 0.0), ("down", *down, 20e-6, 220e-6, 0.0, -20.0)])
