"""The Verilog-A model of the locked tank: its fit to the lane's block benches and its code sweeps.

model/segloc_ilo.va holds the tank (L, C of the code and its loss), a tanh core and the
injector (two buffer poles, a tanh steering stage, the fold node's pole and the tank-side
Cp). Simulated in transient it settles where equation 2.15 of Ebrahimiseraji, "Enabling
Millimeter-wave Circuit Techniques for High Data Rate Communication", section 2.2, puts
it, with no weak-injection approximation. The fit runs the model through the locked block
bench's own protocol (free-running, then locked at f0 (1 - d) and f0 (1 + d)) and measures
it with the same code as the transistors, so f0, fL, K and the zero-detuning phase of the
model and of the transistors are the same figures.
"""

from dataclasses import dataclass, field, replace

import numpy as np

from segloc import injection, phase, sim
from segloc.locking import zero_detuning_code

OSDI = sim.ROOT / "build/model/segloc_ilo.osdi"
STEP = 1e-12
FIT_RUN = 16e-9
DETUNE = 0.012           # as the locked block bench
SWEEP_RUN = 60e-9
SAVED = 6e-9             # the lock window and a cycle before it

# Fixed parts of the model, from the schematic
COIL = 2.4e-9            # segloc_coil, two 1.2 nH halves
CP = 6e-15               # common-gate drain junction and overlap, 28 um, differential
GCG = 60e-3              # common-gate transconductance at about 1 mA a side
CFOLD = 0.35e-12         # fold node: sink and common-source drains, common-gate source
VSWITCH = 0.1            # the pair switches within about 0.1 V differential

# Fit tolerances, tighter than the budget (f0 within 0.01 fL, fL within 2%)
F0_TOLERANCE = 0.004     # of fL
FL_TOLERANCE = 0.008
K_TOLERANCE = 0.01
OFFSET_TOLERANCE = 0.5   # deg
ITERATIONS = 8

# A fit whose last run ends outside the model rows' own bounds raises, so that no sweep is made
# from it. The tighter tolerances above only stop the iteration early.
F0_BOUND = 0.01          # of fL
FL_BOUND = 2.0           # %
K_BOUND = 5.0            # %
OFFSET_BOUND = 1.0       # deg


@dataclass
class Parameters:
    c: float              # differential tank capacitance, Cp excluded, F
    r: float              # differential parallel loss, ohm
    itail: float          # A
    iinj: float           # A
    fbuffer: float        # Hz
    polarity: int

    def card(self, name, c=None):
        c = self.c if c is None else c
        return (f".model {name} segloc_ilo l={COIL:.6g} c={c:.8g} r={self.r:.6g} itail={self.itail:.6g} "
                f"vswitch={VSWITCH} iinj={self.iinj:.6g} fbuffer={self.fbuffer:.6g} gcg={GCG} cfold={CFOLD:.6g} "
                f"cp={CP:.6g} polarity={self.polarity}")

    def capacitance(self, f0, shift):
        """Tank capacitance that gives free-running f0, with the model's own shift of f0
        (shift = model f0 over 1 / (2 pi sqrt(L C)))."""
        return shift**2 / ((2 * np.pi * f0) ** 2 * COIL) - CP


@dataclass
class Target:
    """Figures of the locked transistors that the model must give."""
    f0: float             # the locked tank's, Hz
    fl: float             # Hz
    k: float              # Iinj / Iosc at the tank
    amplitude: float      # locked, V peak differential
    offset: float         # tank phase at zero detuning against the pins' reference, deg

    @classmethod
    def from_result(cls, result):
        if not result.locked or not np.isfinite(result.offset):
            raise sim.SimulationError("the locked block bench did not lock, so there is nothing to fit")
        return cls(result.f0_locked, result.fl, result.k, result.amplitude, result.offset)


@dataclass
class Fit:
    parameters: Parameters
    shift: float          # model f0 over 1 / (2 pi sqrt(L C))
    target: Target
    found: injection.RangeResult
    iterations: int

    @property
    def f0_error_fl(self):
        return abs(self.found.f0 - self.target.f0) / self.target.fl

    @property
    def fl_error_pct(self):
        return abs(self.found.fl / self.target.fl - 1) * 100

    @property
    def k_error_pct(self):
        return abs(self.found.k / self.target.k - 1) * 100

    @property
    def offset_error_deg(self):
        """Phase at zero detuning against the transistors', as a wrapped difference."""
        return abs(float(phase.wrap_deg(self.found.offset - self.target.offset)))

    @property
    def converged(self):
        return (self.f0_error_fl < F0_TOLERANCE and self.fl_error_pct < 100 * FL_TOLERANCE
                and self.k_error_pct < 100 * K_TOLERANCE and self.offset_error_deg < OFFSET_TOLERANCE)

    def outside(self):
        """The figures that lie outside the rows' bounds, as text, empty when none does."""
        checks = ((self.f0_error_fl, F0_BOUND, f"f0 {self.f0_error_fl:.4f} fL off (at most {F0_BOUND:g} fL)"),
                  (self.fl_error_pct, FL_BOUND, f"fL {self.fl_error_pct:.2f}% off (at most {FL_BOUND:g}%)"),
                  (self.k_error_pct, K_BOUND, f"K {self.k_error_pct:.2f}% off (at most {K_BOUND:g}%)"),
                  (self.offset_error_deg, OFFSET_BOUND,
                   f"phase at zero detuning {self.offset_error_deg:.2f} deg off (at most {OFFSET_BOUND:g} deg)"))
        return [text for error, bound, text in checks if not error <= bound]


