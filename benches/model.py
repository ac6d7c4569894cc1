#!/usr/bin/env python3
"""The Verilog-A model fitted to this corner's block benches, and every code of both ranges through it."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import blocks, model, phase, sim  # noqa: E402


def write_table(path, figures, sweeps):
    """Phase against code of both ranges, for the datasheet."""
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["range", "code", "tune_v", "f0_ghz", "phase_deg", "locked", "drift_deg"])
        for tag, found in sweeps.items():
            for code in range(len(found.f0)):
                writer.writerow([tag, code, f"{figures[tag].tune[code]:.4f}", f"{found.f0[code] / 1e9:.5f}",
                                 f"{found.relative[code]:.2f}" if found.locked[code] else "",
                                 int(found.locked[code]), f"{found.drift[code]:.3f}"])


def print_fit(tag, fit):
    """The fit's errors against the locked bench and its parameters."""
    parameters = fit.parameters
    print(f"fit_iterations_{tag} = {fit.iterations}")
    print(f"model_f0_error_fl_{tag} = {fit.f0_error_fl:.5f}")
    print(f"model_fl_error_pct_{tag} = {fit.fl_error_pct:.4f}")
    print(f"model_k_error_pct_{tag} = {fit.k_error_pct:.4f}")
    print(f"model_offset_error_deg_{tag} = {fit.offset_error_deg:.3f}")
    print(f"model_q_{tag} = {parameters.r / (2 * np.pi * fit.target.f0 * model.COIL):.3f}")
    print(f"model_k_{tag} = {fit.found.k:.4f}")
    print(f"model_offset_{tag}_deg = {fit.found.offset:.2f}")


def fit_and_sweep(figures):
    """The range's fit and sweep, or the FitError of a fit that ended outside its tolerances."""
    try:
        return model.fit_and_sweep(figures)
    except model.FitError as error:
        return error


def main():
    try:
        figures = blocks.measure()
        tags = list(figures)
        results = sim.run_all([lambda tag=tag: fit_and_sweep(figures[tag]) for tag in tags])
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    sweeps, failed = {}, []
    for tag, result in zip(tags, results):
        if isinstance(result, model.FitError):
            # the figures of a fit that missed, then why no sweep was made from it
            print_fit(tag, result.fit)
            print(f"model failed: {result}", file=sys.stderr)
            failed.append(tag)
            continue
        fit, found = result
        sweeps[tag] = found
        print_fit(tag, fit)
        print(f"buffer_phase_{tag}_deg = {figures[tag].buffer_phase:.2f}")
        for tune, shift in figures[tag].locked.shifts:
            print(f"locked_shift_{tag}_{int(round(tune * 100)):02d}_mhz = {shift / 1e6:.2f}")
        print(f"zero_code_{tag} = {found.zero_code:.3f}")
        print(f"locked_codes_{tag} = {int(np.count_nonzero(found.locked))}")
        for target, code in found.codes.items():
            name = {-60.0: "m60", 0.0: "0", 30.0: "p30", 60.0: "p60"}[target]
            print(f"code_{name}_{tag} = {code}")
        print(f"span_{tag}_deg = {found.span:.3f}")
        try:
            print(f"step_{tag}_deg = {found.step:.3f}")
        except phase.MeasurementError as error:
            # no step to judge: the figure is left out, which fails its row
            print(f"{tag}: no step: {error}")
        for code in range(len(found.f0)):
            shown = f"{found.relative[code]:8.2f}" if found.locked[code] else "     off"
            print(f"model {tag} code {code:2d} f0 {found.f0[code] / 1e9:.4f} GHz phase {shown} deg "
                  f"drift {found.drift[code]:.3f}")

    sim.report_runs()
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    if failed:
        return 1
    write_table(sim.folder() / "model_phases.csv", figures, sweeps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
