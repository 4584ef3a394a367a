"""Tester trim tool"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from trim.procedure import AIM_INTERCEPT_DBFS, TAP_STEP_V, dac_factor

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def tool(*arguments, stdin=None):
    """Run python3 -m trim; returns the exit code, the JSON report (or None) and stderr."""
    done = subprocess.run([sys.executable, "-m", "trim", *map(str, arguments)], cwd=ROOT, input=stdin,
                          capture_output=True, text=True, timeout=60)
    try:
        report = json.loads(done.stdout)
    except json.JSONDecodeError:
        report = None
    return done.returncode, report, done.stderr


def passes(name):
    """The data lines of a case, comments dropped."""
    lines = (CASES / name).read_text().splitlines()
    return [line for line in lines if line.split("#", 1)[0].strip()]


# known device: 9.5 mV/dB and zero at -77 dBFS need slope code 10 and tap 24
def test_known_device():
    print("straight-line device, 9.5 mV/dB at mid codes, zero at -77 dBFS")
    code, report, errors = tool(CASES / "trim_known.txt")
    assert code == 0, errors
    assert report["status"] == "done"
    assert report["slope_code"] == 10
    assert report["intercept_code"] == 24
    assert report["untrimmed_slope_mv_db"] == pytest.approx(9.5, abs=1e-3)
    assert report["untrimmed_intercept_dbfs"] == pytest.approx(-77.0, abs=1e-3)
    assert report["untrimmed_intercept_error_db"] == pytest.approx(3.0, abs=1e-3)
    assert report["slope_mv_db"] == pytest.approx(10.0, abs=1e-3)

    # eight taps of 3.226 mV leave 1.194 mV at the aim, which is 0.119 dB at 10 mV/dB
    assert report["aim_intercept_dbfs"] == pytest.approx(-79.7)
    assert report["residual_db"] == pytest.approx((27e-3 - 8 * TAP_STEP_V) / 10e-3, abs=1e-3)
    assert report["at_limit"] is False
    assert report["passes_used"] == 3
    assert report["next"] is None and report["errors"] == []


def test_half_step_device_keeps_intercept():
    print("device half a slope step between codes 10 and 11, zero at -77 dBFS")
    code, report, errors = tool(CASES / "trim_half_step.txt")
    assert code == 0, errors
    assert report["slope_code"] == 10
    assert report["slope_mv_db"] / 10.0 - 1 == pytest.approx(dac_factor(10) / dac_factor(10.5) - 1, abs=1e-4)
    assert report["intercept_code"] == 24
    assert abs(report["residual_db"]) < 0.5 * TAP_STEP_V / (report["slope_mv_db"] * 1e-3)

    # setting the -50 dBFS reading to the aimed line's instead would take tap 25 and miss by more than half a tap
    slope_v_db = report["slope_mv_db"] * 1e-3
    low = report["given"][1]["output_m50_v"]
    naive_code = 16 + round((0.010 * (-50.0 - AIM_INTERCEPT_DBFS) - low) / TAP_STEP_V)
    naive_zero = -77.0 - (naive_code - 16) * TAP_STEP_V / slope_v_db
    assert naive_code == 25
    assert abs(naive_zero - AIM_INTERCEPT_DBFS) > 0.5 * TAP_STEP_V / slope_v_db


# twice the slope must end at code 0, not at a mid code, and say so
def test_steep_device_reaches_limits():
    print("device twice as steep as nominal, zero at -55 dBFS")
    code, report, errors = tool(CASES / "trim_limit.txt")
    assert code == 0, errors
    assert (report["slope_code"], report["intercept_code"]) == (0, 31)
    assert report["at_limit"] is True
    assert report["untrimmed_slope_mv_db"] == pytest.approx(20.0, abs=1e-3)


def test_stdin_matches_file():
    print("the known device from standard input and from a file")
    from_file = tool(CASES / "trim_known.txt")
    from_stdin = tool(stdin=(CASES / "trim_known.txt").read_text())
    from_dash = tool("-", stdin=(CASES / "trim_known.txt").read_text())
    assert from_file[0] == from_stdin[0] == from_dash[0] == 0
    assert from_file[1] == from_stdin[1] == from_dash[1]


def test_commas_match_blanks():
    print("the known device as comma-separated values")
    text = "\n".join(",".join(line.split()) for line in passes("trim_known.txt")) + "\n"
    code, report, errors = tool(stdin=text)
    assert code == 0, errors
    assert (report["slope_code"], report["intercept_code"]) == (10, 24)


@pytest.mark.parametrize("given", [0, 1, 2])
def test_pass_by_pass(given):
    print(f"the known device with {given} of its 3 passes given")
    lines = passes("trim_known.txt")
    code, report, errors = tool(stdin="".join(line + "\n" for line in lines[:given]))
    assert code == 3, errors
    assert report["status"] == "next"
    wanted = lines[given].split()
    assert report["next"] == {"slope_code": int(wanted[0]), "intercept_code": int(wanted[1])}
    assert f"slope code {wanted[0]}, intercept code {wanted[1]}" in errors
    assert report["passes_used"] == given
    assert len(report["given"]) == given
    if given:
        assert report["untrimmed_slope_mv_db"] == pytest.approx(9.5, abs=1e-3)
    if given == 2:
        assert report["slope_code"] == 10 and report["intercept_code"] is None


# each case is the known device with one line spoilt; what came before it is still worked out
REFUSALS = [
    ("trim_missing.txt", 3, "is missing", 1, False),
    ("trim_missing_field.csv", 4, "is missing", 2, False),
    ("trim_not_finite.txt", 3, "not a finite", 1, False),
    ("trim_infinite.txt", 2, "not a finite", 0, False),
    ("trim_falling.txt", 3, "does not rise", 1, False),
    ("trim_millivolts.txt", 3, "out of range", 1, False),
    ("trim_code_range.txt", 4, "out of range 0 to 31", 2, False),
    ("trim_garbled.txt", 3, "not a number", 1, False),
    ("trim_wrong_codes.txt", 3, "the procedure sets slope code 10", 1, True),
    ("trim_extra_pass.txt", 5, "after the trim finished", 3, True),
]


@pytest.mark.parametrize("name, line, reason, used, parses", REFUSALS)
def test_refusal_keeps_what_was_given(name, line, reason, used, parses):
    print(f"{name}: refused at line {line}, {used} passes still used")
    text = (CASES / name).read_text().splitlines()
    code, report, errors = tool(CASES / name)
    assert code == 1
    assert f"line {line}: " in errors and reason in errors
    assert report is not None, "no report printed"
    assert report["status"] == "refused"
    assert [error["line"] for error in report["errors"]] == [line]
    assert report["errors"][0]["text"] == text[line - 1]
    assert report["passes_used"] == used

    # every line that parsed is in the report
    data = [number for number, words in enumerate(text, 1) if words.split("#", 1)[0].strip()]
    assert [entry["line"] for entry in report["given"]] == [number for number in data if parses or number != line]

    if used >= 1:
        assert report["untrimmed_slope_mv_db"] == pytest.approx(9.5, abs=1e-3)
    if used >= 2:
        assert report["slope_code"] == 10
    if used == 3:
        assert report["intercept_code"] == 24


def test_missing_file_is_a_usage_error(tmp_path):
    print("a file that is not there")
    code, report, errors = tool(tmp_path / "absent.txt")
    assert code == 2
    assert report is None
    assert "absent.txt" in errors


def test_blank_input_asks_for_the_first_pass():
    print("no passes at all")
    code, report, _ = tool(stdin="# nothing measured yet\n\n")
    assert code == 3
    assert report["next"] == {"slope_code": 8, "intercept_code": 16}


def test_nominal_device_takes_one_tap_down():
    print("nominal device, zero at -80 dBFS, trimmed one tap down to the aim")
    code, report, errors = tool(CASES / "trim_nominal.txt")
    assert code == 0, errors
    assert (report["slope_code"], report["intercept_code"]) == (8, 15)
    assert report["passes_used"] == 3
    assert report["residual_db"] == pytest.approx(TAP_STEP_V / 10e-3 - (AIM_INTERCEPT_DBFS + 80.0), abs=1e-3)


# transistor-level passes from the sweep bench's log give the bench's own codes
@pytest.mark.parametrize("corner, codes", [("slow_cold", (8, 11)), ("fast_hot", (11, 14))])
def test_sweep_bench_passes(corner, codes):
    print(f"passes of the sweep bench's trim at {corner}")
    code, report, errors = tool(CASES / f"trim_sweep_{corner}.txt")
    assert code == 0, errors
    assert (report["slope_code"], report["intercept_code"]) == codes
    assert report["passes_used"] == 3
