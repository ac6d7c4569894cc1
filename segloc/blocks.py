"""Block benches of one corner (tune and f0 per code, the locked core and injector with the output buffer),
and the decks of the core with its loads that the offset, start-up and shares benches run."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from segloc import phase, sim

# scipy and the locked bench's measurements (segloc.injection) are imported where they are
# used, because the offset bench runs one process a sample and needs only the decks below;
# importing scipy took about 1 s of CPU a process.

RANGES = {"8g5": (1, 8.5e9), "10g5": (0, 10.5e9)}
TAGS = {pin: tag for tag, (pin, _) in RANGES.items()}
CODES = 64

# Locked bench: detuning of the runs around f0, and each run's length and step. The reference
# alone starts the tank, which then locks within about 4 ns at tt, and the lock test takes the
# last 5 ns.
DETUNE = 0.012
LOCK_RUN = 10e-9
LOCK_STEP = 1e-12
# the schematic's tank currents, which injection.with_probes finds in the netlist simulated
INJECTED = "@n.xinj.xm4.nsg13_lv_nmos[ids] - @n.xinj.xm3.nsg13_lv_nmos[ids]"
CORE = "@n.xcore.xm1.nsg13_lv_nmos[ids] - @n.xcore.xm2.nsg13_lv_nmos[ids]"
TEST_CURRENT = 1e-6  # A into the follower's gate, for the selection's resistance

# The bias block and the DAC's output stage, which the DAC's operating point and the core's
# runs share. ngspice draws a mismatch sample's devices in the order of the deck's instances,
# so both decks place these first and in this order, and each device is drawn alike in both.
SHARED = """vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref ib_inbuf ib_inj ib_core ib_dac ib_outbuf segloc_bias
xdacout vdd 0 gate tune ib_dac segloc_dac_output"""


@dataclass
class RangeFigures:
    tag: str
    range_pin: int
    fref: float
    tune: np.ndarray          # tune per code, volts
    f0: np.ndarray            # free-running f0 per code, Hz
    locked: injection.RangeResult  # the locked core and injector, with the output buffer and its latch loads

    @property
    def buffer_phase(self):
        """Output buffer delay as a phase, deg, measured on the locked tank."""
        return self.locked.buffer_delay

    @property
    def fl(self):
        """Locking range, Hz, as a fraction of f0 measured locked and taken at fref."""
        return self.locked.fl / self.locked.f0 * self.fref

    @property
    def injection_ratio(self):
        return self.locked.k

    @property
    def f0_locked(self):
        """Where each code's locked tank puts its f0, Hz: the free-running f0 less the locked
        bench's shift at that tune, through the bench's tune levels."""
        from scipy.interpolate import PchipInterpolator

        tunes, shifts = zip(*sorted(self.locked.shifts))
        return self.f0 - PchipInterpolator(tunes, shifts)(self.tune)

    @property
    def steps(self):
        return np.diff(self.f0)

    @property
    def steepness(self):
        mean = (self.f0[-1] - self.f0[0]) / (CODES - 1)
        return float(np.max(self.steps) / mean)

    @property
    def cover_low_pct(self):
        return float((self.fref - self.fl - np.max(self.steps) - self.f0[0]) / self.fref * 100)

    @property
    def cover_high_pct(self):
        return float((self.f0[-1] - self.fref - self.fl - np.max(self.steps)) / self.fref * 100)


def dac_tune():
    """{range pin: tune per code} from the DAC bench."""
    text = sim.run("dac_codes", sim.deck_body("benches/dac_codes.sp"))
    table = {}
    for pin, code, volts in sim.points(text, "dac_point"):
        table.setdefault(int(pin), {})[int(code)] = volts
    for pin in (0, 1):
        if sorted(table.get(pin, {})) != list(range(CODES)):
            raise sim.SimulationError(f"dac_codes gave {len(table.get(pin, {}))} of 64 codes in range {pin}")
    return {pin: np.array([table[pin][code] for code in range(CODES)]) for pin in (0, 1)}


@dataclass
class FreeRun:
    """One free-running run of the core_tune bench."""
    range_pin: int
    gate: float           # follower gate level, fraction of vdd
    tune: float           # V, mean over the f0 window
    f0: float             # Hz, over the run's last 5 ns
    path: Path            # its waveforms, as the locked bench writes them


def free_runs(range_pin, step_scale=1.0):
    """[FreeRun] of one range from the core's free-running bench, with its time steps scaled
    by step_scale for a halving check."""
    from segloc import injection

    body = sim.deck_body("benches/core_tune.sp")
    if body.count("foreach r 0 1") != 1:
        raise sim.SimulationError("the core_tune bench's range loop is not 'foreach r 0 1'")
    body = body.replace("foreach r 0 1", f"foreach r {range_pin}")
    tag = TAGS[range_pin]
    name = f"core_tune_{tag}"
    if step_scale != 1.0:
        body = sim.scaled_steps(body, step_scale)
        name = f"core_tune_{tag}_{step_scale:g}"
    netlist = Path(sim.setting("SIGNOFF_NETLIST")).read_text()
    text = sim.run(name, injection.with_probes(body, netlist))
    runs = []
    for pin, index, gate, tune, _, _ in sim.points(text, "f0_point"):
        path = sim.folder(name) / f"free{int(pin)}{int(index)}"
        time, waves = phase.read_wrdata(path, injection.VECTORS + injection.OUTPUTS + (injection.TUNE,))
        try:
            f0 = injection.free_running_f0(time, waves["tank_p"] - waves["tank_n"])
        except phase.MeasurementError as error:
            raise sim.SimulationError(f"{name}: the core does not oscillate at gate level {gate}: {error}") from None
        runs.append(FreeRun(int(pin), gate, tune, f0, path))
    if len(runs) < 4 or any(run.range_pin != range_pin for run in runs):
        raise sim.SimulationError(f"{name} gave {len(runs)} runs of range {range_pin}")
    return runs


def core_f0(step_scale=1.0):
    """{range pin: (tune points, f0 points)} from the core's free-running bench, both ranges
    side by side, with its time steps scaled by step_scale for a halving check."""
    found = sim.run_all([lambda pin=pin: free_runs(pin, step_scale) for pin in (1, 0)])
    return {runs[0].range_pin: curve(runs) for runs in found}


def curve(runs):
    """(tune points, f0 points) of free runs, in rising tune."""
    points = sorted((run.tune, run.f0) for run in runs)
    return tuple(map(np.array, zip(*points)))


def levels_of(runs, gates):
    """The free runs at the given gate levels, in their order."""
    found = []
    for gate in gates:
        match = [run for run in runs if abs(run.gate - gate) < 1e-6]
        if len(match) != 1:
            raise sim.SimulationError(f"the core_tune bench has {len(match)} runs at gate level {gate}, not one")
        found.append(match[0])
    return found


def locked_control(range_pin, levels):
    """The locked bench's runs of one range: at the first level, the reference at f0 (1 - d),
    f0 (1 + d) and f0, and at the others at f0 alone, f0 being each level's free-running f0."""
    vdd = float(sim.setting("SIGNOFF_VDD"))
    lines = [".control", "set wr_singlescale", f"alterparam rangev={range_pin}"]
    for index, run in enumerate(levels):
        sides = ((0, 1 - DETUNE), (1, 1 + DETUNE), (2, 1.0)) if index == 0 else ((2, 1.0),)
        for side, factor in sides:
            lines += [f"alterparam gatev={run.gate * vdd:.6g}",
                      f"alterparam fref={run.f0 * factor:.8g}",
                      "reset",
                      f"tran {LOCK_STEP:.3g} {LOCK_RUN:.4g} 0 {LOCK_STEP:.3g}",
                      f"let iinj = {INJECTED}",
                      f"let iosc = {CORE}",
                      f"echo \"locked_point {range_pin} {run.gate:g} {side} {run.f0 * factor:.8g}\"",
                      f"wrdata lock{range_pin}{index}{side} v(refp) v(refn) v(tank_p) v(tank_n) iinj iosc "
                      "v(outp) v(outn) v(tune)"]
    return "\n".join(lines + [".endc"]) + "\n"


