"""Locked core and injector: free-running f0, locked phases, Iinj/Iosc and the locking range.

The locked block bench writes one waveform file a run: the free-running tank
with the reference at DC, then the tank locked at fref = f0 (1 - d) and
f0 (1 + d). The locking range is the fL of equation 2.15 of Ebrahimiseraji,
"Enabling Millimeter-wave Circuit Techniques for High Data Rate
Communication", section 2.2,

    f0 - fref = fL sin(psi) / (1 + K cos(psi)),    K = Iinj / Iosc,

solved from the two locked phases. The buffers' delay adds the same offset to
both phases, so it is solved for together with fL and drops out.
"""

import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from segloc import phase, probes, sim

RANGES = {"8g5": 1, "10g5": 0}
VECTORS = ("refp", "refn", "tank_p", "tank_n", "iinj", "iosc")
# the output buffer with its latch loads, driven by the locked tank, and tune
OUTPUTS = ("outp", "outn")
TUNE = "tune"
FREE_WINDOW = 5e-9
MIN_FREE_CYCLES = 20
PERIOD_SPREAD = 0.25       # of the median period, for any one free-running cycle

# A locked tank must swing at least this much (peak differential) over the lock
# window, so that a dead tank that only carries the reference's leak-through
# never passes the lock test.
MIN_LOCKED_SWING = 0.3


@dataclass
class LockedPoint:
    fref: float
    phase: float          # tank against the reference at the pins, deg, positive when the tank leads
    drift: float          # deg over the lock window
    locked: bool
    injected: complex     # fundamental of Iinj over whole reference cycles, A
    core: complex         # fundamental of Iosc, A
    amplitude: float      # peak differential tank swing, V
    buffer_delay: float = np.nan  # output behind the tank, deg, when the run holds the outputs

    @property
    def ratio(self):
        return abs(self.injected) / abs(self.core)


@dataclass
class RangeResult:
    f0: float             # free-running, Hz
    fl: float             # locking range of equation 2.15, Hz, NaN when not locked
    k: float              # Iinj / Iosc, mean of the two locked runs
    amplitude: float      # locked swing, V peak differential, mean of the two runs
    phases: tuple         # locked phases at f0 (1 - d) and f0 (1 + d), deg
    locked: bool
    offset: float = np.nan  # tank phase at zero detuning against the reference at the pins, deg
    buffer_delay: float = np.nan  # output buffer delay as a phase, mean of the locked runs, deg
    f0_locked: float = np.nan  # where the locked tank puts its f0 at the first tune, Hz
    shifts: tuple = ()     # (tune, free-running f0 less the locked tank's f0) of each tune, V and Hz

    @property
    def fl_pct(self):
        return 100 * self.fl / self.f0


