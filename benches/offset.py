#!/usr/bin/env python3
"""Lane-to-lane phase offset of one mismatch sample, both ranges, from short runs of the lane's blocks.

A sample runs three simulations, each with that sample's draws. An operating point of the bias
block, the DAC's selection (segloc_dac) and its output stage (segloc_dac_output) at each range's
typical code gives the follower's gate voltage and the selection's resistance behind it. Then
for each range the core runs with its coil and its real loads (the injector with the reference
at DC, the input buffer, the output buffer with its 30 fF latch loads, the bias block and the
lane's wire loads), and with tune from the DAC's own output stage, its gate held at that
voltage behind that resistance. The free-running f0 comes from the start of that run, and the
injection strength from its end, once the reference has started. Both go through equation 2.15.

Each device group's mismatch is counted once. ngspice draws a sample's devices in the order of
a deck's instances, so every deck of the bench starts with the bias block and the DAC's output
stage, in the same order (blocks.SHARED), and those devices are drawn alike in every run of the
sample. The string, the set-point resistors and the selection switches are only in the
operating point, and they reach the core's runs only through the gate voltage (and the
resistance behind it, which carries no DC current). The gate draws no current, so its voltage
holds none of the bias block's or the output stage's draws. The follower, its sink and the bias
block act in the core's runs through their own draws, and the operating point's tune, which
holds the same draws, is checked against the core run's own before its transient. The core,
injector and buffers are only in the core's runs.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import blocks, locking, phase, probes, sim  # noqa: E402


@dataclass
class Nominal:
    """Figures of the typical lane that one sample cannot measure: the code nearest zero
    phase at each temperature, and the tank's Q through the locking range and injection
    ratio. The nominal run prints how far its own code lies from the constant one, so a
    design change that moves the code fails row offset_code_*."""

    range_pin: int
    fref: float
    code: dict        # temperature: typical code nearest zero phase
    code_step: float  # Hz a code near the centre
    fl: float         # Hz
    injection_ratio: float
    tune_slope: float  # Hz/V of f0 against tune near the centre

    @property
    def q(self):
        return self.injection_ratio * self.fref / (2 * self.fl)

    @property
    def slope(self):
        """deg/Hz of the locked phase against detuning at zero detuning, (1 + K) / fL."""
        return float(np.degrees((1 + self.injection_ratio) / self.fl))


# The codes, the code step and the tune slope come from nominal runs of this bench's own protocol
# at tt, at codes 28 to 32 (8.5 GHz range) and 38 to 43 (10.5 GHz range) at each temperature,
# the step and slope being those at 27 C; the locking range (taken at fref) and the injection
# ratio from the locked bench at tt, 27 C, on the extracted core. All were run on commit d48c95e
# with this bench.
NOMINAL = {
    "8g5": Nominal(1, 8.5e9, {-20: 30, 27: 30, 85: 30}, 18.0e6, 612.9e6, 0.976, 1.55e9),
    "10g5": Nominal(0, 10.5e9, {-20: 40, 27: 40, 85: 41}, 26.9e6, 949.8e6, 1.061, 2.49e9),
}
# Only differences between samples matter here, so the step is three times the lane's. The
# integration error, (w h)^2 / 12 or 0.33% of f0 at 10.5 GHz, moves every sample's f0 alike
# and is taken up by the typical codes of the nominal runs.
STEP = 3e-12
START_SWING = 0.3       # V a side on the tank at the start
FREE_RUN = (1.0e-9, 2.5e-9)  # window of the free-running f0; the reference starts at its end
LOCKED = (4.0e-9, 4.6e-9)    # window of the injected and core currents, locked
# The core run's tune before its transient against the operating point's, with the same gate
# voltage and the same draws of the follower, sink and bias block. A follower drawn anew moves
# tune by about 0.5 mV.
TUNE_AGREEMENT = 30e-6  # V


def core_deck(nominal, point, data):
    """The core at the sample's gate voltage, free-running until the reference starts, then locked."""
    vdd = float(sim.setting("SIGNOFF_VDD"))
    netlist = Path(sim.setting("SIGNOFF_NETLIST")).read_text()
    injected, core = probes.tank_currents(netlist, "xinj", "xcore")
    currents = " ".join(probes.probes_of(injected) + probes.probes_of(core))
    reference = sim.reference(nominal.fref, sim.REFERENCE_AMPLITUDE, FREE_RUN[1])
    return blocks.point_deck(point, reference) + f"""
.option method=trap
.ic v(tank_p)={vdd + START_SWING:.4f} v(tank_n)={vdd - START_SWING:.4f}

.control
op
let tune_core = v(tune)
print tune_core
save v(tank_p) v(tank_n) {currents}
tran {STEP:.3g} {LOCKED[1]:.4g} 0 {STEP:.3g}
let tank = v(tank_p) - v(tank_n)
let injected = {injected}
let core = {core}
set wr_singlescale
wrdata {data} tank injected core
.endc
"""


