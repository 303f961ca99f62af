# ---------------------------------------------------------------------------
# measure.py  Delay, slew, energy, constraint, leakage and capacitance runs
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from nipipe.char import cells as cellspec
from nipipe.char.model import Arc, Constraint, Leakage, Pin, Table
from nipipe.char.spice import SLOT_NAMES, CharError

SETTLE = 0.05e-9          # quiet time before the first edge
PUSH_OUT = 0.01           # a constraint holds while the output moves at most 1% later
GLITCH = 0.05             # and settles within 5% of the supply of its rail; a held one peaks at most 5%
SEARCH_RUNS = 16          # most transients per constraint search
RESOLUTION = 2e-12        # width of the last bracket of a constraint search
NEAR = 1e-12              # half width of a bracket about a crossing of another pin
PREPARE_SLEW = 0.04e-9    # edges that set up a state before the measured edge
CAP_RUNS = 8              # transients per max_capacitance search
CAP_RANGE = (1e-15, 2e-12)
CAP_RESOLUTION = 0.01     # of the log load, in the search for the load a pulse settles
SETTLE_STEP = 1e-12       # largest time step of a settling run


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
@dataclass
class Edge:
    at: float             # 50% crossing (s)
    slew: float           # 20 to 80% (s)
    to: float             # level after the edge (V)

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def start(self):
        return self.at - self.ramp / 2

    @property
    def end(self):
        return self.at + self.ramp / 2


def wave_params(pin, level, edges, slots=2):
    name = pin.lower()
    if len(edges) > slots:
        raise CharError(f"{pin}: more than {slots} edges")
    params = {f"{name}_v0": level}
    far = 1e-6
    last = level
    for slot, edge in zip(SLOT_NAMES, list(edges) + [None] * (slots - len(edges))):
        if edge is None:
            params.update({f"{name}_t{slot}": far, f"{name}_r{slot}": 1e-11, f"{name}_v{slot}": last})
            far += 1e-6
        else:
            params.update({f"{name}_t{slot}": edge.start, f"{name}_r{slot}": edge.ramp,
                           f"{name}_v{slot}": edge.to})
            last = edge.to
    return params


def data_moves(spec, state, before, at, vdd):
    """Data waves that stand at before and move to state at time at."""
    waves = {}
    for pin in spec.data:
        if before[pin] == state[pin]:
            waves[pin] = (state[pin], [])
        else:
            waves[pin] = (before[pin], [Edge(at, PREPARE_SLEW, state[pin] * vdd)])
    return waves


def pick_worst(delays):
    """Key of the largest delay; a missing delay is an error, never a pick."""
    if not delays:
        raise CharError("no side state to compare")
    for key, value in delays.items():
        if value is None or not math.isfinite(value):
            raise CharError(f"side state {key} gave no delay")
    return max(delays, key=lambda key: (delays[key], str(key)))


