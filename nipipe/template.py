# ---------------------------------------------------------------------------
# template.py  Reader of the template rule table
# ---------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template" / "npp.toml"

GRID = 0.005

# ---------------------------------------------------------------------------
# Schema: section, key, kind
# ---------------------------------------------------------------------------
SCHEMA = {
    "site": {"name": "str", "width": "len", "height": "len"},
    "tracks": {"met1_first": "len", "met1_pitch": "len", "signal_first": "int",
               "signal_last": "int", "li1_first": "len", "li1_pitch": "len"},
    "rails": {"met1_width": "len", "li1_width": "len"},
    "bands": {"nwell": "range", "nsdm": "range", "psdm": "range", "lvtn": "range",
              "hvtp": "range", "ndiff": "range", "pdiff": "range", "npc": "range"},
    "bands.tap": {"sites": "int", "nsdm": "ranges", "psdm": "ranges", "ptap": "range", "ntap": "range"},
    "edges": {"gate_clear": "len", "vt_inset": "len", "diff_clear": "len"},
    "rules": {"device_w_min": "len", "device_l_min": "len", "poly_width": "len",
              "poly_space": "len", "poly_endcap": "len", "diff_past_gate": "len",
              "diff_space": "len", "licon": "len", "licon_space": "len",
              "licon_gate": "len", "licon_diff_enc": "pair", "licon_poly_enc": "pair",
              "licon_li1_enc": "pair", "npc_enc": "len", "npc_gate_space": "len",
              "li1_width": "len", "li1_space": "len", "li1_area": "num",
              "mcon": "len", "mcon_space": "len", "mcon_met1_enc": "pair",
              "met1_width": "len", "met1_space": "len", "met1_area": "num",
              "implant_width": "len", "implant_diff_enc": "len", "vt_gate_enc": "len",
              "vt_space": "len", "nwell_diff_enc": "len", "nwell_ndiff_space": "len",
              "tap_enc": "len", "tap_reach": "len", "gate_pitch": "len",
              "vt_gate_gap": "len", "poly_diff_space": "len", "licon_pdiff_space": "len"},
}


class TemplateError(ValueError):
    pass


def _on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9


