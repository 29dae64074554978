import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ishex import noise, spice

KIT_FILES = [
    "continuous/parameters_fet_ff.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/ff.spice",
    "corners/ff/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
KIT_PARAMETERS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
GEOMETRY = "nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0"
TEMPERATURE = 70
GMIN = 1e-16


def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    lines = [KIT_PARAMETERS]
    lines += [f".include {combined / name}" for name in KIT_FILES]
    lines += [f".option gmin={GMIN}", f".temp {TEMPERATURE}"]
    return "\n".join(lines)


def bare_source(instance, model, nodes, kind, group):
    device = noise.Device(f"m.{instance}.m{model}", "bench", instance[1:], model, dict(zip("dgsb", nodes)))
    if kind == "channel":
        plus, minus = device.nodes["d"], device.nodes["s"]
    else:
        plus, minus = device.nodes["b"], device.nodes[kind]
    return noise.Source(f"r{group}_{instance[1:]}_{kind}", device, kind, group, plus, minus)


def run_bench(tmp_path, circuit, found, device):
    """Output noise of i(vmeas) at 1 kHz without and with the added sources, and the op values."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "sources.spice").write_text(noise.include_text(found, "bench sources"))
    names = ("ibd", "ibs", "gbd", "gbs", "vbs", "vds", "gds")
    deck = "\n".join([
        "* bare device noise",
        kit_header(),
        circuit,
        "hmeas out 0 vmeas 1",
        ".control",
        "noise v(out) vmeas lin 2 1k 2k",
        "setplot previous",
        "let own = onoise_spectrum[0]",
        'echo "own = $&own"',
        ".endc",
        ".include sources.spice",
        ".control",
        *[f'let op_{name} = @{device}[{name}]\necho "op_{name} = $&op_{name}"' for name in names],
        "noise v(out) vmeas lin 2 1k 2k",
        "setplot previous",
        "let added = onoise_spectrum[0]",
        'echo "added = $&added"',
        ".endc",
        ".end",
    ])
    (tmp_path / "bench.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    (tmp_path / "bench.log").write_text(result.stdout + result.stderr)
    values = spice.read_values(tmp_path / "bench.log")
    missing = [name for name in ("own", "added", "noise_sources_bad", *[f"op_{n}" for n in names]) if name not in values]
    if missing:
        pytest.fail(f"ngspice gave no {missing}; see {tmp_path / 'bench.log'}")
    assert values["noise_sources_bad"] == 0
    return values


def kt():
    return noise.BOLTZMANN * (TEMPERATURE + noise.KELVIN)


@pytest.mark.parametrize("bias", [0.0, 0.5])
def test_bare_junction(tmp_path, bias):
    # drain and source on one node, so the channel's own noise stays inside the device
    instance, model = "xm1", "sky130_fd_pr__nfet_01v8"
    circuit = "\n".join([
        f"{instance} x g x 0 {model} L=0.15 W=0.42 {GEOMETRY}",
        "vg g 0 -0.3",
        f"vmeas x 0 {bias} ac 1",
    ])
    found = [bare_source(instance, model, ("x", "g", "x", "0"), side, "reset") for side in "ds"]
    device = found[0].device.name
    values = run_bench(tmp_path, circuit, found, device)

    if bias == 0:
        expected = 4 * kt() * (values["op_gbd"] + values["op_gbs"] - 2 * GMIN)
    else:
        # reverse bias: coth is 1 to within 1e-7 at 0.5 V
        current = values["op_ibd"] + values["op_ibs"] + 2 * GMIN * bias
        expected = 2 * noise.CHARGE * abs(current)
    assert expected > 0
    assert values["added"] ** 2 - values["own"] ** 2 == pytest.approx(expected, rel=0.02)
    # what .noise gives the junction on its own
    assert values["own"] ** 2 < 1e-3 * expected


def test_bare_string_device(tmp_path):
    # body on the drain, as in the strings; at Vds = 0 the body junction is at zero bias too
    instance, model = "xm1", "sky130_fd_pr__pfet_01v8_lvt"
    circuit = "\n".join([
        f"{instance} x g s x {model} L=2 W=0.42 {GEOMETRY}",
        "vg g 0 0.8",
        "vmeas x 0 0.5 ac 1",
        "vs s 0 0.5",
    ])
    found = [
        bare_source(instance, model, ("x", "g", "s", "x"), "s", "string"),
        bare_source(instance, model, ("x", "g", "s", "x"), "channel", "channel"),
    ]
    values = run_bench(tmp_path, circuit, found, found[0].device.name)

    expected = 4 * kt() * (values["op_gds"] + values["op_gbs"] - GMIN)
    assert 1e-12 < values["op_gds"] < 1e-10
    assert values["added"] ** 2 - values["own"] ** 2 == pytest.approx(expected, rel=0.02)
    # the model's own channel noise in weak inversion at Vds = 0
    assert values["own"] ** 2 < 0.05 * expected


def test_density_limits():
    temperature = 27
    thermal = 4 * noise.BOLTZMANN * (temperature + noise.KELVIN)
    assert noise.shot_density(0.0, 0.0, 2e-12, temperature) == pytest.approx(thermal * 2e-12)
    # ideal diode at forward bias: 2q·Is·(e^(V/Vt) + 1)
    saturation, vt = 1e-14, noise.BOLTZMANN * (temperature + noise.KELVIN) / noise.CHARGE
    for voltage in (-0.3, -0.01, 0.01, 0.1):
        current = saturation * math.expm1(voltage / vt)
        density = noise.shot_density(current, voltage, saturation / vt * math.exp(voltage / vt), temperature)
        assert density == pytest.approx(2 * noise.CHARGE * saturation * (math.exp(voltage / vt) + 1), rel=1e-6)
    assert noise.resistance(thermal / 1e6, temperature) == pytest.approx(1e6)


def test_committed_sources_follow_the_netlists():
    assert noise.main(["--check"]) == 0


def test_every_junction_on_the_watched_nodes_has_a_source():
    subcircuits, top_lines, _ = noise.read_netlists()
    devices, watched = noise.flatten(subcircuits, top_lines)
    text = noise.SOURCES.read_text()
    lines = set(text.splitlines())

    counted = 0
    for device in devices:
        terminals = [(side, device.nodes["b"], device.nodes[side]) for side in "ds"] if "b" in device.nodes else []
        for side, body, node in terminals:
            if body != node and watched.intersection((body, node)):
                names = [s.name for s in noise.sources([device], watched) if s.kind == side]
                assert len(names) == 1, device.name
                assert f"f{names[0][1:]} {body} {node} v{names[0][1:]} 1" in lines, device.name
                assert device.name in text
                counted += 1
    assert counted >= 6 + 2 * 8
    assert {"xdut.xp", "xdut.xn", "xdut.xframe.xpq", "xdut.xframe.xnq"} <= watched


def test_a_device_added_on_an_input_gets_a_source(tmp_path):
    subcircuits, top_lines, _ = noise.read_netlists()
    frame = subcircuits["ishex_frame"]
    frame.lines.append("xmadded xp vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42")
    devices, watched = noise.flatten(subcircuits, top_lines)
    found = noise.sources(devices, watched)
    assert [s.name for s in found if "added" in s.name] == ["rextra_madded_d"]

    frame.lines.append("xunknown xp vss some_cell")
    with pytest.raises(ValueError):
        noise.flatten(subcircuits, top_lines)


def test_junction_density_at_the_inputs(tmp_path):
    nodes = noise.source_nodes()
    on_inputs = {name: pair for name, pair in nodes.items()
                 if {"xdut.xp", "xdut.xn"} & set(pair) and not name.startswith("rchannel_")}
    assert len(on_inputs) == 2
    log = tmp_path / "run.log"
    lines = [f"junction {name} -0.0048 -8e-15 {density}" for name, density in zip(sorted(on_inputs), (3e-32, 5e-32))]
    lines += ["channel rchannel_rpsp_m1a 9e-32", "junction rstring_rpsp_m1a_s 0.002 6e-16 5.7e-33", "junction bad"]
    log.write_text("\n".join(lines) + "\n")
    densities = noise.read_densities(log)
    assert densities["rchannel_rpsp_m1a"] == pytest.approx(9e-32)
    assert noise.input_junction_density(nodes, densities) == pytest.approx(4e-32)

    log.write_text(lines[0] + "\n")
    with pytest.raises(ValueError):
        noise.input_junction_density(nodes, noise.read_densities(log))
