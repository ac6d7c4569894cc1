import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from segloc.phase import (
    LockResult,
    MeasurementError,
    WaveformError,
    cycle_phase,
    cycle_phase_from_edges,
    fundamental,
    largest_step,
    lock_test,
    locked_run,
    longest_locked_run,
    nearest_code,
    phase_at_code,
    read_wrdata,
    relative_phase,
    relock_time,
    run_beyond,
    run_span,
    untried_codes,
    rising_crossings,
    span,
    window_phase,
    wrap_deg,
)

NAMES = ["refp", "refn", "outp", "outn"]


def uneven_time(stop, low=2e-12, high=6e-12, seed=3):
    steps = np.random.default_rng(seed).uniform(low, high, int(stop / low) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def square(angle, sharpness=4.0):
    # trapezoid-like square wave with finite edges
    return np.clip(sharpness * np.sin(angle), -1, 1)


def edges_with_phase(frequency, stop, phase_of_time, offset=0.37):
    period = 1 / frequency
    reference = (np.arange(int(stop / period)) + offset) * period
    output = reference - phase_of_time(reference) / 360 * period
    return reference, output


# waveform files

def write_wrdata(path, columns):
    # same layout as ngspice wrdata with wr_singlescale
    lines = [" ".join(f"{value: .8e}" for value in row) + " \n" for row in zip(*columns)]
    path.write_text("".join(lines))


def test_read_wrdata_lane_waveform(tmp_path):
    time = uneven_time(5.6e-9, 2e-12, 5e-12, seed=7)
    angle = 2 * np.pi * 10.5e9 * time
    reference = 0.15 * np.sin(angle)
    output = 0.3 * np.tanh(1.5 * np.sin(angle + np.radians(30)))
    path = tmp_path / "lane.txt"
    write_wrdata(path, [time, 0.9 + reference, 0.9 - reference, 0.9 + output, 0.9 - output])

    time, columns = read_wrdata(path, NAMES)
    assert set(columns) == set(NAMES)
    assert time.size == columns["outp"].size > 1000
    assert columns["refp"] + columns["refn"] == pytest.approx(np.full(time.size, 1.8))

    record = cycle_phase(time, columns["refp"] - columns["refn"], columns["outp"] - columns["outn"])
    result = lock_test(record)
    assert result.locked
    assert result.phase == pytest.approx(30.0, abs=0.2)


GOOD = " 0.00000000e+00  1.0e+00  2.0e+00 \n 1.00000000e-12  1.1e+00  2.1e+00 \n"


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0.0e+00  1.0e+00  2.0e+00 \n",
    GOOD + " 2.0e-12  nan  2.2e+00 \n",
    GOOD + " 2.0e-12  1.2e+00  -nan \n",
    GOOD + " 2.0e-12  1.2e+00  2.2e+0x \n",
    GOOD + " 2.0e-12  1.2e+00 \n",
    GOOD + " 2.0e-12  1.2e+00  2.0e-12  2.2e+00 \n",
    GOOD + " 0.5e-12  1.2e+00  2.2e+00 \n",
    GOOD + " 1.0e-12  1.2e+00  2.2e+00 \n",
], ids=["empty", "blank", "one sample", "nan", "minus nan", "garbled number",
        "short line", "time per vector", "time backwards", "time repeated"])
