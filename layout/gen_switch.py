"""Generate the bypass_sw layout (GDS) from its sized SPICE netlist.

Run inside KLayout with the IHP SG13G2 technology on KLAYOUT_PATH:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -r layout/gen_switch.py -rd netlist=designs/bypass_sw/bypass_sw.spice \\
            -rd out=build/bypass_sw/layout/bypass_sw.gds

Every device is an SG13_dev PCell (nmos for sg13_lv_nmos, nmosHV/pmosHV, rppd) sized from the
netlist, drawn by gen_lna's macros (imported, not copied). One row, left to right: the signal
path between substrate taps (ptap | XS1 | XSH | XS2 | ptap), the resistors turned across the
row, then the thick-oxide enable inverter (ptap | XIN | ntap | XIP) under one ThickGateOx with
XIP and its n-tap in an NWell. Each pin leaves its macro on a Metal2 strap to a Metal3 track of
its net in the channel below or above the row; a net with tracks in both channels gets a Metal4
trunk right of the row. Pins are labels on Metal2 (10/25) over a Metal2.pin shape.
Faults for the tests are patches under faults/, applied to a scratch copy; nothing here switches one on.
"""
import os
import sys

import pya

# klayout -r sets __file__; the fallback is the project's layout/ folder from the working directory
sys.path.insert(0, os.path.dirname(os.path.abspath(globals().get("__file__") or os.path.join("layout", "_"))))

import gen_lna as G  # noqa: E402  (guarded: importing it does not generate the LNA)
import spice_parse  # noqa: E402

RF_NETS = ("rfin", "rfout", "mid")
RF_TRK_W = 1.0      # Metal3 track width of the RF nets and power
SIG_TRK_W = 0.40
TRK_SP = 0.50
GAP = 1.0           # between macros
GROUP_GAP = 3.0     # between the lv group, the resistors and the thick-oxide group
TRUNK_W = 1.0
TRUNK_SP = 0.8


def track_w(net):
    return RF_TRK_W if net in RF_NETS or net in G.POWER else SIG_TRK_W


def macro_for(layout, d):
    """The gen_lna macro drawing device d (lv NMOS through the 'nmos' PCell)."""
    if d.kind == "lvnmos":
        return G.MosMacro(layout, d, False, 1, pcell_name="nmos")
    if d.kind == "nmos":
        return G.MosMacro(layout, d, False, 1)
    if d.kind == "pmos":
        return G.MosMacro(layout, d, True, 1)
    if d.kind == "rppd":
        return G.RppdMacro(layout, d, 0)
    raise RuntimeError("gen_switch: no macro for %s (%s)" % (d.name, d.model))


def place(items, x0=0.0):
    """Left to right; items are macros or ('gap', um). Returns the right edge."""
    x = x0
    for it in items:
        if isinstance(it, tuple):
            x += it[1]
            continue
        it.ox = x - it.x0
        it.oy = 0.0
        x = it.ox + it.x1 + GAP
    return x


