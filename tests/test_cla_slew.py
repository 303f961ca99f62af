# ---------------------------------------------------------------------------
# test_cla_slew.py  Clock leaf slew and delay, generator against ngspice
# ---------------------------------------------------------------------------
import shutil

import pytest

from conftest import ROOT
from test_margins import _ngspice
from nipipe.block import cla, clock
from nipipe.block.timing import TYPICAL, Library
from nipipe.char import cells as cellspec
from nipipe.char.model import Corner
from nipipe.char.spice import CharError, model_lines, read_netlist

EXTRACTED = ROOT / "build" / "extracted"
SUPPLIES  = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}

# On the picked leaf of the tree of d1ff93b (clk_3_3, one register and six
# npp_dor4_1 clock pins) the generator read 1.8% under ngspice on the rise and
# 2.9% over it on the fall. On the 25 leaves of an earlier tree it read up to
# 8.6% under (register leaves, rise) and 4.0% over, so the limit held whichever
# leaf was picked there. A doubled figure is 100% off and a halved one 50%.
AGREEMENT = 0.10
RAMP_FIT  = 0.01                   # input 20 to 80% against the slew asked for

STEP    = 2e-12                    # 1 ps moved no slew by more than 0.02 ps
SETTLE  = 0.2e-9
QUIET   = 1e-9                     # after each input ramp

NAMES  = ("in_rise_20", "in_rise_80", "in_fall_80", "in_fall_20", "rise_20", "rise_80", "fall_80",
          "fall_20", "rise_charge", "fall_charge", "in_fall_50", "in_rise_50", "rise_50", "fall_50")


# ---------------------------------------------------------------------------
# Generator figures
# ---------------------------------------------------------------------------
def _worst_leaf(tree, slews):
    """Leaf with the largest slew at the typical corner."""
    leaves = tree.leaves()
    if not leaves:
        pytest.fail("the clock tree has no leaf")
    missing = [leaf.name for leaf in leaves if leaf.net not in slews]
    if missing:
        pytest.fail(f"no slew for leaf {' '.join(missing)}")
    return max(leaves, key=lambda leaf: slews[leaf.net])


def _input_net(tree, leaf):
    found = [net for net, _, sinks in tree.nets() if any(sink.instance == leaf.name for sink in sinks)]
    if len(found) != 1:
        pytest.fail(f"clock leaf {leaf.name} is driven from {len(found)} nets")
    return found[0]


def _edges(tree, library, leaf):
    """Input and output slew and the delay (ns) of the leaf, keyed by the
    output edge."""
    source = _input_net(tree, leaf)
    found = {}
    for port_rising in (True, False):
        edges = clock.propagate(tree, library, TYPICAL, port_rising)
        output = edges[leaf.net]
        if edges[source].rising == output.rising:
            pytest.fail(f"clock leaf {leaf.name} does not invert its input edge")
        found["rise" if output.rising else "fall"] = (edges[source].slew, output.slew,
                                                      output.arrival - edges[source].arrival)
    if sorted(found) != ["fall", "rise"]:
        pytest.fail(f"clock leaf {leaf.name} gave one output edge for both port edges")
    return found


@pytest.fixture(scope="module")
def leaf():
    library = Library(ROOT / "lib")
    result = cla.generate(library=library, limits=cla.read_limits(ROOT / "signoff" / "cla8.limits.toml"))
    node = _worst_leaf(result.tree, result.report.slews)
    pins = sum(library.capacitance(sink.cell, sink.pin, TYPICAL) for sink in node.sinks)
    return dict(node=node, edges=_edges(result.tree, library, node), pins=pins,
                load=clock.net_load(library, node.sinks, TYPICAL))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def _ports(cell, extracted):
    try:
        return read_netlist(extracted / f"{cell}.spice", cell)
    except CharError as error:
        pytest.fail(str(error))


def _resting(sink):
    """First legal data levels at which the sink's function is false, so a
    domino X stays precharged through the run."""
    try:
        spec = cellspec.spec(sink.cell)
    except cellspec.CellUnknown:
        pytest.fail(f"{sink.instance}: no cell description for {sink.cell}")
    if sink.pin != spec.clock:
        pytest.fail(f"{sink.instance}/{sink.pin} is not the clock pin of {sink.cell}")
    false = [state for state in spec.states() if not spec.value(state)]
    if not false:
        pytest.fail(f"{sink.cell} has no state in which its function is false")
    return spec.output, false[0]


