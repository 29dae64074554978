"""Post step of the rfi bench: each entry's shift and its parts, the worse entry, and the predictor beside them."""

import os
import sys
from pathlib import Path

from ishex import measure, rfi, spice

GATES = ("xdut.xp", "xdut.xn")
ENTRIES = ("p", "n")


PROBE_STEPS = 13
PROBES = {("p", "p"): 1, ("p", "n"): 2, ("n", "p"): 3, ("n", "n"): 4}


def rps_part(values, entry, gain):
    """Input-referred offset of the two pseudo-resistors, each nulled at its own carrier amplitude."""
    offsets = []
    for side in ENTRIES:
        probe = PROBES[(entry, side)]
        levels = [values[f"rps_inner_{probe}_{step}"] for step in range(PROBE_STEPS)]
        means = [values[f"rps_mean_{probe}_{step}"] for step in range(PROBE_STEPS)]
        offsets.append(measure.mean_current_null(levels, means) - values[f"rps_level_{probe}"])
    return 1000 * (offsets[0] - offsets[1]) / gain, 1000 * offsets[0], 1000 * offsets[1]


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = spice.read_values(run / "run.log")
    gain = values["gain_signed"]
    carrier_hz = values["carrier_hz"]
    window = (values["window_start"], values["window_stop"])

    # an extracted core brings no diodes, and then show d writes no table
    elements = spice.read_listing(run / "listing.txt")
    shows = ["show_m.txt"] + (["show_d.txt"] if any(element.kind == "d" for element in elements) else [])

    shifts, parts = {}, {}
    for entry in ENTRIES:
        channel = values[f"channel_{entry}"]
        # the switch's dc sits ahead of the gain; on the negative input it counts against the difference
        switch = values[f"sel_{entry}"] * (1 if entry == "p" else -1)
        rps, battery_p, battery_n = rps_part(values, entry, gain)
        pair, figures = rfi.run(run, GATES, carrier_hz, window, shows, "listing.txt",
                                f"carrier_{entry}.txt", columns=["xp", "xn"])
        shifts[entry] = measure.rfi_shift(channel, rps)
        parts[entry] = dict(pair_mv=channel - switch, switch_mv=switch, rps_mv=rps,
                            predicted_mv=figures["predicted_mv"])
        print(f"shift_{entry}_mv = {shifts[entry]:.6g}")
        print(f"pair_{entry}_mv = {channel - switch:.6g}")
        print(f"predicted_{entry}_mv = {figures['predicted_mv']:.6g}")
        print(f"rps_{entry}_mv = {rps:.6g}")
        print(f"rps_battery_{entry}_p_mv = {battery_p:.6g}")
        print(f"rps_battery_{entry}_n_mv = {battery_n:.6g}")

    for name in ("ic", "gm_us", "gp_per_v", "cgs1_ff", "cgs2_ff", "ct_ff", "it_ua", "re_y_us", "abs_y_us"):
        print(f"pred_{name} = {figures[name]:.6g}")
    for name, value in rfi.ct_parts(pair, elements).items():
        print(f"ct_{name}_ff = {value * 1e15:.6g}")

    print(f"mirror_pct = {measure.mirror_mismatch_percent(values['channel_p'], values['channel_n']):.6g}")
    worse, shift = measure.largest_magnitude(shifts)
    for name, value in parts[worse].items():
        print(f"{name} = {value:.6g}")
    print(f"shift_mv = {shift:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
