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
import sys
deck = open(sys.argv[-1]).read()
if "burn" in deck:
    sum(range(4000000))
if "spin" in deck:
    while True:
        pass
print("x = 1.5")
if "fail" in deck:
    sys.exit(3)
"""


def install_ngspice(tmp_path, monkeypatch, text):
    """A script named ngspice, first on PATH."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(text)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{sim.os.environ['PATH']}")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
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
    with pytest.raises(SimulationError, match="ran past 0.02 CPU minutes"):
        sim.run("stuck", "* spin", minutes=0.02)
    assert sim.RUNS[-1].name == "stuck" and sim.RUNS[-1].cpu < 10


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


COUNTING_NGSPICE = """#!/usr/bin/env python3
import os, sys
deck = open(sys.argv[-1]).read()
with open(os.environ["NGSPICE_COUNT"], "a") as count:
    count.write("run\\n")
open("written.txt", "w").write("data")
print("x = 2.5")
if "fail" in deck:
    sys.exit(3)
"""


@pytest.fixture
def shared_runs(tmp_path, monkeypatch):
    """Two benches' folders of one sign-off run, with an ngspice that counts its runs."""
    install_ngspice(tmp_path, monkeypatch, COUNTING_NGSPICE)
    monkeypatch.setenv("NGSPICE_COUNT", str(tmp_path / "count"))
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench lane\n.subckt a 1 2\n.ends\n")
    (tmp_path / "block.sp").write_text("r1 1 0 1k\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def bench(name):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / name / "tt"))

    def runs():
        path = tmp_path / "count"
        return len(path.read_text().split()) if path.exists() else 0
    return tmp_path, bench, runs


def test_second_bench_takes_the_same_run_from_the_first(shared_runs, capsys):
    tmp_path, bench, runs = shared_runs
    body = f".include {tmp_path / 'block.sp'}\n* plain"
    bench("lane")
    assert sim.values(sim.run("block", body)) == {"x": 2.5}
    bench("model")
    # signoff titles each bench's copy of the cells with its name; that alone changes nothing
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n.subckt a 1 2\n.ends\n")
    assert sim.values(sim.run("block", body)) == {"x": 2.5}
    assert runs() == 1
    copied = tmp_path / "spec" / "model" / "tt" / "block"
    assert (copied / "written.txt").read_text() == "data"
    assert "made earlier in this sign-off run" in capsys.readouterr().out


@pytest.mark.parametrize("change", ["cells", "header", "included", "body"])
def test_a_changed_input_runs_again(shared_runs, change):
    tmp_path, bench, runs = shared_runs
    body = f".include {tmp_path / 'block.sp'}\n* plain"
    bench("lane")
    sim.run("block", body)
    edited = {"cells": "cells.spice", "header": "header.spice", "included": "block.sp"}.get(change)
    if edited:
        path = tmp_path / edited
        path.write_text(path.read_text() + "r2 2 0 2k\n")
    else:
        body += "\nr3 3 0 1k"
    bench("model")
    sim.run("block", body)
    assert runs() == 2


def test_failed_run_is_not_kept(shared_runs):
    tmp_path, bench, runs = shared_runs
    bench("lane")
    with pytest.raises(SimulationError, match="exit code 3"):
        sim.run("block", "* fail")
    bench("model")
    with pytest.raises(SimulationError, match="exit code 3"):
        sim.run("block", "* fail")
    assert runs() == 2


def test_outside_a_signoff_run_nothing_is_shared(shared_runs, monkeypatch):
    tmp_path, bench, runs = shared_runs
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "alone" / "one"))
    sim.run("block", "* plain")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "alone" / "two"))
    sim.run("block", "* plain")
    assert runs() == 2
