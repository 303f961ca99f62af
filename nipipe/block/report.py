# ---------------------------------------------------------------------------
# report.py  Markdown report of the routed cla8
# ---------------------------------------------------------------------------
import argparse
import hashlib
import json
import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

from nipipe import textfile
from nipipe.block.netlist import NetlistError
from nipipe.block.netlist import read as read_netlist
from nipipe.layout.layers import GdsError, read_cell
from nipipe.views import picture

ROOT    = Path(__file__).resolve().parent.parent.parent
SIGNOFF = ROOT / "build" / "signoff" / "cla8" / "report.json"
DEF     = ROOT / "build" / "cla8" / "cla8.def"
GDS     = ROOT / "build" / "cla8" / "cla8.gds"
NETLIST = ROOT / "designs" / "cla8" / "cla8_gates.v"
PICTURE = ROOT / "doc" / "pictures" / "cla8.png"
OUT     = ROOT / "reports" / "cla8.md"

PAPER = ("A Low Power High-Speed 8-Bit Pipelining CLA Design Using Dual Threshold Voltage "
         "Domino Logic")

TAPS  = ("npp_tap_1",)
FILLS = ("npp_fill_1", "npp_fill_2")

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
STATES   = {"pass": "passed", "fail": "failed", "open": "open", "n/a": "n/a"}

# signoff checks shown in each section
FLOORPLAN_CHECKS = ("placement", "goals")
ROUTING_CHECKS   = ("routing", "antenna", "drc", "lvs")
CELL_CHECKS      = ("frozen",)
TIMING_CHECKS    = ("slack", "clocks", "electrical")

ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")

# figure, label, unit, format
FLOORPLAN = (
    ("utilisation_pct", "Utilisation, the reported figure", "%",   "{:.2f}"),
    ("die_area_um2",    "Die area",                         "um2", "{:.2f}"),
    ("core_area_um2",   "Core area",                        "um2", "{:.2f}"),
    ("core_width_um",   "Core width",                       "um",  "{:.2f}"),
    ("core_height_um",  "Core height",                      "um",  "{:.2f}"),
    ("cell_area_um2",   "Logic cell area",                  "um2", "{:.2f}"),
)
ROUTING = (
    ("router_violations", "Detailed-route violations", "", "{:d}"),
    ("wire_length_um",    "Wire length, all layers",   "um", "{:.1f}"),
) + tuple(
    (f"wire_length_{layer}_um", f"Wire length, {layer}", "um", "{:.1f}") for layer in ROUTING_LAYERS
) + (
    ("vias",           "Vias",           "", "{:d}"),
    ("drc_violations", "DRC violations", "", "{:d}"),
)
CLOCKS = (
    ("clock_slew_ps", "Clock slew",      "ps", "{:.1f}"),
    ("clock_skew_ns", "Clock skew",      "ns", "{:.3f}"),
    ("port_skew_ns",  "Port clock skew", "ns", "{:.3f}"),
    ("power_mw",      "Power",           "mW", "{:.2f}"),
)
INTEGERS = {"placed_cells", "router_violations", "vias", "drc_violations"}
SLACK = "{:.3f}"


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise ReportError(f"cannot read {path} ({error.__class__.__name__})") from None


def number(figures, name, where):
    if name not in figures:
        raise ReportError(f"{where} has no figure {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: figure {name} is not a number ({value!r})")
    if name in INTEGERS:
        if value != int(value):
            raise ReportError(f"{where}: figure {name} is not a whole number ({value!r})")
        return int(value)
    return float(value)


def read_signoff(path):
    path = Path(path)
    where = f"signoff report {path}"
    if not path.is_file():
        raise ReportError(f"no signoff report at {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{where} cannot be read ({error.__class__.__name__})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{where} is not a JSON object")
    for key, kind in (("top", str), ("verdict", str), ("figures", dict), ("checks", dict),
                      ("inputs", dict)):
        if not isinstance(data.get(key), kind):
            raise ReportError(f"{where} has no {key} {kind.__name__}")
    if data["verdict"] not in VERDICTS:
        raise ReportError(f"{where}: unknown verdict {data['verdict']!r}")

    # every check the report shows, with well-formed items
    for name in FLOORPLAN_CHECKS + ROUTING_CHECKS + CELL_CHECKS + TIMING_CHECKS:
        check = data["checks"].get(name)
        if not isinstance(check, dict):
            raise ReportError(f"{where} has no check {name}")
        if check.get("status") not in STATES:
            raise ReportError(f"{where}: check {name} has unknown status {check.get('status')!r}")
        items, notes = check.get("items"), check.get("notes", [])
        if not isinstance(items, list) or not isinstance(notes, list):
            raise ReportError(f"{where}: check {name} has no list of items or notes")
        for item in items:
            if not (isinstance(item, dict) and isinstance(item.get("name"), str)
                    and isinstance(item.get("text"), str) and item.get("status") in ("pass", "fail")
                    and isinstance(item.get("pending", ""), str)):
                raise ReportError(f"{where}: check {name} has an unreadable item {item!r}")
    return data