def locked_figures(free):
    """{range tag: RangeResult} from the locked core-and-injector bench."""
    from segloc import injection

    found = injection.measure(free)
    for tag, result in found.items():
        if not result.locked or not np.isfinite(result.fl):
            raise sim.SimulationError(f"the locked bench did not lock on both sides of f0 in range {tag}")
        if not np.isfinite(result.buffer_delay):
            raise sim.SimulationError(f"the locked bench's outputs did not lock to the tank in range {tag}")
    return found


def measure():
    """RangeFigures for both ranges at the bench's corner: the DAC bench beside the core's
    free-running bench (one range a run), then the locked bench, which takes its free runs."""
    from scipy.interpolate import PchipInterpolator

    tune, runs_8g5, runs_10g5 = sim.run_all([dac_tune, lambda: free_runs(1), lambda: free_runs(0)], workers=3)
    free = {1: runs_8g5, 0: runs_10g5}
    locked = locked_figures(free)
    figures = {}
    for tag, (pin, fref) in RANGES.items():
        points, frequencies = curve(free[pin])
        if tune[pin].min() < points.min() - 1e-6 or tune[pin].max() > points.max() + 1e-6:
            raise sim.SimulationError(f"range {pin}: tune {tune[pin].min():.3f} to {tune[pin].max():.3f} V "
                                      f"runs outside the core's sampled {points.min():.3f} to {points.max():.3f} V")
        f0 = PchipInterpolator(points, frequencies)(tune[pin])
        figures[tag] = RangeFigures(tag, pin, fref, tune[pin], f0, locked[tag])
    return figures


