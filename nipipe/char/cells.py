# ---------------------------------------------------------------------------
# cells.py  What is characterised for each cell
# ---------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass, field

# input slews of every table (ns, 20 to 80%), the clock tree's and the
# domino inputs' range in cla8; the last one is also max_transition
SLEWS = [0.01, 0.04, 0.12, 0.3, 0.6]

# A false evaluation after a held 1 must leave a domino Y within SETTLE_SHARE
# of ground, and a true one after a held 0 within SETTLE_SHARE of the supply,
# through the precharge after a CLK high pulse of EVAL_PHASE (s), at
# max_capacitance and up to the CLK slew limit (ns, also max_transition of
# CLK), which may lower max_capacitance. The least such pulse at the fastest
# and at the limit slew, the larger, is min_pulse_width_high.
EVAL_PHASE = 0.42e-9
SETTLE_SHARE = 0.1
CLOCK_SLEW_LIMIT = 0.15

# loads as shares of the output's max_capacitance at the corner
LOAD_SHARES = [0.01, 0.04, 0.12, 0.35, 1.0]

# constraint tables: clock slew by data slew, at these indices of SLEWS
CONSTRAINT_SLEWS = [1, 3]

# clock slews of a flip-flop's tables, before the largest slew at which it
# still stores, which is found at each corner and ends the index
FLOP_CLOCK_SLEWS = [0.01, 0.04, 0.12, 0.6]

# clock slews of the flip-flop's constraint tables, as indices of its clock slews
FLOP_CONSTRAINT_CLOCK = [1, 3]


class CellUnknown(KeyError):
    pass


@dataclass
class CellSpec:
    name: str
    kind: str                       # comb, domino or ff
    inputs: list                    # signal inputs in .subckt order
    output: str
    function: str                   # Liberty syntax
    clock: str | None = None
    pairs: dict = field(default_factory=dict)    # rail and its complement

    @property
    def data(self):
        return [pin for pin in self.inputs if pin != self.clock]

    def value(self, state):
        return evaluate(self.function, state)

    def legal(self, state):
        return all(state[a] != state[b] for a, b in self.pairs.items())

    def states(self):
        """Every legal data vector, as dicts of 0 and 1."""
        pins = self.data
        vectors = (dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins)))
        return [vector for vector in vectors if self.legal(vector)]

    def partner(self, pin):
        for a, b in self.pairs.items():
            if pin == a:
                return b
            if pin == b:
                return a
        return None

    def least_true_states(self):
        """States in which the function is true and no other true state has a
        subset of their high inputs. The function is positive-unate, so a
        stack with more inputs high discharges X at least as fast, and the
        slowest true state is one of these."""
        true = [state for state in self.states() if self.value(state)]
        return [state for state in true
                if not any(other != state and all(other[pin] <= state[pin] for pin in state)
                           for other in true)]

    def side_states(self, pin):
        """Data vectors, with pin low, from which a rise of pin (and a fall of
        its partner) raises the output."""
        found = []
        for state in self.states():
            if state[pin] != 0:
                continue
            after = dict(state)
            after[pin] = 1
            partner = self.partner(pin)
            if partner:
                after[partner] = 0
            if not self.value(state) and self.value(after):
                found.append(state)
        return found


def evaluate(function, state):
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text)) - {"not", "and", "or"}
    missing = names - set(state)
    if missing:
        raise KeyError(f"no value for {' '.join(sorted(missing))}")
    return bool(eval(text, {"__builtins__": {}}, {name: bool(state[name]) for name in names}))


def when(state):
    return "&".join(("" if value else "!") + pin for pin, value in state.items())


CELLS = {
    "npp_clkinv_2": CellSpec("npp_clkinv_2", "comb", ["A"], "Y", "!A"),
    "npp_dor4_1": CellSpec("npp_dor4_1", "domino", ["A1", "A2", "A3", "A4", "CLK"], "Y",
                           "A1|A2|A3|A4", clock="CLK"),
    "npp_dp_1": CellSpec("npp_dp_1", "domino", ["A", "A_N", "B", "B_N", "CLK"], "Y",
                         "(A&B)|(A_N&B_N)", clock="CLK", pairs={"A": "A_N", "B": "B_N"}),
    "npp_dg_1": CellSpec("npp_dg_1", "domino", ["A_N", "B_N", "CLK"], "Y", "A_N|B_N",
                         clock="CLK"),
    "npp_tspcdff_1": CellSpec("npp_tspcdff_1", "ff", ["CLK", "D"], "Q", "D", clock="CLK"),
}


def spec(name):
    if name not in CELLS:
        raise CellUnknown(name)
    return CELLS[name]
