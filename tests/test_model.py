"""Fits of the behavioural model"""

import cmath
import math
from pathlib import Path

import pytest

from benches.chip import SimulationError
from benches.model import CascadeNets
from measure.model import (FitError, dac_weights, fit_rectifier, fit_stage, input_offsets, intrinsic_gain, largest_difference_db,
                           line, mirror_gain, rectify, rectify_mean, stage_from_ratio, sum_diode, sum_node, tanh_fundamental)

CASES = Path(__file__).parent / "cases"
AMPLITUDES = (0.0, 0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3)
STAGE_INPUTS = (0.002, 0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.13, 0.17, 0.22, 0.3, 0.4)


# rectifier shape: 2/(K+1) at rest, towards 1 at full swing
def test_rectifier_ends():
    assert rectify(0.0, 4.0, 0.04) == pytest.approx(0.4)
    assert rectify_mean(0.0, 4.0, 0.04) == pytest.approx(0.4)
    assert rectify(1.0, 4.0, 0.04) == pytest.approx(1.0, abs=1e-9)
    assert rectify(-1.0, 4.0, 0.04) == pytest.approx(1.0, abs=1e-9)
    assert 0.4 < rectify_mean(0.1, 4.0, 0.04) < rectify_mean(0.2, 4.0, 0.04) < 1.0


def test_rectifier_fit_recovers_known_shape():
    currents = [0.9e-6 * rectify_mean(value, 3.5, 0.041) for value in AMPLITUDES]
    weight, ratio, knee, residual = fit_rectifier(AMPLITUDES, currents)
    assert weight == pytest.approx(0.9e-6, rel=0.01)
    assert ratio == pytest.approx(3.5, rel=0.02)
    assert knee == pytest.approx(0.041, rel=0.02)
    assert residual < 1e-10


# a current twice as large gives twice the weight and the same shape
def test_rectifier_fit_scales():
    currents = [1.8e-6 * rectify_mean(value, 3.5, 0.041) for value in AMPLITUDES]
    weight, ratio, _, _ = fit_rectifier(AMPLITUDES, currents)
    assert weight == pytest.approx(1.8e-6, rel=0.01)
    assert ratio == pytest.approx(3.5, rel=0.02)


def test_rectifier_fit_rejects_bad_input():
    currents = [0.9e-6 * rectify_mean(value, 3.5, 0.041) for value in AMPLITUDES]
    with pytest.raises(FitError):
        fit_rectifier(AMPLITUDES, currents[:-1])
    with pytest.raises(FitError):
        fit_rectifier(AMPLITUDES, currents[:5] + [float("nan")] + currents[6:])
    with pytest.raises(FitError):
        fit_rectifier(AMPLITUDES, list(reversed(currents)))


def test_stage_fit_recovers_gain_and_limit():
    outputs = [0.95 * tanh_fundamental(value, 3.4, 0.29) for value in STAGE_INPUTS]
    gain, limit, residual = fit_stage(STAGE_INPUTS, outputs, 0.95)
    assert gain == pytest.approx(3.4, rel=0.005)
    assert limit == pytest.approx(0.29, rel=0.005)
    assert residual < 1e-6


# the IF peak of a hard-limited sine is 4/pi of the limit
def test_stage_fundamental_of_a_square():
    assert tanh_fundamental(1.0, 1e4, 0.25) == pytest.approx(4 / math.pi * 0.25, rel=1e-3)
    assert tanh_fundamental(1e-4, 3.0, 0.25) == pytest.approx(3e-4, rel=1e-6)


def test_stage_fit_rejects_swapped_curve():
    outputs = [tanh_fundamental(value, 3.4, 0.29) for value in STAGE_INPUTS]
    with pytest.raises(FitError):
        fit_stage(STAGE_INPUTS, list(reversed(outputs)))
    with pytest.raises(FitError):
        fit_stage(STAGE_INPUTS[:3], outputs[:3])


def test_stage_pole_from_phase():
    ratio = 3.4 / (1 + 1j * 2e6 / 16e6)
    gain, pole = stage_from_ratio(ratio, 2e6)
    assert gain == pytest.approx(3.4, rel=1e-9)
    assert pole == pytest.approx(16e6, rel=1e-9)


# a lead, or an inverted stage, is not a pole
def test_stage_pole_rejects_lead_and_inversion():
    with pytest.raises(FitError):
        stage_from_ratio(3.4 / (1 - 1j * 2e6 / 16e6), 2e6)
    with pytest.raises(FitError):
        stage_from_ratio(-3.4 / (1 + 1j * 2e6 / 16e6), 2e6)
    with pytest.raises(FitError):
        stage_from_ratio(complex(float("nan"), 0.0), 2e6)


