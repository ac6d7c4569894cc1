#!/usr/bin/env python3
"""Whole lane on transistors, locked at the stand-in's 0, +30, +60 and -60 deg codes, with the
tuning and locking budgets of its own block benches."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import phase, sim, standin  # noqa: E402

# The lane starts at the 0 deg code from its operating point, so that its first lock does not
# wait on the DAC, and the reference alone starts the tank. An initial condition on the tank
# kicked tune and the follower's gate through the varactors' charge, which then settled with
# a 2 ns time constant at ss_cold. The +30 deg segment holds the re-lock step and a settled
# window 10 ns after it, and the last segment follows the longest code step.
TARGETS = (0.0, 30.0, 60.0, -60.0)
SEGMENTS = (10e-9, 15e-9, 9e-9, 10e-9)
ZERO = TARGETS.index(0.0)
STEPPED = TARGETS.index(30.0)
EDGE = 50e-12
STEP = 1e-12
REFERENCE_AMPLITUDE = 0.3  # per side, open circuit: 600 mV peak-to-peak differential at the pins


def code_sources(codes):
    """One PWL source a code pin, stepping through the codes with 50 ps edges."""
    lines = []
    for bit in range(6):
        points, start = [], 0.0
        for code, length in zip(codes, SEGMENTS):
            level = f"{{vdd*{(code >> bit) & 1}}}"
            if points:
                points.append(f"{start + 1e-12:.6g} {points[-1].split()[1]}")
                points.append(f"{start + EDGE:.6g} {level}")
            else:
                points.append(f"0 {level}")
            start += length
        points.append(f"{start:.6g} {points[-1].split()[1]}")
        lines.append(f"vcode{bit} code_src{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rcode{bit} code_src{bit} code{bit} 1k")
    return "\n".join(lines)


def deck(range_pin, fref, codes, data, step):
    stop = sum(SEGMENTS)
    return f"""
.include {sim.ROOT / 'cells/segloc_lane.spice'}
.option method=trap
vdd vdd 0 {{vdd}}
iref vdd iref 100u

* forwarded clock, 100 ohm differential source, 20 ps edges
{sim.reference(fref, REFERENCE_AMPLITUDE)}

{code_sources(codes)}
vrange range_src 0 {{vdd*{range_pin}}}
rrange range_src range 1k

xlane vdd 0 refp refn outp outn code5 code4 code3 code2 code1 code0 range iref segloc_lane
clatch_p outp 0 30f
clatch_n outn 0 30f

