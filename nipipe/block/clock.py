# ---------------------------------------------------------------------------
# clock.py  Clock tree of clock inverters, sized from the Liberty
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from nipipe.block.timing import CORNERS, FAST, SLOW, TYPICAL

INVERTER = "npp_clkinv_2"

# wire load per sink pin before placement (pF), the estimate of the first
# cla8 review (12 fF of wire on a leaf of eight domino clock pins)
WIRE_PER_PIN = 0.0015

SLEW_LIMIT = 0.150                 # ns, every clock pin at the typical corner

# The tree loads each inverter only up to a lower slew, because a leaf's routed
# wire can run well past the estimate a pin: in the route of cla8 at 53acbcc a
# leaf of six domino clock pins carried 14.8 fF of wire and gave 156.5 ps
# where the estimate gave 142 ps.
TREE_SLEW = 0.135                  # ns
PORT_SPREAD = (0.02, 0.300)        # share of the period, ns


class TreeError(RuntimeError):
    pass


@dataclass
class Sink:
    instance: str
    pin: str
    cell: str


@dataclass
class Node:
    name: str                      # instance of the clock inverter
    net: str                       # its output net
    level: int                     # inversions from the port
    sinks: list = field(default_factory=list)    # Sink, clocked pins and tree inputs

    @property
    def phase(self):
        return "CLK" if self.level % 2 == 0 else "CLKB"


@dataclass
class Tree:
    port: str
    driver: str                    # the specification's input driver
    nodes: list                    # Node, the root first
    root_sinks: list               # Sink on the port net

    def nets(self):
        yield self.port, 0, self.root_sinks
        for node in self.nodes:
            yield node.net, node.level, node.sinks

    def leaves(self):
        return [node for node in self.nodes
                if any(sink.cell != INVERTER for sink in node.sinks)]


# ---------------------------------------------------------------------------
# Loads and edges
# ---------------------------------------------------------------------------

def net_load(library, sinks, corner):
    return sum(library.capacitance(sink.cell, sink.pin, corner) + WIRE_PER_PIN for sink in sinks)


@dataclass
class Edge:
    arrival: float                 # ns from the port's edge
    slew: float                    # ns, 20 to 80%
    rising: bool


def propagate(tree, library, corner, port_rising):
    """Arrival and slew of one port edge on every net of the tree."""
    load = net_load(library, tree.root_sinks, corner)
    slew_in = library.smallest_slew(tree.driver, "A", "Y", corner)
    _, slew = library.edge(tree.driver, "A", "Y", corner, port_rising, slew_in, load)
    edges = {tree.port: Edge(0.0, slew, port_rising)}
    source = {sink.instance: node.net for node in tree.nodes for sink in node.sinks}

    for node in tree.nodes:
        if node.level == 1:
            before = edges[tree.port]
        elif node.name in source:
            before = edges[source[node.name]]
        else:
            raise TreeError(f"clock inverter {node.name} has no driver")
        load = net_load(library, node.sinks, corner)
        delay, slew = library.edge(INVERTER, "A", "Y", corner, not before.rising, before.slew, load)
        edges[node.net] = Edge(before.arrival + delay, slew, not before.rising)
    return edges


# ---------------------------------------------------------------------------
# Capacity of one driver
# ---------------------------------------------------------------------------

def capacity(library, cell=INVERTER):
    """Largest load (pF) that one clock inverter may drive: its slew at the
    typical corner stays within the tree's target at a limit-slew input, and
    the load within max_capacitance at the slow corner."""
    limit = library.max_capacitance(cell, "Y", SLOW)
    table = library.table(cell, "A", "Y", TYPICAL, "cell_rise")
    low, high = table.index_2[0], min(limit, table.index_2[-1])

    def slew(load):
        return max(library.edge(cell, "A", "Y", TYPICAL, rising, SLEW_LIMIT, load)[1]
                   for rising in (True, False))

    if slew(low) > TREE_SLEW:
        raise TreeError(f"{cell} exceeds {TREE_SLEW * 1000:.0f} ps even at its smallest load")
    if slew(high) <= TREE_SLEW:
        return high
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if slew(middle) <= TREE_SLEW else (low, middle)
    return low


