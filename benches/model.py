"""Behavioural model fitted from block runs"""

import concurrent.futures
import math
import os
import re
import sys
import threading
import time
from pathlib import Path

from benches.chip import (AVERAGE_S, COMMON_MODE_V, HOLD_S, IF_HZ, MID_INTERCEPT, MID_SLOPE, ROOT, SOURCE_OHMS, Channel,
                          SimulationError, amplitude, bench_options, bits, label)
from benches.law import Tester
from measure.law import (SWEEP_LEVELS_DBFS, codes_at_end, conformance_db, drift_per_c, fit_line, intercept_error_db, min_step_mv,
                         summary)
from measure.model import (FitError, dac_weights, fit_rectifier, fit_stage, input_offsets, intrinsic_gain, largest_difference_db,
                           line, mirror_gain, rectify, sharing, stage_from_ratio, sum_diode, sum_node)
from trim import CAL_LEVELS_DBFS, trim

WIDE_LEVELS_DBFS = tuple(-70.0 + 3.5 * step for step in range(21))
STAGES = 6

# DC test currents at the virtual ground and the sum node
# The lift holds the output near 0.25 V at no input, inside the op-amp's range, and is taken off again in the fit.
LIFT_A = 1e-6
TEST_A = 0.5e-6
# a second test current near full scale, where the sum mirror's gain has fallen by about 0.7%
WIDE_TEST_A = 2.5e-6
DAC_CODES = (0, 1, 2, 4)

# block drives
STEP_S = 0.6e-6
BLOCK_STEP = "5n"
STAGE_AMPLITUDES_V = (0.002, 0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.13, 0.17, 0.22, 0.3, 0.4)
RECTIFIER_AMPLITUDES_V = (0.0, 0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3)
SENSE_DRIVE_V = 0.3
BLOCK_CELLS = ("lim_stage", "lim_stage_in", "rectifier", "rectifier_in", "offset_gm")

# model runs
MODEL_STEP = "5n"
LOOP_CROSSOVER_HZ = 80e3

# trim conditions, and the temperatures the drift holds the codes at
TRIM_CONDITIONS = {"temp": 27, "vdd": 1.2}
DRIFT_TEMPS_C = (-20, 27, 85)

# seeds also trimmed on transistors: the worst after trim and the largest untrimmed of the transistor record
TRANSISTOR_SEEDS = (10, 11)


class CascadeNets:
    """Nets of the cascade that the model's block runs probe, from the netlist that the benches simulate."""

    def __init__(self, netlist_text):
        match = re.search(r"(?ims)^\s*\.subckt\s+cascade\s[^\n]*\n(.*?)^\s*\.ends\b", netlist_text)
        if not match:
            raise SimulationError("the netlist holds no cascade subcircuit")
        self.body = match[1]
        self.stages = self._stages()
        self.vtop = self._head()
        self.tails = self._tails()

    def _devices(self, names=False):
        devices = []
        for line in self.body.splitlines():
            fields = line.split()
            if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() == "sg13_lv_nmos":
                devices.append([field.lower() for field in fields[:5]] if names else [field.lower() for field in fields[1:5]])
        return devices

    def _stages(self):
        # a schematic cascade names its stage outputs, an extracted one only its ports
        if re.search(r"(?im)^\s*xs2\s", self.body):
            return [(f"s{index}p", f"s{index}n") for index in range(1, STAGES + 1)]

        # follow each pair whose gates are the last stage's outputs and whose drains are new nets
        devices = self._devices()
        stages = [("s1p", "s1n")]
        while len(stages) < STAGES:
            positive, negative = stages[-1]
            following = {}
            taken = ("isum", "vdd", "vss", positive, negative)
            for first, gate, second, _ in devices:
                # an extracted device may name its drain and source either way round
                for tail, output in ((first, second), (second, first)):
                    if gate in (positive, negative) and tail not in taken and output not in taken:
                        following.setdefault(tail, {})[gate] = output
            pairs = [gates for gates in following.values() if set(gates) == {positive, negative}]
            if len(pairs) != 1:
                raise SimulationError(f"found {len(pairs)} stages driven by {positive} and {negative} in the cascade, not one")
            stages.append((pairs[0][negative], pairs[0][positive]))
        if stages[-1] != ("s6p", "s6n"):
            raise SimulationError(f"the traced sixth stage drives {stages[-1]}, not the s6p and s6n ports")
        return stages

    def _head(self):
        if re.search(r"(?im)^\s*xrhead\s", self.body):
            return "vtop"
        heads = set()
        for line in self.body.splitlines():
            fields = line.lower().split()
            if len(fields) >= 5 and fields[4] == "rppd" and "vdd" in fields[1:3]:
                heads.add(fields[2] if fields[1] == "vdd" else fields[1])
        if len(heads) != 1:
            raise SimulationError(f"found {len(heads)} head resistors from vdd in the cascade, not one")
        return heads.pop()

    def _tails(self):
        """Device paths of the two tails of each rectifier, R0 to R6, as the core's instance names them."""
        if re.search(r"(?im)^\s*xr1\s", self.body):
            return [[f"xdut.xcas.xr{index}.{tail}" for tail in ("xmat", "xmbt")] for index in range(STAGES + 1)]

        # a tail is biased from vbr and feeds a small device whose other end is isum and whose gate is a rectifier input
        inputs = {"inp": 0, "inn": 0}
        for index, (positive, negative) in enumerate(self.stages, 1):
            inputs.update({positive: index, negative: index})
        devices = self._devices(names=True)
        tails = [[] for _ in range(STAGES + 1)]
        for name, first, gate, second, _ in devices:
            if gate != "vbr" or "vss" not in (first, second):
                continue
            node = second if first == "vss" else first
            owners = {inputs[small_gate] for _, a, small_gate, b, _ in devices
                      if small_gate in inputs and {a, b} == {node, "isum"}}
            if len(owners) == 1:
                tails[owners.pop()].append(f"xdut.xcas.{name}")
        if any(len(found) != 2 for found in tails):
            raise SimulationError(f"found {[len(found) for found in tails]} tails for R0 to R6 in the cascade, not two each")
        return tails

    def node(self, index, side):
        """Stage output index (1 to 6), side 0 for p, as a node of the core's instance."""
        name = self.stages[index - 1][side]
        return f"xdut.{name}" if name in ("s1p", "s1n", "s6p", "s6n") else f"xdut.xcas.{name}"