def _length(where, value, signed=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{where}: expected a length in um, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or (value < 0 and not signed):
        raise TemplateError(f"{where}: {value} is not a usable length")
    if not _on_grid(value):
        raise TemplateError(f"{where}: {value} is off the {GRID} um grid")
    return value


def _convert(where, kind, value):
    if kind == "str":
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{where}: expected a name, got {value!r}")
        return value
    if kind == "int":
        if isinstance(value, bool) or not isinstance(value, int):
            raise TemplateError(f"{where}: expected an integer, got {value!r}")
        return value
    if kind == "num":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise TemplateError(f"{where}: expected a positive number, got {value!r}")
        return float(value)
    if kind == "len":
        return _length(where, value)
    if kind in ("range", "pair"):
        if not isinstance(value, list) or len(value) != 2:
            raise TemplateError(f"{where}: expected two values, got {value!r}")
        low, high = (_length(where, v, signed=(kind == "range")) for v in value)
        if kind == "range" and low >= high:
            raise TemplateError(f"{where}: range {value!r} is empty")
        return (low, high)
    if kind == "ranges":
        if not isinstance(value, list) or not value:
            raise TemplateError(f"{where}: expected a list of ranges, got {value!r}")
        return tuple(_convert(where, "range", v) for v in value)
    raise TemplateError(f"{where}: unknown kind {kind}")


def _section(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise TemplateError(f"missing section [{dotted}]")
        node = node[part]
    return node


# ---------------------------------------------------------------------------
# Consistency of the table with its own rules
# ---------------------------------------------------------------------------
def _check(t):
    r, b, s, e, tr = t.rules, t.bands, t.site, t.edges, t.tracks
    problems = []

    def need(ok, text):
        if not ok:
            problems.append(text)

    eps = 1e-9
    rows = round(s.height / tr.met1_pitch)
    need(abs(rows * tr.met1_pitch - s.height) < eps,
         f"site.height {s.height} is not a whole number of met1 tracks of {tr.met1_pitch}")
    need(abs(tr.met1_first * 2 - tr.met1_pitch) < eps,
         "tracks.met1_first must be half a met1 pitch, so the rail tracks sit on the edges")
    need(abs(tr.li1_first * 2 - tr.li1_pitch) < eps and abs(tr.li1_pitch - s.width) < eps,
         "li1 tracks must be centred in each site")
    need(1 <= tr.signal_first <= tr.signal_last <= rows - 2,
         f"signal tracks {tr.signal_first}..{tr.signal_last} do not fit {rows} tracks")
    need(t.rails.met1_width >= r.mcon + 2 * r.mcon_met1_enc[1],
         f"rails.met1_width {t.rails.met1_width} cannot enclose an mcon")
    need(t.rails.li1_width >= r.li1_width, f"rails.li1_width {t.rails.li1_width} below li1_width {r.li1_width}")

    # mirrored pieces either merge across the rail line or keep the layer spacing
    for name, low_ok, high_ok in (("lvtn", True, True), ("hvtp", True, True)):
        low, high = getattr(b, name)
        need(low >= r.vt_space / 2 - eps or low <= 0,
             f"bands.{name} starts {low} from the VGND line: mirrored copies would be closer than {r.vt_space}")
        need(s.height - high >= r.vt_space / 2 - eps or high >= s.height,
             f"bands.{name} ends {s.height - high:.3f} below the VPWR line: mirrored copies would be closer than {r.vt_space}")
        need(high - low >= r.implant_width, f"bands.{name} is narrower than {r.implant_width}")
    need(b.hvtp[0] - b.lvtn[1] >= r.vt_space - eps,
         f"bands.lvtn and bands.hvtp are {b.hvtp[0] - b.lvtn[1]:.3f} apart, below {r.vt_space}")
    need(b.lvtn[1] <= b.nwell[0] + eps, "bands.lvtn reaches into the nwell")

    need(b.ndiff[0] - b.lvtn[0] >= r.vt_gate_enc - eps and b.lvtn[1] - b.ndiff[1] >= r.vt_gate_enc - eps,
         f"bands.lvtn does not enclose bands.ndiff by {r.vt_gate_enc}")
    need(b.pdiff[0] - b.hvtp[0] >= r.vt_gate_enc - eps and b.hvtp[1] - b.pdiff[1] >= r.vt_gate_enc - eps,
         f"bands.hvtp does not enclose bands.pdiff by {r.vt_gate_enc}")
    need(b.pdiff[0] - b.nwell[0] >= r.nwell_diff_enc - eps,
         f"bands.nwell encloses bands.pdiff by {b.pdiff[0] - b.nwell[0]:.3f}, below {r.nwell_diff_enc}")
    need(b.nwell[0] - b.ndiff[1] >= r.nwell_ndiff_space - eps,
         f"bands.ndiff is {b.nwell[0] - b.ndiff[1]:.3f} from the nwell, below {r.nwell_ndiff_space}")
    need(b.ndiff[0] - b.nsdm[0] >= r.implant_diff_enc - eps and b.nsdm[1] - b.ndiff[1] >= r.implant_diff_enc - eps,
         f"bands.nsdm does not enclose bands.ndiff by {r.implant_diff_enc}")
    need(b.pdiff[0] - b.psdm[0] >= r.implant_diff_enc - eps and b.psdm[1] - b.pdiff[1] >= r.implant_diff_enc - eps,
         f"bands.psdm does not enclose bands.pdiff by {r.implant_diff_enc}")
    need(b.nsdm[1] <= b.psdm[0] + eps, "bands.nsdm and bands.psdm overlap")
    need(b.npc[0] - b.ndiff[1] >= r.npc_gate_space - eps and b.pdiff[0] - b.npc[1] >= r.npc_gate_space - eps,
         f"bands.npc is closer than {r.npc_gate_space} to a diffusion band")
    need(b.npc[1] - b.npc[0] >= r.licon + 2 * r.npc_enc, "bands.npc cannot enclose a poly licon")
    need(b.ndiff[1] - b.ndiff[0] >= r.device_w_min and b.pdiff[1] - b.pdiff[0] >= r.device_w_min,
         "a diffusion band is narrower than the smallest device")
    need(abs((b.nwell[1] - s.height) - (0 - b.nsdm[0])) < eps,
         "bands.nwell and bands.nsdm must reach equally far past the rail lines")

    need(e.vt_inset >= r.vt_space - eps,
         f"edges.vt_inset {e.vt_inset} is below the Vt spacing {r.vt_space}: a piece that reaches "
         "the edge beside one that stops short would be too close")
    need(e.gate_clear >= r.vt_gate_enc - eps,
         f"edges.gate_clear {e.gate_clear} is below the Vt enclosure {r.vt_gate_enc}")
    need(e.diff_clear * 2 >= r.diff_space - eps,
         f"edges.diff_clear {e.diff_clear} is below half the diffusion spacing {r.diff_space}")

    need(r.gate_pitch >= r.poly_width + r.licon + 2 * r.licon_gate - eps,
         f"rules.gate_pitch {r.gate_pitch} leaves no room for a contact between gates")

    tap = b.tap
    for low, high in tap.nsdm + tap.psdm:
        need(high - low >= r.implant_width - eps, f"a tap implant piece {low}..{high} is narrower than {r.implant_width}")
    need(tap.ntap[0] >= b.nwell[0] + r.nwell_diff_enc - eps, "bands.tap.ntap is not enclosed by the nwell")

    if problems:
        raise TemplateError("template: " + "; ".join(problems))


def _namespace(value):
    if isinstance(value, dict):
        return SimpleNamespace(**{k: _namespace(v) for k, v in value.items()})
    return value


def load(path=None):
    path = Path(path) if path else DEFAULT
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"template: cannot read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template: {path} is not valid TOML: {error}") from None

    try:
        table = _read(data)
    except TemplateError as error:
        raise TemplateError(f"template {path}: {str(error).removeprefix('template: ')}") from None
    table.path = path
    return table


def _read(data):
    out = {}
    for dotted, keys in SCHEMA.items():
        section = _section(data, dotted)
        values = {}
        for key, kind in keys.items():
            if key not in section:
                raise TemplateError(f"template: missing key {dotted}.{key}")
            values[key] = _convert(f"{dotted}.{key}", kind, section[key])
        extra = sorted(k for k in section if k not in keys and not isinstance(section[k], dict))
        if extra:
            raise TemplateError(f"template: unknown key {dotted}.{extra[0]}")
        node = out
        parts = dotted.split(".")
        for part in parts[:-1]:
            node = node.setdefault(part, {})
        node.setdefault(parts[-1], {}).update(values)

    table = _namespace(out)
    _check(table)
    return table


# ---------------------------------------------------------------------------
# Derived grid helpers
# ---------------------------------------------------------------------------
def met1_track(t, k):
    return round(t.tracks.met1_first + t.tracks.met1_pitch * k, 6)


def li1_track(t, i):
    return round(t.tracks.li1_first + t.tracks.li1_pitch * i, 6)


def signal_tracks(t):
    return [met1_track(t, k) for k in range(t.tracks.signal_first, t.tracks.signal_last + 1)]
