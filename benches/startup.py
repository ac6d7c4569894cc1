#!/usr/bin/env python3
"""Free-running start-up with injection off at codes 0 and 63 of both ranges: the core with its real
loads, tune from the DAC's own output stage at the gate voltage that the DAC gives at each code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import blocks, sim  # noqa: E402

CASES = ((1, 0), (1, 63), (0, 0), (0, 63))  # (range pin, code)
STEP = 2e-12
STOP = 15e-9

# reference held at DC behind its 100 ohm source, so the injector carries no clock
REFERENCE = """vcm cm 0 0.9
rsp cm refp 50
rsn cm refn 50"""


def deck(points):
    """The four cases in one run, each with its own gate voltage, resistance and range."""
    cases = []
    for point in points:
        cases.append(f"""
alterparam rangev={point.range_pin}
alterparam gatev={point.gate:.6f}
alterparam rgatev={point.resistance:.1f}
reset
tran {STEP:.3g} {STOP:.3g} 0 {STEP:.3g}
let vd = v(tank_p) - v(tank_n)
meas tran kick max vd from=0.1n to=0.2n
meas tran afinal max vd from=12n to=15n
let threshold = 0.9*afinal
meas tran t90 when vd=$&threshold cross=1
* A core that never starts ends near its kick, and its t90 would fall on the kick
* itself, so it reads as 1 us instead.
if afinal < 100*kick
  let t90 = 1u
end
echo "range {point.range_pin} code {point.code} kick $&kick final $&afinal t90 $&t90"
if t90 > worst_time
  let worst_time = t90
end
if afinal < worst_amp
  let worst_amp = afinal
end""")
    return f""".param gatev=0.6 rgatev=4k rangev=0
{blocks.core_deck(REFERENCE, "{gatev}", "{rgatev}", "{rangev*vdd}")}
* 1 mV kick: 25 uA for 10 ps into about 250 fF of differential tank capacitance
ikick tank_n tank_p pulse(0 25u 0.1n 1p 1p 10p 1)

* Trapezoidal integration, since gear damps the tank.
.option method=trap
.save v(tank_p) v(tank_n)

.control
let worst_time = 0
let worst_amp = 10
{''.join(cases)}
let time_ns = worst_time*1e9
let amplitude_mv = worst_amp*1e3
print time_ns amplitude_mv
.endc
"""


def main():
    try:
        points = blocks.dac_points("startup_dac", [(code, pin) for pin, code in CASES])
        text = sim.run("startup", deck(points), minutes=20)
        found = sim.values(text)
        if "time_ns" not in found or "amplitude_mv" not in found:
            raise sim.SimulationError("the start-up run printed no time_ns or amplitude_mv")
    except sim.SimulationError as error:
        print(f"startup failed: {error}", file=sys.stderr)
        return 1
    for line in text.split("\n"):
        if line.startswith("range ") and " code " in line:
            print(line)
    for point in points:
        print(f"gate_{point.range_pin}_{point.code}_v = {point.gate:.4f}")
    print(f"time_ns = {found['time_ns']:.4f}")
    print(f"amplitude_mv = {found['amplitude_mv']:.2f}")
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