# ---------------------------------------------------------------------------
# Bench on one session
# ---------------------------------------------------------------------------
class Bench:
    def __init__(self, session, spec, corner):
        self.session = session
        self.spec = spec
        self.vdd = corner.vdd
        self.leak_watts = 0.0
        self.brackets = []

    @property
    def transients(self):
        return self.session.transients

    def run(self, waves, load, y_start, stop, measures, step=None):
        params = {}
        for pin in self.spec.inputs:
            level, edges = waves.get(pin, (0, []))
            params.update(wave_params(pin, level * self.vdd if level in (0, 1) else level, edges,
                                      self.session.slots))
        out = self.spec.output.lower()
        params[f"{out}_cl"] = load
        params[f"{out}_ic"] = y_start * self.vdd
        if self.spec.kind == "domino":
            # the operating point at time 0 has X discharged only in an evaluation of a true function
            start = {pin: waves.get(pin, (0, []))[0] for pin in self.spec.inputs}
            discharged = start[self.spec.clock] == 1 and self.spec.value(start)
            params["x_guess"] = 0.0 if discharged else self.vdd
        elif self.spec.kind == "ff":
            clock, data = (waves.get(pin, (0, []))[0] for pin in (self.spec.clock, self.spec.data[0]))
            params.update(self.flop_nodes(clock, data, y_start))
        return self.session.transient(params, stop, measures, step=step)

    def levels(self, state):
        return {pin: (value, []) for pin, value in state.items()}

    def flop_nodes(self, clock, data, stored):
        """Guesses for the inner nodes of the TSPC flip-flop at rest. While CLK is
        high, a high D still pulls a down through the latch nfet, and b keeps
        the stored level; while CLK is low, a is the complement of D and b is
        precharged."""
        if clock:
            a = 0 if data else 1 - stored
            b = stored
        else:
            a, b = 1 - data, 1
        return {"a_guess": a * self.vdd, "b_guess": b * self.vdd, "qb_guess": (1 - stored) * self.vdd}

    # -----------------------------------------------------------------------
    # Output edge
    # -----------------------------------------------------------------------
    def output_edge(self, waves, load, y_start, trigger, rising, stop, window_start):
        """Delay and 20 to 80% transition of the output after trigger (s), and
        the supply energy from window_start to stop less leakage and CV2/2."""
        out = self.spec.output.lower()
        sense = "rise" if rising else "fall"
        levels = {"t20": 0.2, "t50": 0.5, "t80": 0.8}
        measures = {key: f"when v({out})={share * self.vdd:.6g} {sense}=1 td={window_start:.6g}"
                    for key, share in levels.items()}
        measures["charge"] = f"integ i(vdd) from={window_start:.6g} to={stop:.6g}"
        measures["last"] = f"find v({out}) at={stop * 0.9999:.6g}"
        for attempt in range(3):
            values = self.run(waves, load, y_start, stop, measures)
            final = values["last"]
            settled = final is not None and (final > 0.95 * self.vdd if rising else final < 0.05 * self.vdd)
            if None not in (values["t20"], values["t50"], values["t80"]) and settled:
                break
            stop = window_start + (stop - window_start) * 3
            measures["charge"] = f"integ i(vdd) from={window_start:.6g} to={stop:.6g}"
            measures["last"] = f"find v({out}) at={stop * 0.9999:.6g}"
        else:
            return None
        delay = values["t50"] - trigger
        transition = abs(values["t80"] - values["t20"])
        supply = -values["charge"] * self.vdd
        energy = supply - self.leak_watts * (stop - window_start) - 0.5 * load * self.vdd ** 2
        return delay, transition, energy

    # -----------------------------------------------------------------------
    # Arc points
    # -----------------------------------------------------------------------
    def comb_point(self, pin, rising_in, slew, load, guess):
        edge = Edge(SETTLE + slew / 0.6 / 2, slew, 1 if rising_in else 0)
        edge_v = Edge(edge.at, slew, edge.to * self.vdd)
        rising_out = self.spec.value({pin: edge.to})
        waves = {pin: (1 - edge.to, [edge_v])}
        stop = edge.end + guess
        return self.output_edge(waves, load, 0 if rising_out else 1, edge.at, rising_out, stop,
                                edge.start)

    def clock_point(self, state, rising_out, slew, load, guess, before=None):
        """CLK rise with the data at state. Where the output must fall, it is first
        raised by an evaluation of the data before, then held through a precharge in
        which the data move to state, so the inner nodes are as in use."""
        clock = self.spec.clock
        if rising_out or before is None:
            edge = Edge(SETTLE + slew / 0.6 / 2, slew, self.vdd)
            waves = self.levels(state)
            waves[clock] = (0, [edge])
        else:
            waves, precharge, edge = self._after_held(state, before, slew)
            waves[clock] = (1, [precharge, edge])
        stop = edge.end + guess
        return self.output_edge(waves, load, 0 if rising_out else 1, edge.at, rising_out, stop,
                                edge.start)

    def _after_held(self, state, before, slew):
        """Data waves, precharge edge and next rising CLK edge of a run that
        starts in an evaluation of before, which Y holds, and moves the data to
        state in the precharge."""
        precharge = Edge(SETTLE, PREPARE_SLEW, 0.0)
        moves = precharge.end + 0.2e-9
        rise = Edge(moves + 0.3e-9 + slew / 0.6 / 2, slew, self.vdd)
        return data_moves(self.spec, state, before, moves, self.vdd), precharge, rise

    def data_point(self, pin, state, slew, load, guess, clock_slew):
        clock = self.spec.clock
        clock_edge = Edge(SETTLE + clock_slew / 0.6 / 2, clock_slew, self.vdd)
        data_edge = Edge(clock_edge.end + 0.2e-9 + slew / 0.6 / 2, slew, self.vdd)
        waves = self.levels(state)
        waves[clock] = (0, [clock_edge])
        waves[pin] = (0, [data_edge])
        partner = self.spec.partner(pin)
        if partner:
            waves[partner] = (1, [Edge(data_edge.at, slew, 0.0)])
        stop = data_edge.end + guess
        return self.output_edge(waves, load, 0, data_edge.at, True, stop, data_edge.start)

    # -----------------------------------------------------------------------
    # max_capacitance
    # -----------------------------------------------------------------------
    def max_capacitance(self, point, limit):
        """Load at which point(load) gives a transition of limit (s), by a
        secant search on log load and log transition."""
        def transition(load):
            result = point(load)
            if result is None:
                raise CharError(f"{self.spec.name}: no output edge at {load * 1e15:.3g} fF")
            return result[1]

        low, high = CAP_RANGE
        t_low, t_high = transition(low), transition(high)
        if not t_low < limit < t_high:
            raise CharError(f"{self.spec.name}: transition {limit * 1e9:.3g} ns not between "
                            f"{t_low * 1e9:.3g} and {t_high * 1e9:.3g} ns over the load range")
        for _ in range(CAP_RUNS - 2):
            x0, x1 = math.log(low), math.log(high)
            y0, y1 = math.log(t_low / limit), math.log(t_high / limit)
            guess = math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))
            guess = min(max(guess, low * 1.001), high / 1.001)
            value = transition(guess)
            if value < limit:
                low, t_low = guess, value
            else:
                high, t_high = guess, value
            if high / low < 1.01:
                break
        # the side that meets the limit
        return low

    # -----------------------------------------------------------------------
    # Load at which a CLK pulse still settles
    # -----------------------------------------------------------------------
    def settle_capacitance(self, level_at, high, share, floor=CAP_RANGE[0]):
        """Largest load from floor up to high at which level_at(load) is at most
        share, by bisection of the log load. high itself is returned where it
        settles."""
        at_high = level_at(high)
        if at_high <= share:
            return high
        lowest, highest = -math.log(high), -math.log(floor)
        works = min(-math.log(high / 8), highest)

        def probe(offset):
            if offset == lowest:
                return at_high - share
            return level_at(math.exp(-offset)) - share

        found = search(probe, works, lowest, resolution=CAP_RESOLUTION, limits=(lowest, highest))
        return math.exp(-found.works)

    # -----------------------------------------------------------------------
    # Leakage
    # -----------------------------------------------------------------------
    def leakage(self, state, clock_high):
        """Supply power (W) at the DC operating point of a state."""
        params = {}
        levels = dict(state)
        if self.spec.clock:
            levels[self.spec.clock] = 1 if clock_high else 0
        for pin in self.spec.inputs:
            params.update(wave_params(pin, levels.get(pin, 0) * self.vdd, [], self.session.slots))
        if self.spec.kind == "domino":
            # X kept high unless the function has discharged it while CLK is high
            discharged = clock_high and self.spec.value(state)
            params["x_guess"] = 0.0 if discharged else self.vdd
        current = self.session.operating_point(params, "i(vdd)")
        if current is None:
            raise CharError(f"{self.spec.name}: no supply current for {levels}")
        return -current * self.vdd

    # -----------------------------------------------------------------------
    # Pin capacitance and input pin energy
    # -----------------------------------------------------------------------
    def pin_charge(self, pin, state, slew, y_start=0, prepared=False):
        """Charge into pin over its rise and over its fall, and the supply
        energy of each, with the other inputs held at state and CLK low.
        prepared: the measured rise and fall follow one rise and fall of pin
        at PREPARE_SLEW, so that they start from the state's own charges and
        not from the operating point."""
        waves = self.levels(state)
        if self.spec.clock and pin != self.spec.clock:
            waves[self.spec.clock] = (0, [])
        edges = []
        start = SETTLE
        if prepared:
            first = Edge(start + PREPARE_SLEW / 1.2, PREPARE_SLEW, self.vdd)
            second = Edge(first.end + 0.6e-9 + PREPARE_SLEW / 1.2, PREPARE_SLEW, 0.0)
            edges = [first, second]
            start = second.end + 0.6e-9
        rise = Edge(start + slew / 0.6 / 2, slew, self.vdd)
        fall = Edge(rise.end + 0.6e-9 + slew / 0.6 / 2, slew, 0.0)
        waves[pin] = (0, edges + [rise, fall])
        partner = self.spec.partner(pin)
        if partner:
            if prepared:
                raise CharError(f"{self.spec.name}: {pin} has a partner, whose prepared edges are not written")
            waves[partner] = (1, [Edge(rise.at, slew, 0.0), Edge(fall.at, slew, self.vdd)])
        stop = fall.end + 0.6e-9
        middle = rise.end + 0.6e-9
        source = f"v_{pin.lower()}"
        measures = {
            "q_rise": f"integ i({source}) from={rise.start:.6g} to={middle:.6g}",
            "q_fall": f"integ i({source}) from={middle:.6g} to={stop:.6g}",
            "e_rise": f"integ i(vdd) from={rise.start:.6g} to={middle:.6g}",
            "e_fall": f"integ i(vdd) from={middle:.6g} to={stop:.6g}",
        }
        values = self.run(waves, 1e-15, y_start, stop, measures)
        if None in values.values():
            raise CharError(f"{self.spec.name}: pin run of {pin} gave no figure")
        return {
            "rise_capacitance": -values["q_rise"] / self.vdd,
            "fall_capacitance": values["q_fall"] / self.vdd,
            "rise_power": -values["e_rise"] * self.vdd - self.leak_watts * (middle - rise.start),
            "fall_power": -values["e_fall"] * self.vdd - self.leak_watts * (stop - middle),
        }


