"""Post step of the rps bench: the input-side offset at which the swung pseudo-resistor carries no mean current."""

import os
import sys
from pathlib import Path

from ishex import measure, spice

OFFSETS_V = (-0.1, -0.03, 0.0, 0.03, 0.1, 0.2, 0.4)


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = spice.read_values(run / "run.log")
    late = [(offset, values[f"imean_{copy}"]) for copy, offset in enumerate(OFFSETS_V, start=1)]
    early = [(offset, values[f"iearly_{copy}"]) for copy, offset in enumerate(OFFSETS_V, start=1)]
    null = measure.zero_crossing(late)
    before = measure.zero_crossing(early)
    if null.flag != "interpolated":
        print(f"note: every copy carries current one way; the null lies {null.flag} the offsets run")
    print(f"rps_null_early_mv = {1000 * before.value:.6g}")
    print(f"rps_null_mv = {1000 * null.value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
