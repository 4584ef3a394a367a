"""Settling after a level step"""

import math


class SettleError(ValueError):
    """A waveform that can't give a settling time."""


def window_mean(times, volts, start, stop):
    """Time-weighted mean of the piecewise-linear waveform over [start, stop]."""
    if not times or start < times[0] - 1e-12 or stop > times[-1] + 1e-12 or stop <= start:
        raise SettleError(f"the waveform does not cover {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    area = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        span = t1 - t0
        at = lambda t: v0 + (v1 - v0) * (t - t0) / span
        area += (at(low) + at(high)) / 2 * (high - low)
    return area / (stop - start)


def settling_time(times, volts, start, stop, tolerance, final_window=5e-6):
    """Time after start until the waveform stays within tolerance of its mean over the last final_window before stop."""
    final = window_mean(times, volts, stop - final_window, stop)
    last_out = None
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if t1 <= start or t0 >= stop:
            continue
        for t, v in ((t0, v0), (t1, v1)):
            if start <= t <= stop and abs(v - final) > tolerance:
                last_out = t
    return 0.0 if last_out is None else last_out - start, final


def read_columns(path):
    """Time and value columns of an ngspice wrdata file."""
    times, volts = [], []
    with open(path) as text:
        for number, line in enumerate(text, 1):
            words = line.split()
            if not words:
                continue
            try:
                time, value = float(words[0]), float(words[1])
            except (IndexError, ValueError) as error:
                raise SettleError(f"{path}:{number}: not a time and a value: {line.strip()!r}") from error
            if not (math.isfinite(time) and math.isfinite(value)):
                raise SettleError(f"{path}:{number}: not finite: {line.strip()!r}")
            if times and time < times[-1]:
                raise SettleError(f"{path}:{number}: time runs backwards")
            times.append(time)
            volts.append(value)
    if len(times) < 2:
        raise SettleError(f"{path}: no waveform")
    return times, volts


def steps(times, volts, plan, tolerance_db=1.0, final_window=5e-6):
    """Settling time of each step in plan, a list of (name, start, stop, level before, level after) with levels in dBFS.

    One dB of output is taken from the waveform's own law: the spread of the final values over the spread of the levels.
    """
    finals = {}
    for name, start, stop, before, after in plan:
        finals[after] = window_mean(times, volts, stop - final_window, stop)
    levels = sorted(finals)
    if len(levels) < 2 or finals[levels[-1]] <= finals[levels[0]]:
        raise SettleError(f"the output does not rise with level: {finals}")
    volts_per_db = (finals[levels[-1]] - finals[levels[0]]) / (levels[-1] - levels[0])
    results = []
    for name, start, stop, before, after in plan:
        time, final = settling_time(times, volts, start, stop, tolerance_db * volts_per_db, final_window)
        results.append((name, time, final))
    return results, volts_per_db


def separate_runs(runs, tolerance_db=1.0, final_window=5e-6):
    """Settling time of each run in runs, a list of (name, times, volts, start, stop, level before, level after) with levels in dBFS.

    Each run holds one step. One dB of output is taken from the final values of the runs: their spread over the spread of their levels.
    """
    finals = {}
    for name, times, volts, start, stop, before, after in runs:
        if after in finals:
            raise SettleError(f"two runs end at {after:g} dBFS")
        finals[after] = window_mean(times, volts, stop - final_window, stop)
    levels = sorted(finals)
    if len(levels) < 2 or finals[levels[-1]] <= finals[levels[0]]:
        raise SettleError(f"the output does not rise with level: {finals}")
    volts_per_db = (finals[levels[-1]] - finals[levels[0]]) / (levels[-1] - levels[0])
    results = []
    for name, times, volts, start, stop, before, after in runs:
        time, final = settling_time(times, volts, start, stop, tolerance_db * volts_per_db, final_window)
        results.append((name, time, final))
    return results, volts_per_db
