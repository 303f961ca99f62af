# ---------------------------------------------------------------------------
# test_liberty.py  Liberty writer and reader
# ---------------------------------------------------------------------------
import copy
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from nipipe.char import liberty
from nipipe.char.model import Arc, CellModel, Constraint, Corner, Leakage, Pin, Table

GARBLED = ROOT / "tests" / "cases" / "lef_garbled.bin"
SUPPLIES = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
SLEWS = [0.01, 0.05, 0.2, 0.8, 1.5]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.12]
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]


# ---------------------------------------------------------------------------
# Made-up cells
# ---------------------------------------------------------------------------
def table(base, scale=1.0, rows=SLEWS, columns=LOADS):
    # every entry differs, so a transposed or shifted table is caught
    values = [[float(f"{scale * (base + 0.01 * i + 0.001 * j):.6g}") for j in range(len(columns))]
              for i in range(len(rows))]
    return Table(list(rows), list(columns), values)


def constraint_table(base, scale=1.0):
    return table(base, scale, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)


def latch_model(corner="tt_025C_1v80", scale=1.0):
    pins = [
        Pin("A_N", "input", 0.00171, 0.00178, 0.00164,
            power={"rise_power": [0.0021, 0.0022, 0.0024, 0.0027, 0.0031],
                   "fall_power": [0.0041, 0.0042, 0.0044, 0.0047, 0.0051]},
            power_index=list(SLEWS)),
        Pin("B_N", "input", 0.00172, 0.00179, 0.00165),
        Pin("CLK", "input", 0.00312, 0.00325, 0.00299, clock=True, max_transition=1.5,
            min_pulse_width_high=round(0.42 * scale, 6)),
        Pin("Y", "output", function="A_N|B_N", max_capacitance=0.12, max_transition=1.49),
    ]
    arcs = [
        Arc("Y", "A_N", "combinational", "positive_unate",
            {"cell_rise": table(0.11, scale), "rise_transition": table(0.031, scale)},
            power={"rise_power": table(0.0061, scale)}),
        Arc("Y", "B_N", "combinational", "positive_unate",
            {"cell_rise": table(0.12, scale), "rise_transition": table(0.032, scale)}),
        Arc("Y", "CLK", "rising_edge", "non_unate",
            {"cell_rise": table(0.21, scale), "cell_fall": table(0.17, scale),
             "rise_transition": table(0.041, scale), "fall_transition": table(0.027, scale)},
            power={"rise_power": table(0.0081, scale), "fall_power": table(0.0071, scale)}),
    ]
    constraints = [
        Constraint("A_N", "CLK", "setup_falling", {"rise_constraint": constraint_table(0.051, scale)}),
        Constraint("A_N", "CLK", "hold_falling", {"rise_constraint": constraint_table(-0.033, scale)}),
        Constraint("B_N", "CLK", "setup_falling", {"rise_constraint": constraint_table(0.052, scale)}),
        Constraint("B_N", "CLK", "hold_falling", {"rise_constraint": constraint_table(-0.034, scale)}),
    ]
    leakage = [Leakage("!A_N&!B_N&CLK&!Y", 0.0123), Leakage("A_N&CLK&Y", 0.0456), Leakage("!CLK&Y", 0.0101)]
    return CellModel("npp_dg_1", Corner.named(corner), 6.256, pins, list(SUPPLIES), arcs, constraints,
                     leakage, latch={"enable": "CLK", "data_in": "A_N|B_N"})


def inverter_model(corner="tt_025C_1v80", scale=1.0):
    pins = [
        Pin("A", "input", 0.00441, 0.00452, 0.0043,
            power={"rise_power": [0.001, 0.0011, 0.0012], "fall_power": [0.002, 0.0021, 0.0022]},
            power_index=[0.01, 0.2, 1.5]),
        Pin("Y", "output", function="!A", max_capacitance=0.25),
    ]
    arcs = [Arc("Y", "A", "combinational", "negative_unate",
                {"cell_rise": table(0.051, scale), "cell_fall": table(0.043, scale, SLEWS[:4], LOADS),
                 "rise_transition": table(0.061, scale), "fall_transition": table(0.036, scale)},
                power={"rise_power": table(0.0091, scale), "fall_power": table(0.0082, scale)})]
    leakage = [Leakage("A", 0.00271), Leakage("!A", 0.00913)]
    return CellModel("npp_clkinv_2", Corner.named(corner), 3.7536, pins, list(SUPPLIES), arcs, [], leakage)