def test_read_wrdata_rejects(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_good(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(GOOD)
    time, columns = read_wrdata(path, ["a", "b"])
    assert time.tolist() == [0.0, 1e-12]
    assert columns["b"].tolist() == [2.0, 2.1]


# zero crossings

def test_rising_crossings_of_sine():
    frequency = 8.5e9
    delay = 23e-12
    time = uneven_time(3e-9)
    edges = rising_crossings(time, np.sin(2 * np.pi * frequency * (time - delay)))

    expected = delay + np.arange(edges.size) / frequency
    assert edges.size == int((time[-1] - delay) * frequency) + 1
    assert np.max(np.abs(edges - expected)) < 0.1e-12


def test_rising_crossings_of_differential_pair():
    frequency = 10.5e9
    time = uneven_time(2e-9)
    swing = 0.15 * np.sin(2 * np.pi * frequency * time)
    edges = rising_crossings(time, 0.9 + swing, 0.9 - swing)

    # a falling edge would sit half a period off, and t = 0 starts at zero, not below it
    assert edges.size == 20
    assert np.max(np.abs(edges * frequency - np.round(edges * frequency))) < 1e-3


def test_rising_crossings_hysteresis_ignores_glitch():
    time = np.linspace(-0.5e-9, 3.5e-9, 4001)
    signal = np.sin(2 * np.pi * 1e9 * time)
    glitch = (time > 1.1e-9) & (time < 1.2e-9)
    signal[glitch] = -0.01

    assert rising_crossings(time, signal).size == 5
    edges = rising_crossings(time, signal, hysteresis=0.05)
    assert edges.size == 4
    assert edges == pytest.approx([0.0, 1e-9, 2e-9, 3e-9], abs=1e-13)


# per-cycle phase

@pytest.mark.parametrize("lead_deg", [40.0, -40.0, 150.0, -150.0])
def test_cycle_phase_of_sines(lead_deg):
    frequency = 10.5e9
    time = uneven_time(8e-9)
    angle = 2 * np.pi * frequency * time
    record = cycle_phase(time, np.sin(angle), np.sin(angle + np.radians(lead_deg)))

    assert record.time.size >= 80
    assert record.phase == pytest.approx(np.full(record.time.size, lead_deg), abs=0.2)
    assert record.period == pytest.approx(np.full(record.time.size, 1 / frequency), rel=1e-3)


def test_cycle_phase_of_squares_from_time_lead():
    frequency = 8.5e9
    lead = 20e-12
    time = uneven_time(6e-9, 1e-12, 4e-12)
    angle = 2 * np.pi * frequency * time
    reference = square(angle)
    output = 0.4 * square(2 * np.pi * frequency * (time + lead), 6.0)
    record = cycle_phase(time, reference, output)

    # 20 ps at 8.5 GHz is 61.2 deg, the output leading
    assert np.mean(record.phase) == pytest.approx(61.2, abs=0.3)


def test_cycle_phase_unwraps_slow_drift():
    reference, output = edges_with_phase(10e9, 20e-9, lambda t: 100 + 40e9 * t)
    record = cycle_phase_from_edges(reference, output)

    # 40 deg/ns over 20 ns passes +-180 twice
    assert record.phase[-1] - record.phase[0] == pytest.approx(40e9 * (record.time[-1] - record.time[0]), abs=0.5)
    assert np.all(np.diff(record.phase) > 0)


# lock test

def test_locked_at_180_keeps_its_sign():
    def jitter(t):
        # -179.9 deg read as a lag of 180.1 deg, so the output edges stay one a period
        return np.where(np.arange(t.size) % 2 == 0, 179.9, 180.1)

    reference, output = edges_with_phase(10.5e9, 12e-9, jitter)
    record = cycle_phase_from_edges(reference, output, 0.0, 12e-9)
    result = lock_test(record, min_swing=None)

    assert result.locked
    assert result.drift == pytest.approx(0.2, abs=0.01)
    assert abs(result.phase) == pytest.approx(180.0, abs=0.15)
    assert np.all(np.sign(record.phase) == np.sign(record.phase[0]))
    assert result.reference_cycles == result.output_cycles


def test_locked_sine_at_179_9():
    frequency = 10.5e9
    time = uneven_time(7e-9)
    angle = 2 * np.pi * frequency * time
    record = cycle_phase(time, np.sin(angle), np.sin(angle - np.radians(179.9)))
    result = lock_test(record)

    assert result.locked
    assert result.drift < 1.0
    assert abs(wrap_deg(result.phase - (-179.9))) < 0.2


def test_beat_of_200mhz_is_unlocked():
    time = uneven_time(12e-9)
    reference = np.sin(2 * np.pi * 10.5e9 * time)
    output = np.sin(2 * np.pi * 10.7e9 * time)
    result = lock_test(cycle_phase(time, reference, output))

    assert not result.locked
    assert result.output_cycles == result.reference_cycles + 1


@pytest.mark.parametrize("depth_deg, locked", [(3.0, False), (0.3, True)])
def test_wobble_is_read_max_minus_min(depth_deg, locked):
    # The phase swings and returns over exactly the 5 ns window, so its ends agree.
    reference, output = edges_with_phase(
        10e9, 15e-9, lambda t: 60 + depth_deg * np.sin(2 * np.pi * t / 5e-9) ** 2, offset=0.0)
    record = cycle_phase_from_edges(reference, output, 0.0, reference[-1])
    result = lock_test(record, min_swing=None)

    assert record.phase[-1] == pytest.approx(record.phase[-51], abs=1e-6)
    assert result.locked is locked
    assert result.drift == pytest.approx(depth_deg, rel=0.02)


def test_short_run_raises():
    time = uneven_time(4.5e-9)
    angle = 2 * np.pi * 10.5e9 * time
    record = cycle_phase(time, np.sin(angle), np.sin(angle + 0.5))
    with pytest.raises(MeasurementError, match="shorter"):
        lock_test(record)


@pytest.mark.parametrize("dies", [2e-9, 6e-9])
def test_output_that_stops_is_unlocked(dies):
    time = uneven_time(8e-9)
    angle = 2 * np.pi * 10.5e9 * time
    output = np.where(time < dies, np.sin(angle + 0.5), -0.1)
    result = lock_test(cycle_phase(time, np.sin(angle), output))
    assert not result.locked
    assert result.output_cycles < result.reference_cycles


@pytest.mark.parametrize("amplitude, locked", [(0.15, True), (0.01, False)])
def test_lock_needs_output_swing(amplitude, locked):
    # a tank that died leaves only a small copy of the reference at the output
    time = uneven_time(8e-9)
    angle = 2 * np.pi * 10.5e9 * time
    result = lock_test(cycle_phase(time, np.sin(angle), amplitude * np.sin(angle + 0.5)))
    assert result.locked is locked
    assert result.swing == pytest.approx(2 * amplitude, rel=0.02)


def test_lock_swing_needs_waveform():
    reference, output = edges_with_phase(10e9, 10e-9, lambda t: 30.0 + 0 * t)
    record = cycle_phase_from_edges(reference, output, 0.0, reference[-1])
    with pytest.raises(MeasurementError, match="swing"):
        lock_test(record)
    assert lock_test(record, min_swing=None).locked


@pytest.mark.parametrize("end", ["first", "last"])
def test_output_cycle_missing_at_window_end(end):
    stop = 12e-9
    reference, output = edges_with_phase(10e9, stop, lambda t: 40.0 + 0 * t, offset=0.25)
    inside = np.flatnonzero(reference >= stop - 5e-9)
    missing = inside[0] if end == "first" else inside[-1]
    output = np.delete(output, missing)
    result = lock_test(cycle_phase_from_edges(reference, output, 0.0, stop), min_swing=None)
    assert not result.locked


def test_late_lock_after_leak_through_is_unlocked():
    # flat with 0.25 V of the reference leaking through, then locked from 9.5 ns of 12 ns
    time = uneven_time(12e-9)
    angle = 2 * np.pi * 10.5e9 * time
    output = np.where(time < 9.5e-9, 0.3 + 0.125 * np.sin(angle + 0.5), 0.4 * np.sin(angle + 0.5))
    record = cycle_phase(time, np.sin(angle), output)
    window = np.count_nonzero(record.reference_edges >= record.stop - 5e-9)
    assert window == 52
    result = lock_test(record)

    assert not result.locked
    assert result.swing >= 0.2
    assert result.reference_cycles == window - 1
    assert result.output_cycles < window // 2


def test_late_lock_is_locked_once_the_window_holds_it():
    time = uneven_time(16e-9)
    angle = 2 * np.pi * 10.5e9 * time
    output = np.where(time < 9.5e-9, 0.3 + 0.125 * np.sin(angle + 0.5), 0.4 * np.sin(angle + 0.5))
    result = lock_test(cycle_phase(time, np.sin(angle), output))
    assert result.locked
    assert result.phase == pytest.approx(np.degrees(0.5), abs=0.2)


@pytest.mark.parametrize("stop", [12.001e-9, 16e-9])
def test_window_past_the_record_raises(stop):
    reference, output = edges_with_phase(10.5e9, 12e-9, lambda t: 40.0 + 0 * t)
    record = cycle_phase_from_edges(reference, output, 0.0, 12e-9)
    assert lock_test(record, stop=12e-9, min_swing=None).locked
    with pytest.raises(MeasurementError, match="past"):
        lock_test(record, stop=stop, min_swing=None)


def test_output_edge_gained_at_window_start_is_unlocked():
    stop = 12e-9
    reference, output = edges_with_phase(10e9, stop, lambda t: 40.0 + 0 * t, offset=0.25)
    first = np.flatnonzero(reference >= stop - 5e-9)[0]
    # a glitch 0.3 of a period after the window's first reference edge
    output = np.sort(np.append(output, reference[first] + 0.3e-10))
    result = lock_test(cycle_phase_from_edges(reference, output, 0.0, stop), min_swing=None)
    assert not result.locked
    assert result.output_cycles == result.reference_cycles + 1


def test_output_edge_lost_before_the_window_stays_locked():
    # a cycle slip 2 ns before the window moves the pairing, not the window's own edges
    stop = 12e-9
    reference, output = edges_with_phase(10e9, stop, lambda t: 40.0 + 0 * t, offset=0.25)
    output = np.delete(output, np.argmin(np.abs(output - 5e-9)))
    record = cycle_phase_from_edges(reference, output, 0.0, stop)
    result = lock_test(record, min_swing=None)
    assert result.locked
    # in the record's turns: the lagging pairing after the slip reads 40 - 360 deg
    assert record.phase[-1] == pytest.approx(-320.0, abs=1e-6)
    assert result.phase == pytest.approx(-320.0, abs=1e-6)


# drift over exactly the window's cycles

def test_drift_leaves_out_the_cycle_before_the_window():
    stop = 12e-9
    reference, output = edges_with_phase(10e9, stop, lambda t: 40.0 + 1.5 * (t < stop - 5e-9), offset=0.25)
    result = lock_test(cycle_phase_from_edges(reference, output, 0.0, stop), min_swing=None)
    assert result.locked
    assert result.drift == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("rate", [0.15e9, -0.15e9])
def test_drift_of_a_ramp_spans_the_window_edges(rate):
    # 0.15 deg/ns; the cycle before the window would add 0.015 deg
    stop = 12e-9
    reference, output = edges_with_phase(10e9, stop, lambda t: 40.0 + rate * t, offset=0.25)
    result = lock_test(cycle_phase_from_edges(reference, output, 0.0, stop), min_swing=None)
    inside = reference[reference >= stop - 5e-9]
    assert result.drift == pytest.approx(abs(rate) * (inside[-1] - inside[0]), rel=1e-6)
    assert result.reference_cycles == inside.size - 1


def test_jump_at_the_window_second_cycle_counts():
    stop = 12e-9
    reference = (np.arange(120) + 0.25) * 1e-10
    second = reference[reference >= stop - 5e-9][1]
    output = reference - np.where(reference >= second, 41.5, 40.0) / 360 * 1e-10
    result = lock_test(cycle_phase_from_edges(reference, output, 0.0, stop), min_swing=None)
    assert not result.locked
    assert result.drift == pytest.approx(1.5, abs=1e-6)


def test_window_phase_is_mean():
    reference, output = edges_with_phase(10e9, 10e-9, lambda t: np.where(t < 5e-9, 10.0, 20.0))
    record = cycle_phase_from_edges(reference, output)
    assert window_phase(record, 1e-9, 4e-9) == pytest.approx(10.0, abs=1e-6)
    assert window_phase(record, 6e-9, 9e-9) == pytest.approx(20.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        window_phase(record, 20e-9, 30e-9)


# per-code figures

def test_span_across_180():
    relative = np.linspace(-75, 75, 31)
    pin = wrap_deg(140 + relative)
    assert np.any(pin < 0)

    phase = relative_phase(pin, 140.0)
    assert phase == pytest.approx(relative)
    assert span(phase, np.ones(31, bool), 15.0) == pytest.approx(150.0)


@pytest.mark.parametrize("zero_first", [True, False])
def test_span_takes_run_around_zero(zero_first):
    phase = np.linspace(-100, 100, 21)
    locked = np.ones(21, bool)
    if zero_first:
        # zero detuning at code 7, with the longer run above it
        locked[11] = False
        zero_code, expected = 7.0, phase[10] - phase[0]
    else:
        locked[4] = False
        zero_code, expected = 12.4, phase[20] - phase[5]
    assert span(phase, locked, zero_code) == pytest.approx(expected)


@pytest.mark.parametrize("phase, expected", [
    ([-20, -10, 0, 40, 80, 130], 150.0),
    ([-130, -80, -40, 0, 10, 20], 150.0),
])
def test_span_ends_unequal(phase, expected):
    assert span(phase, np.ones(6, bool), float(np.argmin(np.abs(phase)))) == pytest.approx(expected)


def test_span_without_lock_at_zero():
    locked = np.array([True, True, False, True])
    assert span([-20, -10, 0, 10], locked, 2.0) == 0.0
    with pytest.raises(MeasurementError):
        span([-20, -10, 0, 10], np.ones(4, bool), 3.5)
    with pytest.raises(MeasurementError):
        span([-20, -10, 0, 10], np.ones(4, bool), np.nan)


def test_step_straddling_45_counts():
    phase = [-60, -50, -40, -30, -20, -10, 0, 10, 20, 30, 38, 55, 75]
    assert largest_step(phase) == pytest.approx(17.0)


@pytest.mark.parametrize("phase, expected", [
    ([-90, -70, -50, -40, -30, 0, 6, 12, 20, 40, 48, 90], 30.0),
    ([-90, -48, -40, -20, -12, -6, 0, 30, 40, 50, 70, 90], 30.0),
    ([-160, -70, -40, -30, 0, 8, 20, 30, 44, 97, 170], 53.0),
    ([-170, -97, -44, -30, -20, -8, 0, 30, 40, 70, 160], 53.0),
])
def test_step_worst_in_either_order(phase, expected):
    assert largest_step(phase) == pytest.approx(expected)


def test_step_with_no_central_code_raises():
    # locked codes only beyond 45 deg either side: no step can be judged
    phase = np.array([-120.0, -100.0, -80.0, 80.0, 100.0, 120.0])
    with pytest.raises(MeasurementError, match="45"):
        largest_step(phase)
    with pytest.raises(MeasurementError):
        largest_step([0.0, 10.0], [True])


def test_step_next_to_unlocked_code():
    locked = [False, True, True, True, True]
    assert largest_step([-90, -50, 0, 30, 60], locked) == pytest.approx(50.0)
    assert largest_step([-60, -30, 0, 30, 60], locked) == np.inf
    assert largest_step([-60, -30, 0, 30, 60], locked[::-1]) == np.inf


@pytest.mark.parametrize("phase, target, expected", [
    ([-70, -58, -30, 0, 30, 61, 90], -60, 1),
    ([-90, -61, -30, 0, 30, 58, 70], 60, 5),
    ([-90, -61, -30, 0, 30, 58, 70], -60, 1),
    ([-70, -58, -30, 2, 30, 61, 90], 0, 3),
    ([-70, -58, -30, -2, 1, 61, 90], 0, 4),
])
def test_nearest_code(phase, target, expected):
    assert nearest_code(phase, target) == expected


def test_nearest_code_skips_unlocked():
    phase = [-60, -30, 0, 30, 60]
    assert nearest_code(phase, 0, [True, True, False, True, True]) in (1, 3)
    assert nearest_code([175, -178], 180) == 1
    with pytest.raises(MeasurementError):
        nearest_code(phase, 0, [False] * 5)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
@pytest.mark.parametrize("where", [0, 3, 6])
def test_per_code_figures_reject_non_finite_phase(bad, where):
    phase = np.array([-70.0, -40.0, -20.0, 0.0, 20.0, 40.0, 70.0])
    phase[where] = bad
    locked = np.ones(7, bool)
    with pytest.raises(MeasurementError):
        largest_step(phase, locked)
    with pytest.raises(MeasurementError):
        nearest_code(phase, 60.0, locked)
    with pytest.raises(MeasurementError):
        nearest_code(phase, 60.0)
    with pytest.raises(MeasurementError):
        span(phase, locked, 3.0)


@pytest.mark.parametrize("flags", [6, 8])
def test_per_code_figures_reject_unequal_flags(flags):
    phase = np.array([-70.0, -40.0, -20.0, 0.0, 20.0, 40.0, 70.0])
    locked = np.ones(flags, bool)
    with pytest.raises(MeasurementError):
        span(phase, locked, 3.0)
    with pytest.raises(MeasurementError):
        nearest_code(phase, 60.0, locked)
    with pytest.raises(MeasurementError):
        largest_step(phase, locked)


def test_per_code_figures_reject_garbled_flags():
    phase = np.array([-40.0, 0.0, 40.0])
    for flags in ([1, np.nan, 1], [1, 2, 1]):
        with pytest.raises(MeasurementError):
            span(phase, flags, 1.0)
        with pytest.raises(MeasurementError):
            largest_step(phase, flags)
    assert span(phase, [1, 1, 0], 1.0) == pytest.approx(40.0)
    assert span(phase, [0, 1, 1], 1.0) == pytest.approx(40.0)


def test_nearest_code_rejects_non_finite_target():
    with pytest.raises(MeasurementError):
        nearest_code([-60.0, 0.0, 60.0], np.nan)


def test_phase_at_code_across_wrap():
    assert phase_at_code([170, -170, -150], 0.5) == pytest.approx(180.0)
    assert phase_at_code([0, 10, 20], 2.0) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        phase_at_code([0, 10, 20], 2.5)


# re-lock

EDGE = 5e-9
FREQUENCY = 10e9


def settling(bumps=(), next_edge=np.inf):
    def phase(t):
        after = t >= EDGE
        value = np.where(after, 30 - 30 * np.exp(-(t - EDGE) / 1e-9), 0.0)
        later = t >= next_edge
        value = value + np.where(later, 30 - 30 * np.exp(-(t - next_edge) / 1e-9), 0.0)
        for at, size in bumps:
            value = value + size * (np.abs(t - EDGE - at) < 0.05e-9)
        return value
    return phase


def relock_record(bumps=(), stop=25e-9, next_edge=np.inf):
    reference, output = edges_with_phase(FREQUENCY, stop, settling(bumps, next_edge), offset=0.5)
    return cycle_phase_from_edges(reference, output, 0.0, stop)


def test_relock_of_exponential_settling():
    # 30 deg settling with 1 ns leaves the 2 deg band at ln(15) ns
    assert relock_time(relock_record(), EDGE, min_swing=None) == pytest.approx(np.log(15) * 1e-9, abs=0.1e-9)


@pytest.mark.parametrize("bumps", [((4e-9, 8.0), (6e-9, 3.0)), ((4e-9, 3.0), (6e-9, 8.0))],
                         ids=["worst first", "worst last"])
def test_relock_takes_last_excursion(bumps):
    assert relock_time(relock_record(bumps), EDGE, min_swing=None) == pytest.approx(6e-9, abs=0.1e-9)


def test_relock_needs_settled_window():
    with pytest.raises(MeasurementError, match="settled"):
        relock_time(relock_record(stop=19e-9), EDGE, min_swing=None)


def test_relock_needs_lock_after_step():
    with pytest.raises(MeasurementError, match="no lock"):
        relock_time(relock_record(bumps=((17e-9, 3.0),)), EDGE, min_swing=None)


def test_relock_against_settled_run():
    record = relock_record()
    assert relock_time(record, EDGE, final=30.0 + 360.0, min_swing=None) == pytest.approx(np.log(15) * 1e-9, abs=0.1e-9)
    with pytest.raises(MeasurementError, match="final phase"):
        relock_time(record, EDGE, final=35.0, min_swing=None)


def test_relock_segment_ends_at_next_edge():
    next_edge = EDGE + 20e-9
    record = relock_record(stop=40e-9, next_edge=next_edge)
    assert relock_time(record, EDGE, stop=next_edge, min_swing=None) == pytest.approx(np.log(15) * 1e-9, abs=0.1e-9)
    assert relock_time(record, next_edge, min_swing=None) == pytest.approx(np.log(15) * 1e-9, abs=0.1e-9)
    with pytest.raises(MeasurementError, match="settled"):
        relock_time(record, EDGE, stop=EDGE + 14e-9, min_swing=None)


def test_relock_window_exactly_settle_after_edge():
    # edge and stop built so that stop - window falls a rounding error short of edge + settle
    edge = 0.1e-9 * 3
    stop = edge + 15e-9
    assert stop - 5e-9 < edge + 10e-9
    reference, output = edges_with_phase(FREQUENCY, stop + 1e-9, lambda t: 0 * t + 30.0, offset=0.5)
    record = cycle_phase_from_edges(reference, output, 0.0, stop + 1e-9)
    assert relock_time(record, edge, stop=stop, min_swing=None) == 0.0


def stepped_edges(stop=25e-9, edge=10e-9):
    # the lane's stepped run: 0 deg code for 10 ns, then the +30 deg code for 15 ns
    def phase(t):
        return np.where(t >= edge, 30 - 30 * np.exp(-(t - edge) / 1e-9), 0.0)
    return edges_with_phase(FREQUENCY, stop, phase, offset=0.5)


def test_relock_of_the_stepped_run_with_a_final_phase():
    reference, output = stepped_edges()
    record = cycle_phase_from_edges(reference, output, 0.0, 25e-9)
    found = relock_time(record, 10e-9, stop=25e-9, final=30.0 - 360.0, min_swing=None)
    assert found == pytest.approx(np.log(15) * 1e-9, abs=0.1e-9)


@pytest.mark.parametrize("final", [None, 30.0])
def test_relock_of_an_output_that_dies_raises(final):
    reference, output = stepped_edges()
    output = output[output < 16e-9]
    record = cycle_phase_from_edges(reference, output, 0.0, 25e-9)
    with pytest.raises(MeasurementError, match="lock"):
        relock_time(record, 10e-9, stop=25e-9, final=final, min_swing=None)


@pytest.mark.parametrize("final", [None, 30.0])
def test_relock_with_an_output_cycle_missing_raises(final):
    reference, output = stepped_edges()
    output = np.delete(output, np.argmin(np.abs(output - 22e-9)))
    record = cycle_phase_from_edges(reference, output, 0.0, 25e-9)
    with pytest.raises(MeasurementError, match="lock"):
        relock_time(record, 10e-9, stop=25e-9, final=final, min_swing=None)


def test_relock_of_a_dead_output_waveform_raises():
    # the output stops swinging at 16 ns and only a 0.05 V copy of the reference remains
    time = np.append(uneven_time(24.99e-9, 2e-12, 8e-12), 25e-9)
    angle = 2 * np.pi * FREQUENCY * time
    settle = np.radians(np.where(time >= 10e-9, 30 - 30 * np.exp(-(time - 10e-9) / 1e-9), 0.0))
    output = np.where(time < 16e-9, 0.4 * np.sin(angle + settle), 0.025 * np.sin(angle + np.radians(30)))
    record = cycle_phase(time, np.sin(angle), output)
    with pytest.raises(MeasurementError, match="lock"):
        relock_time(record, 10e-9, stop=25e-9, final=30.0)
    alive = cycle_phase(time, np.sin(angle), 0.4 * np.sin(angle + settle))
    assert relock_time(alive, 10e-9, stop=25e-9, final=30.0) == pytest.approx(np.log(15) * 1e-9, abs=0.15e-9)


@pytest.mark.parametrize("final", [None, 30.0])
def test_relock_segment_past_the_record_raises(final):
    reference, output = stepped_edges()
    record = cycle_phase_from_edges(reference, output, 0.0, 25e-9)
    with pytest.raises(MeasurementError, match="past"):
        relock_time(record, 10e-9, stop=26e-9, final=final, min_swing=None)


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", Path(__file__).parent.parent / "benches/lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("dies", [None, 16e-9])
def test_lane_relock_needs_the_stepped_run_locked(dies, capsys):
    lane = lane_bench()
    reference, output = stepped_edges()
    if dies:
        output = output[output < dies]
    record = cycle_phase_from_edges(reference, output, 0.0, 25e-9)
    # the lane's records carry the output's swing, 0.8 V in every cycle here
    record.swing = np.full(record.reference_edges.size, 0.8)
    edges = np.array([0.0, 10e-9, 25e-9])
    stepped = SimpleNamespace(record=record, edges=edges,
                              results={30.0: lock_test(record, stop=25e-9)})
    settled = SimpleNamespace(results={30.0: lock_test(
        cycle_phase_from_edges(*edges_with_phase(FREQUENCY, 10e-9, lambda t: 30.0 + 0 * t), 0.0, 10e-9),
        min_swing=None)})
    found = lane.relock("10g5", stepped, settled)
    if dies:
        assert np.isnan(found)
        assert "not locked" in capsys.readouterr().out
    else:
        assert found == pytest.approx(np.log(15), abs=0.1)


# fundamentals

def test_fundamental_of_shifted_sine():
    time = uneven_time(3e-9, 0.5e-12, 2e-12)
    signal = 0.2 + 1.5e-3 * np.cos(2 * np.pi * 10.5e9 * time + np.radians(-63))
    found = fundamental(time, signal, 10.5e9, 0.5e-9, 2.9e-9)
    assert abs(found) == pytest.approx(1.5e-3, rel=2e-3)
    assert np.degrees(np.angle(found)) == pytest.approx(-63.0, abs=0.3)


@pytest.mark.parametrize("first, second", [(1.0, 0.4), (0.4, 1.0)])
def test_fundamental_ratio_in_both_orders(first, second):
    time = uneven_time(2e-9, 0.5e-12, 2e-12)
    angle = 2 * np.pi * 8.5e9 * time
    ratio = abs(fundamental(time, first * np.sin(angle), 8.5e9, 0.1e-9, 1.9e-9)) / \
        abs(fundamental(time, second * np.sin(angle) + 0.3 * np.sin(3 * angle), 8.5e9, 0.1e-9, 1.9e-9))
    assert ratio == pytest.approx(first / second, rel=3e-3)


def test_fundamental_rejects_reversed_time():
    time = uneven_time(2e-9, 0.5e-12, 2e-12)
    signal = np.sin(2 * np.pi * 10e9 * time)
    assert abs(fundamental(time, signal, 10e9, 0.1e-9, 1.9e-9)) == pytest.approx(1.0, rel=3e-3)
    with pytest.raises(MeasurementError):
        fundamental(time[::-1], signal[::-1], 10e9, 0.1e-9, 1.9e-9)
    swapped = time.copy()
    swapped[[500, 501]] = swapped[[501, 500]]
    with pytest.raises(MeasurementError):
        fundamental(swapped, signal, 10e9, 0.1e-9, 1.9e-9)


@pytest.mark.parametrize("column", ["time", "signal"])
def test_fundamental_rejects_non_finite_input(column):
    time = uneven_time(2e-9, 0.5e-12, 2e-12)
    signal = np.sin(2 * np.pi * 10e9 * time)
    (time if column == "time" else signal)[300] = np.nan
    with pytest.raises(MeasurementError):
        fundamental(time, signal, 10e9, 0.1e-9, 1.9e-9)


@pytest.mark.parametrize("start, stop, frequency", [(0.5e-9, 0.55e-9, 10e9), (1.5e-9, 3e-9, 10e9),
                                                     (0.5e-9, 1e-9, 0.0)])
def test_fundamental_bad_window_raises(start, stop, frequency):
    time = uneven_time(2e-9)
    with pytest.raises(MeasurementError):
        fundamental(time, np.sin(time), frequency, start, stop)


def test_longest_locked_run():
    assert longest_locked_run([0, 1, 1, 0, 1, 1, 1, 0]) == (4, 6)
    assert longest_locked_run([1, 1, 0, 1, 1]) == (0, 1)
    assert longest_locked_run([1, 1, 1]) == (0, 2)
    assert longest_locked_run([0, 0]) is None


def test_run_span_unwraps_along_the_run():
    phases = np.array([0.0, 170.0, -170.0, -150.0, 10.0])
    locked = np.array([False, True, True, True, False])
    span, run = run_span(phases, locked)
    assert run == (1, 3)
    assert span == pytest.approx(40.0)


def test_run_span_ignores_unlocked_phases():
    phases = np.array([np.nan, -50.0, 0.0, 60.0, np.nan])
    span, run = run_span(phases, [0, 1, 1, 1, 0])
    assert (span, run) == (pytest.approx(110.0), (1, 3))
    assert run_span(phases, [0, 0, 0, 0, 0]) == (0.0, None)


def lock_result(locked, drift=0.0, slips=0):
    return LockResult(locked, drift, 0.0, 50, 50 + slips, 0.0, 5e-9)


def test_untried_codes_beyond_a_run_end():
    stepped = [lock_result(False, 300.0, slips=3), lock_result(False, 20.0), lock_result(False, 2.0),
               lock_result(True, 0.2), lock_result(True, 0.1), lock_result(False, 1.5), lock_result(False, 90.0)]
    # the first code past the end, then settling codes until one slips
    assert untried_codes(stepped, {}, 3, -1, 45.0) == [2, 1]
    assert untried_codes(stepped, {}, 4, 1, 45.0) == [5]
    # the first code past the end is tried even when it slipped
    assert untried_codes(stepped, {}, 1, -1, 45.0) == [0]
    # codes already run fresh are not tried again
    assert untried_codes(stepped, {2: lock_result(False, 30.0)}, 3, -1, 45.0) == []
    assert untried_codes(stepped, {}, 6, 1, 45.0) == []


def test_run_beyond():
    assert run_beyond((0, 63), (13, 63)) == 13
    assert run_beyond((10, 60), (13, 58)) == 3
    assert run_beyond((15, 50), (13, 58)) == 0
    assert run_beyond(None, (13, 58)) == 0
    with pytest.raises(MeasurementError):
        run_beyond((0, 63), None)


def test_locked_run_around_zero_detuning():
    flags = [0, 1, 1, 1, 0, 1, 1, 1, 1, 1]
    assert locked_run(flags, 2.4) == (1, 3)
    assert locked_run(flags, 6.6) == (5, 9)
    assert locked_run(flags, 4.2) is None
