"""Clock phase, lock and re-lock measurements from transient waveforms."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOCK_WINDOW = 5e-9
LOCK_DRIFT_DEG = 1.0
LOCK_SWING = 0.2  # V peak-to-peak differential, half the swing that the latch needs
TIME_TOLERANCE = 1e-15
SETTLE_DELAY = 10e-9
SETTLE_BAND_DEG = 2.0
STEP_WINDOW_DEG = 45.0


class MeasurementError(ValueError):
    pass


class WaveformError(MeasurementError):
    pass


@dataclass
class CyclePhase:
    """Per-cycle phase of the output against the reference.

    time holds the reference rising edges, period the local reference period
    and phase the unwrapped 360 * (t_ref - t_out) / T in degrees, positive
    when the output leads. The first cycle lies within half a period and the
    rest follow it without wrapping, so phases of two records compare only
    through wrapped differences. output_time is the output edge paired with
    each cycle. start and stop bound the run that the edges came from.
    swing is the output's peak-to-peak over each reference cycle that starts
    at the edge in time, or None for a record made from edges alone.
    """

    time: np.ndarray
    period: np.ndarray
    phase: np.ndarray
    output_time: np.ndarray
    reference_edges: np.ndarray
    output_edges: np.ndarray
    start: float
    stop: float
    swing: np.ndarray = None


@dataclass
class LockResult:
    locked: bool
    drift: float
    phase: float
    reference_cycles: int
    output_cycles: int
    start: float
    stop: float
    swing: float = np.nan


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale set.

    names lists the vectors in the order of the wrdata command. Returns the
    time array and a dict of one array per name.
    """
    path = Path(path)
    names = list(names)
    columns = len(names) + 1
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise WaveformError(
                    f"{path}:{number}: {len(fields)} fields, expected {columns} "
                    "(time and one column a vector, wr_singlescale set)")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: garbled line {line.strip()!r}") from None
            if not all(np.isfinite(values)):
                raise WaveformError(f"{path}:{number}: NaN or infinite value")
            rows.append(values)

    if len(rows) < 2:
        raise WaveformError(f"{path}: empty waveform file ({len(rows)} samples)")
    data = np.array(rows)
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        raise WaveformError(f"{path}: time does not increase after sample {backwards[0] + 1}")
    return time, {name: data[:, i + 1] for i, name in enumerate(names)}


def wrap_deg(angle):
    """Wrap an angle difference into (-180, 180]."""
    angle = np.asarray(angle, dtype=float)
    return angle - 360.0 * np.ceil((angle - 180.0) / 360.0)


def relative_phase(phase, zero_phase):
    """Phase less the zero-detuning phase, as a wrapped difference."""
    return wrap_deg(np.asarray(phase, dtype=float) - zero_phase)


def phase_at_code(phase, code):
    """Phase at a fractional code, interpolated across the wrap."""
    phase = np.asarray(phase, dtype=float)
    if not 0 <= code <= phase.size - 1:
        raise MeasurementError(f"code {code} outside 0 to {phase.size - 1}")
    low = min(int(np.floor(code)), phase.size - 2)
    fraction = code - low
    return float(phase[low] + fraction * wrap_deg(phase[low + 1] - phase[low]))


def rising_crossings(time, plus, minus=0.0, hysteresis=0.0):
    """Times at which plus - minus rises through zero, interpolated linearly.

    With hysteresis above zero, a crossing counts only once the signal has
    gone below -hysteresis since the last counted one.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    if signal.shape != time.shape:
        raise MeasurementError("signal and time differ in length")

    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    if hysteresis > 0 and index.size:
        kept = []
        last = -1
        for i in index:
            if np.min(signal[last + 1:i + 1]) < -hysteresis:
                kept.append(i)
                last = i
        index = np.array(kept, dtype=int)

    before = signal[index]
    after = signal[index + 1]
    fraction = -before / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_phase_from_edges(reference_edges, output_edges, start=None, stop=None):
    """Pair reference and output rising edges cycle by cycle and take their phase.

    The first reference edge after the first output edge is paired with its
    nearest output edge, and every later pair keeps that index offset. The
    sequence is therefore unwrapped by construction.
    """
    reference = np.asarray(reference_edges, dtype=float)
    output = np.asarray(output_edges, dtype=float)
    if reference.size < 2:
        raise MeasurementError(f"reference has {reference.size} rising edges, needs at least 2")
    first_edge = min(reference[0], output[0]) if output.size else reference[0]
    last_edge = max(reference[-1], output[-1]) if output.size else reference[-1]
    start = float(first_edge if start is None else start)
    stop = float(last_edge if stop is None else stop)

    empty = np.empty(0)
    first = int(np.searchsorted(reference, output[0])) if output.size else reference.size
    if first >= reference.size:
        return CyclePhase(empty, empty, empty, empty, reference, output, start, stop)
    after = int(np.searchsorted(output, reference[first]))
    nearest = after
    if after == output.size or (after > 0 and
                                reference[first] - output[after - 1] <= output[after] - reference[first]):
        nearest = after - 1

    # Pairing by index, not by nearest edge each cycle, because a nearest
    # pair that changes while the output is off frequency moves the phase by
    # 360 * (T - Tout) / T, a few degrees during a re-lock.
    count = min(reference.size - first, output.size - nearest)
    times = reference[first:first + count]
    paired = output[nearest:nearest + count]
    period = np.gradient(reference)[first:first + count]
    phase = 360.0 * (times - paired) / period
    return CyclePhase(times, period, phase, paired, reference, output, start, stop)


def cycle_phase(time, reference, output, hysteresis=0.0):
    """Per-cycle phase of output against reference, both differential (p - n),
    with the output's peak-to-peak over each reference cycle."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    record = cycle_phase_from_edges(
        rising_crossings(time, reference, hysteresis=hysteresis),
        rising_crossings(time, output, hysteresis=hysteresis),
        start=time[0], stop=time[-1])

    edges = record.reference_edges
    swing = np.full(edges.size, np.nan)
    bounds = np.searchsorted(time, edges)
    for i in range(edges.size - 1):
        cycle = output[bounds[i]:bounds[i + 1] + 1]
        if cycle.size:
            swing[i] = np.ptp(cycle)
    record.swing = swing
    return record