def _deck(node, edges, extracted=EXTRACTED):
    """The leaf's input falls and then rises, so its output rises and then
    falls, into the sinks' own clock pins and the wire estimate."""
    corner = Corner.named(TYPICAL)
    vdd = corner.vdd
    ramp = {edge: slews[0] * 1e-9 / 0.6 for edge, slews in edges.items()}
    falls = SETTLE
    rises = falls + ramp["rise"] + QUIET
    stop = rises + ramp["fall"] + QUIET

    cells = [clock.INVERTER] + sorted({sink.cell for sink in node.sinks})
    ports = {cell: _ports(cell, extracted) for cell in cells}
    try:
        models = model_lines(corner.process)
    except CharError as error:
        pytest.fail(str(error))

    lines = [f"* clock leaf {node.name} of cla8 at {TYPICAL}", *models]
    lines += [f'.include "{extracted / cell}.spice"' for cell in cells]
    lines += [f"vdd vdd 0 {vdd:g}",
              f"vin in 0 PWL(0 {vdd:g} {falls:.6g} {vdd:g} {falls + ramp['rise']:.6g} 0 "
              f"{rises:.6g} 0 {rises + ramp['fall']:.6g} {vdd:g})"]
    nets = {**SUPPLIES, "A": "in", "Y": "leaf"}
    lines.append(f"x{node.name} {' '.join(nets[port] for port in ports[clock.INVERTER])} {clock.INVERTER}")
    lines.append(f"cwire leaf 0 {clock.WIRE_PER_PIN * len(node.sinks) * 1e-12:.6g}")

    # sinks behind a probe of the charge they draw
    lines.append("vpins leaf pins 0")
    for sink in node.sinks:
        output, state = _resting(sink)
        nets = {**SUPPLIES, sink.pin: "pins", output: f"{sink.instance}_{output}".lower()}
        nets.update({pin: "vdd" if level else "0" for pin, level in state.items()})
        lines.append(f"x{sink.instance} {' '.join(nets[port] for port in ports[sink.cell])} {sink.cell}")
        lines.append(f"c{sink.instance} {nets[output]} 0 1f")
        lines.append(f".ic v({nets[output]})=0")

    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    lines += [f".temp {corner.temp:g}", ".options reltol=1e-4", ".control", "set num_threads=1",
              f"tran {STEP:.3g} {stop:.6g}",
              f"meas tran in_fall_80 when v(in)={high:.6g} fall=1",
              f"meas tran in_fall_20 when v(in)={low:.6g} fall=1",
              f"meas tran in_rise_20 when v(in)={low:.6g} rise=1",
              f"meas tran in_rise_80 when v(in)={high:.6g} rise=1",
              f"meas tran rise_20 when v(leaf)={low:.6g} rise=1",
              f"meas tran rise_80 when v(leaf)={high:.6g} rise=1",
              f"meas tran fall_80 when v(leaf)={high:.6g} fall=1",
              f"meas tran fall_20 when v(leaf)={low:.6g} fall=1",
              f"meas tran in_fall_50 when v(in)={middle:.6g} fall=1",
              f"meas tran in_rise_50 when v(in)={middle:.6g} rise=1",
              f"meas tran rise_50 when v(leaf)={middle:.6g} rise=1",
              f"meas tran fall_50 when v(leaf)={middle:.6g} fall=1",
              f"meas tran rise_charge integ i(vpins) from={falls:.6g} to={rises:.6g}",
              f"meas tran fall_charge integ i(vpins) from={rises:.6g} to={stop:.6g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def _simulate(folder, text):
    figures = _ngspice(folder, text, NAMES)
    vdd = Corner.named(TYPICAL).vdd
    return dict(input_rise=figures["in_fall_20"] - figures["in_fall_80"],
                input_fall=figures["in_rise_80"] - figures["in_rise_20"],
                rise=figures["rise_80"] - figures["rise_20"],
                fall=figures["fall_20"] - figures["fall_80"],
                pins_rise=figures["rise_charge"] / vdd,
                pins_fall=-figures["fall_charge"] / vdd,
                delay_rise=figures["rise_50"] - figures["in_fall_50"],
                delay_fall=figures["fall_50"] - figures["in_rise_50"])


@pytest.fixture(scope="module")
def measured(leaf, tmp_path_factory):
    return _simulate(tmp_path_factory.mktemp("cla_slew"), _deck(leaf["node"], leaf["edges"]))


def _agree(generator, ngspice):
    return abs(generator - ngspice) <= AGREEMENT * abs(ngspice)


# ---------------------------------------------------------------------------
# Generator against ngspice
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_leaf_slew_against_ngspice(leaf, measured, edge):
    node, (slew_in, slew_out, _) = leaf["node"], leaf["edges"][edge]
    pins = ", ".join(f"{sink.instance}/{sink.pin} ({sink.cell})" for sink in node.sinks)
    print(f"{node.name}: {pins}")
    print(f"load {leaf['load'] * 1e3:.2f} fF at {TYPICAL}: pins {leaf['pins'] * 1e3:.2f} fF in the "
          f"Liberty, {measured['pins_rise'] * 1e15:.2f} fF (rise) and {measured['pins_fall'] * 1e15:.2f} fF "
          f"(fall) drawn in the run")
    print(f"{edge}: input {slew_in * 1e3:.2f} ps, generator {slew_out * 1e3:.2f} ps, "
          f"ngspice {measured[edge] * 1e12:.2f} ps")
    assert _agree(slew_out * 1e-9, measured[edge])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_leaf_delay_against_ngspice(leaf, measured, edge):
    delay = leaf["edges"][edge][2]
    print(f"{edge}: generator delay {delay * 1e3:.2f} ps, ngspice {measured[f'delay_{edge}'] * 1e12:.2f} ps")
    assert _agree(delay * 1e-9, measured[f"delay_{edge}"])
    assert not _agree(2 * delay * 1e-9, measured[f"delay_{edge}"])
    assert not _agree(0.5 * delay * 1e-9, measured[f"delay_{edge}"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_ramp_has_the_generator_slew(leaf, measured, edge):
    slew_in = leaf["edges"][edge][0] * 1e-9
    assert abs(measured[f"input_{edge}"] - slew_in) <= RAMP_FIT * slew_in


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_comparison_fails_on_a_doubled_or_halved_figure(leaf, measured, edge, factor):
    assert not _agree(factor * leaf["edges"][edge][1] * 1e-9, measured[edge])


@pytest.mark.parametrize("generator, agrees", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_agreement_limit_on_either_side(generator, agrees):
    assert _agree(generator, 1.0) == agrees


# ---------------------------------------------------------------------------
# Leaf pick
# ---------------------------------------------------------------------------
def _tree():
    top = clock.Node("clk_1_0", "ck_1_0", 1, [clock.Sink("clk_2_0", "A", clock.INVERTER),
                                              clock.Sink("clk_2_1", "A", clock.INVERTER)])
    first = clock.Node("clk_2_0", "ck_2_0", 2, [clock.Sink("dom_0", "CLK", "npp_dg_1")])
    second = clock.Node("clk_2_1", "ck_2_1", 2, [clock.Sink("dom_1", "CLK", "npp_dp_1")])
    return clock.Tree("CLK", clock.INVERTER, [top, first, second],
                      [clock.Sink("clk_1_0", "A", clock.INVERTER)])


@pytest.mark.parametrize("slews, picked", [
    ({"ck_2_0": 0.12, "ck_2_1": 0.13}, "clk_2_1"),
    ({"ck_2_0": 0.13, "ck_2_1": 0.12}, "clk_2_0"),
])
def test_worst_leaf_takes_the_larger_slew_in_either_order(slews, picked):
    # the inverter above the leaves is slower still, and is no leaf
    assert _worst_leaf(_tree(), {"CLK": 0.10, "ck_1_0": 0.14, **slews}).name == picked


def test_leaf_without_a_slew_fails():
    with pytest.raises(pytest.fail.Exception):
        _worst_leaf(_tree(), {"CLK": 0.10, "ck_1_0": 0.14, "ck_2_0": 0.12})


def test_leaf_without_a_driver_fails():
    tree = _tree()
    tree.nodes[0].sinks.pop()
    with pytest.raises(pytest.fail.Exception, match="driven from 0 nets"):
        _input_net(tree, tree.nodes[2])


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sink, message", [
    (clock.Sink("dom_0", "A_N", "npp_dg_1"), "not the clock pin"),
    (clock.Sink("dom_0", "CLK", "nocell"), "no cell description"),
])
def test_sink_other_than_a_described_clock_pin_fails(sink, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        _resting(sink)


def test_missing_extracted_netlist_fails(leaf, tmp_path):
    for cell in {clock.INVERTER} | {sink.cell for sink in leaf["node"].sinks}:
        folder = tmp_path / cell
        folder.mkdir()
        for path in EXTRACTED.glob("*.spice"):
            if path.name != f"{cell}.spice":
                shutil.copy(path, folder / path.name)
        with pytest.raises(pytest.fail.Exception, match="no extracted netlist"):
            _deck(leaf["node"], leaf["edges"], folder)


def test_garbled_extracted_netlist_fails(leaf, tmp_path):
    cell = leaf["node"].sinks[0].cell
    shutil.copytree(EXTRACTED, tmp_path, dirs_exist_ok=True)
    path = tmp_path / f"{cell}.spice"
    lines = path.read_text().splitlines()
    device = next(number for number, line in enumerate(lines) if line.startswith("X"))
    lines[device] = " ".join(lines[device].split()[:3])
    note = ["* Deliberate test bug: one device line of this copy is cut after its",
            "* first two nets, so the netlist no longer reads."]
    path.write_text("\n".join(note + lines) + "\n")
    with pytest.raises(pytest.fail.Exception, match="unreadable line"):
        _deck(leaf["node"], leaf["edges"], tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        _simulate(tmp_path / "run", "* no run\n.end\n")


def test_failed_measure_fails(tmp_path):
    # the leaf never reaches 1.44 V, so ngspice prints no rise_80
    deck = ["* failed measure", "vleaf leaf 0 pwl(0 0 1n 1)", ".control", "set num_threads=1",
            "tran 10p 2n", "meas tran rise_20 when v(leaf)=0.36 rise=1",
            "meas tran rise_80 when v(leaf)=1.44 rise=1", ".endc", ".end"]
    with pytest.raises(pytest.fail.Exception, match="rise_80"):
        _ngspice(tmp_path / "run", "\n".join(deck) + "\n", ["rise_20", "rise_80"])
