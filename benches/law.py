"""Trim, then sweep the law with the codes held"""

import os
import sys

from benches.chip import Channel, bench_options, label
from measure.law import SWEEP_LEVELS_DBFS, drift_per_c, intercept_error_db, summary
from trim import CAL_LEVELS_DBFS, trim

CALIBRATION = {"temp": 27, "vdd": 1.2}
DRIFT_TEMPS_C = (-20, 27, 85)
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


def main(mode):
    channel = Channel(core=True, options=bench_options())
    result = calibrate(channel)

    # sweep at the corner, or at each drift temperature
    if mode in ("sweep", "trim"):
        figures = sweep(channel, result)
        for name in ROW_FIGURES:
            print(f"{name} = {figures[name]:.4f}")
    elif mode == "drift":
        vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
        intercepts = {}
        for temp in DRIFT_TEMPS_C:
            figures = sweep(channel, result, {"temp": temp, "vdd": vdd}, f"_t{label(temp)}")
            intercepts[temp] = figures["intercept_dbfs"]
            print(f"intercept_error_t{label(temp)}_db = {figures['intercept_error_db']:.4f}")
            print(f"conformance_t{label(temp)}_db = {figures['conformance_db']:.4f}")

        # drift over each span of temperature, reporting the steeper
        spans, worst = drift_per_c(intercepts)
        for (low, high), drift in spans:
            print(f"drift_t{label(low)}_t{label(high)}_db_per_c = {drift:.5f}")
        print(f"intercept_db_per_c = {worst:.5f}")
    else:
        raise SystemExit(f"unknown mode {mode!r}: sweep, trim or drift")
    channel.report()


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "sweep")
