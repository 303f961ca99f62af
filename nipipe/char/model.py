# ---------------------------------------------------------------------------
# model.py  Characterised cell figures, one cell at one corner
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

# Liberty units used throughout: ns, pF, V, nW for leakage, pJ for energy.

CORNERS = {
    "tt_025C_1v80": ("tt", 1.8, 25.0),
    "ss_075C_1v80": ("ss", 1.8, 75.0),
    "ff_000C_1v80": ("ff", 1.8, 0.0),
}

SHORT = {"tt_25": "tt_025C_1v80", "ss_75": "ss_075C_1v80", "ff_0": "ff_000C_1v80"}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @classmethod
    def named(cls, name):
        process, vdd, temp = CORNERS[name]
        return cls(name, process, vdd, temp)


@dataclass
class Table:
    index_1: list          # input slew (ns) or related pin slew (ns)
    index_2: list          # load (pF) or constrained pin slew (ns), empty for a 1-D table
    values: list           # values[i][j] at index_1[i], index_2[j], or values[i] when 1-D

    def value(self, i, j=None):
        return self.values[i] if j is None else self.values[i][j]


@dataclass
class Arc:
    pin: str               # output pin
    related: str
    timing_type: str       # combinational, rising_edge, falling_edge
    sense: str             # positive_unate, negative_unate, non_unate
    tables: dict           # cell_rise, cell_fall, rise_transition, fall_transition
    power: dict = field(default_factory=dict)   # rise_power, fall_power (pJ)
    when: str | None = None


@dataclass
class Constraint:
    pin: str               # constrained data pin
    related: str           # clock pin
    timing_type: str       # setup_rising, hold_rising, setup_falling, hold_falling, min_pulse_width
    tables: dict           # rise_constraint and/or fall_constraint, 1-D over related slew for min_pulse_width
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str         # input, output
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    clock: bool = False
    function: str | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    min_pulse_width_high: float | None = None
    power: dict = field(default_factory=dict)   # input pin energy: rise_power, fall_power, 1-D over slew
    power_index: list = field(default_factory=list)
    power_when: dict = field(default_factory=dict)   # when -> {rise_power, fall_power} over power_index


@dataclass
class Leakage:
    when: str
    value: float           # nW


@dataclass
class CellModel:
    name: str
    corner: Corner
    area: float
    pins: list             # Pin, signal pins in .subckt order
    supplies: list         # (name, pg_type), e.g. ("VPWR", "primary_power")
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    latch: dict | None = None       # {"enable": "CLK", "data_in": "A1|A2"}
    ff: dict | None = None          # {"clocked_on": "CLK", "next_state": "D"}
    transients: int = 0
    brackets: list = field(default_factory=list)    # (pin, related, "type/table", row, column, Bracket)
    pin_transients: dict = field(default_factory=dict)   # transients spent on each data pin
    rise_candidates: int = 0        # transients of the search for the slowest true state

    @property
    def library(self):
        return f"{self.name}__{self.corner.name}"

    @property
    def cell_leakage_power(self):
        return sum(item.value for item in self.leakage) / len(self.leakage)