def echo(name, expression, target):
    # Values go to a file of their own, because ngspice's notes on stderr can split a line of its stdout.
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}" >> {target}']


def session_values(channel, name, lines, names):
    """Run a deck whose echo lines write to NAME.values, and read every name from that file."""
    target = channel.folder / f"{name}.values"
    if target.exists():
        target.unlink()
    channel._run(name, lines)
    if not target.exists():
        raise SimulationError(f"ngspice run {name} wrote no values; see {channel.folder / (name + '.log')}")
    return channel._values(target.read_text(), names, target)


def core_session(channel, nets, vdd, conditions=None):
    """Operating points and a 2 MHz small-signal run of the whole core, with its own mismatch draw.

    The operating points are the steps of one DC sweep of a control level, which sets the test
    currents and the slope bits, so that each step starts from the last and not from scratch.
    """
    preamble = channel._preamble("lowdex model core", MID_SLOPE, MID_INTERCEPT, conditions)
    slope_pins = {f"vsl{bit}" for bit in range(4)}
    lines = [line for line in preamble if line.split()[0] not in slope_pins]
    if len(preamble) - len(lines) != 4:
        raise SimulationError("the core deck's slope pins were not found")

    # one step for each operating point: rest, lift and the two test currents, then the DAC codes
    steps = [MID_SLOPE] * 4 + list(DAC_CODES)

    def at(indices):
        return "+".join(f"(abs(v(step)-{index})<0.5)" for index in indices) or "0"

    for bit in range(4):
        lines.append(f"bsl{bit} sl{bit} 0 v={vdd:g}*({at([index for index, code in enumerate(steps) if (code >> bit) & 1])})")
    lines += [
        "vstep step 0 dc 0",
        f"bilift xdut.vg 0 i={LIFT_A:g}+{TEST_A:g}*{at([1])}",
        f"bitest xdut.isum 0 i={TEST_A:g}*{at([2])}+{WIDE_TEST_A:g}*{at([3])}",
        f"vsourcep sourcep 0 dc {channel.common_mode} ac 0.5",
        f"vsourcen sourcen 0 dc {channel.common_mode} ac -0.5",
        f"rsourcep sourcep inp {SOURCE_OHMS:g}",
        f"rsourcen sourcen inn {SOURCE_OHMS:g}",
        ".control",
    ]
    probes = {
        "dac": "@n.xdut.xref.xpv.nsg13_lv_pmos[ids]",
        "diode": "@n.xdut.xsum.xp1.nsg13_lv_pmos[ids]",
        "left": "@n.xdut.xoff.xmi1.nsg13_lv_nmos[ids]",
        "right": "@n.xdut.xoff.xmi2.nsg13_lv_nmos[ids]",
        "unit": "@n.xdut.xcgm.xn3.nsg13_lv_nmos[ids]",
    }
    for index, pair in enumerate(nets.tails):
        for side, path in zip("ab", pair):
            probes[f"tail{index}{side}"] = f"@n.{path}.nsg13_lv_nmos[ids]"
    lines += [f"save all {' '.join(probes.values())}", f"dc vstep 0 {len(steps) - 1} 1"]
    names = []

    def add(name, expression):
        lines.extend(echo(name, expression, "core.values"))
        names.append(name)

    # rest of every node the fit reads
    add("rest", "v(rssi)[0]")
    add("vref", "v(xdut.vref)[0]")
    add("tap_bottom", "v(xdut.xstr.n0)[0]")
    add("tap_top", "v(xdut.istr)[0]")
    add("input_dc", "v(xdut.cinp)[0]-v(xdut.cinn)[0]")
    add("input_cm", "(v(xdut.cinp)[0]+v(xdut.cinn)[0])/2")
    for index in range(1, STAGES + 1):
        add(f"stage{index}_dc", f"v({nets.node(index, 0)})[0]-v({nets.node(index, 1)})[0]")
    add("stage_cm", "(v(xdut.s1p)[0]+v(xdut.s1n)[0])/2")
    add("vtop", f"v(xdut.xcas.{nets.vtop})[0]")
    add("vbn", "v(xdut.vbn)[0]")
    add("vbr", "v(xdut.vbr)[0]")
    add("isum", "v(xdut.isum)[0]")
    add("dac8", f"abs({probes['dac']}[0])")
    add("sum_diode", f"abs({probes['diode']}[0])")
    add("inject_left", f"{probes['left']}[0]")
    add("inject_right", f"{probes['right']}[0]")
    add("stage_unit", f"{probes['unit']}[0]")
    for index in range(STAGES + 1):
        add(f"tail{index}", f"({probes[f'tail{index}a']}[0]+{probes[f'tail{index}b']}[0])/2")

    # transimpedance, then the sum mirror
    add("rest_rf", "v(rssi)[1]")
    add("rest_mirror", "v(rssi)[2]")
    add("sum_diode_test", f"abs({probes['diode']}[2])")
    add("isum_test", "v(xdut.isum)[2]")
    add("rest_mirror_wide", "v(rssi)[3]")
    add("sum_diode_wide", f"abs({probes['diode']}[3])")

    # slope DAC at a few codes
    for index, code in enumerate(DAC_CODES, 4):
        add(f"rest_code{code}", f"v(rssi)[{index}]")
        add(f"dac{code}", f"abs({probes['dac']}[{index}])")

    # gains at the IF, about the rest point, which the ac analysis finds for itself
    lines += [f"ac lin 1 {IF_HZ:g} {IF_HZ:g}"]
    add("input_re", "real(v(xdut.cinp)-v(xdut.cinn))")
    add("input_im", "imag(v(xdut.cinp)-v(xdut.cinn))")
    for index in range(1, STAGES + 1):
        add(f"stage{index}_re", f"real(v({nets.node(index, 0)})-v({nets.node(index, 1)}))")
        add(f"stage{index}_im", f"imag(v({nets.node(index, 0)})-v({nets.node(index, 1)}))")
    lines.append(".endc")
    return session_values(channel, "core", lines, names)


