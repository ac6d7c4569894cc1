"""Block figures of one corner: tune and f0 per code, and the locked core and injector with the output buffer."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from segloc import injection, sim

RANGES = {"8g5": (1, 8.5e9), "10g5": (0, 10.5e9)}
CODES = 64


@dataclass
class RangeFigures:
    tag: str
    range_pin: int
    fref: float
    tune: np.ndarray          # tune per code, volts
    f0: np.ndarray            # free-running f0 per code, Hz
    locked: injection.RangeResult  # the locked core and injector, with the output buffer and its latch loads

    @property
    def buffer_phase(self):
        """Output buffer delay as a phase, deg, measured on the locked tank."""
        return self.locked.buffer_delay

    @property
    def fl(self):
        """Locking range, Hz, as a fraction of f0 measured locked and taken at fref."""
        return self.locked.fl / self.locked.f0 * self.fref

    @property
    def injection_ratio(self):
        return self.locked.k

    @property
    def f0_locked(self):
        """Where each code's locked tank puts its f0, Hz: the free-running f0 less the locked
        bench's shift at that tune, through the bench's tune levels."""
        tunes, shifts = zip(*sorted(self.locked.shifts))
        return self.f0 - PchipInterpolator(tunes, shifts)(self.tune)

    @property
    def steps(self):
        return np.diff(self.f0)

    @property
    def steepness(self):
        mean = (self.f0[-1] - self.f0[0]) / (CODES - 1)
        return float(np.max(self.steps) / mean)

    @property
    def cover_low_pct(self):
        return float((self.fref - self.fl - np.max(self.steps) - self.f0[0]) / self.fref * 100)

    @property
    def cover_high_pct(self):
        return float((self.f0[-1] - self.fref - self.fl - np.max(self.steps)) / self.fref * 100)


def dac_tune():
    """{range pin: tune per code} from the DAC bench."""
    text = sim.run("dac_codes", sim.deck_body("benches/dac_codes.sp"))
    table = {}
    for pin, code, volts in sim.points(text, "dac_point"):
        table.setdefault(int(pin), {})[int(code)] = volts
    for pin in (0, 1):
        if sorted(table.get(pin, {})) != list(range(CODES)):
            raise sim.SimulationError(f"dac_codes gave {len(table.get(pin, {}))} of 64 codes in range {pin}")
    return {pin: np.array([table[pin][code] for code in range(CODES)]) for pin in (0, 1)}


def core_f0(step_scale=1.0):
    """{range pin: (tune points, f0 points)} from the core's free-running bench, with its time
    steps scaled by step_scale for a halving check."""
    body = sim.deck_body("benches/core_tune.sp")
    name = "core_tune"
    if step_scale != 1.0:
        body = sim.scaled_steps(body, step_scale)
        name = f"core_tune_{step_scale:g}"
    text = sim.run(name, body)
    curves = {}
    for pin, tune, f0, amplitude in sim.points(text, "f0_point"):
        if not np.isfinite(f0) or f0 <= 0 or amplitude < 0.1:
            raise sim.SimulationError(f"the core did not oscillate at range {int(pin)}, tune {tune} V")
        curves.setdefault(int(pin), []).append((tune, f0))
    for pin in (0, 1):
        if len(curves.get(pin, [])) < 4:
            raise sim.SimulationError(f"core_tune gave too few points in range {pin}")
    return {pin: tuple(map(np.array, zip(*sorted(points)))) for pin, points in curves.items()}


def locked_figures():
    """{range tag: RangeResult} from the locked core-and-injector bench."""
    found = injection.measure()
    for tag, result in found.items():
        if not result.locked or not np.isfinite(result.fl):
            raise sim.SimulationError(f"the locked bench did not lock on both sides of f0 in range {tag}")
        if not np.isfinite(result.buffer_delay):
            raise sim.SimulationError(f"the locked bench's outputs did not lock to the tank in range {tag}")
    return found


def measure():
    """RangeFigures for both ranges at the bench's corner, from the three block benches run side by side."""
    tune, curves, locked = sim.run_all([dac_tune, core_f0, locked_figures], workers=3)
    figures = {}
    for tag, (pin, fref) in RANGES.items():
        points, frequencies = curves[pin]
        if tune[pin].min() < points.min() - 1e-6 or tune[pin].max() > points.max() + 1e-6:
            raise sim.SimulationError(f"range {pin}: tune {tune[pin].min():.3f} to {tune[pin].max():.3f} V "
                                      f"runs outside the core's sampled {points.min():.3f} to {points.max():.3f} V")
        f0 = PchipInterpolator(points, frequencies)(tune[pin])
        figures[tag] = RangeFigures(tag, pin, fref, tune[pin], f0, locked[tag])
    return figures
