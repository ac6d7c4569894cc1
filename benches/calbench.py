#!/usr/bin/env python3
"""Calibration search against random lanes of the lane model and named cases, and its reset test (Icarus)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import icarus, sim  # noqa: E402

RTL = "rtl/segloc_cal.sv"
SEARCH = [RTL, "benches/calbench/segloc_lane_model.sv", "benches/calbench/segloc_cal_tb.sv"]
RESET = [RTL, "benches/calbench/segloc_cal_reset_tb.sv"]
FIGURES = ["lanes", "lanes_two_code_holes", "centred_pct", "cases_failed"]


def search(seeds):
    image = sim.folder("search") / "calbench.vvp"
    icarus.compile_image(SEARCH, image)
    return icarus.run(image, "calbench finished", [f"+seeds={seeds}"], minutes=15)


def reset():
    image = sim.folder("reset") / "reset.vvp"
    icarus.compile_image(RESET, image)
    return icarus.run(image, "reset test finished", minutes=5)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", default=str(sim.ROOT / "tests/cases/cal_seeds.txt"),
                        help="file of random lane seeds, one a line")
    seeds = Path(parser.parse_args().seeds).resolve()
    if not seeds.is_file():
        raise sim.SimulationError(f"no seed file {seeds}")

    searched, reset_text = sim.run_all([lambda: search(seeds), reset])

    for line in searched.split("\n"):
        if line.startswith(("miss ", "case ")):
            print(line)
    found = icarus.figures(searched, FIGURES)
    found.update(icarus.figures(reset_text, ["reset_checks", "reset_unknown"]))
    for name in FIGURES:
        print(f"{name} = {found[name]:g}")
    print(f"reset_checks = {found['reset_checks']:g}")
    print(f"reset_unknown = {found['reset_unknown']:g}")
    print(f"cpu_minutes = {sim.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
