import numpy as np
import pytest
from scipy.optimize import brentq

from segloc import injection
from segloc.phase import MeasurementError, WaveformError

F0 = 10.3e9
STOP = 12e-9


def uneven_time(stop=STOP, low=1e-12, high=3e-12, seed=5):
    steps = np.random.default_rng(seed).uniform(low, high, int(stop / low) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def run(frequency, tank_phase_deg, swing=0.8, injected=0.6e-3, core=1.0e-3, reference=0.15,
        tank_frequency=None, seed=5, buffer_delay=None, tune=0.35):
    """Waveforms of one run: reference edges, a tank at the given phase, sine currents, and the
    outputs buffer_delay deg behind the tank when it is given."""
    time = uneven_time(seed=seed)
    angle = 2 * np.pi * frequency * time
    tank_angle = 2 * np.pi * (tank_frequency or frequency) * time + np.radians(tank_phase_deg)
    edge = np.clip(4 * np.sin(angle), -1, 1)
    waves = {
        "refp": 0.9 + reference * edge / 2,
        "refn": 0.9 - reference * edge / 2,
        "tank_p": 1.2 + swing / 2 * np.sin(tank_angle),
        "tank_n": 1.2 - swing / 2 * np.sin(tank_angle),
        "iinj": injected * np.sin(angle - 0.4),
        "iosc": core * np.sin(tank_angle) + 0.1 * core * np.sin(3 * tank_angle),
        # tune at its level with a ripple at twice the tank's frequency
        "tune": tune + 0.02 * np.sin(2 * tank_angle),
    }
    if buffer_delay is not None:
        output = 0.4 * np.tanh(3 * np.sin(tank_angle - np.radians(buffer_delay)))
        waves["outp"], waves["outn"] = 0.9 + output / 2, 0.9 - output / 2
    return time, waves


def detuning(psi_deg, fl, k):
    psi = np.radians(psi_deg)
    return fl * np.sin(psi) / (1 + k * np.cos(psi))


def locked_pair(fl=0.03 * F0, k=0.6, psi=28.0, offset=-131.0, buffer_delay=None):
    # phases of the same |psi| on both sides put fref symmetric about f0
    d = detuning(psi, fl, k)
    low = run(F0 - d, psi + offset, injected=k * 1e-3, buffer_delay=buffer_delay)
    high = run(F0 + d, -psi + offset, injected=k * 1e-3, buffer_delay=buffer_delay)
    return low, high


# free-running frequency

def test_free_running_f0():
    time, waves = run(F0, 0.0)
    f0 = injection.free_running_f0(time, waves["tank_p"] - waves["tank_n"])
    assert f0 == pytest.approx(F0, rel=1e-4)


def test_dead_tank_has_no_f0():
    time, waves = run(F0, 0.0, swing=0.01)
    with pytest.raises(MeasurementError):
        injection.free_running_f0(time, waves["tank_p"] - waves["tank_n"])


def test_free_running_f0_needs_the_whole_window():
    time, waves = run(F0, 0.0)
    tank = waves["tank_p"] - waves["tank_n"]
    late = time >= time[-1] - 3e-9
    with pytest.raises(MeasurementError, match="window"):
        injection.free_running_f0(time[late], tank[late])


@pytest.mark.parametrize("at", [8e-9, 11e-9])
def test_free_running_f0_with_a_missing_cycle_raises(at):
    # one cycle held low, so that one rising crossing is missing: 1/50 of f0 lower if counted
    time, waves = run(F0, 0.0)
    tank = waves["tank_p"] - waves["tank_n"]
    tank = np.where((time > at) & (time < at + 1 / F0), -0.8, tank)
    with pytest.raises(MeasurementError, match="gap|cycle"):
        injection.free_running_f0(time, tank)


def test_free_running_f0_rejects_garbled_time():
    time, waves = run(F0, 0.0)
    tank = waves["tank_p"] - waves["tank_n"]
    with pytest.raises(MeasurementError):
        injection.free_running_f0(time[::-1], tank[::-1])
    with pytest.raises(MeasurementError):
        injection.free_running_f0(time, tank[:-1])
    broken = tank.copy()
    broken[-100] = np.nan
    with pytest.raises(MeasurementError):
        injection.free_running_f0(time, broken)


# locked runs

def test_locked_point_phase_sign_and_ratio():
    time, waves = run(10.0e9, 30.0, injected=0.6e-3, core=1.0e-3)
    point = injection.locked_point(time, waves)
    assert point.locked
    # the tank leads the reference by 30 deg
    assert point.phase == pytest.approx(30.0, abs=0.5)
    assert point.ratio == pytest.approx(0.6, rel=2e-3)
    assert point.amplitude == pytest.approx(0.8, rel=1e-3)
    assert point.fref == pytest.approx(10.0e9, rel=1e-5)


@pytest.mark.parametrize("delay", [40.0, 170.0])
def test_locked_point_buffer_delay(delay):
    point = injection.locked_point(*run(10.0e9, 30.0, buffer_delay=delay))
    assert point.buffer_delay == pytest.approx(delay, abs=0.5)
    assert np.isnan(injection.locked_point(*run(10.0e9, 30.0)).buffer_delay)


def test_beating_tank_is_not_locked():
    time, waves = run(10.0e9, 0.0, tank_frequency=10.05e9)
    assert not injection.locked_point(time, waves).locked


def test_dead_tank_with_leak_through_is_not_locked():
    # a tank that only carries a little of the reference, at a steady phase
    time, waves = run(10.0e9, 80.0, swing=0.05)
    point = injection.locked_point(time, waves)
    assert point.drift < 1
    assert not point.locked


# locking range of equation 2.15

@pytest.mark.parametrize("offset", [-131.0, 170.0, 12.0])
def test_locking_range_known_answer(offset):
    fl, k, psi = 0.03 * F0, 0.6, 28.0
    low, high = locked_pair(fl, k, psi, offset)
    points = [injection.locked_point(*low), injection.locked_point(*high)]
    found, psi_low, psi_high = injection.solve_locking_range(F0, *points)
    assert found == pytest.approx(fl, rel=5e-3)
    assert psi_low == pytest.approx(psi, abs=0.2)
    assert psi_high == pytest.approx(-psi, abs=0.2)


def test_locking_range_is_not_the_weak_injection_form():
    fl, k, psi = 0.03 * F0, 0.8, 35.0
    low, high = locked_pair(fl, k, psi)
    points = [injection.locked_point(*low), injection.locked_point(*high)]
    found, _, _ = injection.solve_locking_range(F0, *points)
    weak = detuning(psi, fl, k) / np.sin(np.radians(psi))
    assert found == pytest.approx(fl, rel=5e-3)
    assert weak < 0.7 * fl


def test_locking_range_points_in_either_order():
    low, high = locked_pair()
    points = [injection.locked_point(*low), injection.locked_point(*high)]
    with pytest.raises(MeasurementError):
        injection.solve_locking_range(F0, points[1], points[0])


def test_range_result_unlocked_gives_no_locking_range():
    low, high = locked_pair()
    beating = run(F0 * 1.05, 0.0, tank_frequency=F0)
    result = injection.range_result(run(F0, 0.0), low, beating)
    assert not result.locked
    assert np.isnan(result.fl)


@pytest.mark.parametrize("offset", [-131.0, 150.0])
def test_range_result_locked(offset):
    fl, k = 0.028 * F0, 0.7
    low, high = locked_pair(fl, k, 25.0, offset)
    result = injection.range_result(run(F0, 0.0), low, high)
    assert result.locked
    assert result.fl_pct == pytest.approx(2.8, rel=5e-3)
    assert result.k == pytest.approx(k, rel=5e-3)
    assert result.offset == pytest.approx(offset, abs=0.3)


# waveform files

def write_wrdata(path, time, waves):
    columns = [time] + [waves[name] for name in injection.VECTORS + injection.OUTPUTS + (injection.TUNE,)]
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in zip(*columns)))


