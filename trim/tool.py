"""Tester trim tool"""

import argparse
import dataclasses
import json
import math
import sys

from .procedure import (AIM_INTERCEPT_DBFS, CAL_LEVELS_DBFS, INTERCEPT_CODES, SLOPE_CODES, TARGET_INTERCEPT_DBFS, TrimError,
                        line_through, trim)

# The trim runs at 1.2 V, so a reading at or beyond either rail is a wiring, enable or unit fault.
SUPPLY_V = 1.2

DONE, REFUSED, USAGE, NEXT_PASS = 0, 1, 2, 3

FIELDS = ("slope code", "intercept code", f"{CAL_LEVELS_DBFS[0]:g} dBFS reading", f"{CAL_LEVELS_DBFS[1]:g} dBFS reading")


class InputError(ValueError):
    """A line of tester input that the trim can't use."""


class PassNeeded(Exception):
    """The procedure asked for a pass beyond those given."""

    def __init__(self, slope_code, intercept_code):
        super().__init__(f"slope code {slope_code}, intercept code {intercept_code}")
        self.codes = (slope_code, intercept_code)


class CodesDiffer(Exception):
    """A given pass was taken at other codes than the procedure sets for it."""

    def __init__(self, line, message):
        super().__init__(message)
        self.line = line


@dataclasses.dataclass
class Pass:
    line: int
    slope_code: int
    intercept_code: int
    low_v: float
    high_v: float

    def readings(self):
        return {CAL_LEVELS_DBFS[0]: self.low_v, CAL_LEVELS_DBFS[1]: self.high_v}

    def as_json(self):
        return {"line": self.line, "slope_code": self.slope_code, "intercept_code": self.intercept_code,
                "output_m50_v": self.low_v, "output_m10_v": self.high_v}


def _fields(text):
    """The fields of one line: comma-separated when it has a comma, else split on blanks."""
    if "," in text:
        return [field.strip() for field in text.split(",")]
    return text.split()


def _code(text, name, count):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value) or value != int(value):
        raise InputError(f"{name} {text!r} is not a whole number")
    if not 0 <= value < count:
        raise InputError(f"{name} {int(value)} is out of range 0 to {count - 1}")
    return int(value)


def _reading(text, name):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{name} is {text}, not a finite voltage")
    if not 0.0 < value < SUPPLY_V:
        raise InputError(f"{name} {value:g} V is out of range: it must lie between 0 and {SUPPLY_V:g} V (volts, not mV)")
    return value


def parse_line(number, text):
    """One pass from one line, or raise InputError."""
    fields = _fields(text)
    for index, field in enumerate(fields[:len(FIELDS)]):
        if field in ("", "-"):
            raise InputError(f"{FIELDS[index]} is missing")
    if len(fields) < len(FIELDS):
        raise InputError(f"{FIELDS[len(fields)]} is missing: {len(fields)} fields, expected {len(FIELDS)} "
                         f"(slope code, intercept code, output in V at {CAL_LEVELS_DBFS[0]:g} and {CAL_LEVELS_DBFS[1]:g} dBFS)")
    if len(fields) > len(FIELDS):
        raise InputError(f"{len(fields)} fields, expected {len(FIELDS)}")

    slope_code = _code(fields[0], FIELDS[0], SLOPE_CODES)
    intercept_code = _code(fields[1], FIELDS[1], INTERCEPT_CODES)
    low = _reading(fields[2], FIELDS[2])
    high = _reading(fields[3], FIELDS[3])
    if high <= low:
        raise InputError(f"output does not rise from {CAL_LEVELS_DBFS[0]:g} to {CAL_LEVELS_DBFS[1]:g} dBFS "
                         f"({low:g} V, then {high:g} V): levels swapped or input not connected?")
    return Pass(number, slope_code, intercept_code, low, high)


