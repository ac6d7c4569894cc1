"""Settling and overshoot of the dac bench's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from segloc import settling  # noqa: E402

PAIRS = ((0, 63), (12, 20), (20, 28), (28, 36))


def main():
    where = Path(os.environ.get("SIGNOFF_DIR", "."))
    steps, full = [], []
    for pin, name in ((1, "8.5 GHz"), (0, "10.5 GHz")):
        for low, high in PAIRS:
            record = where / f"dac_range{pin}_{low}_{high}.txt"
            time, tune, code = settling.read_columns(record, ["time", "v(tune)", "v(code_src)"])
            # The band is 0.2 LSB of the range's mean step, so a short step has its own LSB too.
            up, down = settling.full_scale(time, tune, code, codes=high - low + 1,
                                           min_span=0.05 * (high - low) / 63)
            print(f"{name} range, codes {low} and {high}: tune {up.initial:.4f} to {up.final:.4f} V, "
                  f"settling up {up.settle * 1e9:.3f} ns down {down.settle * 1e9:.3f} ns, "
                  f"overshoot up {up.overshoot * 100:.2f}% down {down.overshoot * 100:.2f}%")
            steps += [up, down]
            if (low, high) == PAIRS[0]:
                full += [up, down]
    settle, overshoot = settling.worst(steps)
    settle_full, overshoot_full = settling.worst(full)
    print(f"settle_ns = {settle * 1e9:.4f}")
    print(f"settle_full_scale_ns = {settle_full * 1e9:.4f}")
    print(f"overshoot_pct = {overshoot_full * 100:.3f}")
    print(f"overshoot_any_step_pct = {overshoot * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except settling.SettlingError as error:
        print(f"error: {error}")
        sys.exit(1)
