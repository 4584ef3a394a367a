"""Whole channel with its decoder at mid codes"""

import concurrent.futures
import os
import re

from benches.chip import AVERAGE_S, COMMON_MODE_V, HOLD_S, ROOT, WORKERS, Channel, SimulationError, bench_options, label

SPAN_LEVELS_DBFS = (-50.0, -10.0)
FULL_SWING_DBFS = 0.0
FULL_SWING_FROM_S = 2e-6
FULL_SWING_HOLD_S = 12e-6

# rectifier gates over their drains, R0 on the coupled input and R6 on the last stage
# nodes of the analog core, which the full-swing run reaches as xdut.NODE
OVERDRIVE = {
    "r0": "max(v(xdut.cinp),v(xdut.cinn))-v(xdut.isum)",
    "r6": "max(v(xdut.s6p),v(xdut.s6n))-v(xdut.isum)",
}
# sum mirror headroom at full swing: the diode's and the copy's source-drain voltages, and isum
HEADROOM = {
    "sum_diode_vsd": ("max", "v(vdd)-v(xdut.isum)"),
    "sum_copy_vsd": ("min", "v(vdd)-v(xdut.xsum.b)"),
    "isum_low": ("min", "v(xdut.isum)"),
}
REST_NODES = ("vdd", "xdut.vbr", "xdut.isum", "xdut.cinp", "xdut.cinn", "xdut.s6p", "xdut.s6n")
REPLICAS = {"r0": ("rectifier_in", "xdut.cinp", "xdut.cinn"), "r6": ("rectifier", "xdut.s6p", "xdut.s6n")}
SMALL_DEVICES = ("xmas", "xmbs")


def node_name(node):
    return node.replace("xdut.", "").replace(".", "_")


