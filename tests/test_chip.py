"""Deck helpers of the channel runs"""

import pytest

import math

from benches.chip import (RERUN_LADDER, Channel, SimulationError, amplitude, bits, label, next_setting, rerun_lines,
                          top_netlist)


def test_levels_in_volts():
    assert amplitude(0) == pytest.approx(0.2)
    assert amplitude(-60) == pytest.approx(200e-6)
    assert amplitude(-50) == pytest.approx(632.5e-6, rel=1e-3)
    assert amplitude(-10) == pytest.approx(63.25e-3, rel=1e-3)


def test_code_bits_msb_first():
    assert bits(8, 4, "slope") == [("slope3", 1), ("slope2", 0), ("slope1", 0), ("slope0", 0)]
    assert bits(1, 5, "icpt")[-1] == ("icpt0", 1)
    assert bits(16, 5, "icpt")[0] == ("icpt4", 1)


def test_measures_are_read():
    text = "level0              =  3.012000e-01 from=  2.000e-05 to=  2.500e-05\nlevel1 = 7.1e-01\n"
    assert Channel._values(text, ["level0", "level1"], "log") == {"level0": 0.3012, "level1": 0.71}


@pytest.mark.parametrize("text", ["level0 = failed\n", "", "level0 = nan\n", "level00 = 0.3\n"])
def test_missing_measure_fails(text):
    with pytest.raises(SimulationError):
        Channel._values(text, ["level0"], "log")


class FakeChannel:
    """Transient readings that follow the slope code, and a resting output that follows the tap."""

    def __init__(self):
        self.transients, self.rests = [], []

    def levels(self, name, levels, slope_code, intercept_code, conditions=None):
        self.transients.append((slope_code, intercept_code))
        return [0.001 * slope_code + 0.01 * (level + 80) + 0.003 * intercept_code for level in levels]

    def levels_each(self, name, levels, slope_code, intercept_code, hold=None, conditions=None):
        return self.levels(name, levels, slope_code, intercept_code, conditions)

    def output_at_rest(self, name, slope_code, intercept_code, conditions=None):
        self.rests.append((slope_code, intercept_code))
        return 0.05 + 0.003 * intercept_code


def test_tester_reads_a_tap_change_from_rest():
    from benches.law import Tester

    channel = FakeChannel()
    tester = Tester(channel)
    first = tester(8, 16)
    moved = tester(8, 20)
    assert channel.transients == [(8, 16)]
    assert sorted(channel.rests) == [(8, 16), (8, 20)]
    for level in first:
        assert moved[level] == pytest.approx(first[level] + 0.012)
    assert tester(5, 20) == pytest.approx({-50.0: 0.005 + 0.3 + 0.06, -10.0: 0.005 + 0.7 + 0.06})
    assert channel.transients == [(8, 16), (5, 20)]


def test_level_labels():
    assert label(-50.0) == "m50"
    assert label(0.0) == "p0"
    assert label(-4.5) == "m4.5"


def test_cascade_written_in_unless_drawn():
    schematic = top_netlist(".subckt lim_stage a b\n.ends\n")
    assert ".subckt cascade " in schematic and ".include" not in schematic
    drawn = top_netlist(".subckt cascade vdd vss inp inn vbn vbr isum s1p s1n s6p s6n\n.ends cascade\n")
    assert ".subckt cascade " not in drawn and ".subckt lowdex_core " in drawn


def pin_level(line, time):
    """Value of a pwl pin source at time, by linear interpolation."""
    words = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


# every intercept code read back from the pins halfway through its hold, most significant bit on icpt4
def test_stepped_pins_count_up():
    from benches.trims import stepped_pins

    codes = list(range(32))
    lines = stepped_pins(codes, 20e-6, 3e-6, 1.2, slope_code=8)
    assert "vslope3 slope3 0 1.2" in lines and "vslope0 slope0 0 0.0" in lines
    pins = {line.split()[0]: line for line in lines if line.startswith("vicpt")}
    for index, code in enumerate(codes):
        time = 20e-6 + (index + 0.5) * 3e-6
        read = sum((pin_level(pins[f"vicpt{bit}"], time) > 0.6) << bit for bit in range(5))
        assert read == code


def test_stepped_pins_hold_the_first_code_before_start():
    from benches.trims import stepped_pins

    lines = stepped_pins([5, 6], 10e-6, 3e-6, 1.2)
    pins = {line.split()[0]: line for line in lines if line.startswith("vicpt")}
    assert sum((pin_level(pins[f"vicpt{bit}"], 5e-6) > 0.6) << bit for bit in range(5)) == 5
    assert sum((pin_level(pins[f"vicpt{bit}"], 14e-6) > 0.6) << bit for bit in range(5)) == 6


