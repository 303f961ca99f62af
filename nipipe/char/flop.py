# ---------------------------------------------------------------------------
# flop.py  Flip-flop runs: clock to Q, races, pulses, clock slew
# ---------------------------------------------------------------------------
import math

from nipipe.char.measure import PREPARE_SLEW, PUSH_OUT, SETTLE, Edge, late, search_larger, wave_params
from nipipe.char.spice import CharError

LOW_PHASE = 0.6e-9        # latch open and b precharged before the measured edge
PREPARE_HIGH = 0.5e-9     # high phase of the cycle before it
HIGH_PHASE = 2e-9         # flat top of the clock in the slew runs
SLEW_RUNS = 12            # most transients per stored level in the clock slew search
SLEW_RANGE = (1e-9, 16e-9)
SLEW_RESOLUTION = 0.01    # of log slew, 1% of the slew

# Bracket centres as shares of the clock to Q delay towards the stored value and
# of the clock and data ramps, by race, stored value and whether Q held it
# already; fitted to npp_tspcdff_1 at the three corners with 2 fF on Q
SEEDS = {
    ("setup", 1, False): (0.31, -0.028, 0.031),
    ("setup", 1, True): (-0.231, -0.142, -0.025),
    ("setup", 0, False): (0.614, 0.051, 0.178),
    ("setup", 0, True): (0.478, 0.012, 0.101),
    ("hold", 1, False): (-0.588, -0.048, -0.143),
    ("hold", 1, True): (-0.604, -0.046, -0.166),
    ("hold", 0, False): (0.332, 0.123, 0.001),
    ("hold", 0, True): (0.084, 0.014, -0.035),
    ("pulse_high", 1, False): (0.829, 0.159, 0.0),
    ("pulse_high", 0, False): (0.77, 0.152, 0.0),
    ("pulse_low", 1, False): (1.256, 0.109, 0.0),
    ("pulse_low", 0, False): (0.67, 0.091, 0.0),
}


def _bracket(key, delay, ramp_clock, ramp_data):
    """Working and failing ends of a first bracket; a larger offset works."""
    share_delay, share_clock, share_data = SEEDS[key]
    centre = share_delay * delay + share_clock * ramp_clock + share_data * ramp_data
    half = 0.1 * delay + 0.03 * (ramp_clock + ramp_data) + 15e-12
    return centre + half, centre - half


