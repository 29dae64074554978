"""Post step of the stab bench: phase margins of the two loops from double injection."""

import os
import sys
from pathlib import Path

from ishex import measure, spice


LOOPS = {"normal": 1, "fast_settle": 2, "common_mode": 3}


def margin(run, loop):
    voltage = spice.read_wrdata(run / f"stab_{LOOPS[loop]}_v.txt")
    current = spice.read_wrdata(run / f"stab_{LOOPS[loop]}_i.txt")
    gain = measure.loop_gain_double_injection(voltage["vin"], voltage["vout"], current["iin"], current["iout"])
    degrees, unity = measure.phase_margin(voltage["frequency"], gain)
    print(f"pm_{loop}_loop_deg = {degrees:.6g}")
    print(f"f_unity_{loop}_loop_khz = {unity / 1e3:.6g}")
    return degrees


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    differential = {loop: margin(run, loop) for loop in ("normal", "fast_settle")}
    _, lowest = measure.worst(differential, highest=False)
    print(f"pm_dm_deg = {lowest:.6g}")
    print(f"pm_cm_deg = {margin(run, 'common_mode'):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