def parse(lines):
    """Every pass that parses, and (line, message) for every line that does not."""
    passes, errors = [], []
    for number, raw in enumerate(lines, 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            passes.append(parse_line(number, text))
        except InputError as error:
            errors.append((number, str(error)))
    return passes, errors


class Replay:
    """Hands the procedure the given passes in order, and stops it where the next one is missing."""

    def __init__(self, passes):
        self.passes = passes
        self.used = 0
        self.asked = []

    def __call__(self, slope_code, intercept_code):
        self.asked.append((slope_code, intercept_code))
        if self.used >= len(self.passes):
            raise PassNeeded(slope_code, intercept_code)
        given = self.passes[self.used]
        if (given.slope_code, given.intercept_code) != (slope_code, intercept_code):
            raise CodesDiffer(given.line, f"pass {self.used + 1} was taken at slope code {given.slope_code}, "
                              f"intercept code {given.intercept_code}, but the procedure sets slope code {slope_code}, "
                              f"intercept code {intercept_code} for it")
        self.used += 1
        return given.readings()


def _rounded(value, digits=4):
    return None if value is None else round(value, digits)


def run(lines, log):
    """Replay the procedure on the given lines; returns the report and the exit code."""
    passes, errors = parse(lines)

    # use only the passes ahead of the first refused line, since the procedure can't step over one
    first_bad = min((number for number, _ in errors), default=None)
    usable = [given for given in passes if first_bad is None or given.line < first_bad]

    replay = Replay(usable)
    result, next_codes = None, None
    try:
        result = trim(replay, log=log)
    except PassNeeded as needed:
        next_codes = needed.codes
    except CodesDiffer as error:
        errors.append((error.line, str(error)))
        next_codes = replay.asked[-1]
    except TrimError as error:
        line = usable[replay.used - 1].line if replay.used else 0
        errors.append((line, str(error)))

    # refuse passes left over once the trim has finished
    if result is not None:
        for given in usable[replay.used:]:
            errors.append((given.line, f"pass {usable.index(given) + 1} given after the trim finished in {result.measurements} passes"))

    report = {
        "status": "refused" if errors else "next" if result is None else "done",
        "slope_code": None,
        "intercept_code": None,
        "untrimmed_slope_mv_db": None,
        "untrimmed_intercept_dbfs": None,
        "untrimmed_intercept_error_db": None,
        "slope_mv_db": None,
        "intercept_dbfs": None,
        "aim_intercept_dbfs": AIM_INTERCEPT_DBFS,
        "residual_db": None,
        "at_limit": None,
        "passes_used": replay.used,
        "next": None if next_codes is None else {"slope_code": next_codes[0], "intercept_code": next_codes[1]},
        "given": [given.as_json() for given in passes],
        "errors": [{"line": line, "text": lines[line - 1].rstrip() if 0 < line <= len(lines) else "", "message": message}
                   for line, message in sorted(errors)],
    }

    # report what the passes so far give, also when the procedure stopped early
    if replay.used:
        slope, intercept = line_through(usable[0].readings())
        report["untrimmed_slope_mv_db"] = _rounded(slope * 1e3)
        report["untrimmed_intercept_dbfs"] = _rounded(intercept)
        report["untrimmed_intercept_error_db"] = _rounded(intercept - TARGET_INTERCEPT_DBFS)

    # The procedure takes its second pass at the slope code it has chosen, which holds from then on.
    if len(replay.asked) > 1:
        report["slope_code"] = replay.asked[1][0]

    # take the codes and the last two-point line from a finished trim

    if result is not None:
        report.update({
            "slope_code": result.slope_code,
            "intercept_code": result.intercept_code,
            "slope_mv_db": _rounded(result.slope_v_db * 1e3),
            "intercept_dbfs": _rounded(result.intercept_dbfs),
            "residual_db": _rounded(result.residual_db),
            "at_limit": result.at_limit,
        })

    code = REFUSED if errors else NEXT_PASS if result is None else DONE
    return report, code


def main(argv=None, stdin=None, stdout=None, stderr=None):
    stdin, stdout, stderr = stdin or sys.stdin, stdout or sys.stdout, stderr or sys.stderr
    parser = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Replay the Lowdex two-point trim on tester readings and print the codes as JSON.",
        epilog="Each line holds one pass: slope code, intercept code, and the rssi output in volts at "
               f"{CAL_LEVELS_DBFS[0]:g} and {CAL_LEVELS_DBFS[1]:g} dBFS, separated by blanks or commas; "
               "'#' starts a comment. Exit status: 0 trimmed, 1 input refused, 2 usage or unreadable file, "
               "3 another pass is needed (its codes are under \"next\").")
    parser.add_argument("readings", nargs="?", default="-", help="file of passes, or - for standard input (the default)")
    try:
        options = parser.parse_args(argv)
    except SystemExit as exit_:
        return exit_.code

    # read every line before judging any
    try:
        if options.readings == "-":
            lines = stdin.read().splitlines()
        else:
            with open(options.readings) as text:
                lines = text.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        print(f"trim: can't read {options.readings}: {error}", file=stderr)
        return USAGE

    name = "stdin" if options.readings == "-" else options.readings
    report, code = run(lines, lambda text: print(text, file=stderr))
    for error in report["errors"]:
        print(f"trim: {name}: line {error['line']}: {error['message']}", file=stderr)
    if report["next"] is not None and code != DONE:
        print(f"trim: next pass: slope code {report['next']['slope_code']}, intercept code {report['next']['intercept_code']}",
              file=stderr)
    json.dump(report, stdout, indent=2)
    stdout.write("\n")
    return code
