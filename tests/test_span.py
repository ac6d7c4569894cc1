import numpy as np
import pytest

from segloc import span
from segloc.phase import LockResult


def test_gate_source_steps_at_each_segment_end():
    text = span.gate_source([0.5, 0.6, 0.7], [10e-9, 7e-9, 7e-9])
    assert text == "pwl(0 0.500000 1e-08 0.500000 1.005e-08 0.600000 1.7e-08 0.600000 1.705e-08 0.700000)"


def result(locked, phase):
    return LockResult(locked, 0.1 if locked else 50.0, phase, 50, 50, 0.0, 5e-9)


def test_fresh_starts_stand_in_for_stepped_codes():
    found = span.RangeSpan.__new__(span.RangeSpan)
    found.tag = "10g5"
    found.results = {code: result(20 <= code <= 50, -100.0 + 3.0 * code) for code in range(64)}
    found.fresh = {18: result(False, 0.0), 19: result(True, -43.0), 51: result(True, 53.0), 52: result(False, 0.0)}
    phases, locked, run, width = found.figures()
    assert run == (19, 51)
    assert width == pytest.approx(96.0)
    assert locked[19] and locked[51] and not locked[18] and not locked[52]
    lines = found.report()
    assert "lane_span_10g5_deg = 96.000" in lines
    assert "lane_low_code_10g5 = 19" in lines
    assert any(line.startswith("lane 10g5 code 19 phase") and line.endswith("fresh") for line in lines)
    assert np.isfinite(phases).all()
