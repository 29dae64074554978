"""Command benches model and model_check: transistor block runs at this corner, the fit of the
Verilog-A channel model, and the model's own runs. Every figure after the fit is the model's,
except model_check's transistor shift."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ishex import measure, model, noise, spice

ROOT = Path.cwd()
BLOCKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "ishex_channel.va"
GATES = ("xdut.xp", "xdut.xn")
FRAME_CAPACITORS = ("c.xdut.xframe.xc",)

THD_LEVELS_UVPP = [6000, 8000, 10000, 12000, 14000, 16000, 18000, 20000, 24000, 28000]
BAND = (10e6, 1e9, 5)
BAND_CARRIER = 0.080
CHECK_CARRIER = 0.020
CHECK_FREQUENCY = 100e6
STEPS_PER_PERIOD = 40
SWITCH_SWING = 0.1
PROBE_STEPS = 13

# operating point, transient and steps. The rfi bench's tolerances, where its two mirror-image
# entries agree under 80 mV, leave the sixteen times smaller shift under the check carrier 18 % high
# at tt, so the check's transient runs ten times tighter; a further ten times and smaller steps move
# it by under 1 %. The operating point keeps the rfi bench's tolerances, because the pseudo-resistor
# gate nodes near 1e17 ohm keep it from converging under tighter ones at ss_cold.
RFI = "reltol=1e-5 vntol=1e-3 abstol=1e-10"
RFI_TOLERANCES = (RFI, RFI, "0.25n 40u 0 0.5n")
CHECK_TOLERANCES = (RFI, "reltol=1e-6 vntol=1e-4 abstol=1e-11", "0.25n 40u 0 0.5n")
TIGHT_TOLERANCES = (RFI, "reltol=1e-7 vntol=1e-5 abstol=1e-12", "0.1n 40u 0 0.2n")


class Corner:
    def __init__(self):
        # signoff's start-up file sets ngspice's compatibility mode, which the kit's models need
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                                     "SPICE_USERINIT_DIR") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"model: {' '.join(missing)} not set; the bench runs under signoff")
        self.run = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])


def ngspice(corner, name, title, body, includes, osdi=None):
    """Write a deck into the run folder, run it, and return its log's values. ngspice reads signoff's
    start-up file (one thread, its compatibility mode), which the environment points to."""
    lines = [title]
    if osdi:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines += [f".include {path}" for path in includes]
    deck = corner.run / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.replace("%root%", str(ROOT)))
    log = corner.run / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=corner.run,
                            env={**os.environ, "OMP_NUM_THREADS": "1"},
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    failures = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
                or "Transient op finished" in line]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"ngspice {deck.name} failed: {(failures or ['exit ' + str(result.returncode)])[0]}")
    return spice.read_values(log)


def block(name):
    return (BLOCKS / name).read_text()


def fill(text, **fields):
    for key, value in fields.items():
        text = text.replace(f"%{key}%", value if isinstance(value, str) else f"{value:.9g}")
    if "%" in text.replace("%root%", ""):
        leftover = [token for token in text.split("%")[1::2] if token and " " not in token and token != "root"]
        if leftover:
            raise ValueError(f"deck fields left unfilled: {leftover}")
    return text


def frame_line(prefix):
    """The line of the frame (spice/ishex_channel.spice) that starts with prefix."""
    lines = [line for line in (ROOT / "spice" / "ishex_channel.spice").read_text().splitlines()
             if line.startswith(prefix + " ")]
    if len(lines) != 1:
        raise ValueError(f"the frame has {len(lines)} lines for {prefix}, not one")
    return lines[0]


def subckt_devices(netlist, cell):
    """Every device line of cell, with continuation lines joined, as tokens and the gate net."""
    lines, inside = [], False
    for line in netlist.read_text(errors="replace").splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", cell]:
            inside = True
            continue
        if inside and tokens[:1] == [".ends"]:
            break
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and tokens and tokens[0][0].lower() in "xm":
            lines.append(line)
    if not lines:
        raise ValueError(f"the netlist has no devices in {cell}")
    return [(line.split(), line.split()[2]) for line in lines]


def subckt_device(netlist, cell, port):
    """The device of cell whose drain or source and whose bulk sit on port (its input-side device)."""
    for tokens, gate in subckt_devices(netlist, cell):
        if len(tokens) < 5:
            continue
        drain, source, bulk = tokens[1], tokens[3], tokens[4]
        if bulk == port and port in (drain, source):
            return tokens, gate
    raise ValueError(f"{cell} has no device with its bulk and a channel node on {port}")


def electrode_switch(netlist):
    """The electrode switch's two devices as drawn in ishex_insw, each on nets of its own with its
    gate held, and the nets of their gates in the cell."""
    devices, gates = [], {}
    for kind in ("n", "p"):
        found = [(tokens, gate) for tokens, gate in subckt_devices(netlist, "ishex_insw")
                 if len(tokens) > 4 and {tokens[1], tokens[3]} == {"pin", "plate"}
                 and f"{kind}fet" in " ".join(tokens).lower()]
        if len(found) != 1:
            raise ValueError(f"ishex_insw has {len(found)} {kind}fet devices between pin and plate, not one")
        tokens, gate = found[0]
        names = {"pin": f"{kind}pin", "plate": f"{kind}plate", gate: f"g{kind}", "vss": "0"}
        devices.append(" ".join([f"xswitch_{kind}"] + [names.get(node, node) for node in tokens[1:5]] + tokens[5:]))
        gates[kind] = gate
    return devices, gates


def channel_includes(corner):
    return [corner.header, corner.netlist, ROOT / "spice" / "ishex_cin.spice", ROOT / "spice" / "ishex_channel.spice"]


def blocks(corner):
    """Transistor block runs and the fit: returns the model card's parameters and the targets."""
    filter_line = frame_line("xrfp").split()
    values = ngspice(corner, "block_channel", "ishex model block: channel operating point, ac and noise",
                     fill(block("channel_op.sp"), filter=" ".join(["xfilter", "filter", "0", "0"] + filter_line[4:])),
                     channel_includes(corner))
    pair = model.pair_operating_point(corner.run, GATES, corner.temp)
    elements = spice.read_listing(corner.run / "listing.txt")
    cu = model.element_value(elements, "c.xdut.xframe.xcfp.c1")
    cin = sum(element.value for element in elements
              if element.kind == "c" and element.name.startswith("c.xdut.xframe.xcinp."))
    to_ground, to_nodes = model.net_capacitors(elements, GATES[0], FRAME_CAPACITORS, {pair["tail"]})
    c_xx = to_nodes.pop(GATES[1], 0.0)
    c_x = to_ground + sum(to_nodes.values()) + pair["c_gate_rest"]

    ac = spice.read_wrdata(corner.run / "ac.txt")
    frequency = np.real(ac["frequency"])
    gain_db = measure.midband_gain_db(frequency, ac["gain"], at=1e3)
    f_hp, f_lp = measure.corners(frequency, ac["gain"], at=1e3)
    follower = float(np.interp(1e3, frequency, np.abs(ac["follower"])))
    noise_table = spice.read_wrdata(corner.run / "noise.txt")
    noise_terms = model.fit_noise(np.real(noise_table["frequency"]), np.real(noise_table["inoise_spectrum"]))
    if values.get("noise_sources_bad", 1) != 0:
        raise ValueError("the block run did not set its added noise sources")
    junction = noise.input_junction_density(noise.source_nodes(ROOT / "benches" / "noise_sources.spice"),
                                            noise.read_densities(corner.run / "block_channel.log"))

    ngspice(corner, "block_ota", "ishex model block: OTA output against input error", block("ota_sweep.sp"),
            [corner.header, corner.netlist])
    ota = spice.read_wrdata(corner.run / "ota.txt")
    compression = model.fit_compression(ota["output"], ota["error"])

    center = corner.vdd / 2
    devices, gates = electrode_switch(corner.netlist)
    switch_values = ngspice(corner, "block_switch", "ishex model block: electrode switch",
                            fill(block("switch_sweep.sp"), vcm=values["xcm_v"], low=center - SWITCH_SWING,
                                 high=center + SWITCH_SWING, devices="\n".join(devices),
                                 carrier=CHECK_FREQUENCY, gate_n=gates["n"], gate_p=gates["p"]),
                            [corner.header, corner.netlist])
    switch = {"v_el": center, "c_pin": model.junction_capacitance(corner.run, "pin"),
              "c_plate": model.junction_capacitance(corner.run, "plate")}
    for kind in ("n", "p"):
        sweep = spice.read_wrdata(corner.run / f"switch_{kind}.txt")
        fit = model.fit_conductance(sweep["v-sweep"], sweep["conductance"], center)
        switch.update({f"g_{kind}": fit["g"], f"g_{kind}_slope": fit["slope"], f"g_{kind}_curve": fit["curve"]})
        ratio = complex(switch_values[f"gate_ratio_{kind}_re"], switch_values[f"gate_ratio_{kind}_im"])
        c_channel = model.channel_gate_capacitance(corner.run, f"xsw.{gates[kind]}", ("pin", "plate"))
        network = model.gate_network(ratio, c_channel, CHECK_FREQUENCY)
        switch.update({f"c_gate_{kind}": c_channel, f"c_ground_{kind}": network["c_ground"],
                       f"r_drive_{kind}": network["r_drive"]})

    cell_sweep = spice.read_wrdata(corner.run / "switch.txt")
    switch_ohm = float(np.interp(center, cell_sweep["v-sweep"], cell_sweep["resistance"]))

    tokens, gate = subckt_device(corner.netlist, "ishex_pseudores", "a")
    nodes = {"a": "qa", gate: "qg"}
    inner = [node for node in tokens[1:4:2] if node != "a"][0]
    nodes[inner] = "qi"
    device = " ".join([tokens[0]] + [nodes.get(node, node) for node in tokens[1:5]] + tokens[5:])
    level, bias = values["rps_level_v"], values["rps_gate_v"]
    ngspice(corner, "block_rps", "ishex model block: pseudo-resistor input-side device",
            fill(block("rps_element.sp"), device=device, level=level, gate=bias,
                 inner_low=level - 0.05, inner_high=level + 0.05, held=level - 0.2,
                 outer_low=level - 0.03, outer_high=level + 0.03),
            [corner.header])
    inner_sweep = spice.read_wrdata(corner.run / "inner.txt")
    outer_sweep = spice.read_wrdata(corner.run / "outer.txt")
    element = model.fit_rps_element(inner_sweep["v-sweep"], inner_sweep["current"],
                                    outer_sweep["v-sweep"], outer_sweep["current"], level, corner.temp)

    # the string's whole resistance from the high-pass corner; the input-side device is one of eight
    r_string = 1 / (2 * math.pi * f_hp * cu)
    r_device = model.thermal_voltage(corner.temp) / element["i_rps"]
    if r_string <= r_device:
        raise ValueError("the high-pass corner gives less resistance than one device of the string")

    reference = 1e-6 + (corner.vdd - values["iref_v"]) / 10e6
    card = {
        "cu": cu, "units_in": cin / cu, "c_x": c_x, "c_xx": c_xx,
        **switch,
        "i_tail": pair["i_tail"], "ic_pair": pair["ic_pair"], "n_pair": pair["n_pair"], "v_sg": pair["v_sg"],
        "v_tail": values["xcm_v"] + pair["v_sg"], "body": pair["body"],
        "c_gs1": pair["c_gs1"], "c_gs2": pair["c_gs2"], "c_t": pair["c_t"],
        **compression, "g_cm": pair["gm"], "v_cm": values["xcm_v"],
        "r_filter": values["filter_ohm"], "i_rps": element["i_rps"], "n_rps": element["n_rps"],
        "r_rest": r_string - r_device,
        "a_sf": follower, "v_shift": values["out_v"] - values["xcm_v"], "g_sf": 1e-4,
        "i_supply": values["supply_ua"] * 1e-6 - reference, "r_iref": values["iref_v"] / reference,
        "noise_white": noise_terms["white"], "noise_flicker": noise_terms["flicker"],
        "noise_junction": junction,
    }
    beta = cu / (cin + 2 * cu + c_x + c_xx + pair["c_gs1"])
    card["c_out"] = max(pair["gm"] * beta / (2 * math.pi * f_lp) - cu * (1 - beta), 1e-15)
    targets = {"gain_db": gain_db, "f_hp_hz": f_hp, "f_lp_khz": f_lp / 1e3, "noise": noise_terms,
               "vn_uvrms": values["vn_uvrms"], "gm": pair["gm"], "gp": pair["gp"], "switch_ohm": switch_ohm}
    return card, targets


