# ---------------------------------------------------------------------------
# phase.py  The domino phase rule, checked on a netlist
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from nipipe.block.netlist import INVERTER


@dataclass
class Source:
    kind: str                      # domino, register, port or clock
    instance: object               # Instance, or the port bit's name
    inverters: list                # static inverters between it and the reader

    def describe(self):
        name = self.instance if isinstance(self.instance, str) else self.instance.name
        through = f" through {len(self.inverters)} inverter(s)" if self.inverters else ""
        return f"{self.kind} {name}{through}"


class Phases:
    """Clock polarity of every clock net, traced from the clock port through
    inverters, and the phase of every clocked instance."""

    def __init__(self, netlist, clock="CLK"):
        self.netlist = netlist
        self.drivers = netlist.drivers()
        self.readers = netlist.readers()
        self.polarity = {clock: 0}
        self.clock_inverters = set()
        self.problems = []
        queue = [clock]
        while queue:
            net = queue.pop()
            for instance, pin in self.readers.get(net, []):
                if instance.cell in INVERTER:
                    if instance.output in self.polarity:
                        self.problems.append(f"clock net {instance.output} is reached twice")
                        continue
                    self.polarity[instance.output] = 1 - self.polarity[net]
                    self.clock_inverters.add(instance.name)
                    queue.append(instance.output)
                elif pin != "CLK":
                    self.problems.append(f"clock net {net} reaches data pin {instance.name}/{pin}")

        self.phase = {}
        for instance in netlist.instances:
            if instance.domino or instance.register:
                net = instance.pins["CLK"]
                if net not in self.polarity:
                    self.problems.append(f"{instance.name}/CLK is not on the clock tree from {clock}")
                    continue
                self.phase[instance.name] = "CLK" if self.polarity[net] == 0 else "CLKB"

    def source(self, net):
        inverters = []
        seen = set()
        while True:
            if net in self.polarity:
                return Source("clock", net, inverters)
            if net not in self.drivers:
                return Source("undriven", net, inverters)
            driver = self.drivers[net]
            if driver is None:
                return Source("port", net, inverters)
            if driver.domino:
                return Source("domino", driver, inverters)
            if driver.register:
                return Source("register", driver, inverters)
            if driver.cell in INVERTER:
                if driver.name in seen:
                    return Source("loop", driver, inverters)
                seen.add(driver.name)
                inverters.append(driver)
                net = driver.pins["A"]
                continue
            return Source("other", driver, inverters)


def check(netlist, clock="CLK"):
    """Every data input of a domino cell comes from a held output of the
    opposite phase, or from a register clocked by the opposite phase, or
    through static inverters from one of these. Every register that samples
    a domino output takes a CLKB held output directly on a rising CLK.
    Every output port comes from a register through inverters."""
    phases = Phases(netlist, clock)
    problems = list(phases.problems)

    def opposite(first, second):
        return {phases.phase.get(first.name), phases.phase.get(second.name)} == {"CLK", "CLKB"}

    for instance in netlist.instances:
        if instance.name not in phases.phase:
            continue
        for pin, net in instance.inputs:
            if pin == "CLK":
                continue
            source = phases.source(net)
            where = f"{instance.name}/{pin} ({phases.phase[instance.name]})"
            if instance.domino:
                if source.kind in ("domino", "register") and opposite(source.instance, instance):
                    continue
                if source.kind in ("domino", "register"):
                    problems.append(f"{where} comes from {source.describe()} of the same phase")
                else:
                    problems.append(f"{where} comes from {source.describe()}, not from a held output "
                                    f"or a register")
            elif source.kind == "domino":
                if source.inverters or phases.phase.get(source.instance.name) != "CLKB" \
                        or phases.phase[instance.name] != "CLK":
                    problems.append(f"{where} samples {source.describe()} "
                                    f"({phases.phase.get(source.instance.name)}), not a CLKB held output "
                                    f"on a rising CLK")
            elif source.kind != "port":
                problems.append(f"{where} comes from {source.describe()}")

    for bit in netlist.port_bits("output"):
        source = phases.source(bit)
        if source.kind != "register":
            problems.append(f"output {bit} comes from {source.describe()}, not from a register")
    return problems