def window_phase(record, start, stop):
    """Mean of the unwrapped per-cycle phase over start <= t <= stop."""
    inside = (record.time >= start) & (record.time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no cycle between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(record.phase[inside]))


def lock_test(record, stop=None, window=LOCK_WINDOW, tolerance=LOCK_DRIFT_DEG, min_swing=LOCK_SWING):
    """Lock test over the window that ends at stop (the end of the run by default).

    The window's cycles are its reference edges. A run is locked when each of them has exactly
    one output edge within half a period of where the window's mean phase puts it, the
    unwrapped phase of exactly those cycles moves by less than tolerance from its lowest to its
    highest value, and the output swings at least min_swing (peak-to-peak) in every cycle of the
    window. min_swing=None leaves the swing out, for records made from edges alone. A window
    that starts before the run or ends after it raises.
    """
    stop = record.stop if stop is None else float(stop)
    if not np.isfinite(stop):
        raise MeasurementError(f"lock window ends at {stop}")
    start = stop - window
    if start < record.start - TIME_TOLERANCE:
        raise MeasurementError(
            f"run from {record.start:.4g} s to {stop:.4g} s is shorter than the "
            f"{window:.4g} s lock window")
    if stop > record.stop + TIME_TOLERANCE:
        raise MeasurementError(f"lock window ends at {stop:.6g} s, past the run's end at {record.stop:.6g} s")

    edges = record.reference_edges
    inside = np.flatnonzero((edges >= start) & (edges <= stop))
    if inside.size < 2:
        raise MeasurementError(f"reference has {inside.size} rising edges in the lock window")

    swing = np.nan
    if min_swing is not None:
        if record.swing is None:
            raise MeasurementError("the record holds no output swing to test")
        swing = float(np.min(record.swing[inside[:-1]]))

    # Each reference edge gets the half-period bin around where the window's mean phase puts
    # its output edge. The bins come from the wrapped mean, not from the record's pairing,
    # because an output edge lost or gained before the window moves the pairing by a whole
    # cycle, which the window's own phases cannot show.
    paired = np.flatnonzero((record.time >= edges[inside[0]]) & (record.time <= edges[inside[-1]]))
    centre = 0.0
    if paired.size:
        centre = float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(record.phase[paired]))))))
    period = np.gradient(edges)[inside]
    expected = edges[inside] - centre / 360.0 * period
    bounds = np.concatenate(([expected[0] - period[0] / 2], (expected[1:] + expected[:-1]) / 2,
                             [expected[-1] + period[-1] / 2]))

    # A lagging output's edge for the last reference edge can lie past the data (and a leading
    # one's for the first before it), so an edge whose bin leaves the data is left out.
    within = (bounds[:-1] >= record.start - TIME_TOLERANCE) & (bounds[1:] <= record.stop + TIME_TOLERANCE)
    kept = np.flatnonzero(within)
    if kept.size < 2:
        raise MeasurementError("the lock window holds fewer than two whole output cycles")
    low, high = kept[0], kept[-1]
    output = record.output_edges
    counts = np.diff(np.searchsorted(output, bounds[low:high + 2]))
    reference_cycles = int(kept.size - 1)
    output_cycles = int(max(np.sum(counts) - 1, 0))

    if np.all(counts == 1):
        found = output[np.searchsorted(output, bounds[low:high + 1])]
        cycles = inside[low:high + 1]
        phase = 360.0 * (edges[cycles] - found) / period[low:high + 1]
        # in the record's own turns, where it pairs these cycles
        _, mine, theirs = np.intersect1d(edges[cycles], record.time, return_indices=True)
        if mine.size:
            phase = phase + 360.0 * np.round(np.mean(record.phase[theirs] - phase[mine]) / 360.0)
        drift = float(np.max(phase) - np.min(phase))
        mean = float(np.mean(phase))
        locked = drift < tolerance
    else:
        drift = float(np.ptp(record.phase[paired])) if paired.size else np.nan
        mean = float(np.mean(record.phase[paired])) if paired.size else np.nan
        locked = False
    if min_swing is not None:
        locked = locked and bool(np.isfinite(swing)) and swing >= min_swing
    return LockResult(bool(locked), drift, mean, reference_cycles, output_cycles, start, stop, swing)


