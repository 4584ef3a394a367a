"""Trim procedure"""

import math

import pytest

from trim import AIM_INTERCEPT_DBFS, CAL_LEVELS_DBFS, TrimError, line_through, trim
from trim.procedure import TAP_STEP_V, TARGET_INTERCEPT_DBFS, dac_factor


class LinearDevice:
    """Output that is a line in dBFS, whose slope follows the DAC and whose taps shift it."""

    def __init__(self, slope_mid, zero_dbfs, tap_step=TAP_STEP_V):
        self.slope_mid, self.zero_dbfs, self.tap_step = slope_mid, zero_dbfs, tap_step
        self.calls = []

    def slope(self, slope_code):
        return self.slope_mid * dac_factor(slope_code) / dac_factor(8)

    def volts(self, slope_code, intercept_code, level):
        return self.slope(slope_code) * (level - self.zero_dbfs) + (intercept_code - 16) * self.tap_step

    def __call__(self, slope_code, intercept_code):
        self.calls.append((slope_code, intercept_code))
        return {level: self.volts(slope_code, intercept_code, level) for level in CAL_LEVELS_DBFS}

    def intercept(self, slope_code, intercept_code):
        return self.zero_dbfs - (intercept_code - 16) * self.tap_step / self.slope(slope_code)


def quiet(*_):
    pass


# known device: needs slope code 5, and its zero sits 2.7 dB above the aim
def test_known_device_gives_known_codes():
    device = LinearDevice(0.010 * dac_factor(8) / dac_factor(5), -77.0)
    result = trim(device, log=quiet)
    assert result.slope_code == 5
    assert result.intercept_code == 16 + round(0.027 / TAP_STEP_V)
    assert result.untrimmed_slope_v_db == pytest.approx(device.slope(8), rel=1e-9)
    assert result.untrimmed_intercept_dbfs == pytest.approx(-77.0, abs=1e-9)
    assert abs(device.intercept(result.slope_code, result.intercept_code) - AIM_INTERCEPT_DBFS) < 0.5 * TAP_STEP_V / 0.010
    assert result.measurements == 3


# the aim lies above the target by a fraction of the taps' range, in the direction of the law's bow
def test_aim_above_target():
    assert 0 < AIM_INTERCEPT_DBFS - TARGET_INTERCEPT_DBFS < 1.0
    device = LinearDevice(0.010, TARGET_INTERCEPT_DBFS)
    result = trim(device, log=quiet)
    assert result.intercept_code == 16 - round(0.010 * (AIM_INTERCEPT_DBFS - TARGET_INTERCEPT_DBFS) / TAP_STEP_V)
    assert result.intercept_code < 16


# a device twice as steep needs the bottom code, not a mid one
def test_factor_of_two_is_not_mistaken():
    device = LinearDevice(0.020, -80.0)
    result = trim(device, log=quiet)
    assert result.slope_code == 0
    assert result.at_limit


# intercept below the target moves the tap down
def test_intercept_direction():
    device = LinearDevice(0.010 * dac_factor(8) / dac_factor(5), -83.0)
    result = trim(device, log=quiet)
    assert result.intercept_code < 16
    assert abs(result.residual_db) < 0.17


# slope half a DAC step off: the two-point line still crosses zero at the target
def test_half_step_slope_error_keeps_intercept():
    half = (dac_factor(5) + dac_factor(6)) / 2
    device = LinearDevice(0.010 * dac_factor(8) / half, -77.0)
    result = trim(device, log=quiet)
    assert result.slope_code in (5, 6)
    assert abs(result.slope_v_db / 0.010 - 1) > 0.012
    true_intercept = device.intercept(result.slope_code, result.intercept_code)
    assert abs(true_intercept - AIM_INTERCEPT_DBFS) < 0.17

    # setting the -50 dBFS reading to its aimed value instead misses by more than twice that
    shift = 0.010 * (-50.0 - AIM_INTERCEPT_DBFS) - device.volts(result.slope_code, 16, -50.0)
    naive = device.intercept(result.slope_code, 16 + round(shift / TAP_STEP_V))
    assert abs(naive - AIM_INTERCEPT_DBFS) > 0.34


# a tap step 20% larger than nominal is learnt from the first check
def test_tap_step_is_measured():
    device = LinearDevice(0.010 * dac_factor(8) / dac_factor(7), -76.0, tap_step=1.2 * TAP_STEP_V)
    result = trim(device, log=quiet)
    assert abs(device.intercept(result.slope_code, result.intercept_code) - AIM_INTERCEPT_DBFS) < 0.5 * 1.2 * TAP_STEP_V / 0.010 + 1e-9


def test_swapped_levels_fail():
    device = LinearDevice(0.010, -80.0)

    def swapped(slope_code, intercept_code):
        low, high = (device(slope_code, intercept_code)[level] for level in CAL_LEVELS_DBFS)
        return {CAL_LEVELS_DBFS[0]: high, CAL_LEVELS_DBFS[1]: low}

    with pytest.raises(TrimError):
        trim(swapped, log=quiet)


@pytest.mark.parametrize("readings", [
    {-50.0: 0.3},
    {-50.0: 0.3, -10.0: math.nan},
    {-50.0: None, -10.0: 0.7},
    {-50.0: 0.3, -10.0: math.inf},
    {-50.0: 0.3, -10.0: 0.3},
    {-50.0: "0.3 V", -10.0: 0.7},
    None,
])
def test_garbled_readings_fail(readings):
    with pytest.raises(TrimError):
        line_through(readings)
    with pytest.raises(TrimError):
        trim(lambda slope_code, intercept_code: readings, log=quiet)


def test_line_through_known_points():
    slope, intercept = line_through({-50.0: 0.300, -10.0: 0.700})
    assert slope == pytest.approx(0.010)
    assert intercept == pytest.approx(-80.0)
