# ---------------------------------------------------------------------------
# spice.py  ngspice session on one extracted cell at one corner
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
DONE = "@@done"
NUMBER = re.compile(r"^@@(\S+)\s+(\S+)\s*$")
SLOT_NAMES = "abcd"

# Tolerances of every run. The default chgtol of 1e-14 C is far above the
# femtocoulombs of a cell's nodes and leaves the step control loose, so it is
# set near the charge of a small node. trtol=2 in place of 7 keeps the 20 to
# 80% points of a slow output within 1 ps, which linear interpolation
# between the time points would otherwise miss.
OPTIONS = ".options reltol=1e-4 chgtol=1e-17 trtol=2"

# largest time step, and the share of a long window that may be used instead
MAX_STEP = 30e-12
WINDOW_STEPS = 200
ABORTED = ("simulation(s) aborted", "Timestep too small", "doAnalyses", "singular matrix",
           "no such vector", "unknown subckt", "could not find a valid modelname")


class CharError(Exception):
    """A characterisation step that cannot give a figure."""


@dataclass
class Around:
    """Cells about the one under test: their netlists and deck lines, the node
    that an input's source drives in place of the pin, capacitors that runs
    alter through a parameter of the same name, and vectors to keep."""
    netlists: list
    lines: list
    sources: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    saved: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------
