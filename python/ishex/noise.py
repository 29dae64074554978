"""Junction and channel noise that ngspice's .noise leaves out, as sources for the noise bench.

ngspice gives the kit's BSIM4 junction leakage no noise, and a device in weak inversion at
Vds near zero (a pseudo-resistor) only a small part of its equilibrium noise 4kT·g_ds. Each
missing source is the noise current of a resistor R = 4kT/S in a loop with a zero-volt source,
copied onto the device's terminals by a current-controlled current source, so the dc is not
loaded. The bench sets R from the operating point before .noise.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

ROOT = Path(__file__).resolve().parents[2]
BENCH_TOP = ROOT / "benches" / "dut.spice"
CORE_CELLS = [ROOT / "build" / "xschem" / "ishex_ota.spice", ROOT / "build" / "xschem" / "ishex_cmfb.spice"]
SOURCES = ROOT / "benches" / "noise_sources.spice"

# nodes whose junctions are counted, by the cell that holds them; None takes every internal node
WATCHED = {
    "ishex_channel": {"xp", "xn"},
    "ishex_frame": {"xpq", "xnq"},
    "ishex_insw": {"x", "fs_mid"},
    "ishex_pseudores": None,
}
# every device of these cells also gets its channel noise
CHANNEL_CELLS = {"ishex_pseudores"}
GROUPS = {"ishex_insw": "reset", "ishex_pseudores": "string"}
OTHER_GROUP = "extra"
CHANNEL_GROUP = "channel"

KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_DIODE = re.compile(r"^sky130_fd_pr__(model__parasitic__)?diode_\w+$")
KIT_PASSIVE = re.compile(r"^sky130_fd_pr__(cap|res)_\w+$")


def shot_density(current, voltage, conductance, temperature_c):
    """Noise current density (A²/Hz) of a junction: 2q·I·coth(qV/2kT).

    Near zero bias this is 4kT·g, and in reverse bias 2q|I|. current, voltage and
    conductance are taken in the same direction (forward positive)."""
    kt = BOLTZMANN * (temperature_c + KELVIN)
    x = CHARGE * voltage / (2 * kt)
    if abs(x) < 1e-3:
        return 4 * kt * conductance
    return 2 * CHARGE * current / math.tanh(x)


def resistance(density, temperature_c):
    """Resistor whose noise current at the circuit temperature has this density."""
    return 4 * BOLTZMANN * (temperature_c + KELVIN) / density


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


@dataclass
class Device:
    name: str       # ngspice's name of the inner BSIM4 device or diode
    cell: str       # the project cell that holds the instance
    path: str       # instance path below xdut, without the leading x of each level
    model: str
    nodes: dict     # terminal -> flattened node


@dataclass
class Source:
    name: str
    device: Device
    kind: str       # "d", "s" (junction to the body), "a" (diode) or "channel"
    group: str
    plus: str
    minus: str


def _logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlists(top=BENCH_TOP, extra=CORE_CELLS, root=ROOT):
    """Subcircuits of the bench's includes, the top's lines, and the files read."""
    subcircuits, top_lines, read = {}, [], []

    def visit(path, into_top):
        path = Path(path)
        if not path.exists():
            raise FileNotFoundError(f"{path}: netlist missing (run make all)")
        read.append(path)
        current = None
        for line in _logical_lines(path):
            lower = line.lower()
            tokens = lower.split()
            if tokens[0] == ".include":
                visit(root / tokens[1].strip("'\""), into_top and current is None)
            elif tokens[0] == ".subckt":
                current = Subcircuit(tokens[1], [t for t in tokens[2:] if "=" not in t], [])
                subcircuits.setdefault(current.name, current)
            elif tokens[0] == ".ends":
                current = None
            elif current is not None:
                current.lines.append(lower)
            elif into_top:
                top_lines.append(lower)

    visit(top, True)
    for path in extra:
        visit(path, False)
    return subcircuits, top_lines, read


def _instance(line):
    """Nodes and the subcircuit name of an x line (parameters dropped)."""
    line = re.sub(r"'[^']*'|\{[^}]*\}", "0", line)
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token for token in tokens[1:] if "=" not in token]
    return tokens[0], positional[:-1], positional[-1]


def flatten(subcircuits, top_lines, top_instance="xdut"):
    """Kit MOS devices and diodes under the top instance, with flattened node names.

    Returns the devices and the set of watched nodes. An instance of a subcircuit that is
    neither defined nor a kit device raises if it touches a watched node."""
    devices, watched, unknown = [], set(), []
    line = next((line for line in top_lines if line.split()[0] == top_instance), None)
    if line is None:
        raise ValueError(f"no instance {top_instance} in the bench")
    name, nodes, cell = _instance(line)

    def node_name(node, mapping, prefix):
        if node == "0":
            return "0"
        return mapping.get(node, f"{prefix}.{node}")

    def walk(cell, prefix, path, mapping):
        definition = subcircuits.get(cell)
        if definition is None:
            raise ValueError(f"subcircuit {cell} not found")
        if len(definition.ports) != len(mapping):
            raise ValueError(f"{prefix}: {cell} has {len(definition.ports)} ports, the call gives {len(mapping)}")
        local = dict(zip(definition.ports, mapping))
        marks = WATCHED.get(cell, set())
        for line in definition.lines:
            if line[0] in "md":
                # a bare device is not expected in these cells, so it must not touch a watched node
                names = line.split()
                unknown.append((f"{prefix}.{names[0]}", names[0], [node_name(n, local, prefix) for n in names[1:5]]))
                continue
            if line[0] != "x":
                continue
            inst, inner, model = _instance(line)
            flat = [node_name(node, local, prefix) for node in inner]
            for node, flat_node in zip(inner, flat):
                if marks is None and node not in definition.ports:
                    watched.add(flat_node)
                elif marks and node in marks:
                    watched.add(flat_node)
            here = f"{path}.{inst[1:]}" if path else inst[1:]
            if KIT_MOS.match(model):
                devices.append(Device(f"m.{prefix}.{inst}.m{model}", cell, here, model,
                                      dict(zip("dgsb", flat))))
            elif KIT_DIODE.match(model):
                devices.append(Device(f"d.{prefix}.{inst}.d{model}", cell, here, model,
                                      dict(zip("ac", flat))))
            elif KIT_PASSIVE.match(model):
                continue
            elif model in subcircuits:
                walk(model, f"{prefix}.{inst}", here, flat)
            else:
                unknown.append((f"{prefix}.{inst}", model, flat))

    walk(cell, name, "", nodes)
    for inst, model, flat in unknown:
        if watched.intersection(flat):
            raise ValueError(f"{inst} ({model}) sits on a watched node and is no kit device")
    return devices, watched


def sources(devices, watched):
    """The sources to add: a junction of every device on a watched node, the channel of every string device."""
    found = []
    for device in devices:
        group = GROUPS.get(device.cell, OTHER_GROUP)
        if "a" in device.nodes:
            pairs = [("a", device.nodes["a"], device.nodes["c"])]
        else:
            pairs = [(side, device.nodes["b"], device.nodes[side]) for side in "ds"]
        for side, plus, minus in pairs:
            if plus != minus and watched.intersection((plus, minus)):
                found.append(Source(f"r{group}_{_key(device.path)}_{side}", device, side, group, plus, minus))
        if device.cell in CHANNEL_CELLS and "a" not in device.nodes:
            found.append(Source(f"r{CHANNEL_GROUP}_{_key(device.path)}", device, "channel", CHANNEL_GROUP,
                                device.nodes["d"], device.nodes["s"]))
    return found


def _key(path):
    return path.removeprefix("frame.").replace(".", "_")


def channel_sources(top=BENCH_TOP, extra=CORE_CELLS):
    subcircuits, top_lines, _ = read_netlists(top, extra)
    devices, watched = flatten(subcircuits, top_lines)
    return sources(devices, watched)


LOOP = """\
op
let noise_temperature = v(noise_temperature)
let noise_kt = boltz*(noise_temperature + 273.15)
let noise_vt = noise_kt/echarge
let noise_gmin = 1e-12
if $?gmin
  let noise_gmin = $gmin