def new_top(sc, need, tool):
    """A fresh layout with the subckt's top cell and canvas, and its devices by base name
    (RuntimeError naming the instances *need* lists that the netlist lacks)."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(sc.name)
    dev = {d.base.upper(): d for d in sc.devices}
    missing = [n for n in need if n not in dev]
    if missing:
        raise RuntimeError("%s: netlist %s lacks X%s" % (tool, sc.name, ", X".join(missing)))
    return layout, top, G.Canvas(layout, top), dev


def build(sc):
    layout, top, cv, dev = new_top(sc, ("S1", "S2", "SH", "IN", "IP"), "gen_switch")
    m = {n: macro_for(layout, dev[n]) for n in dev}
    lv_h = max(m[n].wf for n in ("S1", "S2", "SH"))
    hv_h = max(m[n].wf for n in ("IN", "IP"))
    res = [m[d.base.upper()] for d in sc.devices if d.kind == "rppd"]
    pt = [G.TapMacro("ptap", "vss", lv_h) for _ in range(3)] + [G.TapMacro("ptap", "vss", hv_h)]
    nt = G.TapMacro("ntap", "vdd", hv_h)
    lv = [pt[0], m["S1"], pt[1], m["SH"], pt[2], m["S2"]]
    hv = [pt[3], m["IN"], ("gap", 1.5), nt, m["IP"]]
    items = lv + [("gap", GROUP_GAP)] + res + [("gap", GROUP_GAP)] + hv
    x_end = place(items)
    macros = [it for it in items if not isinstance(it, tuple)]

    # wells and thick oxide: one ThickGateOx over the inverter group, NWell over XIP and its tap
    tg = [pt[3], m["IN"], nt, m["IP"]]
    y_lo = min(t.oy + t.act_y[0] for t in tg) - 0.62
    y_hi = max(t.oy + t.act_y[1] for t in tg) + 0.62
    cv.box("ThickGateOx", min(t.ox + t.x0 for t in tg) + 0.3, y_lo, max(t.ox + t.x1 for t in tg) - 0.3, y_hi)
    nw = [nt, m["IP"]]
    cv.box("NWell", min(t.ox + t.x0 for t in nw) + 0.2, y_lo, max(t.ox + t.x1 for t in nw) - 0.2, y_hi)

    for it in macros:
        it.draw(cv, it.ox, it.oy)

    # channels: nets of each side, tracks stacked away from the row
    row_lo = min(it.oy + it.y0 for it in macros)
    row_hi = max(it.oy + it.y1 for it in macros)
    pins = macro_pins(macros)
    ty, _ = plan_tracks(pins, row_lo, row_hi, track_w)
    draw_routes(cv, sc, pins, ty, x_end, track_w)
    layout.cleanup()
    return layout, top


def macro_pins(macros):
    """(net, x, side, edge_y, strap width, macro) of every pin of the placed macros."""
    return [(p.net, it.ox + p.x, p.side, it.edge_y(p.side), p.w, it) for it in macros for p in it.pins]


def plan_tracks(pins, row_lo, row_hi, track_w):
    """Metal3 track y per (net, side): a channel below the row ('bot') and one above ('top'),
    tracks stacked away from the row in first-seen order. Returns (tracks, y of the top
    channel's upper edge) so a second row can sit above the top channel."""
    ty = {}
    y_top = row_hi
    for side in ("bot", "top"):
        nets = []
        for p in pins:
            if p[2] == side and p[0] not in nets:
                nets.append(p[0])
        y = row_lo - G.CH_MARGIN if side == "bot" else row_hi + G.CH_MARGIN
        for n in nets:
            w = track_w(n)
            ty[(n, side)] = y - w / 2.0 if side == "bot" else y + w / 2.0
            y += -(w + TRK_SP) if side == "bot" else (w + TRK_SP)
        if side == "top":
            y_top = y
    return ty, y_top


def draw_routes(cv, sc, pins, ty, x_end, track_w):
    """Metal2 straps from each pin's macro edge to its track (Via2), the Metal3 tracks, a Metal4
    trunk right of the row for every net with tracks in both channels, and a label on the first
    strap of each port net. A strap runs from edge_y to the track whichever side it lies on, so
    a row above the top channel (pins leaving its bottom edge) is routed the same way."""
    both = [n for n in sc.nets() if (n, "bot") in ty and (n, "top") in ty]
    trunk_x = {}
    xt = x_end + 2.0
    for n in both:
        trunk_x[n] = xt + TRUNK_W / 2.0
        xt += TRUNK_W + TRUNK_SP
    for net, x, side, ey, pw, it in pins:
        y = ty[(net, side)]
        tw = track_w(net)
        hw = max(tw / 2.0, G.PAD / 2.0)
        if ey <= y:
            cv.box("Metal2", x - pw / 2.0, ey, x + pw / 2.0, y + hw)
        else:
            cv.box("Metal2", x - pw / 2.0, y - hw, x + pw / 2.0, ey)
        if pw > G.SW + 1e-6 or tw > G.PAD + 1e-6:
            cv.varray("Via2", x - pw / 2.0 + G.VM, y - tw / 2.0 + G.VM, x + pw / 2.0 - G.VM, y + tw / 2.0 - G.VM)
        else:
            cv.cbox("Via2", x, y, G.VIA)
    for (net, side), y in ty.items():
        xs = [(x, pw) for n, x, s, ey, pw, it in pins if n == net and s == side]
        tw = track_w(net)
        xa = min(x - max(pw, G.PAD) / 2.0 for x, pw in xs) - 0.05
        xb = max(x + max(pw, G.PAD) / 2.0 for x, pw in xs) + 0.05
        if net in trunk_x:
            xb = max(xb, trunk_x[net] + TRUNK_W / 2.0)
            cv.varray("Via3", trunk_x[net] - TRUNK_W / 2.0 + G.VM, y - tw / 2.0 + G.VM,
                      trunk_x[net] + TRUNK_W / 2.0 - G.VM, y + tw / 2.0 - G.VM)
        cv.box("Metal3", xa, y - tw / 2.0, xb, y + tw / 2.0)
    for net, x in trunk_x.items():
        yb, yt = ty[(net, "bot")], ty[(net, "top")]
        tw = track_w(net)
        cv.box("Metal4", x - TRUNK_W / 2.0, yb - tw / 2.0, x + TRUNK_W / 2.0, yt + tw / 2.0)
    # port labels on the first strap of each port net, 0.3 um outside its macro
    labelled = set()
    for net, x, side, ey, pw, it in pins:
        if net in sc.pins and net not in labelled:
            yl = ey - 0.3 if ey > ty[(net, side)] else ey + 0.3
            cv.text("Metal2.text", net, x, yl)
            cv.cbox("Metal2.pin", x, yl, 0.2)
            labelled.add(net)
    left = [p for p in sc.pins if p not in labelled]
    if left:
        raise RuntimeError("layout: ports without a device pin: %s" % left)


def generate(netlist, out, build_fn=None):
    """Parse the netlist, build the layout (*build_fn*, default this module's), write the GDS;
    return the top cell's bounding box."""
    sc = spice_parse.parse(netlist)
    layout, top = (build_fn or build)(sc)
    G.write_gds(layout, out)
    return top.dbbox()


def run_main(g, tool, generate_fn, netlist, out):
    """The klayout -rd command line of a generator: netlist=, out=, read from *g*, the globals of
    the script klayout runs."""
    netlist = g.get("netlist") or netlist
    out = g.get("out") or out
    bb = generate_fn(netlist, out)
    print("%s: wrote %s  bbox %.2f x %.2f um = %.5f mm2" % (
        tool, out, bb.width(), bb.height(), bb.width() * bb.height() * 1e-6))


def _main():
    run_main(globals(), "gen_switch", generate, "designs/bypass_sw/bypass_sw.spice", "build/bypass_sw/layout/bypass_sw.gds")


if __name__ == "__main__":
    _main()
