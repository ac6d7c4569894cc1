#!/usr/bin/env python3
"""Datasheet tables and plots from a sign-off run: the model bench at every corner and the lane at tt."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import phase  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RANGES = {"8g5": "8.5 GHz range", "10g5": "10.5 GHz range"}
MARK = "Made by doc/figures.py (make datasheet)"
STEP_TIME = 10e-9  # the lane's stepped run: the 0 deg code for 10 ns, then the +30 deg code


def read_tables(runs):
    """{corner: {range: (phase per code, locked per code)}} from the model bench's CSV of each corner."""
    tables = {}
    for corner in CORNERS:
        path = Path(runs) / "spec" / "model" / corner / "model_phases.csv"
        if not path.exists():
            raise SystemExit(f"no model bench table at {path}: run make test first")
        by_range = {}
        with open(path) as table:
            for row in csv.DictReader(table):
                codes = by_range.setdefault(row["range"], {})
                locked = row["locked"] == "1"
                codes[int(row["code"])] = (float(row["phase_deg"]) if locked else np.nan, locked)
        for tag in RANGES:
            if sorted(by_range.get(tag, {})) != list(range(64)):
                raise SystemExit(f"{path}: range {tag} does not hold all 64 codes")
        tables[corner] = {tag: (np.array([by_range[tag][code][0] for code in range(64)]),
                                np.array([by_range[tag][code][1] for code in range(64)]))
                          for tag in RANGES}
    return tables


def write_rst(tables, path):
    lines = [f".. {MARK} from the model bench's run at each corner in a sign-off run; do not edit.", ""]
    for tag, title in RANGES.items():
        lines += [title, "-" * len(title), "",
                  f"Model phase in degrees against the phase at zero detuning, reference at the range centre. "
                  f"A dash marks a code that does not lock.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Code"]
        lines += [f"     - {corner}" for corner in CORNERS]
        for code in range(64):
            lines.append(f"   * - {code}")
            for corner in CORNERS:
                value, locked = tables[corner][tag][0][code], tables[corner][tag][1][code]
                lines.append(f"     - {value:.1f}" if locked else "     - -")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def plot_phases(tables, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (tag, title) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            values, locked = tables[corner][tag]
            axis.plot(np.arange(64), np.where(locked, values, np.nan), label=corner, linewidth=1.2)
        axis.axhspan(-60, 60, color="0.93", zorder=0)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("phase against zero detuning (deg)")
    axes[1].legend(fontsize=8)
    figure.text(0.99, 0.01, f"{MARK}, model bench", ha="right", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_relock(run, path):
    """Per-cycle phase of the lane's stepped run around the 0 to +30 deg step, both ranges."""
    figure, axis = plt.subplots(figsize=(6, 3.2))
    folder = Path(run) / "spec" / "lane" / "tt"
    for tag, title in RANGES.items():
        data = folder / f"lane_{tag}_stepped" / f"lane_{tag}_stepped.txt"
        if not data.exists():
            raise SystemExit(f"no lane waveform at {data}: run make test first")
        time, waves = phase.read_wrdata(data, ["reference", "output", "supply"])
        record = phase.cycle_phase(time, waves["reference"], waves["output"])
        before = phase.lock_test(record, stop=STEP_TIME)
        axis.plot(record.time * 1e9, phase.wrap_deg(record.phase - before.phase), label=title, linewidth=1.2)
    axis.axvline(STEP_TIME * 1e9, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlim(STEP_TIME * 1e9 - 2, STEP_TIME * 1e9 + 15)
    axis.set_xlabel(f"time (ns), code step at {STEP_TIME * 1e9:.0f} ns")
    axis.set_ylabel("phase against the 0 deg code (deg)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.text(0.99, 0.01, f"{MARK}, lane bench at tt", ha="right", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["tables", "relock"])
    parser.add_argument("runs", help="folder of the sign-off run (build/signoff/segloc)")
    parser.add_argument("outputs", nargs="+")
    arguments = parser.parse_args()
    if arguments.what == "tables":
        tables = read_tables(arguments.runs)
        write_rst(tables, arguments.outputs[0])
        plot_phases(tables, arguments.outputs[1])
    else:
        plot_relock(arguments.runs, arguments.outputs[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
