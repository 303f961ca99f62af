# ---------------------------------------------------------------------------
# test_char_use.py  Held levels with a clock inverter and readers
# ---------------------------------------------------------------------------
import re
import shutil

import pytest

from nipipe.char import cells as cellspec
from nipipe.char import liberty
from nipipe.char import use
from nipipe.char.model import Corner
from nipipe.char.spice import CharError, Session
from nipipe.char import run as charrun

CORNER   = Corner.named("ss_075C_1v80")
SUPPLY   = CORNER.vdd
READERS  = 19e-15
LOW      = {"A1": 0, "A2": 0, "A3": 0, "A4": 0}
HIGH     = {"A1": 1, "A2": 0, "A3": 0, "A4": 0}
EXTRACTED = charrun.ROOT / "build" / "extracted"


class Fake:
    """Session whose transients give figures from a function of the
    parameters and the measures asked for."""
    slots = 4

    def __init__(self, figures):
        self.figures = figures
        self.transients = 0
        self.calls = []

    def transient(self, params, stop, measures, step=None):
        self.transients += 1
        self.calls.append((params, stop, measures, step))
        return self.figures(params, measures)


def bench(figures, cell="npp_dor4_1"):
    return use.UseBench(Fake(figures), cellspec.spec(cell), CORNER, READERS)


# ---------------------------------------------------------------------------
# Deck lines
# ---------------------------------------------------------------------------
def test_instance_maps_ports_and_supplies():
    line = use.instance("x_drive", EXTRACTED / "npp_clkinv_2.spice", "npp_clkinv_2",
                        {"A": "clkin", "Y": "clk"})
    assert line == "x_drive clkin 0 0 vdd vdd clk npp_clkinv_2"


def test_instance_without_a_node_fails():
    with pytest.raises(CharError, match="no node for Y"):
        use.instance("x_drive", EXTRACTED / "npp_clkinv_2.spice", "npp_clkinv_2", {"A": "clkin"})


def test_instance_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist"):
        use.instance("x_drive", tmp_path / "npp_clkinv_2.spice", "npp_clkinv_2", {})


def test_around_puts_four_readers_with_every_input_on_y():
    found = use.around(cellspec.spec("npp_dp_1"), EXTRACTED)
    readers = [line for line in found.lines if line.startswith("x_read")]
    assert len(readers) == use.READERS == 4
    for line in readers:
        assert line.split()[1:5] == ["y"] * 4
        assert line.split()[5] == "clkb"
    assert found.sources == {"CLK": "clkin"}
    assert found.nodes == {"c_drive": "clk"}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def test_load_below_the_readers_fails():
    cell = bench(lambda params, measures: {})
    with pytest.raises(CharError, match="below the readers"):
        cell.run({}, (1, []), 0.0, READERS * 0.999, 0, 1e-9, {})


def test_wire_is_the_load_less_the_readers():
    cell = bench(lambda params, measures: {name: 0.0 for name in measures})
    cell.run({}, (1, []), 5e-15, READERS + 7e-15, 0, 1e-9, {"m": "x"})
    params = cell.session.calls[-1][0]
    assert params["y_cl"] == pytest.approx(7e-15)
    assert params["c_drive"] == 5e-15


@pytest.mark.parametrize("clock_in, state, guess", [
    (0, HIGH, 0.0),          # CLK high and the function true: X discharged
    (1, HIGH, SUPPLY),       # CLK low
    (0, LOW, SUPPLY),        # function false
])
def test_x_guess_follows_the_clock_at_the_pin(clock_in, state, guess):
    cell = bench(lambda params, measures: {})
    cell.run({pin: (value, []) for pin, value in state.items()}, (clock_in, []), 0.0, READERS,
             0, 1e-9, {})
    assert cell.session.calls[-1][0]["x_guess"] == guess


# ---------------------------------------------------------------------------
# Clock inverter
# ---------------------------------------------------------------------------
def inverter(own=50e-12, per_farad=4e-12 / 1e-15):
    """CLK rises in own plus 4 ps per fF of load, and falls in 70% of that."""
    def figures(params, measures):
        rise = own + per_farad * params["c_drive"]
        fall_in = params["clk_ta"] + params["clk_ra"] / 2
        rise_in = params["clk_tb"] + params["clk_rb"] / 2
        return {"r20": fall_in, "r50": fall_in + rise / 1.2, "r80": fall_in + rise,
                "f80": rise_in, "f50": rise_in + 0.35 * rise, "f20": rise_in + 0.7 * rise}
    return figures


def test_drive_finds_the_load_of_the_slew():
    cell = bench(inverter())
    found = cell.drive(150e-12, LOW)
    assert found.rise_slew == pytest.approx(150e-12, rel=use.DRIVE_SHARE)
    assert found.load == pytest.approx(25e-15, rel=0.01)
    runs = cell.session.transients
    assert cell.drive(150e-12, LOW) is found
    assert cell.session.transients == runs


