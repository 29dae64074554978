"""Post step of the startup bench: time from the supply ramp until the channel is settled, signal included."""

import os
import sys
from pathlib import Path

import numpy as np

from ishex import measure, spice

TONE_HZ = 20e3
TONE_MV = 1.0
BAND = 10e-3
GAIN_BAND = 0.01
SPAN = 1e-3
DRIFT = 1e-3
STEP = 0.5e-6

VCM = "v(xdut.vcm)"
VGRPS = "v(xdut.xframe.vgrps)"
GATES = ("v(xdut.xframe.xrpsp.gb)", "v(xdut.xframe.xrpsn.gb)")


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = spice.read_wrdata(run / "startup.txt")
    values = spice.read_values(run / "run.log")
    time = table["time"]
    vdd = max(table["v(state0)"].max(), table["v(state1)"].max())

    # normal operation from the last time the pin left state 3
    normal = (table["v(state0)"] > vdd / 2) & (table["v(state1)"] > vdd / 2)
    if not normal[-1]:
        raise ValueError("the state pin does not read normal operation at the end of the run")
    leaving = np.flatnonzero(~normal)
    t_normal = measure.edge_time(time, normal.astype(float), 0.5, after=time[leaving[-1]] if leaving.size else None)

    # final values: the bias block's operating point, and the tone and output common mode from the
    # end of the run, which must be still by then. At rest the strings carry no current, so x sits
    # at the output common mode and every pseudo-resistor gate at vgrps.
    tone = measure.final_value(time, table["vd"], SPAN, GAIN_BAND / 10, frequency=TONE_HZ)
    finals = {VCM: values["final_vcm_v"], VGRPS: values["final_vgrps_v"],
              "ocm": measure.final_value(time, table["ocm"], SPAN, DRIFT)}
    finals["icm"] = finals["ocm"]
    for gate in GATES:
        finals[gate] = finals[VGRPS]

    # one-period windows: the tone's phasor on the output, and the mean of every other node,
    # whose own swing (a gate rides on 0.41 of its output) is left out
    ends = np.arange(time[0] + 1 / TONE_HZ, time[-1], STEP)
    phasors = measure.window_phasors(time, table["vd"], TONE_HZ, ends)
    readings = {"signal": (phasors, tone, GAIN_BAND * abs(tone))}
    for name, final in finals.items():
        readings[name] = (measure.window_phasors(time, table[name], TONE_HZ, ends, harmonic=0), final, BAND)
    times, unsettled = {"normal": t_normal}, []
    for name, (reading, final, band) in readings.items():
        try:
            times[name] = measure.settled_from(ends, reading, final, band)
        except ValueError:
            unsettled.append(name)
            times[name] = time[-1]
            print(f"note: {name} is {1000 * abs(reading[-1] - final):.3g} mV from its final value at the end of the run")
    slowest = max(times, key=times.get)

    print(f"gain_db = {20 * np.log10(abs(tone) / (TONE_MV * 1e-3)):.6g}")
    print(f"final_icm_v = {finals['icm']:.6g}")
    print(f"normal_ms = {1000 * t_normal:.6g}")
    print(f"signal_ms = {1000 * times['signal']:.6g}")
    print(f"bias_ms = {1000 * max(times[name] for name in finals):.6g}")
    print(f"vgrps_ms = {1000 * times[VGRPS]:.6g}")
    print(f"gate_ms = {1000 * max(times[gate] for gate in GATES):.6g}")
    print(f"cm_ms = {1000 * max(times[name] for name in ('icm', 'ocm', VCM)):.6g}")
    if unsettled:
        print(f"note: {', '.join(unsettled)} not settled within the run; settle_ms is the run's length, a lower bound")
    print(f"note: the slowest is {slowest}")
    print(f"settle_ms = {1000 * times[slowest]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
