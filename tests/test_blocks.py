from pathlib import Path

import numpy as np
import pytest

from segloc import blocks, injection
from segloc.sim import SimulationError


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def instances(deck):
    return [line.split()[0] for line in deck.split("\n") if line[:1] in ("x", "X")]


def test_shared_devices_lead_both_decks(supply):
    point = blocks.DacPoint(30, 1, 0.72, 5400.0, 0.42, 0.38)
    dac = blocks.dac_deck([(30, 1), (41, 0)])
    core = blocks.point_deck(point, "vcm cm 0 0.9")
    # ngspice draws a sample in the order of the instances, so the shared ones come first
    assert instances(dac)[:2] == ["xbias", "xdacout"]
    assert instances(core)[:2] == ["xbias", "xdacout"]
    assert "xdac" in instances(dac) and "xdac" not in instances(core)
    assert "xcore" in instances(core) and "xcore" not in instances(dac)


def test_dac_deck_visits_each_point(supply):
    dac = blocks.dac_deck([(5, 1), (58, 0)])
    lines = dac.split("\n")
    # code 5 is bits 0 and 2, code 58 bits 1, 3, 4 and 5
    first = lines.index("let gate_0 = v(gate)[0]")
    second = lines.index("let gate_1 = v(gate)[0]")
    assert "alter vcode0 dc = 1.2" in lines[:first] and "alter vcode2 dc = 1.2" in lines[:first]
    assert "alter vcode1 dc = 0" in lines[:first] and "alter vrange dc = 1.2" in lines[:first]
    between = lines[first:second]
    assert "alter vcode0 dc = 0" in between and "alter vcode5 dc = 1.2" in between
    assert "alter vrange dc = 0" in between
    assert sum(line.startswith("dc itest 0 1e-06 1e-06") for line in lines) == 2


def test_point_deck_holds_the_gate_behind_its_resistance(supply):
    deck = blocks.point_deck(blocks.DacPoint(41, 0, 0.831140, 3304.4, 0.513, 0.383), "vcm cm 0 0.9")
    lines = deck.split("\n")
    assert "vgate gate_src 0 0.831140" in lines
    assert "rgate gate_src gate 3304.4" in lines
    assert "vrange range_src 0 {vdd*0}" in lines


def free_run(pin, gate, f0, tune=0.3):
    return blocks.FreeRun(pin, gate, tune, f0, Path(f"/runs/free{pin}_{gate}"))


def test_levels_in_order_and_missing_level_fails():
    runs = [free_run(0, gate, 10e9 + gate * 1e9) for gate in (0.2, 0.27, 0.4, 0.525, 0.68, 1.0)]
    found = blocks.levels_of(runs, (0.525, 0.27, 1.0))
    assert [run.gate for run in found] == [0.525, 0.27, 1.0]
    with pytest.raises(SimulationError):
        blocks.levels_of(runs, (0.525, 0.33))
    with pytest.raises(SimulationError):
        blocks.levels_of(runs + [free_run(0, 0.27, 9e9)], (0.27,))


def test_locked_control_runs(supply):
    levels = [free_run(1, 0.525, 8.4e9), free_run(1, 0.27, 8.0e9), free_run(1, 1.0, 9.0e9)]
    lines = blocks.locked_control(1, levels).split("\n")
    writes = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert writes == ["lock100", "lock101", "lock102", "lock112", "lock122"]
    references = [float(line.split("=")[1]) for line in lines if line.startswith("alterparam fref=")]
    assert references == pytest.approx([8.4e9 * (1 - blocks.DETUNE), 8.4e9 * (1 + blocks.DETUNE), 8.4e9,
                                        8.0e9, 9.0e9])
    gates = [float(line.split("=")[1]) for line in lines if line.startswith("alterparam gatev=")]
    assert gates == pytest.approx([0.63, 0.63, 0.63, 0.324, 1.2])
    assert lines[2] == "alterparam rangev=1"
    assert sum(line.startswith("let iinj = @n.xinj") for line in lines) == 5


def test_curve_sorted_by_tune():
    runs = [free_run(0, 0.4, 9.8e9, tune=0.21), free_run(0, 0.2, 9.4e9, tune=0.03),
            free_run(0, 1.0, 11.1e9, tune=0.83)]
    tune, f0 = blocks.curve(runs)
    assert list(tune) == [0.03, 0.21, 0.83]
    assert np.all(np.diff(f0) > 0)


def test_core_tune_writes_what_the_locked_bench_reads(supply):
    # the locked bench takes core_tune's waveforms as its free runs, so both write the same columns
    deck = (Path(__file__).resolve().parent.parent / "benches/core_tune.sp").read_text()
    (core_tune,) = [line.split()[2:] for line in deck.split("\n") if line.strip().startswith("wrdata free")]
    (locked,) = {tuple(line.split()[2:]) for line in blocks.locked_control(0, [free_run(0, 0.525, 1e10)]).split("\n")
                 if line.startswith("wrdata")}
    assert core_tune == list(locked)
    assert len(core_tune) == len(injection.VECTORS + injection.OUTPUTS + (injection.TUNE,))


def test_measure_puts_each_code_on_the_free_running_curve(monkeypatch):
    tunes = np.linspace(0.03, 0.83, 8)
    codes = np.linspace(0.08, 0.78, blocks.CODES)
    monkeypatch.setattr(blocks, "dac_tune", lambda: {0: codes, 1: codes})
    monkeypatch.setattr(blocks, "free_runs", lambda pin: [free_run(pin, 0.1 * i, 9e9 + 2e9 * tune, tune)
                                                          for i, tune in enumerate(tunes)])
    monkeypatch.setattr(blocks, "locked_figures", lambda free: {tag: None for tag in blocks.RANGES})
    figures = blocks.measure()
    assert set(figures) == {"8g5", "10g5"}
    # a straight curve stays straight through the interpolation
    assert figures["10g5"].f0 == pytest.approx(9e9 + 2e9 * codes, rel=1e-9)
    assert figures["8g5"].range_pin == 1 and figures["8g5"].fref == 8.5e9

    monkeypatch.setattr(blocks, "dac_tune", lambda: {0: codes + 0.1, 1: codes})
    with pytest.raises(SimulationError):
        blocks.measure()


def test_locked_f0_takes_off_the_shift_at_each_tune():
    from types import SimpleNamespace

    tune = np.array([0.1, 0.3, 0.5])
    locked = SimpleNamespace(shifts=((0.3, 10e6), (0.1, -20e6), (0.5, 30e6)))
    figures = blocks.RangeFigures("10g5", 0, 10.5e9, tune, np.array([10.0e9, 10.5e9, 11.0e9]), locked)
    assert figures.f0_locked == pytest.approx([10.02e9, 10.49e9, 10.97e9])
