import numpy as np
import pytest

from segloc import injection, model, phase, sim
from segloc.phase import MeasurementError

F0 = 10.0e9


# injection path phase

@pytest.mark.parametrize("lag", [-170.0, -30.0, 0.0, 45.0, 120.0, 250.0])
def test_buffer_pole_gives_the_lag(lag):
    polarity, fbuffer = model.buffer_for(lag, F0)
    parameters = model.Parameters(1e-13, 1e3, 1e-3, 1e-3, fbuffer, polarity)
    assert model.buffer_lag(parameters, F0) % 360 == pytest.approx(lag % 360, abs=1e-6)


def test_capacitance_of_a_frequency():
    parameters = model.Parameters(1e-13, 1e3, 1e-3, 1e-3, 20e9, 1)
    c = parameters.capacitance(F0, 1.0)
    assert 1 / (2 * np.pi * np.sqrt(model.COIL * (c + model.CP))) == pytest.approx(F0, rel=1e-9)
    # a model that runs 1% fast needs 2% more capacitance for the same f0
    assert parameters.capacitance(F0, 1.01) + model.CP == pytest.approx((c + model.CP) * 1.0201, rel=1e-9)


def test_unlocked_bench_cannot_be_fitted():
    result = injection.RangeResult(F0, np.nan, 0.8, 1.0, (0.0, 0.0), False)
    with pytest.raises(sim.SimulationError):
        model.Target.from_result(result)


# fit acceptance

TARGET = model.Target(F0, 500e6, 0.8, 1.0, 170.0)


def found_with(f0_error=0.0, fl_error=0.0, k_error=0.0, offset_error=0.0):
    """The model's locked bench figures, off the target by the given fractions and degrees."""
    return injection.RangeResult(F0 + f0_error * TARGET.fl, TARGET.fl * (1 + fl_error), TARGET.k * (1 + k_error),
                                 1.0, (0.0, 0.0), True, float(phase.wrap_deg(TARGET.offset + offset_error)),
                                 f0_locked=F0)


def fit_with(monkeypatch, figures):
    runs = iter(figures)
    monkeypatch.setattr(model, "run_locked", lambda name, parameters, f0: next(runs))
    return model.fit("10g5", TARGET)


@pytest.mark.parametrize("errors, k_pct, offset_deg", [
    ({"k_error": 0.03, "offset_error": -0.6}, 3.0, 0.6),
    ({"k_error": -0.045, "offset_error": 0.9}, 4.5, 0.9),
])
def test_fit_errors_of_k_and_offset(errors, k_pct, offset_deg):
    fitted = model.Fit(model.first_guess(TARGET), 1.0, TARGET, found_with(**errors), 3)
    assert fitted.k_error_pct == pytest.approx(k_pct, rel=1e-9)
    assert fitted.offset_error_deg == pytest.approx(offset_deg, abs=1e-9)


def test_fit_offset_error_across_the_wrap():
    # 170 deg against -169.5 deg is 0.5 deg across +-180
    fitted = model.Fit(model.first_guess(TARGET), 1.0, TARGET, found_with(offset_error=20.5), 3)
    assert fitted.found.offset == pytest.approx(-169.5)
    assert fitted.offset_error_deg == pytest.approx(20.5)
    close = model.Fit(model.first_guess(TARGET), 1.0, TARGET, found_with(offset_error=-359.5), 3)
    assert close.offset_error_deg == pytest.approx(0.5)


def test_fit_stops_once_within_its_targets(monkeypatch):
    fitted = fit_with(monkeypatch, [found_with(k_error=0.2), found_with(k_error=0.005, offset_error=0.2)])
    assert fitted.iterations == 2
    assert fitted.k_error_pct == pytest.approx(0.5)


def test_fit_ending_within_the_row_bounds_is_kept(monkeypatch):
    # never within the iteration's own targets, but within the rows' at its last run
    last = found_with(f0_error=0.009, fl_error=-0.019, k_error=0.045, offset_error=-0.9)
    fitted = fit_with(monkeypatch, [found_with(k_error=0.3)] * (model.ITERATIONS - 1) + [last])
    assert fitted.iterations == model.ITERATIONS
    assert fitted.found is last