def test_drive_keeps_an_unloaded_inverter_that_is_already_slower():
    cell = bench(inverter())
    found = cell.drive(10e-12, LOW)
    assert found.load == 0.0
    assert cell.session.transients == 1


def test_drive_just_past_its_own_rise_loads_it():
    cell = bench(inverter())
    assert cell.drive(50.5e-12, LOW).load > 0


def test_drive_faster_than_the_slew_at_its_highest_load_fails():
    cell = bench(inverter(per_farad=0.5e-12 / 1e-15))
    with pytest.raises(CharError, match="faster than"):
        cell.drive(150e-12, LOW)


def test_drive_without_an_edge_fails():
    cell = bench(lambda params, measures: {name: None for name in measures})
    with pytest.raises(CharError, match="no CLK edge"):
        cell.drive(150e-12, LOW)


def test_drive_that_does_not_converge_fails():
    # the rise jumps over the slew between two loads, so no run lands near it
    def figures(params, measures):
        rise = 100e-12 if params["c_drive"] < 30e-15 else 200e-12
        return {"r20": 0.0, "r50": rise / 2, "r80": rise, "f80": 1e-9, "f50": 1.05e-9, "f20": 1.1e-9}
    with pytest.raises(CharError, match="no load"):
        bench(figures).drive(150e-12, LOW)


# ---------------------------------------------------------------------------
# CLK pulse at the pin
# ---------------------------------------------------------------------------
def pulses(levels=(0.0, SUPPLY), stretch=1.25, shift=-30e-12, moved=None):
    """Inverter from inverter(); the pin's pulse is stretch times the input
    pulse plus shift, and Y's levels are fixed. moved: a further move of the
    pulse in the runs that judge Y."""
    edges = inverter()

    def figures(params, measures):
        if "r20" in measures:
            return edges(params, measures)
        rise_in = params["clk_tb"] + params["clk_rb"] / 2
        fall_in = params["clk_tc"] + params["clk_rc"] / 2
        width = stretch * (fall_in - rise_in) + shift
        if moved and "lowest" in measures:
            width += moved
        values = {"rise": 1e-9, "fall": 1e-9 + width, "off": 1.05e-9 + width, "next": 2e-9}
        values.update({"lowest": levels[0], "highest": levels[1]})
        return {name: values[name] for name in measures}
    return figures


def test_input_width_gives_the_pulse_at_the_pin():
    cell = bench(pulses())
    found = cell.input_width(HIGH, LOW, 150e-12, 420e-12, 30e-15)
    assert 1.25 * found - 30e-12 == pytest.approx(420e-12, abs=use.WIDTH_RESOLUTION)


def test_input_width_is_kept_for_each_sense_of_the_function():
    cell = bench(pulses())
    cell.input_width(HIGH, LOW, 150e-12, 420e-12, 30e-15)
    runs = cell.session.transients
    cell.input_width({"A1": 0, "A2": 1, "A3": 0, "A4": 0}, LOW, 150e-12, 420e-12, 30e-15)
    assert cell.session.transients == runs
    cell.input_width(LOW, HIGH, 150e-12, 420e-12, 30e-15)
    assert cell.session.transients > runs


def test_input_width_that_never_lands_fails():
    # a pin pulse that stays 0.5 ps short whatever the input pulse
    def figures(params, measures):
        if "r20" in measures:
            return inverter()(params, measures)
        return {"rise": 1e-9, "fall": 1.4195e-9, "off": 1.45e-9}
    with pytest.raises(CharError, match="no inverter input"):
        bench(figures).input_width(HIGH, LOW, 150e-12, 420e-12, 30e-15)


def test_pulse_moved_past_the_tolerance_fails():
    cell = bench(pulses(moved=use.PULSE_TOLERANCE * 1.1))
    with pytest.raises(CharError, match="off the 420 ps"):
        cell.true_evaluation(HIGH, LOW, 150e-12, 420e-12, 30e-15)


def test_pulse_moved_within_the_tolerance_is_judged():
    cell = bench(pulses(levels=(1.7, 1.8), moved=use.PULSE_TOLERANCE * 0.9))
    assert cell.true_evaluation(HIGH, LOW, 150e-12, 420e-12, 30e-15) == pytest.approx(0.1 / 1.8)


def test_pulse_without_a_level_fails():
    cell = bench(pulses(levels=(None, 1.8)))
    with pytest.raises(CharError, match="gave no figure"):
        cell.false_evaluation(LOW, HIGH, 150e-12, 420e-12, 30e-15)


def test_windows_open_at_the_falling_clock():
    cell = bench(pulses())
    cell.true_evaluation(HIGH, LOW, 150e-12, 420e-12, 30e-15)
    true_measures = cell.session.calls[-1][2]
    cell.false_evaluation(LOW, HIGH, 150e-12, 420e-12, 30e-15)
    false_measures = cell.session.calls[-1][2]
    assert "from=<fall>" in true_measures["lowest"]
    assert "from=<off>" in false_measures["highest"]
    assert f"v(clk)={0.1 * SUPPLY:.6g} fall=1" in false_measures["off"]


