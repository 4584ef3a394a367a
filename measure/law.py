"""Log-law figures of a level sweep"""

import math

SWEEP_LEVELS_DBFS = tuple(-60.0 + 3.0 * step for step in range(21))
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


def drift_per_c(intercepts):
    """Fitted intercept drift over each span of neighbouring temperatures, in dB/C, and the steeper of them.

    intercepts maps a temperature in C to the fitted intercept in dBFS at that temperature.
    """
    points = []
    for temp, value in intercepts.items():
        if value is None or not math.isfinite(float(value)) or not math.isfinite(float(temp)):
            raise LawError(f"intercept at {temp!r} C is {value!r}")
        points.append((float(temp), float(value)))
    points.sort()
    if len(points) < 2 or len({temp for temp, _ in points}) < len(points):
        raise LawError(f"drift needs two or more distinct temperatures: {intercepts!r}")
    spans = [((low, high), (upper - lower) / (high - low)) for (low, lower), (high, upper) in zip(points, points[1:])]
    return spans, max((drift for _, drift in spans), key=abs)
