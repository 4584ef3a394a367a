"""MOS sizes inside the models' fitted range"""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# The kit fits its MOS models over these sizes, width per finger and length, in metres.
FINGER_WIDTH = (0.15e-6, 10e-6)
LENGTH = (0.13e-6, 10e-6)
SLACK = 1e-9
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SIZE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)


class SizeError(ValueError):
    """A device size that can't be read."""


def size(text):
    """A SPICE number such as 0.5u, 500n or 2e-6, in SI units."""
    found = SIZE.fullmatch(text.strip())
    if not found:
        raise SizeError(f"not a SPICE number: {text!r}")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def statements(text):
    """Netlist statements with continuations joined and comments removed."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise SizeError(f"continuation with nothing to continue: {line!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def mos_devices(text):
    """(instance, model, parameters) of every MOS subcircuit call in a netlist."""
    devices = []
    for statement in statements(text):
        words = statement.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if model not in MOS_MODELS:
            continue
        parameters = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        devices.append((words[0], model, parameters))
    return devices


def outside(instance, parameters):
    """Reasons that one device lies outside the fitted range; empty when it lies inside."""
    for key in ("w", "l"):
        if key not in parameters:
            raise SizeError(f"{instance}: no {key}")
    width, length = size(parameters["w"]), size(parameters["l"])
    fingers = size(parameters.get("ng", "1"))
    if fingers < 1 or fingers != int(fingers):
        raise SizeError(f"{instance}: ng={parameters['ng']} is not a whole number of fingers")
    reasons = []
    finger = width / fingers
    if not FINGER_WIDTH[0] - SLACK <= finger <= FINGER_WIDTH[1] + SLACK:
        reasons.append(f"w/ng {finger * 1e6:.3g} um")
    if not LENGTH[0] - SLACK <= length <= LENGTH[1] + SLACK:
        reasons.append(f"l {length * 1e6:.3g} um")
    return reasons


def misfits(text):
    """Every MOS device of a netlist outside the fitted range, with its reasons."""
    found = []
    for instance, _, parameters in mos_devices(text):
        reasons = outside(instance, parameters)
        if reasons:
            found.append(f"{instance}: {', '.join(reasons)}")
    return found


# known answers of the parser
@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("500n", 500e-9), ("10u", 10e-6), ("2e-6", 2e-6),
                                         ("0.13U", 0.13e-6), ("3", 3.0), (".5u", 0.5e-6), ("1meg", 1e6),
                                         ("4m", 4e-3)])
def test_size_reads_spice_units(text, value):
    print(f"{text} reads {value:g}")
    assert size(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.5x", "5uu", "u", "", "1..5u", "{wunit}", "0.5 u"])
def test_garbled_size_fails(text):
    print(f"{text!r} is refused")
    with pytest.raises(SizeError):
        size(text)


def test_devices_are_found_with_continuations_and_comments():
    print("two MOS calls, one continued, beside a resistor and a comment")
    text = """* title
xa d g s b sg13_lv_nmos w=2u l=4u ng=1 $ a comment with l=99u
xb d g s b sg13_lv_pmos
+ w=20u l=8u ng=2 m=3
xr a b vss rppd w=0.5u l=100u
* xc d g s b sg13_lv_nmos w=1u l=40u
"""
    devices = mos_devices(text)
    assert [(name, model) for name, model, _ in devices] == [("xa", "sg13_lv_nmos"), ("xb", "sg13_lv_pmos")]
    assert devices[1][2] == {"w": "20u", "l": "8u", "ng": "2", "m": "3"}
    assert misfits(text) == []


@pytest.mark.parametrize("line, expected", [
    ("xm d g s b sg13_lv_nmos w=20u l=1u ng=2", []),
    ("xm d g s b sg13_lv_nmos w=20u l=1u ng=1", ["xm: w/ng 20 um"]),
    ("xm d g s b sg13_lv_pmos w=1u l=16u m=16", ["xm: l 16 um"]),
    ("xm d g s b sg13_lv_nmos w=0.1u l=0.13u", ["xm: w/ng 0.1 um"]),
    ("xm d g s b sg13_lv_nmos w=1u l=100n", ["xm: l 0.1 um"]),
    ("xm d g s b sg13_hv_nmos w=40u l=30u", ["xm: w/ng 40 um, l 30 um"]),
    ("xm d g s b sg13_lv_nmos w=10u l=10u", []),
    ("xm d g s b sg13_lv_nmos w=150n l=0.13u", []),
])
def test_range_edges(line, expected):
    print(f"{line} -> {expected}")
    assert misfits(line) == expected


@pytest.mark.parametrize("line", ["xm d g s b sg13_lv_nmos w=2uu l=1u", "xm d g s b sg13_lv_nmos l=1u",
                                  "xm d g s b sg13_lv_nmos w=2u l=1u ng=1.5", "xm d g s b sg13_lv_nmos w=2u l=1u ng=0"])
def test_garbled_device_fails(line):
    print(f"{line} is refused")
    with pytest.raises(SizeError):
        misfits(line)


# every cell
def cell_files():
    files = sorted(CELLS.glob("*.spice"))
    if not files:
        raise SizeError(f"no .spice files in {CELLS}")
    return files


@pytest.mark.parametrize("path", cell_files(), ids=lambda path: path.stem)
def test_cell_inside_fitted_range(path):
    devices = mos_devices(path.read_text())
    found = misfits(path.read_text())
    print(f"{path.name}: {len(devices)} MOS devices, {len(found)} outside the fitted range")
    assert not found, f"{path.name}: outside W 0.15 to 10 um a finger or L 0.13 to 10 um: " + "; ".join(found)


def test_cells_hold_mos_devices():
    count = sum(len(mos_devices(path.read_text())) for path in cell_files())
    print(f"{count} MOS devices in cells/")
    assert count > 100