def integrals(peak, phase, offset=0.5, window=5e-6, steps=20000):
    """Integrals of a 2 MHz ripple on an offset times a sine and a cosine at 2 MHz over window."""
    omega = 2 * math.pi * 2e6
    sine = cosine = 0.0
    for index in range(steps):
        time = (index + 0.5) * window / steps
        value = offset + peak * math.sin(omega * time + phase)
        sine += value * math.sin(omega * time) * window / steps
        cosine += value * math.cos(omega * time) * window / steps
    return sine, cosine


@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi / 2])
def test_ripple_of_a_known_sine(phase):
    from benches.ripple import ripple_mv

    assert ripple_mv(*integrals(0.003, phase)) == pytest.approx(3.0, rel=0.01)


def test_no_ripple_on_a_flat_output():
    from benches.ripple import ripple_mv

    assert ripple_mv(*integrals(0.0, 0.0)) < 0.01


@pytest.mark.parametrize("bad", [math.nan, None, math.inf])
def test_garbled_ripple_fails(bad):
    from benches.ripple import ripple_mv

    with pytest.raises(ValueError):
        ripple_mv(bad, 0.0)


# the threshold copy takes its biases by port name, so a reordered cell still gets them right
def test_threshold_deck_biases():
    from benches.channel import threshold_deck

    rest = {"vdd": 1.2, "vbr": 0.41, "isum": 0.62, "cinp": 0.71, "cinn": 0.72, "s6p": 0.81, "s6n": 0.82}
    lines = threshold_deck("header.spice", rest)
    text = "\n".join(lines)
    assert "vr0p r0p 0 0.710000" in lines and "vr0n r0n 0 0.720000" in lines
    assert "vr6p r6p 0 0.810000" in lines and "vr6b r6b 0 0.410000" in lines
    assert ".subckt replica_rectifier_in " in text and ".subckt replica_rectifier " in text
    assert "@n.xr0.xmas.nsg13_lv_nmos[vth]" in text and "@n.xr6.xmbs.nsg13_lv_nmos[vth]" in text


def test_threshold_deck_missing_bias_fails():
    from benches.channel import threshold_deck

    with pytest.raises(KeyError):
        threshold_deck("header.spice", {"vdd": 1.2, "vbr": 0.41, "isum": 0.62})


class WindowChannel(Channel):
    """A channel that records the measures of its transient instead of running ngspice."""

    def __init__(self):
        super().__init__(folder="/nonexistent", header="h", netlist="n")

    def transient(self, name, schedule, stop, measures, *args, **kwargs):
        self.schedule, self.stop, self.measures = schedule, stop, measures
        return {key: 0.0 for key in measures}


def test_levels_read_the_end_of_each_hold():
    channel = WindowChannel()
    channel.levels("slope", [-50.0, -10.0], hold=3e-6, average=2e-6)
    assert channel.schedule == [(0.0, -50.0), (3e-6, -10.0)]
    assert channel.stop == pytest.approx(6e-6)
    assert channel.measures["level0"] == "avg v(rssi) from=1.000000000e-06 to=3.000000000e-06"
    assert channel.measures["level1"] == "avg v(rssi) from=4.000000000e-06 to=6.000000000e-06"


@pytest.mark.parametrize("average", [5e-6, 0.0, -1e-6])
def test_average_outside_the_hold_fails(average):
    with pytest.raises(SimulationError):
        WindowChannel().levels("slope", [-50.0, -10.0], hold=3e-6, average=average)


def ramp_integrals(peak, creep, start=15e-6, window=5e-6, steps=20000):
    """Integrals over window from start of a 2 MHz ripple riding on a ramp of creep volts per second."""
    omega = 2 * math.pi * 2e6
    middle = start + window / 2
    sine = cosine = ramp = 0.0
    for index in range(steps):
        time = start + (index + 0.5) * window / steps
        value = 0.5 + creep * (time - middle) + peak * math.sin(omega * time + 0.4)
        sine += value * math.sin(omega * time) * window / steps
        cosine += value * math.cos(omega * time) * window / steps
        ramp += value * (time - middle) * window / steps
    return sine, cosine, ramp


