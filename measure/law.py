"""Log-law figures of a level sweep"""

import math

from trim.procedure import INTERCEPT_CODES, SLOPE_CODES

SWEEP_LEVELS_DBFS = tuple(-60.0 + 3.0 * step for step in range(21))
HELD_LEVELS_DBFS = (-60.0, -45.0, -30.0, -15.0, 0.0)
INTERCEPT_TARGET_DBFS = -80.0


class LawError(ValueError):
    """A sweep record that can't give a figure."""


def check_record(levels, volts, expected=SWEEP_LEVELS_DBFS):
    """Return the record as (level, volts) pairs in level order, or raise LawError."""
    if len(levels) != len(volts):
        raise LawError(f"{len(levels)} levels but {len(volts)} readings")
    record = {}
    for level, value in zip(levels, volts):
        if value is None or not math.isfinite(float(value)):
            raise LawError(f"reading at {level:g} dBFS is {value!r}")
        if level in record:
            raise LawError(f"level {level:g} dBFS appears twice")
        record[float(level)] = float(value)

    # reject a sweep with a missing or extra level
    if expected is not None:
        missing = [level for level in expected if level not in record]
        extra = [level for level in record if level not in expected]
        if missing or extra:
            raise LawError(f"sweep levels differ from the grid: missing {missing}, extra {extra}")
    if len(record) < 2:
        raise LawError("a line needs at least two levels")
    return sorted(record.items())


def fit_line(levels, volts, expected=SWEEP_LEVELS_DBFS):
    """Least-squares line through the record: (slope in V/dB, intercept in dBFS where it crosses 0 V)."""
    points = check_record(levels, volts, expected)
    count = len(points)
    mean_level = sum(level for level, _ in points) / count
    mean_volts = sum(value for _, value in points) / count
    spread = sum((level - mean_level) ** 2 for level, _ in points)
    slope = sum((level - mean_level) * (value - mean_volts) for level, value in points) / spread
    if slope <= 0:
        raise LawError(f"the fitted slope is {slope * 1e3:.3f} mV/dB, not rising")
    return slope, mean_level - mean_volts / slope


def conformance_db(levels, volts, expected=SWEEP_LEVELS_DBFS):
    """Largest distance of a reading from the fitted line, in dB, and the level where it lies."""
    slope, intercept = fit_line(levels, volts, expected)
    worst_level, worst = None, -1.0
    for level, value in check_record(levels, volts, expected):
        error = abs(value / slope + intercept - level)
        if error > worst:
            worst_level, worst = level, error
    return worst, worst_level


def min_step_mv(levels, volts, expected=SWEEP_LEVELS_DBFS):
    """Smallest output rise between neighbouring levels, in mV, and the lower level of that step."""
    points = check_record(levels, volts, expected)
    steps = [((upper[1] - lower[1]) * 1e3, lower[0]) for lower, upper in zip(points, points[1:])]
    return min(steps)


def intercept_error_db(intercept_dbfs, target=INTERCEPT_TARGET_DBFS):
    return intercept_dbfs - target


def summary(levels, volts, expected=SWEEP_LEVELS_DBFS):
    """The sweep's figures, named as the benches print them."""
    slope, intercept = fit_line(levels, volts, expected)
    conformance, worst_level = conformance_db(levels, volts, expected)
    step, step_level = min_step_mv(levels, volts, expected)
    return {
        "slope_mv_db": slope * 1e3,
        "intercept_dbfs": intercept,
        "intercept_error_db": intercept_error_db(intercept),
        "conformance_db": conformance,
        "conformance_at_dbfs": worst_level,
        "min_step_mv": step,
        "min_step_at_dbfs": step_level,
    }


def reversals(values):
    """Count of code steps whose figure fails to rise."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise LawError(f"a code sweep needs two or more finite figures: {values!r}")
    return sum(1 for lower, upper in zip(values, values[1:]) if upper <= lower)


def number(value, what):
    """value as a finite float, or LawError naming what it was."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise LawError(f"{what} is {value!r}") from None
    if not math.isfinite(result):
        raise LawError(f"{what} is {value!r}")
    return result


def drift_per_c(intercepts, reference=27.0):
    """Fitted intercept drift from the reference temperature to each other one, in dB/C, and the steeper of them.

    intercepts maps a temperature in C to the fitted intercept in dBFS there. Each span is returned as
    ((low, high), drift) in temperature order, so that with -20, 27 and 85 C the spans are the two halves.
    """
    points = {}
    for temp, value in intercepts.items():
        key = number(temp, "temperature")
        if key in points:
            raise LawError(f"temperature {temp!r} C appears twice")
        points[key] = number(value, f"intercept at {temp!r} C")
    reference = float(reference)
    if reference not in points:
        raise LawError(f"drift needs the intercept at {reference:g} C: {intercepts!r}")
    others = sorted(temp for temp in points if temp != reference)
    if not others:
        raise LawError(f"drift needs a temperature other than {reference:g} C: {intercepts!r}")

    # each span against the reference, with its ends in temperature order
    spans = []
    for temp in others:
        low, high = min(temp, reference), max(temp, reference)
        spans.append(((low, high), (points[high] - points[low]) / (high - low)))
    return spans, max((drift for _, drift in spans), key=abs)


def held_line(levels, volts, expected=HELD_LEVELS_DBFS):
    """Fitted line of a held-code run: slope in mV/dB, zero in dBFS and its error against -80 dBFS."""
    slope, zero = fit_line(levels, volts, expected)
    return {"slope_mv_db": slope * 1e3, "intercept_dbfs": zero, "intercept_error_db": intercept_error_db(zero)}


def supply_shift_db(zeros, low_vdd, high_vdd, temps):
    """Fitted zero at the high supply minus that at the low supply, in dB, at each of temps.

    zeros maps (vdd, temperature) to the fitted zero in dBFS; every temperature asked for needs both supplies.
    """
    if not temps:
        raise LawError("supply shift asked at no temperature")
    if not high_vdd > low_vdd:
        raise LawError(f"supplies {low_vdd!r} and {high_vdd!r} V are not in order")
    found = {(number(vdd, "supply"), number(temp, "temperature")): value for (vdd, temp), value in zeros.items()}
    shifts = {}
    for temp in temps:
        temp = number(temp, "temperature")
        low, high = (number(found.get((number(vdd, "supply"), temp)), f"zero at {vdd!r} V and {temp:g} C") for vdd in (low_vdd, high_vdd))
        shifts[temp] = high - low
    return shifts


def codes_at_end(slope_code, intercept_code, slope_codes=SLOPE_CODES, intercept_codes=INTERCEPT_CODES):
    """Count of the two trim codes that sit at 0 or at the top of their range."""
    count = 0
    for code, size in ((slope_code, slope_codes), (intercept_code, intercept_codes)):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < size:
            raise LawError(f"code {code!r} lies outside 0 to {size - 1}")
        count += code in (0, size - 1)
    return count