def locked_run(fref, centre, fl, k, offset, **options):
    """A locked run at fref of a tank whose locked f0 is centre, by equation 2.15."""
    psi = brentq(lambda angle: fl * np.sin(angle) / (1 + k * np.cos(angle)) - (centre - fref), -1.5, 1.5)
    return run(fref, np.degrees(psi) + offset, injected=k * 1e-3, **options)


LEVELS = ((9.7e9, 50e6, 0.06), (10.0e9, -10e6, 0.2), (10.6e9, 20e6, 0.5), (10.9e9, 35e6, 0.8))


def write_bench(folder, free, centre, fl=0.03 * F0, k=0.6, offset=-131.0, tunes=LEVELS):
    """The locked bench's files of both ranges: the locked f0 lies centre below the free-running f0
    at the first level (tune 0.35 V), and each further level has its own (free f0, shift, tune)."""
    for pin in injection.RANGES.values():
        write_wrdata(folder / f"free{pin}0", *run(free, 0.0, buffer_delay=42.0))
        for side, fref in enumerate((free * 0.988, free * 1.012, free)):
            write_wrdata(folder / f"lock{pin}0{side}", *locked_run(fref, free - centre, fl, k, offset, buffer_delay=42.0))
        for index, (tune_f0, shift, tune) in enumerate(tunes, start=1):
            write_wrdata(folder / f"free{pin}{index}", *run(tune_f0, 0.0, buffer_delay=42.0, tune=tune))
            write_wrdata(folder / f"lock{pin}{index}2",
                         *locked_run(tune_f0, tune_f0 - shift, fl, k, offset, buffer_delay=42.0, tune=tune))


@pytest.mark.parametrize("shifts", [(50e6, -10e6, 20e6, 35e6), (-30e6, 60e6, 0.0, -45e6)])
def test_results_from_files(tmp_path, shifts):
    fl = 0.03 * F0
    levels = [(f0, shift, tune) for (f0, _, tune), shift in zip(LEVELS, shifts)]
    write_bench(tmp_path, F0, 0.0, fl, tunes=levels)
    results = injection.results_from(tmp_path)
    assert set(results) == {"8g5", "10g5"}
    result = results["10g5"]
    assert result.fl == pytest.approx(fl, rel=5e-3)
    assert result.offset == pytest.approx(-131.0, abs=0.3)
    assert result.buffer_delay == pytest.approx(42.0, abs=0.5)
    assert result.f0_locked == pytest.approx(F0, abs=1e6)
    tunes = [tune for tune, _ in result.shifts]
    found = [value for _, value in result.shifts]
    assert tunes == pytest.approx([0.35, 0.06, 0.2, 0.5, 0.8], abs=2e-3)
    assert found == pytest.approx([0.0, *shifts], abs=1.5e6)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        injection.results_from(tmp_path)


def test_garbled_file_raises(tmp_path):
    write_bench(tmp_path, F0, 30e6)
    path = tmp_path / "lock102"
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        injection.results_from(tmp_path)
