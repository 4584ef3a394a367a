"""Trim, then the law with the codes held"""

import concurrent.futures
import os
import sys

from benches.chip import WORKERS, Channel, bench_options, label
from measure.law import HELD_LEVELS_DBFS, SWEEP_LEVELS_DBFS, drift_per_c, held_line, intercept_error_db, summary, supply_shift_db
from trim import CAL_LEVELS_DBFS, trim

CALIBRATION = {"temp": 27, "vdd": 1.2}

# held-code conditions of each corner as (vdd, temp)
HELD_TEMPS_C = (-20, 27, 85)
SUPPLY_RANGE_V = (1.08, 1.32)
HELD_CONDITIONS = {
    "typical": [(vdd, temp) for vdd in (1.2,) + SUPPLY_RANGE_V for temp in HELD_TEMPS_C],
    "slow_cold": [(1.08, temp) for temp in HELD_TEMPS_C],
    "fast_hot": [(1.32, temp) for temp in HELD_TEMPS_C],
}
ROW_FIGURES = ("slope_mv_db", "intercept_error_db", "conformance_db", "conformance_at_dbfs", "min_step_mv", "min_step_at_dbfs")


class Tester:
    """Readings for the trim at 27 C and 1.2 V.

    A tap only moves Vref, so a tap change on a slope code already measured by transient is read as
    that transient plus the shift of the resting output between the two taps, from operating points.
    """

    def __init__(self, channel):
        self.channel = channel
        self.transients = {}
        self.rest = {}

    def _rest(self, slope_code, intercept_code):
        key = (slope_code, intercept_code)
        if key not in self.rest:
            self.rest[key] = self.channel.output_at_rest(f"rest_s{slope_code}_i{intercept_code}", slope_code, intercept_code, CALIBRATION)
        return self.rest[key]

    def __call__(self, slope_code, intercept_code):
        if slope_code not in self.transients:
            volts = self.channel.levels_each(f"trim_s{slope_code}_i{intercept_code}", CAL_LEVELS_DBFS, slope_code, intercept_code,
                                             conditions=CALIBRATION)
            self.transients[slope_code] = (intercept_code, dict(zip(CAL_LEVELS_DBFS, volts)))
        measured_at, readings = self.transients[slope_code]
        if intercept_code == measured_at:
            return dict(readings)
        shift = self._rest(slope_code, intercept_code) - self._rest(slope_code, measured_at)
        print(f"tap {measured_at} to {intercept_code} at slope code {slope_code} moves the output {shift * 1e3:.3f} mV", flush=True)
        return {level: value + shift for level, value in readings.items()}


def calibrate(channel):
    """Trim at 27 C and 1.2 V, and print the codes and the untrimmed figures."""
    print(f"trimming at {CALIBRATION['temp']} C and {CALIBRATION['vdd']} V", flush=True)
    result = trim(Tester(channel), log=lambda text: print(text, flush=True))
    print(f"slope_code = {result.slope_code}")
    print(f"intercept_code = {result.intercept_code}")
    print(f"untrimmed_slope_mv_db = {result.untrimmed_slope_v_db * 1e3:.4f}")
    print(f"untrimmed_intercept_error_db = {intercept_error_db(result.untrimmed_intercept_dbfs):.4f}")
    print(f"residual_db = {result.residual_db:.4f}")
    print(f"codes_at_limit = {int(result.at_limit)}", flush=True)
    return result


def sweep(channel, result, conditions=None, suffix=""):
    """The 21 levels with the codes held; prints every reading and returns the sweep's figures."""
    where = f" at {conditions['temp']} C" if conditions else ""
    print(f"sweeping {len(SWEEP_LEVELS_DBFS)} levels{where}", flush=True)
    volts = channel.levels_each(f"sweep{suffix}", SWEEP_LEVELS_DBFS, result.slope_code, result.intercept_code, conditions=conditions)
    for dbfs, value in zip(SWEEP_LEVELS_DBFS, volts):
        print(f"reading{suffix}_{label(dbfs)}_v = {value:.6f}")
    return summary(SWEEP_LEVELS_DBFS, volts)