end
let noise_bad = 0
foreach res $junction_resistors
  set dev = $junction_devices[1]
  shift junction_devices
  set side = $junction_sides[1]
  shift junction_sides
  let drain = $junction_drains[1]
  shift junction_drains
  let vj = @{$dev}[vbs] - drain*@{$dev}[vds]
  let ij = @{$dev}[ib{$side}] - noise_gmin*vj
  let gj = @{$dev}[gb{$side}] - noise_gmin
  let sj = 4*noise_kt*gj
  if abs(vj) > 2e-3*noise_vt
    let sj = 2*echarge*ij/tanh(vj/(2*noise_vt))
  end
  if sj > 0
    alter $res = 4*noise_kt/sj
  else
    let noise_bad = noise_bad + 1
  end
  echo "junction $res $&vj $&ij $&sj"
end
foreach res $channel_resistors
  set dev = $channel_devices[1]
  shift channel_devices
  let sj = 4*noise_kt*@{$dev}[gds]
  if sj > 0
    alter $res = 4*noise_kt/sj
  else
    let noise_bad = noise_bad + 1
  end
  echo "channel $res $&sj"
end
echo "noise_sources_bad = $&noise_bad"
"""


def include_text(found, title):
    """Elements and the control block that sets them from the operating point."""
    lines = [f"* {title}"]
    lines.append("* written by python3 -m ishex.noise from the netlists; the control block below sets each")
    lines.append("* resistor to R = 4kT/S from the operating point, at the circuit temperature")
    lines.append("bnoise_temperature noise_temperature 0 v=temper")
    for group in dict.fromkeys(source.group for source in found):
        lines.append("")
        lines.append(f"* {group}")
        for source in (s for s in found if s.group == group):
            loop = "n" + source.name[1:]
            lines.append(f"{source.name} {loop} 0 1e15")
            lines.append(f"v{source.name[1:]} {loop} 0 0")
            lines.append(f"f{source.name[1:]} {source.plus} {source.minus} v{source.name[1:]} 1")

    junctions = [source for source in found if source.kind in "ds"]
    diodes = [source for source in found if source.kind == "a"]
    if diodes:
        raise ValueError(f"no source form for a diode on a watched node: {[s.device.name for s in diodes]}")
    channels = [source for source in found if source.kind == "channel"]
    lines.append("")
    lines.append(".control")
    lines.extend(_list("junction_resistors", [source.name for source in junctions]))
    lines.extend(_list("junction_devices", [source.device.name for source in junctions]))
    lines.extend(_list("junction_sides", [source.kind for source in junctions]))
    lines.extend(_list("junction_drains", [str(int(source.kind == "d")) for source in junctions]))
    lines.extend(_list("channel_resistors", [source.name for source in channels]))
    lines.extend(_list("channel_devices", [source.device.name for source in channels]))
    lines.append("")
    lines.extend(LOOP.splitlines())
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def _list(name, words):
    # one word a line keeps the lines short and the diffs readable
    out = [f"set {name} = ( )"]
    out.extend(f"set {name} = ( ${name} {word} )" for word in words)
    return out


def read_densities(path):
    """Density of every added source, by resistor name, from the lines the control block echoes."""
    densities = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        tokens = line.split()
        if len(tokens) == 5 and tokens[0] == "junction" or len(tokens) == 3 and tokens[0] == "channel":
            try:
                densities[tokens[1]] = float(tokens[-1])
            except ValueError:
                continue
    return densities


def source_nodes(path=SOURCES):
    """The two nodes of every added source, by resistor name, from the include's F lines."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 5 and tokens[0].startswith("f") and tokens[3] == "v" + tokens[0][1:]:
            nodes["r" + tokens[0][1:]] = (tokens[1], tokens[2])
    if not nodes:
        raise ValueError(f"{path}: no added sources")
    return nodes


def input_junction_density(nodes, densities, inputs=("xdut.xp", "xdut.xn")):
    """Junction noise at each input node, the mean of the two sides (A^2/Hz)."""
    sides = []
    for node in inputs:
        names = [name for name, pair in nodes.items()
                 if node in pair and not name.startswith(f"r{CHANNEL_GROUP}_")]
        missing = [name for name in names if name not in densities]
        if not names or missing:
            raise ValueError(f"no density for the junctions at {node}: {missing or 'none found'}")
        sides.append(sum(densities[name] for name in names))
    return sum(sides) / len(sides)


def groups_of(names):
    """Group of every added resistor, by the prefix of its name."""
    groups = {}
    for name in names:
        prefix = name.split("_", 1)[0]
        if prefix[1:] in (*GROUPS.values(), OTHER_GROUP, CHANNEL_GROUP):
            groups[name] = prefix[1:]
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="compare with the committed file instead of writing it")
    args = parser.parse_args(argv)
    text = include_text(channel_sources(), "junction and channel noise that .noise leaves out")
    if args.check:
        if SOURCES.read_text() != text:
            print(f"{SOURCES} is out of date: run make noise-sources", file=sys.stderr)
            return 1
        return 0
    SOURCES.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