def test_intrinsic_gain():
    assert intrinsic_gain(3.0, 0.0, 0.3) == pytest.approx(3.0)
    assert intrinsic_gain(3.0 * (1 - 0.25), 0.15, 0.3) == pytest.approx(3.0)
    assert intrinsic_gain(3.0 * (1 - 0.25), -0.15, 0.3) == pytest.approx(3.0)
    assert intrinsic_gain(1.0, 0.29, 0.3) is None


def chain(offsets, gains, limits, correction, stage_input=0.0):
    outputs, previous = [], stage_input
    for index, (offset, gain, limit) in enumerate(zip(offsets, gains, limits)):
        previous = limit * math.tanh(gain * (previous + offset) / limit) + (correction if index == 0 else 0.0)
        outputs.append(previous)
    return outputs


def test_offsets_from_rest_outputs():
    offsets = [0.4e-3, -0.3e-3, 0.2e-3, -0.5e-3, 0.1e-3, 0.25e-3]
    gains, limits = [3.4] * 6, [0.29] * 6
    outputs = chain(offsets, gains, limits, correction=-2e-3)
    found = input_offsets(outputs, 0.0, gains, limits, -2e-3)
    assert found == pytest.approx(offsets, abs=1e-9)


# the loop's correction enters at S1's output, so its sign matters
def test_offsets_keep_correction_sign():
    offsets = [0.4e-3, 0.0, 0.0, 0.0, 0.0, 0.0]
    gains, limits = [3.4] * 6, [0.29] * 6
    outputs = chain(offsets, gains, limits, correction=-1.36e-3)
    found = input_offsets(outputs, 0.0, gains, limits, 1.36e-3)
    assert found[0] != pytest.approx(0.4e-3, abs=1e-5)


def test_offsets_reject_missing_stage():
    with pytest.raises(FitError):
        input_offsets([0.0] * 5, 0.0, [3.4] * 6, [0.29] * 6, 0.0)
    with pytest.raises(FitError):
        input_offsets([0.0] * 5 + [float("inf")], 0.0, [3.4] * 6, [0.29] * 6, 0.0)


def test_dac_weights():
    currents = {0: 2.8e-6, 1: 2.9e-6, 2: 3.0e-6, 4: 3.2e-6, 8: 3.6e-6}
    base, bits = dac_weights(currents)
    assert base == pytest.approx(2.8 / 3.6)
    assert bits == pytest.approx([0.1 / 3.6, 0.2 / 3.6, 0.4 / 3.6, 0.8 / 3.6])
    assert base + bits[3] == pytest.approx(1.0)


def test_dac_weights_reject_bad_input():
    with pytest.raises(FitError):
        dac_weights({0: 2.8e-6, 1: 2.9e-6, 2: 3.0e-6, 8: 3.6e-6})
    with pytest.raises(FitError):
        dac_weights({0: 3.6e-6, 1: 2.9e-6, 2: 3.0e-6, 4: 3.2e-6, 8: 2.8e-6})


def test_sum_node_round_trip():
    knee, leak, rest, test = 0.033, 1.5e-6, 0.4e-6, 0.5e-6
    diode = sum_diode(rest + test, rest, knee, leak)
    drop = knee * math.log(diode / rest)
    found_knee, found_leak = sum_node(rest, diode, drop, test)
    assert found_knee == pytest.approx(knee, rel=1e-6)
    assert found_leak == pytest.approx(leak, rel=1e-6)
    assert sum_diode(rest, rest, knee, leak) == pytest.approx(rest, rel=1e-9)


def test_sum_node_rejects_swapped_readings():
    with pytest.raises(FitError):
        sum_node(0.87e-6, 0.41e-6, 0.025, 0.5e-6)
    with pytest.raises(FitError):
        sum_node(0.41e-6, 0.87e-6, -0.025, 0.5e-6)


# a mirror whose gain falls 0.27% a microamp, read at 0.46 and 2.5 uA over rest
def test_mirror_gain_known_curve():
    gain, curve = 1.0118, -2.7e3
    steps = [0.46e-6, 2.5e-6]
    copies = [gain * step + curve * step ** 2 for step in steps]
    found_gain, found_curve = mirror_gain(steps, copies)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_curve == pytest.approx(curve, rel=1e-6)
    # a straight mirror reads no curve, and a rising one a curve of the other sign
    assert mirror_gain(steps, [gain * step for step in steps])[1] == pytest.approx(0.0, abs=1e-3)
    assert mirror_gain(steps, [gain * step - curve * step ** 2 for step in steps])[1] == pytest.approx(-curve, rel=1e-6)