def one_range(tag, nominal, point):
    name = f"offset_{tag}"
    data = sim.folder(name) / f"{name}.txt"
    text = sim.run(name, core_deck(nominal, point, data), minutes=5)
    tune = sim.values(text).get("tune_core")
    if tune is None:
        raise sim.SimulationError(f"{name}: no operating point of tune in the log")
    if abs(tune - point.tune) > TUNE_AGREEMENT:
        raise sim.SimulationError(f"{name}: tune is {tune * 1e3:.3f} mV in the core's run and {point.tune * 1e3:.3f} mV "
                                  "in the DAC's operating point, so the two runs do not share their draws")

    time, waves = phase.read_wrdata(data, ["tank", "injected", "core"])
    window = (time >= FREE_RUN[0]) & (time <= FREE_RUN[1])
    edges = phase.rising_crossings(time[window], waves["tank"][window])
    if edges.size < 10:
        raise sim.SimulationError(f"{name}: the core does not oscillate before the reference starts")
    f0 = (edges.size - 1) / (edges[-1] - edges[0])
    strength = abs(phase.fundamental(time, waves["injected"], nominal.fref, *LOCKED)) / \
        abs(phase.fundamental(time, waves["core"], nominal.fref, *LOCKED))

    detuning = f0 - nominal.fref
    lane = float(locking.phase_for_detuning(detuning, nominal.fref, nominal.q, strength))
    if not np.isfinite(lane):
        raise sim.SimulationError(f"{name}: the lane does not lock at code {point.code} ({detuning / 1e6:.1f} MHz off)")

    # Shares of the phase, linearised with the typical lane's constant slope so that each
    # share's sigma over the samples is that source's part of the offset sigma.
    typical = float(locking.phase_for_detuning(detuning, nominal.fref, nominal.q, nominal.injection_ratio))
    tune_share = nominal.slope * nominal.tune_slope * tune
    print(f"code_{tag} = {point.code}")
    # A constant within 0.1 code of the midpoint between two codes still counts as nearest,
    # since the code step is known to about 20%.
    print(f"code_shift_{tag} = {int(max(0, np.ceil(abs(detuning / nominal.code_step) - 0.6)))}")
    print(f"gate_{tag}_mv = {point.gate * 1e3:.4f}")
    print(f"gate_resistance_{tag}_kohm = {point.resistance / 1e3:.4f}")
    print(f"tune_{tag}_mv = {tune * 1e3:.4f}")
    print(f"f0_{tag}_ghz = {f0 / 1e9:.6f}")
    print(f"injection_ratio_{tag} = {strength:.5f}")
    print(f"share_tune_{tag}_deg = {np.sqrt(2) * tune_share:.4f}")
    print(f"share_core_{tag}_deg = {np.sqrt(2) * (nominal.slope * detuning - tune_share):.4f}")
    print(f"share_injection_{tag}_deg = {np.sqrt(2) * (lane - typical):.4f}")
    print(f"offset_{tag}_deg = {np.sqrt(2) * lane:.4f}")
    return lane


def main():
    temperature = int(round(float(sim.setting("SIGNOFF_TEMP"))))
    try:
        for nominal in NOMINAL.values():
            if temperature not in nominal.code:
                raise sim.SimulationError(f"no typical code at {temperature} C")
        tags = list(NOMINAL)
        points = blocks.dac_points("offset_dac", [(NOMINAL[tag].code[temperature], NOMINAL[tag].range_pin)
                                                  for tag in tags])
        lanes = sim.run_all([lambda tag=tag, point=point: one_range(tag, NOMINAL[tag], point)
                             for tag, point in zip(tags, points)])
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    phases = dict(zip(tags, lanes))
    print(f"offset_deg = {np.sqrt(2) * phases['10g5']:.4f}")
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
