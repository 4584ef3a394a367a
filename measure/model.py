"""Fits of the behavioural model's parameters"""

import cmath
import math

QUADRATURE_POINTS = 32
SATURATED = 0.98


class FitError(ValueError):
    """Block results that can't give a model parameter."""


def _finite(name, *values):
    for value in values:
        if value is None or not math.isfinite(float(value)):
            raise FitError(f"{name} is {value!r}")


def rectify(volts, ratio, knee):
    """Small-device share of a K:1 cross-coupled pair rectifier at a differential input, 2/(K+1) at rest and 1 at full swing."""
    x = max(min(volts / knee, 80.0), -80.0)
    return 1 / (1 + ratio * math.exp(x)) + 1 / (1 + ratio * math.exp(-x))


def sharing(volts, ratio, knee):
    """Sensitivity of rectify to a shift of the K ratio, s(1-s) summed over both pairs."""
    x = max(min(volts / knee, 80.0), -80.0)
    first, second = 1 / (1 + ratio * math.exp(x)), 1 / (1 + ratio * math.exp(-x))
    return first * (1 - first) + second * (1 - second)


def rectify_mean(amplitude, ratio, knee, points=QUADRATURE_POINTS):
    """Mean of rectify over one cycle of a sine of the given differential peak."""
    # the function is even and a sine is symmetric, so a quarter cycle is enough
    total = 0.0
    for index in range(points):
        total += rectify(amplitude * math.sin(math.pi / 2 * (index + 0.5) / points), ratio, knee)
    return total / points


def _simplex(cost, start, scale, iterations=400, tolerance=1e-6):
    """Nelder-Mead minimum of cost from start."""
    size = len(start)
    points = [list(start)]
    for index in range(size):
        point = list(start)
        point[index] += scale[index]
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(size + 1), key=values.__getitem__)
        points, values = [points[i] for i in order], [values[i] for i in order]
        if max(abs(point[i] - points[0][i]) for point in points[1:] for i in range(size)) < tolerance:
            break
        centre = [sum(point[i] for point in points[:-1]) / size for i in range(size)]
        reflected = [2 * centre[i] - points[-1][i] for i in range(size)]
        value = cost(reflected)
        if value < values[0]:
            expanded = [3 * centre[i] - 2 * points[-1][i] for i in range(size)]
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = [(centre[i] + points[-1][i]) / 2 for i in range(size)]
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, size + 1):
                    points[index] = [(points[0][i] + points[index][i]) / 2 for i in range(size)]
                    values[index] = cost(points[index])
    best = min(range(size + 1), key=values.__getitem__)
    return points[best], values[best]


def fit_rectifier(amplitudes, currents):
    """Tail current, K ratio and knee of a rectifier from its mean current at several sine amplitudes.

    Returns (weight in A, ratio, knee in V, rms residual in A).
    """
    if len(amplitudes) != len(currents) or len(amplitudes) < 4:
        raise FitError(f"a rectifier fit needs four or more amplitudes with a current each, got {len(amplitudes)} and {len(currents)}")
    _finite("a rectifier amplitude or current", *amplitudes, *currents)
    if currents[-1] <= currents[0] or currents[0] <= 0:
        raise FitError(f"rectifier current does not rise with amplitude: {currents!r}")

    def weight_for(ratio, knee):
        shapes = [rectify_mean(amplitude, ratio, knee) for amplitude in amplitudes]
        weight = sum(current * shape for current, shape in zip(currents, shapes)) / sum(shape * shape for shape in shapes)
        return weight, shapes

    def cost(point):
        ratio, knee = math.exp(point[0]), math.exp(point[1])
        weight, shapes = weight_for(ratio, knee)
        return sum((current - weight * shape) ** 2 for current, shape in zip(currents, shapes))

    # start from the rest-to-full-swing ratio, which is 2/(K+1) for this shape
    share = max(min(currents[0] / max(currents), 0.9), 0.02)
    start = [math.log(max(2 / share - 1, 1.05)), math.log(0.03)]
    point, value = _simplex(cost, start, [0.3, 0.3])
    point, value = _simplex(cost, point, [0.05, 0.05])
    ratio, knee = math.exp(point[0]), math.exp(point[1])
    weight, _ = weight_for(ratio, knee)
    return weight, ratio, knee, math.sqrt(value / len(currents))


