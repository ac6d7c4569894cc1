#!/usr/bin/env python3
"""Lane-to-lane phase offset of one mismatch sample, both ranges, through the locking equation."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import locking, phase, sim  # noqa: E402

# Typical-corner figures from the tuning and locked benches. They place the operating
# point on the locking curve; the offset itself comes from the two lanes' differences.
NOMINAL = {
    "8g5": {"range_pin": 1, "fref": 8.5e9, "code": 29, "code_step": 0.0021, "fl": 0.0090, "injection_ratio": 0.18},
    "10g5": {"range_pin": 0, "fref": 10.5e9, "code": 42, "code_step": 0.0024, "fl": 0.0100, "injection_ratio": 0.24},
}
LANES = (1, 2)
RUN = 10e-9
WINDOW = 4e-9


def pins(lane, code, range_pin):
    bits = "\n".join(f"vcode{lane}_{bit} code{lane}_src{bit} 0 {{vdd*{(code >> bit) & 1}}}\n"
                     f"rcode{lane}_{bit} code{lane}_src{bit} code{lane}_{bit} 1k" for bit in range(6))
    return bits + f"\nvrange{lane} range{lane}_src 0 {{vdd*{range_pin}}}\nrrange{lane} range{lane}_src range{lane} 1k"


def dac_deck(code, range_pin):
    """DC tune of both lanes' DACs.

    This deck and the core deck draw their mismatch apart, so a lane's shared bias mirror
    is drawn once for its DAC and again for its core.
    """
    lanes = []
    for lane in LANES:
        codes = " ".join(f"code{lane}_{bit}" for bit in range(5, -1, -1))
        lanes.append(f"""iref{lane} vdd iref{lane} 100u
xbias{lane} vdd 0 iref{lane} nc{lane}_1 nc{lane}_2 nc{lane}_3 ib_dac{lane} nc{lane}_4 segloc_bias
{pins(lane, code, range_pin)}
xdac{lane} vdd 0 {codes} range{lane} tune{lane} ib_dac{lane} segloc_dac
xcw{lane} tune{lane} 0 cparasitic c=15f""")
    loads = "\n".join(f"vnc{lane}_{k} nc{lane}_{k} 0 0.6" for lane in LANES for k in range(1, 5))
    return f"""
vdd vdd 0 {{vdd}}
{chr(10).join(lanes)}
{loads}
.control
op
print v(tune1) v(tune2)
.endc
"""


def core_deck(tune, range_pin, data):
    """Both lanes free-running with the reference at DC, tune set to each lane's DAC output through
    500 ohm, which stands in for the follower's output resistance."""
    lanes = []
    for lane in LANES:
        lanes.append(f"""iref{lane} vdd iref{lane} 100u
xbias{lane} vdd 0 iref{lane} ib_inbuf{lane} ib_inj{lane} ib_core{lane} nc{lane} ib_outbuf{lane} segloc_bias
vnc{lane} nc{lane} 0 0.6
xinbuf{lane} vdd 0 refp refn inj{lane}_p inj{lane}_n ib_inbuf{lane} segloc_inbuf
xinj{lane} vdd 0 inj{lane}_p inj{lane}_n tank{lane}_p tank{lane}_n ib_inj{lane} segloc_inj
xcoil{lane} tank{lane}_p tank{lane}_n vdd segloc_coil
xcore{lane} vdd 0 tank{lane}_p tank{lane}_n tune{lane} range{lane} ib_core{lane} segloc_core
xoutbuf{lane} vdd 0 tank{lane}_p tank{lane}_n out{lane}_p out{lane}_n ib_outbuf{lane} segloc_outbuf
clatch{lane}p out{lane}_p 0 30f
clatch{lane}n out{lane}_n 0 30f
vtune{lane} tune{lane}_src 0 {tune[lane]:.6f}
rtune{lane} tune{lane}_src tune{lane} 500
vrange{lane} range{lane}_src 0 {{vdd*{range_pin}}}
rrange{lane} range{lane}_src range{lane} 1k
ikick{lane} tank{lane}_n tank{lane}_p pulse(0 2.5m 0.1n 1p 1p 10p 1)""")
    probes = " ".join(f"v(tank{lane}_p) v(tank{lane}_n)" for lane in LANES)
    currents = " ".join(f"@n.xinj{lane}.xmt.nsg13_lv_pmos[ids] @n.xcore{lane}.xm1.nsg13_lv_nmos[ids] "
                        f"@n.xcore{lane}.xm2.nsg13_lv_nmos[ids]" for lane in LANES)
    return f"""
vdd vdd 0 {{vdd}}

* reference held at DC behind its 100 ohm source, shared by both lanes
vrefp srcp 0 0.9
vrefn srcn 0 0.9
rsp srcp refp 50
rsn srcn refn 50

{chr(10).join(lanes)}

.control
op
print {currents}
save {probes}
tran 4p {RUN:.3g} 0 4p
{chr(10).join(f"let tank{lane} = v(tank{lane}_p) - v(tank{lane}_n)" for lane in LANES)}
set wr_singlescale
wrdata {data} {' '.join(f"tank{lane}" for lane in LANES)}
.endc
"""


