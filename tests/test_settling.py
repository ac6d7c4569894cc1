import numpy as np
import pytest

from segloc import settling

STEP = 1e-12
RISE, FALL, END = 1e-9, 11e-9, 21e-9
LOW, HIGH = 0.1, 0.6


def record(tau_up=0.5e-9, tau_down=0.5e-9, bump_up=0.0, bump_down=0.0, low=LOW, high=HIGH):
    """Code edges at 1 and 11 ns, each followed by an exponential and an optional overshoot.

    The overshoot is bump * 4 (exp(-t / 1 ns) - exp(-2 t / 1 ns)) of the step, which peaks
    at exactly bump of the step, after the 50 ps exponential has died out.
    """
    time = np.arange(0, END + STEP / 2, STEP)
    code = np.where((time >= RISE) & (time < FALL), 1.2, 0.0)
    signal = np.full_like(time, low)
    for edge, until, start, final, tau, bump in ((RISE, FALL, low, high, tau_up, bump_up),
                                                 (FALL, END + 1, high, low, tau_down, bump_down)):
        after = (time >= edge) & (time < until)
        t = time[after] - edge
        if bump:
            tau = 0.05e-9
        shape = 4 * (np.exp(-t / 1e-9) - np.exp(-2 * t / 1e-9))
        signal[after] = final + (start - final) * np.exp(-t / tau) + (final - start) * bump * shape
    return time, signal, code


def band_time(tau, span=HIGH - LOW):
    """Time for a plain exponential to enter 0.2 LSB of its final value."""
    return tau * np.log(span / (0.2 * span / 63))


def test_known_exponential():
    up, down = settling.full_scale(*record(tau_up=0.4e-9, tau_down=0.8e-9))
    assert up.settle == pytest.approx(band_time(0.4e-9), rel=0.01)
    assert down.settle == pytest.approx(band_time(0.8e-9), rel=0.01)
    assert up.overshoot < 1e-4 and down.overshoot < 1e-4
    assert up.final == pytest.approx(HIGH, abs=1e-5) and down.final == pytest.approx(LOW, abs=1e-5)


def test_known_overshoot():
    up, down = settling.full_scale(*record(bump_up=0.08, bump_down=0.03))
    assert up.overshoot == pytest.approx(0.08, rel=0.01)
    assert down.overshoot == pytest.approx(0.03, rel=0.01)
    # the bump re-enters the band where 0.32 exp(-t / 1 ns) = 0.2 / 63, less its second term
    assert up.settle == pytest.approx(1e-9 * np.log(4 * 0.08 * 63 / 0.2), rel=0.02)


def test_backwards_dac_raises():
    with pytest.raises(settling.SettlingError):
        settling.full_scale(*record(low=HIGH, high=LOW))


def test_still_dac_raises():
    with pytest.raises(settling.SettlingError):
        settling.full_scale(*record(low=0.3, high=0.3))


def test_unsettled_record_raises():
    with pytest.raises(settling.SettlingError):
        settling.full_scale(*record(tau_down=5e-9))


def test_worst_in_both_orders():
    slow_up = settling.full_scale(*record(tau_up=0.9e-9, tau_down=0.3e-9))
    slow_down = settling.full_scale(*record(tau_up=0.3e-9, tau_down=0.6e-9))
    rings_down = settling.full_scale(*record(bump_down=0.06))
    rings_up = settling.full_scale(*record(bump_up=0.02))
    for steps in (slow_up + slow_down + rings_down + rings_up, rings_up + rings_down + slow_down + slow_up):
        settle, overshoot = settling.worst(steps)
        assert settle == pytest.approx(band_time(0.9e-9), rel=0.01)
        assert overshoot == pytest.approx(0.06, rel=0.01)
    with pytest.raises(settling.SettlingError):
        settling.worst([])


def test_missing_code_edge_raises():
    time, signal, code = record()
    with pytest.raises(settling.SettlingError):
        settling.full_scale(time, signal, np.zeros_like(code))


def test_garbled_arrays_raise():
    time, signal, code = record()
    with pytest.raises(settling.SettlingError):
        settling.full_scale(time, signal[:-5], code)
    bad = signal.copy()
    bad[100] = np.nan
    with pytest.raises(settling.SettlingError):
        settling.full_scale(time, bad, code)


def write(path, text):
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    time, signal, code = record()
    rows = "\n".join(f" {a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(time[::100], signal[::100], code[::100]))
    path = write(tmp_path / "good.txt", " time v(tune) v(code_src)\n" + rows + "\n")
    read_time, read_tune, read_code = settling.read_columns(path, ["time", "v(tune)", "v(code_src)"])
    assert read_time[-1] == pytest.approx(time[::100][-1])
    assert read_tune[0] == pytest.approx(LOW)


def test_missing_or_garbled_file_raises(tmp_path):
    names = ["time", "v(tune)", "v(code_src)"]
    with pytest.raises(settling.SettlingError):
        settling.read_columns(tmp_path / "absent.txt", names)
    rows = "\n".join(f" {k}e-12 0.1 0" for k in range(20))
    with pytest.raises(settling.SettlingError):
        settling.read_columns(write(tmp_path / "names.txt", " time v(gate) v(code_src)\n" + rows), names)
    with pytest.raises(settling.SettlingError):
        settling.read_columns(write(tmp_path / "text.txt", " time v(tune) v(code_src)\n" + rows + "\n 1e-9 oops 0\n"), names)
    with pytest.raises(settling.SettlingError):
        settling.read_columns(write(tmp_path / "short.txt", " time v(tune) v(code_src)\n 0 0.1 0\n 1e-12 0.1 0\n"), names)
    with pytest.raises(settling.SettlingError):
        settling.read_columns(write(tmp_path / "ragged.txt", " time v(tune) v(code_src)\n" + rows + "\n 2e-9 0.1\n"), names)