# ---------------------------------------------------------------------------
# Constraint search
# ---------------------------------------------------------------------------
@dataclass
class Bracket:
    """Last bracket of a search: the crossing lies between fails and works,
    and a larger offset works."""
    works: float
    fails: float
    runs: int = 0

    @property
    def width(self):
        return self.works - self.fails


def search(probe, works_at, fails_at, runs=SEARCH_RUNS, resolution=RESOLUTION, limits=None):
    """Least offset that works, by bisection of a bracket until it is no wider
    than resolution. probe(offset) gives a figure at most 0 where the cell
    works and above 0 where it is disturbed. A bracket that holds no crossing
    is moved toward it, doubling its width each time, but never past limits
    (lowest, highest), by default one width beyond each end. A search that has
    no crossing or has not reached the resolution after runs transients fails."""
    if runs < 2:
        raise CharError("a search needs at least two runs")
    width = works_at - fails_at
    lowest, highest = limits or (fails_at - width, works_at + width)
    if not lowest <= fails_at < works_at <= highest:
        raise CharError(f"bracket ({works_at:.4g}, {fails_at:.4g}) is not inside its limits")
    good, bad = works_at, fails_at
    good_value, bad_value = probe(good), probe(bad)
    used = 2
    while good_value > 0 or bad_value <= 0:
        width = good - bad
        if used >= runs or (good_value > 0 and good >= highest) or (bad_value <= 0 and bad <= lowest):
            where = "disturbed" if good_value > 0 else "works"
            raise CharError(f"bracket holds no crossing: {where} at both ends "
                            f"({good:.4g}, {bad:.4g}) after {used} runs")
        if good_value > 0:
            bad, bad_value = good, good_value
            good = min(good + 2 * width, highest)
            good_value = probe(good)
        else:
            good, good_value = bad, bad_value
            bad = max(bad - 2 * width, lowest)
            bad_value = probe(bad)
        used += 1
    while good - bad > resolution:
        if used >= runs:
            raise CharError(f"bracket ({good:.4g}, {bad:.4g}) still wider than {resolution:.3g} "
                            f"after {used} runs")
        offset = (good + bad) / 2
        if probe(offset) <= 0:
            good = offset
        else:
            bad = offset
        used += 1
    return Bracket(good, bad, used)


