"""Post step of the startup bench: time until both common modes and the output settle."""

import os
import sys
from pathlib import Path

from ishex import measure, spice

BAND = 10e-3


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = spice.read_wrdata(run / "startup.txt")
    time = table["time"]
    waveforms = [table["icm"], table["ocm"], table["vd"]]
    settle = measure.settling_time(time, waveforms, BAND, start=time[0])
    print(f"final_icm_v = {table['icm'][-1]:.6g}")
    print(f"final_vd_mv = {1000 * table['vd'][-1]:.6g}")
    print(f"settle_ms = {1000 * settle:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
