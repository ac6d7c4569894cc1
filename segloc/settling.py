"""Settling and overshoot of the tuning DAC's output after full-scale code steps."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SettlingError(ValueError):
    pass


@dataclass
class Step:
    direction: int      # +1 for the step up, -1 for the step down
    initial: float      # volts before the edge
    final: float        # volts at the end of the segment
    settle: float       # seconds from the code edge to the last time outside the band
    overshoot: float    # beyond the final value, in the step's direction, as a fraction of the step


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SettlingError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SettlingError(f"{path} holds a value that is not a number") from error
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(header):
        raise SettlingError(f"{path} is not a table of {len(header)} columns and at least 10 rows")
    if not np.all(np.isfinite(table)):
        raise SettlingError(f"{path} holds a value that is not finite")
    return [table[:, header.index(name)] for name in names]


def crossings(time, signal, level):
    """Times where signal passes level, by linear interpolation."""
    above = signal > level
    where = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[where]) / (signal[where + 1] - signal[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def tail_mean(time, signal, end, tail):
    window = (time > end - tail) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise SettlingError(f"fewer than two points in the {tail * 1e9:.2g} ns before {end * 1e9:.4g} ns")
    return float(np.mean(signal[window])), window


def measure_step(time, signal, edge, end, initial, band, direction, tail):
    """One step from the code edge to the end of its segment."""
    final, window = tail_mean(time, signal, end, tail)
    if np.sign(final - initial) != direction:
        raise SettlingError(f"tune moved {final - initial:+.4g} V after a step {'up' if direction > 0 else 'down'}")
    segment = (time > edge) & (time <= end)
    outside = segment & (np.abs(signal - final) > band)
    if np.any(outside & window):
        raise SettlingError(f"tune is not settled within the last {tail * 1e9:.2g} ns before {end * 1e9:.4g} ns")
    settle = 0.0
    if np.any(outside):
        last = np.nonzero(outside)[0][-1]
        # Interpolate to where the signal re-enters the band.
        before, after = signal[last] - final, signal[last + 1] - final
        edge_of_band = np.sign(before) * band
        fraction = (before - edge_of_band) / (before - after) if before != after else 1.0
        settle = float(time[last] + fraction * (time[last + 1] - time[last]) - edge)
    beyond = direction * (signal[segment] - final)
    overshoot = max(0.0, float(np.max(beyond))) / abs(final - initial)
    return Step(direction, initial, final, settle, overshoot)


def full_scale(time, signal, code, codes=64, band_lsb=0.2, min_span=0.05, tail=1e-9):
    """The step up and the step down of one record, code low, high, then low again.

    code is the code pin's waveform. Its two crossings of half its swing mark the
    edges, and the band is band_lsb of the mean step between codes.
    """
    time, signal, code = (np.asarray(array, dtype=float) for array in (time, signal, code))
    if not (len(time) == len(signal) == len(code)) or len(time) < 10:
        raise SettlingError("time, signal and code must be equally long, with at least 10 points")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("time does not increase")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(code)):
        raise SettlingError("the record holds a value that is not finite")
    half = (np.min(code) + np.max(code)) / 2
    edges = crossings(time, code, half)
    if len(edges) != 2 or code[0] >= half:
        raise SettlingError(f"expected the code to step up and down once, found {len(edges)} edges")
    rise, fall = edges
    low_before, _ = tail_mean(time, signal, rise, min(tail, rise - time[0]))
    high, _ = tail_mean(time, signal, fall, tail)
    low, _ = tail_mean(time, signal, time[-1], tail)
    span = high - low
    if span < min_span:
        raise SettlingError(f"tune spans {span:+.4g} V between the codes, against at least {min_span} V upward")
    band = band_lsb * span / (codes - 1)
    up = measure_step(time, signal, rise, fall, low_before, band, +1, tail)
    down = measure_step(time, signal, fall, time[-1], high, band, -1, tail)
    return up, down


def worst(steps):
    """The longest settling time and the largest overshoot over several steps."""
    steps = list(steps)
    if not steps:
        raise SettlingError("no steps to judge")
    return max(step.settle for step in steps), max(step.overshoot for step in steps)
