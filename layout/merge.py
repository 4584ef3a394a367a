"""Cascade netlist for the benches: Magic's extraction with its parallel fingers merged.

Magic writes every drawn finger as its own transistor (432 of them, dummies included), and each
costs the same CPU in ngspice as a whole device. This writes the same circuit with:
  - every dummy whose terminals all sit on one net (a transistor or resistor wholly on vss) left out,
    as lvs drops it; it carries no current and loads no other net;
  - fingers that share model, gate, bulk, w and l and join the same two nets merged into one
    device with m = the number of fingers, its drain and source areas and perimeters the fingers'
    average (each finger's own, turned round where its drain and source are swapped);
  - every other device, every extracted capacitor and every float resistor kept as Magic wrote it.
The kit's mismatch model scales a device's threshold and mobility spread by 1/sqrt(m w l), so a
merged device draws the spread of its fingers' average; only the width and length draws (dw, dl)
are shared by the fingers instead of drawn for each.

It also names the subcircuit cascade with the schematic's port order, gives every transistor
pre_layout=0 (the extraction holds its wiring, so the model adds no estimate of its own), writes
Magic's own net names (a_1_2#) as plain SPICE names, and ties every net that only capacitors touch to
ground through 1e15 Ohm, so that ngspice finds an operating point.

usage: python3 layout/merge.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
AREAS = (("ad", "as"), ("pd", "ps"))


def parse_value(text):
    """A SPICE number with its scale suffix, as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    suffix = match[2].lower()
    if suffix and suffix not in scale:
        raise ValueError(f"unknown scale in {text!r}")
    return float(match[1]) * scale.get(suffix, 1.0)


def split_device(line):
    """Name, nodes, model and parameters of an X line."""
    fields = line.split()
    params = OrderedDict()
    while fields and "=" in fields[-1]:
        key, value = fields.pop().split("=", 1)
        params[key.lower()] = value
    params = OrderedDict(reversed(list(params.items())))
    return fields[0], fields[1:-1], fields[-1], params


def schematic_ports(path, name="cascade"):
    """Port order of the subcircuit name in a schematic file."""
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
                return fields[2:]
    raise ValueError(f"no .subckt {name} in {path}")


def plain_names(nets, ports):
    """A SPICE-safe name for every net; ports keep theirs."""
    names, taken = {}, set(ports)
    for net in nets:
        if net in ports or net == "0":
            names[net] = net
            continue
        base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
        name, index = base, 1
        while name in taken:
            name, index = f"{base}_{index}", index + 1
        taken.add(name)
        names[net] = name
    return names


def merge(lines, ports=None):
    """The merged netlist's lines, and counts of what was done."""
    header, devices, others, footer = [], [], [], []
    in_body = False
    for line in lines:
        stripped = line.strip()
        if not in_body:
            header.append(line)
            if stripped.lower().startswith(".subckt"):
                in_body = True
            continue
        if stripped.lower().startswith(".ends"):
            footer.append(".ends cascade")
            in_body = False
        elif stripped.startswith("+"):
            raise ValueError(f"continuation lines are not read: {stripped}")
        elif stripped[:1].upper() == "X":
            devices.append(split_device(stripped))
        else:
            others.append(line)
    if not footer:
        raise ValueError("no .ends: the extraction is cut short")

    groups = OrderedDict()
    dropped = 0
    for name, nodes, model, params in devices:
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if not MOS.match(model):
            groups[(name,)] = [(name, nodes, model, params, False)]
            continue
        drain, gate, source, bulk = nodes
        low, high = sorted((drain, source))
        key = (model, gate, bulk, low, high, params.get("w"), params.get("l"))
        groups.setdefault(key, []).append((name, nodes, model, params, drain != low))

    subckt = header[-1].split()
    found = subckt[2:]
    if ports is None:
        ports = found
    if sorted(found) != sorted(ports):
        raise ValueError(f"the extraction's ports {found} are not the schematic's {ports}")
    capacitors = [line.split() for line in others if line.strip()[:1].upper() == "C"]
    device_nets = {net for members in groups.values() for _, nodes, _, _, _ in members for net in nodes}
    all_nets = list(OrderedDict.fromkeys([net for members in groups.values() for _, nodes, _, _, _ in members for net in nodes]
                                         + [net for fields in capacitors for net in fields[1:3]]))
    names = plain_names(all_nets, set(ports))
    floating = [net for net in all_nets if net not in device_nets and net not in ports and net != "0"]

    out = [f"* Generated by make layout: layout/merge.py from Magic's extraction of the cascade, "
           f"{len(devices)} devices read, {dropped} shorted dummies left out, parallel fingers merged"]
    out += header[:-1] + [" ".join([".subckt", "cascade", *ports])]
    for key, members in groups.items():
        name, nodes, model, params, _ = members[0]
        if MOS.match(model):
            params.setdefault("pre_layout", "0")
        if len(members) == 1 and not members[0][4]:
            out.append(" ".join([name, *[names[net] for net in nodes], model] + [f"{k}={v}" for k, v in params.items()]))
            continue
        drain, gate, source, bulk = nodes
        low, high = sorted((drain, source))
        merged = OrderedDict(params)
        for pair in AREAS:
            for index, side in enumerate(pair):
                total = 0.0
                for _, _, _, finger, swapped in members:
                    own = pair[1 - index] if swapped else side
                    total += parse_value(finger.get(own, "0"))
                merged[side] = f"{total / len(members):.6g}"
        count = len(members) * int(parse_value(params.get("m", "1")))
        merged["m"] = str(count)
        out.append(" ".join([name, *[names[net] for net in (low, gate, high, bulk)], model] + [f"{k}={v}" for k, v in merged.items()]))
    for line in others:
        fields = line.split()
        if fields and fields[0][:1].upper() == "C":
            out.append(" ".join([fields[0], names[fields[1]], names[fields[2]], *fields[3:]]))
        elif fields and not fields[0].startswith("*"):
            raise ValueError(f"an element that is not read: {line.strip()}")
    out += [f"rfloat{index} {names[net]} 0 1e15" for index, net in enumerate(floating)]
    out += footer
    return out, len(devices), dropped, len(groups)


def main(source, schematic, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    out, read, dropped, kept = merge(lines, schematic_ports(schematic))
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"layout: {read} extracted devices, {dropped} shorted dummies left out, {kept} devices written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
