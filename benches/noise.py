"""Post step of the noise bench: the devices with the largest share of the input noise, and the groups."""

import math
import os
import sys
from pathlib import Path

from ishex import measure, noise, spice

LISTED = 6


def top_level(values):
    """Input noise vectors, with the bench's own elements named like the circuit's.

    ngspice joins a top-level element to the vector name with _ (inoise_total_rinp,
    inoise_total_rinp_thermal) where it uses . below a subcircuit."""
    totals = {}
    for name, value in values.items():
        if not name.startswith("inoise_total"):
            continue
        if name.startswith("inoise_total_"):
            element = name[len("inoise_total_"):]
            stem, _, source = element.rpartition("_")
            if source in ("thermal", "1overf") and f"inoise_total_{stem}" in values:
                continue
            name = "inoise_total." + element
        totals[name] = value
    return totals


def group_of(device, added):
    if device in added:
        return added[device]
    if device.startswith("m.xdut.xcore.") or device.startswith("r.xdut.xcore."):
        return "ota"
    return "other"


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = spice.read_values(run / "run.log")
    if "noise_sources_bad" not in log:
        print("the added noise sources were not set (no noise_sources_bad line)")
        return 1
    if log["noise_sources_bad"] != 0:
        print(f"{int(log['noise_sources_bad'])} added noise sources had no positive density")
        return 1

    totals = top_level(spice.read_values(run / "noise_share.txt"))
    shares = measure.noise_shares(totals)
    added = noise.groups_of(device for device, _, _ in shares)
    if not added:
        print("no added noise source among the noise vectors")
        return 1

    powers = {}
    for device, rms, _ in shares:
        group = group_of(device, added)
        powers[group] = powers.get(group, 0.0) + rms ** 2
    for group in ("ota", "reset", "string", "channel", "extra", "other"):
        print(f"{group}_uvrms = {math.sqrt(powers.get(group, 0.0)) * 1e6:.4g}")
    junction = powers.get("reset", 0.0) + powers.get("string", 0.0) + powers.get("extra", 0.0)
    print(f"junction_uvrms = {math.sqrt(junction) * 1e6:.4g}")
    print(f"added_uvrms = {math.sqrt(junction + powers.get('channel', 0.0)) * 1e6:.4g}")

    for device, rms, share in shares[:LISTED]:
        print(f"share: {device} {rms * 1e6:.3f} uVrms, {100 * share:.1f} % of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
