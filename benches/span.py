#!/usr/bin/env python3
"""The transistor lane's locked span over every code of both ranges, without the lane bench's model
and transients, for the crossed corners."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import phase, sim, span  # noqa: E402


def main():
    try:
        found = span.measure(span.dac_points())
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"span failed: {error}", file=sys.stderr)
        return 1
    for item in found.values():
        for line in item.report():
            print(line)
    sim.report_runs()
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
