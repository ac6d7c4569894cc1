#!/usr/bin/env python3
"""Routed calibration logic from the stock flow: worst slack of its slow and fast corners, and its violations."""

import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import flowreports, sim  # noqa: E402

DESIGN = "ihp-sg13g2/segloc_cal/base"
CORNERS = {"slow", "fast"}

# The per-corner report and the flow's own worst slack are printed to 4 digits.
AGREEMENT_NS = 1e-3


def run_flow(work):
    log = sim.folder() / "flow.log"
    with log.open("w") as out:
        done = subprocess.run(["bash", str(sim.ROOT / "flow/run.sh"), str(work)], cwd=sim.ROOT,
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "\n".join(log.read_text().split("\n")[-30:])
        raise flowreports.FlowReportError(f"the flow failed with exit status {done.returncode}; "
                                          f"its log ends:\n{tail}")


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    corners = flowreports.corner_slacks(flowreports.read(reports / "6_finish_corners.rpt"))
    names = {corner.name for corner in corners}
    if names != CORNERS:
        raise flowreports.FlowReportError(f"corners {sorted(names)} in place of {sorted(CORNERS)}")
    setup, hold = flowreports.worst(corners)

    # The flow's own worst slack over both corners must agree with the per-corner report.
    final = flowreports.metrics(flowreports.read(logs / "6_report.json"), [
        "finish__timing__setup__ws", "finish__timing__hold__ws",
        "finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"])
    for check, corner, value in (("setup", setup, setup.setup), ("hold", hold, hold.hold)):
        flow_value = final[f"finish__timing__{check}__ws"]
        if abs(flow_value - value) > AGREEMENT_NS:
            raise flowreports.FlowReportError(f"worst {check} slack {flow_value:.4f} ns of the flow against "
                                              f"{value:.4f} ns at corner {corner.name}")

    route = flowreports.metrics(flowreports.read(logs / "5_2_route.json"), [
        "detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    drc = flowreports.drc_violations(flowreports.read(reports / "5_route_drc.rpt"))
    if drc != route["detailedroute__route__drc_errors"]:
        raise flowreports.FlowReportError(f"{drc} violations in the DRC report against "
                                          f"{route['detailedroute__route__drc_errors']} in the router's metrics")
    flowreports.read(reports / "drt_antennas.log")
    antennas = flowreports.antenna_nets(flowreports.read(logs / "5_2_route.log"))
    if antennas != route["detailedroute__antenna__violating__nets"]:
        raise flowreports.FlowReportError(f"{antennas} antenna nets in the route log against "
                                          f"{route['detailedroute__antenna__violating__nets']} in its metrics")

    for corner in corners:
        print(f"setup_slack_{corner.name}_ns = {corner.setup:.4f}")
        print(f"hold_slack_{corner.name}_ns = {corner.hold:.4f}")
    print(f"cells = {final['finish__design__instance__count__stdcell']}")
    print(f"area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antennas}")
    print(f"setup_slack_ns = {setup.setup:.4f}")
    print(f"hold_slack_ns = {hold.hold:.4f}")
    print(f"violations = {drc + antennas}")


def main():
    if not (sim.ROOT / "rtl/segloc_cal.sv").is_file():
        print("flow failed: rtl/segloc_cal.sv is missing", file=sys.stderr)
        return 1
    work = sim.folder("orfs")
    start = time.monotonic()
    try:
        run_flow(work)
        figures(work)
    except (flowreports.FlowReportError, sim.SimulationError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