def model_card(corner, card):
    fields = " ".join(f"{key}={value:.9g}" for key, value in card.items())
    text = ("* generated by benches/model.py from this corner's block runs\n"
            ".subckt ishex_channel_model vdd vss inp inn vref_e iref vtest outp outn el sh fs tp\n"
            "nmodel vdd vss inp inn vref_e iref vtest outp outn el sh fs tp ishex_fitted\n"
            f".model ishex_fitted ishex_channel ({fields})\n"
            ".ends ishex_channel_model\n")
    path = corner.run / "model_card.spice"
    path.write_text(text)
    return path


def compile_model(corner):
    osdi = corner.run / "ishex_channel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise RuntimeError(f"openvaf failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return osdi


def model_ac(corner, osdi, card, name):
    card_path = model_card(corner, card)
    values = ngspice(corner, name, "ishex model: gain, corners and noise", block("model_ac.sp"),
                     [corner.header, card_path], osdi)
    ac = spice.read_wrdata(corner.run / "model_ac.txt")
    frequency = np.real(ac["frequency"])
    f_hp, f_lp = measure.corners(frequency, ac["gain"], at=1e3)
    noise_table = spice.read_wrdata(corner.run / "model_noise.txt")
    return {"gain_db": measure.midband_gain_db(frequency, ac["gain"], at=1e3), "f_hp_hz": f_hp,
            "f_lp_khz": f_lp / 1e3, "vn_uvrms": values["model_vn_uvrms"],
            "noise": model.fit_noise(np.real(noise_table["frequency"]), np.real(noise_table["inoise_spectrum"]))}