def replica_cell(cell):
    """The cell's own subcircuit under another name, and its ports."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\s*\.ends\b[^\n]*", text)
    if not match:
        raise SimulationError(f"no subcircuit {cell} in cells/{cell}.spice")
    ports = match[1].split()
    return f".subckt replica_{cell} {' '.join(ports)}\n{match[2]}.ends replica_{cell}", ports


def threshold_deck(header, rest):
    """A rectifier of each kind biased at the operating point of the channel's own, to read its small devices' threshold.

    The cascade may be an extracted netlist whose devices can't be named, so the threshold comes from this copy.
    """
    lines = ["* lowdex rectifier thresholds", f'.include "{header}"', f"vsupply vdd 0 {rest['vdd']:.6f}"]
    for name, (cell, positive, negative) in REPLICAS.items():
        text, ports = replica_cell(cell)
        lines.append(text)
        nodes = {"vss": "0", "vdd": "vdd", "inp": f"{name}p", "inn": f"{name}n", "isum": f"{name}d", "vbr": f"{name}b"}
        unknown = [port for port in ports if port not in nodes]
        if unknown:
            raise SimulationError(f"cells/{cell}.spice has ports the threshold copy does not know: {unknown}")
        lines += [
            f"v{name}p {name}p 0 {rest[node_name(positive)]:.6f}",
            f"v{name}n {name}n 0 {rest[node_name(negative)]:.6f}",
            f"v{name}d {name}d 0 {rest['isum']:.6f}",
            f"v{name}b {name}b 0 {rest['vbr']:.6f}",
            f"x{name} {' '.join(nodes[port] for port in ports)} replica_{cell}",
        ]
    lines += [".control", "op"]
    for name in REPLICAS:
        for device in SMALL_DEVICES:
            lines += [f"let vth_{name}_{device} = @n.x{name}.{device}.nsg13_lv_nmos[vth]", f'echo "vth_{name}_{device} = $&vth_{name}_{device}"']
    lines += [".endc"]
    return lines


def level_run(channel, dbfs):
    measures = {"reading": f"avg v(rssi) from={HOLD_S - AVERAGE_S:.9e} to={HOLD_S:.9e}"}
    return channel.transient(f"level_{label(dbfs)}", [(0.0, dbfs)], HOLD_S, measures)


def full_swing_run(channel):
    """Rectifier gates over drains at full swing, and the biases at the operating point for the threshold copy.

    The gates swing fully as soon as the input couples in, long before the output settles, so this run is short.
    It runs on the analog core with the decoder's outputs driven at mid codes, since the decoder
    does not bear on the gates.
    """
    measures, extra, saves = {}, [], []
    for name, expression in OVERDRIVE.items():
        extra.append(f"bover_{name} over_{name} 0 v={expression}")
        saves.append(f"v(over_{name})")
        measures[f"over_{name}"] = f"max v(over_{name}) from={FULL_SWING_FROM_S:.9e} to={FULL_SWING_HOLD_S:.9e}"
    for name, (kind, expression) in HEADROOM.items():
        extra.append(f"bhead_{name} head_{name} 0 v={expression}")
        saves.append(f"v(head_{name})")
        measures[name] = f"{kind} v(head_{name}) from={FULL_SWING_FROM_S:.9e} to={FULL_SWING_HOLD_S:.9e}"
    for node in REST_NODES:
        saves.append(f"v({node})")
        measures[f"rest_{node_name(node)}"] = f"find v({node}) at=0"
    return channel.transient(f"swing_{label(FULL_SWING_DBFS)}", [(0.0, FULL_SWING_DBFS)], FULL_SWING_HOLD_S, measures,
                             extra=extra, saves=tuple(saves))


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    common_mode = float(os.environ.get("SIGNOFF_VCM", COMMON_MODE_V))
    # Away from the usual common mode only the span is read, on the analog core with the decoder's
    # outputs driven at mid codes: the source's common mode does not reach the decoder.
    nominal = abs(common_mode - COMMON_MODE_V) < 1e-9
    channel = Channel(core=not nominal, options=bench_options(), common_mode=common_mode)
    levels = list(SPAN_LEVELS_DBFS)
    print(f"channel at {corner}, source common mode {common_mode:g} V, {'with the decoder' if nominal else 'the core at mid codes'}: "
          f"{len(levels)} runs of {HOLD_S * 1e6:g} us "
          f"at {', '.join(f'{dbfs:g}' for dbfs in levels)} dBFS"
          + (f", and {FULL_SWING_HOLD_S * 1e6:g} us at {FULL_SWING_DBFS:g} dBFS on the core for the gate margin" if nominal else "")
          + ", side by side", flush=True)
    core = Channel(core=True, options=bench_options(), common_mode=common_mode) if nominal else channel
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        swing = pool.submit(full_swing_run, core) if nominal else None
        jobs = {dbfs: pool.submit(level_run, channel, dbfs) for dbfs in levels}
        runs = {dbfs: job.result() for dbfs, job in jobs.items()}
        full = swing.result() if swing else None

    # span and readings
    span = (runs[SPAN_LEVELS_DBFS[1]]["reading"] - runs[SPAN_LEVELS_DBFS[0]]["reading"]) * 1e3
    print(f"span_mv = {span:.4f}")
    for dbfs in levels:
        print(f"reading_{label(dbfs)}_v = {runs[dbfs]['reading']:.6f}")

    # gate margin at full swing, threshold from a biased copy
    if full:
        rest = {key[len("rest_"):]: value for key, value in full.items() if key.startswith("rest_")}
        print("reading rectifier thresholds at the operating point", flush=True)
        text = core._run("thresholds", threshold_deck(core.header, rest))
        names = [f"vth_{name}_{device}" for name in REPLICAS for device in SMALL_DEVICES]
        thresholds = core._values(text, names, core.folder / "thresholds.log")
        for name in REPLICAS:
            threshold = min(thresholds[f"vth_{name}_{device}"] for device in SMALL_DEVICES)
            print(f"vth_{name}_v = {threshold:.4f}")
            print(f"gate_over_drain_{name}_v = {full[f'over_{name}']:.4f}")
            print(f"gate_margin_{name}_v = {threshold - full[f'over_{name}']:.4f}")
        for name in HEADROOM:
            print(f"{name}_v = {full[name]:.4f}")

    # runs of both channels
    used = [channel] if core is channel else [channel, core]
    print(f"ngspice_runs = {sum(each.runs for each in used)}")
    print(f"stalled_reruns = {sum(each.reruns for each in used)}")
    print(f"cpu_s = {sum(each.cpu_seconds for each in used):.1f}", flush=True)


if __name__ == "__main__":
    main()
