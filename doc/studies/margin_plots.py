# ---------------------------------------------------------------------------
# margin_plots.py  Waveforms of the npp_dor4_1 hold and keeper benches
# ---------------------------------------------------------------------------
# Reruns the decks that signoff sim leaves, with their probes written out, and
# draws doc/pictures/hold_npp_dor4_1.png and keeper_npp_dor4_1.png.
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

STUDIES = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDIES))

from keeper_cost import ABORTED, ROOT, StudyError, commit, heading, measured  # noqa: E402

CONFIG = "signoff/npp.toml"
CELL = "npp_dor4_1"
CORNER = "ss_075C_1v80"
TEMP = 75
OUT = ROOT / "build" / "plots"
PICTURES = ROOT / "doc" / "pictures"
GENERATOR = "doc/studies/margin_plots.py"

# picture size, 800 by 500 pixels
SIZE_IN = (8, 5)
DPI = 100
COLOURS = 48

# the failing keeper level lies this far above the level that the search found
ABOVE_V = 0.05


# ---------------------------------------------------------------------------
# signoff sim and its run folder
# ---------------------------------------------------------------------------
def signoff_sim(bench):
    out = OUT / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out",
               str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}.log").write_text(done.stdout + done.stderr)

    # exit 1 also means a missed row, which the picture still shows
    if done.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited {done.returncode}: {done.stdout[-500:]}"
                         f"{done.stderr[-500:]}")
    printed = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {CORNER}")]
    if not printed or any("ngspice" in line or "=" not in line for line in printed):
        raise StudyError(f"{bench}: no figures from signoff sim: {printed or done.stdout[-500:]}")

    # the run at the corner's own temperature
    runs = [deck.parent for deck in sorted((out / "spec" / bench).glob(f"{CORNER}*/run.sp"))
            if re.search(rf"^\.temp\s+{TEMP}\s*$", deck.read_text(), re.M)]
    if len(runs) != 1:
        raise StudyError(f"{bench}: {len(runs)} runs at {TEMP} C under {out}")
    if not (out / "spice" / ".spiceinit").is_file():
        raise StudyError(f"{bench}: no {out}/spice/.spiceinit")
    return runs[0], out / "spice"


def control_block(deck):
    if deck.count("\n.control\n") != 1 or deck.count("\n.endc\n") != 1:
        raise StudyError("the deck has not exactly one control block")
    start, end = deck.index("\n.control\n"), deck.index("\n.endc\n") + len("\n.endc")
    return start, end


def rerun(folder, spiceinit, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                          text=True, env={**os.environ, "HOME": str(spiceinit)})
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines() if any(word in line for word in ABORTED)]
    if done.returncode != 0 or bad:
        raise StudyError(f"ngspice failed on {folder}/{name}.sp: {' | '.join(bad[:3])}")
    return done.stdout


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not found:
        raise StudyError(f"{text} is no SPICE number")
    return float(found.group(1)) * scale.get(found.group(2), 1)


def waves(path, names):
    """Columns of a wrdata file by probe name, time in ns."""
    if not path.is_file():
        raise StudyError(f"no {path}")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if header[1:] != names or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise StudyError(f"{path}: columns {header}, not time and {names}")
    columns = {name: data[:, number + 1] for number, name in enumerate(names)}
    columns["time"] = data[:, 0] * 1e9
    return columns


# ---------------------------------------------------------------------------
# Hold bench
# ---------------------------------------------------------------------------
HOLD_PROBES = ["v(clk)", "v(a1)", "v(xbig.x)", "v(xmin.x)", "v(ybig)", "v(ymin)"]