def model_lines(process, root=None):
    # the corner's own lines of the combined library, because .lib on the whole file loads far slower
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise CharError(f"no model library at {library}")
    lines, inside = [], False
    for line in library.read_text().splitlines():
        text = line.strip()
        if re.fullmatch(rf"\.lib\s+{re.escape(process)}", text):
            inside = True
        elif inside and re.match(r"\.endl\b", text):
            return lines
        elif inside and text.lower().startswith(".include"):
            path = text.split(None, 1)[1].strip().strip("\"'")
            lines.append(f'.include "{library.parent / path}"')
        elif inside and text and not text.startswith("*"):
            lines.append(text)
    raise CharError(f"no section {process} in {library}")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def read_netlist(path, cell):
    """Ports of the cell in .subckt order; any line that is not a device or a
    capacitor of the extraction fails, so a garbled netlist is never simulated."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no extracted netlist {path}; run nipipe build {cell}")
    ports, ended, devices = None, False, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != cell:
                raise CharError(f"{path}:{number}: unexpected .subckt line")
            ports = words[2:]
        elif head == ".ends":
            if ports is None or ended:
                raise CharError(f"{path}:{number}: .ends outside the cell")
            ended = True
        elif ports is None or ended:
            raise CharError(f"{path}:{number}: line outside .subckt {cell}")
        elif head[0] == "x" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__"):
            devices += 1
        elif head[0] == "c" and len(words) == 4 and _number(words[3]) is not None:
            pass
        else:
            raise CharError(f"{path}:{number}: unreadable line: {line.strip()[:60]}")
    if ports is None or not ended:
        raise CharError(f"{path}: no complete .subckt {cell}")
    if devices == 0:
        raise CharError(f"{path}: .subckt {cell} has no devices")
    missing = [name for name in SUPPLIES if name not in ports]
    if missing:
        raise CharError(f"{path}: supply ports missing: {' '.join(missing)}")
    return ports


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------
class Session:
    """One ngspice process in pipe mode on a deck that is read once. The input
    edges and the output loads are changed in place with alter. The start
    levels (.ic and .nodeset) are deck parameters, and only a change of one of
    them costs alterparam and reset. around adds cells about the one under test."""

    def __init__(self, cell, netlist, corner, inputs, outputs, folder, ngspice="ngspice",
                 internal=(), output_guess=False, slots=2, hold_internal=False, around=None):
        self.cell = cell
        self.around = around
        self.corner = corner
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.internal = list(internal)
        self.output_guess = output_guess
        self.hold_internal = hold_internal
        if not 1 <= slots <= len(SLOT_NAMES):
            raise CharError(f"{slots} edges per input is not supported")
        self.slots = slots
        self.folder = Path(folder)
        self.transients = 0
        self.params = {}
        self.deck_params = set()
        self.live = {}
        self._serial = 0
        ports = read_netlist(netlist, cell)
        unknown = [name for name in ports if name not in SUPPLIES and name not in self.inputs
                   and name not in self.outputs]
        if unknown:
            raise CharError(f"{cell}: ports not described: {' '.join(unknown)}")
        if shutil.which(ngspice) is None:
            raise CharError(f"{ngspice} is not on PATH")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        deck = self.folder / "cell.sp"
        if around:
            for path in around.netlists:
                read_netlist(path, Path(path).stem)
            for name, value in around.loads.items():
                self.params[name] = value
        deck.write_text(self._deck(Path(netlist).resolve(), ports))
        self.process = subprocess.Popen(
            [ngspice, "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
            env={**os.environ, "HOME": str(self.folder)})
        self.command([f"source {deck.name}"])

    def _deck(self, netlist, ports):
        lines = [f"* nipipe char {self.cell} {self.corner.name}"]
        lines += model_lines(self.corner.process)
        lines.append(f'.include "{netlist}"')
        around = self.around
        if around:
            lines += [f'.include "{Path(path).resolve()}"' for path in around.netlists
                      if Path(path).resolve() != netlist]
        lines.append(f".param vdd={self.corner.vdd}")
        for pin in self.inputs:
            name = pin.lower()
            self.params[f"{name}_v0"] = 0
            for number, slot in enumerate(SLOT_NAMES[:self.slots], start=1):
                self.params.update({f"{name}_t{slot}": number * 1e-6, f"{name}_r{slot}": 1e-11,
                                    f"{name}_v{slot}": 0})
            node = around.sources.get(pin, name) if around else name
            lines.append(f"v_{name} {node} 0 PWL({self._points(pin)})")
            self.live[f"v_{name}"] = self._points(pin)
        lines.append("vdd vdd 0 {vdd}")
        nodes = [SUPPLIES.get(port, port.lower()) for port in ports]
        lines.append(f"xdut {' '.join(nodes)} {self.cell}")
        saved = ["i(vdd)"] + [f"i(v_{pin.lower()})" for pin in self.inputs]
        if around:
            lines += around.lines
            for name, value in around.loads.items():
                lines.append(f"{name} {around.nodes[name]} 0 {value:.9g}")
                self.live[name] = f"{value:.9g}"
            saved += around.saved
        for pin in self.outputs:
            name = pin.lower()
            self.params.update({f"{name}_cl": 1e-15, f"{name}_ic": 0})
            self.deck_params.add(f"{name}_ic")
            lines.append(f".param {name}_ic=0")
            lines.append(f"c_{name} {name} 0 1e-15")
            self.live[f"c_{name}"] = "1e-15"
            lines.append(f".ic v({name})={{{name}_ic}}")
            saved.append(f"v({name})")
            # a stored output, which the operating point must find at its held level
            if self.output_guess:
                lines.append(f".nodeset v({name})={{{name}_ic}}")
        # a starting guess for the operating point of a node that can hold either level
        for node in self.internal:
            name = node.lower()
            self.params[f"{name}_guess"] = 0
            self.deck_params.add(f"{name}_guess")
            lines.append(f".param {name}_guess=0")
            lines.append(f".nodeset v(xdut.{name})={{{name}_guess}}")
            saved.append(f"v(xdut.{name})")
            # a node that may float in a held state starts each transient at its level
            if self.hold_internal:
                lines.append(f".ic v(xdut.{name})={{{name}_guess}}")
        # only the vectors that the measures read are kept
        lines.append(".save " + " ".join(saved))
        lines.append(f".temp {self.corner.temp}")
        lines.append(OPTIONS)
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def _points(self, pin):
        """Time and level pairs of the PWL source of pin, from its parameters."""
        name = pin.lower()
        values = self.params
        points = [0.0, values[f"{name}_v0"]]
        previous = values[f"{name}_v0"]
        for slot in SLOT_NAMES[:self.slots]:
            start = values[f"{name}_t{slot}"]
            level = values[f"{name}_v{slot}"]
            points += [start, previous, start + values[f"{name}_r{slot}"], level]
            previous = level
        return " ".join(f"{value:.12g}" for value in points)

    # -----------------------------------------------------------------------
    # Pipe
    # -----------------------------------------------------------------------
    def command(self, lines):
        text = "\n".join(lines + [f"echo {DONE}"]) + "\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise CharError(f"ngspice stopped: {error}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharError("ngspice stopped: " + " | ".join(output[-5:]).strip())
            if line.strip() == DONE:
                return output
            output.append(line.rstrip("\n"))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    # -----------------------------------------------------------------------
    # Operating point
    # -----------------------------------------------------------------------
    def operating_point(self, params, vector):
        """Value of a vector at the DC operating point, or a dict of values for a
        list of vectors; None where ngspice printed none."""
        vectors = [vector] if isinstance(vector, str) else list(vector)
        lines = self._alter(params)
        lines.append("op")
        lines += [f"echo @@value{number} $&{name}" for number, name in enumerate(vectors)]
        lines.append("destroy all")
        output = self.command(lines)
        for line in output:
            if any(word in line for word in ABORTED):
                raise CharError(f"{self.cell} {self.corner.name}: ngspice: {line.strip()}")
        values = {name: None for name in vectors}
        for line in output:
            found = NUMBER.match(line.strip())
            if found and found.group(1).startswith("value"):
                number = found.group(1)[5:]
                if number.isdigit() and int(number) < len(vectors):
                    values[vectors[int(number)]] = _number(found.group(2))
        return values[vector] if isinstance(vector, str) else values

    def _alter(self, params):
        """Commands that bring the deck to params: alterparam and reset where a
        start level changes, then alter for every source or load that differs
        from what the simulator holds, since a reset reloads the deck's own."""
        lines = []
        for key, value in params.items():
            if key not in self.params:
                raise CharError(f"unknown parameter {key}")
            if self.params[key] != value:
                self.params[key] = value
                if key in self.deck_params:
                    lines.append(f"alterparam {key}={value:.9g}")
        if lines:
            lines.append("reset")
            self.live = {}
        for pin in self.inputs:
            source = f"v_{pin.lower()}"
            points = self._points(pin)
            if self.live.get(source) != points:
                lines.append(f"alter @{source}[pwl] = [ {points} ]")
                self.live[source] = points
        loads = [(f"c_{pin.lower()}", self.params[f"{pin.lower()}_cl"]) for pin in self.outputs]
        if self.around:
            loads += [(name, self.params[name]) for name in self.around.loads]
        for load, value in loads:
            value = f"{value:.9g}"
            if self.live.get(load) != value:
                lines.append(f"alter {load} = {value}")
                self.live[load] = value
        return lines

    # -----------------------------------------------------------------------
    # One transient
    # -----------------------------------------------------------------------
    def transient(self, params, stop, measures, step=None):
        """Sets the parameters, runs one transient to `stop` and returns each
        measure by name, None where it found nothing. A measure may name an
        earlier one of the same run as <name>, for a window that opens at it.
        The step is the largest that ngspice may take, by default MAX_STEP or a
        share of a long window."""
        self._serial += 1
        lines = self._alter(params)
        step = step or max(MAX_STEP, stop / WINDOW_STEPS)
        # run a step past stop, so no measure or source corner sits on the last point
        lines.append(f"tran {step:.3g} {stop + step:.6g}")
        names = {}
        for name, text in measures.items():
            variable = f"m{self._serial}_{name}".lower()
            for earlier, known in names.items():
                text = text.replace(f"<{known}>", earlier)
            if "<" in text:
                raise CharError(f"measure {name} names no earlier measure: {text}")
            names[variable] = name
            lines.append(f"meas tran {variable} {text}")
        for variable in names:
            lines.append(f"echo @@{variable} $&{variable}")
        lines.append("destroy all")
        output = self.command(lines)
        self.transients += 1
        for line in output:
            if any(word in line for word in ABORTED):
                raise CharError(f"{self.cell} {self.corner.name}: ngspice: {line.strip()}")
        values = {name: None for name in measures}
        for line in output:
            found = NUMBER.match(line.strip())
            if found and found.group(1) in names:
                value = _number(found.group(2))
                if value is not None and math.isfinite(value):
                    values[names[found.group(1)]] = value
        return values
