#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.chip import IF_HZ, label  # noqa: E402
from benches.law import HELD_CONDITIONS, SUPPLY_RANGE_V, condition_tag  # noqa: E402
from benches.settle import AFTER_S, BEFORE_S, STEPS  # noqa: E402
from measure.law import SWEEP_LEVELS_DBFS, LawError, fit_line  # noqa: E402
from measure.settle import SettleError, read_columns  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:green"}
SEEDS = 20
SLOPE_CODES, INTERCEPT_CODES = 16, 32
CONFORMANCE_LIMIT_DB = 1.5
INTERCEPT_TRIM_LIMIT_DB = 1.0
HELD_LIMIT_DB = 1.5
SETTLE_LIMIT_US = 20.0
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
PLOTS = ("law", "trims", "trim_spread", "settle", "held", "layout")


class PlotError(RuntimeError):
    """An input that can't give a plot."""


def figures(path):
    """Every 'name = value' line of a bench log, as name to a list of (line number, text)."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append((number, match[2]))
    return found


def pick(found, names, path):
    """The named figures as floats; each must be printed once, as a finite number."""
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''} missing")
    values = []
    for name in names:
        if len(found[name]) != 1:
            raise PlotError(f"{path}: {name} printed {len(found[name])} times")
        number, text = found[name][0]
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is {text}")
        values.append(value)
    return values


def bench_log(run, bench, corner):
    return Path(run) / "spec" / bench / corner / "command.log"


def netlist_kind(folder):
    """Model, schematic or extracted, from the cells that signoff wrote into the bench's folder."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: missing, so the netlist behind the figures is unknown")
    decks = [path for path in Path(folder).iterdir() if path.suffix in (".sp", ".spice")]
    if any(re.search(r"(?i)\bpre_osdi\b|\.osdi\b", path.read_text(errors="replace")) for path in decks):
        return "model"
    header = [line for line in cells.read_text(errors="replace").splitlines()[:40] if line.startswith("*")]
    extracted = [line[1:].split(",")[0].strip() for line in header if "extracted" in line]
    if extracted:
        return f"{', '.join(extracted)} extracted, other blocks schematic"
    return "schematic"