@pytest.mark.parametrize("errors, named", [
    ({"k_error": 0.06}, r"K 6\.00% off"),
    ({"k_error": -0.06}, r"K 6\.00% off"),
    ({"offset_error": 1.2}, r"zero detuning 1\.20 deg off"),
    ({"offset_error": -1.2}, r"zero detuning 1\.20 deg off"),
    ({"f0_error": 0.011}, r"f0 0\.0110 fL off"),
    ({"fl_error": -0.021}, r"fL 2\.10% off"),
    ({"k_error": np.nan}, r"K nan% off"),
])
def test_fit_ending_outside_its_tolerances_raises(monkeypatch, errors, named):
    # the earlier runs were within the rows' bounds: the last run's figures are what the model keeps
    earlier = [found_with(k_error=0.02, offset_error=0.7)] * (model.ITERATIONS - 1)
    with pytest.raises(model.FitError, match=named) as caught:
        fit_with(monkeypatch, earlier + [found_with(**errors)])
    assert caught.value.fit.iterations == model.ITERATIONS
    assert caught.value.fit.found.k == pytest.approx(TARGET.k * (1 + errors.get("k_error", 0.0)), nan_ok=True)
    assert isinstance(caught.value, sim.SimulationError)
    # only the figure that is out is named
    assert str(caught.value).count(" off") == 1


# sweeps

def sweep_of(absolute, locked, f0, fref=F0, zero_phase=-120.0):
    absolute = np.asarray(absolute, dtype=float)
    return model.Sweep("10g5", fref, np.asarray(f0, dtype=float), absolute, np.zeros(absolute.size),
                       np.asarray(locked, dtype=bool), zero_phase, model.zero_detuning_code(f0, fref))


def test_sweep_span_and_step_against_the_zero_phase():
    f0 = F0 + np.arange(-4, 5) * 100e6
    relative = np.array([0, -70, -50, -30, 0, 25, 45, 70, 0], dtype=float)
    locked = [False, True, True, True, True, True, True, True, False]
    # absolute phases near the wrap, as the buffers put them
    found = sweep_of(relative + 170.0, locked, f0, zero_phase=170.0)
    assert found.zero_nearest == 4
    assert found.span == pytest.approx(140.0)
    assert found.step == pytest.approx(30.0)
    assert found.relative[0] == 0.0


def test_sweep_with_no_code_at_zero_detuning_reads_no_span():
    f0 = F0 * 0.7 + np.arange(8) * 10e6
    found = sweep_of(np.zeros(8), [False] * 8, f0)
    assert found.zero_nearest == 7
    assert found.span == 0.0
    with pytest.raises(MeasurementError):
        found.step


# the compiled model in ngspice

@pytest.fixture
def bench(tmp_path, monkeypatch):
    if not model.OSDI.exists():
        pytest.fail(f"{model.OSDI} is not built: run make model")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=10\nosdi '{model.OSDI}'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(empty))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(empty))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_model_runs_free_and_locks_by_equation_2_15(bench):
    # no buffer lag to speak of, so the tank's phase at zero detuning is about 0
    q, k = 6.0, 0.5
    r = q * 2 * np.pi * F0 * model.COIL
    parameters = model.Parameters(1 / ((2 * np.pi * F0) ** 2 * model.COIL) - model.CP, r, 0.5e-3,
                                  0.25e-3 * np.hypot(1, F0 * 2 * np.pi * model.CFOLD / model.GCG), 1e13, 1)
    found = model.run_locked("known", parameters, F0)
    assert found.locked
    # the tanh core pulls f0 by well under 1%
    assert found.f0 == pytest.approx(F0, rel=0.01)
    assert found.k == pytest.approx(k, rel=0.1)
    # Equation 2.17, to within the tanh core's departure from a switch. The tank-side Cp is a
    # capacitance of the tank here, so it moves f0 and takes nothing off fL.
    assert found.fl == pytest.approx(F0 / (2 * q) * found.k, rel=0.1)
    assert abs(phase.wrap_deg(found.offset + model.fold_lag_deg(F0))) < 5.0


def test_model_sweep_phase_rises_with_f0(bench):
    q = 6.0
    r = q * 2 * np.pi * F0 * model.COIL
    parameters = model.Parameters(1 / ((2 * np.pi * F0) ** 2 * model.COIL) - model.CP, r, 0.5e-3,
                                  0.25e-3 * np.hypot(1, F0 * 2 * np.pi * model.CFOLD / model.GCG), 1e13, 1)
    target = model.Target(F0, 440e6, 0.5, 0.9, 0.0)
    fitted = model.Fit(parameters, 1.0, target, None, 0)
    found = model.sweep("known", fitted, [F0 * 0.98, F0 * 1.02, F0 * 1.3], F0)
    assert list(found.locked) == [True, True, False]
    below, above = found.relative[:2]
    # a tank tuned above the reference leads it, by about asin(200 MHz / fL)
    assert -45 < below < -15 and 15 < above < 45
    assert found.codes[30.0] == 1
