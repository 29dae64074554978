"""Figures of the sequencer's stock-flow run, read from its reports and netlists."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

CONTROL_PORTS = ["el", "sh", "fs", "tp", "state[0]", "state[1]"]
CORNERS = ["slow", "fast"]
CHECKS = {"setup": "setup__ws", "hold": "hold__ws"}

# the corner report has 4 decimals and the flow's metrics keep 6 significant digits
AGREEMENT_NS = 1e-3
AGREEMENT_RELATIVE = 1e-6


# liberty

@dataclass
class Cell:
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)
    sequential: bool = False

    def follows(self):
        """The input that a one-input buffer or inverter passes on, else None."""
        if len(self.inputs) != 1 or len(self.outputs) != 1:
            return None
        source = self.inputs[0]
        function = self.functions.get(self.outputs[0], "")
        if re.fullmatch(rf"\(?\s*!?\s*{re.escape(source)}\s*\)?", function.strip()):
            return source
        return None


_GROUP = re.compile(r'^\s*(\w+)\s*\(([^)]*)\)\s*\{')
_ATTRIBUTE = re.compile(r'^\s*(direction|function)\s*:\s*"?([^";]*)"?\s*;')


def read_liberty(text):
    """Cells of a Liberty library by name: pin directions, output functions, state."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    cells = {}
    stack = []
    for line in text.splitlines():
        bare = re.sub(r'"[^"]*"', "", line)
        opens, closes = bare.count("{"), bare.count("}")
        group = _GROUP.match(line) if opens else None
        if opens > 1 or (opens and not group):
            raise ValueError(f"unexpected group in the Liberty file: {line.strip()}")

        if group:
            kind = group.group(1)
            name = group.group(2).split(",")[0].strip().strip('"')
            stack.append((kind, name))
            cell = _enclosing(stack, "cell")
            if kind == "cell":
                cells[name] = Cell()
            elif kind in ("ff", "latch") and cell:
                cells[cell].sequential = True
        elif stack and stack[-1][0] == "pin" and _enclosing(stack, "cell"):
            attribute = _ATTRIBUTE.match(line)
            if attribute:
                key, value = attribute.groups()
                target = cells[_enclosing(stack, "cell")]
                pin = stack[-1][1]
                if key == "direction" and value == "input":
                    target.inputs.append(pin)
                elif key == "direction" and value == "output":
                    target.outputs.append(pin)
                elif key == "function":
                    target.functions[pin] = value

        for _ in range(closes):
            if not stack:
                raise ValueError("unbalanced braces in the Liberty file")
            stack.pop()
    if stack:
        raise ValueError("the Liberty file ends inside a group")
    if not cells:
        raise ValueError("no cells in the Liberty file")
    return cells


def _enclosing(stack, kind):
    for group_kind, name in reversed(stack):
        if group_kind == kind:
            return name
    return None


# structural verilog

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    name: str
    ports: dict
    instances: list
    aliases: dict


_TOKEN = re.compile(r"\\\S+|\d+'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+|[A-Za-z_][\w$]*|\d+|\S")


def _tokens(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return _TOKEN.findall(text)


def _name(token):
    """An identifier as written, escaped or not."""
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][\w$]*", token):
        raise ValueError(f"'{token}' is not a name")
    return token


class _Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0
        self.vectors = {}

    def peek(self):
        if self.position >= len(self.tokens):
            raise ValueError("the netlist ends inside a statement")
        return self.tokens[self.position]

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise ValueError(f"expected '{expected}' in the netlist, found '{token}'")
        self.position += 1
        return token

    def vector_range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        msb = int(self.take())
        self.take(":")
        lsb = int(self.take())
        self.take("]")
        return msb, lsb

    def declaration(self):
        bounds = self.vector_range()
        names = [_name(self.take())]
        while self.peek() == ",":
            self.take(",")
            names.append(_name(self.take()))
        self.take(";")
        bits = {}
        for name in names:
            if bounds:
                step = -1 if bounds[0] >= bounds[1] else 1
                self.vectors[name] = [f"{name}[{index}]" for index in range(bounds[0], bounds[1] + step, step)]
                bits[name] = self.vectors[name]
            else:
                bits[name] = [name]
        return bits

    def expression(self):
        """Bits of a connection, most significant first."""
        token = self.peek()
        if token == "{":
            self.take("{")
            bits = self.expression()
            while self.peek() == ",":
                self.take(",")
                bits += self.expression()
            self.take("}")
            return bits
        if "'" in token:
            self.take()
            return _constant(token)
        name = _name(self.take())
        if self.peek() == "[":
            self.take("[")
            first = int(self.take())
            if self.peek() == ":":
                self.take(":")
                last = int(self.take())
                self.take("]")
                step = -1 if first >= last else 1
                return [f"{name}[{index}]" for index in range(first, last + step, step)]
            self.take("]")
            return [f"{name}[{first}]"]
        return list(self.vectors.get(name, [name]))