def search_larger(searches, runs=SEARCH_RUNS, resolution=RESOLUTION):
    """The larger crossing of several searches, each given as (probe, works_at,
    fails_at). The search with the largest working end runs first; each other
    probe is then tried once at the failing end found so far, and searched
    only where it is still disturbed there."""
    order = sorted(searches, key=lambda item: -item[1])
    probe, works_at, fails_at = order[0]
    best = search(probe, works_at, fails_at, runs, resolution)
    used = best.runs
    for probe, works_at, fails_at in order[1:]:
        figure = probe(best.fails)
        used += 1
        if figure <= 0:
            continue
        # this crossing lies above best.fails, so it can only raise the result
        known = {best.fails: figure}
        found = search(lambda offset: known[offset] if offset in known else probe(offset),
                       max(works_at, best.works), best.fails, runs, resolution)
        used += found.runs - 1
        best = Bracket(max(best.works, found.works), max(best.fails, found.fails))
    return Bracket(best.works, best.fails, used)


class Constraints:
    """The four races of a domino data pin against CLK. Where the output must
    move, a point works while the output crosses 50% no later than the
    reference crossing pushed out by PUSH_OUT and ends at its rail; where it
    must hold, while its peak is at most GLITCH of the supply."""

    def __init__(self, bench, pin, state, delays, references=None):
        self.bench = bench
        self.pin = pin
        self.state = state
        self.delays = delays          # callables (slew) -> s: clock rise, clock fall, data rise
        self.spec = bench.spec
        self.vdd = bench.vdd
        self.out = self.spec.output.lower()
        self.load = None
        # reference delays, which pins with the same levels share
        self.references = {} if references is None else references

    def _waves(self, data_level, data_edges, clock_edges):
        waves = self.bench.levels(self.state)
        waves[self.pin] = (data_level, data_edges)
        partner = self.spec.partner(self.pin)
        if partner:
            mirrored = [Edge(edge.at, edge.slew, self.vdd - edge.to) for edge in data_edges]
            waves[partner] = (1 - data_level, mirrored)
        waves[self.spec.clock] = (0, clock_edges)
        return waves

    def _still(self, kind, clock_slew, level):
        """Key of a reference run in which no data pin moves: the constraint,
        the clock slew, the load and every data level with this pin at level."""
        levels = self._waves(level, [], [])
        return kind, clock_slew, self.load, tuple(sorted(
            (pin, value) for pin, (value, _) in levels.items() if pin != self.spec.clock))

    def _reference(self, waves, y_start, trigger, after, rising, stop, key=None):
        """Delay of the output edge with the data edge far away. A run whose data
        does not move depends on the clock slew, the load and the data levels
        alone and is kept under key."""
        if key in self.references:
            return self.references[key]
        sense = "rise" if rising else "fall"
        values = self.bench.run(waves, self.load, y_start, stop, {
            "t50": f"when v({self.out})={0.5 * self.vdd:.6g} {sense}=1 td={after:.6g}"})
        if values["t50"] is None:
            raise CharError(f"{self.spec.name}: {self.pin} gave no reference edge")
        if key is not None:
            self.references[key] = values["t50"] - trigger
        return values["t50"] - trigger

    def _late(self, waves, y_start, deadline, rising, stop, settle, step=None):
        return late(self.bench, waves, self.load, y_start, deadline, rising, stop, settle,
                    f"{self.pin} constraint run", step)

    def table_bracket(self, kind, clock_slew, data_slew):
        """Working and failing ends about an estimate from the delay tables."""
        data_delay = self.delays["data_rise"](data_slew)
        clock_delay = self.delays["clock_rise"](clock_slew)
        ramp_c, ramp_d = clock_slew / 0.6, data_slew / 0.6
        if kind == "setup_rising":
            # the inputs stand below the foot, so X begins to fall as soon as CLK rises
            # over an input still high: the data must be down by about the clock edge
            return _bracket(-(0.1 * data_delay + 0.1 * ramp_c),
                            0.2 * data_delay + 0.05 * ramp_c + 15e-12)
        if kind == "hold_rising":
            return _bracket(0.7 * clock_delay + 0.45 * ramp_d,
                            0.15 * clock_delay + 0.1 * ramp_d + 15e-12)
        if kind == "setup_falling":
            return _bracket(0.7 * data_delay + 0.4 * ramp_c, 0.15 * data_delay + 0.1 * ramp_c + 15e-12)
        if kind == "hold_falling":
            return _bracket(-(0.4 * data_delay + 0.09 * ramp_c + 0.07 * ramp_d),
                            0.15 * data_delay + 0.05 * (ramp_c + ramp_d) + 15e-12)
        raise CharError(f"unknown constraint {kind}")

    def setup_rising(self, clock_slew, data_slew, load, near=None):
        # data falls before CLK rises: Y, held high, must fall on time
        self.load = load
        clock_delay = self.delays["clock_fall"](clock_slew)
        ramp_c, ramp_d = clock_slew / 0.6, data_slew / 0.6
        start, (lowest, highest) = _start(self.table_bracket("setup_rising", clock_slew, data_slew),
                                          near)
        clock_at = SETTLE + max(highest, 0) + ramp_d + ramp_c / 2
        stop = clock_at + ramp_c + 4 * clock_delay + 0.2e-9
        clock = [Edge(clock_at, clock_slew, self.vdd)]
        reference = self._reference(self._waves(0, [], clock), 1, clock_at, clock_at - ramp_c / 2,
                                    False, stop, key=self._still("setup_rising", clock_slew, 0))
        deadline = clock_at + reference * (1 + PUSH_OUT)
        settle = clock_at + 3 * reference + ramp_c / 2

        def probe(offset):
            waves = self._waves(1, [Edge(clock_at - offset, data_slew, 0.0)], clock)
            return self._late(waves, 1, deadline, False, stop, settle)

        return search(probe, *start, limits=(lowest, highest))

    def hold_rising(self, clock_slew, data_slew, load, near=None):
        # data falls after CLK rose: Y must still rise on time
        self.load = load
        clock_delay = self.delays["clock_rise"](clock_slew)
        ramp_c, ramp_d = clock_slew / 0.6, data_slew / 0.6
        start, (lowest, highest) = _start(self.table_bracket("hold_rising", clock_slew, data_slew),
                                          near)
        clock_at = SETTLE + max(-lowest, 0) + ramp_d + ramp_c / 2
        stop = clock_at + ramp_c + max(highest, 0) + ramp_d + 4 * clock_delay + 0.2e-9
        clock = [Edge(clock_at, clock_slew, self.vdd)]
        reference = self._reference(self._waves(1, [], clock), 0, clock_at, clock_at - ramp_c / 2,
                                    True, stop, key=self._still("hold_rising", clock_slew, 1))
        deadline = clock_at + reference * (1 + PUSH_OUT)

        def probe(offset):
            data_at = clock_at + offset
            settle = max(clock_at + 3 * reference + ramp_c / 2, data_at + ramp_d)
            waves = self._waves(1, [Edge(data_at, data_slew, 0.0)], clock)
            return self._late(waves, 0, deadline, True, stop, settle)

        return search(probe, *start, limits=(lowest, highest))

    def setup_falling(self, clock_slew, data_slew, load, near=None):
        # data rises before CLK falls: Y must rise on time and stay high
        self.load = load
        data_delay = self.delays["data_rise"](data_slew)
        ramp_c, ramp_d = clock_slew / 0.6, data_slew / 0.6
        table = self.table_bracket("setup_falling", clock_slew, data_slew)
        start, (lowest, highest) = _start(table, near)
        works = table[0]
        rise_at = SETTLE + ramp_c / 2
        fall_at = rise_at + ramp_c + 0.2e-9 + max(highest, 0) + ramp_d
        stop = fall_at + ramp_c + 4 * data_delay + 0.3e-9
        clock = [Edge(rise_at, clock_slew, self.vdd), Edge(fall_at, clock_slew, 0.0)]

        def waves_at(offset):
            return self._waves(0, [Edge(fall_at - offset, data_slew, self.vdd)], clock)

        early = fall_at - works - ramp_d
        reference = self._reference(waves_at(works + ramp_d), 0, early, early - ramp_d / 2, True,
                                    stop)

        # a late data edge leaves Y still rising as CLK falls, which the default step misreads
        def probe(offset):
            deadline = fall_at - offset + reference * (1 + PUSH_OUT)
            settle = max(fall_at - offset + 3 * reference, fall_at + ramp_c / 2)
            return self._late(waves_at(offset), 0, deadline, True, stop, settle, SETTLE_STEP)

        return search(probe, *start, limits=(lowest, highest))

    def hold_falling(self, clock_slew, data_slew, load, near=None):
        # data rises after CLK fell: Y, low, must peak at most GLITCH of the supply
        self.load = load
        data_delay = self.delays["data_rise"](data_slew)
        ramp_c, ramp_d = clock_slew / 0.6, data_slew / 0.6
        start, (lowest, highest) = _start(self.table_bracket("hold_falling", clock_slew, data_slew),
                                          near)
        rise_at = SETTLE + ramp_c / 2
        fall_at = rise_at + ramp_c + 0.2e-9 + max(-lowest, data_delay + 2 * ramp_d)
        stop = fall_at + max(highest, 0) + ramp_d + 4 * data_delay + 0.3e-9
        clock = [Edge(rise_at, clock_slew, self.vdd), Edge(fall_at, clock_slew, 0.0)]

        def probe(offset):
            data_at = fall_at + offset
            waves = self._waves(0, [Edge(data_at, data_slew, self.vdd)], clock)
            start = min(data_at, fall_at) - ramp_d
            values = self.bench.run(waves, load, 0, stop, {
                "peak": f"max v({self.out}) from={start:.6g} to={stop * 0.9999:.6g}"})
            if values["peak"] is None:
                raise CharError(f"{self.spec.name}: {self.pin} hold run gave no level")
            return values["peak"] / self.vdd - GLITCH

        return search(probe, *start, limits=(lowest, highest))