def pulse_table(base, scale=1.0):
    values = [float(f"{scale * (base + 0.01 * i):.6g}") for i in range(len(CONSTRAINT_SLEWS))]
    return Table(list(CONSTRAINT_SLEWS), [], values)


def input_energy(base):
    steps = lambda start: [float(f"{start + step:.6g}") for step in (0.0, 0.0001, 0.0003)]
    return {"rise_power": steps(base), "fall_power": steps(base + 0.002)}


def flip_flop_model(corner="tt_025C_1v80", scale=1.0):
    pins = [
        Pin("CLK", "input", 0.00179, 0.00188, 0.00171, clock=True, max_transition=1.5,
            power_when={"!D&!Q": input_energy(0.0171), "D&Q": input_energy(0.0172)},
            power_index=list(CONSTRAINT_SLEWS)),
        Pin("D", "input", 0.00168, 0.00167, 0.00168,
            power_when={"!CLK&!Q": input_energy(0.0051), "!CLK&Q": input_energy(0.0052)},
            power_index=list(CONSTRAINT_SLEWS)),
        Pin("Q", "output", function="IQ", max_capacitance=0.16, max_transition=1.49),
    ]
    arcs = [Arc("Q", "CLK", "rising_edge", "non_unate",
                {"cell_rise": table(0.29, scale), "cell_fall": table(0.24, scale),
                 "rise_transition": table(0.024, scale), "fall_transition": table(0.017, scale)},
                power={"rise_power": table(0.0101, scale), "fall_power": table(0.0093, scale)})]
    both = lambda base: {"rise_constraint": constraint_table(base, scale),
                         "fall_constraint": constraint_table(base + 0.02, scale)}
    # the reader lists constraints in pin order, so CLK's own check comes first
    constraints = [Constraint("CLK", "CLK", "min_pulse_width",
                              {"rise_constraint": pulse_table(0.17, scale),
                               "fall_constraint": pulse_table(0.21, scale)}),
                   Constraint("D", "CLK", "setup_rising", both(0.12)),
                   Constraint("D", "CLK", "hold_rising", both(-0.045))]
    states = ["CLK&D&!Q", "!CLK&!D&!Q", "CLK&!D&Q", "!CLK&D&Q",
              "!CLK&D&!Q", "CLK&!D&!Q", "CLK&D&Q", "!CLK&!D&Q"]
    leakage = [Leakage(state, float(f"{0.00805 + 0.0001 * number:.6g}"))
               for number, state in enumerate(states)]
    return CellModel("npp_tspcdff_1", Corner.named(corner), 11.2608, pins, list(SUPPLIES), arcs,
                     constraints, leakage, ff={"clocked_on": "CLK", "next_state": "D"})


def as_written(model):
    expected = copy.deepcopy(model)
    if model.latch or model.ff:
        for pin in expected.pins:
            if pin.direction == "output":
                pin.function = "IQ"
    return expected


# ---------------------------------------------------------------------------
# Round trip
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("make", [latch_model, inverter_model, flip_flop_model])
def test_round_trip(tmp_path, make):
    model = make()
    path = tmp_path / f"{model.name}.lib"
    liberty.write(model, path)
    back = liberty.read(path)

    assert back == as_written(model)
    assert back.area == model.area
    assert [item.value for item in back.leakage] == [item.value for item in model.leakage]
    assert [pin.capacitance for pin in back.pins] == [pin.capacitance for pin in model.pins]
    assert back.arcs[0].tables["cell_rise"].values == model.arcs[0].tables["cell_rise"].values
    assert back.arcs[0].tables["cell_rise"].index_2 == model.arcs[0].tables["cell_rise"].index_2


def test_function_of_combinational_output_kept(tmp_path):
    liberty.write(inverter_model(), tmp_path / "inv.lib")
    assert liberty.read(tmp_path / "inv.lib").pins[1].function == "!A"