@dataclass
class DacPoint:
    """The DAC at one code, from an operating point: the follower's gate, the selection's
    resistance behind it, tune and the DAC's bias input."""
    code: int
    range_pin: int
    gate: float           # V
    resistance: float     # ohm
    tune: float           # V
    bias: float           # V


def code_pins(code, range_pin, suffix="_src"):
    """Static code and range sources, each through 1 kohm onto its pin."""
    lines = []
    for bit in range(6):
        lines.append(f"vcode{bit} code{bit}{suffix} 0 {{vdd*{(code >> bit) & 1}}}")
        lines.append(f"rcode{bit} code{bit}{suffix} code{bit} 1k")
    lines.append(f"vrange range{suffix} 0 {{vdd*{range_pin}}}")
    lines.append(f"rrange range{suffix} range 1k")
    return "\n".join(lines)


def dac_deck(points):
    """Operating points of the bias block, the DAC's selection and its output stage at each
    (code, range pin) of points, in one run, so that one mismatch sample's draws hold for all.

    For each point the gate, tune and bias input are printed, and the gate again with
    TEST_CURRENT pushed into it, which gives the selection's resistance."""
    vdd = float(sim.setting("SIGNOFF_VDD"))
    steps = []
    for index, (code, range_pin) in enumerate(points):
        for bit in range(6):
            steps.append(f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):.6g}")
        steps.append(f"alter vrange dc = {vdd * range_pin:.6g}")
        # A sweep of the test current starts its second point from the first, where a second
        # operating point would go through gmin stepping again.
        steps.append(f"dc itest 0 {TEST_CURRENT:.6g} {TEST_CURRENT:.6g}")
        steps.append(f"let gate_{index} = v(gate)[0]")
        steps.append(f"let tune_{index} = v(tune)[0]")
        steps.append(f"let bias_{index} = v(ib_dac)[0]")
        steps.append(f"let gate_test_{index} = v(gate)[1]")
        steps.append(f"print gate_{index} tune_{index} bias_{index} gate_test_{index}")
    controls = "\n".join(steps)
    return f"""
{SHARED}
{code_pins(*points[0])}
xdac vdd 0 code5 code4 code3 code2 code1 code0 range gate ib_dac segloc_dac
xcw_tune tune 0 cparasitic c=15f
xcw_bias ib_dac 0 cparasitic c=5f
itest 0 gate 0
* the other blocks' bias outputs, held near their diodes
vnc1 ib_inbuf 0 0.6
vnc2 ib_inj 0 0.6
vnc3 ib_core 0 0.6
vnc4 ib_outbuf 0 0.6

.control
{controls}
.endc
"""


