"""Datasheet plot inputs"""

import importlib.util
from pathlib import Path

import pytest

from benches.chip import label
from measure.law import SWEEP_LEVELS_DBFS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)

EXTRACTED_CELLS = "* The cells of bench sweep\n* cascade, extracted by the project\n* cascade\n.subckt cascade a b\n.ends\n"


def sweep_run(tmp_path, corners=plot.CORNERS, spoil=None):
    """A run folder whose sweep logs hold a 10 mV/dB line with its zero at -80 dBFS."""
    for corner in corners:
        folder = tmp_path / "spec" / "sweep" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED_CELLS)
        lines = [f"reading_{label(level)}_v = {0.010 * (level + 80):.6f}" for level in SWEEP_LEVELS_DBFS]
        if spoil:
            lines = spoil(lines)
        (folder / "command.log").write_text("sweeping 21 levels\n" + "\n".join(lines) + "\n")
    return tmp_path


def test_law_from_a_straight_line(tmp_path):
    print("three corners of a straight 10 mV/dB law")
    run = sweep_run(tmp_path)
    plot.plot_law(run, "test run", tmp_path / "law.png")
    assert (tmp_path / "law.png").stat().st_size > 1000


@pytest.mark.parametrize("spoil, reason", [
    (lambda lines: lines[:-1], "reading_p0_v missing"),
    (lambda lines: lines[:5] + ["reading_m45_v = nan"] + lines[6:], "reading_m45_v is nan"),
    (lambda lines: lines[:5] + ["reading_m45_v = 0.35O"] + lines[6:], "not a number"),
    (lambda lines: lines + [lines[0]], "printed 2 times"),
])
def test_spoilt_sweep_log_fails(tmp_path, spoil, reason):
    print(f"spoilt sweep log: {reason}")
    run = sweep_run(tmp_path, spoil=spoil)
    with pytest.raises(plot.PlotError, match=reason):
        plot.plot_law(run, "test run", tmp_path / "law.png")
    assert not (tmp_path / "law.png").exists()


def test_missing_corner_fails(tmp_path):
    print("a run without slow_cold")
    run = sweep_run(tmp_path, corners=("typical", "fast_hot"))
    with pytest.raises(plot.PlotError, match="missing"):
        plot.plot_law(run, "test run", tmp_path / "law.png")


def test_netlist_kind(tmp_path):
    print("netlist named from the cells that signoff wrote")
    (tmp_path / "cells.spice").write_text(EXTRACTED_CELLS)
    assert plot.netlist_kind(tmp_path) == "cascade extracted, other blocks schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench stage\n* lim_stage\n.subckt lim_stage a\n.ends\n")
    assert plot.netlist_kind(tmp_path) == "schematic"
    (tmp_path / "model.sp").write_text("* model deck\n.control\npre_osdi lowdex.osdi\n.endc\n")
    assert plot.netlist_kind(tmp_path) == "model"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(plot.PlotError, match="cells.spice: missing"):
        plot.netlist_kind(tmp_path)


# the committed record: its summary line gives -1.5909 to 3.1869 dB untrimmed and -0.6152 to -0.1576 dB after
def test_record_seeds_match_its_summary():
    print("doc/records/trim.typical.txt, 20 seeds")
    seeds, made_by, kind = plot.seeds_from_record(ROOT / "doc" / "records" / "trim.typical.txt")
    assert len(seeds) == 20
    assert min(before for before, _ in seeds) == pytest.approx(-1.5909)
    assert max(before for before, _ in seeds) == pytest.approx(3.1869)
    assert min(after for _, after in seeds) == pytest.approx(-0.6152)
    assert max(after for _, after in seeds) == pytest.approx(-0.1576)
    assert made_by == "make record at commit eed650d"
    assert kind == "schematic"


@pytest.mark.parametrize("spoil, reason", [
    (lambda text: text.replace("intercept_error_db = -0.2762\n", "", 1), "no intercept_error_db"),
    (lambda text: text.replace("intercept_error_db = -0.2762", "intercept_error_db = x", 1), "not a number"),
    (lambda text: text.replace("of commit eed650d", "of a commit", 1), "names no commit"),
    (lambda text: text.split("# Every figure printed")[0], "Every figure printed"),
])
def test_spoilt_record_fails(tmp_path, spoil, reason):
    print(f"spoilt trim record: {reason}")
    record = tmp_path / "trim.typical.txt"
    record.write_text(spoil((ROOT / "doc" / "records" / "trim.typical.txt").read_text()))
    with pytest.raises(plot.PlotError, match=reason):
        plot.seeds_from_record(record)


def test_trim_bench_folders_need_every_seed(tmp_path):
    print("trim bench with 19 of 20 sample folders")
    for seed in range(1, 20):
        folder = tmp_path / "spec" / "trim" / f"typical_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED_CELLS)
        (folder / "command.log").write_text("untrimmed_intercept_error_db = 1.0\nintercept_error_db = -0.2\n")
    with pytest.raises(plot.PlotError, match="19 sample folders"):
        plot.seeds_from_run(tmp_path)

    # the twentieth seed completes it
    folder = tmp_path / "spec" / "trim" / "typical_sample_20"
    folder.mkdir()
    (folder / "cells.spice").write_text(EXTRACTED_CELLS)
    (folder / "command.log").write_text("untrimmed_intercept_error_db = 2.5\nintercept_error_db = 0.3\n")
    seeds, kind = plot.seeds_from_run(tmp_path)
    assert len(seeds) == 20 and seeds[-1] == (2.5, 0.3)
    assert kind == "cascade extracted, other blocks schematic"


