"""Simulator options against the tight setting"""

import concurrent.futures
import sys

from benches.chip import WORKERS, Channel, SimulationError, label

LEVELS_DBFS = (-60.0, -50.0, -30.0, -10.0, 0.0)
SETTINGS = {
    "tight": ("reltol=1e-4 method=gear", "10n"),
    "gear_2e4": ("reltol=2e-4 method=gear", "10n"),
    "gear_3e4": ("reltol=3e-4 method=gear", "10n"),
    "trap_1e4": ("reltol=1e-4 method=trap", "10n"),
    "trap_2e4": ("reltol=2e-4 method=trap", "10n"),
    "trap_3e4": ("reltol=3e-4 method=trap", "10n"),
    "trap_3e4_20n": ("reltol=3e-4 method=trap", "20n"),
    "trap_3e4_30n": ("reltol=3e-4 method=trap", "30n"),
    "trap_3e4_40n": ("reltol=3e-4 method=trap", "40n"),
    "trap_1e3": ("reltol=1e-3 method=trap", "10n"),
    "trap_3e4_20n_trtol14": ("reltol=3e-4 method=trap trtol=14", "20n"),
    "trap_5e4_20n": ("reltol=5e-4 method=trap", "20n"),
    "gear_2e4_trtol14": ("reltol=2e-4 method=gear trtol=14", "10n"),
    "gear_2e4_20n": ("reltol=2e-4 method=gear", "20n"),
}


def attempt(channel, name, dbfs):
    """A reading, or None where ngspice failed, since a failed setting is a result here."""
    try:
        return channel.levels(name, [dbfs])[0]
    except SimulationError as error:
        print(f"{name}: {error}", flush=True)
        return None


def main(names):
    unknown = [name for name in names if name not in SETTINGS]
    if unknown:
        raise SystemExit(f"unknown settings {unknown}; known: {', '.join(SETTINGS)}")
    names = ["tight"] + [name for name in names if name != "tight"]
    channels = {name: Channel(core=True, options=SETTINGS[name][0], max_step=SETTINGS[name][1]) for name in names}

    # run every level at every setting, each from its operating point
    print(f"running {len(LEVELS_DBFS)} levels at {len(channels)} settings: {', '.join(channels)}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {(name, dbfs): pool.submit(attempt, channel, f"{name}_{label(dbfs)}", dbfs)
                for dbfs in LEVELS_DBFS for name, channel in channels.items()}
        readings = {key: job.result() for key, job in jobs.items()}
    if any(readings["tight", dbfs] is None for dbfs in LEVELS_DBFS):
        raise SimulationError("the tight setting failed, so nothing can be compared")

    # compare with the tight setting, in dB of the tight law
    tight = {dbfs: readings["tight", dbfs] for dbfs in LEVELS_DBFS}
    volts_per_db = (tight[-10.0] - tight[-50.0]) / 40.0
    print(f"tight_law_mv_db = {volts_per_db * 1e3:.4f}")
    for name, channel in channels.items():
        worst, failures = 0.0, 0
        for dbfs in LEVELS_DBFS:
            value = readings[name, dbfs]
            if value is None:
                failures += 1
                continue
            difference = value - tight[dbfs]
            worst = max(worst, abs(difference))
            print(f"reading_{name}_{label(dbfs)}_v = {value:.6f}")
            if name != "tight":
                print(f"difference_{name}_{label(dbfs)}_mv = {difference * 1e3:.4f}")
        if name != "tight":
            print(f"failed_runs_{name} = {failures}")
            print(f"worst_{name}_mv = {worst * 1e3:.4f}")
            print(f"worst_{name}_db = {worst / volts_per_db:.4f}")
        print(f"cpu_{name}_s = {channel.cpu_seconds:.1f}")
    print(f"cpu_s = {sum(channel.cpu_seconds for channel in channels.values()):.1f}")


if __name__ == "__main__":
    main(sys.argv[1:] or list(SETTINGS))
