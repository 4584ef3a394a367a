"""Sweep figures"""

import math

import pytest

from measure.law import (HELD_LEVELS_DBFS, SWEEP_LEVELS_DBFS, LawError, codes_at_end, conformance_db, drift_per_c, fit_line, held_line,
                         min_step_mv, reversals, summary, supply_shift_db)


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


# each half of the range against 27 C; the steeper half wins whichever it is and in either order
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("cold, hot, worst", [(-80.94, -79.42, 0.02), (-80.47, -78.84, 0.02), (-80.47, -81.74, -0.03)])
def test_drift_halves(order, cold, hot, worst):
    items = [(-20, cold), (27, -80.0), (85, hot)][::order]
    spans, steepest = drift_per_c(dict(items))
    assert [span for span, _ in spans] == [(-20.0, 27.0), (27.0, 85.0)]
    assert spans[0][1] == pytest.approx((-80.0 - cold) / 47)
    assert spans[1][1] == pytest.approx((hot + 80.0) / 58)
    assert steepest == pytest.approx(worst)


# every span ends at 27 C, not at its neighbour
def test_drift_against_reference_only():
    spans, steepest = drift_per_c({-20: -80.47, 0: -79.0, 27: -80.0, 85: -80.58})
    assert dict(spans) == pytest.approx({(-20.0, 27.0): 0.01, (0.0, 27.0): -1.0 / 27, (27.0, 85.0): -0.01})
    assert steepest == pytest.approx(-1.0 / 27)


@pytest.mark.parametrize("intercepts", [
    {27: -80.0},
    {-20: -80.0, 85: -81.05},
    {27: -80.0, 85: math.nan},
    {27: None, 85: -80.0},
    {27: -80.0, "hot": -80.0},
    {27: -80.0, "27": -80.1, 85: -80.0},
    {},
])
def test_drift_garbled_fails(intercepts):
    with pytest.raises(LawError):
        drift_per_c(intercepts)


# held line over five levels: 10 mV/dB through -80 dBFS, moved 1.5 dB up, or at twice the slope
def held(slope=0.010, zero=-80.0):
    return list(HELD_LEVELS_DBFS), [line(level, slope, zero) for level in HELD_LEVELS_DBFS]


def test_held_levels():
    assert HELD_LEVELS_DBFS == (-60.0, -45.0, -30.0, -15.0, 0.0)


@pytest.mark.parametrize("slope, zero", [(0.010, -80.0), (0.010, -78.5), (0.010, -81.5), (0.020, -80.0)])
def test_held_line_known(slope, zero):
    figures = held_line(*held(slope, zero))
    assert figures["slope_mv_db"] == pytest.approx(slope * 1e3)
    assert figures["intercept_dbfs"] == pytest.approx(zero)
    assert figures["intercept_error_db"] == pytest.approx(zero + 80.0)


# 10 mV more at 0 dBFS: mean of the five levels -30 dBFS, their spread 2250 dB squared
def test_held_line_is_fitted():
    levels, volts = held()
    volts[-1] += 0.010
    figures = held_line(levels, volts)
    slope = 0.010 + 0.010 * 30 / 2250
    assert figures["slope_mv_db"] == pytest.approx(slope * 1e3)
    assert figures["intercept_error_db"] == pytest.approx(-30 - 0.502 / slope + 80)
    assert 0.45 < figures["intercept_error_db"] < 0.47


def test_held_line_rejects_other_grids():
    levels, volts = held()
    with pytest.raises(LawError):
        held_line(levels[:-1], volts[:-1])
    with pytest.raises(LawError):
        held_line(*sweep())


@pytest.mark.parametrize("bad", [math.nan, None, "high"])
def test_held_line_garbled_fails(bad):
    levels, volts = held()
    volts[2] = bad
    with pytest.raises((LawError, TypeError, ValueError)):
        held_line(levels, volts)


# fitted zero at 1.32 V less that at 1.08 V, either way round
def test_supply_shift_known():
    zeros = {(1.08, -20): -80.3, (1.32, -20): -79.9, (1.08, 85): -79.0, (1.32, 85): -79.7, (1.2, 27): -80.0}
    shifts = supply_shift_db(zeros, 1.08, 1.32, [-20, 85])
    assert shifts == pytest.approx({-20.0: 0.4, 85.0: -0.7})


@pytest.mark.parametrize("zeros, low, high, temps", [
    ({(1.08, -20): -80.3}, 1.08, 1.32, [-20]),
    ({(1.08, -20): -80.3, (1.32, -20): math.nan}, 1.08, 1.32, [-20]),
    ({(1.08, -20): -80.3, (1.32, -20): None}, 1.08, 1.32, [-20]),
    ({(1.08, -20): -80.3, (1.32, -20): -79.9}, 1.08, 1.32, []),
    ({(1.08, -20): -80.3, (1.32, -20): -79.9}, 1.32, 1.08, [-20]),
    ({(1.08, -20): -80.3, (1.32, -20): -79.9}, 1.08, 1.32, [-20, 27]),
])
def test_supply_shift_garbled_fails(zeros, low, high, temps):
    with pytest.raises(LawError):
        supply_shift_db(zeros, low, high, temps)


@pytest.mark.parametrize("slope_code, intercept_code, count", [
    (8, 16, 0), (1, 30, 0), (0, 16, 1), (15, 16, 1), (8, 0, 1), (8, 31, 1), (0, 31, 2), (15, 0, 2),
])
def test_codes_at_end(slope_code, intercept_code, count):
    assert codes_at_end(slope_code, intercept_code) == count


@pytest.mark.parametrize("slope_code, intercept_code", [(-1, 16), (16, 16), (8, 32), (8, -1), (None, 16), (8.0, 16), (True, 16), (8, "16")])
def test_codes_at_end_garbled_fails(slope_code, intercept_code):
    with pytest.raises(LawError):
        codes_at_end(slope_code, intercept_code)


# held conditions: the three corners' own rows, and the default for a crossing
def test_held_conditions_table():
    from benches.law import held_conditions

    typical = held_conditions("typical", 1.2)
    assert len(typical) == 9 and len(set(typical)) == 9
    assert {(vdd, temp) for vdd in (1.08, 1.32) for temp in (-20, 85)} <= set(typical)
    assert held_conditions("slow_cold", 1.08) == [(1.08, -20), (1.08, 27), (1.08, 85)]
    assert held_conditions("fast_hot", 1.32) == [(1.32, -20), (1.32, 27), (1.32, 85)]


@pytest.mark.parametrize("vdd, count", [(1.2, 7), (1.08, 5), (1.32, 5)])
def test_held_conditions_default(vdd, count):
    from benches.law import held_conditions

    conditions = held_conditions("held_ss", vdd)
    assert len(conditions) == count and len(set(conditions)) == count
    assert {(supply, temp) for supply in (1.08, 1.32) for temp in (-20, 85)} <= set(conditions)
    assert {(vdd, temp) for temp in (-20, 27, 85)} <= set(conditions)