def fitted_model(corner):
    """Block runs, fit and compile, then one correction of the output capacitance and the
    noise densities from a first model run."""
    card, targets = blocks(corner)
    osdi = compile_model(corner)
    first = model_ac(corner, osdi, card, "model_ac_first")
    loaded = card["c_out"] + card["cu"]
    card["c_out"] = max(loaded * first["f_lp_khz"] / targets["f_lp_khz"] - card["cu"], 1e-15)
    for term, key in (("white", "noise_white"), ("flicker", "noise_flicker")):
        if first["noise"][term] <= 0:
            raise ValueError(f"the model's first run shows no {term} noise")
        card[key] *= targets["noise"][term] / first["noise"][term]
    final = model_ac(corner, osdi, card, "model_ac")
    return card, targets, osdi, final


def carrier_run(corner, osdi, card, name, amplitude, frequency):
    card_path = model_card(corner, card)
    step = 1 / (STEPS_PER_PERIOD * frequency)
    return ngspice(corner, name, "ishex model: carrier on inp",
                   fill(block("model_carrier.sp"), amplitude=amplitude, frequency=frequency, step=step),
                   [corner.header, card_path], osdi)


def thd_sweep(corner, osdi, card):
    card_path = model_card(corner, card)
    ngspice(corner, "model_thd", "ishex model: THD against level",
            fill(block("model_thd.sp"), levels=" ".join(str(level) for level in THD_LEVELS_UVPP)),
            [corner.header, card_path], osdi)
    thds = []
    for level in THD_LEVELS_UVPP:
        table = spice.read_wrdata(corner.run / f"model_thd_{level}.txt")
        thds.append(measure.thd_percent(table["time"], table["vd"], 1e3, 2e-3, 4e-3))
    crossing = measure.level_at_thd([level / 1000 for level in THD_LEVELS_UVPP], thds)
    return thds, measure.range_at_thd(crossing, thds[0])


