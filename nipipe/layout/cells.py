# ---------------------------------------------------------------------------
# cells.py  The npp cells, drawn from the npp PCells
# ---------------------------------------------------------------------------
import math
from collections import namedtuple

from nipipe import template
from nipipe.layout import pcells
from nipipe.layout.builder import Builder
from nipipe.layout.tspc import tspcdff_1

Pin = namedtuple("Pin", "name direction use")

SUPPLY = [Pin("VGND", "inout", "ground"), Pin("VNB", "inout", "ground"),
          Pin("VPB", "inout", "power"), Pin("VPWR", "inout", "power")]


def _pins(before, after=()):
    return [*before, *SUPPLY, *after]


# ---------------------------------------------------------------------------
# Tap and fill
# ---------------------------------------------------------------------------
def tap_1(table=None):
    sites = pcells.rules(str(table) if table else None).bands.tap.sites
    b = Builder("npp_tap_1", sites, kind="tap", table=table)
    x = b.width / 2
    b.tap(x, "p")
    b.tap(x, "n")
    return b


def fill(sites):
    def draw(table=None):
        return Builder(f"npp_fill_{sites}", sites, kind="fill", table=table)
    return draw


# ---------------------------------------------------------------------------
# Static clock inverter, two fingers
# ---------------------------------------------------------------------------
def clkinv_2(table=None):
    b = Builder("npp_clkinv_2", 4, table=table)
    t, r = b.t, b.t.rules
    track = lambda i: template.li1_track(t, i)
    edge = t.edges.diff_clear + r.licon_diff_enc[0] + r.licon / 2
    contacts = [track(1), track(2), b.width - edge]
    wn, wp = 0.64, t.bands.pdiff[1] - t.bands.pdiff[0]

    gates = b.mos("n", "svt", wn, contacts)
    b.mos("p", "svt", wp, contacts)
    for x in gates:
        b.vline("poly", x, t.bands.ndiff[0] + wn, t.bands.pdiff[0])

    # input pad at the left edge, strapped to both gates
    level = template.met1_track(t, 5)
    pad_x = r.poly_space / 2 + r.licon_poly_enc[0] + r.licon / 2
    b.pad(pad_x, level, cover="y")
    b.hline("poly", level, pad_x, gates[-1] + r.poly_width / 2)
    pin_x1 = min(track(0) - r.mcon / 2, pad_x - r.licon / 2)
    pin_x2 = max(track(0) + r.mcon / 2, pad_x + r.licon / 2)
    low, high = template.met1_track(t, 2) - r.mcon / 2, template.met1_track(t, 9) + r.mcon / 2
    b.li1(pin_x1, low, pin_x2, high)
    b.port("A", pin_x1, low, pin_x2, high)

    # supplies
    for x in (contacts[0], contacts[2]):
        b.vline("li1", x, 0.0, t.bands.ndiff[0] + wn / 2)
        b.vline("li1", x, t.bands.pdiff[1] - wp / 2, b.height)

    # output
    y_low = t.bands.ndiff[0] + r.licon_diff_enc[1] - r.licon_li1_enc[1]
    y_high = t.bands.pdiff[1] - r.licon_diff_enc[1] + r.licon_li1_enc[1]
    b.vline("li1", contacts[1], y_low, y_high)
    b.port("Y", contacts[1] - r.li1_width / 2, y_low, contacts[1] + r.li1_width / 2, y_high)
    return b


# ---------------------------------------------------------------------------
# Dual-Vt domino gate with a clocked output stage and an X-driven keeper
# ---------------------------------------------------------------------------
LICONS = {"F": "high", "X": "high", "G": "low"}


