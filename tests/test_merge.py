"""Finger merging of the extracted cascade"""

from pathlib import Path

import pytest

from layout.merge import merge, parse_value

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def merged(ports=("in", "out", "vss")):
    out, read, dropped, kept = merge(CASE.read_text().splitlines(), list(ports))
    return out, read, dropped, kept


def device(out, name):
    [line] = [line for line in out if line.split() and line.split()[0] == name]
    fields = line.split()
    return fields[1:5], dict(field.split("=", 1) for field in fields if "=" in field)


def test_counts_and_port_order():
    out, read, dropped, kept = merged()
    assert (read, dropped, kept) == (4, 1, 2)
    assert ".subckt cascade in out vss" in out
    assert out[-1] == ".ends cascade"


def test_fingers_merge_with_their_own_areas():
    out, *_ = merged()
    nodes, params = device(out, "X0")
    # the first finger's drain is out; the second's drain is the other net, so its areas turn round
    assert nodes == ["n_a_10_20", "in", "out", "vss"]
    assert params["m"] == "2"
    assert params["pre_layout"] == "0"
    # drain side is n_a_10_20: finger 0 has as=3p there, finger 1 ad=5p, so 4p; source side (out) 1p and 2p
    assert parse_value(params["ad"]) == pytest.approx(4e-12)
    assert parse_value(params["as"]) == pytest.approx(1.5e-12)
    assert parse_value(params["pd"]) == pytest.approx(10e-6)
    assert parse_value(params["ps"]) == pytest.approx(5e-6)


def test_dummy_dropped_and_capacitors_kept():
    out, *_ = merged()
    assert not any(line.startswith("X2 ") for line in out)
    assert "C0 out in 1f" in out
    assert "C1 n_a_44_55 out 2.5f" in out


def test_net_of_capacitors_only_is_tied_down():
    out, *_ = merged()
    assert "rfloat0 n_a_44_55 0 1e15" in out
    assert sum(line.startswith("rfloat") for line in out) == 1


def test_other_ports_refused():
    with pytest.raises(ValueError, match="ports"):
        merged(("in", "out", "vdd"))


def test_cut_short_refused():
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith(".ends")]
    with pytest.raises(ValueError, match="ends"):
        merge(lines, ["in", "out", "vss"])


def test_garbled_number_refused():
    with pytest.raises(ValueError):
        parse_value("3..4p")
