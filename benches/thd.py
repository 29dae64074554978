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
    cm_peaks = {}
    for level in LEVELS_UVPP:
        table = spice.read_wrdata(run / f"thd_{level}.txt")
        time, vd, ocm = table["time"], table["vd"], table["ocm"]
        thd = measure.thd_percent(time, vd, FREQUENCY, START, STOP, harmonics=9)
        print(f"thd_at_{level // 1000}mvpp_pct = {thd:.6g}")
        levels.append(level / 1000)
        thds.append(thd)

        # the common mode is read against its own value before the signal starts
        if level <= 14000:
            cm_peaks[level] = measure.peak_deviation(time, ocm, START, STOP, ocm[0])

    crossing = measure.level_at_thd(levels, thds, limit=1.0)
    if crossing.flag == "upper_bound":
        print("note: THD is over 1 % at the lowest level; range_mvpp is extrapolated below it")
    elif crossing.flag == "lower_bound":
        print("note: THD stays under 1 % up to the highest level; range_mvpp is that level, a lower bound")
    _, cm_peak = measure.worst(cm_peaks, highest=True)
    print(f"thd_pct = {thds[0]:.6g}")
    print(f"range_mvpp = {measure.range_at_thd(crossing, thds[0]):.6g}")
    print(f"cm_peak_mv = {1000 * cm_peak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
