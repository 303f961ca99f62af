# ---------------------------------------------------------------------------
# cla.py  PLA-style domino carry-lookahead adder generator
# ---------------------------------------------------------------------------
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from nipipe import textfile
from nipipe.block import clock, phase
from nipipe.block.netlist import Instance, Netlist, NetlistError, Port, write_text
from nipipe.block.timing import FAST, SLOW, TYPICAL, Library, TimingError

DP       = "npp_dp_1"
DG       = "npp_dg_1"
INVERTER = "npp_clkinv_2"
REGISTER = "npp_tspcdff_1"
WIDTHS   = tuple(range(2, 10))


class GeneratorError(RuntimeError):
    pass


class InputError(GeneratorError):
    pass


def or_cell(width):
    return f"npp_dor{width}_1"


def levels(bits, widest):
    """Domino levels of each OR plane: the widest OR of a plane has as many
    inputs as the adder has bits (the last carry without C0)."""
    if widest < 2:
        raise InputError(f"the widest OR must have at least 2 inputs, not {widest}")
    count, reach = 1, widest
    while reach < bits:
        count, reach = count + 1, reach * widest
    return count


# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

@dataclass
class Adder:
    name: str
    bits: int
    widths: tuple
    levels: int
    instances: list = field(default_factory=list)
    phase: dict = field(default_factory=dict)        # instance -> CLK or CLKB
    nodes: dict = field(default_factory=dict)        # (half, inputs) -> net
    inverted: dict = field(default_factory=dict)     # net -> its complement
    counter: dict = field(default_factory=dict)

    @property
    def latency(self):
        """Cycles from the P and G edge to the result registers."""
        return self.levels + 1

    @property
    def sum_half(self):
        return 2 * self.levels + 2

    def add(self, name, cell, pins, phase_name=None):
        self.instances.append(Instance(name, cell, pins))
        if phase_name:
            self.phase[name] = phase_name
        return pins[_output(cell)]

    def domino_or(self, half, inputs):
        key = (half, tuple(sorted(set(inputs))))
        if key in self.nodes:
            return self.nodes[key]
        unique = list(dict.fromkeys(inputs))
        fitting = [width for width in self.widths if width >= len(unique)]
        if not fitting:
            raise GeneratorError(f"no OR of {len(unique)} inputs among widths {list(self.widths)}")
        width = min(fitting)
        # spare inputs join the first input
        nets = unique + [unique[0]] * (width - len(unique))
        self.counter[half] = self.counter.get(half, 0) + 1
        net = f"y{half}_{self.counter[half] - 1}"
        pins = {f"A{i + 1}": nets[i] for i in range(width)}
        pins.update(CLK=None, Y=net)
        self.add(f"dom_{net}", or_cell(width), pins, half_phase(half))
        self.nodes[key] = net
        return net

    def pass_chain(self, net, first, last):
        for half in range(first, last + 1):
            net = self.domino_or(half, [net])
        return net

    def or_tree(self, positioned, first_half):
        """ORs the (position, net) inputs over the plane's levels. Groups are
        aligned blocks of positions, so equal parts of different ORs are
        shared, and an OR that ends early passes through the later levels."""
        widest = max(self.widths)
        items = sorted(positioned)
        for level in range(self.levels):
            groups = {}
            for position, net in items:
                groups.setdefault(position // widest, []).append(net)
            items = [(block, self.domino_or(first_half + level, nets)) for block, nets in sorted(groups.items())]
        if len(items) != 1:
            raise GeneratorError(f"OR over positions {[p for p, _ in positioned]} needs more than "
                                 f"{self.levels} levels")
        return items[0][1]

    def invert(self, net, output):
        if net not in self.inverted:
            self.inverted[net] = self.add(f"inv_{output}", INVERTER, {"A": net, "Y": output})
        return self.inverted[net]


def half_phase(half):
    return "CLK" if half % 2 == 1 else "CLKB"


def _output(cell):
    return "Q" if cell == REGISTER else "Y"


def logic(bits, widths, name):
    """The adder's cells with their clock pins still open."""
    if bits < 1:
        raise InputError("an adder needs at least one bit")
    widths = tuple(sorted(set(widths)))
    if not widths or any(width not in WIDTHS for width in widths):
        raise InputError(f"OR widths must lie in 2 to 9, not {list(widths)}")
    adder = Adder(name, bits, widths, levels(bits, max(widths)))
    last_or = 2 * adder.levels + 1

    # operand ports, registers and complement rails
    rails = {}
    for operand in ("a", "b"):
        for bit in range(bits):
            complement = adder.add(f"buf_{operand}_{bit}", INVERTER,
                                   {"A": f"{operand.upper()}[{bit}]", "Y": f"n{operand}_{bit}"})
            stored = adder.add(f"reg_{operand}_{bit}", REGISTER,
                               {"CLK": None, "D": complement, "Q": f"q{operand}_{bit}"}, "CLKB")
            true = adder.invert(stored, f"{operand}_{bit}")
            rails[operand, bit] = (true, stored)

    # inverted P and G, first half
    not_p, not_g = {}, {}
    for bit in range(bits):
        a, a_n = rails["a", bit]
        b, b_n = rails["b", bit]
        not_p[bit] = adder.add(f"dom_np_{bit}", DP, {"A": a, "A_N": a_n, "B": b, "B_N": b_n,
                                                     "CLK": None, "Y": f"np_{bit}"}, "CLK")
        not_g[bit] = adder.add(f"dom_ng_{bit}", DG, {"A_N": a_n, "B_N": b_n, "CLK": None,
                                                     "Y": f"ng_{bit}"}, "CLK")

    # first OR plane: NOT T(i, j) = NOT G(j) + NOT P(j+1) + ... + NOT P(i)
    terms = {}
    for high in range(bits):
        for low in range(high + 1):
            inputs = [(low, not_g[low])] + [(position, not_p[position]) for position in range(low + 1, high + 1)]
            not_term = adder.or_tree(inputs, 2)
            terms[high, low] = adder.invert(not_term, f"t_{high}_{low}")

    # second OR plane: C(i+1) = T(i, 0) + ... + T(i, i)
    carry = {}
    for high in range(bits):
        carry[high + 1] = adder.or_tree([(low, terms[high, low]) for low in range(high + 1)],
                                        adder.levels + 2)

    # sum stage: NOT S(i) = P(i) XNOR C(i), bit 0 and CO through pass stages
    sums = {}
    delayed_not_p = {bit: adder.pass_chain(not_p[bit], 2, last_or) for bit in range(bits)}
    sums[0] = adder.domino_or(adder.sum_half, [delayed_not_p[0]])
    for bit in range(1, bits):
        p = adder.invert(delayed_not_p[bit], f"pd_{bit}")
        not_c = adder.invert(carry[bit], f"nc_{bit}")
        sums[bit] = adder.add(f"dom_ns_{bit}", DP, {"A": p, "A_N": delayed_not_p[bit], "B": carry[bit],
                                                    "B_N": not_c, "CLK": None, "Y": f"ns_{bit}"},
                              half_phase(adder.sum_half))
    not_co = adder.domino_or(adder.sum_half, [adder.invert(carry[bits], f"nc_{bits}")])

    # result registers and output ports
    for bit in range(bits):
        stored = adder.add(f"reg_s_{bit}", REGISTER, {"CLK": None, "D": sums[bit], "Q": f"qs_{bit}"}, "CLK")
        adder.add(f"buf_s_{bit}", INVERTER, {"A": stored, "Y": f"S[{bit}]"})
    stored = adder.add("reg_co", REGISTER, {"CLK": None, "D": not_co, "Q": "qco"}, "CLK")
    adder.add("buf_co", INVERTER, {"A": stored, "Y": "CO"})
    return adder


# ---------------------------------------------------------------------------
# Clock tree and its rules
# ---------------------------------------------------------------------------

def hold_budget(netlist, phases, library, arrivals, uncertainty):
    """delta of the skew rule at the fast corner: the shortest launch into a
    reader of the other phase, less the largest hold constraint of a domino
    reader and the hold uncertainty."""
    readers = netlist.readers()

    def load(net):
        return sum(library.capacitance(instance.cell, pin, FAST) + clock.WIRE_PER_PIN
                   for instance, pin in readers.get(net, []))

    launch, path, hold = None, None, None
    for reader in netlist.instances:
        if not reader.domino:
            continue
        value = library.largest_constraint(reader.cell, "hold_falling", "rise_constraint", FAST)
        hold = value if hold is None else max(hold, value)
        for pin, net in reader.inputs:
            if pin == "CLK":
                continue
            source = phases.source(net)
            if source.kind not in ("domino", "register"):
                continue
            launcher = source.instance
            output_pin = "Q" if launcher.register else "Y"
            clock_edge = arrivals[(launcher.pins["CLK"], phases.phase[launcher.name] == "CLK")]
            rising = len(source.inverters) % 2 == 0
            time, slew = library.edge(launcher.cell, "CLK", output_pin, FAST, rising, clock_edge.slew,
                                      load(launcher.output))
            for inverter in reversed(source.inverters):
                rising = not rising
                delay, slew = library.edge(INVERTER, "A", "Y", FAST, rising, slew, load(inverter.output))
                time += delay
            if launch is None or time < launch:
                launch, path = time, f"{launcher.name} to {reader.name}/{pin}"
    if launch is None:
        raise GeneratorError("no launch into a domino reader was found")
    return launch - hold - uncertainty, launch, hold, path


def connect_tree(adder, library, limits, shape):
    sinks = {"CLK": [], "CLKB": []}
    for instance in adder.instances:
        if "CLK" in instance.pins:
            sinks[adder.phase[instance.name]].append(clock.Sink(instance.name, "CLK", instance.cell))
    tree = clock.build(library, sinks, driver=limits["driver"], **shape)

    by_name = {instance.name: instance for instance in adder.instances}
    tree_instances = []
    for node in tree.nodes:
        source = tree.port if node.level == 1 else None
        tree_instances.append(Instance(node.name, INVERTER, {"A": source, "Y": node.net}))
    inverters = {instance.name: instance for instance in tree_instances}
    for node in tree.nodes:
        for sink in node.sinks:
            if sink.instance in inverters:
                inverters[sink.instance].pins["A"] = node.net
            else:
                by_name[sink.instance].pins["CLK"] = node.net
    return tree, tree_instances


def read_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        clocks = data["timing"]["clock"]
        port = data["timing"]["port"][0]
        return {"period": float(clocks[0]["period_ns"]),
                "hold_uncertainty": float(clocks[0]["uncertainty_ns"][0]),
                "driver": str(port["driver"])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, IndexError, TypeError,
            ValueError) as error:
        raise InputError(f"limits {path}: cannot be read ({error.__class__.__name__}: {error})") from None


@dataclass
class Result:
    netlist: Netlist
    adder: Adder
    tree: clock.Tree
    report: clock.Report
    launch: float
    hold: float
    launch_path: str
    shape: dict
    library: object = None


# tree shapes tried; the one with the most hold margin (delta less skew, in
# 5 ps steps) is kept, and among equals the one with the fewest inverters
SHAPES = [dict(early=early, leaf_share=share, fanout=fanout)
          for early in ("CLKB", "CLK") for share in (1.0, 0.8, 0.6) for fanout in (None, 3, 2, 1)]


def generate(bits=8, widths=(4,), name="cla8", library=None, limits=None):
    """The adder's netlist with its clock tree, refused with the names of
    the leaves or nets when a clock rule or the phase rule breaks."""
    library = library or Library()
    limits = limits or read_limits("signoff/cla8.limits.toml")

    best = None
    for shape in SHAPES:
        adder = logic(bits, widths, name)
        tree, tree_instances = connect_tree(adder, library, limits, shape)
        netlist = Netlist(name, [Port("CLK", "input"), Port("A", "input", bits), Port("B", "input", bits),
                                 Port("S", "output", bits), Port("CO", "output")],
                          tree_instances + adder.instances)
        problems = phase.check(netlist)
        if problems:
            raise GeneratorError("phase rule: " + "; ".join(problems))
        phases = phase.Phases(netlist)
        report = clock.judge(tree, library, None, limits["period"], _port_registers(netlist, phases))
        delta, launch, hold, path = hold_budget(netlist, phases, library, report.arrivals[FAST],
                                                limits["hold_uncertainty"])
        clock.judge_skew(report, delta)
        result = Result(netlist, adder, tree, report, launch, hold, path, shape, library)
        if best is None or _rank(result) < _rank(best):
            best = result
    if best.report.problems:
        raise GeneratorError("clock tree: " + "; ".join(best.report.problems))
    best.netlist.header = header(best)
    return best


def _rank(result):
    margin = result.report.delta - result.report.skew
    return (len(result.report.problems), -int(margin // 0.005), len(result.tree.nodes))


def _port_registers(netlist, phases):
    registers = []
    for instance in netlist.instances:
        if instance.register:
            registers.append((instance.name, instance.pins["CLK"], phases.phase[instance.name]))
    return registers


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def header(result):
    adder = result.adder
    return [
        "-" * 75,
        f"{adder.name}_gates.v  Domino carry-lookahead adder, {adder.bits} bits",
        "-" * 75,
        "Generated by nipipe.block.cla (nipipe block); do not edit.",
        f"OR widths {', '.join(str(width) for width in adder.widths)}, {adder.levels} level(s) per OR plane, "
        f"latency {adder.latency} cycles from the P and G edge.",
    ]


def hold_monitor(result, bench="cla8_tb"):
    """Icarus-only watch on every result register's D through the half
    period in which its CLK is high."""
    name = result.adder.name
    lines = [
        "// " + "-" * 75,
        f"// {name}_hold.v  Result register inputs held while CLK is high",
        "// " + "-" * 75,
        "// Generated by nipipe.block.cla (nipipe block); do not edit.",
        "`timescale 1ns/1ps",
        f"module {name}_hold;",
    ]
    registers = [instance for instance in result.netlist.instances
                 if instance.register and instance.name.startswith(("reg_s_", "reg_co"))]
    for index, register in enumerate(registers):
        path = f"{bench}.dut.{register.name}"
        lines += [
            "",
            f"    reg last_{index} = 1'bx;",
            f"    always @({path}.D) begin",
            f"        if (last_{index} !== 1'bx && {path}.CLK === 1'b1)",
            f"            $display(\"BENCH FAIL hold: {register.name} D moved at %0t while its CLK was high\", $time);",
            f"        last_{index} = {path}.D;",
            "    end",
        ]
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def summary(result):
    adder, report = result.adder, result.report
    lines = [f"{adder.name}: {adder.bits} bits, OR widths {list(adder.widths)}, {adder.levels} level(s) per plane, "
             f"latency {adder.latency} cycles"]
    for cell, count in result.netlist.counts().items():
        lines.append(f"  {cell:<16} {count:>4}")
    lines.append(f"  {'total':<16} {len(result.netlist.instances):>4}")
    leaves = result.tree.leaves()
    shape = result.shape
    lines.append(f"clock tree: {len(result.tree.nodes)} inverters, {len(leaves)} leaves, "
                 f"{shape['early']} leaves one level nearer the port, the others at {shape['leaf_share']:.0%} "
                 f"of the leaf load and {shape['fanout'] or 'full'} fanout before them")
    lines.append(f"  worst clock slew at tt {max(report.slews.values()) * 1000:.1f} ps "
                 f"(limit {clock.SLEW_LIMIT * 1000:.0f})")
    lines.append(f"  CLK/CLKB leaf skew at ff {report.skew * 1000:.1f} ps, delta {report.delta * 1000:.1f} ps "
                 f"(launch {result.launch * 1000:.1f} ps, {result.launch_path}; hold {result.hold * 1000:.1f} ps)")
    lines += tree_table(result)
    return "\n".join(lines)


def tree_table(result):
    """One row per tree level and phase: inverters, pins, load at tt, worst
    slew at tt and the arrival range of each port edge at each corner."""
    tree, report = result.tree, result.report
    rows = {}
    for node in tree.nodes:
        rows.setdefault((node.level, node.phase, node in tree.leaves()), []).append(node)
    lines = ["  level phase  kind       inverters pins  load fF  slew tt ps  arrival ps, port rise / fall: tt | ss | ff"]
    for (level, phase_name, leaf), nodes in sorted(rows.items()):
        pins = sum(len(node.sinks) for node in nodes)
        load = max(clock.net_load(result.library, node.sinks, TYPICAL) for node in nodes) * 1000
        slew = max(report.slews[node.net] for node in nodes) * 1000
        spans = []
        for corner in (TYPICAL, SLOW, FAST):
            parts = []
            for rising in (True, False):
                times = [report.arrivals[corner][(node.net, rising)].arrival * 1000 for node in nodes]
                parts.append(f"{min(times):.0f}-{max(times):.0f}")
            spans.append(" / ".join(parts))
        lines.append(f"  {level:>5} {phase_name:<6} {'leaf' if leaf else 'inner':<10} {len(nodes):>9} {pins:>4} "
                     f"{load:>8.1f} {slew:>11.1f}  {' | '.join(spans)}")
    return lines


def write(result, folder):
    folder = Path(folder)
    name = result.adder.name
    textfile.replace(folder / f"{name}_gates.v", write_text(result.netlist))
    textfile.replace(folder / f"{name}_hold.v", hold_monitor(result))
    return folder / f"{name}_gates.v"


def run(block, bits=8, widths=(4,), out=None, lib="lib", limits="signoff/cla8.limits.toml"):
    if block != "cla8":
        print(f"nipipe block: unknown block {block}", file=sys.stderr)
        return 2
    try:
        result = generate(bits, widths, block, Library(lib), read_limits(limits))
    except (InputError, TimingError, NetlistError) as error:
        print(f"nipipe block: {error}", file=sys.stderr)
        return 2
    except (GeneratorError, clock.TreeError) as error:
        print(f"nipipe block: {error}", file=sys.stderr)
        return 1
    write(result, out or f"designs/{block}")
    print(summary(result))
    return 0