def print_card(card, targets, final):
    print("block runs and fit (transistors at this corner):")
    for key in ("gain_db", "f_hp_hz", "f_lp_khz", "vn_uvrms"):
        print(f"block_{key} = {targets[key]:.6g}")
    print(f"block_gp_per_v = {targets['gp']:.6g}")
    print(f"block_switch_ohm = {targets['switch_ohm']:.6g}")
    print(f"model_switch_ohm = {1 / (card['g_n'] + card['g_p']):.6g}")
    for key, value in card.items():
        print(f"param_{key} = {value:.6g}")
    print("figures of the Verilog-A model:")
    for key in ("gain_db", "f_hp_hz", "f_lp_khz", "vn_uvrms"):
        print(f"model_{key} = {final[key]:.6g}")
    print(f"block_noise_shaped = {targets['noise']['shaped']:.6g}")
    print(f"model_noise_shaped = {final['noise']['shaped']:.6g}")


def run_model():
    corner = Corner()
    card, targets, osdi, final = fitted_model(corner)
    print_card(card, targets, final)

    thds, range_mvpp = thd_sweep(corner, osdi, card)
    for level, thd in zip(THD_LEVELS_UVPP, thds):
        print(f"model_thd_at_{level // 1000}mvpp_pct = {thd:.6g}")
    print(f"model_range_mvpp = {range_mvpp:.6g}")
    print(f"dr_db = {model.dynamic_range_db(range_mvpp, final['vn_uvrms']):.6g}")

    rows, shifts = [], {}
    for index, frequency in enumerate(model.band_frequencies(*BAND)):
        values = carrier_run(corner, osdi, card, f"model_band_{index}", BAND_CARRIER, frequency)
        shift = model.band_shift(values["channel_mv"], values["rps_mv"])
        shifts[f"{frequency:.6g}"] = shift
        rows.append((frequency, shift, values["channel_mv"] - values["switch_mv"], values["switch_mv"],
                     values["rps_mv"], values["carrier_rps_mv"]))
        print(f"model_band_{index}: {frequency / 1e6:.4g} MHz, shift {shift:.4g} mV, pair {rows[-1][2]:.4g} mV, "
              f"switch {values['switch_mv']:.4g} mV, rps {values['rps_mv']:.4g} mV")
    with open(corner.run / "band.txt", "w") as table:
        table.write("# generated by benches/model.py: the model's shift under an 80 mV carrier on inp\n")
        table.write("frequency_hz shift_mv pair_mv switch_mv rps_mv carrier_rps_mv\n")
        for row in rows:
            table.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    worst, shift = measure.largest_magnitude(shifts)
    print(f"shift_max_at_mhz = {float(worst) / 1e6:.6g}")
    print(f"shift_max_mv = {shift:.6g}")
    return 0


