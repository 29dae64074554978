"""Post step of the rfi bench: the shift's parts, their sum, and the predictor beside them."""

import os
import sys
from pathlib import Path

from ishex import measure, rfi, spice

CARRIER_HZ = 100e6
WINDOW = (160.05e-6, 160.95e-6)
GATES = ("xdut.xp", "xdut.xn")


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = spice.read_values(run / "run.log")
    channel = values["channel_shift_mv"]
    switch = values["switch_mv"]
    rps = values["rps_mv"]

    pair, figures = rfi.run(run, GATES, CARRIER_HZ, WINDOW, ["show_m.txt", "show_d.txt"], "listing.txt",
                            "carrier.txt", columns=["xp", "xn"])
    for name in ("ic", "gm_us", "gp_per_v", "cgs1_ff", "cgs2_ff", "ct_ff", "it_ua", "re_y_us", "abs_y_us", "phi_deg"):
        print(f"pred_{name} = {figures[name]:.6g}")

    print(f"pair_mv = {channel - switch:.6g}")
    print(f"shift_mv = {measure.rfi_shift(channel, rps):.6g}")
    print(f"predicted_mv = {figures['predicted_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