def dac_points(name, points):
    """[DacPoint] of each (code, range pin) in points, from one operating-point run."""
    # each point goes through gmin stepping, about 1 s of CPU, and a busy machine runs several at once
    found = sim.values(sim.run(name, dac_deck(points), minutes=5 + len(points) / 2))
    result = []
    for index, (code, range_pin) in enumerate(points):
        keys = [f"{what}_{index}" for what in ("gate", "tune", "bias", "gate_test")]
        missing = [key for key in keys if key not in found]
        if missing:
            raise sim.SimulationError(f"{name}: no {', '.join(missing)} in the log")
        gate, tune, bias, test = (found[key] for key in keys)
        resistance = (test - gate) / TEST_CURRENT
        if not 10 < resistance < 1e6:
            raise sim.SimulationError(f"{name}: the selection's resistance reads {resistance:.3g} ohm at code {code}")
        result.append(DacPoint(code, range_pin, gate, resistance, tune, bias))
    return result


def core_deck(reference, gate, resistance, range_level):
    """The core with its coil and the lane's loads around it: the injector, fed by the input
    buffer from the reference lines given, the output buffer with its latch loads, the bias
    block, the lane's wire loads, and tune from the DAC's own output stage, whose gate is held
    at gate behind the selection's resistance. gate, resistance and range_level (the range
    pin's voltage) are SPICE values or expressions."""
    return f"""
{SHARED}
vgate gate_src 0 {gate}
rgate gate_src gate {resistance}

* reference, 100 ohm differential source
{reference}
xinbuf vdd 0 refp refn inj_p inj_n ib_inbuf segloc_inbuf
xinj vdd 0 inj_p inj_n tank_p tank_n ib_inj segloc_inj

* core, coil, output buffer into the latch
xcoil tank_p tank_n vdd segloc_coil
xcore vdd 0 tank_p tank_n tune range ib_core segloc_core
xoutbuf vdd 0 tank_p tank_n outp outn ib_outbuf segloc_outbuf
clatch_p outp 0 30f
clatch_n outn 0 30f

vrange range_src 0 {range_level}
rrange range_src range 1k

* the lane's wire loads
xcw_inj_p inj_p 0 cparasitic c=8f
xcw_inj_n inj_n 0 cparasitic c=8f
xcw_tank_p tank_p 0 cparasitic c=12f
xcw_tank_n tank_n 0 cparasitic c=12f
xcw_tune tune 0 cparasitic c=15f
xcw_out_p outp 0 cparasitic c=6f
xcw_out_n outn 0 cparasitic c=6f
xcw_bias1 ib_inbuf 0 cparasitic c=5f
xcw_bias2 ib_inj 0 cparasitic c=5f
xcw_bias3 ib_core 0 cparasitic c=5f
xcw_bias4 ib_dac 0 cparasitic c=5f
xcw_bias5 ib_outbuf 0 cparasitic c=5f
"""


def point_deck(point, reference):
    """core_deck at one DacPoint."""
    return core_deck(reference, f"{point.gate:.6f}", f"{point.resistance:.1f}", f"{{vdd*{point.range_pin}}}")
