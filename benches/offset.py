#!/usr/bin/env python3
"""Lane-to-lane phase offset of one mismatch sample, both ranges, through the locking equation."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import locking, phase, probes, sim  # noqa: E402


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


# From the lane's block benches at tt on the drawn cells (code step, tune slope from the schematic
# lane run, locking range and injection ratio from the locked bench on the extracted core) and the
# nominal runs of this bench (the codes).
NOMINAL = {
    "8g5": Nominal(1, 8.5e9, {-20: 30, 27: 30, 85: 30}, 20e6, 554e6, 1.002, 1.35e9),
    "10g5": Nominal(0, 10.5e9, {-20: 40, 27: 41, 85: 41}, 26.2e6, 882e6, 1.108, 2.46e9),
}
# Only differences between samples matter here, so the step is three times the lane's. The
# integration error, (w h)^2 / 12 or 0.33% of f0 at 10.5 GHz, moves every sample's f0 alike
# and is taken up by the typical codes of the nominal runs.
STEP = 3e-12
START_SWING = 0.3       # V a side on the tank at the start
FREE_RUN = (1.0e-9, 2.5e-9)  # window of the free-running f0; the reference starts at its end
LOCKED = (4.0e-9, 4.6e-9)    # window of the injected and core currents, locked
REFERENCE_AMPLITUDE = 0.3    # per side, open circuit, as the lane bench


def deck(nominal, code, data):
    """The whole lane at one code, free-running until the reference starts, then locked."""
    vdd = float(sim.setting("SIGNOFF_VDD"))
    pins = "\n".join(f"vcode{bit} code_src{bit} 0 {{vdd*{(code >> bit) & 1}}}\n"
                     f"rcode{bit} code_src{bit} code{bit} 1k" for bit in range(6))
    netlist = Path(sim.setting("SIGNOFF_NETLIST")).read_text()
    injected, core = probes.tank_currents(netlist, "xlane.xinj", "xlane.xcore")
    currents = " ".join(probes.probes_of(injected) + probes.probes_of(core))
    return f"""
.include {sim.ROOT / 'cells/segloc_lane.spice'}
.option method=trap
vdd vdd 0 {{vdd}}
iref vdd iref 100u

* reference at 0.9 V until the free-running window ends, then a clock with 20 ps edges
{sim.reference(nominal.fref, REFERENCE_AMPLITUDE, FREE_RUN[1])}

{pins}
vrange range_src 0 {{vdd*{nominal.range_pin}}}
rrange range_src range 1k

xlane vdd 0 refp refn outp outn code5 code4 code3 code2 code1 code0 range iref segloc_lane
clatch_p outp 0 30f
clatch_n outn 0 30f
.ic v(xlane.tank_p)={vdd + START_SWING:.4f} v(xlane.tank_n)={vdd - START_SWING:.4f}

.control
op
let tune_op = v(xlane.tune)
print tune_op
save v(xlane.tank_p) v(xlane.tank_n) {currents}
tran {STEP:.3g} {LOCKED[1]:.4g} 0 {STEP:.3g}
let tank = v(xlane.tank_p) - v(xlane.tank_n)
let injected = {injected}
let core = {core}
set wr_singlescale
wrdata {data} tank injected core
.endc
"""


def one_range(tag, nominal, temperature):
    code = nominal.code[temperature]
    name = f"offset_{tag}"
    data = sim.folder(name) / f"{name}.txt"
    text = sim.run(name, deck(nominal, code, data), minutes=10)
    tune = sim.values(text).get("tune_op")
    if tune is None:
        raise sim.SimulationError(f"{name}: no operating point of tune in the log")

    time, waves = phase.read_wrdata(data, ["tank", "injected", "core"])
    window = (time >= FREE_RUN[0]) & (time <= FREE_RUN[1])
    edges = phase.rising_crossings(time[window], waves["tank"][window])
    if edges.size < 10:
        raise sim.SimulationError(f"{name}: the lane does not oscillate before the reference starts")
    f0 = (edges.size - 1) / (edges[-1] - edges[0])
    strength = abs(phase.fundamental(time, waves["injected"], nominal.fref, *LOCKED)) / \
        abs(phase.fundamental(time, waves["core"], nominal.fref, *LOCKED))

    detuning = f0 - nominal.fref
    lane = float(locking.phase_for_detuning(detuning, nominal.fref, nominal.q, strength))
    if not np.isfinite(lane):
        raise sim.SimulationError(f"{name}: the lane does not lock at code {code} ({detuning / 1e6:.1f} MHz off)")

    # Shares of the phase, linearised with the typical lane's constant slope so that each
    # share's sigma over the samples is that source's part of the offset sigma.
    typical = float(locking.phase_for_detuning(detuning, nominal.fref, nominal.q, nominal.injection_ratio))
    tune_share = nominal.slope * nominal.tune_slope * tune
    print(f"code_{tag} = {code}")
    # A constant within 0.1 code of the midpoint between two codes still counts as nearest,
    # since the code step is known to about 20%.
    print(f"code_shift_{tag} = {int(max(0, np.ceil(abs(detuning / nominal.code_step) - 0.6)))}")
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
        lanes = sim.run_all([lambda tag=tag: one_range(tag, NOMINAL[tag], temperature) for tag in tags])
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    phases = dict(zip(tags, lanes))
    print(f"offset_deg = {np.sqrt(2) * phases['10g5']:.4f}")
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