class Flop:
    """Runs of a rising-edge flip-flop with one data pin. Every run starts with
    CLK low from a held state at its operating point. The clock to Q, race and
    pulse runs pass one whole cycle before the edge they measure, so the inner
    nodes are as in use."""

    def __init__(self, bench):
        self.bench = bench
        self.spec = bench.spec
        self.vdd = bench.vdd
        self.clock = self.spec.clock
        self.data = self.spec.data[0]
        self.out = self.spec.output.lower()
        self.lost = []
        self.slew_runs = 0

    # -----------------------------------------------------------------------
    # Stimulus
    # -----------------------------------------------------------------------
    def _cycle(self, stored, clock_slew, low=LOW_PHASE):
        """CLK low holds stored with D at stored, and one whole cycle stores it
        again, so the measured rising edge follows a real high and low phase.
        Gives the waves, the end of the falling edge and the measured edge."""
        rise = Edge(SETTLE + PREPARE_SLEW / 1.2, PREPARE_SLEW, self.vdd)
        fall = Edge(rise.end + PREPARE_HIGH + PREPARE_SLEW / 1.2, PREPARE_SLEW, 0.0)
        ramp = clock_slew / 0.6
        edge = Edge(fall.end + low + ramp / 2, clock_slew, self.vdd)
        waves = {self.clock: (0, [rise, fall, edge]), self.data: (stored, [])}
        return waves, fall.end, edge

    def _capture(self, new, clock_slew, data_lead=None, data_slew=PREPARE_SLEW, low=LOW_PHASE,
                 stored=None):
        """A cycle that holds stored (by default the other value), then a rising
        edge that stores new. D moves to new early in the low phase, or data_lead
        before the clock's 50% point, after first leaving new where stored is new."""
        stored = 1 - new if stored is None else stored
        waves, fallen, rise = self._cycle(stored, clock_slew, low)
        edges = []
        if stored == new:
            edges.append(Edge(fallen + 0.05e-9, PREPARE_SLEW, (1 - new) * self.vdd))
        if data_lead is None:
            edges.append(Edge(fallen + (0.2e-9 if edges else 0.1e-9), PREPARE_SLEW, new * self.vdd))
        else:
            edges.append(Edge(rise.at - data_lead, data_slew, new * self.vdd))
        self._ordered([Edge(fallen, 0.0, 0.0)] + edges)
        waves[self.data] = (stored, edges)
        return waves, rise

    def clock_point(self, new, slew, load, guess):
        waves, rise = self._capture(new, slew)
        stop = rise.end + guess
        return self.bench.output_edge(waves, load, 1 - new, rise.at, bool(new), stop, rise.start)

    def _reference(self, waves, stored, rise, rising, stop):
        sense = "rise" if rising else "fall"
        values = self.bench.run(waves, self.bench_load, stored, stop, {
            "t50": f"when v({self.out})={0.5 * self.vdd:.6g} {sense}=1 td={rise.start:.6g}"})
        if values["t50"] is None:
            raise CharError(f"{self.spec.name}: no reference edge of {self.spec.output}")
        return values["t50"] - rise.at

    def _figure(self, waves, stored, value, deadline, settle, stop):
        """Above 0 where the run is disturbed: Q, which must end at value, is on
        the wrong side of 50% at the deadline, or leaves its rail by more than
        GLITCH after settle."""
        return late(self.bench, waves, self.bench_load, stored, deadline, bool(value), stop, settle,
                    "race run")

    # -----------------------------------------------------------------------
    # Setup and hold
    # -----------------------------------------------------------------------
    def setup(self, new, clock_slew, data_slew, load, delays):
        """Least lead of a D edge to new before CLK's 50% point at which new is
        stored, Q moving no more than PUSH_OUT late, or, where Q already held
        new, staying within GLITCH of its rail. The larger of the two."""
        self.bench_load = load
        delay = delays[new]
        ramp_c, ramp_d = clock_slew / 0.6, data_slew / 0.6
        low = LOW_PHASE + 3 * max(0.0, *(_bracket(("setup", new, same), delay, ramp_c, ramp_d)[0]
                                         for same in (False, True))) + ramp_d
        searches = []
        for stored in (1 - new, new):
            works, fails = _bracket(("setup", new, stored == new), delay, ramp_c, ramp_d)
            waves, rise = self._capture(new, clock_slew, low=low, stored=stored)
            stop = rise.end + 4 * delay + 0.3e-9
            if stored != new:
                reference = self._reference(waves, stored, rise, bool(new), stop)
                deadline = rise.at + reference * (1 + PUSH_OUT)
                settle = rise.at + 3 * reference + ramp_c / 2
            else:
                deadline = settle = rise.start

            def probe(lead, stored=stored, deadline=deadline, settle=settle, stop=stop):
                waves, _ = self._capture(new, clock_slew, lead, data_slew, low, stored)
                return self._figure(waves, stored, new, deadline, settle, stop)

            searches.append((probe, works, fails))
        return search_larger(searches)

    def hold(self, kept, clock_slew, data_slew, load, delays):
        """Least time after CLK's 50% point at which D may leave the value kept
        that the edge stores: Q, from either stored level, ends at kept, moving no
        more than PUSH_OUT late and staying within GLITCH of its rail."""
        self.bench_load = load
        delay = max(delays.values())
        ramp_c, ramp_d = clock_slew / 0.6, data_slew / 0.6
        brackets = {same: _bracket(("hold", kept, same), delays[kept], ramp_c, ramp_d)
                    for same in (False, True)}
        low = LOW_PHASE + 3 * max(0.0, *(-fails for _, fails in brackets.values())) + ramp_d
        searches = []
        for stored in (1 - kept, kept):
            works, fails = brackets[stored == kept]

            def waves_of(lag, stored=stored):
                waves, fallen, rise = self._cycle(stored, clock_slew, low)
                edges = []
                if stored != kept:
                    edges.append(Edge(fallen + 0.1e-9, PREPARE_SLEW, kept * self.vdd))
                if lag is not None:
                    edges.append(Edge(rise.at + lag, data_slew, (1 - kept) * self.vdd))
                self._ordered(edges)
                waves[self.data] = (stored, edges)
                return waves, rise

            waves, rise = waves_of(None)
            stop = rise.end + max(works, 0) + ramp_d + 4 * delay + 0.3e-9
            if stored != kept:
                reference = self._reference(waves, stored, rise, bool(kept), stop)
                deadline = rise.at + reference * (1 + PUSH_OUT)
            else:
                reference, deadline = 0.0, rise.start

            def probe(lag, stored=stored, waves_of=waves_of, reference=reference, deadline=deadline,
                      stop=stop):
                waves, rise = waves_of(lag)
                end_of_data = rise.at + lag + ramp_d / 2
                settle = max(rise.at + 3 * reference + ramp_c / 2, end_of_data)
                if stored == kept:
                    settle = rise.start
                end = max(stop, end_of_data + 4 * delay + 0.3e-9)
                return self._figure(waves, stored, kept, deadline, settle, end)

            searches.append((probe, works, fails))
        return search_larger(searches)

    # -----------------------------------------------------------------------
    # Pulse widths
    # -----------------------------------------------------------------------
    def pulse(self, high, clock_slew, load, delays):
        """Least CLK pulse, 50% to 50%, high or low, after which new is stored
        with Q no more than PUSH_OUT late and at its rail, for either new. The
        larger. A pulse shorter than the ramp does not reach the other rail."""
        self.bench_load = load
        delay = max(delays.values())
        ramp = clock_slew / 0.6
        wide = ramp + 4 * delay + 0.5e-9
        searches = []
        for new in (1, 0):
            def waves_of(width, new=new):
                if high:
                    # a cycle holding the other value, D at new, then one high pulse
                    waves, rise = self._capture(new, clock_slew)
                    first, second = _pulse(rise.at, width, clock_slew, self.vdd, high=True)
                    level, edges = waves[self.clock]
                    waves[self.clock] = (level, edges[:-1] + [first, second])
                    return waves, rise.at, second.end
                # CLK rises to hold the other value, D moves to new, then one low pulse
                rise = Edge(SETTLE + PREPARE_SLEW / 1.2, PREPARE_SLEW, self.vdd)
                data = Edge(rise.end + 0.1e-9, PREPARE_SLEW, new * self.vdd)
                at = data.end + PREPARE_HIGH + ramp / 2
                first, second = _pulse(at, width, clock_slew, self.vdd, high=False)
                waves = {self.clock: (0, [rise, first, second]), self.data: (1 - new, [data])}
                return waves, at + width, second.end

            waves, measured, ended = waves_of(wide)
            stop = ended + 4 * delay + 0.5e-9
            reference = self._reference(waves, 1 - new, _Mark(measured, ramp), bool(new), stop)

            def probe(width, new=new, waves_of=waves_of, reference=reference):
                waves, measured, ended = waves_of(width)
                deadline = measured + reference * (1 + PUSH_OUT)
                settle = max(measured + 3 * reference, ended) + 0.1e-9
                return self._figure(waves, 1 - new, new, deadline, settle,
                                    ended + 4 * delay + 0.5e-9)

            works, fails = _bracket(("pulse_high" if high else "pulse_low", new, False), delays[new],
                                    ramp, 0.0)
            searches.append((probe, works, fails))
        return search_larger(searches)

    def _ordered(self, edges):
        for earlier, later in zip(edges, edges[1:]):
            if later.start <= earlier.end:
                raise CharError(f"{self.spec.name}: D edges overlap at {later.start * 1e9:.4g} ns")

    # -----------------------------------------------------------------------
    # Leakage
    # -----------------------------------------------------------------------
    def leakage(self, clock, data, stored):
        """Supply power (W) of a held state. Where the DC operating point loses
        the state, because a node that floats in it drifts to the other level,
        the power is taken with the floating nodes held at their levels, from
        the start of a transient whose .ic holds them."""
        params = {}
        for pin, level in ((self.clock, clock), (self.data, data)):
            params.update(wave_params(pin, level * self.vdd, [], self.bench.session.slots))
        params[f"{self.out}_ic"] = stored * self.vdd
        nodes = self.bench.flop_nodes(clock, data, stored)
        params.update(nodes)
        where = f"CLK={clock} D={data} Q={stored}"
        found = self.bench.session.operating_point(
            params, ["i(vdd)", f"v({self.out})", "v(xdut.b)"])
        if None in found.values():
            raise CharError(f"{self.spec.name}: no operating point at {where}")
        kept = (abs(found[f"v({self.out})"] - stored * self.vdd) < self.vdd / 2
                and abs(found["v(xdut.b)"] - nodes["b_guess"]) < self.vdd / 2)
        if kept:
            return -found["i(vdd)"] * self.vdd
        self.lost.append(where)
        values = self.bench.session.transient(params, 2e-12, {"current": "find i(vdd) at=0"},
                                              step=1e-12)
        if values["current"] is None:
            raise CharError(f"{self.spec.name}: no supply current at {where}")
        return -values["current"] * self.vdd

    # -----------------------------------------------------------------------
    # Clock slew
    # -----------------------------------------------------------------------
    def stores(self, value, slew, load):
        """Above 0 where an edge of this slew fails to store value, or the next
        falling edge, with D already moved away, loses it."""
        ramp = slew / 0.6
        rise = Edge(SETTLE + ramp / 2 + 0.3e-9, slew, self.vdd)
        data = Edge(rise.end + HIGH_PHASE / 2, PREPARE_SLEW, (1 - value) * self.vdd)
        fall = Edge(rise.end + HIGH_PHASE + ramp / 2, slew, 0.0)
        stop = fall.end + 2e-9
        waves = {self.clock: (0, [rise, fall]), self.data: (value, [data])}
        start = rise.end + 1e-9
        values = self.bench.run(waves, load, 1 - value, stop, {
            "low": f"min v({self.out}) from={start:.6g} to={stop * 0.9999:.6g}",
            "high": f"max v({self.out}) from={start:.6g} to={stop * 0.9999:.6g}"})
        if None in values.values():
            raise CharError(f"{self.spec.name}: slew run gave no level of {self.spec.output}")
        if value:
            return 0.5 - values["low"] / self.vdd
        return values["high"] / self.vdd - 0.5

    def slew_limit(self, load):
        """Largest clock slew (s) at which both levels are stored, and the least
        slew found to fail, by a search on log slew. A stored 0 is lost at the
        lower slew, so it is searched first and a stored 1 is then tried once
        at the slew where the 0 failed."""
        low, high = SLEW_RANGE
        searches = []
        for value in (0, 1):
            def probe(offset, value=value):
                return self.stores(value, math.exp(-offset), load)

            searches.append((probe, -math.log(low), -math.log(high)))
        found = search_larger(searches, runs=SLEW_RUNS, resolution=SLEW_RESOLUTION)
        self.slew_runs = found.runs
        return math.exp(-found.works), math.exp(-found.fails)


class _Mark:
    """The 50% point and start of a clock edge, for a reference run."""

    def __init__(self, at, ramp):
        self.at = at
        self.start = at - ramp / 2


class _Ramp:
    def __init__(self, start, ramp, to):
        self.start = start
        self.ramp = ramp
        self.to = to

    @property
    def end(self):
        return self.start + self.ramp


def _pulse(at, width, slew, vdd, high):
    """The two edges of a pulse whose first edge crosses 50% at `at` and whose
    second crosses it width later. A pulse shorter than the full ramp turns
    back where the two ramps meet, short of the other rail."""
    ramp = slew / 0.6
    start = at - ramp / 2
    if width >= ramp:
        top, turn = (vdd if high else 0.0), ramp
    else:
        turn = (ramp + width) / 2
        share = turn / ramp
        top = vdd * share if high else vdd * (1 - share)
    if width >= ramp:
        first = _Ramp(start, ramp, top)
        second = _Ramp(start + width, ramp, 0.0 if high else vdd)
    else:
        first = _Ramp(start, turn, top)
        second = _Ramp(start + turn, turn, 0.0 if high else vdd)
    return first, second
