# ---------------------------------------------------------------------------
# cla8_loads.py  Y loads of the domino cells in the routed cla8
# ---------------------------------------------------------------------------
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[2]
CELLS      = ["npp_dor4_1", "npp_dp_1", "npp_dg_1"]
CORNERS    = ["tt_025C_1v80", "ss_075C_1v80", "ff_000C_1v80"]
NETLIST    = ROOT / "designs" / "cla8" / "cla8_gates.v"
DATABASE   = ROOT / "build" / "signoff" / "cla8" / "layout" / "final.odb"
PARASITICS = ROOT / "build" / "signoff" / "cla8" / "parasitics"
OUT        = ROOT / "build" / "studies" / "cla8_loads"
JOBS       = 3
FEMTO      = 1e15

# pin, wire and total capacitance (F), each as the min and max over rise and fall
NUMBER = r" (\d+(?:\.\d+)?(?:e[-+]\d+)?)"
ROW    = re.compile(r"load (\w+) (\S+) (\S+)" + NUMBER * 6)
END    = re.compile(r"loads (\d+)")


class StudyError(Exception):
    pass


def run(command, folder, log=None):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if log:
        log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        output = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise StudyError(f"{' '.join(command)} in {folder} exited {done.returncode}\n{output}")
    return done.stdout


def instances(text):
    found = {}
    for cell, name in re.findall(r"^\s*(npp_\w+)\s+(\w+)\s*\(", text, re.M):
        found.setdefault(cell, []).append(name)
    for cell in CELLS:
        if cell not in found:
            raise StudyError(f"{NETLIST.name}: no instance of {cell}")
    return found


def parse_loads(text):
    """Loads in fF by instance, each a dict of cell, net, pin, wire and total,
    taking the upper end of every range that report_net prints."""
    loads = {}
    ends = []
    for line in text.splitlines():
        if line.startswith("loads"):
            ends.append(END.fullmatch(line.strip()))
        elif line.startswith("load"):
            row = ROW.fullmatch(line.strip())
            if not row:
                raise StudyError(f"unparsed load line: {line!r}")
            cell, name, net, *words = row.groups()
            pin_min, pin_max, wire_min, wire_max, total_min, total_max = (
                float(word) * FEMTO for word in words)
            if min(pin_min, wire_min, total_min) <= 0 or total_max < total_min:
                raise StudyError(f"zero or inverted capacitance in: {line!r}")
            loads[name] = {"cell": cell, "net": net, "pin": pin_max, "wire": wire_max,
                           "total": total_max}
    if len(ends) != 1 or ends[0] is None or int(ends[0].group(1)) != len(loads):
        raise StudyError(f"no closing count that matches the {len(loads)} load lines")
    return loads


def summary(values):
    if not values:
        raise StudyError("no load to summarise")
    return min(values), statistics.median(values), max(values)


# ---------------------------------------------------------------------------
# OpenROAD run per corner
# ---------------------------------------------------------------------------
def script(spef, libraries, names):
    reads = "\n".join(f"read_liberty {{{path}}}" for path in libraries)
    return f"""if {{[catch {{
{reads}
read_db {{{DATABASE}}}
read_spef {{{spef}}}
set scene [sta::cmd_scene]
set count 0
foreach name {{{" ".join(names)}}} {{
    set pin [sta::find_pin $name/Y]
    if {{$pin eq "NULL"}} {{ error "no pin $name/Y in the database" }}
    set net [$pin net]
    if {{$net eq "NULL"}} {{ error "$name/Y drives no net" }}
    set row [list load [get_name [[$pin instance] cell]] $name [get_full_name $net]]
    foreach quantity {{pin_capacitance wire_capacitance capacitance}} {{
        foreach side {{min max}} {{ lappend row [format %.6e [$net $quantity $scene $side]] }}
    }}
    puts [join $row]
    incr count
}}
puts "loads $count"
}} message]}} {{ puts "Error: $message"; exit 1 }}
"""


def corner_loads(corner, expected):
    folder = ROOT / "lib" / corner
    spef = PARASITICS / f"{corner}.spef"
    needed = [folder / f"{cell}.lib" for cell in expected] + [DATABASE, spef]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise StudyError(f"missing {', '.join(missing)}")

    out = OUT / corner
    out.mkdir(parents=True, exist_ok=True)
    names = [name for cell in CELLS for name in expected[cell]]
    (out / "loads.tcl").write_text(script(spef, sorted(folder.glob("*.lib")), names))
    run(["openroad", "-exit", "-no_init", "-threads", "1", "loads.tcl"], out, out / "loads.log")
    text = (out / "loads.log").read_text()

    # a SPEF net that misses the database is only a warning, so any warning stops the study
    for line in text.splitlines():
        if "[WARNING" in line or "[ERROR" in line:
            raise StudyError(f"{corner}: {line.strip()}")

    loads = parse_loads(text)
    for cell in CELLS:
        found = sorted(name for name, load in loads.items() if load["cell"] == cell)
        if found != sorted(expected[cell]):
            raise StudyError(f"{corner}: {cell} instances differ from those of {NETLIST.name}")

    rows = [f"{name}\t{load['cell']}\t{load['net']}\t{load['pin']:.3f}\t{load['wire']:.3f}\t"
            f"{load['total']:.3f}\n" for name, load in loads.items()]
    heading = "instance\tcell\tnet\tpin_fF\twire_fF\ttotal_fF\n"
    (out / "loads.tsv").write_text(heading + "".join(rows))
    return loads


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def main():
    rows = []
    try:
        expected = instances(NETLIST.read_text())
        commit = run(["git", "rev-parse", "--short", "HEAD"], ROOT).strip()
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            found = pool.map(lambda corner: corner_loads(corner, expected), CORNERS)
            loads = dict(zip(CORNERS, found))
        for cell in CELLS:
            for corner in CORNERS:
                values = [load["total"] for load in loads[corner].values() if load["cell"] == cell]
                least, median, greatest = summary(values)
                rows.append(f"| {cell} | {corner} | {len(values)} | {least:.1f} "
                            f"| {median:.1f} | {greatest:.1f} |")
    except (StudyError, OSError) as error:
        print(f"cla8_loads: {error}", file=sys.stderr)
        return 1

    print(f"Commit {commit}, read {NETLIST.relative_to(ROOT)}, lib/<corner>/*.lib, "
          f"{DATABASE.relative_to(ROOT)} and {PARASITICS.relative_to(ROOT)}/<corner>.spef.")
    print("Load is the total capacitance of the net on Y, the upper end of the rise and fall "
          "range that report_net prints.\n")
    print("| Cell | Corner | Instances | Least (fF) | Median (fF) | Greatest (fF) |")
    print("|---|---|---:|---:|---:|---:|")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