def held_conditions(corner, vdd):
    """The corner's row of HELD_CONDITIONS, or for any other corner the four supply and temperature extremes and
    the corner's own supply at each of HELD_TEMPS_C."""
    if corner in HELD_CONDITIONS:
        return list(HELD_CONDITIONS[corner])
    conditions = [(supply, temp) for supply in SUPPLY_RANGE_V for temp in (HELD_TEMPS_C[0], HELD_TEMPS_C[-1])]
    return conditions + [(vdd, temp) for temp in HELD_TEMPS_C if (vdd, temp) not in conditions]


def condition_tag(vdd, temp):
    return f"v{vdd:.2f}".replace(".", "p") + f"_t{label(temp)}"


def held(channel, result, corner, vdd):
    """Fitted lines with the codes held at each condition of the corner, then the drift and the supply shift."""
    conditions = held_conditions(corner, vdd)
    print(f"holding slope code {result.slope_code} and intercept code {result.intercept_code} at {len(conditions)} conditions "
          f"({', '.join(f'{supply:g} V {temp} C' for supply, temp in conditions)}), {len(HELD_LEVELS_DBFS)} levels each "
          f"({', '.join(f'{dbfs:g}' for dbfs in HELD_LEVELS_DBFS)} dBFS), every level its own run", flush=True)

    # run the conditions a few at a time; the shared slots keep ngspice at WORKERS processes
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        jobs = [pool.submit(channel.levels_each, f"held_{condition_tag(supply, temp)}", HELD_LEVELS_DBFS, result.slope_code,
                            result.intercept_code, conditions={"temp": temp, "vdd": supply}) for supply, temp in conditions]
        zeros = {}
        for (supply, temp), job in zip(conditions, jobs):
            tag = condition_tag(supply, temp)
            volts = job.result()
            for dbfs, value in zip(HELD_LEVELS_DBFS, volts):
                print(f"reading_{tag}_{label(dbfs)}_v = {value:.6f}")
            figures = held_line(HELD_LEVELS_DBFS, volts)
            zeros[supply, temp] = figures["intercept_dbfs"]
            print(f"slope_{tag}_mv_db = {figures['slope_mv_db']:.4f}")
            print(f"intercept_error_{tag}_db = {figures['intercept_error_db']:.4f}")
            print(f"held_intercept_error_db = {figures['intercept_error_db']:.4f}", flush=True)
    finally:
        pool.shutdown(cancel_futures=True)

    # drift at the corner's own supply, each half against 27 C
    own = {temp: zeros.get((vdd, temp)) for temp in HELD_TEMPS_C}
    spans, worst = drift_per_c(own)
    for (low, high), drift in spans:
        print(f"drift_t{label(low)}_t{label(high)}_db_per_c = {drift:.5f}")
    print(f"intercept_db_per_c = {worst:.5f}")

    # supply shift at every temperature held at both ends of the supply range
    temps = [temp for temp in HELD_TEMPS_C if all((supply, temp) in conditions for supply in SUPPLY_RANGE_V)]
    if temps:
        for temp, shift in supply_shift_db(zeros, *SUPPLY_RANGE_V, temps).items():
            print(f"supply_shift_t{label(temp)}_db = {shift:.4f}")
            print(f"supply_shift_db = {shift:.4f}")
    sys.stdout.flush()


def main(mode):
    channel = Channel(core=True, options=bench_options())
    result = calibrate(channel)

    # sweep at the corner, or hold the codes at the supply and temperature extremes
    if mode in ("sweep", "trim"):
        figures = sweep(channel, result)
        for name in ROW_FIGURES:
            print(f"{name} = {figures[name]:.4f}")
    elif mode == "drift":
        corner = os.environ.get("SIGNOFF_CORNER", "")
        vdd = round(float(os.environ.get("SIGNOFF_VDD", CALIBRATION["vdd"])), 3)
        held(channel, result, corner, vdd)
    else:
        raise SystemExit(f"unknown mode {mode!r}: sweep, trim or drift")
    channel.report()


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "sweep")
