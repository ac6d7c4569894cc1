#!/usr/bin/env python3
"""Offset shares by device group at tt: df0/dp of every kit mismatch parameter, taken as linear, times its sigma."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from offset import FREE_RUN, NOMINAL, START_SWING, STEP  # noqa: E402
from segloc import phase, shares, sim  # noqa: E402

CELLS = {
    "xlane.xcore": "segloc_core",
    "xlane.xinj": "segloc_inj",
    "xlane.xoutbuf": "segloc_outbuf",
    "xlane.xbias": "segloc_bias",
    "xlane.xinbuf": "segloc_inbuf",
}
PAIRS = [("tank_p", "tank_n"), ("bank_p", "bank_n"), ("fold_a", "fold_b"), ("inp", "inn"),
         ("outp", "outn"), ("refp", "refn"), ("drain_p", "drain_n")]
GROUPS = ("varactors", "pair", "bank", "injector", "outbuf", "bias", "inbuf")
CORE_GROUPS = GROUPS[:4]
# The bias block's output to the DAC moves tune alone, which is the tune share's.
LEFT_OUT = {"xlane.xbias.xmp4"}
TEST_CURRENT = 1e-6  # A into the follower's gate, for the selection's resistance


def group_of(device):
    if device.cell == "xlane.xcore":
        if device.model == "sg13_lv_pmos" and "tune" in device.nets:
            return "varactors"
        if {"tail", "tail_sw", "ibias"} & set(device.nets):
            return "pair"
        return "bank"
    return {"xlane.xinj": "injector", "xlane.xoutbuf": "outbuf", "xlane.xbias": "bias",
            "xlane.xinbuf": "inbuf"}[device.cell]


def pins(nominal, code):
    lines = [f"vcode{bit} code{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(6)]
    lines.append(f"vrange range 0 {{vdd*{nominal.range_pin}}}")
    return "\n".join(lines)


def operating_point(tag, nominal, code):
    """Tune, the follower's gate with the resistance behind it, and the DAC's bias input at the
    code, from the whole lane's operating point with the reference at its common mode."""
    name = f"shares_op_{tag}"
    body = f"""
.include {sim.ROOT / 'cells/segloc_lane.spice'}
vdd vdd 0 {{vdd}}
iref vdd iref 100u
vcm cm 0 0.9
rsp cm refp 50
rsn cm refn 50
{pins(nominal, code)}
itest 0 xlane.xdac.gate 0
xlane vdd 0 refp refn outp outn code5 code4 code3 code2 code1 code0 range iref segloc_lane
.control
op
let tune_op = v(xlane.tune)
let gate_op = v(xlane.xdac.gate)
let dac_bias_op = v(xlane.ib_dac)
print tune_op gate_op dac_bias_op
alter itest dc = {TEST_CURRENT}
op
let gate_test = v(xlane.xdac.gate)
print gate_test
.endc
"""
    found = sim.values(sim.run(name, body, minutes=5))
    missing = {"tune_op", "gate_op", "dac_bias_op", "gate_test"} - set(found)
    if missing:
        raise sim.SimulationError(f"{name}: no {', '.join(sorted(missing))} in the log")
    resistance = (found["gate_test"] - found["gate_op"]) / TEST_CURRENT
    if not 10 < resistance < 1e6:
        raise sim.SimulationError(f"{name}: the selection's resistance reads {resistance:.3g} ohm")
    return found["tune_op"], found["gate_op"], resistance, found["dac_bias_op"]