class FitError(sim.SimulationError):
    """A fit that ended outside its tolerances, with the fit's last figures."""

    def __init__(self, tag, fitted):
        super().__init__(f"{tag}: the model's fit ended outside its tolerances after {fitted.iterations} runs: "
                         + ", ".join(fitted.outside()))
        self.fit = fitted


@dataclass
class Sweep:
    """Model phase of every code, reference at the range centre."""
    tag: str
    fref: float
    f0: np.ndarray          # target f0 per code, Hz
    absolute: np.ndarray    # tank against the pins' reference, deg, NaN where not locked
    drift: np.ndarray
    locked: np.ndarray
    zero_phase: float       # the same at zero detuning (f0 = fref)
    zero_code: float
    codes: dict = field(default_factory=dict)

    @property
    def relative(self):
        """Phase less the zero-detuning phase, deg, 0 where not locked."""
        return np.where(self.locked, phase.wrap_deg(self.absolute - self.zero_phase), 0.0)

    @property
    def zero_nearest(self):
        """The code nearest zero detuning, the end code nearest fref when no code reaches it."""
        if np.isfinite(self.zero_code):
            return int(round(self.zero_code))
        return int(np.argmin(np.abs(self.f0 - self.fref)))

    @property
    def span(self):
        return phase.span(self.relative, self.locked, self.zero_nearest)

    @property
    def step(self):
        return phase.largest_step(self.relative, self.locked)


def fold_lag_deg(frequency):
    return float(np.degrees(np.arctan(frequency * 2 * np.pi * CFOLD / GCG)))


def buffer_for(lag, frequency):
    """Polarity and buffer pole that give the injected current lag deg behind the reference."""
    for polarity, turn in ((1, 0.0), (-1, 180.0)):
        rest = (lag - turn - fold_lag_deg(frequency)) % 360.0
        if 2.0 < rest < 178.0:
            return polarity, frequency / np.tan(np.radians(rest / 2))
    raise sim.SimulationError(f"no buffer pole gives {lag:.1f} deg of lag")


def buffer_lag(parameters, frequency):
    turn = 0.0 if parameters.polarity > 0 else 180.0
    return turn + 2 * np.degrees(np.arctan(frequency / parameters.fbuffer)) + fold_lag_deg(frequency)


def first_guess(target):
    ratio = target.fl / target.f0
    c_total = 1 / ((2 * np.pi * target.f0) ** 2 * COIL)
    q = target.k / (2 * ratio + CP / c_total)
    r = q * 2 * np.pi * target.f0 * COIL
    itail = target.amplitude / (r * 4 / np.pi * (1 + 0.9 * target.k))
    fold = 1 / np.hypot(1, target.f0 * 2 * np.pi * CFOLD / GCG)
    polarity, fbuffer = buffer_for(-target.offset, target.f0)
    return Parameters(c_total - CP, r, itail, target.k * itail / fold, fbuffer, polarity)


def instance(name, model, tank_ic, suffix):
    return (f"n{name} tp{suffix} tn{suffix} refp{suffix} refn{suffix} im{suffix} om{suffix} {model}\n"
            f"rterm{suffix} refp{suffix} refn{suffix} 100\n"
            f".ic v(tp{suffix})={tank_ic / 2:.4f} v(tn{suffix})={-tank_ic / 2:.4f}")


def locked_deck(parameters, f0, folder):
    """The locked block bench's protocol on the model: free-running, then below and above f0."""
    parts = [parameters.card("ilo_fit"), ".option method=trap"]
    writes = []
    for suffix, fref, amplitude in (("free", 10e9, 0.0), ("low", f0 * (1 - DETUNE), sim.REFERENCE_AMPLITUDE),
                                    ("high", f0 * (1 + DETUNE), sim.REFERENCE_AMPLITUDE)):
        parts.append(sim.reference(fref, amplitude, suffix=suffix))
        parts.append(instance(f"ilo{suffix}", "ilo_fit", 0.02, suffix))
        writes.append(f"wrdata {folder / suffix} v(refp{suffix}) v(refn{suffix}) v(tp{suffix}) v(tn{suffix}) "
                      f"v(im{suffix}) v(om{suffix})")
    lines = "\n".join(writes)
    return "\n".join(parts) + f"""
.control
tran {STEP:.3g} {FIT_RUN:.4g} 0 {STEP:.3g}
set wr_singlescale
{lines}
.endc
"""