def read_def(path):
    path = Path(path)
    where = f"DEF {path}"
    if not path.is_file():
        raise ReportError(f"no DEF at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{where} cannot be read ({error.__class__.__name__})") from None

    designs = re.findall(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if len(designs) != 1:
        raise ReportError(f"{where} has {len(designs)} DESIGN statements, not one")
    starts = list(re.finditer(r"^\s*COMPONENTS\s+(\S+)\s*;", text, re.M))
    if len(starts) != 1:
        raise ReportError(f"{where} has {len(starts)} COMPONENTS sections, not one")
    start = starts[0]
    if not start.group(1).isdigit():
        raise ReportError(f"{where}: COMPONENTS count {start.group(1)!r} is not a number")
    declared = int(start.group(1))
    end = re.search(r"^\s*END\s+COMPONENTS\b", text[start.end():], re.M)
    if not end:
        raise ReportError(f"{where}: COMPONENTS has no END COMPONENTS")

    # one statement per component, ended by a semicolon
    body = text[start.end():start.end() + end.start()]
    statements = body.split(";")
    if statements[-1].strip():
        raise ReportError(f"{where}: unterminated component '{statements[-1].strip()[:60]}'")
    names, masters = set(), Counter()
    for statement in statements[:-1]:
        words = statement.split()
        if len(words) < 3 or words[0] != "-":
            raise ReportError(f"{where}: cannot read component '{' '.join(words)[:60]}'")
        if words[1] in names:
            raise ReportError(f"{where}: component {words[1]} appears twice")
        names.add(words[1])
        masters[words[2]] += 1
    if len(names) != declared:
        raise ReportError(f"{where}: COMPONENTS declares {declared} components but holds {len(names)}")
    return designs[0], dict(sorted(masters.items()))


def read_gds_counts(path, top):
    try:
        layout, cell = read_cell(path, top)
    except GdsError as error:
        raise ReportError(str(error)) from None
    counts = Counter()
    for instance in cell.each_inst():
        counts[instance.cell.name] += instance.size()
    return counts


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------
def escape(text):
    text = re.sub(r"([\\`*\[\]<>|])", r"\\\1", text)
    return re.sub(r"(?<![A-Za-z0-9])_|_(?![A-Za-z0-9])", r"\\_", text)


def cell(text):
    return escape(text).replace("\n", " ")


def code(text):
    return "`" + text.replace("`", "'") + "`"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def value(figures, name, unit, form, where):
    text = form.format(number(figures, name, where))
    return f"{text} {unit}".strip()


def item_state(item):
    if item["status"] == "pass":
        return "passed"
    return "open" if item.get("pending") else "failed"


def check_detail(check):
    items = check["items"]
    failing = [item for item in items if item["status"] == "fail"]
    if check["status"] == "pass":
        return "1 item passed" if len(items) == 1 else f"{len(items)} items passed"
    if check["status"] == "n/a":
        return cell(" ".join(check["notes"])) or "nothing to judge"
    if not failing:
        return cell(" ".join(check["notes"])) or "no failing item listed"
    lines = []
    for item in failing:
        reason = f"pending, {item['pending']}" if item.get("pending") else item["text"]
        lines.append(f"{cell(item['name'])}: {cell(reason)}")
    return "<br>".join(lines)


def check_rows(data, names):
    return [[name, STATES[data["checks"][name]["status"]], check_detail(data["checks"][name])]
            for name in names]


def slack_rows(data, where):
    items = {item["name"]: item for item in data["checks"]["slack"]["items"]}
    corners = []
    for name in items:
        parts = name.split("/")
        if len(parts) == 3 and parts[0] == "setup":
            corners.append((parts[1], parts[2]))
    if not corners:
        raise ReportError(f"{where}: check slack has no setup items")
    rows = []
    for mode, corner in corners:
        row = [mode, corner]
        for kind in ("setup", "hold"):
            item = items.get(f"{kind}/{mode}/{corner}")
            if item is None:
                raise ReportError(f"{where}: check slack has no item {kind}/{mode}/{corner}")
            slack = number(data["figures"], f"{kind}_slack_{mode}_{corner}_ns", where)
            row += [SLACK.format(slack), item_state(item)]
        rows.append(row)
    return rows


def render(run, core_utilization, place_density, data, design, masters, netlist, paths):
    where = f"signoff report {paths['signoff']}"
    figures = data["figures"]
    top = data["top"]
    run_text = f"\"{escape(run)}\""

    lines = [f"# {top} routed block", ""]
    lines += [f"{top} is the 8-bit carry-lookahead adder in dual-threshold domino logic after "
              f"sections II-D and II-E of \"{PAPER}\", here placed and routed by "
              f"OpenROAD-flow-scripts on the project's npp platform from the generated netlist "
              f"{code(paths['netlist'])}. Every figure below is from the run {run_text}, and "
              f"signoff's verdict on that run is SIGNOFF {data['verdict']}.", ""]

    # floorplan and utilisation
    core_area = number(figures, "core_area_um2", where)
    if core_area <= 0:
        raise ReportError(f"{where}: figure core_area_um2 is not positive ({core_area})")
    logic_share = 100 * number(figures, "cell_area_um2", where) / core_area
    rows = [["Core utilisation requested", "CORE_UTILIZATION", f"{core_utilization:g} %"],
            ["Placement density requested", "PLACE_DENSITY", f"{place_density:g}"]]
    rows += [[label, name, value(figures, name, unit, form, where)]
             for name, label, unit, form in FLOORPLAN]
    rows.insert(3, ["Logic cell area over core area", "cell_area_um2 / core_area_um2",
                    f"{logic_share:.2f} %"])
    lines += ["## 1. Floorplan and utilisation", "",
              f"Table 1 sets the flow's floorplan request against the floorplan that signoff "
              f"measured in the run {run_text}.", ""]
    lines += table(["Quantity", "Source", "Value"], rows)
    lines += ["",
              "The reported utilisation is signoff's utilisation_pct, not the CORE_UTILIZATION "
              "request. The flow sizes the core from the netlist's cell area before the core is "
              "snapped to whole rows and sites and before the taps are placed, while "
              "utilisation_pct counts the cells and the taps over the core that was built.", "",
              f"Table 2 gives signoff's state of the floorplan checks in the run {run_text}.", ""]
    lines += table(["Check", "State", "Detail"], check_rows(data, FLOORPLAN_CHECKS))

    # routing
    rows = [[label, name, value(figures, name, unit, form, where)] for name, label, unit, form in ROUTING]
    lines += ["", "## 2. Routing", "",
              f"Table 3 lists the routing figures of the run {run_text} as signoff reports them.", ""]
    lines += table(["Quantity", "Figure", "Value"], rows)
    lines += ["", f"Table 4 gives signoff's state of the routing, antenna, DRC and LVS checks in "
              f"the run {run_text}.", ""]
    lines += table(["Check", "State", "Detail"], check_rows(data, ROUTING_CHECKS))

    # cells
    logic = {name: count for name, count in masters.items() if name not in TAPS + FILLS}
    expected = netlist.counts()
    rows = [[name, "logic", str(logic.get(name, 0)), str(expected.get(name, 0))]
            for name in sorted(set(logic) | set(expected))]
    routed_logic, netlist_logic = sum(logic.values()), len(netlist.instances)
    rows.append(["All logic", "logic", str(routed_logic), str(netlist_logic)])
    rows += [[name, "tap" if name in TAPS else "fill", str(masters[name]), "added by the flow"]
             for name in TAPS + FILLS if name in masters]
    if logic == expected:
        agreement = "The routed block holds the generated netlist's logic instances, master by master."
    else:
        agreement = "The routed block's logic instances differ from the generated netlist's."
    lines += ["", "## 3. Cells", "",
              f"Table 5 counts the instances of the routed DEF of the run {run_text} by cell "
              f"master, against the generated netlist {code(paths['netlist'])}.", ""]
    lines += table(["Cell", "Kind", "Routed", "Netlist"], rows)
    lines += ["", f"{agreement} The DEF holds {sum(masters.values())} components in all, and "
              f"signoff counts {number(figures, 'placed_cells', where)} placed cells "
              f"(placed_cells).", "",
              f"Table 6 gives signoff's state of the frozen netlist check in the run {run_text}.", ""]
    lines += table(["Check", "State", "Detail"], check_rows(data, CELL_CHECKS))

    # timing
    slack = slack_rows(data, where)
    failing = [item for item in data["checks"]["slack"]["items"] if item["status"] == "fail"]
    unlisted = [item for item in failing if not item.get("pending")]
    if not failing:
        closure = "Timing closure belongs to the next issue, and no slack item fails in this run."
    elif len(unlisted) == 1:
        closure = ("Timing closure belongs to the next issue, but 1 failing slack item of this run "
                   "stands on no pending row.")
    elif unlisted:
        closure = (f"Timing closure belongs to the next issue, but {len(unlisted)} failing slack "
                   f"items of this run stand on no pending row.")
    else:
        closure = ("Timing closure belongs to the next issue, and every failing slack item stands "
                   "as a pending row, so it is shown as open.")
    rows = [[label, name, value(figures, name, unit, form, where)] for name, label, unit, form in CLOCKS]
    lines += ["", "## 4. Timing", "",
              f"Table 7 gives the worst setup and hold slack of the run {run_text} at each corner as "
              f"signoff reports it. {closure}", ""]
    lines += table(["Mode", "Corner", "Setup slack (ns)", "Setup", "Hold slack (ns)", "Hold"], slack)
    lines += ["", f"Table 8 lists the clock and power figures of the run {run_text}.", ""]
    lines += table(["Quantity", "Figure", "Value"], rows)
    lines += ["", f"Table 9 gives signoff's state of the timing checks in the run {run_text}.", ""]
    lines += table(["Check", "State", "Detail"], check_rows(data, TIMING_CHECKS))

    # picture
    link = Path(os.path.relpath(paths["picture_file"], paths["out_dir"])).as_posix()
    lines += ["", "## 5. Layout", "",
              f"Figure 1 shows the routed {top} of the run {run_text}, drawn by nipipe.views.picture "
              f"from {code(paths['gds'])}, the GDS that signoff judged. Cell outlines are grey, the "
              f"routing layers from li1 to met5 take the kit's colours, and the run is named under "
              f"the die.", "",
              f"![Routed {top}, run {run_text}]({link})", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def write(run, core_utilization, place_density, signoff=SIGNOFF, def_path=DEF, gds=GDS,
          netlist=NETLIST, picture_path=PICTURE, out=OUT):
    """Checks the inputs against each other, draws the block picture from the
    GDS, writes the Markdown report to out and returns its text."""
    if not isinstance(run, str) or not run.strip() or any(c in run for c in "\r\n"):
        raise ReportError("the run must be one line of text")
    if not 0 < core_utilization <= 100:
        raise ReportError(f"CORE_UTILIZATION {core_utilization} is not a percent above 0 and at most 100")
    if not 0 < place_density <= 1:
        raise ReportError(f"PLACE_DENSITY {place_density} is not above 0 and at most 1")

    data = read_signoff(signoff)
    design, masters = read_def(def_path)
    try:
        generated = read_netlist(netlist)
    except NetlistError as error:
        raise ReportError(str(error)) from None

    # the inputs must belong to one run
    top = data["top"]
    if design != top or generated.name != top:
        raise ReportError(f"signoff judged {top}, the DEF holds {design} and the netlist {generated.name}")
    judged = set(data["inputs"].values())
    for path in (gds, netlist):
        if digest(path) not in judged:
            raise ReportError(f"{path} is not the file that signoff judged in {signoff}")
    in_gds = read_gds_counts(gds, top)
    differ = [name for name in masters if in_gds.get(name, 0) != masters[name]]
    if differ:
        name = differ[0]
        raise ReportError(f"the DEF and the GDS are not from one run: {masters[name]} {name} in "
                          f"{def_path}, {in_gds.get(name, 0)} in {gds}")

    out, picture_path = Path(out), Path(picture_path)
    paths = {"signoff": shown(signoff), "netlist": shown(netlist), "gds": shown(gds),
             "picture_file": picture_path.resolve(), "out_dir": out.resolve().parent}
    text = render(run, core_utilization, place_density, data, design, masters, generated, paths)

    try:
        lyp = picture.layer_properties()
        picture.draw_block(gds, top, picture_path, lyp, caption=f"{top}, {run}")
    except picture.PictureError as error:
        raise ReportError(f"picture: {error}") from None
    textfile.replace(out, text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipipe.block.report",
                                     description="write the Markdown report of the routed cla8")
    parser.add_argument("--run", required=True, help="the run that the figures come from")
    parser.add_argument("--core-utilization", type=float, required=True, help="CORE_UTILIZATION, percent")
    parser.add_argument("--place-density", type=float, required=True, help="PLACE_DENSITY")
    parser.add_argument("--signoff", default=SIGNOFF, help="signoff's report.json")
    parser.add_argument("--def", dest="def_path", metavar="DEF", default=DEF, help="routed DEF")
    parser.add_argument("--gds", default=GDS, help="routed GDS")
    parser.add_argument("--netlist", default=NETLIST, help="generated netlist")
    parser.add_argument("--picture", default=PICTURE, help="PNG written from the GDS")
    parser.add_argument("--out", default=OUT, help="Markdown report")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.core_utilization, args.place_density, args.signoff, args.def_path,
              args.gds, args.netlist, args.picture, args.out)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
