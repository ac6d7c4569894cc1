"""The transistor lane's locked span: every code of both ranges under the lock test, the core with
its real loads and tune from the DAC's own output stage at each code's gate voltage."""

import numpy as np

from segloc import blocks, phase, sim

# Each range runs as four stepped runs of 16 codes, side by side. A run starts at its first
# code from the operating point, the reference alone starting the tank, and then gives each
# code a settling time and the lock window. The middle runs start near zero detuning and step
# outward, so that their codes are entered from locked neighbours; the outer runs step inward
# from the ends of the code range and pull in where the lock begins. After a one-code step the
# phase settled to within 0.3 to 0.9 deg of its end in 2 ns at tt (8.5 GHz range, codes 40 to
# 47), and to 1.4 to 2.2 deg in 1 ns.
CHUNKS = (range(0, 16), range(31, 15, -1), range(32, 48), range(63, 47, -1))
FIRST = 10e-9
SETTLE = 2e-9
SEGMENT = SETTLE + phase.LOCK_WINDOW
EDGE = 50e-12

# Near a lock edge the lane settles slowly after a step, so the ends of the longest locked run
# are found again from fresh starts of FRESH at single codes: the first code beyond each end,
# and the codes after it that stepped in without slipping a cycle but drifted too much in their
# window, all side by side. This repeats from the new ends until no untried code is left
# beside them, for at most EDGE_ROUNDS rounds.
FRESH = 30e-9
SLIP_DEG = 45.0
EDGE_ROUNDS = 4
# At 2 ps the phases of fresh starts at codes 20 and 23 (ff_hot, 10.5 GHz range) lay 0.7 and
# 1.0 deg from those at 1 ps, and code 17 slipped at both, for 30% less CPU time.
STEP = 2e-12


def gate_source(levels, lengths):
    """PWL of the follower's gate through the codes' gate voltages, with 50 ps edges."""
    points, start = [f"0 {levels[0]:.6f}"], 0.0
    for previous, level, length in zip(levels, levels[1:], lengths):
        start += length
        points += [f"{start:.6g} {previous:.6f}", f"{start + EDGE:.6g} {level:.6f}"]
    return f"pwl({' '.join(points)})"


def deck(points, lengths, range_pin, fref, resistance, data):
    gate = gate_source([point.gate for point in points], lengths)
    reference = sim.reference(fref, sim.REFERENCE_AMPLITUDE)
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
    # CPU time, about five times the longest stepped run's (5.2 CPU minutes at ff_hot)
    sim.run(name, deck(points, lengths, range_pin, fref, resistance, data), minutes=30)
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

    def ends(self):
        for _ in range(EDGE_ROUNDS):
            run = phase.longest_locked_run(self.locked(self.final()))
            if run is None:
                raise sim.SimulationError(f"{self.tag}: no code locks in the stepped pass")
            batch = [code for end, outward in ((run[0], -1), (run[1], 1))
                     for code in phase.untried_codes(self.results, self.fresh, end, outward, SLIP_DEG)]
            if not batch:
                return
            sim.run_all([lambda code=code: self.fresh_run(code) for code in batch], workers=len(batch))
        raise sim.SimulationError(f"{self.tag}: the ends of the locked run still moved after {EDGE_ROUNDS} rounds "
                                  "of fresh starts")

    def locked(self, results):
        return np.array([results[code].locked for code in range(blocks.CODES)])

    def final(self):
        """Results of every code, a fresh start's where one was run."""
        return {**self.results, **self.fresh}

    def figures(self):
        """(phase per code, lock flag per code, longest locked run, span across it in deg)."""
        results = self.final()
        locked = self.locked(results)
        phases = np.array([results[code].phase for code in range(blocks.CODES)])
        span, run = phase.run_span(phases, locked)
        return phases, locked, run, abs(span)

    def report(self):
        """Lines of every code's phase against the run's middle code, and the range's figures."""
        phases, locked, run, span = self.figures()
        centre = phases[(run[0] + run[1]) // 2] if run else 0.0
        results = self.final()
        lines = []
        for code in range(blocks.CODES):
            result = results[code]
            how = "fresh" if code in self.fresh else "stepped"
            shown = f"{phase.wrap_deg(result.phase - centre):8.2f}" if result.locked else "     off"
            lines.append(f"lane {self.tag} code {code:2d} phase {shown} deg drift {result.drift:8.3f} deg {how}")
        lines += [f"lane_low_code_{self.tag} = {run[0] if run else -1}",
                  f"lane_high_code_{self.tag} = {run[1] if run else -1}",
                  f"lane_locked_codes_{self.tag} = {int(np.sum(locked))}",
                  f"lane_span_{self.tag}_deg = {span:.3f}"]
        return lines


def measure_range(tag, points):
    found = RangeSpan(tag, points)
    found.stepped()
    found.ends()
    return found


def dac_points():
    """{range tag: [blocks.DacPoint] of every code}, one operating-point run a range."""
    found = sim.run_all([lambda pin=pin: blocks.dac_points(f"span_dac_{blocks.TAGS[pin]}",
                                                           [(code, pin) for code in range(blocks.CODES)])
                         for pin in (1, 0)])
    return {blocks.TAGS[points[0].range_pin]: points for points in found}


def measure(points):
    """{range tag: RangeSpan} of both ranges, side by side, from dac_points()."""
    return dict(zip(blocks.RANGES, sim.run_all([lambda tag=tag: measure_range(tag, points[tag])
                                                for tag in blocks.RANGES])))
