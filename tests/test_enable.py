"""Enable-time measurement"""

import math

import pytest

from benches.enable import (AFTER_ENABLE_S, EDGE_S, ENABLE_AT_S, EnableError, case_figures, deck, enable_times, read_waveform,
                            time_within, window_mean)


def exponential(final, start_value, tau, start=ENABLE_AT_S, stop=40e-6, step=10e-9):
    """A waveform that holds start_value until start, then approaches final with time constant tau."""
    times, values = [], []
    count = int(round(stop / step))
    for index in range(count + 1):
        moment = index * step
        times.append(moment)
        if moment <= start:
            values.append(start_value)
        else:
            values.append(final + (start_value - final) * math.exp(-(moment - start) / tau))
    return times, values


# known answers
def test_rising_exponential_gives_tau_log_ratio():
    print("rising exponential from 0 to 0.4 V, tau 3 us, band 10 mV")
    times, values = exponential(0.4, 0.0, 3e-6)
    measured = time_within(times, values, ENABLE_AT_S, 0.4, 0.01)
    assert measured == pytest.approx(3e-6 * math.log(0.4 / 0.01), rel=1e-3)


def test_falling_exponential_is_measured_the_same_way():
    print("falling exponential from 0.8 to 0.4 V, tau 2 us, band 10 mV")
    times, values = exponential(0.4, 0.8, 2e-6)
    measured = time_within(times, values, ENABLE_AT_S, 0.4, 0.01)
    assert measured == pytest.approx(2e-6 * math.log(0.4 / 0.01), rel=1e-3)


def test_time_counts_from_enable_not_from_zero():
    print("the same step enabled 5 us later reads the same time")
    early = exponential(0.4, 0.0, 3e-6, start=ENABLE_AT_S)
    late = exponential(0.4, 0.0, 3e-6, start=ENABLE_AT_S + 5e-6)
    first = time_within(*early, ENABLE_AT_S, 0.4, 0.01)
    second = time_within(*late, ENABLE_AT_S, 0.4, 0.01)
    assert second - first == pytest.approx(5e-6, rel=1e-3)


def test_excursion_after_settling_restarts_the_count():
    print("a dip out of the band at 25 us sets the time")
    times, values = exponential(0.4, 0.0, 1e-6)
    values = [value - 0.05 if 24e-6 <= moment <= 25e-6 else value for moment, value in zip(times, values)]
    measured = time_within(times, values, ENABLE_AT_S, 0.4, 0.01)
    assert 25e-6 - ENABLE_AT_S < measured < 25.02e-6 - ENABLE_AT_S


def test_waveform_ending_outside_gives_none():
    print("a waveform still 1.5 dB off at the end is not settled")
    times, values = exponential(0.4, 0.0, 30e-6, stop=20e-6)
    assert time_within(times, values, ENABLE_AT_S, 0.4, 0.01) is None


def test_window_mean_of_a_ramp():
    print("mean of a ramp over its second half")
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert window_mean(times, values, 1.0, 2.0) == pytest.approx(1.5)


# one dB from the references, the worse level in both orders
def test_band_is_one_db_of_the_reference_law():
    print("references 0.2 and 0.5 V at -60 and -30 dBFS give 10 mV/dB")
    slow = exponential(0.5, 0.0, 3e-6)
    fast = exponential(0.2, 0.0, 1e-6)
    results, volts_per_db = enable_times({-30.0: slow, -60.0: fast}, {-60.0: 0.2, -30.0: 0.5})
    assert volts_per_db == pytest.approx(0.01)
    assert results[-30.0] == pytest.approx(3e-6 * math.log(0.5 / 0.01), rel=1e-3)
    assert results[-60.0] == pytest.approx(1e-6 * math.log(0.2 / 0.01), rel=1e-3)


def test_each_level_keeps_its_own_run():
    print("swapping the two runs swaps their times")
    references = {-60.0: 0.2, -30.0: 0.5}
    first, _ = enable_times({-30.0: exponential(0.5, 0.0, 3e-6), -60.0: exponential(0.2, 0.0, 1e-6)}, references)
    second, _ = enable_times({-30.0: exponential(0.5, 0.0, 1e-6), -60.0: exponential(0.2, 0.0, 3e-6)}, references)
    assert first[-30.0] > 2 * first[-60.0]
    assert second[-60.0] > 2 * second[-30.0]


def test_falling_law_is_refused():
    print("references that fall with level are refused")
    run = exponential(0.3, 0.0, 1e-6)
    with pytest.raises(EnableError):
        enable_times({-60.0: run, -30.0: run}, {-60.0: 0.5, -30.0: 0.2})


def test_missing_reference_is_refused():
    print("a level without its reference is refused")
    run = exponential(0.3, 0.0, 1e-6)
    with pytest.raises(EnableError):
        enable_times({-60.0: run, -30.0: run}, {-60.0: 0.2})


