# ---------------------------------------------------------------------------
# dg_drive.py  Output drive of npp_dg_1 against the G fanout
# ---------------------------------------------------------------------------
# Runs on the extracted netlists in build/extracted; prints markdown tables.
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nipipe.char.spice import model_lines  # noqa: E402

CORNERS = {"tt_025C_1v80": ("tt", 25), "ss_075C_1v80": ("ss", 75)}
LOADS_FF = [5, 10, 20, 40]
VDD = 1.8


def section(name):
    return "\n".join(model_lines(name))


def netlist(cell, one_finger=False):
    lines = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines()
    if one_finger:
        # drop one of the two Y pull-up fingers: pfets gated by x between Y and VPWR
        fingers = [i for i, line in enumerate(lines) if _pull_up(line.split())]
        if len(fingers) != 2:
            raise SystemExit(f"dg_drive: {len(fingers)} Y pull-up fingers in {cell}, not 2")
        del lines[fingers[0]]
    return "\n".join(lines).replace(f".subckt {cell} ", ".subckt dut ")


def _pull_up(words):
    return (len(words) > 5 and words[0].startswith("X") and words[2] == "x"
            and {words[1], words[3]} == {"Y", "VPWR"} and words[5] == "sky130_fd_pr__pfet_01v8")


def measure(deck, names):
    run = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True)
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)", run.stdout, re.M)
        if not found:
            raise SystemExit(f"dg_drive: no {name} in the ngspice output\n{run.stdout[-2000:]}")
        values[name] = float(found.group(1))
    return values


# ---------------------------------------------------------------------------
# CLK to Y rise with A_N rising during precharge, after a low Y
# ---------------------------------------------------------------------------
def rise(corner, load, one_finger=False):
    lib, temp = CORNERS[corner]
    deck = f"""* npp_dg_1 CLK to Y rise
{section(lib)}
.temp {temp}
{netlist("npp_dg_1", one_finger)}
VP VPWR 0 {VDD}
VG VGND 0 0
VA A_N 0 PWL(0 0 4n 0 4.05n {VDD})
VB B_N 0 0
VC CLK 0 PWL(0 0 1n 0 1.05n {VDD} 3n {VDD} 3.05n 0 5n 0 5.05n {VDD})
X1 A_N B_N CLK VGND VGND VPWR VPWR Y dut
CL Y 0 {load}f
.control
set num_threads=1
tran 2p 7n
meas tran delay trig v(CLK) val={VDD / 2} rise=2 targ v(Y) val={VDD / 2} rise=1
meas tran slew trig v(Y) val={0.2 * VDD} rise=1 targ v(Y) val={0.8 * VDD} rise=1
.endc
.end
"""
    values = measure(deck, ["delay", "slew"])
    return values["delay"] * 1e12, values["slew"] * 1e12


# ---------------------------------------------------------------------------
# Input capacitance of one OR input, the load that a G signal drives
# ---------------------------------------------------------------------------
def or_input_ff():
    lib, temp = CORNERS["tt_025C_1v80"]
    deck = f"""* npp_dor4_1 A1 charge over swing
{section(lib)}
.temp {temp}
{netlist("npp_dor4_1")}
VP VPWR 0 {VDD}
VG VGND 0 0
VA A1 0 PWL(0 0 1n 0 1.1n {VDD})
VC CLK 0 0
X1 A1 0 0 0 CLK VGND VGND VPWR VPWR Y dut
.control
set num_threads=1
tran 1p 2n
meas tran charge integ i(VA) from=0.9n to=2n
.endc
.end
"""
    return -measure(deck, ["charge"])["charge"] / VDD * 1e15


def main():
    print(f"One npp_dor4_1 input at tt_025C_1v80: {or_input_ff():.2f} fF\n")
    print("| Corner | Load (fF) | Two fingers: delay, slew (ps) | One finger: delay, slew (ps) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        for load in LOADS_FF:
            two = rise(corner, load)
            one = rise(corner, load, one_finger=True)
            print(f"| {corner} | {load} | {two[0]:.0f}, {two[1]:.0f} | {one[0]:.0f}, {one[1]:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