def transistor_carrier(corner, tolerances=CHECK_TOLERANCES, name="check_transistors"):
    """The transistors under the check carrier on inp: the channel's shift and the
    pseudo-resistors' part, as the rfi bench finds them."""
    tokens, gate = subckt_device(corner.netlist, "ishex_pseudores", "a")
    inner = [node for node in tokens[1:4:2] if node != "a"][0]
    probes = []
    for side in ("p", "n"):
        for step in range(PROBE_STEPS):
            nodes = {"a": f"qa_{side}", gate: "qg", inner: f"qi_{side}_{step}"}
            probes.append(" ".join([f"{tokens[0]}_{side}_{step}"] + [nodes.get(node, node) for node in tokens[1:5]]
                                   + tokens[5:]))
            probes.append(f"vq_{side}_{step} qi_{side}_{step} 0 0")
    # ngspice takes the file name in lower case, so it is given as such, relative to the run folder
    nodes = corner.run / f"{name.lower()}_nodes.txt"
    point = ngspice(corner, f"{name}_op", "ishex model check: transistors at the operating point",
                    fill(block("transistor_op.sp"), options=tolerances[0], nodes=nodes.name),
                    channel_includes(corner))

    # the channel's own nodes only: the fixture's are held by its sources
    held = [line for line in nodes.read_text().splitlines() if line.lower().startswith(".ic v(xdut.")]
    if not held:
        raise ValueError(f"{nodes.name} holds no node of the channel")
    initial = corner.run / f"{name}_initial.spice"
    initial.write_text("\n".join(held) + "\n")

    values = ngspice(corner, name, "ishex model check: transistors under the carrier",
                     fill(block("transistor_carrier.sp"), amplitude=CHECK_CARRIER, frequency=CHECK_FREQUENCY,
                          probes="\n".join(probes), initial=str(initial), options=tolerances[1],
                          tran=tolerances[2], gain=point["gain_signed"], gate=point["rps_gate"],
                          level_p=point["rps_level_p"], level_n=point["rps_level_n"]),
                     channel_includes(corner))
    values.update(point)
    offsets = []
    for side in ("p", "n"):
        levels = [values[f"rps_inner_{side}_{step}"] for step in range(PROBE_STEPS)]
        means = [values[f"rps_mean_{side}_{step}"] for step in range(PROBE_STEPS)]
        offsets.append(measure.mean_current_null(levels, means) - values[f"rps_level_{side}"])
    rps = 1000 * (offsets[0] - offsets[1]) / values["gain_signed"]
    return values, rps