def split(items, weight, limit, most=None):
    """Contiguous groups of nearly equal weight, each within the limit and
    of at most `most` items."""
    if not items:
        return []
    for item in items:
        if weight(item) > limit:
            raise TreeError(f"a clock pin of {weight(item) * 1000:.1f} fF is over the load "
                            f"a clock inverter may drive")
    count = max(1, math.ceil(sum(weight(item) for item in items) / limit))
    if most:
        count = max(count, math.ceil(len(items) / most))
    while True:
        groups = _balanced(items, weight, count)
        if all(sum(weight(item) for item in group) <= limit and (not most or len(group) <= most)
               for group in groups):
            return groups
        count += 1


def _balanced(items, weight, count):
    count = min(count, len(items))
    total = sum(weight(item) for item in items)
    groups, current, done = [], [], 0.0
    for index, item in enumerate(items):
        current.append(item)
        done += weight(item)
        left_items = len(items) - index - 1
        left_groups = count - len(groups) - 1
        target = total * (len(groups) + 1) / count
        if left_groups and (done >= target - 1e-15 or left_items == left_groups):
            groups.append(current)
            current = []
    groups.append(current)
    return [group for group in groups if group]


# ---------------------------------------------------------------------------
# Tree build
# ---------------------------------------------------------------------------

def build(library, sinks, port="CLK", driver=INVERTER, early="CLKB", leaf_share=1.0, fanout=None):
    """Tree of clock inverters for sinks = {"CLK": [...], "CLKB": [...]}.
    The leaves of one phase sit one level above those of the other; early
    names the phase whose leaves are nearer the port. The late phase's leaves
    take leaf_share of the full load, and each inverter before them drives
    at most `fanout` of them, so that their path can be made faster."""
    limit = capacity(library)
    port_limit = capacity(library, driver)

    def weight(item):
        sink = item if isinstance(item, Sink) else item.input_sink
        return library.capacitance(sink.cell, sink.pin, TYPICAL) + WIRE_PER_PIN

    def drivers(groups, polarity):
        return [_Pending(group, polarity) for group in groups]

    # leaves, then one extra level on the late phase
    late = "CLK" if early == "CLKB" else "CLKB"
    pending = {early: drivers(split(sinks.get(early, []), weight, limit), early),
               late: drivers(split(sinks.get(late, []), weight, limit * leaf_share), late)}
    pending[late] = drivers(split(pending[late], weight, limit, fanout), _other(late))
    level_items = pending[early] + pending[late]
    polarity = _other(early)       # the polarity these drivers' inputs need

    # levels up to the port
    while True:
        if polarity == "CLK" and sum(weight(item) for item in level_items) <= port_limit:
            break
        level_items = drivers(split(level_items, weight, limit), polarity)
        polarity = _other(polarity)

    return _name(port, driver, level_items)


def _other(phase):
    return "CLKB" if phase == "CLK" else "CLK"


class _Pending:
    """An inverter not yet named, with the items on its output."""

    def __init__(self, items, output_phase):
        self.items = items
        self.output_phase = output_phase
        self.input_sink = Sink("", "A", INVERTER)


def _name(port, driver, top):
    nodes, root_sinks = [], []
    counts = {}
    queue = [(item, 1) for item in top]
    first = True
    while queue:
        following = []
        for item, level in queue:
            counts[level] = counts.get(level, 0) + 1
            name = f"clk_{level}_{counts[level] - 1}"
            node = Node(name, f"ck_{level}_{counts[level] - 1}", level)
            if node.phase != item.output_phase:
                raise TreeError(f"clock inverter {name} would give {node.phase} in place of {item.output_phase}")
            item.input_sink.instance = name
            if first:
                root_sinks.append(item.input_sink)
            nodes.append(node)
            for child in item.items:
                if isinstance(child, Sink):
                    node.sinks.append(child)
                else:
                    node.sinks.append(child.input_sink)
                    following.append((child, level + 1))
        # children are named after the whole level, so names follow levels
        first = False
        queue = following
    return Tree(port, driver, nodes, root_sinks)


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

@dataclass
class Report:
    slews: dict                    # net -> worst slew at the typical corner (ns)
    loads: dict                    # net -> load at the slow corner (pF)
    arrivals: dict                 # corner -> {(net, port_rising): Edge}
    skew: float                    # ns, CLK against CLKB leaves at the fast corner
    delta: float | None = None
    problems: list = field(default_factory=list)