def hold_waves(folder, spiceinit):
    deck = (folder / "run.sp").read_text()
    start, end = control_block(deck)
    control = deck[start:end].splitlines()
    runs = [number for number, line in enumerate(control) if line.split()[:1] == ["tran"]]
    if len(runs) != 1:
        raise StudyError(f"{folder}/run.sp: {len(runs)} tran lines")
    held = {}
    for name in ("high", "low"):
        window = re.search(rf"^meas tran big_{name}_max MAX v\(ybig\) from=(\S+) to=(\S+)$",
                           deck[start:end], re.M)
        if window is None:
            raise StudyError(f"{folder}/run.sp: no big_{name}_max window")
        held[name] = tuple(spice_number(text) * 1e9 for text in window.groups())
    load = re.findall(r"^\.param load\s*=\s*(\S+)$", deck, re.M)
    if len(load) != 1:
        raise StudyError(f"{folder}/run.sp: {len(load)} load parameters")
    held["load_ff"] = spice_number(load[0]) * 1e15
    control[runs[0] + 1:runs[0] + 1] = ["set wr_singlescale", "set wr_vecnames",
                                        "wrdata hold_waves.txt " + " ".join(HOLD_PROBES)]
    output = rerun(folder, spiceinit, "hold_waves", deck[:start] + "\n".join(control) + deck[end:])

    # the copy must print what the run printed
    original = (folder / "run.log").read_text()
    figures = {}
    for name in ("droop_pct", "toward_pct"):
        figures[name] = measured(original, name)
        if measured(output, name) != figures[name]:
            raise StudyError(f"the copy gives {name} = {measured(output, name)}, "
                             f"signoff's run {figures[name]}")
    return waves(folder / "hold_waves.txt", HOLD_PROBES), figures, held


def hold_picture(columns, figures, held, revision, path):
    fig, axes = plt.subplots(3, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                             gridspec_kw={"height_ratios": [1, 1.2, 1.8]})
    time = columns["time"]
    axes[0].plot(time, columns["v(clk)"], color="black", lw=1, label="CLK")
    axes[0].plot(time, columns["v(a1)"], color="tab:gray", lw=1, ls="--", label="A1")
    axes[1].plot(time, columns["v(xbig.x)"], color="tab:blue", lw=1, label="X, XBIG")
    axes[1].plot(time, columns["v(xmin.x)"], color="tab:orange", lw=1, ls="--", label="X, XMIN")
    axes[2].plot(time, columns["v(ybig)"], color="tab:blue", lw=1.2, label=f"Y, XBIG ({held['load_ff']:g} fF)")
    axes[2].plot(time, columns["v(ymin)"], color="tab:orange", lw=1.2,
                 label="Y, XMIN (one minimum inverter)")
    for name in ("high", "low"):
        low, high = held[name]
        axes[2].axvspan(low, high, color="tab:green", alpha=0.08, lw=0)
        axes[2].text((low + high) / 2, 0.9, f"Y held {name}", ha="center", fontsize=8)
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="center left", fontsize=7, framealpha=0.9)
    axes[1].legend(loc="center left", fontsize=7, framealpha=0.9)
    axes[2].legend(loc="center", bbox_to_anchor=(0.66, 0.5), fontsize=7, framealpha=0.9)
    axes[2].set_xlabel("time (ns)")
    axes[2].set_xlim(time[0], time[-1])
    axes[0].set_title(f"hold_{CELL}, {CORNER}, {TEMP} C, extracted netlist: droop_pct "
                      f"{figures['droop_pct']:.2f}, toward_pct {figures['toward_pct']:.2f}",
                      fontsize=10)
    save(fig, path, revision)


# ---------------------------------------------------------------------------
# Keeper bench, with single runs at fixed levels in place of the search
# ---------------------------------------------------------------------------
KEEPER_PROBES = ["v(vdd)", "v(clk)", "v(xhi.x)", "v(yhi)", "v(xlo.x)", "v(ylo)"]


def keeper_waves(folder, spiceinit):
    deck = (folder / "run.sp").read_text()
    start, end = control_block(deck)
    control = deck[start:end]
    runs = re.findall(r"^tran\s.*$", control, re.M)
    window = re.search(r"^meas tran hi_x MIN v\(xhi\.x\) from=(\S+) to=(\S+)$", control, re.M)
    if len(runs) != 1 or window is None:
        raise StudyError(f"{folder}/run.sp: the search has changed, no single tran and hi_x")
    window = tuple(spice_number(text) * 1e9 for text in window.groups())

    found = measured((folder / "run.log").read_text(), "noise_v")
    levels = {"found": found, "above": found + ABOVE_V}
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, level in levels.items():
        lines += [f"alterparam noise = {level:.6f}", "reset", runs[0],
                  f"wrdata keeper_{name}.txt " + " ".join(KEEPER_PROBES)]
    lines.append(".endc")
    rerun(folder, spiceinit, "keeper_waves", deck[:start] + "\n".join(lines) + deck[end:])
    columns = {name: waves(folder / f"keeper_{name}.txt", KEEPER_PROBES) for name in levels}

    # X of both copies within 10% at the found level, and out of it above
    lowest = {}
    for name, wave in columns.items():
        supply = wave["v(vdd)"][wave["time"] <= 1].mean()
        inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
        for copy in ("hi", "lo"):
            lowest[name, copy] = wave[f"v(x{copy}.x)"][inside].min() / supply
    found_low = min(lowest["found", copy] for copy in ("hi", "lo"))
    above_low = min(lowest["above", copy] for copy in ("hi", "lo"))
    if found_low <= 0.9 or above_low >= 0.9:
        raise StudyError(f"X falls to {100 * found_low:.1f}% at {found:.4f} V and "
                         f"{100 * above_low:.1f}% at {levels['above']:.4f} V, "
                         "not inside and outside 90%")
    return columns, levels, window, lowest