def domino(name, nets, inputs, w_eval=0.74, w_pre=1.0, w_out_n=0.84, pull_down=2, fingers=2,
           feet=1, cap=(1.0, 0.42, 1.2), w_inv_n=0.74, vt_eval="lvt", vt_pre="hvt", vt_out="svt"):
    """nets: the evaluation strip's contact columns left to right, the inputs between
    F and the ground columns G, ending with the foot from F to X; inputs: the gate
    between each pair of columns, the foot last;
    w_out_n: W of each output pull-down stack; pull_down: how many stacks (1 or 2);
    fingers: output pull-up pfets across the p band (1 or 2, or 4 or 6 on two stacks
    with capacitors); feet: clocked foot nfets of W w_eval between X and F (1, or 2 or 3
    on two stacks); cap: W of the pfet and nfet capacitors on Y (0 for none) and their
    common L; w_inv_n: W of the keeper inverter nfet; vt_out: Vt of the four nfets of
    the two stacks (svt or lvt)."""
    if pull_down not in (1, 2) or fingers not in (1, 2, 4, 6) or feet not in (1, 2, 3):
        raise ValueError(f"{name}: pull_down takes 1 or 2, feet 1, 2 or 3 and fingers 1, 2, 4 "
                         f"or 6, not {pull_down}, {feet} and {fingers}")
    if vt_out not in ("svt", "lvt"):
        raise ValueError(f"{name}: vt_out takes svt or lvt, not {vt_out}")
    if pull_down == 1 and (fingers > 2 or feet > 1 or vt_out != "svt"):
        raise ValueError(f"{name}: four or six fingers, two or three feet and lvt output nfets "
                         f"take the two-stack stage")
    # the capacitor gate keeps the keeper inverter's VPWR column clear of the last finger
    if fingers > 2 and not (cap and (cap[0] or cap[1])):
        raise ValueError(f"{name}: four or six fingers need the capacitors on Y")
    # without capacitors the keeper inverter nfet shares the last VGND column, inside the Vt
    # gap from the stacks
    if vt_out != "svt" and not (cap and (cap[0] or cap[1])):
        raise ValueError(f"{name}: lvt output nfets need the capacitors on Y")
    # without capacitors the keeper inverter shares the output VGND column, where the gates
    # on both sides leave no room for a step in the n diffusion
    if not (cap and (cap[0] or cap[1])) and w_inv_n != w_out_n:
        raise ValueError(f"{name}: without capacitors w_inv_n must equal w_out_n, "
                         f"not {w_inv_n} and {w_out_n}")

    def draw(table=None):
        t = pcells.rules(str(table) if table else None)
        r = t.rules
        track = lambda i: template.li1_track(t, i)
        level = lambda k: template.met1_track(t, k)
        low_level, high_level = level(4), level(6)
        edge = t.edges.diff_clear + r.licon_diff_enc[0] + r.licon / 2

        # Contact columns: evaluation strip with the foot drain X, output stage, capacitors. A
        # second foot ends the strip with an F column under the CLK pin, a third with one
        # more X column after it.
        strip = nets + ["F", "X"][:feet - 1]
        xs = [edge] + [track(k) for k in range(1, len(strip))]
        g = xs[len(nets) - 1]
        clk_x = keep_x = g + t.site.width
        if pull_down == 1:
            out = [g + k * t.site.width for k in (2, 3, 4)]
            cap_gate, rail, x_pad2 = _cap_columns(t, out[2], cap)
        else:
            # The first VGND column keeps the li1 space from the CLK pin and the diffusion space
            # from the strip's last foot. Four fingers put a VPWR column ahead of it, whose
            # diffusion keeps the space from the precharge.
            reach = r.licon / 2 + r.licon_diff_enc[0]
            ahead = r.licon + 2 * r.licon_gate - r.poly_space
            first = clk_x + r.li1_width + r.li1_space
            if feet > 1:
                first = max(first, xs[-1] + 2 * reach + r.diff_space)
            if fingers == 4:
                first = max(first, clk_x + 2 * reach + r.diff_space + ahead)
            out, stack_gates = _stack_columns(t, first)
            p_columns, p_gates = _pull_up(t, fingers, out, stack_gates, g + t.site.width / 2, keep_x)
            cap_gate, rail, x_pad2 = _cap_after(t, out[-1], cap, w_out_n, p_columns[-1],
                                                t.bands.pdiff[1] - t.bands.pdiff[0],
                                                stack_gates[-1] if vt_out != "svt" else None)
        k_col = rail + t.site.width
        sites = math.ceil((k_col + edge - 1e-9) / t.site.width)
        b = Builder(name, sites, table=table)

        # Evaluation network and foot, internal stack nodes without contacts. The inputs
        # stand between F and ground and the foot between X and F, so an input that is on
        # keeps its channel at ground in both phases: the evaluation of X neither draws
        # channel charge from the held Y that drives it nor couples its fall into that Y.
        licons = [LICONS.get(v, "none") for v in strip]
        if feet > 1:
            licons[len(nets) - 2], licons[len(nets)] = "all", "low"
        gates = b.mos("n", vt_eval, w_eval, xs, licons=licons)
        foot = gates[len(nets) - 2]
        n_top = t.bands.ndiff[0] + w_eval
        f_li = [x for x, v in zip(xs, nets) if v == "F"]
        g_li = [x for x, v in zip(xs, nets) if v == "G"]
        low_licon = t.bands.ndiff[0] + r.licon_diff_enc[1]
        high_licon = n_top - r.licon_diff_enc[1] - r.licon
        b.li1(f_li[0] - r.li1_width / 2, high_licon, f_li[-1] + r.li1_width / 2, high_licon + r.licon)
        for x in g_li:
            b.vline("li1", x, 0.0, low_licon + r.licon)
        if feet > 1:
            # the second foot's F joins the first below the X contact
            b.li1(xs[len(nets) - 2] - r.li1_width / 2, low_licon, xs[len(nets)] + r.li1_width / 2,
                  low_licon + r.licon)
        if feet == 3:
            # and the third foot's X joins the first above the F contact
            b.li1(g - r.li1_width / 2, high_licon, xs[-1] + r.li1_width / 2, high_licon + r.licon)

        # precharge and keeper over the foot
        p_top = t.bands.pdiff[1]
        pre = b.mos("p", vt_pre, w_pre, [g - t.site.width, g, g + t.site.width])
        p_low = p_top - w_pre
        for x in (g - t.site.width, g + t.site.width):
            b.vline("li1", x, p_low + w_pre / 2, b.height)
        keeper = pre[1]
        b.vline("poly", foot, n_top, p_low)

        # levels of the band between the strips
        keep_y = t.bands.npc[1] - r.npc_enc - r.licon / 2
        keep_pad_y = keep_y
        if fingers == 6:
            # the first finger's diffusion reaches under the keeper pad, which drops to keep the
            # poly licon space from it, its li1 standing up to the K strap
            keep_pad_y = min(keep_y, t.bands.pdiff[0] - r.licon_pdiff_space - r.licon / 2)
        x_pad_y = level(5)
        run_y = t.bands.ndiff[1] + r.poly_width
        pad_half = r.licon / 2 + r.licon_poly_enc[1]
        out_top = t.bands.ndiff[0] + w_out_n
        y_low = t.bands.ndiff[0] + r.licon_diff_enc[1] - r.licon_li1_enc[1]
        wp = t.bands.pdiff[1] - t.bands.pdiff[0]

        # keeper inverter on the capacitors' rail column, or else on the output stage's, whose
        # contacts it then shares (the two-stack pull-up has none there)
        shared = rail == out[-1]
        n_licon = "none" if shared else "all"
        p_licon = "none" if shared and pull_down == 1 else "all"
        k_gate = b.mos("n", "svt", w_inv_n, [rail, k_col], licons=[n_licon, "all"])[0]
        b.mos("p", "svt", wp, [rail, k_col], licons=[p_licon, "all"])
        b.vline("poly", k_gate, t.bands.ndiff[0] + w_inv_n, t.bands.pdiff[0])
        for x, width in {out[-1]: w_out_n, rail: w_inv_n}.items():
            b.vline("li1", x, 0.0, t.bands.ndiff[0] + width / 2)
            # six fingers put a Y column over the last VGND column
            if x == rail or fingers < 6:
                b.vline("li1", x, p_top - wp / 2, b.height)

        if pull_down == 1:
            # one stack Y, CLK, M, X, VGND; the pfets share the X gate lines, a second Y
            # finger sits over the clocked nfet
            clocked, x_gate = b.mos("n", "svt", w_out_n, out)
            b.mos("p", "svt", wp, out if fingers == 2 else out[1:])
            p_right = out[2]
            if fingers == 2:
                # the extra VPWR column joins the precharge diffusion, too close to stand apart
                b.rect("diff", g + t.site.width, p_low, out[0], p_top)
                b.vline("li1", out[0], p_top - wp / 2, b.height)

            # clock run to the clocked nfet, X lines joined at a pad over VGND
            b.hline("poly", run_y, foot - r.poly_width / 2, clocked + r.poly_width / 2)
            b.vline("poly", clocked, out_top, run_y)
            b.vline("poly", x_gate, out_top, t.bands.pdiff[0])
            x_pad = out[2]
            b.pad(x_pad, x_pad_y)
            first_x = clocked if fingers == 2 else x_gate
            x_end = x_pad if cap_gate is not None else k_gate + r.poly_width / 2
            b.poly(first_x - r.poly_width / 2, x_pad_y - pad_half, x_end, x_pad_y + pad_half)
            if fingers == 2:
                b.vline("poly", clocked, x_pad_y, t.bands.pdiff[0])

            # Y from the clocked nfet drain up to the pfet drain
            y_up = out[1]
            b.vline("li1", out[0], y_low, keep_y + r.licon / 2)
            b.li1(out[0] - r.li1_width / 2, keep_y - r.licon / 2, y_up + r.li1_width / 2,
                  keep_y + r.licon / 2)
            b.vline("li1", y_up, keep_y - r.licon / 2, t.bands.pdiff[0] + r.licon_diff_enc[1] + r.licon)
            b.port("Y", out[0] - r.li1_width / 2, y_low, out[0] + r.li1_width / 2, keep_y + r.licon / 2)
        else:
            # Two stacks VGND, X, M, CLK, Y, CLK, M2, X, VGND, each clocked gate next to Y. The
            # pull-up reads VPWR, Y, VPWR across the p band for two fingers, over the clocked
            # gates, whose lines carry X above, and VPWR, Y, VPWR, Y, VPWR for four, over all four
            # gates. Six fingers start from the precharge instead.
            first, centre, last = out
            x_left, clk_left, clk_right, x_right = stack_gates
            # with two or three feet the CLK pin reaches over the first VGND column, so it keeps
            # one licon
            b.mos("n", vt_out, w_out_n, out, gates=stack_gates,
                  licons=["low", "all", "all"] if feet > 1 else None)
            p_licons = None
            if fingers == 6:
                # the precharge's VPWR column feeds the first finger through the joined
                # diffusion, so the first column has no contacts
                supplies = p_columns[2::2]
                p_licons = ["none"] + ["all"] * fingers
                b.rect("diff", g + t.site.width, p_low, p_columns[0], p_top)
            elif fingers == 1:
                supplies = p_columns[1:]
            else:
                supplies = p_columns[::2]
            p_right = p_columns[-1]
            b.mos("p", "svt", wp, p_columns, licons=p_licons)
            b.vline("li1", first, 0.0, t.bands.ndiff[0] + w_out_n / 2)
            for x in supplies:
                b.vline("li1", x, p_top - wp / 2, b.height)
            if cap_gate is None:
                # the pull-up diffusion runs on to the keeper inverter's VPWR column
                b.rect("diff", p_right, t.bands.pdiff[0], last, p_top)

            # The clock run ends at the CLK pad, and li1 takes CLK over the left X gate to a
            # bar across the clocked gates.
            b.hline("poly", run_y, foot - r.poly_width / 2, max(clk_x, gates[-1]) + r.poly_width / 2)
            for x in gates[len(nets) - 1:]:
                b.vline("poly", x, n_top, run_y)
            bar_half = r.licon / 2 + r.licon_poly_enc[0]
            b.poly(clk_left - r.poly_width / 2, low_level - bar_half, clk_right + r.poly_width / 2,
                   low_level + bar_half)
            b.pad(centre, low_level, wide=True)
            for x in (clk_left, clk_right):
                b.vline("poly", x, out_top, low_level)
            b.li1(clk_x, low_level - r.licon / 2, centre, low_level + r.licon / 2)

            # X run over the clock bar, its pad flush with the left X gate. Six fingers put a gate
            # beside the pad, so the run is also flush with the pad's top.
            x_run = low_level + bar_half + r.poly_space + r.poly_width / 2
            if fingers == 6:
                x_run = max(x_run, x_pad_y + pad_half - r.poly_width / 2)
            x_pad = x_left + r.poly_width / 2 - r.licon / 2 - r.licon_poly_enc[0]
            b.pad(x_pad, x_pad_y)
            x_end = max(x_right, p_gates[-1]) if cap_gate is not None else k_gate
            b.hline("poly", x_run, min(x_pad, p_gates[0] - r.poly_width / 2), x_end + r.poly_width / 2)
            for x in (x_left, x_right):
                b.vline("poly", x, out_top, x_run + r.poly_width / 2)
            for x in p_gates:
                b.vline("poly", x, x_run - r.poly_width / 2, t.bands.pdiff[0])

            # Y climbs over M2 past the clock pad and comes back to the pfet drain above
            # the strap. Below the clock pad the li1 spans both columns, so the router
            # reaches Y on the track between them.
            y_drains = p_columns[1::2] if fingers > 2 else [centre]
            y_up = y_drains[0]
            climb = last - r.li1_width - r.li1_space
            b.li1(centre - r.li1_width / 2, y_low, climb + r.li1_width / 2,
                  low_level - r.licon / 2 - r.li1_space)
            b.vline("li1", climb, y_low, keep_y + r.licon / 2)
            b.li1(y_up - r.li1_width / 2, keep_y - r.licon / 2, climb + r.li1_width / 2,
                  keep_y + r.licon / 2)
            for x in y_drains:
                b.vline("li1", x, keep_y - r.licon / 2, t.bands.pdiff[0] + r.licon_diff_enc[1] + r.licon)
            b.port("Y", climb - r.li1_width / 2, y_low, climb + r.li1_width / 2, keep_y + r.licon / 2)

        # input pads, alternating levels, each pin along one met1 track
        for i, (pin, x) in enumerate(zip(inputs, gates[:-1])):
            y = low_level if i % 2 == 0 else high_level
            b.vline("poly", x, n_top, y)
            b.pad(x, y)
            left, right = xs[i] if i else track(0), xs[i + 1]
            x1, x2 = left - r.mcon / 2, right + r.mcon / 2
            b.li1(x1, y - r.licon / 2, x2, y + r.licon / 2)
            b.port(pin, x1, y - r.licon / 2, x2, y + r.licon / 2)

        # Clock pin on the clock run, down to track 1 because the X strap blocks track 4. Over a
        # second foot's F column it stops at track 3 and reaches the next track along instead.
        # With three feet the X join blocks track 3 over the strip, so the pin reaches track 3
        # on the two li1 tracks after it.
        b.pad(clk_x, low_level)
        pin_left = clk_x
        if feet == 3:
            pin_left = xs[-1] + t.site.width
            clk_low, clk_right = level(3) - r.mcon / 2, pin_left + t.site.width + r.mcon / 2
        elif feet == 2:
            clk_low, clk_right = level(3) - r.mcon / 2, clk_x + t.site.width + r.mcon / 2
        else:
            clk_low, clk_right = level(1) - r.mcon / 2, clk_x + r.li1_width / 2
        b.li1(pin_left - r.li1_width / 2, clk_low, clk_right, low_level + r.licon / 2)
        b.port("CLK", pin_left - r.li1_width / 2, clk_low, clk_right, low_level + r.licon / 2)

        # X wall from the foot drain to the precharge drain; with capacitors the keeper
        # inverter has its own X pad, because the capacitor gate splits the X run
        b.vline("li1", g, high_licon, p_low + r.licon_diff_enc[1] + r.licon)
        b.label("X", g, (n_top + p_low) / 2)
        x_stops = (g, x_pad)
        if cap_gate is not None:
            b.pad(x_pad2, x_pad_y, cover="y")
            b.poly(x_pad2, x_pad_y - pad_half, k_gate + r.poly_width / 2, x_pad_y + pad_half)
            x_stops += (x_pad2,)

        # keeper gate from the keeper inverter output K, which the held Y can't keep off
        b.pad(keep_x, keep_pad_y, cover="x" if keep_pad_y == keep_y else "y")
        b.poly(keeper - r.poly_width / 2, keep_pad_y - pad_half, keep_x, keep_pad_y + pad_half)
        b.vline("poly", keeper, keep_pad_y, p_low)
        k_low = t.bands.ndiff[0] + r.licon_diff_enc[1] - r.licon_li1_enc[1]
        k_high = t.bands.pdiff[1] - r.licon_diff_enc[1] + r.licon_li1_enc[1]
        b.vline("li1", k_col, k_low, k_high)

        # met1 straps for X and K
        for stops, y in ((x_stops, x_pad_y), ((keep_x, k_col), keep_y)):
            x1, x2 = stops[0], stops[-1]
            for x in stops:
                b.rect("mcon", x - r.mcon / 2, y - r.mcon / 2, x + r.mcon / 2, y + r.mcon / 2)
            b.rect("met1", x1 - r.mcon / 2 - r.mcon_met1_enc[1], y - r.mcon / 2 - r.mcon_met1_enc[0],
                   x2 + r.mcon / 2 + r.mcon_met1_enc[1], y + r.mcon / 2 + r.mcon_met1_enc[0])

        # capacitors between the rail columns, gate on Y
        if cap_gate is not None:
            w_p, w_n, length = cap
            c_low = p_top - w_p
            if w_n:
                b.mos("n", "svt", w_n, [out[-1], rail], l=length, licons=["none", "none"],
                      gates=[cap_gate], poly_high=[c_low if w_p else keep_y])
            if w_p:
                b.mos("p", "svt", w_p, [p_right, rail], l=length, licons=["none", "none"],
                      gates=[cap_gate], poly_low=[keep_y])
            b.pad(cap_gate, keep_y)
            b.li1(y_up, keep_y - r.licon / 2, cap_gate, keep_y + r.licon / 2)
        return b
    return draw