def test_latch_output_is_state(tmp_path):
    liberty.write(latch_model(), tmp_path / "latch.lib")
    cell = liberty.parse(tmp_path / "latch.lib").get_group("cell")
    latch = cell.get_group("latch")
    assert [name.value for name in latch.args] == ["IQ", "IQN"]
    assert latch["enable"].value == "CLK"
    assert latch["data_in"].value == "A_N|B_N"
    assert cell.get_group("pin", "Y")["function"].value == "IQ"
    assert cell.get_group("pin", "CLK")["clock"].value == "true"


def test_pulse_width_group(tmp_path):
    liberty.write(flip_flop_model(), tmp_path / "flop.lib")
    library = liberty.parse(tmp_path / "flop.lib")
    clock = library.get_group("cell").get_group("pin", "CLK")
    timing = clock.get_group("timing")
    assert timing["related_pin"].value == "CLK"
    assert timing["timing_type"].value == "min_pulse_width"
    assert [group.group_name for group in timing.groups] == ["rise_constraint", "fall_constraint"]
    for group in timing.groups:
        assert group.args[0].value == "constraint_3"
        assert "index_2" not in group
    assert timing.get_group("rise_constraint")["values"][0].value == "0.17, 0.18, 0.19"

    template = library.get_group("lu_table_template", "constraint_3")
    assert template["variable_1"] == "related_pin_transition"
    assert "variable_2" not in template and "index_2" not in template


def test_pulse_width_read_as_1d(tmp_path):
    liberty.write(flip_flop_model(), tmp_path / "flop.lib")
    width = liberty.read(tmp_path / "flop.lib").constraints[0]
    assert (width.pin, width.related, width.timing_type) == ("CLK", "CLK", "min_pulse_width")
    assert width.when is None
    assert width.tables["fall_constraint"] == Table(CONSTRAINT_SLEWS, [], [0.21, 0.22, 0.23])
    assert width.tables["fall_constraint"].value(1) == 0.22


# ---------------------------------------------------------------------------
# Library header
# ---------------------------------------------------------------------------
def test_library_header(tmp_path):
    model = latch_model("ss_075C_1v80")
    liberty.write(model, tmp_path / "latch.lib")
    library = liberty.parse(tmp_path / "latch.lib")

    assert library.args[0].value == "npp_dg_1__ss_075C_1v80"
    assert library["delay_model"].value == "table_lookup"
    assert library["time_unit"].value == "1ns"
    assert library["leakage_power_unit"].value == "1nW"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["slew_upper_threshold_pct_rise"] == 80
    assert library["nom_voltage"] == 1.8
    assert library["nom_temperature"] == 75
    assert library["default_operating_conditions"].value == "ss_075C_1v80"
    assert library.get_attributes("voltage_map") == [["VGND", 0], ["VNB", 0], ["VPB", 1.8], ["VPWR", 1.8]]
    conditions = library.get_group("operating_conditions")
    assert (conditions["voltage"], conditions["temperature"]) == (1.8, 75)


def test_only_used_templates(tmp_path):
    liberty.write(inverter_model(), tmp_path / "inv.lib")
    library = liberty.parse(tmp_path / "inv.lib")
    names = {group.args[0].value for group in library.groups
             if group.group_name in ("lu_table_template", "power_lut_template")}
    assert names == {"delay_5x5", "delay_4x5", "energy_5x5", "energy_inputs_3"}


def test_pg_pins(tmp_path):
    liberty.write(inverter_model(), tmp_path / "inv.lib")
    cell = liberty.parse(tmp_path / "inv.lib").get_group("cell")
    kinds = {group.args[0].value: group["pg_type"].value for group in cell.get_groups("pg_pin")}
    assert kinds == dict(SUPPLIES)
    assert cell.get_group("pg_pin", "VPWR")["related_bias_pin"].value == "VPB"


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------
def test_six_digits_kept_exactly(tmp_path):
    model = inverter_model()
    model.area = 123.456
    liberty.write(model, tmp_path / "inv.lib")
    assert liberty.read(tmp_path / "inv.lib").area == 123.456


def test_seventh_digit_rounded(tmp_path):
    model = inverter_model()
    model.area = 123.4567
    liberty.write(model, tmp_path / "inv.lib")
    assert liberty.read(tmp_path / "inv.lib").area == 123.457


# ---------------------------------------------------------------------------
# Bad models
# ---------------------------------------------------------------------------
def short_row(model):
    model.arcs[0].tables["cell_rise"].values[2].pop()