def free_running_f0(time, tank, window=FREE_WINDOW, min_swing=MIN_LOCKED_SWING):
    """Frequency of the differential tank voltage over the last window of the run, from its rising
    crossings there, every one of which must lie about a period after the one before."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if time.ndim != 1 or time.shape != tank.shape or time.size < 2:
        raise phase.MeasurementError("tank and time differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tank))):
        raise phase.MeasurementError("NaN or infinite value in the free-running run")
    if np.any(np.diff(time) <= 0):
        raise phase.MeasurementError("time does not increase in the free-running run")
    if time[-1] - time[0] < window - phase.TIME_TOLERANCE:
        raise phase.MeasurementError(
            f"free-running run of {time[-1] - time[0]:.4g} s is shorter than its {window:.4g} s window")
    start = time[-1] - window
    late = time >= start
    swing = (np.max(tank[late]) - np.min(tank[late])) / 2
    if swing < min_swing:
        raise phase.MeasurementError(f"the free-running tank swings {swing:.3g} V, so it does not oscillate")
    edges = phase.rising_crossings(time, tank, hysteresis=min_swing / 4)
    edges = edges[edges >= start]
    if edges.size < MIN_FREE_CYCLES + 1:
        raise phase.MeasurementError(f"{edges.size} tank cycles in the last {window:.3g} s")

    # A lost crossing would lengthen one period and lower f0 by a cycle in the count.
    periods = np.diff(edges)
    typical = float(np.median(periods))
    odd = np.flatnonzero(np.abs(periods / typical - 1) > PERIOD_SPREAD)
    if odd.size:
        raise phase.MeasurementError(
            f"tank cycle at {edges[odd[0]]:.4g} s lasts {periods[odd[0]] / typical:.2f} periods: "
            "a gap or an extra crossing")
    return (edges.size - 1) / (edges[-1] - edges[0])


def locked_point(time, waves):
    """Lock test, phase, fundamentals and swing of one locked run."""
    reference = waves["refp"] - waves["refn"]
    tank = waves["tank_p"] - waves["tank_n"]
    record = phase.cycle_phase(time, reference, tank)
    if record.time.size < 2:
        raise phase.MeasurementError("no tank cycle paired with the reference")
    test = phase.lock_test(record)

    # whole reference cycles inside the lock window
    edges = record.reference_edges
    inside = edges[(edges >= test.start) & (edges <= test.stop)]
    start, stop = inside[0], inside[-1]
    cycles = inside.size - 1
    fref = cycles / (stop - start)

    window = (time >= start) & (time <= stop)
    amplitude = (np.max(tank[window]) - np.min(tank[window])) / 2
    injected = phase.fundamental(time, waves["iinj"], fref, start, stop)
    core = phase.fundamental(time, waves["iosc"], fref, start, stop)
    if abs(core) == 0:
        raise phase.MeasurementError("the core current has no fundamental")
    locked = bool(test.locked and amplitude >= MIN_LOCKED_SWING)
    delay = np.nan
    if all(name in waves for name in OUTPUTS):
        output = phase.lock_test(phase.cycle_phase(time, reference, waves["outp"] - waves["outn"]))
        if output.locked:
            delay = float(phase.wrap_deg(test.phase - output.phase))
    return LockedPoint(fref, test.phase, test.drift, locked, injected, core, amplitude, delay)


def solve_locking_range(f0, low, high):
    """fL of equation 2.15 from two locked points, one on each side of f0.

    Each point gives f0 - fref = fL sin(theta - offset) / (1 + K cos(theta - offset)),
    with theta its phase at the pins and offset the buffers' delay, the same
    for both. Returns (fL, psi_low, psi_high), psi the phases less that offset.
    """
    points = [low, high]
    detuning = [f0 - point.fref for point in points]
    if not detuning[0] > 0 > detuning[1]:
        raise phase.MeasurementError(
            f"reference at {low.fref:.6g} and {high.fref:.6g} Hz does not straddle f0 {f0:.6g} Hz")

    # Half the phase difference is psi for a symmetric pair, and the offset
    # that makes both points give the same fL lies where the lower point's
    # psi is in (0, pi) and the upper point's in (-pi, 0). Only the wrapped
    # difference of the two phases is used, since each carries its own turns.
    half = float(phase.wrap_deg(low.phase - high.phase)) / 2
    if not 0 < half < 90:
        raise phase.MeasurementError(f"the locked phases {low.phase:.2f} and {high.phase:.2f} deg run the wrong way")
    theta = np.radians([low.phase, low.phase - 2 * half])

    def range_of(index, offset):
        psi = theta[index] - offset
        k = points[index].ratio
        return detuning[index] * (1 + k * np.cos(psi)) / np.sin(psi)

    centre = theta[0] - np.radians(half)
    lowest = max(theta[0] - np.pi, theta[1]) + 1e-9
    highest = min(theta[0], theta[1] + np.pi) - 1e-9
    if not lowest < centre < highest:
        raise phase.MeasurementError("the locked phases leave no offset between them")
    offset = brentq(lambda o: range_of(0, o) - range_of(1, o), lowest, highest)
    fl = float(range_of(0, offset))
    psi = np.degrees([theta[0] - offset, theta[1] - offset])
    return fl, float(psi[0]), float(psi[1])


def locked_f0(point, fl, offset):
    """Where a locked point puts the tank's f0 by equation 2.15, with fL and the offset of the
    runs around f0 at the first tune.

    The locked tank swings more than the free-running one and its varactors follow the swing,
    so a reference at the free-running f0 does not find the tank at the offset. Near zero
    detuning a shift of f0 and a change of the offset give the same phase, so only the shift
    at each tune against the first can be told, and that is what the model needs.
    """
    psi = np.radians(phase.wrap_deg(point.phase - offset))
    return point.fref + fl * np.sin(psi) / (1 + point.ratio * np.cos(psi))


def range_result(free, low, high, centre=None, tunes=()):
    """RangeResult from the free-running run and the locked runs below and above f0.

    Each run is (time, waves) as read_wrdata returns them. centre is a locked run at the
    free-running f0, and tunes holds (level, free run, locked run at its free-running f0) of
    further tune levels, so that shifts holds the locked tank's f0 against the free-running
    one at the mean tune of each locked run, centre's first.
    """
    time, waves = free
    f0 = free_running_f0(time, waves["tank_p"] - waves["tank_n"])
    points = [locked_point(*run) for run in (low, high)]
    k = float(np.mean([point.ratio for point in points]))
    amplitude = float(np.mean([point.amplitude for point in points]))
    phases = (points[0].phase, points[1].phase)
    if not all(point.locked for point in points):
        return RangeResult(f0, np.nan, k, amplitude, phases, False)
    delay = float(np.mean([point.buffer_delay for point in points]))
    fl, psi_low, _ = solve_locking_range(f0, *points)
    if not fl > 0:
        raise phase.MeasurementError(f"equation 2.15 gives fL {fl:.4g} Hz")
    offset = float(phase.wrap_deg(phases[0] - psi_low))

    def shift(where, free_f0, run):
        point = locked_point(*run)
        if not point.locked:
            raise phase.MeasurementError(f"the locked run {where} did not lock at its free-running f0")
        return mean_tune(*run), free_f0 - locked_f0(point, fl, offset)

    shifts = []
    if centre is not None:
        shifts.append(shift("at the first level", f0, centre))
    for level, (time, waves), run in tunes:
        shifts.append(shift(f"at level {level}", free_running_f0(time, waves["tank_p"] - waves["tank_n"]), run))
    f0_locked = f0 - shifts[0][1] if shifts else f0
    return RangeResult(f0, fl, k, amplitude, phases, True, offset, delay, f0_locked, tuple(shifts))


def mean_tune(time, waves):
    """Tune over the lock window at the end of a run, V."""
    window = time >= time[-1] - phase.LOCK_WINDOW
    return float(np.trapezoid(waves[TUNE][window], time[window]) / (time[window][-1] - time[window][0]))


# Follower gate levels of the locked bench as fractions of vdd, the first that of the runs
# around f0. Each is a level of the core_tune bench, whose free-running run at that level the
# locked bench takes as its own.
GATES = (0.525, 0.27, 0.4, 0.68, 1.0)


def read_runs(folder, range_pin):
    """Free-running, below, above and at f0 at the first gate level, and the free and locked runs of the others."""
    folder = Path(folder)

    def read(name):
        return phase.read_wrdata(folder / name, VECTORS + OUTPUTS + (TUNE,))

    main = [read(f"free{range_pin}0"), read(f"lock{range_pin}00"), read(f"lock{range_pin}01"),
            read(f"lock{range_pin}02")]
    tunes = [(level, read(f"free{range_pin}{index}"), read(f"lock{range_pin}{index}2"))
             for index, level in enumerate(GATES) if index]
    return main, tunes


def results_from(folder):
    """{range tag: RangeResult} from the waveform files of one locked bench run."""
    results = {}
    for tag, pin in RANGES.items():
        main, tunes = read_runs(folder, pin)
        results[tag] = range_result(*main, tunes=tunes)
    return results


def with_probes(body, netlist):
    """The locked deck with its current probes found by their nets in the netlist that is
    simulated, so that an extracted core and injector, whose devices are renumbered and
    split into fingers, are probed as their schematics are."""
    injected, core = probes.tank_currents(netlist, "xinj", "xcore")
    saved = " ".join(probes.probes_of(injected) + probes.probes_of(core))
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if words[:1] == [".save"] and "[ids]" in line:
            continue
        if words[:3] == ["let", "iinj", "="]:
            line = line[:line.index("let")] + f"let iinj = {injected}"
        elif words[:3] == ["let", "iosc", "="]:
            line = line[:line.index("let")] + f"let iosc = {core}"
        lines.append(line)
    lines.append(f".save {saved}")
    return "\n".join(lines)


def measure(free=None):
    """Run the locked block bench at the bench's corner, one range a run side by side, and measure both.

    free holds the core_tune bench's free-running runs of each range ({range pin: [blocks.FreeRun]}),
    which give each gate level's free-running run and f0; the core_tune bench is run first when
    it is not given."""
    from segloc import blocks

    if free is None:
        free = dict(zip(RANGES.values(), sim.run_all([lambda pin=pin: blocks.free_runs(pin)
                                                      for pin in RANGES.values()])))
    netlist = Path(sim.setting("SIGNOFF_NETLIST")).read_text()
    circuit = sim.deck_body("benches/locked.sp")

    def one(tag, pin):
        name = f"locked_{tag}"
        folder = sim.folder(name)
        levels = blocks.levels_of(free[pin], GATES)
        for index, run in enumerate(levels):
            shutil.copyfile(run.path, folder / f"free{pin}{index}")
        sim.run(name, with_probes(circuit + blocks.locked_control(pin, levels), netlist))
        main, tunes = read_runs(folder, pin)
        return range_result(*main, tunes=tunes)

    results = sim.run_all([lambda tag=tag, pin=pin: one(tag, pin) for tag, pin in RANGES.items()])
    return dict(zip(RANGES, results))