def _cap_columns(t, rail, cap):
    """Centre of the capacitor gate, the rail column after it and the keeper
    inverter's X pad, for one output stack. The gate keeps the poly space from both
    X pads, and the second pad the li1 space from K."""
    w_p, w_n, length = cap or (0, 0, 0)
    if not (w_p or w_n):
        return None, rail, None
    r = t.rules
    pad_clear = r.licon / 2 + r.licon_poly_enc[0] + r.poly_space
    gate = rail + pad_clear + length / 2
    next_rail = 2 * gate - rail
    return gate, next_rail, next_rail + t.site.width - r.li1_width - r.li1_space


def _stack_columns(t, left):
    """Contact columns VGND, Y, VGND of two output stacks from the first VGND column
    at left, and their gates X, CLK, CLK, X. M and M2 have no contacts, so their
    gates stand at the poly space."""
    r = t.rules
    near = r.licon / 2 + r.licon_gate + r.poly_width / 2
    apart = r.poly_width + r.poly_space
    centre = left + 2 * near + apart
    gates = [left + near, centre - near, centre + near, centre + near + apart]
    return [left, centre, centre + 2 * near + apart], gates


def _pull_up(t, fingers, out, stack_gates, keeper, keep_x):
    """Contact columns and gates of the output pfets of two stacks, from VPWR to VPWR.
    Up to four fingers sit over the stacks. Six start at the precharge's VPWR column,
    with the first gate the Vt gap from the high-Vt keeper and the poly space from
    the keeper pad."""
    r = t.rules
    centre = out[1]
    clk_left, clk_right = stack_gates[1:3]
    near = centre - clk_left
    if fingers == 6:
        start = max(keeper + r.poly_width + r.vt_gate_gap,
                    keep_x + r.licon / 2 + r.licon_poly_enc[0] + r.poly_space + r.poly_width / 2)
        return ([start + (2 * k - 1) * near for k in range(fingers + 1)],
                [start + 2 * k * near for k in range(fingers)])
    if fingers == 4:
        # VPWR, Y, VPWR, Y, VPWR, so Y keeps the two inner columns
        return [centre + k * near for k in (-4, -2, 0, 2, 4)], [centre + k * near for k in (-3, -1, 1, 3)]
    if fingers == 2:
        return [clk_left - near, centre, clk_right + near], [clk_left, clk_right]
    return [centre, clk_right + near], [clk_right]