.control
save v(refp) v(refn) v(outp) v(outn) i(vdd)
tran {step:.4g} {stop:.6g} 0 {step:.4g}
let reference = v(refp) - v(refn)
let output = v(outp) - v(outn)
let supply = -i(vdd)
set wr_singlescale
wrdata {data} reference output supply
.endc
"""


def run_range(tag, figures, step):
    found = figures.phases()
    codes = [found.codes[target] for target in TARGETS]
    if None in codes:
        raise sim.SimulationError(f"{tag}: the stand-in locks no code, so it places no code")
    name = f"lane_{tag}"
    data = sim.folder(name) / f"{name}.txt"
    # A finer step takes proportionally longer, so its limit grows with it.
    sim.run(name, deck(figures.range_pin, figures.fref, codes, data, step), minutes=40 * STEP / step)
    time, waves = phase.read_wrdata(data, ["reference", "output", "supply"])
    record = phase.cycle_phase(time, waves["reference"], waves["output"])

    edges = np.cumsum((0.0,) + SEGMENTS)
    results = {}
    for target, stop in zip(TARGETS, edges[1:]):
        results[target] = phase.lock_test(record, stop=stop)

    window = (time >= edges[ZERO + 1] - phase.LOCK_WINDOW) & (time <= edges[ZERO + 1])
    swing = float(np.ptp(waves["output"][window]) * 1e3)
    vdd = float(sim.setting("SIGNOFF_VDD"))
    power = float(np.trapezoid(waves["supply"][window], time[window]) / (time[window][-1] - time[window][0]) * vdd * 1e3)
    try:
        relock = phase.relock_time(record, edges[STEPPED], stop=edges[STEPPED + 1]) * 1e9
    except phase.MeasurementError as error:
        print(f"{tag}: no re-lock time: {error}")
        relock = np.nan
    return codes, found, results, swing, power, relock


def print_budgets(figures):
    """Tuning and locking budgets of each range from the block benches."""
    for tag, range_figures in figures.items():
        found, estimates = range_figures.estimates()
        print(f"f0_code0_{tag}_ghz = {range_figures.f0[0] / 1e9:.5f}")
        print(f"f0_code63_{tag}_ghz = {range_figures.f0[-1] / 1e9:.5f}")
        print(f"tune_code0_{tag}_v = {range_figures.tune[0]:.4f}")
        print(f"tune_code63_{tag}_v = {range_figures.tune[-1]:.4f}")
        print(f"fl_pct_{tag} = {range_figures.fl / range_figures.fref * 100:.4f}")
        print(f"iinj_ratio_{tag} = {range_figures.injection_ratio:.4f}")
        print(f"cover_low_{tag}_pct = {range_figures.cover_low_pct:.4f}")
        print(f"cover_high_{tag}_pct = {range_figures.cover_high_pct:.4f}")
        print(f"k_{tag} = {range_figures.steepness:.4f}")
        print(f"step_fl_{tag} = {max(range_figures.steps) / range_figures.fl:.4f}")
        print(f"zero_code_{tag} = {found.zero_code:.3f}")
        for name, value in estimates.items():
            print(f"{name}_standin_{tag}_deg = {value:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, default=STEP, help="largest time step of the lane transients, s")
    step = parser.parse_args().step

    try:
        figures = standin.measure()
        print_budgets(figures)
        tags = list(figures)
        runs = sim.run_all([lambda tag=tag: run_range(tag, figures[tag], step) for tag in tags])
        outcome = dict(zip(tags, runs))
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1

    locked_zero = 0
    errors = []
    for tag, (codes, found, results, swing, power, relock) in outcome.items():
        locked_zero += results[0.0].locked
        for target, code in zip(TARGETS, codes):
            result = results[target]
            name = {-60.0: "m60", 0.0: "0", 30.0: "p30", 60.0: "p60"}[target]
            print(f"code_{name}_{tag} = {code}")
            print(f"phase_{name}_{tag}_deg = {phase.wrap_deg(result.phase):.3f}")
            print(f"drift_{name}_{tag}_deg = {result.drift:.3f}")
            print(f"locked_{name}_{tag} = {int(result.locked)}")
            if target != 0.0:
                # An unlocked code has no phase to compare, so its error stays unknown.
                lane = phase.wrap_deg(result.phase - results[0.0].phase)
                estimate = found.phase[code] - found.phase[codes[ZERO]]
                locked = result.locked and results[0.0].locked
                errors.append(abs(phase.wrap_deg(lane - estimate)) if locked else np.nan)
        print(f"swing_{tag}_mvppd = {swing:.1f}")
        print(f"power_{tag}_mw = {power:.3f}")
        print(f"relock_{tag}_ns = {relock:.3f}")

    codes, found, results, _, _, _ = outcome["10g5"]
    print(f"locked_zero = {locked_zero}")
    print(f"swing_mvppd = {min(item[3] for item in outcome.values()):.1f}")
    print(f"power_mw = {max(item[4] for item in outcome.values()):.3f}")
    print(f"locked_pm60_est = {int(results[-60.0].locked) + int(results[60.0].locked)}")
    apart = phase.wrap_deg(results[60.0].phase - results[-60.0].phase)
    print(f"apart_pm60_est_deg = {apart:.3f}")
    relocks = [item[5] for item in outcome.values()]
    print(f"relock_est_ns = {max(relocks) if all(np.isfinite(relocks)) else float('nan'):.3f}")
    print(f"standin_error_est_deg = {max(errors) if all(np.isfinite(errors)) else float('nan'):.3f}")
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