def run_check():
    corner = Corner()
    card, targets, osdi, final = fitted_model(corner)
    print_card(card, targets, final)
    values = carrier_run(corner, osdi, card, "check_model", CHECK_CARRIER, CHECK_FREQUENCY)
    model_shift = model.band_shift(values["channel_mv"], values["rps_mv"])
    print(f"model_channel_mv = {values['channel_mv']:.6g}")
    print(f"model_switch_mv = {values['switch_mv']:.6g}")
    print(f"model_rps_mv = {values['rps_mv']:.6g}")
    print(f"model_shift_mv = {model_shift:.6g}")

    print("transistors under the same carrier:")
    transistor, rps = transistor_carrier(corner)
    transistor_shift = model.band_shift(transistor["channel_mv"], rps)
    print(f"transistor_channel_mv = {transistor['channel_mv']:.6g}")
    print(f"transistor_switch_mv = {transistor['switch_mv']:.6g}")
    print(f"transistor_rps_mv = {rps:.6g}")
    print(f"transistor_shift_mv = {transistor_shift:.6g}")
    print(f"rfi_err_pct = {model.relative_error_percent(model_shift, transistor_shift):.6g}")
    return 0


def run_convergence():
    """The check's transistor run at the rfi bench's tolerances, at its own and at tighter ones."""
    corner = Corner()
    shifts = {}
    for label, tolerances in (("rfi", RFI_TOLERANCES), ("check", CHECK_TOLERANCES), ("tight", TIGHT_TOLERANCES)):
        values, rps = transistor_carrier(corner, tolerances, f"converge_{label}")
        shifts[label] = model.band_shift(values["channel_mv"], rps)
        print(f"{label} tolerances: operating point {tolerances[0]}, transient {tolerances[1]}, tran {tolerances[2]}")
        print(f"{label}_channel_mv = {values['channel_mv']:.6g}")
        print(f"{label}_rps_mv = {rps:.6g}")
        print(f"{label}_shift_mv = {shifts[label]:.6g}")
    print(f"rfi_against_tight_pct = {model.relative_error_percent(shifts['rfi'], shifts['tight']):.6g}")
    print(f"convergence_pct = {model.relative_error_percent(shifts['check'], shifts['tight']):.6g}")
    return 0


if __name__ == "__main__":
    modes = {"model": run_model, "check": run_check, "converge": run_convergence}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise SystemExit("usage: python3 benches/model.py model|check|converge")
    sys.exit(modes[sys.argv[1]]())
