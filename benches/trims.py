"""Direction of both trim codes, from the pins"""

import concurrent.futures
import os
import sys

from benches.chip import MID_INTERCEPT, MID_SLOPE, WORKERS, Channel, bench_options, bits
from measure.law import reversals
from trim import CAL_LEVELS_DBFS, line_through

# each level held 3 us and read over its last four IF cycles, the same for every code: the
# direction needs no settled value
LEVEL_HOLD_S = 3e-6
LEVEL_AVERAGE_S = 2e-6
TAP_LEVEL_DBFS = -30.0
# The level settles 15 us from the operating point; what it still creeps adds the same to every tap
# step. A tap moves only Vref, which the output follows through the op-amp in well under 0.5 us, so
# each code is held 0.75 us and read over the last IF cycle of it. A shorter hold also leaves less
# of that creep in each step, which would otherwise hide a reversed step.
TAP_SETTLE_S = 15e-6
TAP_HOLD_S = 0.75e-6
TAP_READ_S = 0.5e-6
EDGE_S = 10e-9
DAC_SETTLE_S = 1e-6
DAC_HOLD_S = 0.5e-6
DAC_READ_S = 0.2e-6


def stepped_bus(prefix, width, codes, start, hold, vdd):
    """PWL sources that step a code bus of pins through codes, one every hold after start."""
    lines = []
    for bit in range(width - 1, -1, -1):
        level = (codes[0] >> bit) & 1
        points = [f"0 {level * vdd}"]
        for index, code in enumerate(codes[1:], 1):
            new = (code >> bit) & 1
            if new != level:
                edge = start + index * hold
                points += [f"{edge:.9e} {level * vdd}", f"{edge + EDGE_S:.9e} {new * vdd}"]
                level = new
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl({' '.join(points)})")
    return lines


def stepped_pins(codes, start, hold, vdd, slope_code=MID_SLOPE):
    """Pin sources that hold the slope code and step the intercept pins through codes, one every hold after start."""
    lines = [f"v{name} {name} 0 {value * vdd}" for name, value in bits(slope_code, 4, "slope")]
    return lines + stepped_bus("icpt", 5, codes, start, hold, vdd)


def stepped_slope_pins(codes, start, hold, vdd, intercept_code=MID_INTERCEPT):
    """Pin sources that hold the intercept code and step the slope pins through codes, one every hold after start."""
    lines = [f"v{name} {name} 0 {value * vdd}" for name, value in bits(intercept_code, 5, "icpt")]
    return lines + stepped_bus("slope", 4, codes, start, hold, vdd)


def stepped_run(channel, name, pins, count, settle, hold, read, probe, schedule):
    """One transient that steps a code bus at the pins, with probe averaged over the end of each code's hold."""
    measures = {}
    for index in range(count):
        end = settle + (index + 1) * hold
        measures[f"code{index}"] = f"avg {probe} from={end - read:.9e} to={end:.9e}"
    values = channel.transient(name, schedule, settle + count * hold, measures, code_pins=pins, saves=(probe,))
    return [values[f"code{index}"] for index in range(count)]


def tap_direction(channel, vdd):
    """Output at every intercept code at one input level, the codes stepped at the pins in one transient."""
    codes = list(range(32))
    pins = stepped_pins(codes, TAP_SETTLE_S, TAP_HOLD_S, vdd)
    return stepped_run(channel, "taps", pins, len(codes), TAP_SETTLE_S, TAP_HOLD_S, TAP_READ_S, "v(rssi)",
                       [(0.0, TAP_LEVEL_DBFS)])


def slope_from_pins(channel, vdd):
    """Rectifier tail bias vbr, which follows the slope DAC current, at every slope code stepped at the pins.

    The run has no input and vbr follows a code change within a few tens of nanoseconds, so each code
    is held 0.5 us in one transient in place of an operating point per code. At slow_cold the
    readings lay within 0.03 mV of the operating points', against steps of 1.7 to 2.2 mV.
    """
    codes = list(range(16))
    pins = stepped_slope_pins(codes, DAC_SETTLE_S, DAC_HOLD_S, vdd)
    return stepped_run(channel, "slope_dac", pins, len(codes), DAC_SETTLE_S, DAC_HOLD_S, DAC_READ_S, "v(xdut.xcore.vbr)", None)


def slope_from_levels(channel, code):
    """Slope between the two calibration levels, held in turn in one run from the operating point.

    The output is still well short of its settled value after 3 us at each, so these slopes read
    about half the settled slope, but every code sees the same dynamics and they serve the direction only. One run for both
    levels halves the operating points and netlist reads, which cost about 4.5 s a run.
    """
    volts = channel.levels(f"slope_code{code}", CAL_LEVELS_DBFS, code, MID_INTERCEPT, LEVEL_HOLD_S,
                           average=LEVEL_AVERAGE_S)
    slope, _ = line_through(dict(zip(CAL_LEVELS_DBFS, volts)))
    return volts, slope


def main(mode):
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    pins = Channel(options=bench_options())
    core = Channel(core=True, options=bench_options())

    # start the two decoder runs, then the slope levels behind them
    print(f"stepping 32 intercept codes at {TAP_LEVEL_DBFS:g} dBFS and 16 slope codes with no input, through the decoder"
          + ("" if mode == "pins" else f", and 16 slope codes at {CAL_LEVELS_DBFS[0]:g} and {CAL_LEVELS_DBFS[1]:g} dBFS on the core"),
          flush=True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS + 2) as pool:
        taps = pool.submit(tap_direction, pins, vdd)
        dac = pool.submit(slope_from_pins, pins, vdd)
        levels = [pool.submit(slope_from_levels, core, code) for code in range(16)] if mode != "pins" else []
        outputs, tails, slopes = taps.result(), dac.result(), [job.result() for job in levels]

    # intercept codes through the decoder
    for code, value in enumerate(outputs):
        print(f"output_code{code}_v = {value:.6f}")
    steps = [(upper - lower) * 1e3 for lower, upper in zip(outputs, outputs[1:])]
    print(f"smallest_tap_step_mv = {min(steps):.4f}")
    print(f"largest_tap_step_mv = {max(steps):.4f}")
    print(f"intercept_reversals = {reversals(outputs)}")

    # slope codes through the decoder
    for code, value in enumerate(tails):
        print(f"vbr_code{code}_v = {value:.6f}")
    print(f"slope_reversals = {reversals(tails)}")

    # slope codes on the core
    if mode == "pins":
        print("slope codes on the core not run: decoder runs only")
    for code, (volts, slope) in enumerate(slopes):
        print(f"reading_m50_code{code}_v = {volts[0]:.6f}")
        print(f"slope_code{code}_mv_db = {slope * 1e3:.4f}")
    if slopes:
        print(f"slope_reversals = {reversals([slope for _, slope in slopes])}")

    print(f"ngspice_runs = {pins.runs + core.runs}")
    print(f"cpu_s = {pins.cpu_seconds + core.cpu_seconds:.1f}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "all")
