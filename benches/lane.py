#!/usr/bin/env python3
"""Whole lane on transistors at the model's -60, 0, +30 and +60 deg codes, its locked span over
every code, and the tuning and locking budgets of its own block benches."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import blocks, model, phase, sim, span  # noqa: E402

# Three transients a range, each started at its first code from its operating point, the
# reference alone starting the tank. An initial condition on the tank kicked tune and the
# follower's gate through the varactors' charge, which then settled with a 2 ns time
# constant at ss_cold. The stepped run holds the re-lock step from the 0 to the +30 deg
# code; the settled run starts at the +30 deg code, so its first window is the re-lock's
# final phase, and then steps up to +60 deg; the -60 deg code has a run of its own, because
# the follower's sink settles a long step down with a 2 ns time constant at ss_hot.
STEPPED = ((0.0, 10e-9), (30.0, 15e-9))
SETTLED = ((30.0, 10e-9), (60.0, 11e-9))
LOW = ((-60.0, 10e-9),)
TARGETS = (-60.0, 0.0, 30.0, 60.0)
NAMES = {-60.0: "m60", 0.0: "0", 30.0: "p30", 60.0: "p60"}
EDGE = 50e-12
STEP = 1e-12


def code_sources(codes, segments):
    """One PWL source a code pin, stepping through the codes with 50 ps edges."""
    lines = []
    for bit in range(6):
        points, start = [], 0.0
        for code, length in zip(codes, segments):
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


def deck(range_pin, fref, codes, segments, data, step):
    stop = sum(segments)
    return f"""
.include {sim.ROOT / 'cells/segloc_lane.spice'}
.option method=trap klu
vdd vdd 0 {{vdd}}
iref vdd iref 100u

* forwarded clock, 100 ohm differential source, 20 ps edges
{sim.reference(fref, sim.REFERENCE_AMPLITUDE)}

{code_sources(codes, segments)}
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


class LaneRun:
    """One transient of the lane through a plan of (target, segment length) pairs."""

    def __init__(self, name, figures, codes, plan, step):
        self.plan = plan
        self.edges = np.cumsum((0.0,) + tuple(length for _, length in plan))
        data = sim.folder(name) / f"{name}.txt"
        segments = [length for _, length in plan]
        body = deck(figures.range_pin, figures.fref, [codes[target] for target, _ in plan], segments, data, step)
        # A limit of CPU time, about five times the longest run's on a quiet machine (6.3 CPU
        # minutes, the 10.5 GHz range's stepped run at ff_hot) and under four times its 8.0 on a
        # loaded sign-off machine; a finer step takes proportionally longer, so the limit grows
        # with it.
        sim.run(name, body, minutes=30 * STEP / step)
        self.time, self.waves = phase.read_wrdata(data, ["reference", "output", "supply"])
        self.record = phase.cycle_phase(self.time, self.waves["reference"], self.waves["output"])
        self.results = {target: phase.lock_test(self.record, stop=stop)
                        for (target, _), stop in zip(plan, self.edges[1:])}

    def window(self, target):
        """The lock window of the target's segment."""
        stop = self.edges[1 + [code for code, _ in self.plan].index(target)]
        return (self.time >= stop - phase.LOCK_WINDOW) & (self.time <= stop)


def model_codes(tag, sweep):
    """{target: the model's code} of one range."""
    codes = {target: sweep.codes.get(target) for target in TARGETS}
    if None in codes.values():
        raise sim.SimulationError(f"{tag}: the model locks no code, so it places no code")
    return codes


def run_range(tag, figures, sweep, step):
    """The stepped, settled and low runs of one range at the model's codes."""
    codes = model_codes(tag, sweep)
    return sim.run_all([lambda: LaneRun(f"lane_{tag}_stepped", figures, codes, STEPPED, step),
                        lambda: LaneRun(f"lane_{tag}_settled", figures, codes, SETTLED, step),
                        lambda: LaneRun(f"lane_{tag}_low", figures, codes, LOW, step)], workers=3)


def relock(tag, stepped, settled):
    """Re-lock time of the 0 to +30 deg step against the settled run's +30 deg phase, NaN when
    either run is not locked at the end of its +30 deg segment or the stepped run does not end
    within 2 deg of the final phase."""
    final = settled.results[30.0]
    if not final.locked:
        print(f"{tag}: no re-lock time: the settled run is not locked at the +30 deg code")
        return np.nan
    end = stepped.results[30.0]
    if not end.locked:
        print(f"{tag}: no re-lock time: the stepped run is not locked at the end of its +30 deg segment "
              f"({end.drift:.3g} deg drift, {end.reference_cycles} reference and {end.output_cycles} "
              f"output cycles, {end.swing * 1e3:.0f} mV swing)")
        return np.nan
    try:
        return phase.relock_time(stepped.record, stepped.edges[1], stop=stepped.edges[2], final=final.phase) * 1e9
    except phase.MeasurementError as error:
        print(f"{tag}: no re-lock time: {error}")
        return np.nan


