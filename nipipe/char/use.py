# ---------------------------------------------------------------------------
# use.py  Held levels of a domino cell as a block uses it
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from nipipe.char import cells as cellspec
from nipipe.char.measure import SETTLE, SETTLE_STEP, Bench, Edge, data_moves, wave_params
from nipipe.char.spice import SUPPLIES, Around, CharError, Session, read_netlist

DRIVER = "npp_clkinv_2"
READER = "npp_dor4_1"

# Y carries four pass stages of the other phase with every input on Y (16
# pins, the heaviest reader set of cla8), each driving 5 fF. Their phase comes
# from a second clock inverter on CLK with 8 fF of wire, as in the generated
# clock tree.
READERS       = 4
READER_LOAD   = 5e-15
CLOCKB_LOAD   = 8e-15

# a held Y is judged up to the 50% point of the next rising CLK of the 1.0 ns
# clock of cla8
PERIOD        = 1.0e-9
# below this share of the supply a falling CLK has turned the clocked nfets off
OFF_SHARE     = 0.1

DRIVE_RUNS    = 8         # transients per search of the clock inverter's load
DRIVE_HIGHEST = 100e-15   # largest load of the clock inverter
DRIVE_SHARE   = 0.002     # of the slew, in that search
WIDTH_RUNS    = 6         # transients per search of the inverter input for a CLK pulse
WIDTH_RESOLUTION = 0.25e-12
PULSE_TOLERANCE  = 2e-12  # largest move of a CLK pulse at the pin from the one asked for


@dataclass
class Drive:
    """The clock inverter at one slew: its load, its input edges, the delays
    from the 50% point of an input edge to CLK at 50%, and CLK's slews."""
    load: float
    input_slew: float
    rise_delay: float
    fall_delay: float
    rise_slew: float
    fall_slew: float


def instance(name, path, cell, nodes):
    """Instance line of an extracted cell, its ports mapped through nodes and
    the supplies."""
    ports = read_netlist(path, cell)
    missing = [port for port in ports if port not in nodes and port not in SUPPLIES]
    if missing:
        raise CharError(f"{name}: no node for {' '.join(missing)} of {cell}")
    return f"{name} {' '.join(nodes.get(port, SUPPLIES.get(port)) for port in ports)} {cell}"


def around(spec, extracted):
    """CLK from an npp_clkinv_2 whose load runs alter, and the readers on Y."""
    driver = extracted / f"{DRIVER}.spice"
    reader = extracted / f"{READER}.spice"
    out = spec.output.lower()
    lines = [instance("x_drive", driver, DRIVER, {"A": "clkin", "Y": "clk"}),
             instance("x_clockb", driver, DRIVER, {"A": "clk", "Y": "clkb"}),
             f"c_clockb clkb 0 {CLOCKB_LOAD:.6g}"]
    for number in range(1, READERS + 1):
        nodes = {pin: out for pin in ("A1", "A2", "A3", "A4")}
        nodes.update({"CLK": "clkb", "Y": f"read{number}"})
        lines.append(instance(f"x_read{number}", reader, READER, nodes))
        lines.append(f"c_read{number} read{number} 0 {READER_LOAD:.6g}")
    return Around(netlists=[driver, reader], lines=lines, sources={spec.clock: "clkin"},
                  loads={"c_drive": 0.0}, nodes={"c_drive": "clk"}, saved=["v(clk)"])


def reader_capacitance(extracted, corner, folder, slew):
    """Summed Liberty capacitance of the readers' pins on Y, measured as nipipe
    char measures a data pin of npp_dor4_1 and rounded as its Liberty is, and
    the transients spent."""
    spec = cellspec.spec(READER)
    session = Session(READER, extracted / f"{READER}.spice", corner, spec.inputs, [spec.output],
                      folder, internal=["X"], slots=4)
    with session:
        bench = Bench(session, spec, corner)
        total = 0.0
        for pin in spec.data:
            side = {name: 0 for name in spec.data if name != pin}
            charge = bench.pin_charge(pin, side, slew)
            total += round(max(charge["rise_capacitance"], charge["fall_capacitance"]) * 1e12, 6)
        return READERS * total * 1e-12, session.transients


