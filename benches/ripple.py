"""2 MHz content of the output"""

import concurrent.futures
import math

from benches.chip import AVERAGE_S, IF_HZ, Channel, bench_options, label

LEVELS_DBFS = (-10.0, 0.0)
HOLD_S = 20e-6


def ripple_mv(sine, cosine, window=AVERAGE_S):
    """Peak of the IF component from the integrals of rssi times a sine and a cosine at the IF over window."""
    for value in (sine, cosine):
        if value is None or not math.isfinite(value):
            raise ValueError(f"ripple integral is {value!r}")
    return 2 / window * math.hypot(sine, cosine) * 1e3


def level_run(channel, dbfs):
    omega = f"{2 * math.pi * IF_HZ:.9e}"
    start = HOLD_S - AVERAGE_S
    extra = [f"bsine sine 0 v=v(rssi)*sin({omega}*time)", f"bcosine cosine 0 v=v(rssi)*cos({omega}*time)"]
    measures = {
        "reading": f"avg v(rssi) from={start:.9e} to={HOLD_S:.9e}",
        "sine": f"integ v(sine) from={start:.9e} to={HOLD_S:.9e}",
        "cosine": f"integ v(cosine) from={start:.9e} to={HOLD_S:.9e}",
    }
    return channel.transient(f"ripple_{label(dbfs)}", [(0.0, dbfs)], HOLD_S, measures, extra=extra,
                             saves=("v(rssi)", "v(sine)", "v(cosine)"))


def main():
    channel = Channel(core=True, options=bench_options())
    print(f"running {len(LEVELS_DBFS)} levels of {HOLD_S * 1e6:g} us side by side at mid codes", flush=True)
    with concurrent.futures.ThreadPoolExecutor(len(LEVELS_DBFS)) as pool:
        jobs = {dbfs: pool.submit(level_run, channel, dbfs) for dbfs in LEVELS_DBFS}
        runs = {dbfs: job.result() for dbfs, job in jobs.items()}
    for dbfs in LEVELS_DBFS:
        print(f"reading_{label(dbfs)}_v = {runs[dbfs]['reading']:.6f}")
        print(f"ripple_{label(dbfs)}_mv = {ripple_mv(runs[dbfs]['sine'], runs[dbfs]['cosine']):.4f}")
    for dbfs in LEVELS_DBFS:
        print(f"ripple_mv = {ripple_mv(runs[dbfs]['sine'], runs[dbfs]['cosine']):.4f}")
    channel.report()


if __name__ == "__main__":
    main()