def keeper_picture(columns, levels, window, lowest, revision, path):
    fig, axes = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    copies = [("hi", "XHI, evaluation after a held high Y"), ("lo", "XLO, evaluation after a held low Y")]
    styles = {"found": "-", "above": "--"}
    for axis, (copy, about) in zip(axes, copies):
        for name, wave in columns.items():
            shown = wave["time"] >= window[0] - 1
            time = wave["time"][shown]
            level = f"{levels[name]:.3f} V"
            if name == "found":
                axis.plot(time, wave["v(clk)"][shown], color="tab:gray", lw=0.8, label="CLK")
            axis.plot(time, wave[f"v(x{copy}.x)"][shown], color="tab:blue", ls=styles[name], lw=1.2,
                      label=f"X, inputs at {level} (lowest {100 * lowest[name, copy]:.1f}%)")
            axis.plot(time, wave[f"v(y{copy})"][shown], color="tab:orange", ls=styles[name], lw=1.2,
                      label=f"Y, inputs at {level}")
        supply = columns["found"]["v(vdd)"][0]
        axis.axhline(0.9 * supply, color="tab:red", lw=0.8, ls=":", label="90% of the supply")
        axis.set_title(about, fontsize=9)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(loc="center right", bbox_to_anchor=(1, 0.42), ncol=2, fontsize=7,
                    framealpha=0.9)
    axes[1].set_xlabel("time (ns)")
    axes[1].set_xlim(window[0] - 1, window[1])
    fig.suptitle(f"keeper_{CELL}, {CORNER}, {TEMP} C, extracted netlist, noise_v found "
                 f"{levels['found']:.3f} V", fontsize=10)
    save(fig, path, revision)


# ---------------------------------------------------------------------------
# Pictures
# ---------------------------------------------------------------------------
def save(fig, path, revision):
    fig.text(0.99, 0.005, f"{GENERATOR}, commit {revision}", ha="right", va="bottom", fontsize=6,
             color="tab:gray")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)

    # a palette image, because line plots need few colours and the file stays small
    picture = Image.open(path).convert("RGB").quantize(colors=COLOURS)
    info = PngInfo()
    info.add_text("Software", f"{GENERATOR} (make margin-plots)")
    info.add_text("Source", f"commit {revision}")
    picture.save(path, optimize=True, pnginfo=info)


def main():
    heading(f"Waveforms of hold_{CELL} and keeper_{CELL}", [CORNER])
    if not (ROOT / "build" / "gds" / f"{CELL}.gds").is_file():
        raise StudyError(f"no build/gds/{CELL}.gds; run make cells first")
    OUT.mkdir(parents=True, exist_ok=True)
    PICTURES.mkdir(exist_ok=True)
    revision = commit()

    folder, spiceinit = signoff_sim(f"hold_{CELL}")
    columns, figures, held = hold_waves(folder, spiceinit)
    hold_picture(columns, figures, held, revision, PICTURES / f"hold_{CELL}.png")
    print(f"hold_{CELL}: droop_pct {figures['droop_pct']:.4g}, toward_pct "
          f"{figures['toward_pct']:.4g}, from {folder}")

    folder, spiceinit = signoff_sim(f"keeper_{CELL}")
    columns, levels, window, lowest = keeper_waves(folder, spiceinit)
    keeper_picture(columns, levels, window, lowest, revision, PICTURES / f"keeper_{CELL}.png")
    for name, level in levels.items():
        print(f"keeper_{CELL}: inputs at {level:.4f} V, lowest X "
              f"{100 * lowest[name, 'hi']:.2f}% (XHI) and {100 * lowest[name, 'lo']:.2f}% (XLO) "
              "of the supply")
    print(f"keeper_{CELL}: from {folder}")
    for name in (f"hold_{CELL}", f"keeper_{CELL}"):
        print(f"wrote doc/pictures/{name}.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"margin_plots: {error}", file=sys.stderr)
        sys.exit(1)