@pytest.mark.parametrize("creep", [1e3, -1e3, 0.0])
def test_ripple_on_a_ramp(creep):
    from benches.ripple import ripple_mv

    sine, cosine, ramp = ramp_integrals(0.0005, creep)
    assert ripple_mv(sine, cosine, ramp, 15e-6) == pytest.approx(0.5, rel=0.01)


def test_ramp_alone_reads_no_ripple():
    from benches.ripple import ripple_mv

    sine, cosine, ramp = ramp_integrals(0.0, 1e3)
    assert ripple_mv(sine, cosine, ramp, 15e-6) < 0.005

    # without its correction the same ramp reads 2 creep / omega, 0.16 mV
    assert ripple_mv(sine, cosine, 0.0, 15e-6) == pytest.approx(2e3 / (2 * math.pi * 2e6) * 1e3, rel=0.01)


@pytest.mark.parametrize("window", [4.9e-6, 0.0])
def test_window_of_part_cycles_fails(window):
    from benches.ripple import ripple_mv

    with pytest.raises(ValueError):
        ripple_mv(0.0, 0.0, 0.0, 15e-6, window)


def test_garbled_ramp_fails():
    from benches.ripple import ripple_mv

    with pytest.raises(ValueError):
        ripple_mv(0.0, 0.0, math.nan, 15e-6)


# every slope code read back from the pins, most significant bit on slope3, the tap held
def test_stepped_slope_pins_count_up():
    from benches.trims import stepped_slope_pins

    codes = list(range(16))
    lines = stepped_slope_pins(codes, 1e-6, 0.5e-6, 1.08, intercept_code=16)
    assert "vicpt4 icpt4 0 1.08" in lines and "vicpt0 icpt0 0 0.0" in lines
    pins = {line.split()[0]: line for line in lines if line.startswith("vslope")}
    assert len(pins) == 4
    for index, code in enumerate(codes):
        time = 1e-6 + (index + 0.5) * 0.5e-6
        read = sum((pin_level(pins[f"vslope{bit}"], time) > 0.54) << bit for bit in range(4))
        assert read == code


class RecordingChannel:
    """Stands in for a Channel: records the transient it is asked for and reads back each code's index."""

    def transient(self, name, schedule, stop, measures, code_pins=None, saves=()):
        self.name, self.schedule, self.stop, self.measures, self.saves = name, schedule, stop, measures, saves
        return {key: float(key[len("code"):]) for key in measures}


def test_stepped_run_reads_the_end_of_each_code():
    from benches.trims import stepped_run

    channel = RecordingChannel()
    values = stepped_run(channel, "slope_dac", [], 3, 1e-6, 0.5e-6, 0.2e-6, "v(xdut.xcore.vbr)", None)
    assert values == [0.0, 1.0, 2.0]
    assert channel.stop == pytest.approx(2.5e-6)
    assert channel.measures["code0"] == "avg v(xdut.xcore.vbr) from=1.300000000e-06 to=1.500000000e-06"
    assert channel.measures["code2"] == "avg v(xdut.xcore.vbr) from=2.300000000e-06 to=2.500000000e-06"
    assert channel.saves == ("v(xdut.xcore.vbr)",) and channel.schedule is None


def test_rerun_ladder_goes_down_once():
    # a bench setting goes to the ladder's top, each ladder setting to the one below, the last to none
    assert next_setting("reltol=3e-4 method=trap", "20n") == RERUN_LADDER[0]
    assert next_setting(*RERUN_LADDER[0]) == RERUN_LADDER[1]
    assert next_setting(*RERUN_LADDER[-1]) is None
    assert RERUN_LADDER[0] != RERUN_LADDER[1]


def test_rerun_lines_move_options_and_step():
    lines = ["* deck", ".options reltol=3e-4 method=trap", "vsupply vdd 0 {vdd}", ".tran 20n 2.5e-05 0 20n", ".meas tran a avg v(x) from=20n"]
    moved = rerun_lines(lines, ("reltol=3e-4 method=trap", "20n"), ("reltol=1e-4 method=gear", "10n"))
    assert moved[1] == ".options reltol=1e-4 method=gear"
    assert moved[3] == ".tran 10n 2.5e-05 0 10n"
    # only the transient line's step words move
    assert moved[4] == lines[4] and moved[0] == lines[0] and moved[2] == lines[2]


def test_rerun_lines_need_the_options_line():
    with pytest.raises(SimulationError):
        rerun_lines(["* deck", ".tran 20n 1e-05 0 20n"], ("reltol=3e-4 method=trap", "20n"), RERUN_LADDER[0])
