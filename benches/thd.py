"""Post step of the thd bench: THD against level, the 1 % crossing and the output common-mode peak."""

import os
import sys
from pathlib import Path

from ishex import measure, spice

FREQUENCY = 1e3
LEVELS_UVPP = (10000, 14000, 20000, 28000)
START, STOP = 2e-3, 4e-3
ACCURACY_PCT = 1.0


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

    # the deck's search adds levels near the crossing
    for path in sorted(run.glob("thd_search_*.txt")):
        table = spice.read_wrdata(path)
        level = int(path.stem.removeprefix("thd_search_"))
        thd = measure.thd_percent(table["time"], table["vd"], FREQUENCY, START, STOP, harmonics=9)
        print(f"search_{level}uvpp_thd_pct = {thd:.6g}")
        if level / 1000 not in levels:
            levels.append(level / 1000)
            thds.append(thd)

    crossing = measure.level_at_thd(levels, thds, limit=1.0)
    if crossing.flag == "upper_bound":
        print("note: THD is over 1 % at the lowest level; range_mvpp is extrapolated below it")
    elif crossing.flag == "lower_bound":
        print("note: THD stays under 1 % up to the highest level; range_mvpp is that level, a lower bound")
    else:
        nearest = min(abs(level / crossing.value - 1) for level in levels)
        print(f"range_nearest_level_pct = {100 * nearest:.4g}")
        if 100 * nearest > ACCURACY_PCT:
            print(f"thd: no level within {ACCURACY_PCT} % of the 1 % crossing at {crossing.value:.4g} mVpp")
            return 1
    _, cm_peak = measure.worst(cm_peaks, highest=True)
    print(f"thd_pct = {thds[0]:.6g}")
    print(f"range_mvpp = {measure.range_at_thd(crossing, thds[0]):.6g}")
    print(f"cm_peak_mv = {1000 * cm_peak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
