"""Settling after 20 dB steps"""

import concurrent.futures

from benches.chip import Channel, bench_options
from measure.settle import read_columns, separate_runs

BEFORE_S = 20e-6
# 30 us after the step the output lies within 0.19 mV of its value 200 us after it (doc/notes/cpu_budget.rst)
AFTER_S = 30e-6
STEPS = {"up": (-20.0, 0.0), "down": (0.0, -20.0)}


def main():
    channel = Channel(core=True, options=bench_options())
    stop = BEFORE_S + AFTER_S

    # run both steps side by side, each from its operating point
    print(f"running {len(STEPS)} steps of 20 dB, {BEFORE_S * 1e6:g} us before and {AFTER_S * 1e6:g} us after", flush=True)
    with concurrent.futures.ThreadPoolExecutor(len(STEPS)) as pool:
        jobs = {name: pool.submit(channel.waveform, f"step_{name}", [(0.0, before), (BEFORE_S, after)], stop)
                for name, (before, after) in STEPS.items()}
        files = {name: job.result() for name, job in jobs.items()}

    # settle each step to 1 dB of its final value
    runs = [(name, *read_columns(files[name]), BEFORE_S, stop, before, after) for name, (before, after) in STEPS.items()]
    results, volts_per_db = separate_runs(runs)
    print(f"law_mv_db = {volts_per_db * 1e3:.4f}")
    for name, time, final in results:
        print(f"settle_{name}_us = {time * 1e6:.4f}")
        print(f"final_{name}_v = {final:.6f}")
    for name, time, final in results:
        print(f"time_us = {time * 1e6:.4f}")
    channel.report()


if __name__ == "__main__":
    main()