def stage_from_ratio(ratio, frequency):
    """Low-frequency gain and single pole of a stage from its complex output over input at one frequency."""
    _finite("a stage's small-signal ratio", ratio.real, ratio.imag)
    if abs(ratio) == 0:
        raise FitError("a stage's small-signal ratio is zero")
    lag = -cmath.phase(ratio)
    # a lag under 0.5 degrees or past 80 degrees is not one pole near 20 MHz
    if not 0.0087 < lag < 1.4:
        raise FitError(f"a stage lags {math.degrees(lag):.2f} degrees at {frequency:g} Hz, not a single pole")
    pole = frequency / math.tan(lag)
    return abs(ratio) * math.hypot(1, frequency / pole), pole


def intrinsic_gain(gain_at_rest, output, limit):
    """Gain at zero differential input of a tanh stage whose small-signal gain was taken with output at rest."""
    share = output / limit
    if abs(share) > 0.7:
        return None
    return gain_at_rest / (1 - share * share)


def input_offsets(outputs, stage_input, gains, limits, correction):
    """Input-referred offset of each stage from the DC differential outputs of the cascade at rest.

    outputs are S1 to S6 in volts, stage_input the DC across S1's input, correction the offset loop's
    share of S1's output in volts. A stage held within 2% of its limit gives only a bound.
    """
    count = len(outputs)
    if not (len(gains) == len(limits) == count) or count == 0:
        raise FitError(f"offsets need one gain and one limit for each of {count} stages")
    _finite("a stage output, gain or limit", stage_input, correction, *outputs, *gains, *limits)
    offsets, previous = [], stage_input
    for index, (output, gain, limit) in enumerate(zip(outputs, gains, limits)):
        level = output - (correction if index == 0 else 0.0)
        share = max(min(level / limit, SATURATED), -SATURATED)
        offsets.append(limit / gain * math.atanh(share) - previous)
        previous = output
    return offsets


def dac_weights(currents):
    """Unit current over its mid-code value at code 0 and for each bit, from the DAC output at codes 0, 1, 2, 4 and 8."""
    try:
        base, mid = currents[0], currents[8]
        bits = [currents[1], currents[2], currents[4]]
    except (KeyError, TypeError) as error:
        raise FitError(f"DAC currents needed at codes 0, 1, 2, 4 and 8: {currents!r}") from error
    _finite("a DAC current", base, mid, *bits)
    if not 0 < base < mid:
        raise FitError(f"the DAC does not rise from code 0 to 8: {base!r} to {mid!r}")
    return base / mid, [(value - base) / mid for value in bits] + [(mid - base) / mid]