def test_tone_of_a_known_waveform():
    print("0.5 mV at 2 MHz and 2 mV at 4 MHz on 0.7 V, sampled unevenly")
    times, moment = [], 0.0
    while moment <= 6.01e-6:
        times.append(moment)
        moment += 7e-9 if len(times) % 3 else 2e-9
    volts = [0.7 + 0.5e-3 * plot.math.sin(2 * plot.math.pi * 2e6 * t) + 2e-3 * plot.math.cos(2 * plot.math.pi * 4e6 * t)
             for t in times]
    assert plot.tone_mv(times, volts, 1e-6, 6e-6, 2e6) == pytest.approx(0.5, rel=0.01)
    assert plot.tone_mv(times, volts, 1e-6, 6e-6, 4e6) == pytest.approx(2.0, rel=0.01)
    assert plot.tone_mv(times, volts, 1e-6, 6e-6, 6e6) < 0.01
    with pytest.raises(plot.PlotError, match="does not cover"):
        plot.tone_mv(times, volts, 1e-6, 7e-6, 2e6)


def drift_run(tmp_path, cases=None, spoil=None):
    """A run folder whose drift logs are the typed-in cases, one a corner, optionally spoilt."""
    cases = {corner: f"held_{corner}.log" for corner in plot.CORNERS} | (cases or {})
    for corner, case in cases.items():
        folder = tmp_path / "spec" / "drift" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED_CELLS)
        text = (CASES / case).read_text()
        (folder / "command.log").write_text(spoil(corner, text) if spoil else text)
    return tmp_path


def test_held_series_from_typed_cases(tmp_path):
    print("held intercept of the typed-in drift logs, 1.08 V at typical printed 85 C first")
    series, kinds = plot.held_series(drift_run(tmp_path))
    assert series == {
        ("typical", 1.08): ([-20, 27, 85], [-0.6143, 0.2290, 1.1025]),
        ("typical", 1.2): ([-20, 27, 85], [-0.4213, 0.0871, 0.6342]),
        ("typical", 1.32): ([-20, 27, 85], [-1.0537, -0.3318, 0.4476]),
        ("slow_cold", 1.08): ([-20, 27, 85], [0.9134, 1.2751, 1.6208]),
        ("fast_hot", 1.32): ([-20, 27, 85], [-1.3702, -0.8125, -0.1964]),
    }
    assert kinds == {"cascade extracted, other blocks schematic"}


def test_held_plot_written(tmp_path):
    print("held plot from the typed-in drift logs")
    run = drift_run(tmp_path / "run")
    plot.plot_held(run, "test run", tmp_path / "held.png")
    assert (tmp_path / "held.png").stat().st_size > 1000


@pytest.mark.parametrize("cases, reason", [
    ({"fast_hot": "held_fast_hot_cut.log"}, r"fast_hot/command.log: intercept_error_v1p32_tp85_db missing"),
    ({"slow_cold": "held_slow_cold_garbled.log"}, r"slow_cold/command.log:3: intercept_error_v1p08_tp27_db is 'l.2751'"),
])
def test_cut_or_garbled_drift_case_fails(tmp_path, cases, reason):
    print(f"drift case {', '.join(cases.values())}")
    run = drift_run(tmp_path / "run", cases)
    with pytest.raises(plot.PlotError, match=reason):
        plot.plot_held(run, "test run", tmp_path / "held.png")
    assert not (tmp_path / "held.png").exists()


@pytest.mark.parametrize("spoil, reason", [
    (lambda corner, text: text.replace("intercept_error_v1p20_tp27_db = 0.0871\n", "", 1),
     r"typical/command.log: intercept_error_v1p20_tp27_db missing"),
    (lambda corner, text: text + "intercept_error_v1p08_tm20_db = -0.6143\n",
     r"typical/command.log: intercept_error_v1p08_tm20_db printed 2 times"),
    (lambda corner, text: text.replace("= -0.1964", "= nan", 1), r"fast_hot/command.log:6: intercept_error_v1p32_tp85_db is nan"),
    (lambda corner, text: text.replace("= 1.6208", "= inf", 1), r"slow_cold/command.log:6: intercept_error_v1p08_tp85_db is inf"),
])
def test_spoilt_drift_log_fails(tmp_path, spoil, reason):
    print(f"spoilt drift log: {reason.split(': ', 1)[1]}")
    run = drift_run(tmp_path / "run", spoil=spoil)
    with pytest.raises(plot.PlotError, match=reason):
        plot.plot_held(run, "test run", tmp_path / "held.png")
    assert not (tmp_path / "held.png").exists()


def test_drift_corner_missing_fails(tmp_path):
    print("a run without the drift bench at slow_cold")
    run = drift_run(tmp_path / "run")
    (run / "spec" / "drift" / "slow_cold" / "command.log").unlink()
    with pytest.raises(plot.PlotError, match=r"slow_cold/command.log: missing"):
        plot.held_series(run)