def _per_code(phase, locked=None):
    """Phase and lock flag of every code, checked: one finite phase and one flag a code."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size == 0:
        raise MeasurementError(f"phases of shape {phase.shape}, expected one a code")
    bad = np.flatnonzero(~np.isfinite(phase))
    if bad.size:
        raise MeasurementError(f"phase of code {bad[0]} is {phase[bad[0]]}")
    if locked is None:
        return phase, np.ones(phase.size, dtype=bool)
    flags = np.asarray(locked)
    if flags.shape != phase.shape:
        raise MeasurementError(f"{phase.size} phases against {flags.size} lock flags")
    if flags.dtype != bool and not np.all(np.isin(flags, (0, 1))):
        raise MeasurementError("lock flags other than 0 and 1")
    return phase, flags.astype(bool)


def _locked_run(locked, zero_code):
    locked = np.asarray(locked, dtype=bool)
    if not np.isfinite(zero_code) or not 0 <= zero_code <= locked.size - 1:
        raise MeasurementError(f"zero-detuning code {zero_code} outside 0 to {locked.size - 1}")
    centre = int(round(zero_code))
    if not locked[centre]:
        return None
    low = centre
    while low > 0 and locked[low - 1]:
        low -= 1
    high = centre
    while high < locked.size - 1 and locked[high + 1]:
        high += 1
    return low, high


def span(phase, locked, zero_code):
    """Phase from the lowest to the highest code of the locked run around zero detuning.

    phase is per code and relative to the zero-detuning phase. The result is
    signed, positive when phase rises with code, and 0 when the code nearest
    zero detuning is not locked.
    """
    phase, locked = _per_code(phase, locked)
    run = _locked_run(locked, zero_code)
    if run is None:
        return 0.0
    low, high = run
    return float(phase[high] - phase[low])


def longest_locked_run(locked):
    """(lowest, highest) code of the longest run of locked codes, the lower run of two of the
    same length, or None when no code is locked."""
    locked = np.asarray(locked, dtype=bool)
    best, start = None, None
    for code, flag in enumerate(np.append(locked, False)):
        if flag and start is None:
            start = code
        elif not flag and start is not None:
            if best is None or code - 1 - start > best[1] - best[0]:
                best = (start, code - 1)
            start = None
    return best


def run_span(phase, locked):
    """Phase from the lowest to the highest code of the longest locked run, deg, and that run.

    phase is per code against any common reference and may wrap, since it is unwrapped along
    the run; the span is positive when phase rises with code. No locked code gives 0 and None.
    """
    phase, locked = _per_code(np.where(locked, phase, 0.0), locked)
    run = longest_locked_run(locked)
    if run is None:
        return 0.0, None
    low, high = run
    steps = wrap_deg(np.diff(phase[low:high + 1]))
    return float(np.sum(steps)), run


def run_beyond(run, other):
    """Codes by which a run of codes (lowest, highest) reaches past another at either end, 0 when
    it lies within it or is None. other must be a run."""
    if other is None:
        raise MeasurementError("no run to hold the other against")
    if run is None:
        return 0
    return max(other[0] - run[0], run[1] - other[1], 0)


def locked_run(locked, zero_code):
    """(lowest, highest) code of the locked run around zero detuning, None when the code nearest
    it is not locked."""
    locked = np.asarray(locked)
    return _locked_run(_per_code(np.zeros(locked.size), locked)[1], zero_code)


def untried_codes(stepped, fresh, end, outward, slip_deg):
    """Codes to run from fresh starts beyond one end of a locked run: the first code past end
    (going by outward, +1 or -1), and after it the codes that stepped in without slipping a
    cycle but drifted slip_deg or less, up to the first code already run fresh.

    stepped holds a LockResult for every code of a stepped pass, fresh those of fresh starts,
    which stand in for the stepped ones.
    """
    found = []
    code = end + outward
    while 0 <= code < len(stepped) and code not in fresh and not stepped[code].locked:
        result = stepped[code]
        settling = result.output_cycles == result.reference_cycles and result.drift <= slip_deg
        if found and not settling:
            break
        found.append(code)
        code += outward
    return found


def largest_step(phase, locked=None, window=STEP_WINDOW_DEG):
    """Largest phase step between adjacent codes of which either is locked
    and within window degrees of zero detuning.

    phase is per code and relative to the zero-detuning phase. A pair whose
    other code is unlocked gives an infinite step. No locked code within the
    window raises, since there is then no step to judge.
    """
    phase, locked = _per_code(phase, locked)
    central = locked & (np.abs(wrap_deg(phase)) <= window)
    if not np.any(central):
        raise MeasurementError(f"no locked code within {window:g} deg of zero detuning")

    worst = 0.0
    for i in range(phase.size - 1):
        if not (central[i] or central[i + 1]):
            continue
        if not (locked[i] and locked[i + 1]):
            return np.inf
        worst = max(worst, float(abs(wrap_deg(phase[i + 1] - phase[i]))))
    return worst


def nearest_code(phase, target, locked=None):
    """Code whose phase is nearest target, among the locked codes if flags are given."""
    phase, locked = _per_code(phase, locked)
    if not np.isfinite(target):
        raise MeasurementError(f"target phase {target} is not a number")
    distance = np.where(locked, np.abs(wrap_deg(phase - target)), np.inf)
    if not np.any(np.isfinite(distance)):
        raise MeasurementError("no locked code to choose from")
    return int(np.argmin(distance))


def relock_time(record, edge, stop=None, final=None, settle=SETTLE_DELAY, window=LOCK_WINDOW,
                band=SETTLE_BAND_DEG, min_swing=LOCK_SWING):
    """Time from the code edge to the last cycle outside band degrees of the final phase.

    Only cycles from edge to stop count (stop is the next code edge, or the end of the run by
    default), and the run must pass the lock test over the window that ends at stop. Without
    final, the final phase is that window's mean, so the window must start at least settle
    after the edge. With final (from a settled run), the last cycle must also lie within band
    of it. Any failure raises MeasurementError.
    """
    stop = record.stop if stop is None else float(stop)
    if not (np.isfinite(edge) and np.isfinite(stop)):
        raise MeasurementError(f"code edge {edge} or segment end {stop} is not a time")
    if final is not None and not np.isfinite(final):
        raise MeasurementError(f"final phase {final} is not a number")
    needed = window if final is not None else settle + window
    if stop - edge < needed - TIME_TOLERANCE:
        raise MeasurementError(
            f"segment ends {stop - edge:.4g} s after the edge, needs "
            f"{needed:.4g} s for {'a settled' if final is None else 'its'} lock window")

    result = lock_test(record, stop=stop, window=window, min_swing=min_swing)
    if not result.locked:
        raise MeasurementError(
            f"no lock at the segment's end ({result.drift:.3g} deg drift, "
            f"{result.reference_cycles} reference and {result.output_cycles} output cycles, "
            f"{result.swing:.3g} V swing)")
    if final is None:
        final = result.phase

    segment = (record.time >= edge) & (record.time <= stop)
    if not np.any(segment):
        raise MeasurementError("no cycle after the code edge")
    times = record.time[segment]
    deviation = np.abs(wrap_deg(record.phase[segment] - final))
    if deviation[-1] > band:
        raise MeasurementError(
            f"segment ends {deviation[-1]:.3g} deg from the final phase {final:.4g} deg")

    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return 0.0
    return float(times[outside[-1]] - edge)


def fundamental(time, signal, frequency, start, stop):
    """Complex amplitude of signal at frequency over start <= t <= stop, a whole number of periods.

    The window is cut to the whole periods that fit in it, and the samples
    are integrated with the trapezoidal rule, so uneven time steps are fine.
    A sine of amplitude A and phase p gives A exp(j p) in the sense of
    A cos(w t + p).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("signal and time differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN or infinite value in the waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasurementError(f"window {start} to {stop} s is not a time span")
    if not frequency > 0:
        raise MeasurementError(f"frequency {frequency} is not positive")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasurementError(f"window of {stop - start:.4g} s holds no whole period at {frequency:.4g} Hz")
    if start < time[0] or start + periods / frequency > time[-1] + TIME_TOLERANCE:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s runs outside the waveform")
    end = start + periods / frequency
    grid = np.linspace(start, end, 64 * periods + 1)
    values = np.interp(grid, time, signal) * np.exp(-2j * np.pi * frequency * grid)
    return complex(2 * np.trapezoid(values, grid) / (end - start))