def print_budgets(figures):
    """Tuning and locking budgets of each range from the block benches."""
    for tag, range_figures in figures.items():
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
        print(f"buffer_phase_{tag}_deg = {range_figures.buffer_phase:.3f}")
        for tune, shift in range_figures.locked.shifts:
            print(f"locked_shift_{tag}_{int(round(tune * 100)):02d}_mhz = {shift / 1e6:.2f}")


def print_model(tag, fit, sweep):
    print(f"model_f0_error_fl_{tag} = {fit.f0_error_fl:.5f}")
    print(f"model_fl_error_pct_{tag} = {fit.fl_error_pct:.4f}")
    print(f"zero_code_{tag} = {sweep.zero_code:.3f}")
    for code in range(len(sweep.f0)):
        shown = f"{sweep.relative[code]:8.2f}" if sweep.locked[code] else "     off"
        print(f"model {tag} code {code:2d} phase {shown} deg")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, default=STEP, help="largest time step of the lane transients, s")
    step = parser.parse_args().step

    try:
        figures, points = sim.run_all([blocks.measure, span.dac_points])
        print_budgets(figures)
        tags = list(figures)
        models = dict(zip(tags, sim.run_all([lambda tag=tag: model.fit_and_sweep(figures[tag]) for tag in tags])))
        for tag, (fit, sweep) in models.items():
            print_model(tag, fit, sweep)
        print(f"block benches, fits and sweeps: {sim.run_minutes():.2f} CPU minutes; the lane transients and the "
              "span runs follow", flush=True)
        runs, spans = sim.run_all([
            lambda: sim.run_all([lambda tag=tag: run_range(tag, figures[tag], models[tag][1], step) for tag in tags]),
            lambda: span.measure(points)])
        outcome = dict(zip(tags, runs))
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1

    # How far the model's locked run reaches past the lane's. Where it does, the model's span can
    # pass a lane that misses.
    for tag, found in spans.items():
        for line in found.report():
            print(line)
        sweep = models[tag][1]
        model_run = phase.locked_run(sweep.locked, sweep.zero_nearest)
        lane_run = found.figures()[2]
        print(f"model_low_code_{tag} = {model_run[0] if model_run else -1}")
        print(f"model_high_code_{tag} = {model_run[1] if model_run else -1}")
        print(f"model_beyond_lane_{tag}_codes = {phase.run_beyond(model_run, lane_run)}")

    locked_zero, errors, relocks, swings, powers = 0, [], [], [], []
    for tag, (stepped, settled, low) in outcome.items():
        fit, sweep = models[tag]
        results = {0.0: stepped.results[0.0], 30.0: settled.results[30.0],
                   60.0: settled.results[60.0], -60.0: low.results[-60.0]}
        locked_zero += results[0.0].locked
        for target in TARGETS:
            result, code, name = results[target], sweep.codes[target], NAMES[target]
            print(f"code_{name}_{tag} = {code}")
            print(f"phase_{name}_{tag}_deg = {phase.wrap_deg(result.phase):.3f}")
            print(f"drift_{name}_{tag}_deg = {result.drift:.3f}")
            print(f"locked_{name}_{tag} = {int(result.locked)}")
            if target == 30.0:
                continue
            # the model's phase at the pins adds the output buffer's at this corner
            expected = sweep.absolute[code] - figures[tag].buffer_phase
            error = abs(phase.wrap_deg(result.phase - expected)) if result.locked else np.nan
            print(f"model_phase_{name}_{tag}_deg = {phase.wrap_deg(expected):.3f}")
            print(f"model_error_{name}_{tag}_deg = {error:.3f}")
            errors.append(error)
        print(f"stepped_p30_{tag}_deg = {phase.wrap_deg(stepped.results[30.0].phase):.3f}")

        window = stepped.window(0.0)
        time, supply = stepped.time[window], stepped.waves["supply"][window]
        swings.append(float(np.ptp(stepped.waves["output"][window]) * 1e3))
        vdd = float(sim.setting("SIGNOFF_VDD"))
        powers.append(float(np.trapezoid(supply, time) / (time[-1] - time[0]) * vdd * 1e3))
        relocks.append(relock(tag, stepped, settled))
        print(f"swing_{tag}_mvppd = {swings[-1]:.1f}")
        print(f"power_{tag}_mw = {powers[-1]:.3f}")
        print(f"relock_{tag}_ns = {relocks[-1]:.3f}")

    _, settled, low = outcome["10g5"]
    print(f"locked_zero = {locked_zero}")
    print(f"swing_mvppd = {min(swings):.1f}")
    print(f"power_mw = {max(powers):.3f}")
    print(f"locked_pm60 = {int(low.results[-60.0].locked) + int(settled.results[60.0].locked)}")
    # from two runs, so only the wrapped difference of their phases at the pins counts
    print(f"apart_pm60_deg = {phase.wrap_deg(settled.results[60.0].phase - low.results[-60.0].phase):.3f}")
    print(f"relock_ns = {max(relocks) if all(np.isfinite(relocks)) else float('nan'):.3f}")
    print(f"model_error_deg = {max(errors) if all(np.isfinite(errors)) else float('nan'):.3f}")
    sim.report_runs()
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