def long_row(model):
    model.arcs[0].tables["cell_rise"].values[2].append(0.5)


def missing_row(model):
    model.arcs[0].tables["cell_rise"].values.pop()


def flat_index(model):
    model.arcs[0].tables["cell_rise"].index_1[1] = model.arcs[0].tables["cell_rise"].index_1[0]


def not_a_number(model):
    model.arcs[0].tables["cell_fall"].values[1][1] = math.nan


def short_input_energy(model):
    model.pins[0].power["rise_power"].pop()


def arc_into_input(model):
    model.arcs[0].pin = "A"


def unknown_sense(model):
    model.arcs[0].sense = "positive"


def no_leakage(model):
    model.leakage = []


def width_short(model):
    model.constraints[0].tables["rise_constraint"].values.pop()


def width_long(model):
    model.constraints[0].tables["rise_constraint"].values.append(0.5)


def width_flat_index(model):
    index = model.constraints[0].tables["fall_constraint"].index_1
    index[2] = index[1]


def width_falling_index(model):
    model.constraints[0].tables["fall_constraint"].index_1.reverse()


def width_empty(model):
    model.constraints[0].tables["rise_constraint"] = Table([], [], [])


def width_not_a_number(model):
    model.constraints[0].tables["rise_constraint"].values[1] = math.inf


def width_rows(model):
    model.constraints[0].tables["rise_constraint"].values = [[0.17], [0.18], [0.19]]


def width_2d(model):
    model.constraints[0].tables["rise_constraint"] = constraint_table(0.17)


def width_from_data(model):
    model.constraints[0].related = "D"


def setup_1d(model):
    model.constraints[1].tables["rise_constraint"] = pulse_table(0.12)


@pytest.mark.parametrize("spoil", [short_row, long_row, missing_row, flat_index, not_a_number,
                                   short_input_energy, arc_into_input, unknown_sense, no_leakage])
def test_bad_model_keeps_old_file(tmp_path, spoil):
    path = tmp_path / "inv.lib"
    liberty.write(inverter_model(), path)
    before = path.read_text()

    model = inverter_model("ff_000C_1v80")
    spoil(model)
    with pytest.raises(liberty.LibertyError):
        liberty.write(model, path)
    assert path.read_text() == before
    assert [item.name for item in tmp_path.iterdir()] == ["inv.lib"]


@pytest.mark.parametrize("spoil", [width_short, width_long, width_flat_index, width_falling_index,
                                   width_empty, width_not_a_number, width_rows, width_2d, width_from_data,
                                   setup_1d])
def test_bad_flip_flop_keeps_old_file(tmp_path, spoil):
    path = tmp_path / "flop.lib"
    liberty.write(flip_flop_model(), path)
    before = path.read_text()

    model = flip_flop_model("ss_075C_1v80", 1.3)
    spoil(model)
    with pytest.raises(liberty.LibertyError):
        liberty.write(model, path)
    assert path.read_text() == before
    assert [item.name for item in tmp_path.iterdir()] == ["flop.lib"]


def test_unpaired_power_arcs_refused():
    model = latch_model()
    model.arcs.append(Arc("Y", "CLK", "falling_edge", "non_unate", {"cell_rise": table(0.3)},
                          power={"rise_power": table(0.004)}))
    with pytest.raises(liberty.LibertyError, match="more than one arc"):
        liberty.library_group(model)


# ---------------------------------------------------------------------------
# Bad files
# ---------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read(tmp_path / "none.lib")
    assert "\n" not in str(error.value)


def test_binary_file():
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read(GARBLED)
    assert "\n" not in str(error.value)


