"""Steady state of the injection-locked tank, for the offset bench's samples and the model's zero-detuning code.

The locked state follows equation 2.15 of Ebrahimiseraji, "Enabling
Millimeter-wave Circuit Techniques for High Data Rate Communication",
section 2.2, written here for the tank's phase psi against the injected
current (the thesis's theta_inj - theta is -psi):

    f0 - fref = f0 / (2 Q) * K sin(psi) / (1 + K cos(psi)),    K = Iinj / Iosc

so a tank tuned above the reference leads it, and a higher code (higher f0)
gives a positive phase. Phases are in degrees and frequencies in Hz.
"""

import numpy as np


def effective_injection(k, q, cp_ratio=0.0):
    # The injector capacitance takes f0 / 2 * Cp / C off the locking range.
    # We fold it into K, in the denominator too, so that the weak-injection
    # limit gives exactly fL = f0 / (2 Q) * K - f0 / 2 * Cp / C.
    return k - q * cp_ratio


def locking_range(f0, q, k, cp_ratio=0.0):
    """Weak-injection locking range fL."""
    return np.asarray(f0, dtype=float) / (2 * q) * effective_injection(k, q, cp_ratio)


def lock_edge(f0, q, k, cp_ratio=0.0):
    """Largest |f0 - fref| that locks, reached at cos(psi) = -K.

    From K = 1 on, every detuning locks: the phase approaches acos(-1/K),
    where 1 + K cos(psi) vanishes, and the edge is infinite.
    """
    strength = effective_injection(k, q, cp_ratio)
    if strength >= 1:
        return np.full(np.shape(f0), np.inf)[()]
    if strength <= 0:
        return np.zeros_like(np.asarray(f0, dtype=float))[()]
    return (np.asarray(f0, dtype=float) / (2 * q) * strength / np.sqrt(1 - strength**2))[()]


def phase_for_detuning(detuning, f0, q, k, cp_ratio=0.0):
    """Locked phase psi for detuning = f0 - fref, on the stable branch.

    Returns NaN where the tank does not lock. The stable branch is
    cos(psi) > -K, where the phase rises with detuning; from K = 1 on it
    holds every detuning.
    """
    strength = effective_injection(k, q, cp_ratio)
    if strength <= 0:
        return np.full(np.shape(detuning), np.nan)[()]
    x = np.asarray(detuning, dtype=float) * 2 * q / (np.asarray(f0, dtype=float) * strength)

    # sin(psi) - x K cos(psi) = x, solved as one sine of psi - atan(x K)
    argument = x / np.sqrt(1 + (x * strength) ** 2)
    with np.errstate(invalid="ignore"):
        psi = np.arctan(x * strength) + np.arcsin(argument)
    psi = np.where(np.abs(argument) <= 1, psi, np.nan)
    return np.degrees(psi)[()]


def detuning_for_phase(phase, f0, q, k, cp_ratio=0.0):
    """Detuning f0 - fref that holds phase psi, NaN off the stable branch."""
    strength = effective_injection(k, q, cp_ratio)
    if strength <= 0:
        return np.full(np.shape(phase), np.nan)[()]
    psi = np.radians(np.asarray(phase, dtype=float))
    stable = (np.cos(psi) > -strength) & (1 + strength * np.cos(psi) > 0)
    detuning = np.asarray(f0, dtype=float) / (2 * q) * strength * np.sin(psi) / (1 + strength * np.cos(psi))
    return np.where(stable, detuning, np.nan)[()]


def zero_detuning_code(f0, fref):
    """Fractional code at which f0 = fref, interpolated linearly, NaN if f0 never meets fref."""
    detuning = np.asarray(f0, dtype=float) - fref
    codes = list(np.flatnonzero(detuning == 0).astype(float))
    for i in np.flatnonzero(detuning[:-1] * detuning[1:] < 0):
        codes.append(i + detuning[i] / (detuning[i] - detuning[i + 1]))
    if not codes:
        return np.nan
    if len(codes) > 1:
        raise ValueError(f"f0 meets fref at codes {sorted(codes)}, not once")
    return float(codes[0])