# ---------------------------------------------------------------------------
# Runs on the cell in use
# ---------------------------------------------------------------------------
class UseBench:
    """One CLK pulse of a domino cell whose CLK comes from npp_clkinv_2 and
    whose Y carries the readers and a wire. A load is the wire plus the
    readers' Liberty capacitance, as a timer adds it up."""

    def __init__(self, session, spec, corner, readers):
        self.session = session
        self.spec = spec
        self.vdd = corner.vdd
        self.readers = readers
        self.drives = {}
        self.widths = {}
        self.moved = 0.0

    @property
    def transients(self):
        return self.session.transients

    def run(self, waves, clock, drive, load, y_start, stop, measures, step=None):
        """waves: data pins; clock: (level, edges) of the input of the clock
        inverter."""
        wire = load - self.readers
        if wire < 0:
            raise CharError(f"{self.spec.name}: a load of {load * 1e15:.4g} fF is below the "
                            f"readers' own {self.readers * 1e15:.4g} fF")
        params = {}
        for pin in self.spec.data:
            level, edges = waves.get(pin, (0, []))
            params.update(wave_params(pin, level * self.vdd, edges, self.session.slots))
        level, edges = clock
        params.update(wave_params(self.spec.clock, level * self.vdd, edges, self.session.slots))
        out = self.spec.output.lower()
        params.update({f"{out}_cl": wire, f"{out}_ic": y_start * self.vdd, "c_drive": drive})
        start = {pin: waves.get(pin, (0, []))[0] for pin in self.spec.data}
        discharged = level == 0 and self.spec.value(start)
        params["x_guess"] = 0.0 if discharged else self.vdd
        return self.session.transient(params, stop, measures, step=step)

    # -----------------------------------------------------------------------
    # Clock inverter
    # -----------------------------------------------------------------------
    def drive(self, slew, state):
        """The clock inverter with input edges of slew and the load that gives
        a CLK rise of slew (20 to 80%), or no load where its own rise is already
        slower. The data stand at state, with Y carrying the readers only."""
        if slew in self.drives:
            return self.drives[slew]
        first = self._drive_run(slew, 0.0, state)
        if first.rise_slew >= slew:
            self.drives[slew] = first
            return first
        low, high = first, self._drive_run(slew, DRIVE_HIGHEST, state)
        if high.rise_slew < slew:
            raise CharError(f"{self.spec.name}: the clock inverter rises in "
                            f"{high.rise_slew * 1e12:.4g} ps at {DRIVE_HIGHEST * 1e15:.4g} fF, "
                            f"faster than {slew * 1e12:.4g} ps")
        found = high
        for _ in range(DRIVE_RUNS - 2):
            share = (slew - low.rise_slew) / (high.rise_slew - low.rise_slew)
            guess = self._drive_run(slew, low.load + share * (high.load - low.load), state)
            found = guess
            if abs(guess.rise_slew - slew) <= DRIVE_SHARE * slew:
                break
            if guess.rise_slew < slew:
                low = guess
            else:
                high = guess
        else:
            raise CharError(f"{self.spec.name}: no load of the clock inverter gives a "
                            f"{slew * 1e12:.4g} ps rise after {DRIVE_RUNS} runs")
        self.drives[slew] = found
        return found

    def _drive_run(self, slew, load, state):
        """One long CLK pulse at the pin, from the inverter's input edges."""
        length = 0.6e-9 + 8 * slew
        fall_in = Edge(SETTLE + slew / 0.6 / 2, slew, 0.0)
        rise_in = Edge(fall_in.at + length, slew, self.vdd)
        stop = rise_in.end + length
        half, low, high = (share * self.vdd for share in (0.5, 0.2, 0.8))
        measures = {
            "r20": f"when v(clk)={low:.6g} rise=1",
            "r50": f"when v(clk)={half:.6g} rise=1",
            "r80": f"when v(clk)={high:.6g} rise=1",
            "f80": f"when v(clk)={high:.6g} fall=1",
            "f50": f"when v(clk)={half:.6g} fall=1",
            "f20": f"when v(clk)={low:.6g} fall=1",
        }
        values = self.run(self._levels(state), (1, [fall_in, rise_in]), load, self.readers, 0,
                          stop, measures)
        if None in values.values():
            raise CharError(f"{self.spec.name}: the clock inverter gave no CLK edge at "
                            f"{load * 1e15:.4g} fF")
        return Drive(load, slew, values["r50"] - fall_in.at, values["f50"] - rise_in.at,
                     values["r80"] - values["r20"], values["f20"] - values["f80"])

    def _levels(self, state):
        return {pin: (value, []) for pin, value in state.items()}

    # -----------------------------------------------------------------------
    # One evaluation in one CLK pulse, after a held 1 or a held 0
    # -----------------------------------------------------------------------
    def _pulse(self, state, before, slew, input_width):
        """Data waves, inverter input, drive and the time of the pin's rise at
        50% of one CLK pulse with the data at state, from an inverter input
        pulse of input_width (50% to 50%). It follows an evaluation of before,
        which Y holds, and a precharge in which the data move to state."""
        drive = self.drive(slew, state)
        ramp = slew / 0.6
        precharge = Edge(SETTLE + ramp / 2, slew, self.vdd)
        moves = precharge.at + drive.fall_delay + 0.2e-9
        rise_at = moves + 0.3e-9 + ramp / 2
        rise_in = Edge(rise_at - drive.rise_delay, slew, 0.0)
        fall_in = Edge(rise_in.at + input_width, slew, self.vdd)
        next_in = Edge(rise_in.at + PERIOD, slew, 0.0)
        if fall_in.start < rise_in.end:
            raise CharError(f"{self.spec.name}: an inverter input pulse of {input_width * 1e12:.4g} "
                            f"ps is shorter than its {ramp * 1e12:.4g} ps ramp")
        if next_in.start < fall_in.end:
            raise CharError(f"{self.spec.name}: an inverter input pulse of {input_width * 1e12:.4g} "
                            f"ps leaves no precharge in the {PERIOD * 1e12:.4g} ps period")
        waves = data_moves(self.spec, state, before, moves, self.vdd)
        return waves, (0, [precharge, rise_in, fall_in, next_in]), drive, rise_at

    def _pin_pulse(self, state, before, slew, input_width, load, y_start, held=None):
        """One pulse: the pin's rise and fall at 50%, and with held ("half" or
        "off") the lowest and highest Y from that point of the falling CLK to
        the 50% point of the next rising CLK, whose coupling onto Y counts."""
        waves, clock, drive, rise_at = self._pulse(state, before, slew, input_width)
        half = 0.5 * self.vdd
        measures = {
            "rise": f"when v(clk)={half:.6g} rise=1 td={rise_at - drive.rise_delay:.6g}",
            "fall": f"when v(clk)={half:.6g} fall=1 td={rise_at:.6g}",
            "off": f"when v(clk)={OFF_SHARE * self.vdd:.6g} fall=1 td={rise_at:.6g}"}
        stop = clock[1][2].end + 2 * drive.fall_delay
        step = None
        if held:
            stop = rise_at + PERIOD + 2 * drive.rise_delay
            out = self.spec.output.lower()
            measures["next"] = f"when v(clk)={half:.6g} rise=1 td={rise_at + PERIOD / 2:.6g}"
            window = f"from=<{'fall' if held == 'half' else 'off'}> to=<next>"
            measures.update({"lowest": f"min v({out}) {window}",
                             "highest": f"max v({out}) {window}"})
            # the default step misses the level of a Y still rising by about 1% of the supply
            step = SETTLE_STEP
        values = self.run(waves, clock, drive.load, load, y_start, stop, measures, step=step)
        if None in values.values():
            raise CharError(f"{self.spec.name}: a CLK pulse in use gave no figure")
        return values

    def input_width(self, state, before, slew, width, load):
        """Inverter input pulse that gives a CLK pulse of width at the pin, for
        a true or a false evaluation, whose CLK pins load the inverter apart. A
        short pulse falls before CLK has reached the supply, so the delays of
        the long pulse are corrected by runs of this one."""
        key = (slew, width, self.spec.value(state))
        if key not in self.widths:
            drive = self.drive(slew, state)
            guess = width + drive.rise_delay - drive.fall_delay
            last = None
            for _ in range(WIDTH_RUNS):
                values = self._pin_pulse(state, before, slew, guess, load, 1 - self.spec.value(state))
                moved = values["fall"] - values["rise"] - width
                if abs(moved) <= WIDTH_RESOLUTION:
                    break
                # secant on the input pulse, whose change the pin's pulse follows more than one for one
                step = -moved
                if last and moved != last[1]:
                    step = -moved * (guess - last[0]) / (moved - last[1])
                last = (guess, moved)
                guess += step
            else:
                raise CharError(f"{self.spec.name}: no inverter input gives a {width * 1e12:.4g} ps "
                                f"CLK pulse after {WIDTH_RUNS} runs")
            self.widths[key] = guess
        return self.widths[key]

    def _held(self, state, before, slew, width, load, y_start, held):
        input_width = self.input_width(state, before, slew, width, load)
        values = self._pin_pulse(state, before, slew, input_width, load, y_start, held)
        moved = values["fall"] - values["rise"] - width
        self.moved = max(self.moved, abs(moved))
        if abs(moved) > PULSE_TOLERANCE:
            raise CharError(f"{self.spec.name}: the CLK pulse at the pin is {moved * 1e12:.3g} ps "
                            f"off the {width * 1e12:.4g} ps asked for")
        return values["lowest"], values["highest"]

    def false_evaluation(self, state, before, slew, width, load):
        """Largest distance of Y from ground, as a share of the supply, after
        one CLK pulse of width (50% to 50% at the pin) in which the function at
        state is false. Y starts on the supply in an evaluation of before, and
        is judged from the point where the falling CLK has turned the clocked
        nfets off."""
        lowest, highest = self._held(state, before, slew, width, load, 1, "off")
        return max(highest, -lowest) / self.vdd

    def true_evaluation(self, state, before, slew, width, load):
        """Largest distance of Y from the supply, as a share of it, after one CLK
        pulse in which the function at state is true, from the 50% point of the
        falling CLK, where the precharge of X turns the pull-up off. Y was held
        low after an evaluation of before."""
        lowest, highest = self._held(state, before, slew, width, load, 0, "half")
        return max(self.vdd - lowest, highest - self.vdd) / self.vdd