def test_truncated_file(tmp_path):
    path = tmp_path / "inv.lib"
    liberty.write(inverter_model(), path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read(path)
    assert "\n" not in str(error.value)


def test_garbled_number(tmp_path):
    path = tmp_path / "inv.lib"
    liberty.write(inverter_model(), path)
    path.write_text(path.read_text().replace("0.051, ", "0.0x1, ", 1))
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.read(path)


def spoil_width(path, old, new):
    # only inside the min_pulse_width group, whose tables follow its timing_type
    text = path.read_text()
    start = text.index('timing_type : "min_pulse_width"')
    assert text.count(old, start, start + 600) >= 1
    path.write_text(text[:start] + text[start:].replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ('"0.17, 0.18, 0.19"', '"0.17, 0.18"', "2 values for 3 index_1 points"),
    ('"0.17, 0.18, 0.19"', '"0.17, 0.18, 0.19, 0.2"', "4 values for 3 index_1 points"),
    ('"0.17, 0.18, 0.19"', '"0.17, 0.1x8, 0.19"', "not a number"),
    ('"0.17, 0.18, 0.19"', '"0.17, 0.18, 0.19", "0.2, 0.21, 0.22"', "one quoted list"),
    ('"0.01, 0.5, 1.5"', '"0.01, 0.5, 0.5"', "not strictly increasing"),
    ('"0.01, 0.5, 1.5"', '"1.5, 0.5, 0.01"', "not strictly increasing"),
    ('index_1 (', 'index_2 ("1, 2, 3");\n          index_1 (', "has index_2"),
    ('index_1 (', 'index_0 (', "no index_1"),
])
def test_garbled_pulse_width(tmp_path, old, new, message):
    path = tmp_path / "flop.lib"
    liberty.write(flip_flop_model(), path)
    spoil_width(path, old, new)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(path)


def test_setup_without_index_2(tmp_path):
    path = tmp_path / "flop.lib"
    liberty.write(flip_flop_model(), path)
    text = path.read_text()
    start = text.index('timing_type : "setup_rising"')
    end = text.index("index_2", start)
    path.write_text(text[:end] + "index_0" + text[end + len("index_2"):])
    with pytest.raises(liberty.LibertyError, match="no index_2"):
        liberty.read(path)


def test_other_time_unit(tmp_path):
    path = tmp_path / "inv.lib"
    liberty.write(inverter_model(), path)
    path.write_text(path.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        liberty.read(path)


def test_not_a_library(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text('cell ("npp_clkinv_2") {\n  area : 1;\n}\n')
    with pytest.raises(liberty.LibertyError, match="not library"):
        liberty.read(path)


# ---------------------------------------------------------------------------
# OpenSTA and Yosys
# ---------------------------------------------------------------------------
STA_SCRIPT = """\
read_liberty {lib}
read_verilog {netlist}
link_design top
create_clock -name clock -period 10 -waveform {{0 {high}}} [get_ports clock]
set_clock_transition 0.5 [get_clocks clock]
report_check_types -min_pulse_width -verbose
"""

FLOP_NETLIST = """\
module top (clock, data, out);
  input clock, data;
  output out;
  npp_tspcdff_1 flop (.CLK(clock), .D(data), .Q(out));
endmodule
"""

PULSE = re.compile(r"^\s*([0-9.]+)\s+required pulse width \((high|low)\)", re.MULTILINE)


def tool(folder, *command):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past 60 s")
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    complaints = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    assert complaints == []
    return output


@pytest.mark.parametrize("make", [latch_model, inverter_model, flip_flop_model])
def test_opensta_reads_without_warning(tmp_path, make):
    liberty.write(make(), tmp_path / "cell.lib")
    (tmp_path / "read.tcl").write_text("read_liberty cell.lib\nputs read_done\n")
    output = tool(tmp_path, "sta", "-no_splash", "-exit", "read.tcl")
    assert output.splitlines() == ["read_done"]


@pytest.mark.parametrize("high, kind, required", [(2, "high", 0.18), (8, "low", 0.22)])
def test_opensta_takes_pulse_width(tmp_path, high, kind, required):
    # the clock slew of 0.5 ns is the middle index_1 point, so the middle values apply
    liberty.write(flip_flop_model(), tmp_path / "flop.lib")
    (tmp_path / "top.v").write_text(FLOP_NETLIST)
    (tmp_path / "check.tcl").write_text(STA_SCRIPT.format(lib="flop.lib", netlist="top.v", high=high))
    output = tool(tmp_path, "sta", "-no_splash", "-exit", "check.tcl")
    assert PULSE.findall(output) == [(f"{required:.2f}", kind)]


@pytest.mark.parametrize("make", [latch_model, inverter_model, flip_flop_model])
def test_yosys_reads_without_warning(tmp_path, make):
    liberty.write(make(), tmp_path / "cell.lib")
    output = tool(tmp_path, "yosys", "-p", "read_liberty -lib cell.lib")
    assert "Imported 1 cell types from liberty file." in output