def _constant(token):
    width, value = token.split("'")
    value = value.lstrip("sS")
    base, digits = value[0].lower(), value[1:].replace("_", "").lower()
    if base != "b":
        if not re.fullmatch(r"[0-9a-f]+", digits):
            raise ValueError(f"constant {token} holds unknown bits")
        digits = format(int(digits, {"h": 16, "d": 10, "o": 8}[base]), "b").zfill(int(width))
    if len(digits) != int(width):
        raise ValueError(f"constant {token} does not fill its width")
    return [f"1'b{digit}" for digit in digits]


def read_netlist(text, top=None):
    """One module of a flat gate-level netlist: port bits, cell instances and assigns."""
    reader = _Reader(_tokens(text))
    modules = {}
    while reader.position < len(reader.tokens):
        if reader.take() == "module":
            module = _read_module(reader)
            modules[module.name] = module
    if not modules:
        raise ValueError("no module in the netlist")
    if top is None:
        if len(modules) != 1:
            raise ValueError(f"several modules in the netlist: {', '.join(modules)}")
        return next(iter(modules.values()))
    if top not in modules:
        raise ValueError(f"no module {top} in the netlist")
    return modules[top]


def _read_module(reader):
    reader.vectors = {}
    name = _name(reader.take())
    while reader.take() != ";":
        pass
    ports, instances, aliases = {}, [], {}
    while True:
        keyword = reader.take()
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout"):
            if reader.peek() == "wire":
                reader.take()
            for bits in reader.declaration().values():
                for bit in bits:
                    ports[bit] = keyword
        elif keyword in ("wire", "reg", "tri"):
            reader.declaration()
        elif keyword == "assign":
            left = reader.expression()
            reader.take("=")
            right = reader.expression()
            reader.take(";")
            if len(left) != len(right):
                raise ValueError(f"assign of {len(right)} bits to {len(left)}")
            for target, source in zip(left, right):
                if target in aliases:
                    raise ValueError(f"{target} is assigned twice")
                aliases[target] = source
        else:
            instances.append(_read_instance(reader, keyword))
    return Netlist(name=name, ports=ports, instances=instances, aliases=aliases)


def _read_instance(reader, cell):
    if reader.peek() == "#":
        raise ValueError(f"parameters on an instance of {cell}")
    cell = _name(cell)
    name = _name(reader.take())
    reader.take("(")
    pins = {}
    while reader.peek() != ")":
        reader.take(".")
        pin = _name(reader.take())
        reader.take("(")
        if reader.peek() == ")":
            bits = []
        else:
            bits = reader.expression()
        reader.take(")")
        if len(bits) > 1:
            raise ValueError(f"{name}.{pin} connects {len(bits)} bits")
        if bits:
            pins[pin] = bits[0]
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    return Instance(cell=cell, name=name, pins=pins)


# drivers of the control ports

class Source(NamedTuple):
    chain: list
    flop: str | None


def flop_sources(netlist, cells, ports=CONTROL_PORTS):
    """For each port, the drivers back to a flip-flop through one-input buffers, or to the first other cell."""
    drivers = {}
    for instance in netlist.instances:
        if instance.cell not in cells:
            raise ValueError(f"cell {instance.cell} of {instance.name} is not in the Liberty file")
        for pin in cells[instance.cell].outputs:
            net = instance.pins.get(pin)
            if net is None:
                continue
            if net in drivers:
                raise ValueError(f"net {net} has two drivers")
            drivers[net] = (instance, pin)

    sources = {}
    for port in ports:
        if netlist.ports.get(port) != "output":
            raise ValueError(f"{port} is not an output of {netlist.name}")
        sources[port] = _trace(port, drivers, netlist.aliases, cells)
    return sources


