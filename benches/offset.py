#!/usr/bin/env python3
"""Lane-to-lane phase offset of one mismatch sample, both ranges, through the locking equation."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import locking, phase, sim  # noqa: E402

# Nominal figures of the typical corner (tuning bench at tt). They set the operating
# point on the locking curve; the offset itself comes from the two lanes' differences.
NOMINAL = {
    "8g5": {"range_pin": 1, "fref": 8.5e9, "guess_code": 32, "code_step": 0.0020, "fl": 0.030, "injection_ratio": 0.65},
    "10g5": {"range_pin": 0, "fref": 10.5e9, "guess_code": 32, "code_step": 0.0020, "fl": 0.030, "injection_ratio": 0.65},
}
LANES = (1, 2)
RUN = 16e-9
WINDOW = 6e-9


def deck(range_pin, code, data):
    pins = " ".join(f"code{bit}" for bit in range(5, -1, -1))
    lanes = "\n".join(f"xlane{lane} vdd 0 refp refn out{lane}p out{lane}n {pins} range iref{lane} segloc_lane\n"
                      f"iref{lane} vdd iref{lane} 100u\n"
                      f"clatch{lane}p out{lane}p 0 30f\nclatch{lane}n out{lane}n 0 30f\n"
                      f"ikick{lane} xlane{lane}.tank_n xlane{lane}.tank_p pulse(0 25u 0.1n 1p 1p 10p 1)"
                      for lane in LANES)
    codes = "\n".join(f"vcode{bit} code_src{bit} 0 {{vdd*{(code >> bit) & 1}}}\nrcode{bit} code_src{bit} code{bit} 1k"
                      for bit in range(6))
    probes = " ".join(f"v(xlane{lane}.tank_p) v(xlane{lane}.tank_n) v(xlane{lane}.tune)" for lane in LANES)
    columns = " ".join(f"tank{lane} tune{lane}" for lane in LANES)
    differences = "\n".join(f"let tank{lane} = v(xlane{lane}.tank_p) - v(xlane{lane}.tank_n)\n"
                            f"let tune{lane} = v(xlane{lane}.tune)" for lane in LANES)
    return f"""
.include {sim.ROOT / 'cells/segloc_lane.spice'}
vdd vdd 0 {{vdd}}

* reference held at DC behind its 100 ohm source, shared by both lanes
vrefp srcp 0 0.9
vrefn srcn 0 0.9
rsp srcp refp 50
rsn srcn refn 50

{codes}
vrange range_src 0 {{vdd*{range_pin}}}
rrange range_src range 1k

{lanes}

.control
save {probes}
tran 2p {RUN:.3g} 0 2p
{differences}
set wr_singlescale
wrdata {data} {columns}
.endc
"""


def main():
    offsets = {}
    try:
        for tag, nominal in NOMINAL.items():
            data = sim.folder() / f"offset_{tag}.txt"
            sim.run(f"offset_{tag}", deck(nominal["range_pin"], nominal["guess_code"], data))
            names = [name for lane in LANES for name in (f"tank{lane}", f"tune{lane}")]
            time, waves = phase.read_wrdata(data, names)
            window = time >= RUN - WINDOW
            f0, tune = {}, {}
            for lane in LANES:
                edges = phase.rising_crossings(time[window], waves[f"tank{lane}"][window])
                if edges.size < 20:
                    raise sim.SimulationError(f"lane {lane} does not oscillate in range {tag}")
                f0[lane] = (edges.size - 1) / (edges[-1] - edges[0])
                tune[lane] = float(np.mean(waves[f"tune{lane}"][window]))

            # code nearest zero detuning of the first lane, on the nominal code step
            fref, step = nominal["fref"], nominal["code_step"] * nominal["fref"]
            shift = int(np.clip(np.round((fref - f0[1]) / step), -nominal["guess_code"], 63 - nominal["guess_code"]))
            q = nominal["injection_ratio"] / (2 * nominal["fl"])
            lane_phase = {}
            for lane in LANES:
                detuning = f0[lane] + shift * step - fref
                lane_phase[lane] = float(locking.phase_for_detuning(detuning, fref, q, nominal["injection_ratio"]))
            offsets[tag] = lane_phase[1] - lane_phase[2]
            print(f"f0_lane1_{tag}_ghz = {f0[1] / 1e9:.5f}")
            print(f"f0_lane2_{tag}_ghz = {f0[2] / 1e9:.5f}")
            print(f"tune_difference_{tag}_mv = {(tune[1] - tune[2]) * 1e3:.4f}")
            print(f"offset_{tag}_deg = {offsets[tag]:.4f}")
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1

    print(f"offset_deg = {offsets['10g5']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
