#!/usr/bin/env python3
"""Locked phase span of the transistor lane: every code of both ranges under the lock test, the
core with its real loads and tune from the DAC's own output stage at each code's gate voltage."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import blocks, phase, sim  # noqa: E402

# Each range runs as four stepped runs, each from the middle of the code range outward, so
# that a code is mostly entered from a locked neighbour. A run starts at its first code from
# the operating point, the reference alone starting the tank, and then gives each code a
# settling time and the lock window.
CHUNKS = (range(31, 15, -1), range(15, -1, -1), range(32, 48), range(48, 64))
FIRST = 10e-9
SETTLE = 1e-9
SEGMENT = SETTLE + phase.LOCK_WINDOW
EDGE = 50e-12

# Near a lock edge the lane settles slowly after a step, so a code that steps in without
# slipping a cycle but drifts too much in its window is run again from a fresh start of FRESH
# at that code alone. Those beyond the stepped run's end go first, side by side, and then the
# codes further out one at a time while they lock, at most EDGE_RUNS of them.
FRESH = 30e-9
SLIP_DEG = 45.0
EDGE_RUNS = 8
STEP = 1e-12
REFERENCE_AMPLITUDE = 0.3  # per side, open circuit: 600 mV peak-to-peak differential at the pins


def gate_source(levels, lengths):
    """PWL of the follower's gate through the codes' gate voltages, with 50 ps edges."""
    points, start = [f"0 {levels[0]:.6f}"], 0.0
    for previous, level, length in zip(levels, levels[1:], lengths):
        start += length
        points += [f"{start:.6g} {previous:.6f}", f"{start + EDGE:.6g} {level:.6f}"]
    return f"pwl({' '.join(points)})"


def deck(points, lengths, range_pin, fref, resistance, data):
    gate = gate_source([point.gate for point in points], lengths)
    reference = sim.reference(fref, REFERENCE_AMPLITUDE)
    return f"""
{blocks.core_deck(reference, gate, f"{resistance:.1f}", f"{{vdd*{range_pin}}}")}
.option method=trap klu
.save v(refp) v(refn) v(outp) v(outn)
.control
tran {STEP:.3g} {sum(lengths):.6g} 0 {STEP:.3g}
let reference = v(refp) - v(refn)
let output = v(outp) - v(outn)
set wr_singlescale
wrdata {data} reference output
.endc
"""


def run_codes(name, points, lengths, range_pin, fref, resistance):
    """{code: LockResult} of one run through points, each held for its length."""
    data = sim.folder(name) / f"{name}.txt"
    sim.run(name, deck(points, lengths, range_pin, fref, resistance, data), minutes=40)
    time, waves = phase.read_wrdata(data, ["reference", "output"])
    record = phase.cycle_phase(time, waves["reference"], waves["output"])
    stops = np.cumsum(lengths)
    return {point.code: phase.lock_test(record, stop=stop) for point, stop in zip(points, stops)}


class RangeSpan:
    """Every code of one range: a stepped pass, then fresh starts at the ends of its locked run."""

    def __init__(self, tag, points):
        self.tag = tag
        self.range_pin, self.fref = blocks.RANGES[tag]
        self.points = {point.code: point for point in points}
        # one resistance for a run, the selection's median, since it only sets the gate's RC
        self.resistance = float(np.median([point.resistance for point in points]))
        self.results, self.fresh = {}, {}

    def stepped(self):
        runs = []
        for index, codes in enumerate(CHUNKS):
            chosen = [self.points[code] for code in codes]
            lengths = [FIRST] + [SEGMENT] * (len(chosen) - 1)
            runs.append(lambda chosen=chosen, lengths=lengths, index=index: run_codes(
                f"span_{self.tag}_stepped{index}", chosen, lengths, self.range_pin, self.fref, self.resistance))
        for found in sim.run_all(runs, workers=len(runs)):
            self.results.update(found)

    def fresh_run(self, code):
        result = run_codes(f"span_{self.tag}_fresh{code}", [self.points[code]], [FRESH], self.range_pin,
                           self.fref, self.resistance)[code]
        self.fresh[code] = result
        return result

    def settling(self, code):
        """A stepped code that drifted too much, with every output cycle in its window."""
        result = self.results[code]
        return result.output_cycles == result.reference_cycles and result.drift < SLIP_DEG

    def candidates(self, end, outward):
        """The settling codes beyond the stepped run's end, nearest first."""
        found = []
        code = end + outward
        while 0 <= code < blocks.CODES and not self.results[code].locked and self.settling(code):
            found.append(code)
            code += outward
        return found

    def beyond(self, code, outward):
        """Fresh starts outward from code while they lock."""
        for _ in range(EDGE_RUNS):
            code += outward
            if not 0 <= code < blocks.CODES or not self.fresh_run(code).locked:
                return
        raise sim.SimulationError(f"{self.tag}: codes still lock from fresh starts {EDGE_RUNS} codes past "
                                  f"the stepped run's settling codes")

    def ends(self):
        run = phase.longest_locked_run(self.locked(self.results))
        if run is None:
            raise sim.SimulationError(f"{self.tag}: no code locks in the stepped pass")
        sides = [(run[0], -1), (run[1], 1)]
        batch = [code for end, outward in sides for code in self.candidates(end, outward)]
        if batch:
            sim.run_all([lambda code=code: self.fresh_run(code) for code in batch], workers=len(batch))
        outer = []
        for end, outward in sides:
            codes = self.candidates(end, outward)
            if codes and self.fresh[codes[-1]].locked:
                outer.append(lambda code=codes[-1], outward=outward: self.beyond(code, outward))
        if outer:
            sim.run_all(outer)

    def locked(self, results):
        return np.array([results[code].locked for code in range(blocks.CODES)])

    def final(self):
        """Results of every code, a fresh start's where one was run."""
        return {**self.results, **self.fresh}


def measure_range(tag, points):
    found = RangeSpan(tag, points)
    found.stepped()
    found.ends()
    return found


def main():
    try:
        dac = sim.run_all([lambda pin=pin: blocks.dac_points(f"span_dac_{blocks.TAGS[pin]}",
                                                            [(code, pin) for code in range(blocks.CODES)])
                           for pin in (1, 0)])
        points = {blocks.TAGS[found[0].range_pin]: found for found in dac}
        spans = sim.run_all([lambda tag=tag: measure_range(tag, points[tag]) for tag in blocks.RANGES])
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"span failed: {error}", file=sys.stderr)
        return 1

    for found in spans:
        tag, results = found.tag, found.final()
        locked = found.locked(results)
        phases = np.array([results[code].phase for code in range(blocks.CODES)])
        span, run = phase.run_span(phases, locked)
        centre = phases[(run[0] + run[1]) // 2] if run else 0.0
        for code in range(blocks.CODES):
            result = results[code]
            how = "fresh" if code in found.fresh else "stepped"
            shown = f"{phase.wrap_deg(result.phase - centre):8.2f}" if result.locked else "     off"
            print(f"lane {tag} code {code:2d} phase {shown} deg drift {result.drift:8.3f} deg {how}")
        for code, result in sorted(found.fresh.items()):
            print(f"fresh start {tag} code {code} locked {int(result.locked)} drift {result.drift:.3f} deg")
        print(f"lane_low_code_{tag} = {run[0] if run else -1}")
        print(f"lane_high_code_{tag} = {run[1] if run else -1}")
        print(f"lane_locked_codes_{tag} = {int(np.sum(locked))}")
        print(f"lane_span_{tag}_deg = {abs(span):.3f}")
    sim.report_runs()
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
