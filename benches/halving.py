#!/usr/bin/env python3
"""Time-step halving of the lane's stepped run at the model's codes and of the block benches' free-running f0,
typical corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lane  # noqa: E402
from segloc import blocks, model, phase, sim  # noqa: E402

TAG = "10g5"
PHASE_LIMIT_DEG = 0.5
F0_LIMIT_FL = 0.02


def phases(run):
    """{target: (phase at the pins, locked)} of the lane's stepped run."""
    return {target: (result.phase, result.locked) for target, result in run.results.items()}


def main():
    try:
        figures = blocks.measure()
        range_figures = figures[TAG]
        _, sweep = model.fit_and_sweep(range_figures)
        codes = lane.model_codes(TAG, sweep)
        coarse, fine = sim.run_all([
            lambda: lane.LaneRun(f"lane_{TAG}_stepped", range_figures, codes, lane.STEPPED, lane.STEP),
            lambda: lane.LaneRun(f"lane_{TAG}_stepped_half", range_figures, codes, lane.STEPPED, lane.STEP / 2)])
        f0_coarse, f0_fine = sim.run_all([lambda: blocks.core_f0(), lambda: blocks.core_f0(step_scale=0.5)])
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"halving failed: {error}", file=sys.stderr)
        return 1

    # An unlocked code has no locked phase to compare, so it is printed and fails the run.
    worst, unlocked = 0.0, []
    first, second = phases(coarse), phases(fine)
    for target in first:
        (a, locked_a), (b, locked_b) = first[target], second[target]
        print(f"lane_{int(target):+d}_deg_at_{lane.STEP * 1e12:g}ps = {a:.3f}")
        print(f"lane_{int(target):+d}_deg_at_{lane.STEP * 0.5e12:g}ps = {b:.3f}")
        if locked_a and locked_b:
            worst = max(worst, abs(phase.wrap_deg(b - a)))
        else:
            unlocked.append(target)
    print(f"lane_phase_moved_deg = {worst:.3f}")
    print(f"lane_phase_within_limit = {int(worst < PHASE_LIMIT_DEG and not unlocked)}")

    worst = 0.0
    for pin, tag in ((1, "8g5"), (0, "10g5")):
        tune, coarse_f0 = f0_coarse[pin]
        _, fine_f0 = f0_fine[pin]
        moved = np.max(np.abs(fine_f0 - coarse_f0)) / figures[tag].fl
        worst = max(worst, moved)
        print(f"core_f0_moved_{tag}_fl = {moved:.4f}")
    print(f"core_f0_within_limit = {int(worst < F0_LIMIT_FL)}")
    if unlocked:
        print(f"halving failed: the lane is not locked at the {', '.join(f'{t:+.0f}' for t in unlocked)} deg "
              "code in one of its runs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
