# ---------------------------------------------------------------------------
# test_template.py  Tests of the rule table reader
# ---------------------------------------------------------------------------
import re
import tomllib

import pytest

from nipipe import template

SOURCE = template.DEFAULT
BASE = tomllib.loads(SOURCE.read_text())


# ---------------------------------------------------------------------------
# Text edits of a copy of the table
# ---------------------------------------------------------------------------
def section_body(text, section):
    header = re.search(rf"^\[{re.escape(section)}\][ \t]*$", text, re.M)
    assert header, f"no [{section}] in the table"
    following = re.compile(r"^\[", re.M).search(text, header.end())
    return header.start(), header.end(), following.start() if following else len(text)


def replace_line(text, section, key, line):
    _, start, end = section_body(text, section)
    pattern = re.compile(rf"^{re.escape(key)}[ \t]*=.*\n", re.M)
    body, count = pattern.subn(line, text[start:end], count=1)
    assert count == 1, f"no {section}.{key} in the table"
    return text[:start] + body + text[end:]


def toml(value):
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml(item) for item in value) + "]"
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, float):
        return repr(round(value, 6))
    if isinstance(value, str):
        return f'"{value}"'
    return str(value)


def write(tmp_path, text):
    path = tmp_path / "npp.toml"
    path.write_text(text)
    return path


def with_values(tmp_path, *changes):
    text = SOURCE.read_text()
    for dotted, value in changes:
        section, key = dotted.rsplit(".", 1)
        text = replace_line(text, section, key, f"{key} = {toml(value)}\n")
    return write(tmp_path, text)


def failure(path):
    with pytest.raises(template.TemplateError) as caught:
        template.load(path)
    return str(caught.value)


# ---------------------------------------------------------------------------
# The table as committed
# ---------------------------------------------------------------------------
def test_table_loads(tmp_path):
    table = template.load(SOURCE)
    assert table.site.height == BASE["site"]["height"]

    copy = template.load(write(tmp_path, SOURCE.read_text()))
    assert copy.bands.lvtn == table.bands.lvtn


def test_missing_file(tmp_path):
    path = tmp_path / "npp.toml"
    message = failure(path)
    assert str(path) in message and "cannot read" in message


# ---------------------------------------------------------------------------
# Missing keys and sections
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("dotted", ["rails.met1_width", "site.height", "bands.tap.ntap",
                                    "edges.vt_inset", "rules.vt_space"])
def test_missing_key(tmp_path, dotted):
    section, key = dotted.rsplit(".", 1)
    path = write(tmp_path, replace_line(SOURCE.read_text(), section, key, ""))
    assert dotted in failure(path)


@pytest.mark.parametrize("section", ["edges", "rails", "bands.tap"])
def test_missing_section(tmp_path, section):
    text = SOURCE.read_text()
    start, _, end = section_body(text, section)
    path = write(tmp_path, text[:start] + text[end:])
    assert f"[{section}]" in failure(path)


# ---------------------------------------------------------------------------
# Garbled values
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("dotted, value", [
    ("rails.met1_width", "wide"),
    ("rails.met1_width", True),
    ("rules.vt_space", -0.38),
    ("bands.lvtn", [0.19]),
    ("bands.lvtn", [1.39, 1.39]),
    ("bands.lvtn", [1.39, 0.19]),
    ("bands.tap.nsdm", [[-0.19, 0.19], [1.87]]),
    ("rules.licon_diff_enc", [0.04, 0.06, 0.08]),
    ("tracks.signal_first", 1.0),
])
def test_garbled_value(tmp_path, dotted, value):
    path = with_values(tmp_path, (dotted, value))
    assert dotted in failure(path)


def test_toml_that_does_not_parse(tmp_path):
    # a parse error names the file and the line, because no key can be trusted
    text = replace_line(SOURCE.read_text(), "rails", "met1_width", "met1_width = 0.48 0.5\n")
    line = text.splitlines().index("met1_width = 0.48 0.5") + 1
    message = failure(write(tmp_path, text))
    assert "not valid TOML" in message and f"line {line}" in message and str(tmp_path) in message


# ---------------------------------------------------------------------------
# Rule limits, each exactly at the limit and 0.005 um past it
# ---------------------------------------------------------------------------
bands, rules, site = BASE["bands"], BASE["rules"], BASE["site"]
pitch = BASE["tracks"]["met1_pitch"]


def vt_inset(step):
    return [("edges.vt_inset", rules["vt_space"] - step)]


def lvtn_top(step):
    top = bands["hvtp"][0] - rules["vt_space"] + step
    return [("bands.lvtn", [bands["lvtn"][0], top])]


def ndiff_bottom(step):
    bottom = bands["lvtn"][0] + rules["vt_gate_enc"] - step
    return [("bands.ndiff", [bottom, bands["ndiff"][1]])]


def off_grid(step):
    return [("rails.met1_width", BASE["rails"]["met1_width"] + (0.001 if step else 0.005))]


def site_height(step):
    # the nwell and psdm tops move with the height to keep them mirrored about the VPWR line
    grow = step if step else pitch
    return [("site.height", site["height"] + grow),
            ("bands.nwell", [bands["nwell"][0], bands["nwell"][1] + grow]),
            ("bands.psdm", [bands["psdm"][0], bands["psdm"][1] + grow])]


LIMITS = {
    "vt_inset":     (vt_inset, "edges.vt_inset"),
    "lvtn_top":     (lvtn_top, "bands.lvtn"),
    "ndiff_bottom": (ndiff_bottom, "bands.ndiff"),
    "off_grid":     (off_grid, "rails.met1_width"),
    "site_height":  (site_height, "site.height"),
}


@pytest.mark.parametrize("limit", LIMITS)
def test_past_limit_fails(tmp_path, limit):
    changes, key = LIMITS[limit]
    assert key in failure(with_values(tmp_path, *changes(0.005)))


@pytest.mark.parametrize("limit", LIMITS)
def test_at_limit_loads(tmp_path, limit):
    changes, _ = LIMITS[limit]
    table = template.load(with_values(tmp_path, *changes(0.0)))
    for dotted, value in changes(0.0):
        node = table
        for part in dotted.split("."):
            node = getattr(node, part)
        assert node == pytest.approx(value)
