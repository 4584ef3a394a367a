"""2 MHz content of the output"""

import concurrent.futures
import math

from benches.chip import AVERAGE_S, IF_HZ, Channel, bench_options, label

LEVELS_DBFS = (-10.0, 0.0)
HOLD_S = 20e-6


def ripple_mv(sine, cosine, ramp=0.0, start=0.0, window=AVERAGE_S):
    """Peak of the IF component from the integrals of rssi times a sine and a cosine at the IF over window.

    The output still creeps at the end of a run, and a ramp of 1 mV/us alone reads 0.16 mV at the IF
    over whole cycles. ramp is the integral of rssi times (time less the window's middle), which
    gives the ramp's slope, and its share of both integrals is taken out.
    """
    for value in (sine, cosine, ramp):
        if value is None or not math.isfinite(value):
            raise ValueError(f"ripple integral is {value!r}")
    cycles = window * IF_HZ
    if window <= 0 or abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"window of {window * 1e6:g} us is not a whole number of IF cycles")

    # remove the ramp over the window
    omega = 2 * math.pi * IF_HZ
    slope = 12 * ramp / window ** 3
    sine += slope * window * math.cos(omega * start) / omega
    cosine -= slope * window * math.sin(omega * start) / omega
    return 2 / window * math.hypot(sine, cosine) * 1e3


def level_run(channel, dbfs):
    omega = f"{2 * math.pi * IF_HZ:.9e}"
    start = HOLD_S - AVERAGE_S
    middle = HOLD_S - AVERAGE_S / 2
    extra = [f"bsine sine 0 v=v(rssi)*sin({omega}*time)", f"bcosine cosine 0 v=v(rssi)*cos({omega}*time)",
             f"bramp ramp 0 v=v(rssi)*(time-{middle:.9e})"]
    measures = {
        "reading": f"avg v(rssi) from={start:.9e} to={HOLD_S:.9e}",
        "sine": f"integ v(sine) from={start:.9e} to={HOLD_S:.9e}",
        "cosine": f"integ v(cosine) from={start:.9e} to={HOLD_S:.9e}",
        "ramp": f"integ v(ramp) from={start:.9e} to={HOLD_S:.9e}",
    }
    return channel.transient(f"ripple_{label(dbfs)}", [(0.0, dbfs)], HOLD_S, measures, extra=extra,
                             saves=("v(rssi)", "v(sine)", "v(cosine)", "v(ramp)"))


def main():
    channel = Channel(core=True, options=bench_options())
    print(f"running {len(LEVELS_DBFS)} levels of {HOLD_S * 1e6:g} us side by side at mid codes", flush=True)
    with concurrent.futures.ThreadPoolExecutor(len(LEVELS_DBFS)) as pool:
        jobs = {dbfs: pool.submit(level_run, channel, dbfs) for dbfs in LEVELS_DBFS}
        runs = {dbfs: job.result() for dbfs, job in jobs.items()}
    start = HOLD_S - AVERAGE_S
    ripples = {dbfs: ripple_mv(runs[dbfs]["sine"], runs[dbfs]["cosine"], runs[dbfs]["ramp"], start) for dbfs in LEVELS_DBFS}
    for dbfs in LEVELS_DBFS:
        slope = 12 * runs[dbfs]["ramp"] / AVERAGE_S ** 3
        print(f"reading_{label(dbfs)}_v = {runs[dbfs]['reading']:.6f}")
        print(f"creep_{label(dbfs)}_mv_us = {slope * 1e-3:.4f}")
        print(f"ripple_{label(dbfs)}_mv = {ripples[dbfs]:.4f}")
    for dbfs in LEVELS_DBFS:
        print(f"ripple_mv = {ripples[dbfs]:.4f}")
    channel.report()


if __name__ == "__main__":
    main()
