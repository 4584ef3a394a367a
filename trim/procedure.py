"""Two-point slope and intercept trim"""

import dataclasses
import math

CAL_LEVELS_DBFS = (-50.0, -10.0)
TARGET_SLOPE_V_DB = 0.010
TARGET_INTERCEPT_DBFS = -80.0
# The law bows between the calibration levels, so the line fitted from -60 to 0 dBFS crosses zero
# 0.35 to 0.6 dB below the two-point line (transistors, extracted cascade, 27 C, three corners).
# The two-point zero is aimed 0.3 dB above the target, as far as the lowest slow_cold seeds of the
# model's trim can follow and still stay a code off the bottom of the taps.
LINE_GAP_DB = 0.3
AIM_INTERCEPT_DBFS = TARGET_INTERCEPT_DBFS + LINE_GAP_DB
SLOPE_CODES = 16
INTERCEPT_CODES = 32
MID_SLOPE = 8
MID_INTERCEPT = 16

# Slope DAC: unit current is (DAC_FLOOR + DAC_SPAN code / 15) of nominal
DAC_FLOOR = 0.80
DAC_SPAN = 0.40

# Tap string: 32 taps over 0.3 to 0.4 V
TAP_STEP_V = 0.1 / 31


class TrimError(RuntimeError):
    """A measurement that the trim can't use."""


@dataclasses.dataclass
class TrimResult:
    slope_code: int
    intercept_code: int
    untrimmed_slope_v_db: float
    untrimmed_intercept_dbfs: float
    slope_v_db: float
    intercept_dbfs: float
    measurements: int
    at_limit: bool

    @property
    def residual_db(self):
        """Miss of the two-point zero against its aim."""
        return self.intercept_dbfs - AIM_INTERCEPT_DBFS


def dac_factor(code):
    return DAC_FLOOR + DAC_SPAN * code / (SLOPE_CODES - 1)


def line_through(readings):
    """Line through the two calibration readings: (slope in V/dB, level in dBFS where it crosses 0 V)."""
    try:
        low, high = (float(readings[level]) for level in CAL_LEVELS_DBFS)
    except (KeyError, TypeError, ValueError) as error:
        raise TrimError(f"calibration readings incomplete: {readings!r}") from error
    if not (math.isfinite(low) and math.isfinite(high)):
        raise TrimError(f"calibration reading not finite: {readings!r}")
    if high <= low:
        raise TrimError(f"output does not rise from {CAL_LEVELS_DBFS[0]:g} to {CAL_LEVELS_DBFS[1]:g} dBFS: {low:.4f} V, {high:.4f} V")
    slope = (high - low) / (CAL_LEVELS_DBFS[1] - CAL_LEVELS_DBFS[0])
    return slope, CAL_LEVELS_DBFS[0] - low / slope


def _output_at_target(slope, intercept):
    """Output of the two-point line at the aimed intercept level, in volts."""
    return slope * (AIM_INTERCEPT_DBFS - intercept)


def _clamp(code, top):
    return min(max(code, 0), top), not 0 <= code <= top


def trim(measure, tap_step_v=TAP_STEP_V, refinements=2, log=print):
    """Find the slope code, then the intercept code, from measure(slope_code, intercept_code).

    measure returns the output in volts at each level of CAL_LEVELS_DBFS, as a mapping from level to volts.
    """
    count = 0

    def read(slope_code, intercept_code):
        nonlocal count
        count += 1
        slope, intercept = line_through(measure(slope_code, intercept_code))
        log(f"trim: slope code {slope_code:2d}, intercept code {intercept_code:2d}: "
            f"{slope * 1e3:.3f} mV/dB, zero at {intercept:.2f} dBFS")
        return slope, intercept

    # slope at mid codes
    untrimmed_slope, untrimmed_intercept = read(MID_SLOPE, MID_INTERCEPT)
    wanted = dac_factor(MID_SLOPE) * TARGET_SLOPE_V_DB / untrimmed_slope
    slope_code, slope_limited = _clamp(round((wanted - DAC_FLOOR) / DAC_SPAN * (SLOPE_CODES - 1)), SLOPE_CODES - 1)

    # intercept from both levels again, so a leftover slope error pivots about the target
    slope, intercept = read(slope_code, MID_INTERCEPT)
    code, limited = _clamp(MID_INTERCEPT + round(-_output_at_target(slope, intercept) / tap_step_v), INTERCEPT_CODES - 1)
    last = (MID_INTERCEPT, slope, intercept)

    # check the chosen tap, and take the tap step from what it moved
    for _ in range(refinements):
        if code == last[0]:
            break
        slope, intercept = read(slope_code, code)
        moved = _output_at_target(slope, intercept) - _output_at_target(last[1], last[2])
        step = moved / (code - last[0]) if moved * (code - last[0]) > 0 else tap_step_v
        better, limited = _clamp(code + round(-_output_at_target(slope, intercept) / step), INTERCEPT_CODES - 1)
        last = (code, slope, intercept)
        code = better

    if code != last[0]:
        slope, intercept = read(slope_code, code)
    return TrimResult(slope_code, code, untrimmed_slope, untrimmed_intercept, slope, intercept, count, slope_limited or limited)