# damaged input
def test_garbled_waveform_is_refused(tmp_path):
    print("a garbled wrdata line is refused")
    path = tmp_path / "enable.txt"
    path.write_text("0 0.1\n1e-8 nonsense\n")
    with pytest.raises(EnableError):
        read_waveform(path)


def test_missing_waveform_is_refused(tmp_path):
    print("a missing wrdata file is refused")
    with pytest.raises(EnableError):
        read_waveform(tmp_path / "absent.txt")


def test_backwards_time_is_refused(tmp_path):
    print("time that runs backwards is refused")
    path = tmp_path / "enable.txt"
    path.write_text("0 0.1\n2e-8 0.2\n1e-8 0.3\n")
    with pytest.raises(EnableError):
        read_waveform(path)


def test_window_outside_the_waveform_is_refused():
    print("a final window past the end is refused")
    times, values = exponential(0.4, 0.0, 1e-6, stop=10e-6)
    with pytest.raises(EnableError):
        window_mean(times, values, 8e-6, 12e-6)


# both bench-current cases
REFERENCES = {-60.0: 0.2, -30.0: 0.5}


def test_cases_keep_their_own_runs_and_order():
    print("the switched case settles slower at -60 dBFS, and each case keeps its times")
    references = REFERENCES
    steady = {-60.0: exponential(0.2, 0.0, 1e-6), -30.0: exponential(0.5, 0.0, 2e-6)}
    switched = {-60.0: exponential(0.2, 0.0, 3e-6), -30.0: exponential(0.5, 0.0, 2e-6)}
    rows = case_figures({"": steady, "ibias_": switched}, references)
    assert [(case, level) for case, level, _, _ in rows] == [("", -60.0), ("", -30.0), ("ibias_", -60.0), ("ibias_", -30.0)]
    assert rows[0][2] == pytest.approx(1e-6 * math.log(0.2 / 0.01), rel=1e-3)
    assert rows[2][2] == pytest.approx(3e-6 * math.log(0.2 / 0.01), rel=1e-3)
    assert all(settled for _, _, _, settled in rows)

    swapped = case_figures({"": switched, "ibias_": steady}, references)
    assert swapped[0][2] == pytest.approx(rows[2][2])
    assert swapped[2][2] == pytest.approx(rows[0][2])


def test_unsettled_case_counts_its_whole_watch():
    print("a run still far off at its end counts as the whole watch after en, and is flagged")
    references = REFERENCES
    settled = {-60.0: exponential(0.2, 0.0, 1e-6), -30.0: exponential(0.5, 0.0, 1e-6)}
    railed = {-60.0: exponential(0.2, 0.6, 1e-3), -30.0: exponential(0.5, 0.0, 1e-6)}
    rows = case_figures({"": settled, "ibias_": railed}, references)
    assert rows[2] == ("ibias_", -60.0, AFTER_ENABLE_S, False)
    assert rows[3][3] and rows[3][2] < 10e-6


def test_case_without_a_level_is_refused():
    print("a case that lacks a level is refused")
    references = {-60.0: 0.2, -30.0: 0.5}
    full = {-60.0: exponential(0.2, 0.0, 1e-6), -30.0: exponential(0.5, 0.0, 1e-6)}
    with pytest.raises(EnableError):
        case_figures({"": full, "ibias_": {-60.0: full[-60.0]}}, references)
    with pytest.raises(EnableError):
        case_figures({}, references)


def source_line(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0]


def test_switched_bench_current_rises_with_en():
    print("the bench current and en share one 10 ns edge at the enable time")
    text = deck("enable", "header.spice", "cells.spice", "top.spice", -60.0, ENABLE_AT_S, 27e-6, "reltol=1e-4",
                switched_bias=True)
    edge = f"pwl(0 0 {ENABLE_AT_S:.9e} 0 {ENABLE_AT_S + EDGE_S:.9e}"
    bench = source_line(text, "ibench")
    assert bench.startswith("ibench vdd ibias dc 0 ") and edge in bench and bench.endswith(" 1e-05)")
    assert edge in source_line(text, "venable")
    assert EDGE_S == pytest.approx(10e-9)


def test_steady_bench_current_flows_from_the_start():
    print("without the switch the bench current is a steady 10 uA")
    text = deck("enable", "header.spice", "cells.spice", "top.spice", -60.0, ENABLE_AT_S, 27e-6, "reltol=1e-4")
    assert source_line(text, "ibench") == "ibench vdd ibias dc 1e-05"


def test_switched_bench_current_needs_an_edge():
    print("the reference run can't switch the bench current")
    with pytest.raises(EnableError):
        deck("reference", "header.spice", "cells.spice", "top.spice", -60.0, None, 25e-6, "reltol=1e-4", switched_bias=True)
