# ---------------------------------------------------------------------------
# netlist.py  Structural Verilog of library cells, written and read
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

# signal pins of the cells that a block may use, inputs first
PINS = {
    "npp_clkinv_2":  (("A",), "Y"),
    "npp_dp_1":      (("A", "A_N", "B", "B_N", "CLK"), "Y"),
    "npp_dg_1":      (("A_N", "B_N", "CLK"), "Y"),
    "npp_tspcdff_1": (("CLK", "D"), "Q"),
}
for _width in range(2, 10):
    PINS[f"npp_dor{_width}_1"] = (tuple(f"A{i}" for i in range(1, _width + 1)) + ("CLK",), "Y")

DOMINO = re.compile(r"npp_(dp|dg|dor[2-9])_1$")
REGISTER = {"npp_tspcdff_1"}
INVERTER = {"npp_clkinv_2"}


class NetlistError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                     # pin -> net

    @property
    def output(self):
        return self.pins[PINS[self.cell][1]]

    @property
    def inputs(self):
        return [(pin, self.pins[pin]) for pin in PINS[self.cell][0]]

    @property
    def domino(self):
        return bool(DOMINO.match(self.cell))

    @property
    def register(self):
        return self.cell in REGISTER


@dataclass
class Port:
    name: str
    direction: str                 # input or output
    width: int | None = None       # None for a scalar

    def bits(self):
        if self.width is None:
            return [self.name]
        return [f"{self.name}[{i}]" for i in range(self.width)]


@dataclass
class Netlist:
    name: str
    ports: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    header: list = field(default_factory=list)   # comment lines

    def port_bits(self, direction):
        return [bit for port in self.ports if port.direction == direction for bit in port.bits()]

    def drivers(self):
        driven = {}
        for bit in self.port_bits("input"):
            driven[bit] = None
        for instance in self.instances:
            net = instance.output
            if net in driven:
                raise NetlistError(f"net {net} has more than one driver")
            driven[net] = instance
        return driven

    def readers(self):
        read = {}
        for instance in self.instances:
            for pin, net in instance.inputs:
                read.setdefault(net, []).append((instance, pin))
        return read

    def counts(self):
        count = {}
        for instance in self.instances:
            count[instance.cell] = count.get(instance.cell, 0) + 1
        return dict(sorted(count.items()))


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def _net(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*(\[\d+\])?", name) else f"\\{name} "


def write_text(netlist):
    lines = [f"// {line}" if line else "//" for line in netlist.header]
    names = ", ".join(port.name for port in netlist.ports)
    lines += ["", f"module {netlist.name} ({names});"]
    for port in netlist.ports:
        vector = f" [{port.width - 1}:0]" if port.width is not None else ""
        lines.append(f"    {port.direction}{vector} {port.name};")

    port_nets = set(netlist.port_bits("input")) | set(netlist.port_bits("output"))
    wires = []
    for instance in netlist.instances:
        for net in instance.pins.values():
            if net not in port_nets and net not in wires:
                wires.append(net)
    lines.append("")
    lines += [f"    wire {_net(net)};" for net in wires]

    lines.append("")
    for instance in netlist.instances:
        inputs, output = PINS[instance.cell]
        pins = ", ".join(f".{pin}({_net(instance.pins[pin])})" for pin in inputs + (output,))
        lines.append(f"    {instance.cell} {instance.name} ({pins});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

_STATEMENT = re.compile(r"[^;]*;|\s*endmodule\b", re.S)
_PORT = re.compile(r"(input|output)\s*(?:\[(\d+):0\])?\s*(\w+)$")
_WIRE = re.compile(r"wire\s+(\S+)$")
_CELL = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)$", re.S)
_CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*([A-Za-z_]\w*(?:\[\d+\])?)\s*\)\s*")


def read_text(text, where="netlist"):
    body = re.sub(r"//[^\n]*", "", text)
    start = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", body)
    if not start:
        raise NetlistError(f"{where}: no module header")
    netlist = Netlist(start.group(1))
    declared = [name.strip() for name in start.group(2).split(",") if name.strip()]
    rest = body[start.end():]

    wires, names = set(), set()
    ended = False
    position = 0
    while position < len(rest):
        if not rest[position:].strip():
            break
        match = _STATEMENT.match(rest, position)
        if not match:
            raise NetlistError(f"{where}: unterminated statement after module {netlist.name}")
        position = match.end()
        statement = " ".join(match.group(0).rstrip(";").split())
        if statement == "endmodule":
            ended = True
            if rest[position:].strip():
                raise NetlistError(f"{where}: text after endmodule")
            break
        port = _PORT.match(statement)
        wire = _WIRE.match(statement)
        cell = _CELL.match(statement)
        if port:
            width = int(port.group(2)) + 1 if port.group(2) is not None else None
            netlist.ports.append(Port(port.group(3), port.group(1), width))
        elif wire:
            wires.add(wire.group(1))
        elif cell:
            kind, name, body_text = cell.groups()
            if kind not in PINS:
                raise NetlistError(f"{where}: instance {name} of unknown cell {kind}")
            if name in names:
                raise NetlistError(f"{where}: instance {name} appears twice")
            names.add(name)
            pins = {}
            for part in body_text.split(","):
                connection = _CONNECTION.fullmatch(part)
                if not connection:
                    raise NetlistError(f"{where}: instance {name}: cannot read connection '{part.strip()}'")
                pin, net = connection.groups()
                if pin in pins:
                    raise NetlistError(f"{where}: instance {name}: pin {pin} connected twice")
                pins[pin] = net
            inputs, output = PINS[kind]
            missing = [pin for pin in inputs + (output,) if pin not in pins]
            extra = [pin for pin in pins if pin not in inputs + (output,)]
            if missing or extra:
                raise NetlistError(f"{where}: instance {name} of {kind}: "
                                   f"missing pins {missing}, unknown pins {extra}")
            netlist.instances.append(Instance(name, kind, pins))
        else:
            raise NetlistError(f"{where}: cannot read statement '{statement[:60]}'")
    if not ended:
        raise NetlistError(f"{where}: no endmodule")
    if sorted(port.name for port in netlist.ports) != sorted(declared):
        raise NetlistError(f"{where}: port list and declarations differ")

    known = wires | set(netlist.port_bits("input")) | set(netlist.port_bits("output"))
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net not in known:
                raise NetlistError(f"{where}: instance {instance.name} pin {pin}: net {net} not declared")
    return netlist


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path}: cannot be read ({error.__class__.__name__})") from None
    return read_text(text, where=f"netlist {path}")
