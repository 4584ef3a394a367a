"""Transistor runs of the whole channel"""

import concurrent.futures
import math
import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IF_HZ = 2e6
FULL_SCALE_VPK = 0.2
SOURCE_OHMS = 1e3
COMMON_MODE_V = 0.6
HOLD_S = 25e-6
AVERAGE_S = 5e-6
MAX_STEP = "10n"
MID_SLOPE, MID_INTERCEPT = 8, 16

# options of the transistor benches, chosen at each corner against the tight setting (doc/notes/sim_options.rst)
TIGHT_OPTIONS = "reltol=1e-4 method=gear"
CORNER_OPTIONS = {"typical": "reltol=3e-4 method=trap", "slow_cold": "reltol=2e-4 method=gear", "fast_hot": "reltol=3e-4 method=trap"}
CORNER_MAX_STEP = {"typical": "20n", "fast_hot": "20n"}
# A run that stalls ("timestep too small") runs again down this ladder, each setting once: the tight
# setting, then the trapezoidal method at the same tolerance with a 5 ns step. Gear and trap stall at
# different points, so the last setting does not repeat the stall that the tight one met; the
# enable runs at the hold's release stalled at trap and at gear, but at neither with 5 ns.
RERUN_LADDER = ((TIGHT_OPTIONS, MAX_STEP), ("reltol=1e-4 method=trap", "5n"))
# ngspice processes a bench runs at a time; LOWDEX_WORKERS lowers it where several benches share the cores
WORKERS = int(os.environ.get("LOWDEX_WORKERS", "4"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"unable to open|no such command|too (few|many) parameters|undefined parameter|could not find", re.I | re.M)

# Every Channel in one bench shares these, so the bench never runs more than WORKERS ngspice processes.
_SLOTS = threading.BoundedSemaphore(WORKERS)


def bench_options(corner=None):
    """Simulator options of a bench at a corner; a corner that the comparison did not clear gets the tight setting."""
    return CORNER_OPTIONS.get(corner or os.environ.get("SIGNOFF_CORNER", ""), TIGHT_OPTIONS)


def next_setting(options, max_step):
    """The setting after (options, max_step) on the rerun ladder: its first one from a bench setting,
    the one below from a ladder setting, None from the last."""
    ladder = list(RERUN_LADDER)
    setting = (options, max_step)
    if setting in ladder:
        index = ladder.index(setting) + 1
        return ladder[index] if index < len(ladder) else None
    return ladder[0]


def rerun_lines(lines, setting, following):
    """A deck's lines with its options line and transient step moved from setting to following."""
    options_line = f".options {setting[0]}"
    if options_line not in lines:
        raise SimulationError(f"the deck has no line '{options_line}' to rerun it with other options")
    moved = []
    for line in lines:
        if line == options_line:
            line = f".options {following[0]}"
        elif line.startswith(".tran "):
            words = line.split()
            line = " ".join(following[1] if word == setting[1] else word for word in words)
        moved.append(line)
    return moved


def bench_max_step(corner=None):
    """Largest time step of a bench at a corner, chosen with its options; 10 ns where the comparison did not clear more."""
    return CORNER_MAX_STEP.get(corner or os.environ.get("SIGNOFF_CORNER", ""), MAX_STEP)


BENCH_OPTIONS = bench_options()


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a figure unmeasured."""


def amplitude(dbfs):
    """Differential peak volts at the open source terminals."""
    return FULL_SCALE_VPK * 10 ** (dbfs / 20)


def bits(code, width, prefix):
    return [(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(width - 1, -1, -1)]


def label(dbfs):
    return f"m{-dbfs:g}" if dbfs < 0 else f"p{dbfs:g}"


def top_netlist(netlist_text):
    """cells/lowdex.spice with the cascade written in, unless the cells' netlist already holds a cascade (a drawn one)."""
    top = (ROOT / "cells" / "lowdex.spice").read_text()
    cascade = "" if re.search(r"(?im)^\s*\.subckt\s+cascade\s", netlist_text) else (ROOT / "cells" / "cascade.spice").read_text()
    lines = []
    for line in top.splitlines():
        if re.match(r"(?i)^\s*\.include\s+\"?cascade\.spice\"?\s*$", line):
            lines.append(cascade)
        elif re.match(r"(?i)^\s*\.(include|lib)\b", line):
            raise SimulationError(f"cells/lowdex.spice includes a file the benches do not know: {line.strip()}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


class Channel:
    """Decks of the macro, run in one folder with the corner's header and the cells' netlist.

    With core set, the bench drives the decoder's outputs (one tap, the slope bits, pd low) and the
    analog core is simulated without the decoder's transistors, which are static in such a run.
    options and max_step replace the configuration's simulator options in this channel's decks.
    """

    def __init__(self, folder=None, header=None, netlist=None, core=False, options=None, max_step=None,
                 common_mode=COMMON_MODE_V, log=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.core = core
        self.options = options
        self.max_step = max_step or bench_max_step()
        self.common_mode = float(common_mode)
        self.log = log or (lambda text: print(text, flush=True))
        self.runs = 0
        self.reruns = 0
        self.cpu_seconds = 0.0
        self._count = threading.Lock()
        self._top = None

    def _top_file(self):
        with self._count:
            if self._top is None:
                # Write by rename, since a second channel in the same folder may be reading it.
                self._top = self.folder / "lowdex_top.spice"
                partial = self.folder / f"lowdex_top.{os.getpid()}.{id(self)}.tmp"
                partial.write_text(top_netlist(self.netlist.read_text()))
                partial.replace(self._top)
        return self._top

    def _preamble(self, title, slope_code, intercept_code, conditions, code_pins=None):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{self._top_file()}"']
        if self.options:
            lines.append(f".options {self.options}")
        if conditions:
            lines += [f".temp {conditions['temp']}", f".param vdd={conditions['vdd']}"]
        lines += [
            "vsupply vdd 0 {vdd}",
            "ibench vdd ibias dc 10u",
            "venable en 0 {vdd}",
        ]
        if self.core:
            taps = " ".join(f"tap{tap}" for tap in range(31, -1, -1))
            for tap in range(32):
                lines.append(f"vtap{tap} tap{tap} 0 {{{int(tap == intercept_code)}*vdd}}")
            for name, value in bits(slope_code, 4, "sl"):
                lines.append(f"v{name} {name} 0 {{{value}*vdd}}")
            lines += ["vpd pd 0 0", f"xdut vdd 0 inp inn ibias en {taps} sl3 sl2 sl1 sl0 pd rssi lowdex_core"]
        else:
            if code_pins is None:
                code_pins = [f"v{name} {name} 0 {{{value}*vdd}}" for name, value in bits(slope_code, 4, "slope") + bits(intercept_code, 5, "icpt")]
            lines += code_pins
            lines.append("xdut vdd 0 inp inn ibias en slope3 slope2 slope1 slope0 icpt4 icpt3 icpt2 icpt1 icpt0 rssi lowdex")
        lines += ["rload rssi 0 100k", "cload rssi 0 2p"]
        return lines

    def _source(self, schedule, stop):
        """A 2 MHz differential sine at the common mode, whose amplitude follows schedule, a list of (start time, dBFS), through 1 kOhm a leg."""
        points, previous = ["0", f"{amplitude(schedule[0][1]):.6e}"], amplitude(schedule[0][1])
        for start, dbfs in schedule[1:]:
            points += [f"{start:.9e}", f"{previous:.6e}", f"{start + 10e-9:.9e}", f"{amplitude(dbfs):.6e}"]
            previous = amplitude(dbfs)
        points += [f"{stop + 1e-6:.9e}", f"{previous:.6e}"]
        omega = f"{2 * math.pi * IF_HZ:.9e}"
        return [
            f"vamplitude envelope 0 pwl({' '.join(points)})",
            f"bsourcep sourcep 0 v={self.common_mode}+0.5*v(envelope)*sin({omega}*time)",
            f"bsourcen sourcen 0 v={self.common_mode}-0.5*v(envelope)*sin({omega}*time)",
            f"rsourcep sourcep inp {SOURCE_OHMS:g}",
            f"rsourcen sourcen inn {SOURCE_OHMS:g}",
        ]

    def _quiet_source(self):
        return [f"vcommon common 0 {self.common_mode}", f"rsourcep common inp {SOURCE_OHMS:g}", f"rsourcen common inn {SOURCE_OHMS:g}"]

    def _run(self, name, lines, setting=None):
        with self._count:
            self.runs += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        notes = self.folder / f"{name}.err"
        deck.write_text("\n".join(lines + [".end", ""]))

        # keep stderr apart, since its notes can land inside a buffered line of measures
        with _SLOTS:
            started = time.monotonic()
            with open(log, "w") as out, open(notes, "w") as err:
                process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=out, stderr=err)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            wall = time.monotonic() - started
        cpu = usage.ru_utime + usage.ru_stime
        with self._count:
            self.cpu_seconds += cpu
        output = log.read_text(errors="replace")
        text = output + notes.read_text(errors="replace")
        setting = setting or (self.options, self.max_step)
        following = next_setting(*setting) if self.options else None
        if "timestep too small" in text.lower() and following and f".options {setting[0]}" in lines:
            # the stalled run is repeated at the next setting of the ladder
            with self._count:
                self.reruns += 1
            self.log(f"{name}: timestep too small at {setting[0]} and {setting[1]} steps, "
                     f"running again at {following[0]} and {following[1]} steps")
            rerun = "tight" if following == RERUN_LADDER[0] else "last"
            return self._run(f"{name}_{rerun}", rerun_lines(lines, setting, following), following)
        if process.returncode != 0 or FATAL.search(text):
            found = FATAL.search(text)
            raise SimulationError(f"ngspice run {name} failed ({found[0].strip() if found else f'exit {process.returncode}'}); "
                                  f"see {log} and {notes}")
        self.log(f"{name}: done, {wall:.0f} s wall, {cpu:.0f} CPU s")
        return output

    @staticmethod
    def _values(text, names, log):
        found = {}
        for name in names:
            match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
            if not match:
                raise SimulationError(f"measure {name} missing in {log}")
            value = float(match[1])
            if not math.isfinite(value):
                raise SimulationError(f"measure {name} is {value} in {log}")
            found[name] = value
        return found

    def transient(self, name, schedule, stop, measures, slope_code=MID_SLOPE, intercept_code=MID_INTERCEPT, conditions=None,
                  saves=("v(rssi)",), extra=(), code_pins=None):
        """One transient from the no-input operating point; measures maps a name to the text of its .meas after 'tran NAME'.

        With schedule None the source stays quiet at its common mode for the whole run.
        """
        source = self._quiet_source() if schedule is None else self._source(schedule, stop)
        lines = self._preamble(f"lowdex {name}", slope_code, intercept_code, conditions, code_pins) + source
        lines += list(extra)
        lines += [f".save {' '.join(saves)}", f".tran {self.max_step} {stop:.9e} 0 {self.max_step}"]
        lines += [f".meas tran {key} {text}" for key, text in measures.items()]
        text = self._run(name, lines)
        return self._values(text, list(measures), self.folder / f"{name}.log")

    def waveform(self, name, schedule, stop, slope_code=MID_SLOPE, intercept_code=MID_INTERCEPT, conditions=None):
        """One transient from the no-input operating point; returns the file that holds its rssi waveform."""
        lines = self._preamble(f"lowdex {name}", slope_code, intercept_code, conditions) + self._source(schedule, stop)
        lines += [".save v(rssi)", f".tran {self.max_step} {stop:.9e} 0 {self.max_step}", ".control", "run",
                  "set wr_singlescale", f"wrdata {name}.txt v(rssi)", ".endc"]
        self._run(name, lines)
        path = self.folder / f"{name}.txt"
        if not path.exists():
            raise SimulationError(f"ngspice run {name} wrote no waveform; see {self.folder / (name + '.log')}")
        return path

    def levels(self, name, levels_dbfs, slope_code=MID_SLOPE, intercept_code=MID_INTERCEPT, hold=HOLD_S, conditions=None,
               average=AVERAGE_S):
        """Output averaged over whole IF cycles at the end of each level (the last 5 us), held in turn."""
        if not 0 < average <= hold:
            raise SimulationError(f"average of {average * 1e6:g} us does not fit a hold of {hold * 1e6:g} us")
        schedule = [(index * hold, dbfs) for index, dbfs in enumerate(levels_dbfs)]
        measures = {}
        for index in range(len(levels_dbfs)):
            end = (index + 1) * hold
            measures[f"level{index}"] = f"avg v(rssi) from={end - average:.9e} to={end:.9e}"
        values = self.transient(name, schedule, hold * len(levels_dbfs), measures, slope_code, intercept_code, conditions)
        return [values[key] for key in measures]

    def levels_each(self, name, levels_dbfs, slope_code=MID_SLOPE, intercept_code=MID_INTERCEPT, hold=HOLD_S, conditions=None):
        """As levels, but every level is its own run from the operating point, run side by side."""
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(self.levels, f"{name}_{label(dbfs)}", [dbfs], slope_code, intercept_code, hold, conditions)
                    for dbfs in levels_dbfs]
            return [job.result()[0] for job in jobs]

    def levels_in_parallel(self, name, levels_dbfs, slope_code=MID_SLOPE, intercept_code=MID_INTERCEPT, chunk=3, workers=3):
        """As levels, split into runs of a few levels each, every run starting from its operating point."""
        groups = [list(levels_dbfs[start:start + chunk]) for start in range(0, len(levels_dbfs), chunk)]
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            jobs = [pool.submit(self.levels, f"{name}{index}", group, slope_code, intercept_code) for index, group in enumerate(groups)]
            return [value for job in jobs for value in job.result()]

    def operating_points(self, name, intercept_codes, slope_code=MID_SLOPE, vdd=None):
        """Output at no input for each intercept code, from operating points in one ngspice session."""
        vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD", 1.2))
        lines = self._preamble(f"lowdex {name}", slope_code, intercept_codes[0], None) + self._quiet_source() + [".control"]
        names = []
        for index, code in enumerate(intercept_codes):
            lines += [f"alter v{pin} dc={value * vdd}" for pin, value in bits(code, 5, "icpt")]
            lines += ["op", f"let tap{index} = v(rssi)", f'echo "tap{index} = $&tap{index}"']
            names.append(f"tap{index}")
        lines.append(".endc")
        text = self._run(name, lines)
        values = self._values(text, names, self.folder / f"{name}.log")
        return [values[key] for key in names]

    def slope_points(self, name, slope_codes, intercept_code=MID_INTERCEPT, vdd=None, probe="v(xdut.xcore.vbr)"):
        """A node of the core at no input for each slope code set at the pins, from operating points in one session."""
        vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD", 1.2))
        lines = self._preamble(f"lowdex {name}", slope_codes[0], intercept_code, None) + self._quiet_source() + [".control"]
        names = []
        for index, code in enumerate(slope_codes):
            lines += [f"alter v{pin} dc={value * vdd}" for pin, value in bits(code, 4, "slope")]
            lines += ["op", f"let point{index} = {probe}", f'echo "point{index} = $&point{index}"']
            names.append(f"point{index}")
        lines.append(".endc")
        text = self._run(name, lines)
        values = self._values(text, names, self.folder / f"{name}.log")
        return [values[key] for key in names]

    def output_at_rest(self, name, slope_code, intercept_code, conditions=None):
        """Output with no input, from an operating point."""
        lines = self._preamble(f"lowdex {name}", slope_code, intercept_code, conditions) + self._quiet_source()
        lines += [".control", "op", "let rest = v(rssi)", 'echo "rest = $&rest"', ".endc"]
        text = self._run(name, lines)
        return self._values(text, ["rest"], self.folder / f"{name}.log")["rest"]

    def report(self):
        print(f"ngspice_runs = {self.runs}")
        print(f"stalled_reruns = {self.reruns}")
        print(f"cpu_s = {self.cpu_seconds:.1f}", flush=True)
