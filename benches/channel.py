"""Post step of the channel bench: test-mode gain against the gain through the electrodes."""

import math
import os
import sys
from pathlib import Path

from ishex import measure, spice

# both steps are worth 1 mV at the input: the unit test capacitor takes 100 mV
STEP_V = 1e-3
DELAY = 50e-6
BEFORE = 1e-6


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = spice.read_wrdata(run / "channel.txt")
    time, vd = table["time"], table["vd"]
    state1, state0, step = table["v(state1)"], table["v(state0)"], table["v(stepv)"]
    half = 0.5 * max(state0.max(), state1.max())

    positive = measure.edge_time(time, state0, half)
    negative = measure.edge_time(time, state1, half, after=positive)
    normal = measure.edge_time(time, state0, half, after=negative)
    electrode = measure.edge_time(time, step, 0.5 * STEP_V, after=normal)
    print(f"t_positive_us = {positive * 1e6:.6g}")
    print(f"t_negative_us = {negative * 1e6:.6g}")
    print(f"t_normal_us = {normal * 1e6:.6g}")

    rise = measure.step_height(time, vd, positive, DELAY, BEFORE)
    fall = measure.step_height(time, vd, negative, DELAY, BEFORE)
    through = measure.step_height(time, vd, electrode, DELAY, BEFORE)
    test_gain, electrode_gain, error = measure.test_mode_error(rise, fall, through, STEP_V)
    print(f"test_gain = {test_gain:.6g}")
    print(f"electrode_gain = {electrode_gain:.6g}")
    print(f"gain_db = {20 * math.log10(abs(electrode_gain)):.6g}")
    print(f"test_gain_err_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