def git_commit(path):
    """Short commit of the checkout that holds path, marked when its tracked files differ from it."""
    where = Path(path).resolve()
    while not where.is_dir():
        where = where.parent
    try:
        commit = subprocess.run(["git", "-C", str(where), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(where), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return commit + (" with local changes" if dirty else "")


def run_label(run, override):
    """Name of the run, as the plots print it."""
    if override:
        return override
    commit = git_commit(run)
    if commit is None:
        raise PlotError(f"{run} is not inside a git checkout; name the run with --run")
    kind = "signoff run" if (Path(run) / "report.json").is_file() else "signoff sim"
    return f"{kind} of commit {commit}"


def title(figure, text, source):
    figure.suptitle(f"{text}\n{source}", fontsize=9)


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = Path(path).stat().st_size
    print(f"plot: wrote {path} ({size / 1024:.0f} kB)", flush=True)
    if size > 150 * 1024:
        raise PlotError(f"{path}: {size / 1024:.0f} kB, over 150 kB")


# law and its error against the fitted line
def plot_law(run, label_text, output):
    names = [f"reading_{label(level)}_v" for level in SWEEP_LEVELS_DBFS]
    corners, kinds = {}, set()
    for corner in CORNERS:
        path = bench_log(run, "sweep", corner)
        print(f"plot: reading {path}", flush=True)
        volts = pick(figures(path), names, path)
        kinds.add(netlist_kind(path.parent))
        try:
            corners[corner] = (volts, *fit_line(SWEEP_LEVELS_DBFS, volts))
        except LawError as problem:
            raise PlotError(f"{path}: {problem}") from None

    figure, (law, error) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, (volts, slope, intercept) in corners.items():
        deviation = [value / slope + intercept - level for level, value in zip(SWEEP_LEVELS_DBFS, volts)]
        law.plot(SWEEP_LEVELS_DBFS, volts, marker="o", markersize=3, color=COLOURS[corner],
                 label=f"{corner} ({slope * 1e3:.2f} mV/dB)")
        error.plot(SWEEP_LEVELS_DBFS, deviation, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    law.plot([-60, 0], [0.2, 0.8], color="grey", linestyle="--", linewidth=1, label="10 mV/dB, zero at -80 dBFS")
    law.set_xlabel("Input level (dBFS)")
    law.set_ylabel("rssi (V)")
    law.legend(fontsize=7)
    for limit in (-CONFORMANCE_LIMIT_DB, CONFORMANCE_LIMIT_DB):
        error.axhline(limit, color="red", linewidth=0.8, linestyle=":")
    error.set_ylim(-2, 2)
    error.set_xlabel("Input level (dBFS)")
    error.set_ylabel("Error against fitted line (dB)")
    error.legend(fontsize=7)
    for axes in (law, error):
        axes.grid(True, linewidth=0.4)
    title(figure, "Trimmed law at three corners, codes held (sweep bench)", f"{label_text}; {' / '.join(sorted(kinds))}")
    figure.tight_layout()
    save(figure, output)


def read_log(run, bench, corner, kinds):
    """A bench's log at a corner and its figures; the log's netlist kind is added to kinds."""
    path = bench_log(run, bench, corner)
    print(f"plot: reading {path}", flush=True)
    kinds.add(netlist_kind(path.parent))
    return path, figures(path)


# slope and output against their codes
def plot_trims(run, label_text, output):
    corners, kinds = {}, set()
    for corner in CORNERS:
        path, found = read_log(run, "trims", corner, kinds)
        corners[corner] = (pick(found, [f"slope_code{code}_mv_db" for code in range(SLOPE_CODES)], path),
                           pick(found, [f"output_code{code}_v" for code in range(INTERCEPT_CODES)], path))

    figure, (slope_axes, tap_axes) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, (slopes, outputs) in corners.items():
        slope_axes.plot(range(SLOPE_CODES), slopes, marker="o", markersize=3, color=COLOURS[corner], label=corner)
        tap_axes.plot(range(INTERCEPT_CODES), [value * 1e3 for value in outputs], marker="o", markersize=2.5,
                      color=COLOURS[corner], label=corner)
    slope_axes.set_xticks(range(0, SLOPE_CODES, 3))
    tap_axes.set_xticks(range(0, INTERCEPT_CODES, 4))
    slope_axes.set_xlabel("Slope code")
    slope_axes.set_ylabel("Slope, -50 to -10 dBFS (mV/dB)")
    slope_axes.set_title("3 us a level, so below the settled slope", fontsize=8)
    tap_axes.set_xlabel("Intercept code")
    tap_axes.set_ylabel("rssi at -30 dBFS (mV)")
    tap_axes.set_title("Taps stepped at the pins, through the decoder", fontsize=8)
    for axes in (slope_axes, tap_axes):
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=7)
    title(figure, "Trim codes at three corners (trims bench)", f"{label_text}; {' / '.join(sorted(kinds))}")
    figure.tight_layout()
    save(figure, output)


def seeds_from_run(run):
    """Untrimmed and trimmed intercept error of each seed of the trim bench, from its own folders."""
    folders = sorted(Path(run).glob("spec/trim/typical_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != SEEDS:
        raise PlotError(f"{run}/spec/trim: {len(folders)} sample folders at typical, not {SEEDS}")
    seeds, kinds = [], set()
    for folder in folders:
        path = folder / "command.log"
        seeds.append(tuple(pick(figures(path), ["untrimmed_intercept_error_db", "intercept_error_db"], path)))
        kinds.add(netlist_kind(folder))
    return seeds, " / ".join(sorted(kinds))


def seeds_from_record(path):
    """The same from a trim record in doc/records, whose header names its run and netlist."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    header = " ".join(line for line in lines[:3] if line.startswith("#"))
    commit = re.search(r"commit ([0-9a-f]{7,40})", header)
    kind = re.search(r"(schematic|extracted|model)", lines[0] if lines else "")
    if not commit or not kind:
        raise PlotError(f"{path}: the header names no commit or no netlist")
    if "# Every figure printed" not in lines:
        raise PlotError(f"{path}: no '# Every figure printed' section")

    # pair each seed's untrimmed error with the error after trim that follows it
    seeds, untrimmed = [], None
    for number, line in enumerate(lines[lines.index("# Every figure printed") + 1:], lines.index("# Every figure printed") + 2):
        match = FIGURE.match(line)
        if not match or match[1] not in ("untrimmed_intercept_error_db", "intercept_error_db"):
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {match[1]} is {match[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match[1]} is {match[2]}")
        if match[1] == "untrimmed_intercept_error_db":
            if untrimmed is not None:
                raise PlotError(f"{path}:{number}: a seed with no intercept_error_db")
            untrimmed = value
        else:
            if untrimmed is None:
                raise PlotError(f"{path}:{number}: a seed with no untrimmed_intercept_error_db")
            seeds.append((untrimmed, value))
            untrimmed = None
    if untrimmed is not None or len(seeds) != SEEDS:
        raise PlotError(f"{path}: {len(seeds)} complete seeds, not {SEEDS}")
    netlist = "schematic" if kind[1] == "schematic" else kind[1]
    return seeds, f"make record at commit {commit[1]}", netlist


# intercept spread of the seeds before and after trim
def plot_trim_spread(run, label_text, record, source, output):
    use_run = source == "run" or (source == "auto" and (Path(run) / "spec" / "trim").is_dir())
    if use_run:
        print(f"plot: reading {run}/spec/trim/typical_sample_*/command.log", flush=True)
        seeds, kind = seeds_from_run(run)
        where = f"{label_text}, trim bench\nVerilog-A model, each seed's parameters from {kind}"
    else:
        print(f"plot: reading {record}", flush=True)
        seeds, made_by, kind = seeds_from_record(Path(record))
        where = f"{made_by}, {Path(record).name}; {kind}"
    ranked = sorted(seeds)
    rank = range(1, len(ranked) + 1)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.axhspan(-INTERCEPT_TRIM_LIMIT_DB, INTERCEPT_TRIM_LIMIT_DB, color="green", alpha=0.1, label="row limit after trim")
    axes.plot(rank, [before for before, _ in ranked], "o", markerfacecolor="none", color="grey", label="untrimmed")
    axes.plot(rank, [after for _, after in ranked], "o", color="tab:blue", label="after trim")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xticks(list(rank))
    axes.tick_params(axis="x", labelsize=7)
    axes.set_xlabel("Seed, in order of untrimmed error")
    axes.set_ylabel("Intercept against -80 dBFS (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    title(figure, f"Intercept of {len(seeds)} mismatch seeds at typical, before and after trim", where)
    figure.tight_layout()
    save(figure, output)


def tone_mv(times, volts, start, stop, frequency, points=5000):
    """Peak of one tone over [start, stop], from the waveform interpolated onto an even grid."""
    if times[0] > start or times[-1] < stop:
        raise PlotError(f"the waveform does not cover {start * 1e6:g} to {stop * 1e6:g} us")
    index, real, imaginary = 0, 0.0, 0.0
    for step in range(points):
        moment = start + (step + 0.5) * (stop - start) / points
        while times[index + 1] < moment:
            index += 1
        share = (moment - times[index]) / (times[index + 1] - times[index])
        value = volts[index] + share * (volts[index + 1] - volts[index])
        real += value * math.cos(2 * math.pi * frequency * moment)
        imaginary += value * math.sin(2 * math.pi * frequency * moment)
    return 2 * math.hypot(real, imaginary) / points * 1e3


# rssi after the 20 dB steps
def plot_settle(run, label_text, output):
    traces, kinds = [], set()
    for corner in CORNERS:
        path = bench_log(run, "settle", corner)
        print(f"plot: reading {path} and its step waveforms", flush=True)
        found = figures(path)
        kinds.add(netlist_kind(path.parent))
        volts_per_db = pick(found, ["law_mv_db"], path)[0] * 1e-3
        if volts_per_db <= 0:
            raise PlotError(f"{path}: law_mv_db is {volts_per_db * 1e3:g}")
        for name in STEPS:
            final, settle_us = pick(found, [f"final_{name}_v", f"settle_{name}_us"], path)
            try:
                times, volts = read_columns(path.parent / f"step_{name}.txt")
            except (OSError, SettleError) as problem:
                raise PlotError(str(problem)) from None
            if times[-1] < BEFORE_S + AFTER_S - 1e-9:
                raise PlotError(f"{path.parent / f'step_{name}.txt'}: ends at {times[-1] * 1e6:.1f} us")

            # print the ripple over the window that gives the final value
            tail = [value for time, value in zip(times, volts) if time >= BEFORE_S + AFTER_S - 5e-6]
            first, second = (tone_mv(times, volts, BEFORE_S + AFTER_S - 5e-6, BEFORE_S + AFTER_S, harmonic * IF_HZ)
                             for harmonic in (1, 2))
            print(f"plot: settle {corner} {name}: {settle_us:.1f} us, ripple over the last 5 us "
                  f"{(max(tail) - min(tail)) * 1e3:.2f} mV peak to peak, {first:.2f} mV peak at 2 MHz, "
                  f"{second:.2f} mV peak at 4 MHz", flush=True)
            traces.append((corner, name, settle_us, [(time - BEFORE_S) * 1e6 for time in times], volts,
                           [(value - final) / volts_per_db for value in volts]))

    figure, (wave, band) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, name, settle_us, after_us, volts, off_db in traces:
        style = "-" if name == "up" else "--"
        wave.plot(after_us, volts, style, color=COLOURS[corner], linewidth=1, label=f"{corner} {name}, {settle_us:.1f} us")
        band.plot(after_us, off_db, style, color=COLOURS[corner], linewidth=0.7)
    wave.set_xlabel("Time after the step (us)")
    wave.set_ylabel("rssi (V)")
    wave.set_title("-20 to 0 dBFS (solid) and back (dashed)", fontsize=8)
    band.axhspan(-1, 1, color="green", alpha=0.1)
    band.axvline(SETTLE_LIMIT_US, color="red", linewidth=0.8, linestyle=":")
    band.set_ylim(-4, 4)
    band.set_xlim(-2, AFTER_S * 1e6)
    band.set_xlabel("Time after the step (us)")
    band.set_ylabel("rssi - final (dB of the law)")
    band.set_title("Within 1 dB (shaded) by 20 us", fontsize=8)
    for axes in (wave, band):
        axes.grid(True, linewidth=0.4)
    wave.legend(fontsize=6, ncol=2, loc="lower right")
    title(figure, "Settling after 20 dB steps (settle bench)", f"{label_text}; {' / '.join(sorted(kinds))}")
    figure.tight_layout()
    save(figure, output)


def held_series(run):
    """Held intercept error at each corner and supply as (temperatures, errors in dB), in temperature order."""
    series, kinds = {}, set()
    for corner in CORNERS:
        path, found = read_log(run, "drift", corner, kinds)
        for vdd in sorted({supply for supply, _ in HELD_CONDITIONS[corner]}):
            temps = sorted(temp for supply, temp in HELD_CONDITIONS[corner] if supply == vdd)
            errors = pick(found, [f"intercept_error_{condition_tag(vdd, temp)}_db" for temp in temps], path)
            series[corner, vdd] = (temps, errors)
    return series, kinds


# held intercept against temperature
def plot_held(run, label_text, output):
    series, kinds = held_series(run)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for (corner, vdd), (temps, errors) in series.items():
        print(f"plot: held {corner} {vdd:.2f} V: "
              f"{', '.join(f'{error:+.2f} dB at {temp} C' for temp, error in zip(temps, errors))}", flush=True)
        style = "--" if vdd == SUPPLY_RANGE_V[0] else "-." if vdd == SUPPLY_RANGE_V[1] else "-"
        marker, size = ("o", 3) if corner == "typical" else ("s" if corner == "slow_cold" else "^", 6)
        axes.plot(temps, errors, linestyle=style, marker=marker, markersize=size, color=COLOURS[corner],
                  label=f"{corner}, {vdd:.2f} V")

    # limits, with every point kept inside the axes
    for limit in (-HELD_LIMIT_DB, HELD_LIMIT_DB):
        axes.axhline(limit, color="red", linewidth=0.8, linestyle=":",
                     label=f"limits, ±{HELD_LIMIT_DB:g} dB" if limit > 0 else None)
    values = [error for _, errors in series.values() for error in errors]
    axes.set_ylim(min(-2.0, min(values) - 0.3), max(2.0, max(values) + 0.3))
    ticks = sorted({temp for temps, _ in series.values() for temp in temps})
    axes.set_xticks(ticks)
    axes.set_xlim(ticks[0] - 10, ticks[-1] + 10)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Intercept against -80 dBFS (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, ncol=2)
    title(figure, "Intercept with the codes from 27 C and 1.2 V held, by supply and temperature (drift bench)",
          f"{label_text}; {' / '.join(sorted(kinds))}")
    figure.tight_layout()
    save(figure, output)


# drawn cascade, rendered by layout/plot.py
def plot_layout(image, label_text, output):
    path = Path(image)
    if not path.is_file():
        raise PlotError(f"{path}: missing; make layout-plot renders it")
    picture = plt.imread(path)
    height, width = picture.shape[:2]
    figure = plt.figure(figsize=(8, 8 * height / width + 0.5))
    axes = figure.add_axes([0, 0, 1, height / width * 8 / (8 * height / width + 0.5)])
    axes.imshow(picture, interpolation="antialiased")
    axes.axis("off")
    figure.suptitle(f"Cascade as drawn in Magic (GDS with EXTBlock added)\n{label_text}", fontsize=9)
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from a signoff run's bench logs.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "lowdex"),
                        help="signoff run folder (holds spec/BENCH/CORNER/command.log)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--run-name", help="name of the run for the titles, instead of the commit of its checkout")
    parser.add_argument("--record", default=str(ROOT / "doc" / "records" / "trim.typical.txt"),
                        help="trim record used when the run has no trim bench")
    parser.add_argument("--trim-source", choices=("auto", "run", "record"), default="auto")
    parser.add_argument("--layout-image", help="render of the GDS by layout/plot.py")
    parser.add_argument("--layout-gds", help="the GDS that was rendered, to name its commit (default: the run's checkout)")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"comma-separated subset of {', '.join(PLOTS)}")
    options = parser.parse_args(argv)

    wanted = [name for name in options.only.split(",") if name]
    unknown = [name for name in wanted if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        if "layout" in wanted:
            if not options.layout_image:
                raise PlotError("the layout plot needs --layout-image")
            gds = Path(options.layout_gds or Path(options.run).parent.parent / "layout" / "cascade.gds")
            if not gds.is_file():
                raise PlotError(f"{gds}: missing")
            commit = git_commit(gds)
            if not (options.run_name or commit):
                raise PlotError(f"{gds} is not inside a git checkout; name the run with --run-name")
            plot_layout(options.layout_image, options.run_name or f"make layout of commit {commit}", out / "layout.png")
        simulated = [name for name in wanted if name != "layout"]
        if simulated:
            if not (Path(options.run) / "spec").is_dir():
                raise PlotError(f"{options.run}/spec: missing; run signoff first or name a run folder")
            label_text = run_label(options.run, options.run_name)
            if "law" in wanted:
                plot_law(options.run, label_text, out / "law.png")
            if "trims" in wanted:
                plot_trims(options.run, label_text, out / "trims.png")
            if "trim_spread" in wanted:
                plot_trim_spread(options.run, label_text, options.record, options.trim_source, out / "trim_spread.png")
            if "settle" in wanted:
                plot_settle(options.run, label_text, out / "settle.png")
            if "held" in wanted:
                plot_held(options.run, label_text, out / "held.png")
    except PlotError as problem:
        print(f"plot: failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