def leaf_skew(tree, edges_rise, edges_fall):
    """Largest distance between a CLK leaf and a CLKB leaf for either edge."""
    worst = 0.0
    leaves = tree.leaves()
    for edges in (edges_rise, edges_fall):
        clk = [edges[node.net].arrival for node in leaves if node.phase == "CLK"]
        clkb = [edges[node.net].arrival for node in leaves if node.phase == "CLKB"]
        if clk and clkb:
            worst = max(worst, max(clkb) - min(clk), max(clk) - min(clkb))
    return worst


def judge(tree, library, delta, period, port_registers):
    """Checks the tree against the rules and returns a Report whose problems
    name the net or leaf that breaks each one. A load over max_capacitance
    raises TreeError."""
    drivers = {tree.port: tree.driver, **{node.net: INVERTER for node in tree.nodes}}
    names = {tree.port: f"port {tree.port}", **{node.net: f"clock leaf {node.name}" if node in tree.leaves()
                                                 else f"clock inverter {node.name}" for node in tree.nodes}}

    # Loads are checked before any lookup. The slow tables end just above
    # max_capacitance, so an overload would otherwise stop in the lookup
    # without naming its net.
    overloads = []
    for net, level, sinks in tree.nets():
        load, limit = net_load(library, sinks, SLOW), library.max_capacitance(drivers[net], "Y", SLOW)
        if load > limit:
            overloads.append(f"{names[net]} drives {load * 1000:.1f} fF on net {net} at {SLOW}, "
                             f"over max_capacitance {limit * 1000:.1f} fF")
    if overloads:
        raise TreeError("; ".join(overloads))

    arrivals = {corner: {} for corner in CORNERS}
    for corner in CORNERS:
        for rising in (True, False):
            for net, edge in propagate(tree, library, corner, rising).items():
                arrivals[corner][(net, rising)] = edge

    report = Report({}, {}, arrivals, 0.0, delta)
    for net, level, sinks in tree.nets():
        slew = max(arrivals[TYPICAL][(net, rising)].slew for rising in (True, False))
        report.slews[net], report.loads[net] = slew, net_load(library, sinks, SLOW)
        pins = sum(1 for sink in sinks)
        if slew > SLEW_LIMIT:
            report.problems.append(f"{names[net]} ({pins} pins, {net_load(library, sinks, TYPICAL) * 1000:.1f} fF) "
                                   f"gives {slew * 1000:.1f} ps at {TYPICAL}, over {SLEW_LIMIT * 1000:.0f} ps")

    report.skew = leaf_skew(tree, {net: edge for (net, rising), edge in arrivals[FAST].items() if rising},
                            {net: edge for (net, rising), edge in arrivals[FAST].items() if not rising})
    if delta is not None:
        judge_skew(report, delta)

    if port_registers:
        spread = max(PORT_SPREAD[0] * period, PORT_SPREAD[1])
        for corner in CORNERS:
            times = {}
            for register, net, phase in port_registers:
                # a CLKB register takes the port's falling edge
                times[register] = arrivals[corner][(net, phase == "CLK")].arrival
            mean = sum(times.values()) / len(times)
            for register, time in times.items():
                if abs(time - mean) > spread:
                    report.problems.append(f"port register {register} is clocked {(time - mean) * 1000:+.1f} ps "
                                           f"from the mean at {corner}, over {spread * 1000:.0f} ps")
    return report


def judge_skew(report, delta):
    """The skew rule on a judged tree, once delta is known."""
    report.delta = delta
    if report.skew >= delta:
        report.problems.append(f"CLK to CLKB leaf skew {report.skew * 1000:.1f} ps at {FAST} "
                               f"is not under delta {delta * 1000:.1f} ps")


def leaf_pin_limit(library, cell, pin, input_slew):
    """Most pins of one kind that a clock leaf may drive, at a given input
    slew, before its slew at the typical corner passes the limit."""
    each = library.capacitance(cell, pin, TYPICAL) + WIRE_PER_PIN
    count = 0
    while True:
        load = each * (count + 1)
        slew = max(library.edge(INVERTER, "A", "Y", TYPICAL, rising, input_slew, load)[1]
                   for rising in (True, False))
        if slew > SLEW_LIMIT:
            return count
        count += 1
