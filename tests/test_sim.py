import subprocess
import sys

import pytest

from segloc import sim
from segloc.sim import SimulationError, scaled_steps, spice_number


@pytest.mark.parametrize("word, value", [("2p", 2e-12), ("0.5n", 0.5e-9), ("1e-12", 1e-12), ("30ns", 30e-9), ("4", 4.0)])
def test_spice_number(word, value):
    assert spice_number(word) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(SimulationError):
        spice_number("2x")


def test_scaled_steps_halves_step_and_keeps_stop():
    body = "r1 a 0 1k\n.control\n  tran 2p 30n 0 2p\nmeas tran x max v(a)\n.endc"
    lines = scaled_steps(body, 0.5).split("\n")
    assert lines[2].split() == ["tran", "1e-12", "30n", "0", "1e-12"]
    assert lines[0] == "r1 a 0 1k"


@pytest.mark.parametrize("body", ["r1 a 0 1k", ".control\ntran 2p 30n\n.endc"])
def test_scaled_steps_needs_full_tran(body):
    with pytest.raises(SimulationError):
        scaled_steps(body, 0.5)


def test_cpu_minutes_counts_a_finished_child():
    before = sim.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    after = sim.cpu_minutes()
    assert after > before
    assert after - before < 1


FAKE_NGSPICE = """#!/usr/bin/env python3
import sys, time
deck = open(sys.argv[-1]).read()
if "burn" in deck:
    sum(range(4000000))
if "sleep" in deck:
    time.sleep(30)
print("x = 1.5")
if "fail" in deck:
    sys.exit(3)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{sim.os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_run_keeps_its_own_cpu_time(fake_ngspice, capsys):
    before = len(sim.RUNS)
    text = sim.run("busy", "* burn")
    assert sim.values(text) == {"x": 1.5}
    spent = sim.RUNS[before]
    assert spent.name == "busy"
    assert 0 < spent.cpu < 60 and spent.wall > 0
    assert "run busy ended:" in capsys.readouterr().out

    sim.run("idle", "* nothing")
    assert sim.RUNS[-1].name == "idle" and sim.RUNS[-1].cpu < spent.cpu


def test_run_that_fails_or_runs_too_long_raises(fake_ngspice):
    with pytest.raises(SimulationError, match="exit code 3"):
        sim.run("broken", "* fail")
    with pytest.raises(SimulationError, match="ran past"):
        sim.run("stuck", "* sleep", minutes=0.02)
    assert sim.RUNS[-1].name == "stuck" and sim.RUNS[-1].wall < 10


def test_report_runs_totals(capsys):
    saved = list(sim.RUNS)
    sim.RUNS[:] = [sim.RunTime("a", 30.0, 40.0), sim.RunTime("b", 90.0, 100.0)]
    try:
        assert sim.report_runs() == pytest.approx(2.0)
        assert sim.run_minutes() == pytest.approx(2.0)
    finally:
        sim.RUNS[:] = saved
    assert "ngspice runs: 2, 2.00 CPU minutes in all" in capsys.readouterr().out


def test_jobs_setting_garbled_fails(monkeypatch):
    monkeypatch.setenv("SEGLOC_JOBS", "two")
    with pytest.raises(SimulationError):
        sim._slots()
    monkeypatch.setenv("SEGLOC_JOBS", "2")
    assert sim._slots() is not None
