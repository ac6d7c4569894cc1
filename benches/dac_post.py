"""Settling and overshoot of the dac bench's two records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import settling  # noqa: E402


def main():
    where = Path(os.environ.get("SIGNOFF_DIR", "."))
    steps = []
    for pin, name in ((1, "8.5 GHz"), (0, "10.5 GHz")):
        time, tune, code = settling.read_columns(where / f"dac_range{pin}.txt", ["time", "v(tune)", "v(code_src)"])
        up, down = settling.full_scale(time, tune, code)
        print(f"{name} range: tune {up.initial:.4f} to {up.final:.4f} V, settling up {up.settle * 1e9:.3f} ns "
              f"down {down.settle * 1e9:.3f} ns, overshoot up {up.overshoot * 100:.2f}% down {down.overshoot * 100:.2f}%")
        steps += [up, down]
    settle, overshoot = settling.worst(steps)
    print(f"settle_ns = {settle * 1e9:.4f}")
    print(f"overshoot_pct = {overshoot * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except settling.SettlingError as error:
        print(f"error: {error}")
        sys.exit(1)
