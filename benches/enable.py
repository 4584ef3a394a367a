"""Output settling after enable"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from benches.chip import (BENCH_OPTIONS, RERUN_LADDER, WORKERS, amplitude, bench_max_step, label, next_setting,
                          top_netlist)
from measure.settle import SettleError, read_columns

IF_HZ = 2e6
COMMON_MODE_V = 0.6
SOURCE_OHMS = 1e3
MID_SLOPE, MID_INTERCEPT = 8, 16
LEVELS_DBFS = (-60.0, -30.0)
ENABLE_AT_S = 2e-6
# The final value is the level as the sweep holds it, 25 us from the operating point, averaged
# over its last 5 us, and each enable run is watched for 25 us after en.
AFTER_ENABLE_S = 25e-6
REFERENCE_S = 25e-6
FINAL_WINDOW_S = 5e-6
EDGE_S = 10e-9
MAX_STEP = bench_max_step()
TOLERANCE_DB = 1.0
SHUNT_OHMS = 1e10
BENCH_CURRENT_A = 10e-6
# Each level runs twice: with the bench current flowing before en, and with the bench current
# switched on by the same edge as en, as a receiver does that saves the disabled macro's draw.
CASES = (("", False), ("ibias_", True))

FATAL = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"unable to open|no such command|too (few|many) parameters|undefined parameter|could not find|"
                   r"transient op started", re.I | re.M)


class EnableError(RuntimeError):
    """A run or a waveform that can't give an enable time."""


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file, checked."""
    path = Path(path)
    if not path.exists():
        raise EnableError(f"{path}: no waveform")
    try:
        return read_columns(path)
    except SettleError as error:
        raise EnableError(str(error)) from error


def window_mean(times, values, start, stop):
    """Time-weighted mean of the piecewise-linear waveform over [start, stop]."""
    if stop <= start or start < times[0] - 1e-12 or stop > times[-1] + 1e-12:
        raise EnableError(f"the waveform does not cover {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    area = 0.0
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (v0 + slope * (low - t0) + v0 + slope * (high - t0)) / 2 * (high - low)
    return area / (stop - start)


def time_within(times, values, start, final, tolerance):
    """Time after start from which the waveform stays within tolerance of final, or None if it ends outside."""
    if tolerance <= 0:
        raise EnableError(f"tolerance {tolerance} is not positive")
    if times[-1] <= start:
        raise EnableError(f"the waveform ends before {start * 1e6:.2f} us")
    outside = [index for index, (moment, value) in enumerate(zip(times, values))
               if moment >= start and abs(value - final) > tolerance]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return None

    # interpolate the last entry into the band
    t0, v0, t1, v1 = times[last], values[last], times[last + 1], values[last + 1]
    edge = final + math.copysign(tolerance, v0 - final)
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - start


def enable_times(runs, references, tolerance_db=TOLERANCE_DB):
    """Enable time of each level, with one dB of output taken from the reference finals.

    runs maps a level in dBFS to (times, values) of the enable run, references to its final value.
    """
    if set(runs) != set(references) or len(references) < 2:
        raise EnableError(f"need an enable run and a reference for at least two levels, got {sorted(runs)} and {sorted(references)}")
    low, high = min(references), max(references)
    volts_per_db = (references[high] - references[low]) / (high - low)
    if volts_per_db <= 0:
        raise EnableError(f"the reference output does not rise with level: {references}")
    results = {}
    for level, (times, values) in runs.items():
        results[level] = time_within(times, values, ENABLE_AT_S, references[level], tolerance_db * volts_per_db)
    return results, volts_per_db


def case_figures(cases, references):
    """Enable time of every case and level, in order, as (case, level, seconds, settled).

    cases maps a case prefix to its runs, as enable_times takes them. A run that ends outside the
    band counts as its whole watch after en, so that it fails the row rather than vanish from it.
    """
    if not cases:
        raise EnableError("no enable runs")
    rows = []
    for case, runs in cases.items():
        results, _ = enable_times(runs, references)
        for level in sorted(runs):
            settled = results[level] is not None
            rows.append((case, level, results[level] if settled else AFTER_ENABLE_S, settled))
    return rows


def rising(name, nodes, at, high):
    """A source that holds 0 until at, then rises to high over one edge."""
    return f"{name} {nodes} dc 0 pwl(0 0 {at:.9e} 0 {at + EDGE_S:.9e} {high})"


def deck(name, header, netlist, top, dbfs, enable_at, stop, options, conditions=None, max_step=MAX_STEP,
         switched_bias=False):
    """The macro at mid codes with a steady sine, en rising at enable_at; with enable_at None, en high from the start on the core.

    With switched_bias, the bench current is off until en rises and comes on with the same edge.
    """
    if switched_bias and enable_at is None:
        raise EnableError("a switched bench current needs an enable edge")
    lines = [f"* lowdex {name}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{top}"', f".options {options}"]

    # shunt every node to ground
    # ngspice finds no operating point of the disabled macro at slow_cold, because its unbiased
    # nodes float, and its fallback leaves slow nodes unsettled. 100 pS a node moves the
    # integrator current by about 0.1 percent.
    lines.append(f".options rshunt={SHUNT_OHMS:g}")
    if conditions:
        lines += [f".temp {conditions['temp']}", f".param vdd={conditions['vdd']}"]
    lines.append("vsupply vdd 0 {vdd}")
    if switched_bias:
        lines.append(rising("ibench", "vdd ibias", enable_at, f"{BENCH_CURRENT_A:g}"))
    else:
        lines.append(f"ibench vdd ibias dc {BENCH_CURRENT_A:g}")
    if enable_at is None:
        lines.append("venable en 0 {vdd}")
    else:
        lines.append(rising("venable", "en 0", enable_at, "{vdd}"))
    if enable_at is None:
        # The reference runs the analog core with the decoder's outputs driven at mid codes, as the
        # decoder is static in it; the enable run keeps the decoder, which en passes through.
        for tap in range(32):
            lines.append(f"vtap{tap} tap{tap} 0 {{{int(tap == MID_INTERCEPT)}*vdd}}")
        for bit in range(3, -1, -1):
            lines.append(f"vsl{bit} sl{bit} 0 {{{(MID_SLOPE >> bit) & 1}*vdd}}")
        lines.append("vpd pd 0 0")
        instance = ("xdut vdd 0 inp inn ibias en " + " ".join(f"tap{tap}" for tap in range(31, -1, -1))
                    + " sl3 sl2 sl1 sl0 pd rssi lowdex_core")
    else:
        for prefix, code, width in (("slope", MID_SLOPE, 4), ("icpt", MID_INTERCEPT, 5)):
            for bit in range(width - 1, -1, -1):
                lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {{{(code >> bit) & 1}*vdd}}")
        instance = "xdut vdd 0 inp inn ibias en slope3 slope2 slope1 slope0 icpt4 icpt3 icpt2 icpt1 icpt0 rssi lowdex"
    omega = f"{2 * math.pi * IF_HZ:.9e}"
    peak = f"{amplitude(dbfs):.6e}"
    lines += [
        f"bsourcep sourcep 0 v={COMMON_MODE_V}+0.5*{peak}*sin({omega}*time)",
        f"bsourcen sourcen 0 v={COMMON_MODE_V}-0.5*{peak}*sin({omega}*time)",
        f"rsourcep sourcep inp {SOURCE_OHMS:g}",
        f"rsourcen sourcen inn {SOURCE_OHMS:g}",
        instance,
        "rload rssi 0 100k",
        "cload rssi 0 2p",
        ".save v(rssi)",
        f".tran {max_step} {stop:.9e} 0 {max_step}",
        ".control", "run", "set wr_singlescale", f"wrdata {name}.txt v(rssi)", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def simulate(folder, name, text):
    """Run one deck in folder; returns its waveform and the CPU seconds it took."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    started = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    found = FATAL.search(output)
    if code != 0 or found:
        raise EnableError(f"ngspice run {name} failed ({found[0].strip() if found else f'exit {code}'}); see {log}")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{name}: done, {time.monotonic() - started:.0f} s wall, {cpu:.0f} CPU s", flush=True)
    return read_waveform(folder / f"{name}.txt"), cpu


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    top = folder / "lowdex_top.spice"
    top.write_text(top_netlist(Path(netlist).read_text()))
    options = os.environ.get("ENABLE_OPTIONS", BENCH_OPTIONS)

    # run the enable and the reference of every level
    jobs = {}
    print(f"running en rising, with the bench current on before en and switched with it, and the operating-point "
          f"reference at {', '.join(f'{level:g}' for level in LEVELS_DBFS)} dBFS", flush=True)
    def run(name, level, enable_at, stop, switched_bias=False):
        # a run that stalls is repeated down the rerun ladder of benches/chip.py, each setting once
        setting, title = (options, MAX_STEP), name
        while True:
            try:
                return simulate(folder, title, deck(title, header, netlist, top, level, enable_at, stop, setting[0],
                                                    max_step=setting[1], switched_bias=switched_bias))
            except EnableError:
                log = (folder / f"{title}.log").read_text(errors="replace").lower()
                following = next_setting(*setting)
                if "timestep too small" not in log or following is None:
                    raise
                print(f"{title}: timestep too small at {setting[0]} and {setting[1]} steps, running again at "
                      f"{following[0]} and {following[1]} steps", flush=True)
                setting = following
                title = f"{name}_{'tight' if following == RERUN_LADDER[0] else 'last'}"

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for level in LEVELS_DBFS:
            jobs["reference", level] = pool.submit(run, f"reference_{label(level)}", level, None, REFERENCE_S)
            for case, switched_bias in CASES:
                jobs[case, level] = pool.submit(run, f"enable_{case}{label(level)}", level, ENABLE_AT_S,
                                                ENABLE_AT_S + AFTER_ENABLE_S, switched_bias)
        done = {key: job.result() for key, job in jobs.items()}

    # take finals from the references and times from the enable runs
    references = {level: window_mean(*done["reference", level][0], REFERENCE_S - FINAL_WINDOW_S, REFERENCE_S) for level in LEVELS_DBFS}
    cases = {case: {level: done[case, level][0] for level in LEVELS_DBFS} for case, _ in CASES}
    _, volts_per_db = enable_times(cases[""], references)
    print(f"law_mv_db = {volts_per_db * 1e3:.4f}")
    for level in LEVELS_DBFS:
        print(f"final_{label(level)}_v = {references[level]:.6f}")
    rows = case_figures(cases, references)
    for case, level, seconds, settled in rows:
        times, values = cases[case][level]
        tail = window_mean(times, values, times[-1] - FINAL_WINDOW_S, times[-1])
        print(f"tail_error_{case}{label(level)}_db = {(tail - references[level]) / volts_per_db:.4f}")
        if not settled:
            where = "bench current switched with en" if case else "bench current on before en"
            print(f"enable at {level:g} dBFS, {where}: not within {TOLERANCE_DB:g} dB by the end of the run, "
                  f"{AFTER_ENABLE_S * 1e6:g} us after en")
        print(f"time_{case}{label(level)}_us = {seconds * 1e6:.4f}")
    print(f"cpu_s = {sum(cpu for _, cpu in done.values()):.0f}")
    for _, _, seconds, _ in rows:
        print(f"time_us = {seconds * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except EnableError as error:
        print(f"enable: {error}", file=sys.stderr)
        sys.exit(1)