def one_range(tag, nominal, temperature, runs):
    code = nominal.code[temperature]
    tune, gate, resistance, dac_bias = operating_point(tag, nominal, code)

    name = f"shares_{tag}"
    folder = sim.folder(name)
    lane = folder / "segloc_lane_free.spice"
    text = shares.lane_without_dac((sim.ROOT / "cells/segloc_lane.spice").read_text(),
                                   Path(sim.setting("SIGNOFF_NETLIST")).read_text(), gate, resistance, dac_bias)
    lane.write_text(text + "\n")
    vdd = float(sim.setting("SIGNOFF_VDD"))
    transient = f"tran {STEP:.3g} {FREE_RUN[1]:.4g} 0 {STEP:.3g}"
    data = folder / "f0"
    lines = shares.control(runs, transient, "v(xlane.tank_p) - v(xlane.tank_n)", data)
    body = f"""
.include {lane}
.option method=trap
vdd vdd 0 {{vdd}}
iref vdd iref 100u
vcm cm 0 0.9
rsp cm refp 50
rsn cm refn 50
{pins(nominal, code)}
xlane vdd 0 refp refn outp outn code5 code4 code3 code2 code1 code0 range iref segloc_lane_free
clatch_p outp 0 30f
clatch_n outn 0 30f
.ic v(xlane.tank_p)={vdd + START_SWING:.4f} v(xlane.tank_n)={vdd - START_SWING:.4f}

.control
save v(xlane.tank_p) v(xlane.tank_n)
set wr_singlescale
{chr(10).join(lines)}
.endc
"""
    sim.run(name, body, minutes=15)

    f0 = []
    for index in range(len(runs) + 1):
        time, waves = phase.read_wrdata(f"{data}_{index}.txt", ["tank"])
        f0.append(shares.frequency(time, waves["tank"], FREE_RUN))
    return tune, resistance, f0[0], f0[1:]


def main():
    temperature = int(round(float(sim.setting("SIGNOFF_TEMP"))))
    try:
        netlist = Path(sim.setting("SIGNOFF_NETLIST")).read_text()
        kit = shares.kit_mismatch(shares.models_folder(Path(sim.setting("SIGNOFF_HEADER")).read_text()))
        grouped = []
        for cell, subckt in CELLS.items():
            devices = [device for device in shares.cell_devices(netlist, subckt, cell) if device.path not in LEFT_OUT]
            if not devices:
                raise sim.SimulationError(f"no kit devices in {subckt}")
            for lump in shares.lumps(devices, PAIRS, shares.subckt_ports(netlist, subckt)):
                grouped.append((group_of(lump[0]), lump))
        runs = shares.perturbations(grouped, kit)
        for nominal in NOMINAL.values():
            if temperature not in nominal.code:
                raise sim.SimulationError(f"no typical code at {temperature} C")
        tags = list(NOMINAL)
        results = sim.run_all([lambda tag=tag: one_range(tag, NOMINAL[tag], temperature, runs) for tag in tags])
        sigmas = [shares.group_sigmas(runs, moved, f0) for _, _, f0, moved in results]
        for found in sigmas:
            if set(found) != set(GROUPS):
                raise sim.SimulationError(f"runs moved the groups {sorted(found)}, not {sorted(GROUPS)}")
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"shares failed: {error}", file=sys.stderr)
        return 1

    print(f"runs_per_range = {len(runs) + 1}")
    for tag, (tune, resistance, f0, moved), sigma in zip(tags, results, sigmas):
        nominal = NOMINAL[tag]
        print(f"tune_{tag}_mv = {tune * 1e3:.3f}")
        print(f"gate_resistance_{tag}_kohm = {resistance / 1e3:.3f}")
        print(f"f0_{tag}_ghz = {f0 / 1e9:.6f}")
        share = {}
        for group in GROUPS:
            share[group] = 2 ** 0.5 * nominal.slope * sigma[group]
            print(f"sigma_f0_{group}_{tag}_mhz = {sigma[group] / 1e6:.4f}")
            print(f"share_{group}_{tag}_deg = {share[group]:.4f}")
        print(f"share_sum_core_{tag}_deg = {sum(share[group] ** 2 for group in CORE_GROUPS) ** 0.5:.4f}")
        print(f"share_sum_{tag}_deg = {sum(value ** 2 for value in share.values()) ** 0.5:.4f}")
        table = sim.folder(f"shares_{tag}") / "lumps.txt"
        table.write_text("".join(f"{group:10s} {label:40s} {sigma / 1e6:9.5f} MHz\n"
                                 for label, group, sigma in shares.lump_sigmas(runs, moved, f0)))
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
