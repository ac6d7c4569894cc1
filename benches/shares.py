#!/usr/bin/env python3
"""Offset shares by device group at tt: df0/dp of every kit mismatch parameter, taken as linear, times its sigma."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from offset import FREE_RUN, NOMINAL, START_SWING, STEP  # noqa: E402
from segloc import blocks, phase, shares, sim  # noqa: E402

CELLS = {
    "xcore": "segloc_core",
    "xinj": "segloc_inj",
    "xoutbuf": "segloc_outbuf",
    "xbias": "segloc_bias",
    "xinbuf": "segloc_inbuf",
}
PAIRS = [("tank_p", "tank_n"), ("bank_p", "bank_n"), ("fold_a", "fold_b"), ("inp", "inn"),
         ("outp", "outn"), ("refp", "refn"), ("drain_p", "drain_n")]
GROUPS = ("varactors", "pair", "bank", "injector", "outbuf", "bias", "inbuf")
CORE_GROUPS = GROUPS[:4]
# The bias block's output to the DAC moves tune alone, which is the tune share's.
LEFT_OUT = {"xbias.xmp4"}

# reference held at DC behind its 100 ohm source, as the offset bench's before it starts
REFERENCE = """vcm cm 0 0.9
rsp cm refp 50
rsn cm refn 50"""


def group_of(device):
    if device.cell == "xcore":
        if device.model == "sg13_lv_pmos" and "tune" in device.nets:
            return "varactors"
        if {"tail", "tail_sw", "ibias"} & set(device.nets):
            return "pair"
        return "bank"
    return {"xinj": "injector", "xoutbuf": "outbuf", "xbias": "bias", "xinbuf": "inbuf"}[device.cell]


def one_range(tag, point, runs):
    """The offset bench's core run before its reference starts, nominal and then once for each
    perturbation, with the DAC's bias input held at its operating point, so that nothing but the
    core's own devices moves f0."""
    name = f"shares_{tag}"
    data = sim.folder(name) / "f0"
    transient = f"tran {STEP:.3g} {FREE_RUN[1]:.4g} 0 {STEP:.3g}"
    body = shares.free_running_deck(blocks.point_deck(point, REFERENCE), point.bias, START_SWING, runs,
                                    transient, data)
    sim.run(name, body, minutes=15)

    f0 = []
    for index in range(len(runs) + 1):
        time, waves = phase.read_wrdata(f"{data}_{index}.txt", ["tank"])
        f0.append(shares.frequency(time, waves["tank"], FREE_RUN))
    return f0[0], f0[1:]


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
        points = blocks.dac_points("shares_dac", [(NOMINAL[tag].code[temperature], NOMINAL[tag].range_pin)
                                                  for tag in tags])
        results = sim.run_all([lambda tag=tag, point=point: one_range(tag, point, runs)
                               for tag, point in zip(tags, points)])
        sigmas = [shares.group_sigmas(runs, moved, f0) for f0, moved in results]
        for found in sigmas:
            if set(found) != set(GROUPS):
                raise sim.SimulationError(f"runs moved the groups {sorted(found)}, not {sorted(GROUPS)}")
    except (sim.SimulationError, phase.MeasurementError) as error:
        print(f"shares failed: {error}", file=sys.stderr)
        return 1

    print(f"runs_per_range = {len(runs) + 1}")
    for tag, point, (f0, moved), sigma in zip(tags, points, results, sigmas):
        nominal = NOMINAL[tag]
        print(f"tune_{tag}_mv = {point.tune * 1e3:.3f}")
        print(f"gate_resistance_{tag}_kohm = {point.resistance / 1e3:.3f}")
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
    sim.report_runs()
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
