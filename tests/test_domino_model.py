# ---------------------------------------------------------------------------
# test_domino_model.py  Behaviour of the domino cells' Verilog models
# ---------------------------------------------------------------------------
import shutil
import subprocess

import pytest

from conftest import ROOT

# cell, its ports in order, the inputs that make the function true and false
CELLS = {
    "npp_dor4_1": (["A1", "A2", "A3", "A4"], {"A1": 1}, {}),
    "npp_dp_1": (["A", "A_N", "B", "B_N"], {"A": 1, "B": 1}, {"A": 1, "B_N": 1}),
    "npp_dg_1": (["A_N", "B_N"], {"B_N": 1}, {}),
}


def bench(cell):
    pins, true, false = CELLS[cell]
    regs = "\n".join(f"    reg {pin.lower()} = 0;" for pin in pins)
    ports = ", ".join(f".{pin}({pin.lower()})" for pin in pins)

    def apply(state):
        return " ".join(f"{pin.lower()} = {state.get(pin, 0)};" for pin in pins)

    # expect(step, value): Y after each step, without path delays
    steps = [
        ("precharge, false inputs", f"clk = 0; {apply(false)}", None),
        ("CLK rises on a false function", "clk = 1;", 0),
        ("a true input rises while CLK is high", apply(true), 1),
        ("the inputs fall back while CLK is high", apply(false), 1),
        ("CLK falls", "clk = 0;", 1),
        ("the inputs move in the precharge", apply(true), 1),
        ("the inputs move back in the precharge", apply(false), 1),
        ("CLK rises on a false function again", "clk = 1;", 0),
        ("CLK falls again", "clk = 0;", 0),
        ("true inputs in the precharge", apply(true), 0),
        ("CLK rises on a true function", "clk = 1;", 1),
    ]
    body = []
    for name, action, want in steps:
        body.append(f"        {action} #1;")
        if want is not None:
            body.append(f'        if (y !== 1\'b{want}) begin $display("FAIL {name}: Y is %b", y); '
                        f"errors = errors + 1; end")
    return "\n".join([
        "`timescale 1ns/1ps",
        "module tb;",
        regs,
        "    reg clk = 0;",
        "    integer errors = 0;",
        "    wire y;",
        f"    {cell} dut ({ports}, .CLK(clk), .VGND(), .VNB(), .VPB(), .VPWR(), .Y(y));",
        "    initial begin",
        *body,
        '        if (errors == 0) $display("PASS");',
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def simulate(tmp_path, cell, model):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    (tmp_path / "tb.v").write_text(bench(cell))
    image = tmp_path / "tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model), str(tmp_path / "tb.v")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        return built.stdout + built.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True).stdout


@pytest.mark.parametrize("cell", list(CELLS))
def test_model_takes_the_function_at_the_clock_edge_and_only_rises_while_clk_is_high(tmp_path, cell):
    output = simulate(tmp_path, cell, ROOT / "cells" / f"{cell}.v")
    assert "PASS" in output.splitlines() and "FAIL" not in output, output


def test_a_model_that_follows_the_function_while_clk_is_high_fails(tmp_path):
    text = (ROOT / "cells" / "npp_dor4_1.v").read_text()
    start, end = text.index("    always @(posedge CLK)"), text.index("    // specify block")
    following = text[:start] + "    always @*\n        if (CLK)\n            Y = A1 | A2 | A3 | A4;\n\n" + text[end:]
    model = tmp_path / "npp_dor4_1.v"
    model.write_text(following)
    output = simulate(tmp_path, "npp_dor4_1", model)
    assert "FAIL the inputs fall back while CLK is high: Y is 0" in output


def test_a_garbled_model_fails(tmp_path):
    model = tmp_path / "npp_dg_1.v"
    model.write_text((ROOT / "cells" / "npp_dg_1.v").read_text().replace("endmodule", ""))
    output = simulate(tmp_path, "npp_dg_1", model)
    assert "PASS" not in output.splitlines()