def test_mirror_gain_rejects_bad_input():
    with pytest.raises(FitError):
        mirror_gain([2.5e-6, 0.46e-6], [2.5e-6, 0.46e-6])
    with pytest.raises(FitError):
        mirror_gain([0.46e-6, 0.5e-6], [0.46e-6, 0.5e-6])
    with pytest.raises(FitError):
        mirror_gain([0.46e-6, 2.5e-6], [0.46e-6, float("nan")])
    with pytest.raises(FitError):
        mirror_gain([0.46e-6], [0.46e-6])


# the worst difference is found whichever sweep runs high
def test_largest_difference_either_order():
    model = [0.20, 0.30, 0.40]
    transistors = [0.20, 0.305, 0.397]
    assert largest_difference_db(model, transistors, 0.01) == (pytest.approx(0.5), 1)
    assert largest_difference_db(transistors, model, 0.01) == (pytest.approx(0.5), 1)
    transistors = [0.20, 0.303, 0.394]
    assert largest_difference_db(model, transistors, 0.01) == (pytest.approx(0.6), 2)


def test_largest_difference_rejects_bad_input():
    with pytest.raises(FitError):
        largest_difference_db([0.2, 0.3], [0.2], 0.01)
    with pytest.raises(FitError):
        largest_difference_db([0.2, float("nan")], [0.2, 0.3], 0.01)
    with pytest.raises(FitError):
        largest_difference_db([0.2, 0.3], [0.2, 0.3], -0.01)


def test_stages_traced_in_extracted_netlist():
    nets = CascadeNets((CASES / "model_cascade.spice").read_text())
    assert nets.stages == [("s1p", "s1n"), ("a2p", "a2n"), ("b3p", "b3n"), ("c4p", "c4n"), ("d5p", "d5n"), ("s6p", "s6n")]
    assert nets.vtop == "top"
    assert nets.node(1, 0) == "xdut.s1p"
    assert nets.node(3, 1) == "xdut.xcas.b3n"
    assert nets.tails[0] == ["xdut.xcas.x32", "xdut.xcas.x33"]
    assert nets.tails[1] == ["xdut.xcas.x34", "xdut.xcas.x35"]
    assert nets.tails[6] == ["xdut.xcas.x54", "xdut.xcas.x55"]
    assert len(nets.tails) == 7 and all(len(pair) == 2 for pair in nets.tails)


def test_stages_traced_in_schematic():
    text = "\n".join([".subckt cascade vdd vss inp inn vbn vbr isum s1p s1n s6p s6n", "xrhead vdd vtop vss rppd w=4u l=27u",
                      "xs2 vtop vss s1p s1n s2p s2n vbn lim_stage", "xr1 vss s1p s1n isum vbr rectifier", ".ends cascade"])
    nets = CascadeNets(text)
    assert nets.stages[3] == ("s4p", "s4n")
    assert nets.vtop == "vtop"
    assert nets.tails[6] == ["xdut.xcas.xr6.xmat", "xdut.xcas.xr6.xmbt"]


def test_broken_chain_fails():
    text = (CASES / "model_cascade.spice").read_text()
    with pytest.raises(SimulationError):
        CascadeNets(text.replace("X8 c4p b3n t4", "X8 c4p b3n t9"))
    with pytest.raises(SimulationError):
        CascadeNets("* no cascade here\n")


# a rectifier with a tail missing can't be weighted
def test_missing_tail_fails():
    text = (CASES / "model_cascade.spice").read_text()
    with pytest.raises(SimulationError):
        CascadeNets(text.replace("X38 t2a vbr vss vss", "X38 t2a vbn vss vss"))


def test_line():
    slope, offset = line([0.0, 1.0, 2.0, 3.0], [1.0, 3.0, 5.0, 7.0])
    assert slope == pytest.approx(2.0)
    assert offset == pytest.approx(1.0)
    slope, _ = line([3.0, 2.0, 1.0, 0.0], [7.0, 5.0, 3.0, 1.0])
    assert slope == pytest.approx(2.0)
    with pytest.raises(FitError):
        line([1.0], [2.0])
    with pytest.raises(FitError):
        line([1.0, 1.0], [2.0, 3.0])
