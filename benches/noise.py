"""Post step of the noise bench: the devices with the largest share of the input noise."""

import os
import sys
from pathlib import Path

from ishex import measure, spice

LISTED = 6


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    totals = {name: value for name, value in spice.read_values(run / "noise_share.txt").items()
              if name.startswith("inoise_total")}
    for device, rms, share in measure.noise_shares(totals)[:LISTED]:
        print(f"share: {device} {rms * 1e6:.3f} uVrms, {100 * share:.1f} % of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