def line(xs, ys):
    """Least-squares slope and offset."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError(f"a line needs two or more points, got {len(xs)} and {len(ys)}")
    _finite("a point", *xs, *ys)
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("a line needs two distinct abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def largest_difference_db(model, transistors, volts_per_db):
    """Largest difference between two sweeps on the same levels, in dB at the given slope, and the index where it lies."""
    if len(model) != len(transistors) or not model:
        raise FitError(f"sweeps differ in length: {len(model)} and {len(transistors)}")
    _finite("a reading", *model, *transistors, volts_per_db)
    if volts_per_db <= 0:
        raise FitError(f"the slope is {volts_per_db!r} V/dB, not rising")
    differences = [abs(a - b) / volts_per_db for a, b in zip(model, transistors)]
    worst = max(range(len(differences)), key=differences.__getitem__)
    return differences[worst], worst


def tanh_fundamental(amplitude, gain, limit, points=QUADRATURE_POINTS):
    """Peak of the IF component of limit * tanh(gain * x / limit) driven by a sine of the given peak."""
    # odd function and a symmetric sine, so a quarter cycle gives the whole integral
    total = 0.0
    for index in range(points):
        angle = math.pi / 2 * (index + 0.5) / points
        total += limit * math.tanh(gain * amplitude * math.sin(angle) / limit) * math.sin(angle)
    return 4 / math.pi * total * (math.pi / 2) / points


def fit_stage(inputs, outputs, attenuation=1.0):
    """Gain and limit level of a tanh stage from the IF peak at its output against the sine peak at its input.

    attenuation is the stage pole's loss at the IF, which the output carries. Returns (gain, limit in V, rms residual in V).
    """
    if len(inputs) != len(outputs) or len(inputs) < 4:
        raise FitError(f"a stage fit needs four or more amplitudes with an output each, got {len(inputs)} and {len(outputs)}")
    _finite("a stage amplitude", *inputs, *outputs, attenuation)
    if min(inputs) <= 0 or outputs[-1] <= outputs[0]:
        raise FitError(f"stage output does not rise with its input: {outputs!r}")

    def cost(point):
        gain, limit = math.exp(point[0]), math.exp(point[1])
        return sum((output - attenuation * tanh_fundamental(value, gain, limit)) ** 2 for value, output in zip(inputs, outputs))

    # start from the smallest drive for the gain and the largest for the limit
    start = [math.log(outputs[0] / inputs[0] / attenuation), math.log(outputs[-1] * math.pi / 4 / attenuation)]
    point, value = _simplex(cost, start, [0.1, 0.1])
    point, value = _simplex(cost, point, [0.02, 0.02])
    return math.exp(point[0]), math.exp(point[1]), math.sqrt(value / len(inputs))


def sum_diode(net, rest, knee, leak):
    """Current in the weak-inversion sum diode when net flows into its node, part of it lost in the node's own conductance.

    rest is the diode current at the node's rest voltage, knee its n Ut and leak the conductance of the other devices on the node.
    """
    _finite("a sum node figure", net, rest, knee, leak)
    volts = knee * math.log(max(net, rest * 1e-6) / rest)
    for _ in range(100):
        current = rest * math.exp(volts / knee)
        error = current + leak * volts - net
        step = error / (current / knee + leak)
        volts -= step
        if abs(step) < 1e-9 * knee:
            return rest * math.exp(volts / knee)
    raise FitError(f"the sum node does not settle for {net!r} A")


def mirror_gain(steps, copies):
    """Gain of the sum mirror and its fall with current, from the copy's rise at two steps of the diode current.

    steps are the diode's rises over its rest current and copies the copy's rises, as
    copy = gain * step + curve * step ** 2. Returns (gain, curve in 1/A).
    """
    if len(steps) != 2 or len(copies) != 2:
        raise FitError(f"the mirror fit needs two steps with a copy each, got {len(steps)} and {len(copies)}")
    _finite("a sum mirror reading", *steps, *copies)
    (small, large), (first, second) = steps, copies
    if not 0 < small < large or large < 1.5 * small:
        raise FitError(f"the diode steps must rise and stand apart: {steps!r}")
    if not 0 < first < second:
        raise FitError(f"the copy does not rise with the diode: {copies!r}")
    curve = (second / large - first / small) / (large - small)
    return first / small - curve * small, curve


def sum_node(rest_current, test_current, volts_drop, test):
    """Knee and leak of the sum node from its diode current before and after a test current, and the drop of its voltage.

    The leak is the current that the rest of the node loses per volt of the diode's rise.
    """
    _finite("a sum node reading", rest_current, test_current, volts_drop, test)
    if not (0 < rest_current < test_current) or volts_drop <= 0:
        raise FitError(f"the sum diode does not take the test current: {rest_current!r} to {test_current!r} A, {volts_drop!r} V")
    knee = volts_drop / math.log(test_current / rest_current)
    leak = (test - (test_current - rest_current)) / volts_drop
    return knee, max(leak, 0.0)
