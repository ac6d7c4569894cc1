#!/usr/bin/env python3
"""Locked core and injector: locking range, Iinj/Iosc and locked swing in both ranges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import injection, phase, sim  # noqa: E402


def main():
    try:
        results = injection.measure()
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"locked failed: {error}", file=sys.stderr)
        return 1

    for tag, result in results.items():
        print(f"f0_{tag}_ghz = {result.f0 / 1e9:.5f}")
        print(f"iinj_ratio_{tag} = {result.k:.4f}")
        print(f"amp_{tag} = {result.amplitude:.4f}")
        print(f"phase_low_{tag}_deg = {result.phases[0]:.3f}")
        print(f"phase_high_{tag}_deg = {result.phases[1]:.3f}")
        if result.locked:
            print(f"fl_pct_{tag} = {result.fl_pct:.4f}")
        else:
            print(f"range {tag} did not lock on both sides of f0, so it has no locking range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