def _cap_after(t, column, cap, w_stack, p_right, w_pull_up, other_vt=None):
    """Centre of the capacitor gate after the VGND contacts of two output stacks and
    the last VPWR column of the pull-up at p_right, the rail column after it and the
    keeper inverter's X pad. The gate keeps licon_gate from both contact columns, the
    Vt gap from a stack gate of another Vt at other_vt and the poly space from the X
    pad, which keeps the li1 space from K."""
    w_p, w_n, length = cap or (0, 0, 0)
    if not (w_p or w_n):
        return None, column, None
    r = t.rules
    # an nfet capacitor of another width than the stacks steps the diffusion next to
    # its gate, so it keeps the clearance of the one-stack layout
    if w_n in (0, w_stack):
        clear = r.licon / 2 + r.licon_gate
    else:
        clear = r.licon / 2 + r.licon_poly_enc[0] + r.poly_space
    gate = column + clear + length / 2
    if w_n and other_vt is not None:
        gate = max(gate, other_vt + r.poly_width / 2 + r.vt_gate_gap + length / 2)
    # a pfet capacitor narrower than the pull-up keeps its gate off the wider diffusion
    if w_p:
        reach = r.licon / 2 + r.licon_diff_enc[0]
        p_clear = r.licon / 2 + r.licon_gate if w_p == w_pull_up else reach + r.poly_diff_space
        gate = max(gate, p_right + p_clear + length / 2)
    pad_left = r.poly_space + r.licon / 2 + r.licon_poly_enc[0] + r.li1_width + r.li1_space
    rail = gate + length / 2 + max(r.licon_gate + r.licon / 2, pad_left - t.site.width)
    return gate, rail, rail + t.site.width - r.li1_width - r.li1_space