def _trace(net, drivers, aliases, cells):
    chain = []
    while True:
        if net in aliases:
            net = aliases[net]
            continue
        if net not in drivers:
            chain.append(f"{net} (no cell)")
            return Source(chain, None)
        instance, pin = drivers[net]
        cell = cells[instance.cell]
        chain.append(f"{instance.name}/{pin} ({instance.cell})")
        if cell.sequential:
            return Source(chain, instance.name)
        source = cell.follows()
        if source is None or len(chain) > len(drivers):
            return Source(chain, None)
        net = instance.pins.get(source)


def ports_not_from_flops(sources):
    """Ports without a flip-flop of their own: other drivers, or one flip-flop shared by two ports."""
    flops = {}
    for port, source in sources.items():
        if source.flop:
            flops.setdefault(source.flop, []).append(port)
    shared = {port for group in flops.values() if len(group) > 1 for port in group}
    return sorted(port for port, source in sources.items() if not source.flop or port in shared)


# reports

def route_violations(text):
    """DRC count after detailed routing, from the route step's metrics."""
    value = _metrics(text).get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError("the route metrics hold no DRC count")
    return value


_SECTION = re.compile(r"^corner (\S+) (setup|hold)$")
_GROUP_SLACK = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")


def corner_slacks(text):
    """Worst slack of each corner and check, over the path groups of the corner report."""
    slacks = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        heading = _SECTION.match(line)
        if heading:
            section = heading.groups()
            if section in slacks:
                raise ValueError(f"corner {section[0]} {section[1]} appears twice")
            slacks[section] = []
            continue
        row = _GROUP_SLACK.match(line)
        if row and section and row.group(1) != "Group":
            slacks[section].append(float(row.group(2)))
    for corner in CORNERS:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise ValueError(f"no {check} slack for corner {corner}")
    return {key: min(values) for key, values in slacks.items()}


def worst_slack(slacks, check):
    values = [value for (corner, kind), value in slacks.items() if kind == check]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"no finite {check} slack")
    return min(values)


def flow_worst_slack(text, check):
    """The finish step's own worst slack, over every corner."""
    value = _metrics(text).get(f"finish__timing__{CHECKS[check]}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the finish metrics hold no {check} slack")
    return float(value)


def _metrics(text):
    metrics = json.loads(text)
    if not isinstance(metrics, dict):
        raise ValueError("the metrics file holds no table")
    return metrics


# command line

def figures(run, liberty, design):
    logs = run / "logs" / "sky130hd" / design / "base"
    reports = run / "reports" / "sky130hd" / design / "base"
    results = run / "results" / "sky130hd" / design / "base"
    cells = read_liberty(Path(liberty).read_text())

    values = {"route_violations": route_violations((logs / "5_2_route.json").read_text())}
    slacks = corner_slacks((reports / "6_corner_slack.rpt").read_text())
    finish = (logs / "6_report.json").read_text()
    for check in CHECKS:
        worst = worst_slack(slacks, check)
        own = flow_worst_slack(finish, check)
        if abs(worst - own) > max(AGREEMENT_NS, AGREEMENT_RELATIVE * abs(own)):
            raise ValueError(f"worst {check} slack {worst} ns of the corner report against {own} ns of the flow")
        values[f"{check}_slack_ns"] = worst

    notes = []
    for prefix, netlist_file in (("", "1_2_yosys.v"), ("final_", "6_final.v")):
        netlist = read_netlist((results / netlist_file).read_text(), design)
        sources = flop_sources(netlist, cells)
        for port, source in sources.items():
            verdict = "flip-flop" if source.flop else "not a flip-flop"
            notes.append(f"{netlist_file}: {port} <- {' <- '.join(source.chain)}: {verdict}")
        values[f"{prefix}ports_not_from_flops"] = len(ports_not_from_flops(sources))
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ishex.flow")
    parser.add_argument("run", type=Path, help="the flow's WORK_HOME")
    parser.add_argument("liberty", help="a Liberty file of the cell library")
    parser.add_argument("--design", default="ishex_seq")
    arguments = parser.parse_args(argv)
    try:
        values, notes = figures(arguments.run, arguments.liberty, arguments.design)
    except (OSError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