def cell_text(cell, nominal):
    """A leaf cell's schematic renamed for the block runs, with its devices' mismatch switched off if nominal."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\s*\.ends\b[^\n]*", text)
    if not match:
        raise SimulationError(f"no subcircuit {cell} in cells/{cell}.spice")
    body = []
    for line in match[2].splitlines():
        line = line.split("$")[0].rstrip()
        if nominal and re.search(r"(?i)\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b", line):
            line += " mm_ok=0"
        body.append(line)
    return f".subckt block_{cell} {match[1]}\n" + "\n".join(body) + f"\n.ends block_{cell}"


def block_session(channel, rest, vdd, conditions=None):
    """A stage of each kind driven to its limit, a rectifier of each kind at stepped amplitudes, and the offset loop at its rails."""
    header = channel.header.read_text()
    nominal = "mismatch" in header.lower()
    omega = f"{2 * math.pi * IF_HZ:.9e}"
    lines = ["* lowdex model blocks", f'.include "{channel.header}"']
    if conditions:
        lines += [f".temp {conditions['temp']}"]
    lines += [cell_text(cell, nominal) for cell in BLOCK_CELLS]
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        f"vtop vtop 0 {rest['vtop']:.6f}",
        f"vbn vbn 0 {rest['vbn']:.6f}",
        f"vbr vbr 0 {rest['vbr']:.6f}",
    ]

    # stepped envelopes, one level each step
    steps = max(len(STAGE_AMPLITUDES_V), len(RECTIFIER_AMPLITUDES_V))
    stop = steps * STEP_S
    for envelope, values in (("stage_envelope", STAGE_AMPLITUDES_V), ("rectifier_envelope", RECTIFIER_AMPLITUDES_V)):
        points = []
        for index, value in enumerate(values):
            start = index * STEP_S
            points += [f"{start + (10e-9 if index else 0):.9e}", f"{value:g}", f"{start + STEP_S:.9e}", f"{value:g}"]
        lines.append(f"v{envelope} {envelope} 0 pwl({' '.join(points)})")

    # stages of each kind, each loaded by a rectifier and a stage as in the cascade
    for kind, cm in (("lim_stage_in", rest["input_cm"]), ("lim_stage", rest["stage_cm"])):
        lines += [
            f"bdrive_{kind}p dp_{kind} 0 v={cm:.6f}+0.5*v(stage_envelope)*sin({omega}*time)",
            f"bdrive_{kind}n dn_{kind} 0 v={cm:.6f}-0.5*v(stage_envelope)*sin({omega}*time)",
            f"x{kind} vtop 0 dp_{kind} dn_{kind} op_{kind} on_{kind} vbn block_{kind}",
            f"xload_{kind} 0 op_{kind} on_{kind} sum_{kind} vbr block_rectifier",
            f"vsum_{kind} sum_{kind} 0 {rest['isum']:.6f}",
            f"xnext_{kind} vtop 0 op_{kind} on_{kind} np_{kind} nn_{kind} vbn block_lim_stage",
            f"bsine_{kind} sine_{kind} 0 v=(v(op_{kind})-v(on_{kind}))*sin({omega}*time)",
            f"bcosine_{kind} cosine_{kind} 0 v=(v(op_{kind})-v(on_{kind}))*cos({omega}*time)",
        ]

    # rectifiers of each kind
    for kind, cm, extra in (("rectifier", rest["stage_cm"], ""), ("rectifier_in", rest["input_cm"], " vdd")):
        lines += [
            f"brp_{kind} rp_{kind} 0 v={cm:.6f}+0.5*v(rectifier_envelope)*sin({omega}*time)",
            f"brn_{kind} rn_{kind} 0 v={cm:.6f}-0.5*v(rectifier_envelope)*sin({omega}*time)",
            f"xtest_{kind} 0 rp_{kind} rn_{kind} sum_test_{kind} vbr{extra} block_{kind}",
            f"vsum_test_{kind} sum_test_{kind} 0 {rest['isum']:.6f}",
        ]

    # offset loop with its sense forced past both rails
    lines += [
        f"vsenp senp 0 {rest['stage_cm']:.6f}",
        f"vsenn senn 0 {rest['stage_cm']:.6f}",
        f"vinjp injp 0 {rest['stage_cm']:.6f}",
        f"vinjn injn 0 {rest['stage_cm']:.6f}",
        "igm igm 0 2u",
        "ibias vdd ibias 10u",
        "xbench ibias ibias 0 0 sg13_lv_nmos w=8u l=4u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u" + (" mm_ok=0" if nominal else ""),
        "xloop vdd 0 senp senn injp injn igm vdd ibias block_offset_gm",
    ]

    names = []
    lines += [".control"]
    for sign, name in ((1, "high"), (-1, "low")):
        lines += [f"alter @vsenp[dc] = {rest['stage_cm'] + sign * SENSE_DRIVE_V / 2:.6f}",
                  f"alter @vsenn[dc] = {rest['stage_cm'] - sign * SENSE_DRIVE_V / 2:.6f}", "op"]
        left, right = "@n.xloop.xmi1.nsg13_lv_nmos[ids]", "@n.xloop.xmi2.nsg13_lv_nmos[ids]"
        lines += echo(f"share_{name}", f"({left}-{right})/({left}+{right})", "blocks.values")
        names.append(f"share_{name}")
    for kind in ("rectifier", "rectifier_in"):
        tails = [f"@n.xtest_{kind}.{tail}.nsg13_lv_nmos[ids]" for tail in ("xmat", "xmbt")]
        lines += echo(f"tail_{kind}", f"({tails[0]}+{tails[1]})/2", "blocks.values")
        names.append(f"tail_{kind}")
    lines += [f"alter @vsenp[dc] = {rest['stage_cm']:.6f}", f"alter @vsenn[dc] = {rest['stage_cm']:.6f}"]
    lines += [f"tran {BLOCK_STEP} {stop:.9e} 0 {BLOCK_STEP}"]
    period = 1 / IF_HZ
    for kind in ("lim_stage_in", "lim_stage"):
        for index in range(len(STAGE_AMPLITUDES_V)):
            window = f"from={(index + 1) * STEP_S - period:.9e} to={(index + 1) * STEP_S:.9e}"
            lines += [f"meas tran sine_{kind}_{index} integ v(sine_{kind}) {window}",
                      f"meas tran cosine_{kind}_{index} integ v(cosine_{kind}) {window}"]
            lines += echo(f"output_{kind}_{index}", f"2*{IF_HZ:g}*sqrt(sine_{kind}_{index}^2+cosine_{kind}_{index}^2)", "blocks.values")
            names.append(f"output_{kind}_{index}")
    for kind in ("rectifier", "rectifier_in"):
        for index in range(len(RECTIFIER_AMPLITUDES_V)):
            end = (index + 1) * STEP_S
            lines.append(f"meas tran mean_{kind}_{index} avg i(vsum_test_{kind}) from={end - period:.9e} to={end:.9e}")
            lines += echo(f"current_{kind}_{index}", f"-mean_{kind}_{index}", "blocks.values")
            names.append(f"current_{kind}_{index}")
    lines.append(".endc")
    return session_values(channel, "blocks", lines, names)


def fit(rest, runs):
    """Model parameters from the core's operating points and small-signal run and the block runs."""
    parameters, notes = {}, []

    # rectifier kinds
    shapes = {}
    for kind in ("rectifier", "rectifier_in"):
        currents = [runs[f"current_{kind}_{index}"] for index in range(len(RECTIFIER_AMPLITUDES_V))]
        shapes[kind] = fit_rectifier(RECTIFIER_AMPLITUDES_V, currents)
    weight, ratio, knee, residual = shapes["rectifier"]
    parameters.update(ratio=ratio, knee=knee)
    weight_in, ratio_in, knee_in, residual_in = shapes["rectifier_in"]
    parameters.update(ratio_in=ratio_in, knee_in=knee_in)
    notes += [("rectifier_fit_residual_na", residual * 1e9), ("rectifier_in_fit_residual_na", residual_in * 1e9)]

    # each rectifier's weight: its kind's, scaled by its own tails in place over the block's
    parameters["weight0"] = weight_in * rest["tail0"] / runs["tail_rectifier_in"]
    for index in range(1, STAGES + 1):
        parameters[f"weight{index}"] = weight * rest[f"tail{index}"] / runs["tail_rectifier"]
    notes += [("rectifier_block_weight_ua", weight * 1e6), ("rectifier_in_block_weight_ua", weight_in * 1e6)]

    # input network, and poles and small-signal gains of the stages in place
    input_ratio = complex(rest["input_re"], rest["input_im"])
    parameters["input_gain"] = abs(input_ratio)
    in_place, poles, previous = [], [], input_ratio
    for index in range(1, STAGES + 1):
        ratio_here = complex(rest[f"stage{index}_re"], rest[f"stage{index}_im"])
        gain, pole = stage_from_ratio(ratio_here / previous, IF_HZ)
        in_place.append(gain)
        poles.append(pole)
        previous = ratio_here

    # limit level of each kind from the stepped block runs, whose own gain is printed beside the one in place
    kinds = {}
    for kind, pole in (("lim_stage_in", poles[0]), ("lim_stage", sorted(poles[1:5])[2])):
        outputs = [runs[f"output_{kind}_{index}"] for index in range(len(STAGE_AMPLITUDES_V))]
        attenuation = 1 / math.hypot(1, IF_HZ / pole)
        gain, limit, residual = fit_stage(STAGE_AMPLITUDES_V, outputs, attenuation)
        kinds[kind] = limit
        notes += [(f"{kind}_fit_residual_mv", residual * 1e3), (f"{kind}_block_gain_db", 20 * math.log10(gain))]
    limits = [kinds["lim_stage_in"]] + [kinds["lim_stage"]] * (STAGES - 1)
    for index, limit in enumerate(limits, 1):
        parameters[f"limit{index}"] = limit
    outputs = [rest[f"stage{index}_dc"] for index in range(1, STAGES + 1)]

    # the loop's correction, as a share of S1's load times its injection tails
    inject_total = rest["inject_left"] + rest["inject_right"]
    load_ohms = limits[0] / (8 * rest["stage_unit"])
    correction = -(rest["inject_left"] - rest["inject_right"]) * load_ohms
    rail = min(abs(runs["share_high"]), abs(runs["share_low"]))
    parameters["loop_range"] = rail * inject_total * load_ohms
    share = (rest["inject_left"] - rest["inject_right"]) / inject_total
    railed = abs(share) > 0.9 * rail
    parameters["loop_sense_offset"] = 0.0 if railed else outputs[-1]
    parameters["loop_crossover"] = LOOP_CROSSOVER_HZ
    notes += [("loop_share", share), ("loop_rail_share", rail), ("loop_railed", int(railed))]

    # each stage's small-signal gain in place, taken back to zero input where the stage rests off centre
    gains = []
    for index in range(1, STAGES + 1):
        level = outputs[index - 1] - (correction if index == 1 else 0.0)
        gains.append(intrinsic_gain(in_place[index - 1], level, limits[index - 1]))
    known = [gain for gain in gains[1:] if gain is not None]
    if not known:
        raise FitError("every stage rests near its limit, so no stage gain can be taken")
    typical_gain = sorted(known)[len(known) // 2]
    if gains[0] is None:
        raise FitError("S1 rests near its limit, so its gain can't be taken")
    notes.append(("stages_at_limit", sum(1 for gain in gains if gain is None)))
    gains = [gain if gain is not None else typical_gain for gain in gains]
    offsets = input_offsets(outputs, rest["input_dc"], gains, limits, correction)
    for index in range(1, STAGES + 1):
        parameters[f"gain{index}"] = gains[index - 1]
        parameters[f"pole{index}"] = poles[index - 1]
        parameters[f"offset{index}"] = offsets[index - 1]

    # slope DAC
    base, bit_weights = dac_weights({code: rest[f"dac{code}"] for code in DAC_CODES + (MID_SLOPE,)})
    parameters["dac_base"] = base
    for bit, value in enumerate(bit_weights):
        parameters[f"dac_bit{bit}"] = value

    # output path: transimpedance, sum node and mirror, taps
    rf = (rest["rest_rf"] - rest["rest"]) / TEST_A
    knee_sum, leak = sum_node(rest["sum_diode"], rest["sum_diode_test"], rest["isum"] - rest["isum_test"], TEST_A)
    mirror, mirror_curve = mirror_gain(
        [rest["sum_diode_test"] - rest["sum_diode"], rest["sum_diode_wide"] - rest["sum_diode"]],
        [(rest["rest_mirror"] - rest["rest"]) / rf, (rest["rest_mirror_wide"] - rest["rest"]) / rf])
    # R0 rests at zero in the model, which moves its S1 offset to take up the input's own
    split = parameters["weight0"] * sharing(0.0, ratio_in, knee_in)
    split += sum(parameters[f"weight{index}"] * sharing(output, ratio, knee) for index, output in enumerate(outputs, 1))
    early = split / leak if leak > 0 else 1e3
    parameters.update(rf=rf, mirror=mirror, mirror_curve=mirror_curve, sum_rest=rest["sum_diode"], sum_knee=knee_sum, sum_early=early)
    parameters["vref_bottom"] = rest["tap_bottom"]
    parameters["vref_step"] = (rest["tap_top"] - rest["tap_bottom"]) / 31

    # pedestal: the replica leaves the sum diode's rest current, and the fixed current takes the rest output to the tap
    vref_mid = parameters["vref_bottom"] + MID_INTERCEPT * parameters["vref_step"]
    standing = parameters["weight0"] * rectify(0.0, ratio_in, knee_in)
    standing += sum(parameters[f"weight{index}"] * rectify(output, ratio, knee) for index, output in enumerate(outputs, 1))
    parameters["replica"] = standing - rest["sum_diode"]
    parameters["fixed"] = mirror * rest["sum_diode"] - (rest["rest"] - rf * LIFT_A - vref_mid) / rf
    notes += [("vref_mid_v", vref_mid), ("rest_output_v", rest["rest"] - rf * LIFT_A),
              ("pedestal_ua", (parameters["replica"] + parameters["fixed"]) * 1e6)]

    # check the rest output at the other slope codes
    def unit(code):
        return base + sum(weight * ((code >> bit) & 1) for bit, weight in enumerate(bit_weights))

    worst = 0.0
    for code in DAC_CODES:
        diode = sum_diode(unit(code) * rest["sum_diode"], rest["sum_diode"], knee_sum, unit(code) * leak)
        copy = mirror * diode + mirror_curve * (diode - rest["sum_diode"]) ** 2
        predicted = vref_mid + rf * (copy - parameters["fixed"] + LIFT_A)
        worst = max(worst, abs(predicted - rest[f"rest_code{code}"]))
    notes.append(("rest_code_error_mv", worst * 1e3))
    return parameters, notes


class Model:
    """Runs of the Verilog-A model, each level a circuit of its own in one transient from the no-input operating point."""

    def __init__(self, channel, parameters):
        self.channel = channel
        self.parameters = dict(parameters)
        self.count = 0
        self._lock = threading.Lock()

    def card(self, name, slope_code, intercept_code):
        values = " ".join(f"{key}={value:.9g}" for key, value in sorted(self.parameters.items()))
        return f".model {name} lowdex_model slope_code={slope_code} intercept_code={intercept_code} {values}"

    def readings(self, levels_dbfs, slope_code=MID_SLOPE, intercept_code=MID_INTERCEPT, hold=HOLD_S, name=None):
        with self._lock:
            self.count += 1
            name = name or f"model{self.count}"
        lines = [f"* lowdex model {name}", "vsupply vdd 0 1.2", self.card("lowdex", slope_code, intercept_code)]
        measures = []
        for index, dbfs in enumerate(levels_dbfs):
            half = amplitude(dbfs) / 2
            lines += [
                f"vsourcep{index} sourcep{index} 0 dc {COMMON_MODE_V} sin({COMMON_MODE_V} {half:.6e} {IF_HZ:g})",
                f"vsourcen{index} sourcen{index} 0 dc {COMMON_MODE_V} sin({COMMON_MODE_V} {-half:.6e} {IF_HZ:g})",
                f"rsourcep{index} sourcep{index} inp{index} {SOURCE_OHMS:g}",
                f"rsourcen{index} sourcen{index} inn{index} {SOURCE_OHMS:g}",
                f"nlowdex{index} vdd 0 inp{index} inn{index} rssi{index} lowdex",
                f"rload{index} rssi{index} 0 100k",
                f"cload{index} rssi{index} 0 2p",
            ]
            measures.append(f"level{index}")
        lines += [f".save {' '.join(f'v(rssi{index})' for index in range(len(levels_dbfs)))}", ".control",
                  f"tran {MODEL_STEP} {hold:.9e} 0 {MODEL_STEP}"]
        for index in range(len(levels_dbfs)):
            lines.append(f"meas tran mean{index} avg v(rssi{index}) from={hold - AVERAGE_S:.9e} to={hold:.9e}")
            lines += echo(f"level{index}", f"mean{index}", f"{name}.values")
        lines.append(".endc")
        values = session_values(self.channel, name, lines, measures)
        return [values[key] for key in measures]


def characterise(core_channel, block_channel, vdd, conditions=None):
    """Core session, then block runs at its operating point, then the fit."""
    nets = CascadeNets(core_channel.netlist.read_text())
    print(f"stage outputs traced in the cascade: {', '.join(p + '/' + n for p, n in nets.stages)}", flush=True)
    rest = core_session(core_channel, nets, vdd, conditions)
    block_values = block_session(block_channel, rest, vdd, conditions)
    parameters, notes = fit(rest, block_values)
    return parameters, notes, rest


def print_parameters(parameters, notes):
    scale = {"weight": 1e6, "replica": 1e6, "fixed": 1e6, "sum_rest": 1e6, "rf": 1e-3, "pole": 1e-6, "offset": 1e3, "limit": 1e3,
             "loop_range": 1e3, "loop_sense_offset": 1e3, "mirror_curve": 1e-6}
    units = {"weight": "ua", "replica": "ua", "fixed": "ua", "sum_rest": "ua", "rf": "kohm", "pole": "mhz", "offset": "mv", "limit": "mv",
             "loop_range": "mv", "loop_sense_offset": "mv", "mirror_curve": "per_ua"}
    for key, value in sorted(parameters.items()):
        stem = re.sub(r"\d+$", "", key)
        if stem == "gain":
            print(f"{key}_db = {20 * math.log10(value):.4f}")
        elif stem in scale:
            print(f"{key}_{units[stem]} = {value * scale[stem]:.5g}")
        else:
            print(f"{key} = {value:.6g}")
    for key, value in notes:
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()


def model_bench():
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    core = Channel(core=True)
    blocks = Channel(core=True)
    models = Channel(core=True)
    transistors = Channel(core=True, options=bench_options())

    print("figures come from the Verilog-A model unless named transistor_, which come from transistor runs of the core",
          flush=True)

    # block runs and fit first, so that a failed fit stops the bench before the transistor sweep
    parameters, notes, _ = characterise(core, blocks, vdd)
    print_parameters(parameters, notes)

    # transistor sweep at typical, alongside the model runs
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        sweep_job = None
        if corner == "typical":
            print(f"transistor sweep: {len(SWEEP_LEVELS_DBFS)} levels at mid codes, each its own run", flush=True)
            sweep_job = pool.submit(transistors.levels_each, "sweep", SWEEP_LEVELS_DBFS)

        # model sweeps over 60 and 70 dB
        model = Model(models, parameters)
        volts = model.readings(SWEEP_LEVELS_DBFS)
        wide = model.readings(WIDE_LEVELS_DBFS)
        for dbfs, value in zip(SWEEP_LEVELS_DBFS, volts):
            print(f"model_reading_{label(dbfs)}_v = {value:.6f}")
        for dbfs, value in zip(WIDE_LEVELS_DBFS, wide):
            print(f"model_wide_reading_{label(dbfs)}_v = {value:.6f}")
        figures = summary(SWEEP_LEVELS_DBFS, volts)
        wide_conformance, wide_at = conformance_db(WIDE_LEVELS_DBFS, wide, WIDE_LEVELS_DBFS)
        print(f"slope_mv_db = {figures['slope_mv_db']:.4f}")
        print(f"intercept_error_db = {figures['intercept_error_db']:.4f}")
        print(f"conformance_db = {figures['conformance_db']:.4f}")
        print(f"conformance_at_dbfs = {figures['conformance_at_dbfs']:.1f}")
        print(f"conformance70_db = {wide_conformance:.4f}")
        print(f"conformance70_at_dbfs = {wide_at:.1f}", flush=True)

        # an offset at S2 within and beyond the loop's range, which a railed loop must show
        for name, share in (("held", 0.5), ("railed", 1.5)):
            shifted = dict(parameters, offset2=parameters["offset2"] + share * parameters["loop_range"])
            shifted_volts = Model(models, shifted).readings(SWEEP_LEVELS_DBFS, name=f"{name}_offset")
            slope, _ = line(SWEEP_LEVELS_DBFS, shifted_volts)
            print(f"{name}_offset_slope_mv_db = {slope * 1e3:.4f}")
            print(f"{name}_offset_min_step_mv = {min_step_mv(SWEEP_LEVELS_DBFS, shifted_volts)[0]:.4f}", flush=True)

        # agreement with the transistors
        if sweep_job is not None:
            measured = sweep_job.result()
            for dbfs, value in zip(SWEEP_LEVELS_DBFS, measured):
                print(f"transistor_reading_{label(dbfs)}_v = {value:.6f}")
            slope, _ = fit_line(SWEEP_LEVELS_DBFS, measured)
            worst, index = largest_difference_db(volts, measured, slope)
            print(f"transistor_slope_mv_db = {slope * 1e3:.4f}")
            print(f"transistor_conformance_db = {conformance_db(SWEEP_LEVELS_DBFS, measured)[0]:.4f}")
            print(f"error_at_dbfs = {SWEEP_LEVELS_DBFS[index]:.1f}")
            print(f"error_db = {worst:.4f}")

    # CPU of each part
    print(f"cpu_core_s = {core.cpu_seconds:.1f}")
    print(f"cpu_blocks_s = {blocks.cpu_seconds:.1f}")
    print(f"cpu_model_s = {models.cpu_seconds:.1f}")
    print(f"cpu_fit_s = {time.process_time():.1f}")
    if corner == "typical":
        print(f"cpu_transistor_sweep_s = {transistors.cpu_seconds:.1f}")
        print(f"cpu_ratio = {transistors.cpu_seconds / models.cpu_seconds:.1f}")
        print(f"cpu_ratio_with_blocks = {transistors.cpu_seconds / (models.cpu_seconds + core.cpu_seconds + blocks.cpu_seconds):.1f}")
    total = core.cpu_seconds + blocks.cpu_seconds + models.cpu_seconds + transistors.cpu_seconds + time.process_time()
    print(f"cpu_s = {total:.1f}", flush=True)


def trim_bench():
    seed = os.environ.get("SIGNOFF_SEED", "")
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    core = Channel(core=True)
    blocks = Channel(core=True)
    models = Channel(core=True)
    transistors = Channel(core=True, options=bench_options())
    print(f"model trim of mismatch seed {seed or 'none'} at {corner}: trimmed and swept at {TRIM_CONDITIONS['temp']} C and "
          f"{TRIM_CONDITIONS['vdd']:g} V with the corner's process and passives; figures come from the Verilog-A model unless "
          "named transistor_, which come from transistor runs of the core", flush=True)

    # this seed's parameters from its own core and the block runs, at the trim conditions
    parameters, notes, _ = characterise(core, blocks, TRIM_CONDITIONS["vdd"], TRIM_CONDITIONS)
    print_parameters(parameters, notes)
    model = Model(models, parameters)

    # transistor trim of a chosen seed at typical, alongside the model's
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        tester = Tester(transistors)
        transistor_job = None
        if seed.isdigit() and int(seed) in TRANSISTOR_SEEDS:
            if corner == "typical":
                print(f"seed {seed} is also trimmed on transistors", flush=True)
                transistor_job = pool.submit(trim, tester, log=lambda text: print(f"transistors: {text}", flush=True))
            else:
                print(f"seed {seed} is trimmed on transistors at typical only, so that trim is skipped at {corner}", flush=True)

        # trim and sweep on the model

        def measure(slope_code, intercept_code):
            return dict(zip(CAL_LEVELS_DBFS, model.readings(CAL_LEVELS_DBFS, slope_code, intercept_code)))

        result = trim(measure, log=lambda text: print(f"model: {text}", flush=True))
        volts = model.readings(SWEEP_LEVELS_DBFS, result.slope_code, result.intercept_code)
        for dbfs, value in zip(SWEEP_LEVELS_DBFS, volts):
            print(f"reading_{label(dbfs)}_v = {value:.6f}")
        figures = summary(SWEEP_LEVELS_DBFS, volts)
        print(f"slope_code = {result.slope_code}")
        print(f"intercept_code = {result.intercept_code}")
        print(f"untrimmed_slope_mv_db = {result.untrimmed_slope_v_db * 1e3:.4f}")
        print(f"untrimmed_intercept_error_db = {intercept_error_db(result.untrimmed_intercept_dbfs):.4f}")
        print(f"codes_at_limit = {int(result.at_limit)}")
        print(f"codes_at_end = {codes_at_end(result.slope_code, result.intercept_code)}")
        print(f"slope_mv_db = {figures['slope_mv_db']:.4f}")
        print(f"conformance_db = {figures['conformance_db']:.4f}")
        print(f"intercept_error_db = {figures['intercept_error_db']:.4f}", flush=True)

        # same draws on transistors: codes, and readings at the trim levels beside the model's
        if transistor_job is not None:
            found = transistor_job.result()
            print(f"transistor_slope_code = {found.slope_code}")
            print(f"transistor_intercept_code = {found.intercept_code}")
            print(f"transistor_untrimmed_slope_mv_db = {found.untrimmed_slope_v_db * 1e3:.4f}")
            print(f"transistor_untrimmed_intercept_error_db = {intercept_error_db(found.untrimmed_intercept_dbfs):.4f}")
            print(f"transistor_residual_db = {found.residual_db:.4f}")
            measured = tester(found.slope_code, found.intercept_code)
            modelled = measure(found.slope_code, found.intercept_code)
            for dbfs in CAL_LEVELS_DBFS:
                print(f"transistor_trim_reading_{label(dbfs)}_v = {measured[dbfs]:.6f}")
                print(f"model_trim_reading_{label(dbfs)}_v = {modelled[dbfs]:.6f}")
            volts_per_db = (measured[CAL_LEVELS_DBFS[1]] - measured[CAL_LEVELS_DBFS[0]]) / (CAL_LEVELS_DBFS[1] - CAL_LEVELS_DBFS[0])
            worst, _ = largest_difference_db([modelled[dbfs] for dbfs in CAL_LEVELS_DBFS],
                                             [measured[dbfs] for dbfs in CAL_LEVELS_DBFS], volts_per_db)
            print(f"trim_level_error_db = {worst:.4f}")

    # CPU of each part
    print(f"cpu_core_s = {core.cpu_seconds:.1f}")
    print(f"cpu_blocks_s = {blocks.cpu_seconds:.1f}")
    print(f"cpu_model_s = {models.cpu_seconds:.1f}")
    print(f"cpu_fit_s = {time.process_time():.1f}")
    print(f"cpu_transistor_trim_s = {transistors.cpu_seconds:.1f}")
    total = core.cpu_seconds + blocks.cpu_seconds + models.cpu_seconds + transistors.cpu_seconds + time.process_time()
    print(f"cpu_s = {total:.1f}", flush=True)


def characterised(conditions, vdd):
    """The model's parameters at conditions, from core and block runs in a folder of their own."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"t{label(conditions['temp'])}_v{conditions['vdd']:g}"
    folder.mkdir(exist_ok=True)
    core, blocks = Channel(folder=folder, core=True), Channel(folder=folder, core=True)
    print(f"characterising at {conditions['temp']} C and {conditions['vdd']:g} V in {folder.name}", flush=True)
    parameters, notes, _ = characterise(core, blocks, vdd, conditions)
    return parameters, core.cpu_seconds + blocks.cpu_seconds


def drift_bench():
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    models = Channel(core=True)
    print("model drift: codes from a trim at 27 C and 1.2 V on the model of that point, held at each temperature at the "
          "corner's supply; every model takes its parameters from core and block runs at its own temperature", flush=True)
    cpu = 0.0

    # trim on the model at the trim conditions
    parameters, spent = characterised(TRIM_CONDITIONS, TRIM_CONDITIONS["vdd"])
    cpu += spent
    model = Model(models, parameters)

    def measure(slope_code, intercept_code):
        return dict(zip(CAL_LEVELS_DBFS, model.readings(CAL_LEVELS_DBFS, slope_code, intercept_code)))

    result = trim(measure, log=lambda text: print(f"model: {text}", flush=True))
    print(f"slope_code = {result.slope_code}")
    print(f"intercept_code = {result.intercept_code}", flush=True)

    # sweep with the codes held at each temperature
    intercepts = {}
    for temp in DRIFT_TEMPS_C:
        conditions = {"temp": temp, "vdd": vdd}
        if conditions == TRIM_CONDITIONS:
            held = parameters
        else:
            held, spent = characterised(conditions, vdd)
            cpu += spent
        volts = Model(models, held).readings(SWEEP_LEVELS_DBFS, result.slope_code, result.intercept_code, name=f"sweep_t{label(temp)}")
        figures = summary(SWEEP_LEVELS_DBFS, volts)
        intercepts[temp] = figures["intercept_dbfs"]
        for dbfs, value in zip(SWEEP_LEVELS_DBFS, volts):
            print(f"reading_t{label(temp)}_{label(dbfs)}_v = {value:.6f}")
        print(f"intercept_error_t{label(temp)}_db = {figures['intercept_error_db']:.4f}")
        print(f"conformance_t{label(temp)}_db = {figures['conformance_db']:.4f}", flush=True)

    # drift over each span, reporting the steeper
    spans, worst = drift_per_c(intercepts)
    for (low, high), drift in spans:
        print(f"drift_t{label(low)}_t{label(high)}_db_per_c = {drift:.5f}")
    print(f"intercept_db_per_c = {worst:.5f}")
    print(f"cpu_s = {cpu + models.cpu_seconds + time.process_time():.1f}", flush=True)


if __name__ == "__main__":
    modes = {"model": model_bench, "trim": trim_bench, "drift": drift_bench}
    mode = sys.argv[1] if len(sys.argv) > 1 else "model"
    if mode not in modes:
        raise SystemExit(f"unknown mode {mode!r}: {' or '.join(modes)}")
    modes[mode]()
