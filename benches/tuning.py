#!/usr/bin/env python3
"""Tuning budgets of one corner from the DAC, core and locked block benches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import sim, standin  # noqa: E402


def main():
    try:
        figures = standin.measure()
    except sim.SimulationError as error:
        print(f"tuning failed: {error}", file=sys.stderr)
        return 1

    for tag, range_figures in figures.items():
        found, estimates = range_figures.estimates()
        print(f"f0_code0_{tag}_ghz = {range_figures.f0[0] / 1e9:.5f}")
        print(f"f0_code63_{tag}_ghz = {range_figures.f0[-1] / 1e9:.5f}")
        print(f"tune_code0_{tag}_v = {range_figures.tune[0]:.4f}")
        print(f"tune_code63_{tag}_v = {range_figures.tune[-1]:.4f}")
        print(f"cover_low_{tag}_pct = {range_figures.cover_low_pct:.4f}")
        print(f"cover_high_{tag}_pct = {range_figures.cover_high_pct:.4f}")
        print(f"k_{tag} = {range_figures.steepness:.4f}")
        print(f"step_fl_{tag} = {max(range_figures.steps) / range_figures.fl:.4f}")
        print(f"zero_code_{tag} = {found.zero_code:.3f}")
        for name, value in estimates.items():
            print(f"{name}_standin_{tag}_deg = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
