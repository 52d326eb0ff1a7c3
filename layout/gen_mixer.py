"""Generate the mixer_iq layout (GDS) from its sized SPICE netlist.

Run inside KLayout with the IHP SG13G2 technology on KLAYOUT_PATH:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -r layout/gen_mixer.py -rd netlist=designs/mixer_iq/mixer_iq.spice \\
            -rd out=build/mixer_iq/layout/mixer_iq.gds

Every device is an SG13_dev PCell (nmos for sg13_lv_nmos, rppd, cmim) sized from the netlist and
drawn by gen_lna's macros; the channel router is gen_switch's (both imported, not copied). Two
rows: the switch row at the bottom (ptap | XMIP | ptap | XMQP | ptap | XMIN | ptap | XMQN | ptap
| XRB), the four switches alike and side by side so their LO paths match; the capacitor row above
it (XCIP XCQP XCIN XCQN XCC) with its pins leaving its bottom edge into the channel between the
rows, which holds the IF, LO, rf, rfm and vss tracks; rfm (the switch sources) also has a track
under the switch row, joined by a Metal4 trunk right of the rows.
Faults for the tests are patches under faults/, applied to a scratch copy; nothing here switches one on.
"""
import os
import sys

import pya  # noqa: F401  (KLayout's module: the macros use it)

sys.path.insert(0, os.path.dirname(os.path.abspath(globals().get("__file__") or os.path.join("layout", "_"))))

import gen_lna as G  # noqa: E402
import gen_switch as S  # noqa: E402

WIDE_NETS = ("rf", "rfm", "vss")
WIDE_W = 1.0
SIG_W = 0.40
CAP_GAP = 1.5
SWITCHES = ("MIP", "MQP", "MIN", "MQN")
CAPS = ("CIP", "CQP", "CIN", "CQN", "CC")


def track_w(net):
    return WIDE_W if net in WIDE_NETS else SIG_W


def macro_for(layout, d):
    """The gen_lna macro drawing device d."""
    if d.kind == "lvnmos":
        return G.MosMacro(layout, d, False, 1, pcell_name="nmos")
    if d.kind == "rppd":
        return G.RppdMacro(layout, d, 0)
    if d.kind == "cmim":
        return G.CapMacro(layout, d, 0)
    raise RuntimeError("gen_mixer: no macro for %s (%s)" % (d.name, d.model))


def switch_row(m, height):
    """Bottom row: a substrate tap either side of every switch, then the bias resistor."""
    items = []
    for n in SWITCHES:
        items += [G.TapMacro("ptap", "vss", height), m[n]]
    items += [G.TapMacro("ptap", "vss", height), ("gap", 2.0), m["RB"]]
    return items


def cap_row(m):
    """Top row: the four IF capacitors in phase order, then the coupling capacitor."""
    items = []
    for n in CAPS:
        items += [m[n], ("gap", CAP_GAP)]
    return items[:-1]


def clear_offset(row_a, macros_b, x_b, step=0.05):
    """x offset of the switch row such that none of its upward straps lies under a downward
    strap of the capacitor row (they share the channel between the rows, both on Metal2, and a
    cap net's track may lie below a switch net's track). Smallest such offset, centred search
    first; RuntimeError if none fits."""
    S.place(row_a)
    ups = [(it.ox + p.x, p.w) for it in row_a if not isinstance(it, tuple) for p in it.pins if p.side == "top"]
    downs = [(it.ox + p.x, p.w) for it in macros_b for p in it.pins]
    width = max(it.ox + it.x1 for it in row_a if not isinstance(it, tuple))
    clear = 0.30   # Metal2 space 0.21 plus a Via2 pad's overhang

    def ok(d):
        return all(abs(xu + d - xd) >= (wu + wd) / 2.0 + clear for xu, wu in ups for xd, wd in downs)

    span = max(0.0, x_b - width)
    centre = span / 2.0
    n = int(span / step) + 1
    for k in range(n + 1):
        for d in (centre + k * step / 2.0, centre - k * step / 2.0):
            if 0.0 <= d <= span and ok(d):
                return G.snap(d)
    # no place under the capacitor row: let the switch row stick out to the right (more area)
    d = span
    while d <= span + width + 1.0:
        if ok(d):
            return G.snap(d)
        d += step
    raise RuntimeError("gen_mixer: no switch-row offset clears the capacitor straps")


def build(sc):
    layout, top, cv, dev = S.new_top(sc, SWITCHES + CAPS + ("RB",), "gen_mixer")
    m = {n: macro_for(layout, dev[n]) for n in dev}
    row_b = cap_row(m)
    x_b = S.place(row_b)
    macros_b = [it for it in row_b if not isinstance(it, tuple)]
    row_a = switch_row(m, max(m[n].wf for n in SWITCHES))
    x_a = S.place(row_a, clear_offset(row_a, macros_b, x_b))
    macros_a = [it for it in row_a if not isinstance(it, tuple)]
    row_lo = min(it.oy + it.y0 for it in macros_a)
    row_hi = max(it.oy + it.y1 for it in macros_a)
    # tracks first (the cap row sits above the top channel): the cap pins count in that channel
    probe = S.macro_pins(macros_a) + [(p.net, it.ox + p.x, "top", 0.0, p.w, it) for it in macros_b for p in it.pins]
    _, y_top = S.plan_tracks(probe, row_lo, row_hi, track_w)
    for it in macros_b:
        it.oy = y_top + G.CH_MARGIN - it.y0
    for it in macros_a + macros_b:
        it.draw(cv, it.ox, it.oy)
    pins = S.macro_pins(macros_a) + [(p.net, it.ox + p.x, "top", it.edge_y(p.side), p.w, it)
                                     for it in macros_b for p in it.pins]
    ty, _ = S.plan_tracks(pins, row_lo, row_hi, track_w)
    S.draw_routes(cv, sc, pins, ty, max(x_a, x_b), track_w)
    layout.cleanup()
    return layout, top


def generate(netlist, out):
    return S.generate(netlist, out, build)


def _main():
    S.run_main(globals(), "gen_mixer", generate, "designs/mixer_iq/mixer_iq.spice", "build/mixer_iq/layout/mixer_iq.gds")


if __name__ == "__main__":
    _main()
