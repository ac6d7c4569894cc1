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
