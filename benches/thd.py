"""Post step of the thd bench: THD against level, the 1 % crossing and the output common-mode peak."""

import os
import sys
from pathlib import Path

from ishex import measure, spice

FREQUENCY = 1e3
LEVELS_UVPP = (10000, 14000, 20000, 28000)
START, STOP = 2e-3, 4e-3


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    levels, thds = [], []
    cm_peak = 0.0
    for level in LEVELS_UVPP:
        table = spice.read_wrdata(run / f"thd_{level}.txt")
        time, vd, ocm = table["time"], table["vd"], table["ocm"]
        thd = measure.thd_percent(time, vd, FREQUENCY, START, STOP, harmonics=9)
        print(f"thd_at_{level // 1000}mvpp_pct = {thd:.6g}")
        levels.append(level / 1000)
        thds.append(thd)

        # the common mode is read against its own value before the signal starts
        if level <= 14000:
            baseline = ocm[0]
            cm_peak = max(cm_peak, measure.peak_deviation(time, ocm, START, STOP, baseline))

    crossing = measure.level_at_thd(levels, thds, limit=1.0)
    range_mvpp = crossing.value
    if crossing.flag == "upper_bound":
        # third-order distortion grows with the square of the level
        range_mvpp = crossing.value * (1.0 / thds[0]) ** 0.5
        print(f"note: THD is over 1 % at the lowest level; range_mvpp is extrapolated from it")
    elif crossing.flag == "lower_bound":
        print(f"note: THD stays under 1 % up to the highest level; range_mvpp is that level, a lower bound")
    print(f"thd_pct = {thds[0]:.6g}")
    print(f"range_mvpp = {range_mvpp:.6g}")
    print(f"cm_peak_mv = {1000 * cm_peak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