# The drawn cells take four pull-up fingers and two feet, because a true evaluation
# after a held 0 rises too slowly at ss_075C_1v80 with two fingers and one foot.
# Their output stacks take low-Vt nfets.
def domino_or(n, fingers=4, feet=2, vt_out="lvt", **sizes):
    # F and G alternate so each input gate has an F and a ground column; the last is F,
    # where the foot to X starts
    nets = ["G" if (n - i) % 2 else "F" for i in range(n + 1)] + ["X"]
    return domino(f"npp_dor{n}_1", nets, [f"A{i + 1}" for i in range(n)], fingers=fingers,
                  feet=feet, vt_out=vt_out, **sizes)


# ---------------------------------------------------------------------------
# Domino P and G on both rails: two stacks of two for P, an OR of the
# complements for G with a wider keeper inverter nfet
# ---------------------------------------------------------------------------
# The P and G blocks read the operand registers and a few domino pins, so their
# evaluation devices keep 0.84 um for speed. Only the OR, whose outputs carry up
# to 16 of its own input pins, takes the narrower default. The P block keeps the
# wider nfet capacitor on Y, because the output stage study refuses the narrower
# one for it (npp cell library, section 3.8). It also takes six pull-up fingers and
# three feet.
def domino_p(w_eval=0.84, cap=(1.0, 0.64, 1.2), fingers=6, feet=3, vt_out="lvt", **sizes):
    return domino("npp_dp_1", ["F", "P1", "G", "P2", "F", "X"], ["A", "B", "B_N", "A_N"],
                  w_eval=w_eval, cap=cap, fingers=fingers, feet=feet, vt_out=vt_out, **sizes)


