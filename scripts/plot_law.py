#!/usr/bin/env python3
"""Plot the trimmed law from the sweep bench's logs"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "fast_hot")


def readings(path):
    """Level in dBFS and output in volts of each reading_* line of a record."""
    found = {}
    for name, value in re.findall(r"(?m)^reading_([mp]\d+)_v = (\S+)$", path.read_text()):
        level = -float(name[1:]) if name[0] == "m" else float(name[1:])
        found[level] = float(value)
    if len(found) != 21:
        raise SystemExit(f"{path}: {len(found)} readings, not 21")
    return sorted(found.items())


def sweep_log(runs, corner):
    """The sweep bench's log at one corner, under a signoff run or sim folder."""
    logs = sorted(Path(runs).glob(f"**/sweep/{corner}/command.log"))
    if len(logs) != 1:
        raise SystemExit(f"{runs}: {len(logs)} sweep logs at {corner}, not one")
    return logs[0]


def main(output, runs):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        record = sweep_log(runs, corner)
        print(f"plot: reading {record}")
        points = readings(record)
        axes.plot([level for level, _ in points], [value for _, value in points], marker="o", markersize=3, label=corner)
    axes.plot([-60, 0], [0.2, 0.8], color="grey", linestyle="--", linewidth=1, label="10 mV/dB, zero at -80 dBFS")
    axes.set_xlabel("Input level (dBFS, 0 dBFS = 200 mVpk)")
    axes.set_ylabel("rssi (V)")
    axes.set_title("Trimmed law, cascade extracted, codes held (signoff run, sweep)")
    axes.grid(True, linewidth=0.5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "doc" / "law.png"),
         sys.argv[2] if len(sys.argv) > 2 else str(ROOT / "build" / "signoff" / "lowdex"))