def late(bench, waves, load, y_start, deadline, rising, stop, settle, what, step=None):
    """Figure of a run that must leave the output at the rail of `rising`: above
    0 if it is on the wrong side of 50% at the deadline, or strays from that rail
    by more than GLITCH after settle."""
    out = bench.spec.output.lower()
    values = bench.run(waves, load, y_start, stop, {
        "level": f"find v({out}) at={deadline:.6g}",
        "low": f"min v({out}) from={settle:.6g} to={stop * 0.9999:.6g}",
        "high": f"max v({out}) from={settle:.6g} to={stop * 0.9999:.6g}"}, step=step)
    if None in values.values():
        raise CharError(f"{bench.spec.name}: {what} gave no level")
    share = values["level"] / bench.vdd
    figure = 0.5 - share if rising else share - 0.5
    away = (1 - values["low"] / bench.vdd) if rising else values["high"] / bench.vdd
    if away > GLITCH:
        figure = max(figure, away - GLITCH)
    return figure


def _bracket(estimate, half):
    """Working and failing ends around an estimate made from the delay tables."""
    return estimate + half, estimate - half


def _start(bracket, near):
    """First bracket and limits of a search. The limits reach one width past
    the bracket from the delay tables on either side; the first bracket is
    that one, or one about a predicted crossing, given as (crossing, half
    width), kept inside them."""
    works, fails = bracket
    width = works - fails
    lowest, highest = fails - width, works + width
    if near is None:
        return (works, fails), (lowest, highest)
    crossing, half = near
    centre = min(max(crossing, lowest + half), highest - half)
    return (centre + half, centre - half), (lowest, highest)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def table(index_1, index_2, values):
    return Table([round(x, 6) for x in index_1], [round(x, 6) for x in index_2], values)