def run_locked(name, parameters, f0):
    folder = sim.folder(name)
    sim.run(name, locked_deck(parameters, f0, folder), minutes=10)
    runs = [phase.read_wrdata(folder / suffix, injection.VECTORS) for suffix in ("free", "low", "high")]
    return injection.range_result(*runs)


def fit(tag, target):
    """Model parameters whose locked bench gives the target's f0, fL, K, swing and phase.

    The fit stops once its run meets the tolerances, or after ITERATIONS runs; the last run's
    parameters are kept with the figures they gave. A fit that then lies outside the rows'
    bounds raises FitError, which carries it.
    """
    parameters = first_guess(target)
    shift = 1.0
    for iteration in range(1, ITERATIONS + 1):
        found = run_locked(f"model_fit_{tag}_{iteration}", parameters, target.f0)
        if not found.locked:
            raise sim.SimulationError(f"{tag}: the model does not lock in its fit run {iteration}")
        c_total = parameters.c + CP
        shift = found.f0 * 2 * np.pi * np.sqrt(COIL * c_total)
        fitted = Fit(parameters, shift, target, found, iteration)
        if fitted.converged or iteration == ITERATIONS:
            if fitted.outside():
                raise FitError(tag, fitted)
            return fitted

        # fL goes as 1 / R at a given K, K as Iinj / Itail, the swing as R Itail
        r = parameters.r * found.fl / target.fl
        itail = parameters.itail * (target.amplitude / found.amplitude) * (parameters.r / r)
        iinj = parameters.iinj * (target.k / found.k) * (itail / parameters.itail)
        lag = buffer_lag(parameters, target.f0) + phase.wrap_deg(found.offset - target.offset)
        polarity, fbuffer = buffer_for(lag, target.f0)
        parameters = replace(parameters, c=parameters.capacitance(target.f0, shift), r=r, itail=itail,
                             iinj=iinj, fbuffer=fbuffer, polarity=polarity)


def sweep_deck(fit_result, f0, fref, data):
    parameters = fit_result.parameters
    tank_ic = fit_result.target.amplitude
    parts = [".option method=trap", sim.reference(fref, sim.REFERENCE_AMPLITUDE)]
    names = ["reference", "zero"] + [f"code{code}" for code in range(len(f0))]
    vectors = ["v(refp)-v(refn)"]
    for name, frequency in zip(names[1:], [fref] + list(f0)):
        parts.append(parameters.card(f"ilo_{name}", parameters.capacitance(frequency, fit_result.shift)))
        parts.append(f"n{name} tp_{name} tn_{name} refp refn im_{name} om_{name} ilo_{name}")
        parts.append(f".ic v(tp_{name})={tank_ic / 2:.4f} v(tn_{name})={-tank_ic / 2:.4f}")
        vectors.append(f"v(tp_{name})-v(tn_{name})")
    parts.append("rterm refp refn 100")
    lets = "\n".join(f"let {name} = {vector}" for name, vector in zip(names, vectors))
    return "\n".join(parts) + f"""
.control
tran {STEP:.3g} {SWEEP_RUN:.4g} {SWEEP_RUN - SAVED:.4g} {STEP:.3g}
{lets}
set wr_singlescale
wrdata {data} {' '.join(names)}
.endc
""", names


def sweep(tag, fit_result, f0, fref, targets=(-60.0, 0.0, 30.0, 60.0)):
    """Every code of one range through the model, reference at fref, with the lock test of
    the transistors."""
    name = f"model_sweep_{tag}"
    data = sim.folder(name) / f"{name}.txt"
    body, names = sweep_deck(fit_result, f0, fref, data)
    sim.run(name, body, minutes=20)
    time, waves = phase.read_wrdata(data, names)
    results = []
    for column in names[1:]:
        record = phase.cycle_phase(time, waves["reference"], waves[column])
        results.append(phase.lock_test(record))
    zero, codes = results[0], results[1:]
    if not zero.locked:
        raise sim.SimulationError(f"{tag}: the model at zero detuning does not lock")
    locked = np.array([result.locked for result in codes])
    absolute = np.array([result.phase if result.locked else np.nan for result in codes])
    drift = np.array([result.drift for result in codes])
    found = Sweep(tag, fref, np.asarray(f0, dtype=float), absolute, drift, locked, zero.phase,
                  zero_detuning_code(f0, fref))
    if locked.any():
        found.codes = {target: phase.nearest_code(found.relative, target, locked) for target in targets}
    return found


def fit_and_sweep(figures):
    """Fit and sweep of one range from its block figures (blocks.RangeFigures)."""
    fitted = fit(figures.tag, Target.from_result(figures.locked))
    return fitted, sweep(figures.tag, fitted, figures.f0_locked, figures.fref)
