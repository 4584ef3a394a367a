"""Sweep figures"""

import math

import pytest

from measure.law import SWEEP_LEVELS_DBFS, LawError, conformance_db, fit_line, min_step_mv, reversals, summary


def line(level, slope=0.010, zero=-80.0):
    return slope * (level - zero)


def sweep(bumps=None):
    bumps = bumps or {}
    return list(SWEEP_LEVELS_DBFS), [line(level) + bumps.get(level, 0.0) for level in SWEEP_LEVELS_DBFS]


def test_grid_is_200uv_to_200mv_in_3db():
    assert len(SWEEP_LEVELS_DBFS) == 21
    assert SWEEP_LEVELS_DBFS[0] == -60.0 and SWEEP_LEVELS_DBFS[-1] == 0.0
    assert 0.2 * 10 ** (SWEEP_LEVELS_DBFS[0] / 20) == pytest.approx(200e-6)


def test_straight_line():
    figures = summary(*sweep())
    assert figures["slope_mv_db"] == pytest.approx(10.0, abs=1e-9)
    assert figures["intercept_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["conformance_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["min_step_mv"] == pytest.approx(30.0, abs=1e-9)


# one reading 5 mV (0.5 dB) high: the fit takes a little of it up
def test_known_bump():
    levels, volts = sweep({-30.0: 0.005})
    worst, where = conformance_db(levels, volts)
    assert where == -30.0
    assert 0.45 < worst < 0.5
    slope, intercept = fit_line(levels, volts)
    assert slope == pytest.approx(0.010, rel=0.01)
    assert intercept == pytest.approx(-80.0, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    small, large = (-54.0, 0.003), (-12.0, -0.006)
    first, second = (small, large)[::order]
    levels, volts = sweep(dict([first, second]))
    assert conformance_db(levels[::order], volts[::order])[1] == -12.0
    levels, volts = sweep({-54.0: -0.006, -12.0: 0.003})
    assert conformance_db(levels[::order], volts[::order])[1] == -54.0


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_step(order):
    levels, volts = sweep({-30.0: -0.025, -9.0: -0.012})
    step, where = min_step_mv(levels[::order], volts[::order])
    assert step == pytest.approx(5.0)
    assert where == -33.0


def test_falling_step_is_negative():
    levels, volts = sweep({-30.0: -0.040})
    assert min_step_mv(levels, volts)[0] == pytest.approx(-10.0)


def test_missing_level_fails():
    levels, volts = sweep()
    with pytest.raises(LawError):
        summary(levels[:5] + levels[6:], volts[:5] + volts[6:])


@pytest.mark.parametrize("bad", [math.nan, None, math.inf])
def test_garbled_reading_fails(bad):
    levels, volts = sweep()
    volts[7] = bad
    with pytest.raises(LawError):
        summary(levels, volts)


def test_falling_law_fails():
    levels, volts = sweep()
    with pytest.raises(LawError):
        fit_line(levels, [-value for value in volts])


def test_length_mismatch_fails():
    levels, volts = sweep()
    with pytest.raises(LawError):
        summary(levels, volts[:-1])


@pytest.mark.parametrize("values, count", [
    ([1.0, 2.0, 3.0], 0),
    ([3.0, 2.0, 1.0], 2),
    ([1.0, 1.0, 2.0], 1),
    ([1.0, 3.0, 2.0, 4.0], 1),
])
def test_reversals(values, count):
    assert reversals(values) == count


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], [None, 1.0]])
def test_reversals_garbled(values):
    with pytest.raises((LawError, TypeError)):
        reversals(values)


# intercept moving 1.05 dB from -20 to 85 C is 0.01 dB/C; the steeper span wins in either order
@pytest.mark.parametrize("order", [1, -1])
def test_drift_known_answer(order):
    from measure.law import drift_per_c

    items = [(-20, -80.0), (27, -79.8), (85, -78.95)][::order]
    spans, worst = drift_per_c(dict(items))
    assert [span for span, _ in spans] == [(-20.0, 27.0), (27.0, 85.0)]
    assert spans[0][1] == pytest.approx(0.2 / 47)
    assert spans[1][1] == pytest.approx(0.85 / 58)
    assert worst == pytest.approx(0.85 / 58)


def test_drift_sign_follows_temperature():
    from measure.law import drift_per_c

    _, worst = drift_per_c({85: -81.05, -20: -80.0})
    assert worst == pytest.approx(-0.01)


@pytest.mark.parametrize("intercepts", [{27: -80.0}, {27: -80.0, 85: math.nan}, {27: None, 85: -80.0}, {}])
def test_drift_garbled_fails(intercepts):
    from measure.law import drift_per_c

    with pytest.raises((LawError, TypeError)):
        drift_per_c(intercepts)