def printed(text, name):
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*({sim.NUMBER})\s*$", text)
    if not match:
        raise sim.SimulationError(f"no value of {name} in the log")
    return abs(float(match[1]))


def one_range(tag, nominal):
    text = sim.run(f"offset_dac_{tag}", dac_deck(nominal["code"], nominal["range_pin"]))
    tune = {lane: printed(text, f"v(tune{lane})") for lane in LANES}

    data = sim.folder() / f"offset_{tag}.txt"
    text = sim.run(f"offset_core_{tag}", core_deck(tune, nominal["range_pin"], data))
    strength = {}
    for lane in LANES:
        # Injection strength as the injector's switched tail against the core tail, from the operating point
        injector = printed(text, f"@n.xinj{lane}.xmt.nsg13_lv_pmos[ids]")
        core = printed(text, f"@n.xcore{lane}.xm1.nsg13_lv_nmos[ids]") + printed(text, f"@n.xcore{lane}.xm2.nsg13_lv_nmos[ids]")
        strength[lane] = injector / core
    time, waves = phase.read_wrdata(data, [f"tank{lane}" for lane in LANES])
    window = time >= RUN - WINDOW
    f0 = {}
    for lane in LANES:
        edges = phase.rising_crossings(time[window], waves[f"tank{lane}"][window])
        if edges.size < 20:
            raise sim.SimulationError(f"lane {lane} does not oscillate in range {tag}")
        f0[lane] = (edges.size - 1) / (edges[-1] - edges[0])

    # code nearest zero detuning of the first lane, on the typical code step
    fref, step = nominal["fref"], nominal["code_step"] * nominal["fref"]
    shift = int(np.clip(np.round((fref - f0[1]) / step), -nominal["code"], 63 - nominal["code"]))
    q = nominal["injection_ratio"] / (2 * nominal["fl"])
    mean_strength = np.mean(list(strength.values()))
    lane_phase = {}
    for lane in LANES:
        ratio = nominal["injection_ratio"] * strength[lane] / mean_strength
        lane_phase[lane] = float(locking.phase_for_detuning(f0[lane] + shift * step - fref, fref, q, ratio))
    print(f"f0_lane1_{tag}_ghz = {f0[1] / 1e9:.5f}")
    print(f"f0_lane2_{tag}_ghz = {f0[2] / 1e9:.5f}")
    print(f"tune_difference_{tag}_mv = {(tune[1] - tune[2]) * 1e3:.4f}")
    print(f"strength_difference_{tag}_pct = {(strength[1] / strength[2] - 1) * 100:.4f}")
    offset = lane_phase[1] - lane_phase[2]
    print(f"offset_{tag}_deg = {offset:.4f}")
    return offset


def main():
    try:
        offsets = {tag: one_range(tag, nominal) for tag, nominal in NOMINAL.items()}
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(list(offsets.values()))):
        print("offset failed: a lane does not lock at the code nearest zero detuning", file=sys.stderr)
        return 1
    print(f"offset_deg = {offsets['10g5']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
