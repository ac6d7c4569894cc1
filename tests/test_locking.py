import numpy as np
import pytest

from segloc.locking import (
    detuning_for_phase,
    effective_injection,
    lock_edge,
    locking_range,
    phase_for_detuning,
    zero_detuning_code,
)

F0 = 10.5e9
Q = 9.0
K = 0.65


def test_weak_injection_is_arcsine():
    k = 1e-4
    edge = locking_range(F0, Q, k)
    fraction = np.linspace(-0.95, 0.95, 21)
    phase = phase_for_detuning(fraction * edge, F0, Q, k)
    assert phase == pytest.approx(np.degrees(np.arcsin(fraction)), abs=0.01)


def test_locking_range_with_injector_capacitance():
    # 10.5 GHz / 18 * 0.65 less 10.5 GHz / 2 * 0.5%
    assert locking_range(F0, Q, K, 0.005) == pytest.approx(352.917e6, rel=1e-4)
    assert effective_injection(K, Q, 0.005) == pytest.approx(0.605)


def test_lock_edge_closed_form():
    edge = lock_edge(F0, Q, K)
    assert edge == pytest.approx(498.947e6, rel=1e-4)

    psi = np.linspace(-179.99, 179.99, 200001)
    detuning = F0 / (2 * Q) * K * np.sin(np.radians(psi)) / (1 + K * np.cos(np.radians(psi)))
    assert np.max(detuning) == pytest.approx(edge, rel=1e-6)
    assert np.min(detuning) == pytest.approx(-edge, rel=1e-6)


def test_lock_edge_bounds_the_phase():
    edge = lock_edge(F0, Q, K)
    limit = np.degrees(np.arccos(-K))
    assert phase_for_detuning(edge * (1 - 1e-12), F0, Q, K) == pytest.approx(limit, abs=0.05)
    assert phase_for_detuning(-edge * (1 - 1e-12), F0, Q, K) == pytest.approx(-limit, abs=0.05)
    assert np.isnan(phase_for_detuning(edge * 1.001, F0, Q, K))
    assert np.isnan(phase_for_detuning(-edge * 1.001, F0, Q, K))


def test_injector_capacitance_narrows_lock():
    assert lock_edge(F0, Q, K, 0.01) == pytest.approx(lock_edge(F0, Q, K - Q * 0.01))
    assert lock_edge(F0, Q, 0.05, 0.01) == 0.0
    assert np.isnan(phase_for_detuning(0.0, F0, Q, 0.05, 0.01))
    assert lock_edge(F0, Q, 1.2) == np.inf


@pytest.mark.parametrize("k", [1.0, 1.2])
def test_injection_stronger_than_core_locks_everywhere(k):
    # the phase approaches acos(-1/K) as the detuning grows without bound
    far = phase_for_detuning(200 * F0 / (2 * Q), F0, Q, k)
    assert far == pytest.approx(np.degrees(np.arccos(-1 / k)), abs=1.0)
    assert phase_for_detuning(-200 * F0 / (2 * Q), F0, Q, k) == pytest.approx(-far)
    assert detuning_for_phase(30.0, F0, Q, k) == pytest.approx(
        F0 / (2 * Q) * k * np.sin(np.radians(30)) / (1 + k * np.cos(np.radians(30))))
    # past acos(-1/K) the branch is unstable; at K = 1 that point is 180 deg itself
    if k > 1:
        assert np.isnan(detuning_for_phase(np.degrees(np.arccos(-1 / k)) + 2.0, F0, Q, k))


def test_phase_detuning_round_trip():
    phase = np.array([-125.0, -90.0, -60.0, -5.0, 0.0, 30.0, 60.0, 110.0, 126.0])
    detuning = detuning_for_phase(phase, F0, Q, K, 0.005)
    assert phase_for_detuning(detuning, F0, Q, K, 0.005) == pytest.approx(phase, abs=1e-9)

    # the unstable branch beyond cos(psi) = -K
    assert np.isnan(detuning_for_phase(150.0, F0, Q, K))


def test_sign_higher_f0_leads():
    assert phase_for_detuning(+100e6, F0, Q, K) > 0
    assert phase_for_detuning(-100e6, F0, Q, K) < 0
    assert detuning_for_phase(30.0, F0, Q, K) > 0


def test_zero_detuning_code():
    assert zero_detuning_code([1.0, 2.0, 3.0, 4.0], 2.0) == 1.0
    assert zero_detuning_code([1.0, 2.0, 3.0, 4.0], 3.75) == pytest.approx(2.75)
    assert zero_detuning_code([4.0, 3.0, 2.0], 2.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        zero_detuning_code([1.0, 3.0, 1.0], 2.0)