def domino_g(w_eval=0.84, w_inv_n=0.84, fingers=4, feet=2, vt_out="lvt", **sizes):
    return domino("npp_dg_1", ["F", "G", "F", "X"], ["A_N", "B_N"], w_eval=w_eval, w_inv_n=w_inv_n,
                  fingers=fingers, feet=feet, vt_out=vt_out, **sizes)


# output stages of the domino cells, one entry each for layout studies
DOMINO = {"npp_dor4_1": lambda **sizes: domino_or(4, **sizes), "npp_dp_1": domino_p,
          "npp_dg_1": domino_g}


# ---------------------------------------------------------------------------
# Registry
# ---------------------------------------------------------------------------
Cell = namedtuple("Cell", "draw pins")

CELLS = {
    "npp_tap_1": Cell(tap_1, SUPPLY),
    "npp_fill_1": Cell(fill(1), SUPPLY),
    "npp_fill_2": Cell(fill(2), SUPPLY),
    "npp_clkinv_2": Cell(clkinv_2, _pins([Pin("A", "input", "signal")], [Pin("Y", "output", "signal")])),
    "npp_dor4_1": Cell(domino_or(4), _pins([Pin(f"A{i}", "input", "signal") for i in range(1, 5)]
                                           + [Pin("CLK", "input", "clock")], [Pin("Y", "output", "signal")])),
    "npp_dp_1": Cell(domino_p(), _pins([Pin(name, "input", "signal") for name in ("A", "A_N", "B", "B_N")]
                                     + [Pin("CLK", "input", "clock")], [Pin("Y", "output", "signal")])),
    "npp_dg_1": Cell(domino_g(), _pins([Pin("A_N", "input", "signal"), Pin("B_N", "input", "signal"),
                                      Pin("CLK", "input", "clock")], [Pin("Y", "output", "signal")])),
    "npp_tspcdff_1": Cell(tspcdff_1, _pins([Pin("CLK", "input", "clock"), Pin("D", "input", "signal")],
                                           [Pin("Q", "output", "signal")])),
}

# LEF classes other than CORE, as the placer and tap checks expect them
LEF_CLASSES = {
    "npp_tap_1":  "CORE WELLTAP",
    "npp_fill_1": "CORE SPACER",
    "npp_fill_2": "CORE SPACER",
}


def draw(name, path, table=None):
    builder = CELLS[name].draw(table)
    builder.finish()
    return builder.write(path)