def test_window_closes_at_the_next_rising_clock():
    cell = bench(pulses())
    cell.true_evaluation(HIGH, LOW, 150e-12, 420e-12, 30e-15)
    params, stop, measures, step = cell.session.calls[-1]
    rise_in = params["clk_tb"] + params["clk_rb"] / 2
    next_in = params["clk_td"] + params["clk_rd"] / 2
    assert next_in - rise_in == pytest.approx(use.PERIOD)
    assert params["clk_vd"] == 0.0
    assert measures["lowest"].endswith("to=<next>")
    assert f"v(clk)={0.5 * SUPPLY:.6g} rise=1" in measures["next"]
    assert stop > rise_in + use.PERIOD + cell.drives[150e-12].rise_delay
    assert step == use.SETTLE_STEP


def test_pulse_that_leaves_no_precharge_fails():
    cell = bench(pulses())
    with pytest.raises(CharError, match="leaves no precharge"):
        cell._pulse(HIGH, LOW, 150e-12, use.PERIOD - 100e-12)


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("lowest, highest, share", [
    (1.62, 1.80, 0.10), (1.80, 1.98, 0.10),          # below and above the supply
    (1.71, 1.98, 0.10), (1.62, 1.89, 0.10),          # the larger side, in either order
    (1.62 - 1e-4, 1.80, 0.10 + 1e-4 / 1.8),          # just past the share
])
def test_true_evaluation_takes_the_larger_distance_from_the_supply(lowest, highest, share):
    cell = bench(pulses(levels=(lowest, highest)))
    assert cell.true_evaluation(HIGH, LOW, 150e-12, 420e-12, 30e-15) == pytest.approx(share)


@pytest.mark.parametrize("lowest, highest, share", [
    (0.0, 0.18, 0.10), (-0.18, 0.0, 0.10),           # above and below ground
    (-0.09, 0.18, 0.10), (-0.18, 0.09, 0.10),        # the larger side, in either order
    (0.0, 0.18 + 1e-4, 0.10 + 1e-4 / 1.8),           # just past the share
])
def test_false_evaluation_takes_the_larger_distance_from_ground(lowest, highest, share):
    cell = bench(pulses(levels=(lowest, highest)))
    assert cell.false_evaluation(LOW, HIGH, 150e-12, 420e-12, 30e-15) == pytest.approx(share)


def test_false_evaluation_starts_on_the_supply_and_true_on_ground():
    cell = bench(pulses())
    cell.false_evaluation(LOW, HIGH, 150e-12, 420e-12, 30e-15)
    assert cell.session.calls[-1][0]["y_ic"] == SUPPLY
    cell.true_evaluation(HIGH, LOW, 150e-12, 420e-12, 30e-15)
    assert cell.session.calls[-1][0]["y_ic"] == 0.0


def test_input_pulse_shorter_than_its_ramp_fails():
    cell = bench(pulses())
    with pytest.raises(CharError, match="shorter than its"):
        cell._pulse(HIGH, LOW, 150e-12, 200e-12)


# ---------------------------------------------------------------------------
# Session measures that name an earlier one
# ---------------------------------------------------------------------------
class Pipe(Session):
    def __init__(self):
        self._serial = self.transients = 0
        self.params, self.live, self.inputs, self.outputs, self.deck_params = {}, {}, [], [], set()
        self.around = None
        self.sent = []

    def command(self, lines):
        self.sent = lines
        return []


def test_measure_names_an_earlier_one():
    session = Pipe()
    session.transient({}, 1e-9, {"fall": "when v(clk)=0.9 fall=1", "lowest": "min v(y) from=<fall> to=1n"})
    assert "meas tran m1_lowest min v(y) from=m1_fall to=1n" in session.sent


def test_measure_naming_no_earlier_one_fails():
    with pytest.raises(CharError, match="names no earlier measure"):
        Pipe().transient({}, 1e-9, {"lowest": "min v(y) from=<fall> to=1n"})


# ---------------------------------------------------------------------------
# Readers against the Liberty
# ---------------------------------------------------------------------------
def test_reader_capacitance_is_the_liberty_sum(tmp_path):
    if shutil.which("ngspice") is None or not (EXTRACTED / "npp_dor4_1.spice").is_file():
        pytest.fail("the reader run needs ngspice and build/extracted/npp_dor4_1.spice")
    found, runs = use.reader_capacitance(EXTRACTED, CORNER, tmp_path,
                                         cellspec.SLEWS[1] * 1e-9)
    model = liberty.read(charrun.ROOT / "lib" / CORNER.name / "npp_dor4_1.lib")
    stated = sum(pin.capacitance for pin in model.pins if re.fullmatch(r"A\d", pin.name))
    assert runs == 4
    assert found == pytest.approx(use.READERS * stated * 1e-12, rel=1e-5)
