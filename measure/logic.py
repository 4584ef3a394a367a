"""Trim decoder testbench and flow reports"""

import math
import re

SUMMARY = re.compile(r"^logic summary (.*)$", re.M)
SUMMARY_FIELDS = ("view", "vectors", "reset_checks", "failures")
FLOW_LINE = re.compile(r"^flow (\S+)(?: (\S+) (\S+))? = (\S+)$")
FLOW_CORNERS = ("slow", "fast")
FLOW_CHECKS = ("setup", "hold")
FLOW_VIOLATIONS = ("drc", "antenna", "unrouted")
FLOW_COUNTS = (*FLOW_VIOLATIONS, "untimed")
# OpenSTA gives a slack of about 1e30 where no path is constrained
UNTIMED_SLACK = 1e20


class LogicError(ValueError):
    """A testbench log or a flow report that can't give a figure."""


def read_summary(text, view):
    """Vectors, reset checks and failures from the summary line of one testbench run."""
    lines = SUMMARY.findall(text)
    if len(lines) != 1:
        raise LogicError(f"{view}: {len(lines)} summary lines in the testbench log, expected one")
    fields = {}
    for item in lines[0].split():
        name, equals, value = item.partition("=")
        if not equals or name not in SUMMARY_FIELDS or name in fields:
            raise LogicError(f"{view}: unreadable summary field {item!r}")
        fields[name] = value
    if set(fields) != set(SUMMARY_FIELDS):
        raise LogicError(f"{view}: summary lacks {sorted(set(SUMMARY_FIELDS) - set(fields))}")
    if fields["view"] != view:
        raise LogicError(f"{view}: summary is of view {fields['view']!r}")
    counts = {}
    for name in SUMMARY_FIELDS[1:]:
        if not fields[name].isdigit():
            raise LogicError(f"{view}: {name} is {fields[name]!r}, not a count")
        counts[name] = int(fields[name])
    return counts


def combine_summaries(summaries):
    """Failures summed over the runs, and vectors of the run that checked fewest."""
    if not summaries:
        raise LogicError("no testbench run to combine")
    failures = sum(summary["failures"] for summary in summaries)
    vectors = min(summary["vectors"] for summary in summaries)
    return failures, vectors


def read_flow_report(text):
    """Worst setup or hold slack over both corners, and violations, from the routed decoder's report."""
    slacks, counts = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("flow "):
            continue
        match = FLOW_LINE.match(line)
        if not match:
            raise LogicError(f"unreadable report line {line!r}")
        kind, corner, check, value = match.groups()
        if kind == "slack" and corner in FLOW_CORNERS and check in FLOW_CHECKS:
            key, store = (corner, check), slacks
        elif kind in FLOW_COUNTS and corner is None:
            key, store = kind, counts
        else:
            raise LogicError(f"unknown report line {line!r}")
        if key in store:
            raise LogicError(f"{line!r} is given twice")
        store[key] = value

    missing = [f"slack {corner} {check}" for corner in FLOW_CORNERS for check in FLOW_CHECKS
               if (corner, check) not in slacks]
    missing += [name for name in FLOW_COUNTS if name not in counts]
    if missing:
        raise LogicError(f"report lacks {', '.join(missing)}")

    worst = None
    for key, value in slacks.items():
        try:
            slack = float(value)
        except ValueError:
            raise LogicError(f"slack {' '.join(key)} is {value!r}, not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_SLACK:
            raise LogicError(f"slack {' '.join(key)} is {value!r}, so no path was timed")
        if worst is None or slack < worst[0]:
            worst = (slack, key)
    for name, value in counts.items():
        if not value.isdigit():
            raise LogicError(f"{name} count is {value!r}, not a count")
        counts[name] = int(value)
    if counts["untimed"]:
        raise LogicError(f"{counts['untimed']} ports lie on no timed path, so the slack leaves them out")
    violations = sum(counts[name] for name in FLOW_VIOLATIONS)
    return worst[0], worst[1], violations
