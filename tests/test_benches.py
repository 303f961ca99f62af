# ---------------------------------------------------------------------------
# test_benches.py  The figure arithmetic of the own bench decks
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

from nipipe import template

BENCHES = template.ROOT / "benches"


def _lets(deck):
    text = (BENCHES / deck).read_text()
    return [line for line in text.splitlines() if line.startswith("let ")]


def _figures(tmp_path, measured, lets, names):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = [f"let {name} = {value}" for name, value in measured.items()] + lets
    deck = tmp_path / "arith.sp"
    deck.write_text("* figure arithmetic\nR1 a 0 1\n.control\n" + "\n".join(lines)
                    + "\nprint " + " ".join(names) + "\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)", out, re.M)}


# ---------------------------------------------------------------------------
# Slow-clock bench of npp_tspcdff_1
# ---------------------------------------------------------------------------
SLOWCLOCK = "slowclock_npp_tspcdff_1.sp"


def _slowclock_measures():
    text = (BENCHES / SLOWCLOCK).read_text()
    return re.findall(r"^meas tran ((?:lo|hi)\d+)\s", text, re.M)


def _stored(wrong=()):
    """Measured Q levels with every value stored, except the cycles named in wrong."""
    measured = dict(supply=1.8)
    for name in _slowclock_measures():
        low = name.startswith("lo")
        measured[name] = 1.79 if low != (name in wrong) else 0.01
    return measured


def _errors(tmp_path, measured):
    figures = _figures(tmp_path, measured, _lets(SLOWCLOCK), ["errors"])
    return figures.get("errors")


def test_slowclock_reads_both_values_over_the_sequence():
    names = _slowclock_measures()
    assert len(names) == 32
    assert {name[:2] for name in names[:4]} == {"lo", "hi"}
    assert {name[:2] for name in names[-4:]} == {"lo", "hi"}


def test_slowclock_counts_nothing_when_every_value_is_stored(tmp_path):
    assert _errors(tmp_path, _stored()) == 0


def _first_and_last(prefix):
    names = [name for name in _slowclock_measures() if name.startswith(prefix)]
    return names[0], names[-1]


@pytest.mark.parametrize("early, late", [("lo", "hi"), ("hi", "lo")])
def test_slowclock_counts_a_lost_value_early_and_late_in_either_order(tmp_path, early, late):
    first, last = _first_and_last(early)[0], _first_and_last(late)[1]
    assert _errors(tmp_path, _stored([first])) == 1
    assert _errors(tmp_path, _stored([last])) == 1
    assert _errors(tmp_path, _stored([first, last])) == 2


@pytest.mark.parametrize("prefix, level, wrong", [
    ("lo", 0.899, 1),       # a 1 just below half the supply
    ("lo", 0.901, 0),       # a 1 just above
    ("hi", 0.901, 1),       # a 0 just above half the supply
    ("hi", 0.899, 0),       # a 0 just below
])
def test_slowclock_threshold_is_half_the_supply(tmp_path, prefix, level, wrong):
    measured = _stored()
    measured[_first_and_last(prefix)[0]] = level
    assert _errors(tmp_path, measured) == wrong


@pytest.mark.parametrize("prefix", ["lo", "hi"])
def test_slowclock_missing_measure_prints_no_figure(tmp_path, prefix):
    measured = _stored()
    del measured[_first_and_last(prefix)[1]]
    assert _errors(tmp_path, measured) is None


def test_slowclock_missing_supply_prints_no_figure(tmp_path):
    measured = _stored()
    del measured["supply"]
    assert _errors(tmp_path, measured) is None


# ---------------------------------------------------------------------------
# Slow-clock bench: times follow slew and period
# ---------------------------------------------------------------------------
def _netlist_lines():
    """The deck's parameters, .csparam lines and sources, continuation lines joined."""
    text = (BENCHES / SLOWCLOCK).read_text().replace("\n+", " ")
    keep = (".param", ".csparam", "VCLK", "VD ", "VDD")
    return [line for line in text.splitlines() if line.startswith(keep)]


def _guard_lines():
    lines = (BENCHES / SLOWCLOCK).read_text().splitlines()
    start = lines.index("if valid")
    return lines[start:lines.index("end", start) + 1]


def _run(tmp_path, body, control, params):
    deck = tmp_path / "slowclock.sp"
    deck.write_text("* slow-clock sources\n" + "\n".join(body)
                    + "\nRCLK clk 0 1k\nRD d 0 1k\n.param vdd=1.8\n"
                    + "".join(f".param {name}={value}\n" for name, value in params.items())
                    + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    return out, {m.group(1): float(m.group(2))
                 for m in re.finditer(r"^(\w+)\s+= +([-+0-9.eE]+)", out, re.M)}


@pytest.mark.parametrize("slew, period", [(0.6e-9, 10e-9), (4.5e-9, 50e-9)])
def test_slowclock_sources_and_windows_follow_slew_and_period(tmp_path, slew, period):
    ramp = slew / 0.6
    t0 = 2e-9 + ramp / 2
    control = [
        "tran 5p $&stop",
        "meas tran edge0 WHEN v(clk)=0.9 RISE=1",
        "meas tran edge1 WHEN v(clk)=0.9 RISE=2",
        "meas tran fall0 WHEN v(clk)=0.9 FALL=1",
        "meas tran rise TRIG v(clk) VAL=0.36 RISE=1 TARG v(clk) VAL=1.44 RISE=1",
        "meas tran change WHEN v(d)=0.9 RISE=1",
        "print from0 to0 from31 to31 stop",
    ]
    out, figures = _run(tmp_path, _netlist_lines(), control, {"slew": slew, "period": period})
    assert "Error" not in out
    # the first D change is bit 2, a rise, in the high phase after edge 1
    expected = dict(edge0=t0, edge1=t0 + period, fall0=t0 + period / 2, rise=slew,
                    change=t0 + period + period / 4,
                    from0=t0 + ramp / 2 + 1e-9, to0=t0 + period - ramp / 2,
                    from31=t0 + 31 * period + ramp / 2 + 1e-9, to31=t0 + 32 * period - ramp / 2,
                    stop=t0 + 32 * period)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-12), name


@pytest.mark.parametrize("slew, period, shown", [
    ("2.99n", "10n", True),         # ramp just under half the period
    ("3.01n", "10n", False),        # just over
    ("0.29n", "1.5n", True),        # window of 1 ns after the ramp still open
    ("0.31n", "1.5n", False),       # closed, though the ramp is under half the period
    ("1p", "10n", True),
    ("0", "10n", False),            # a zero slew
    ("period=50n", "10n", False),   # garbled, which ngspice reads as zero
])
def test_slowclock_prints_no_figure_outside_its_clock_range(tmp_path, slew, period, shown):
    body = [line for line in _netlist_lines() if line.startswith((".param", ".csparam"))]
    out, figures = _run(tmp_path, body, ["let errors = 0", *_guard_lines()],
                        {"slew": slew, "period": period})
    assert ("errors" in figures) == shown
    assert ("no figure" in out) != shown
