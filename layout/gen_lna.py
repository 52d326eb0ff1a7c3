"""Generate the lna_nc layout (GDS) from the sized SPICE netlist.

Run inside KLayout with the IHP SG13G2 technology on KLAYOUT_PATH:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
    klayout -zz -r layout/gen_lna.py -rd netlist=designs/lna_nc/lna_nc.spice \
            -rd out=build/layout/lna_nc.gds [-rd width=UM] [-rd biasw=UM] [-rd swaplegs=0|1]
            [-rd core=above|below] [-rd follower=left|right] [-rd pwrm4=0|1]

Every device is an SG13_dev PCell (npn13G2, rppd, cmim, pmosHV, nmosHV) sized from
the netlist. Devices sit in rows by kind (HBTs in a contacted p+ guard ring, NMOS +
p-taps + poly resistors, PMOS + n-taps in one NWell, MIM caps). Every terminal is
brought out of its device on a Metal2 strap to a Metal3 track in the channel beside
its row; nets that appear in more than one channel are joined by a Metal4 trunk in
a column on the right. Pins are text labels on Metal2 (10/25).

The other -rd options are floorplan explorations a designer compares on the extraction (each
default is the floorplan that signs off; layout/README.md, "Post-layout losses", measures each):
width (row width in um, 0 = automatic), biasw (bias-net track width, um), swaplegs (trim legs
with their diffusions swapped), core (the CHP/RH row above or below the HBT row), follower (Q3 at
the HBT row's left or right end), pwrm4 (supply tracks doubled on Metal4). Faults for the tests
are patches under faults/, applied to a scratch copy (tests/README.md); nothing here switches one on.
"""
import os
import sys

import pya

HERE = None
try:
    HERE = os.path.dirname(os.path.abspath(__file__))
except NameError:
    pass
if not HERE or not os.path.exists(os.path.join(HERE, "spice_parse.py")):
    HERE = os.path.join(os.getcwd(), "layout")
sys.path.insert(0, HERE)

import ccorder  # noqa: E402
import spice_parse  # noqa: E402

# ---------------------------------------------------------------- layers
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TEXT": (63, 0),
}

# ---------------------------------------------------------------- rule-derived sizes (um)
VIA = 0.19          # Via1..Via4 size
PAD = 0.31          # metal pad around a single via (>= 0.05 endcap all round)
SW = 0.31           # Metal2 strap width (same as PAD: no 5 nm steps)
TRK_W = 0.40        # Metal3 signal track width
PWR_W = 1.00        # Metal3 power track width
TRK_SP = 0.50       # Metal3 track space
TRUNK_W = 0.50      # Metal4 trunk width
PWR_TRUNK_W = 1.00
TRUNK_SP = 0.60
CH_MARGIN = 0.80    # macro edge to first track edge
ROW_GAP = 1.20      # between a channel and the next one
MACRO_GAP = 1.00    # between macros in a row
POWER = ("vdd", "vss")
# low-R routing: RF / bias-critical nets get wide tracks, trunks and straps with via arrays
CRIT = ("in", "out", "x", "b3", "e3", "c3", "pg", "rbs")
CRIT_TRK_W = 2.0    # Metal3 track width of a CRIT net
PWR_TRK_W = 3.0     # Metal3 track width of vdd / vss
HBT_VSS_W = 8.0     # Metal3 vss track (emitter bus) under the HBT row
CRIT_TRUNK_W = 2.0
# power-down control (issue 16): its nets join the PMOS and NMOS rows; like CRIT they get a
# local trunk over the rows instead of a column on the right (three columns there took the
# layout from 0.0380 to 0.0401 mm2, over the 0.04 limit)
PD_NETS = ("pd", "pdb", "rtt")
LOCAL_TRUNK = CRIT + PD_NETS
# high-impedance RF nodes: capacitance matters, resistance hardly (x: Q1's collector, fed by
# current sources; b3: Q3's base behind CHP and RH). Narrow tracks and trunks, local trunk kept.
# the bias reference's DC path (PB drain -> RB -> power-down switch): the mirror's current is set by
# RB's one square (~330 ohm in all), so every ohm of wiring here moves every branch current
BIAS = ("pg", "rbs")
BIAS_W = 3.0
LOWC = ("x", "b3")
LOWC_W = 0.6
LOWC_SP = 1.5       # track space beside a LOWC net
CAP_BELOW = True    # the cap row with CHP below the HBT row
PWR_TRUNK_W2 = 3.0
VP = 0.48           # via array pitch (0.29 space: V*.b1 holds for any array)
VM = 0.10           # metal enclosure margin around a via array
PWR_VP = 2.88       # Via3 pitch joining a supply track to its Metal4 double
POWER_M4 = True     # supply tracks doubled on Metal4 (and Metal5 where free)
STRAP_W = 2.0       # Metal4 supply strap across a row
FOLLOWER_LEFT = True  # Q3 and RE at the HBT row's left end, over CHP/RH (b3 short)
CORE_ABOVE = True   # the core row (CHP, RH) above the HBT row, the follower turned over
SWAP_LEGS = True    # trim legs drawn with their diffusions swapped (inner node beside the switch's)
TM1_W = 1.64        # TopMetal1 minimum width (TM1.a)
TM1_SP = 1.70       # TopMetal1 space kept to other TopMetal1 (TM1.b 1.64)
STRAP_PITCH = 12.0  # um between two such straps
ROW_WIDTH = 0.0     # um; 0 = automatic (width of the HBT row)
MAX_FINGERS = 16    # fingers per MOS PCell (keeps every P+ point near an n-tap, LU.a)


BIG_ARRAY = 160     # cuts in one strap-on-track via array before its pitch coarsens


def big_pitch(w, h):
    """Via pitch of a strap-on-track crossing w x h um: VP while the array stays under BIG_ARRAY
    cuts, else coarser (0.96, 1.44): 160 cuts are 0.06 ohm at 9 ohm each (an Nx 4 emitter strap
    on the emitter bus carries 1.2 mA; at 40 cuts its Via2 were 0.35 ohm), and every further cut is
    a node that the extraction (kpex's resistance network) has to mesh and solve."""
    for p in (VP, 2 * VP, 3 * VP):
        if (int((w - 2 * VM - VIA) / p) + 1) * (int((h - 2 * VM - VIA) / p) + 1) <= BIG_ARRAY:
            return p
    return 3 * VP


def um(v):
    return int(round(v * 1000.0))


def snap(v, g=0.005):
    return round(round(v / g) * g, 4)


class Canvas(object):
    """Shape sink with a local offset."""

    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.li = {}
        for k, (a, b) in L.items():
            self.li[k] = layout.layer(a, b)

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.li[layer]).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))

    def cbox(self, layer, xc, yc, w, h=None):
        h = w if h is None else h
        self.box(layer, xc - w / 2.0, yc - h / 2.0, xc + w / 2.0, yc + h / 2.0)

    def text(self, layer, s, x, y):
        self.cell.shapes(self.li[layer]).insert(pya.Text(s, pya.Trans(pya.Point(um(x), um(y)))))

    def varray(self, layer, x1, y1, x2, y2, size=VIA, pitch=VP):
        """As many cuts as fit in the box (x1,y1,x2,y2) (metal enclosure not included), at
        least one, centred."""
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        xs = (x1 + x2) / 2.0 - (nx - 1) * pitch / 2.0
        ys = (y1 + y2) / 2.0 - (ny - 1) * pitch / 2.0
        for i in range(nx):
            for j in range(ny):
                self.cbox(layer, snap(xs + i * pitch), snap(ys + j * pitch), size)

    def via1(self, x, y, m1=True):
        self.cbox("Via1", x, y, VIA)
        if m1:
            self.cbox("Metal1", x, y, PAD)
        self.cbox("Metal2", x, y, PAD)


# ---------------------------------------------------------------- macros
class Pin(object):
    def __init__(self, net, x, side, w=None):
        self.net = net      # net name
        self.w = SW if w is None else w   # strap width
        self.x = x          # local x of the strap centre
        self.side = side    # 'top' or 'bot': strap leaves through that macro edge
        self.abs_x = None


class Macro(object):
    """A placed block with local bbox (x0, y0, x1, y1) and M2 pins on its edges.

    draw(cv, ox, oy) must put Metal2 at each pin from the inside up to the edge
    (the router continues the strap from the edge into the channel).
    """
    kind = "macro"
    name = ""
    x0 = y0 = x1 = y1 = 0.0

    def __init__(self):
        self.pins = []
        self.ox = self.oy = 0.0

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def edge_y(self, side):
        return self.oy + (self.y1 if side == "top" else self.y0)


def pcell(layout, name, params):
    c = layout.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError("PCell %s %r not available (KLAYOUT_PATH/SG13_dev?)" % (name, params))
    return c


def cell_shapes(layout, cell, layer):
    li = layout.find_layer(*L[layer])
    if li is None:
        return []
    r = pya.Region(cell.begin_shapes_rec(li)).merged()
    return sorted([p.bbox() for p in r.each()], key=lambda b: (b.left, b.bottom))


def dbox(b):
    return (b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0)


def place_inst(cv, cell, x, y, name):
    inst = cv.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))
    inst.set_property(1, name)   # GDS PROPATTR 1 = instance name (guard check)
    return inst


STRIPE_W = 0.21     # Metal1 / Metal2 width over a contact stripe that carries a Via1 column
WIDE_STRAP = 0.6    # Metal2 strap of a MOS stripe on a supply or bias net
PAD_EXT = 0.48      # rppd contact head's Metal1 widened outward by this, for a second Via1 row
STRIPE_VIAS = True  # Via1 column along every S/D stripe
# one Via1 per 1.44 um of stripe: each via is 9 ohm extracted, the 0.21 um Metal1/Metal2 between two
# vias ~0.7 ohm, so a denser column buys little and every via is a node kpex must solve for
STRIPE_VP = 1.44


def stripe_vias(cv, st, x, oy):
    """Metal1 widened to STRIPE_W along a MOS contact stripe st (local box, unit at x), a Via1
    column along it at VP pitch and a Metal2 strip over it: the stripe reaches Metal2 through one
    via per 0.48 um of finger (a 16 um finger: 33 vias) instead of the two at its end (each Via1
    is 9 ohm extracted; the stripe's own Metal1 adds ~0.5 ohm/um)."""
    if not STRIPE_VIAS:
        return
    xc = x + (st[0] + st[2]) / 2.0
    y0, y1 = oy + st[1], oy + st[3]
    cv.box("Metal1", xc - STRIPE_W / 2, y0, xc + STRIPE_W / 2, y1)
    cv.varray("Via1", xc - VIA / 2, y0 + 0.06, xc + VIA / 2, y1 - 0.06, pitch=STRIPE_VP)
    cv.box("Metal2", xc - STRIPE_W / 2, y0, xc + STRIPE_W / 2, y1)


def via_fill(cv, via, region, pitch=VP, enc=0.06, space=0.29, size=VIA):
    """Via cuts (layer *via*, *size* square, *pitch* grid) over *region* (a pya.Region, um*1000:
    the overlap of the two metals they join), each enclosed by *enc* on every side and at least
    *space* from every cut already on that layer (child cells included): a via array where two wide
    shapes overlap without doubling the router's own arrays. TopVia1: size 0.42, enc 0.42 (its
    TopMetal1 enclosure), space 0.84."""
    li = cv.li[via]
    old = pya.Region(cv.cell.begin_shapes_rec(li)).sized(um(space))
    inner = region.merged().sized(-um(enc))
    for poly in inner.each():
        b = poly.bbox()
        x0, y0, x1, y1 = b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0
        if x1 - x0 < size or y1 - y0 < size:
            continue
        nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
        xs = (x0 + x1) / 2.0 - (nx - 1) * pitch / 2.0
        ys = (y0 + y1) / 2.0 - (ny - 1) * pitch / 2.0
        cuts = pya.Region()
        for i in range(nx):
            for j in range(ny):
                xc, yc = snap(xs + i * pitch), snap(ys + j * pitch)
                cuts.insert(pya.Box(um(xc - size / 2), um(yc - size / 2), um(xc + size / 2), um(yc + size / 2)))
        cuts = cuts.inside(pya.Region(poly)).not_interacting(old)
        cv.cell.shapes(li).insert(cuts)


def source_tap(cv, st, x, oy, ys, y0, sw=SW):
    """A MOS source stripe st (local box, unit at x) down to a Metal1 pad at ys, two Via1 and a
    Metal2 strap to the macro's bottom edge y0, plus a Via1 column along the stripe (stripe_vias)
    whose Metal2 strip joins the strap."""
    xc = x + (st[0] + st[2]) / 2.0
    stripe_vias(cv, st, x, oy)
    if STRIPE_VIAS:
        cv.box("Metal2", xc - STRIPE_W / 2, oy + ys, xc + STRIPE_W / 2, oy + st[1] + 0.1)
    cv.box("Metal1", x + st[0], oy + ys, x + st[2], oy + 0.0)
    cv.via1(xc, oy + ys)
    cv.via1(xc, oy + ys - VP)
    cv.box("Metal1", xc - PAD / 2, oy + ys - VP - PAD / 2, xc + PAD / 2, oy + ys + PAD / 2)
    cv.box("Metal2", xc - sw / 2, oy + y0, xc + sw / 2, oy + ys)


def drain_tap(cv, st, x, oy, wf, yd, y1, strip=True, sw=SW):
    """A MOS drain stripe st (local box, unit at x) up past the gate bar to two Via1 at yd and a
    Metal2 strap to the macro's top edge y1; with strip, a Via1 column along the stripe whose
    Metal2 strip runs up over the gate bar into the strap (not where a Metal2 gate bus crosses
    there: the mirror array, whose drains feed high-impedance nodes)."""
    xc = x + (st[0] + st[2]) / 2.0
    if strip:
        stripe_vias(cv, st, x, oy)
    if strip and STRIPE_VIAS:
        cv.box("Metal2", xc - STRIPE_W / 2, oy + st[3] - 0.1, xc + STRIPE_W / 2, oy + yd)
    cv.box("Metal1", x + st[0], oy + wf, x + st[2], oy + yd)
    cv.via1(xc, oy + yd)
    cv.via1(xc, oy + yd + VP)
    cv.box("Metal1", xc - PAD / 2, oy + yd - PAD / 2, xc + PAD / 2, oy + yd + VP + PAD / 2)
    cv.box("Metal2", xc - sw / 2, oy + yd, xc + sw / 2, oy + y1)


class MosMacro(Macro):
    """sg13_hv_pmos / sg13_hv_nmos: one PCell with ng*m fingers (LVS combines them).

    Source stripes (even) -> Metal1 bar below the Activ -> pins at the bottom.
    Drain stripes (odd)   -> Metal2 bar above the gate bar -> pins at the top.
    Gates                 -> GatPoly bar above the Activ, contact right of it -> pin at top.
    """

    def __init__(self, layout, dev, pmos, m, unit=0, pcell_name=None, swap_ds=False):
        """swap_ds: the drain net on the even stripes (bottom pins), the source net on the odd ones
        (a MOS's diffusions are interchangeable; LVS and the extraction map them by net)."""
        Macro.__init__(self)
        self.kind = "pmos" if pmos else "nmos"
        self.name = dev.base if unit == 0 else "%s.%d" % (dev.base, unit)
        self.dev = dev
        w = dev.num("w")
        l = dev.num("l")
        ng = int(round(dev.num("ng", 1)))
        self.params = {"w": "%gu" % round(w * m * 1e6, 4), "l": "%gu" % round(l * 1e6, 4),
                       "ng": ng * m}
        self.cell = pcell(layout, pcell_name or ("pmosHV" if pmos else "nmosHV"), self.params)
        act = dbox(cell_shapes(layout, self.cell, "Activ")[0])
        self.act = act
        self.stripes = [dbox(b) for b in cell_shapes(layout, self.cell, "Metal1")]
        self.polys = [dbox(b) for b in cell_shapes(layout, self.cell, "GatPoly")]
        wf = act[3]
        self.wf = wf
        self.act_y = (0.0, wf)                # Activ span (local y): wells and ThickGateOx
        self.y_spad = -0.60                   # source pad centre
        self.y_gbar = (wf + 0.30, wf + 0.66)  # gate poly bar
        self.y_dpad = wf + 1.25               # drain / gate via pads
        self.x_g = snap(act[2] + 0.65)
        self.x0 = -0.62 - 0.3
        self.x1 = self.x_g + 0.155 + 0.8
        self.y0 = self.y_spad - 0.155 - 0.6
        self.y1 = self.y_dpad + 0.155 + 0.6
        s_net, d_net, g_net = dev.net("s"), dev.net("d"), dev.net("g")
        if swap_ds:
            s_net, d_net = d_net, s_net
        # straps wider than SW on the supply and bias nets (DC current; same-side straps sit two
        # stripe pitches apart, so WIDE_STRAP leaves >= 0.4 um of Metal2 space on every kit MOS)
        pitch = (self.stripes[1][0] - self.stripes[0][0]) if len(self.stripes) > 1 else 1.0
        self.strap_w = lambda n: WIDE_STRAP if (n in POWER + BIAS and 2 * pitch - WIDE_STRAP >= 0.4) else SW
        self.stripe_w = dict((id(st), self.strap_w(s_net if i % 2 == 0 else d_net))
                             for i, st in enumerate(self.stripes))
        for i, st in enumerate(self.stripes):
            xc = snap((st[0] + st[2]) / 2.0)
            if i % 2 == 0:
                self.pins.append(Pin(s_net, xc, "bot", self.strap_w(s_net)))
            else:
                self.pins.append(Pin(d_net, xc, "top", self.strap_w(d_net)))
        self.pins.append(Pin(g_net, self.x_g, "top"))

    def draw(self, cv, ox, oy):
        place_inst(cv, self.cell, ox, oy, self.name)
        s = [st for i, st in enumerate(self.stripes) if i % 2 == 0]
        d = [st for i, st in enumerate(self.stripes) if i % 2 == 1]
        ys = self.y_spad
        for st in s:
            source_tap(cv, st, ox, oy, ys, self.y0, self.stripe_w[id(st)])
        if len(s) > 1:
            xa = (s[0][0] + s[0][2]) / 2.0
            xb = (s[-1][0] + s[-1][2]) / 2.0
            cv.box("Metal1", ox + xa - PAD / 2, oy + ys - PAD / 2, ox + xb + PAD / 2, oy + ys + PAD / 2)
        yd = self.y_dpad
        for st in d:
            drain_tap(cv, st, ox, oy, self.wf, yd, self.y1, sw=self.stripe_w[id(st)])
        if len(d) > 1:
            xa = (d[0][0] + d[0][2]) / 2.0
            xb = (d[-1][0] + d[-1][2]) / 2.0
            cv.box("Metal2", ox + xa - PAD / 2, oy + yd - PAD / 2, ox + xb + PAD / 2, oy + yd + PAD / 2)
        # gate: extend every finger to a poly bar, contact right of the Activ
        gb0, gb1 = self.y_gbar
        for p in self.polys:
            cv.box("GatPoly", ox + p[0], oy + p[3] - 0.01, ox + p[2], oy + gb1)
        xg = self.x_g
        cv.box("GatPoly", ox + self.polys[0][0], oy + gb0, ox + xg + 0.15, oy + gb1)
        yc = (gb0 + gb1) / 2.0
        cv.cbox("Cont", ox + xg, oy + yc, 0.16)
        cv.box("Metal1", ox + xg - PAD / 2, oy + yc - 0.13, ox + xg + PAD / 2, oy + yd)
        cv.via1(ox + xg, oy + yd)
        cv.box("Metal2", ox + xg - SW / 2, oy + yd, ox + xg + SW / 2, oy + self.y1)


class MirrorArray(Macro):
    """The PMOS current mirror on one gate as a row of single-finger unit PCells at one pitch, in
    common-centroid order (ccorder.mirror_order), with a dummy unit at each end (and interior
    dummies where the counts need them). Every unit has the same orientation and neighbours on both
    sides. Per unit: source stripe -> Metal1 bar below the Activ (all sources on one net), pins
    at the bottom; drain stripe -> two Via1 above the gate bar -> Metal2 strap -> pin at the top.
    Gates: a GatPoly bar per run of units on one gate net, a contact + Via1 above each unit's
    source stripe, joined by a Metal2 bus; one gate pin per run (a diode-connected unit's bus
    joins its own drain strap instead). A dummy's gate contact and drain stripe join its source
    on Metal1 (gate, drain, source and well on the supply)."""

    GAP = 0.27          # Activ to Activ between units (Act.b 0.21; Metal2 gate strap vs drain strap)
    TAP_GAP = 0.30      # unit Activ to the end n-tap Activ (Act.b 0.21; pSD.d1 0.03 past the 0.18 pSD)
    TAP_W = 0.36        # n-tap Activ width (a contact column, as TapMacro)
    LU_A = 20.0         # LU.a: P+Activ in NWell within 20 um of an n-tap
    own_taps = True

    def __init__(self, layout, units, name="MIRROR"):
        """units: list of (label, dev, inst_name); dev None for a dummy (all terminals on the
        source net of the others)."""
        Macro.__init__(self)
        self.kind = "pmos"
        self.name = name
        self.units = units
        d0 = [u[1] for u in units if u[1] is not None][0]
        self.dev = d0
        w, l = d0.num("w"), d0.num("l")
        self.params = {"w": "%gu" % round(w * 1e6, 4), "l": "%gu" % round(l * 1e6, 4), "ng": 1}
        self.cell = pcell(layout, "pmosHV", self.params)
        act = dbox(cell_shapes(layout, self.cell, "Activ")[0])
        self.act = act
        st = [dbox(b) for b in cell_shapes(layout, self.cell, "Metal1")]
        self.s_st, self.d_st = st[0], st[-1]
        self.poly = [dbox(b) for b in cell_shapes(layout, self.cell, "GatPoly")][0]
        wf = act[3]
        self.wf = wf
        self.pitch = snap(act[2] - act[0] + self.GAP)
        self.act_y = (0.0, wf)
        self.y_spad = -0.60
        self.y_gbar = (wf + 0.30, wf + 0.66)
        self.y_dpad = wf + 1.25
        self.xs = snap((self.s_st[0] + self.s_st[2]) / 2.0)   # source stripe / gate contact x
        self.xd = snap((self.d_st[0] + self.d_st[2]) / 2.0)
        self.vdd = d0.net("s")
        n = len(units)
        # an n-tap just past each end dummy (NW.e1: 0.62 NWell enclosure, +0.3 as TapMacro)
        self.tap_x = (-self.TAP_GAP - self.TAP_W, (n - 1) * self.pitch + act[2] + self.TAP_GAP)
        self.x0 = self.tap_x[0] - 0.62 - 0.3
        self.x1 = self.tap_x[1] + self.TAP_W + 0.62 + 0.3
        half = ((n - 1) * self.pitch + act[2]) / 2.0 + self.TAP_GAP
        if half > self.LU_A - 0.5:
            raise RuntimeError("mirror array of %d units: its centre is %.1f um from the end n-taps "
                               "(LU.a %.0f um); it needs a tap inside" % (n, half, self.LU_A))
        self.y0 = self.y_spad - 0.155 - 0.6
        self.y1 = self.y_dpad + 0.155 + 0.6
        p = self.pitch
        # pin order sets the channel's track order (first = nearest the row): P1's drains (x, the
        # high-impedance node: shortest straps), P2's drains (out), PB, then the gates
        drains = {}
        for i, (lab, dev, nm) in enumerate(units):
            if dev is None:
                continue
            self.pins.append(Pin(self.vdd, i * p + self.xs, "bot"))
            # the reference's drain carries the bias current to RB: a wide strap
            drains.setdefault(lab, []).append(Pin(dev.net("d"), i * p + self.xd, "top",
                                                  WIDE_STRAP if dev.net("d") in BIAS else SW))
        for lab in sorted(drains):
            self.pins += drains[lab]
        for seg in self.segments():
            g = seg[0][2]
            if any(u[1] is not None and u[1].net("d") == g for u in seg[1]):
                continue   # diode: the gate bus joins the drain strap
            mid = seg[0][0] + (seg[0][1] - seg[0][0]) // 2
            self.pins.append(Pin(g, mid * p + self.xs, "top"))

    def segments(self):
        """Runs of consecutive non-dummy units on one gate net: ((i0, i1, net), units)."""
        out, cur = [], None
        for i, u in enumerate(self.units):
            g = u[1].net("g") if u[1] is not None else None
            if g is not None and cur is not None and cur[0][2] == g and cur[0][1] == i - 1:
                cur[0][1] = i
                cur[1].append(u)
                continue
            cur = None
            if g is not None:
                cur = [[i, i, g], [u]]
                out.append(cur)
        return [((c[0][0], c[0][1], c[0][2]), c[1]) for c in out]

    def draw(self, cv, ox, oy):
        p, wf = self.pitch, self.wf
        ys, yd = self.y_spad, self.y_dpad
        gb0, gb1 = self.y_gbar
        yc = (gb0 + gb1) / 2.0
        s, d, po = self.s_st, self.d_st, self.poly
        n = len(self.units)
        for i, (lab, dev, nm) in enumerate(self.units):
            x = ox + i * p
            place_inst(cv, self.cell, x, oy, nm)
            # gate finger up to the gate bar height, contact above the source stripe
            cv.box("GatPoly", x + po[0], oy + po[3] - 0.01, x + po[2], oy + gb1)
            cv.box("GatPoly", x + self.xs - 0.15, oy + gb0, x + po[2], oy + gb1)
            cv.cbox("Cont", x + self.xs, oy + yc, 0.16)
            cv.cbox("Metal1", x + self.xs, oy + yc, PAD)
            if dev is None:
                # dummy: source, gate contact and drain stripe join the source bar on Metal1
                cv.box("Metal1", x + s[0], oy + ys, x + s[2], oy + 0.0)
                cv.box("Metal1", x + self.xs - PAD / 2, oy + yc - PAD / 2, x + d[2], oy + yc + PAD / 2)
                cv.box("Metal1", x + d[0], oy + ys, x + d[2], oy + yc + PAD / 2)
                continue
            source_tap(cv, s, x, oy, ys, self.y0)
            # a diode unit's (PB's) gate bus is its own drain net: its drain strip may cross it
            drain_tap(cv, d, x, oy, wf, yd, self.y1, strip=dev.net("d") == dev.net("g"),
                      sw=WIDE_STRAP if dev.net("d") in BIAS else SW)
            # gate Via1 on the contact
            cv.cbox("Via1", x + self.xs, oy + yc, VIA)
        # end n-taps (Activ without pSD, a contact column, Metal1) on the source bar, which runs
        # under every unit (the dummies' drains and gates join it)
        for xt in self.tap_x:
            TapMacro.draw_strip(cv, ox + xt, oy, self.TAP_W, wf)
            cv.box("Metal1", ox + xt + 0.025, oy + ys - PAD / 2, ox + xt + self.TAP_W - 0.025, oy + wf)
        cv.box("Metal1", ox + self.tap_x[0] + 0.025, oy + ys - PAD / 2,
               ox + self.tap_x[1] + self.TAP_W - 0.025, oy + ys + PAD / 2)
        for (i0, i1, g), us in self.segments():
            xa, xb = ox + i0 * p, ox + i1 * p
            cv.box("GatPoly", xa + self.xs - 0.15, oy + gb0, xb + po[2], oy + gb1)
            xe = xb + self.xs + PAD / 2
            for j, u in enumerate(us):
                if u[1].net("d") == g:
                    # diode-connected unit: its drain strap comes down to the gate bus
                    xu = xa + j * p
                    xe = max(xe, xu + self.xd + SW / 2)
                    cv.box("Metal2", xu + self.xd - SW / 2, oy + yc - PAD / 2, xu + self.xd + SW / 2,
                           oy + yd)
            cv.box("Metal2", xa + self.xs - PAD / 2, oy + yc - PAD / 2, xe, oy + yc + PAD / 2)
            for pn in self.pins:
                if pn.net == g and pn.side == "top" and xa - ox <= pn.x <= xb - ox + p / 2:
                    cv.box("Metal2", ox + pn.x - SW / 2, oy + yc, ox + pn.x + SW / 2, oy + self.y1)


class TapMacro(Macro):
    """Hand-drawn well/substrate tie: Activ strip with a contact column and Metal1.

    ntap (in the PMOS NWell): Activ without pSD, net vdd.
    ptap (NMOS row): Activ + pSD, net vss.
    """

    def __init__(self, kind, net, height):
        Macro.__init__(self)
        self.kind = kind
        self.net = net
        self.hgt = max(1.0, height)
        self.act_y = (0.0, self.hgt)
        self.aw = 0.36
        self.x0, self.x1 = -0.9, self.aw + 0.9
        self.y_pad = self.hgt + 1.25
        self.y0 = -0.60 - 0.155 - 0.6
        self.y1 = self.y_pad + 0.155 + 0.6
        self.xc = self.aw / 2.0
        self.pins.append(Pin(net, self.xc, "top"))

    @staticmethod
    def draw_strip(cv, x, y, aw, h):
        """The tap's Activ strip (x, y)..(x+aw, y+h) with a centred column of contacts."""
        cv.box("Activ", x, y, x + aw, y + h)
        n = int((h - 0.14 - 0.16) / 0.36) + 1
        yc = 0.07 + (h - 0.14 - 0.16 - (n - 1) * 0.36) / 2.0
        xc = x + aw / 2.0
        for i in range(n):
            cv.box("Cont", xc - 0.08, y + snap(yc + i * 0.36), xc + 0.08, y + snap(yc + i * 0.36) + 0.16)

    def draw(self, cv, ox, oy):
        aw, h = self.aw, self.hgt
        self.draw_strip(cv, ox, oy, aw, h)
        if self.kind == "ptap":
            cv.box("pSD", ox - 0.2, oy - 0.2, ox + aw + 0.2, oy + h + 0.2)
        cv.box("Metal1", ox + 0.025, oy, ox + aw - 0.025, oy + self.y_pad)
        cv.via1(ox + self.xc, oy + self.y_pad)
        cv.box("Metal2", ox + self.xc - SW / 2, oy + self.y_pad, ox + self.xc + SW / 2, oy + self.y1)


class RppdMacro(Macro):
    """rppd: one PCell per unit (m units side by side), laid with its longer side along the row:
    a long resistor (l > w) turned by 90 degrees costs row width, not row height (a -> right pad,
    strap down; b -> left pad, strap up); a short wide one (w >= l: the Q2 collector stoppers,
    RE) stays upright, its pads at the bottom (a, strap down) and top (b, strap up), so its width
    does not make the row taller."""

    def __init__(self, layout, dev, unit):
        Macro.__init__(self)
        self.kind = "rppd"
        self.name = dev.base if unit == 0 else "%s.%d" % (dev.base, unit)
        self.dev = dev
        self.params = {"w": "%gu" % round(dev.num("w") * 1e6, 4),
                       "l": "%gu" % round(dev.num("l") * 1e6, 4),
                       "b": int(round(dev.num("b", 0)))}
        self.cell = pcell(layout, "rppd", self.params)
        self.upright = dev.num("w") >= dev.num("l")
        self.rot = pya.DTrans(pya.DTrans.R0 if self.upright else pya.DTrans.R90)
        pads = []
        for b in cell_shapes(layout, self.cell, "Metal1"):
            pads.append((b.bottom, dbox(b.to_dtype(0.001).transformed(self.rot).to_itype(0.001))))
        pads.sort(key=lambda t: t[0])
        self.pad_a, self.pad_b = pads[0][1], pads[-1][1]
        bb = dbox(self.cell.bbox().to_dtype(0.001).transformed(self.rot).to_itype(0.001))
        self.x0, self.x1 = bb[0] - 0.5, bb[2] + 0.5
        self.y0, self.y1 = bb[1] - 0.6, bb[3] + 0.6
        self.xa = snap((self.pad_a[0] + self.pad_a[2]) / 2.0)
        self.xb = snap((self.pad_b[0] + self.pad_b[2]) / 2.0)
        self.yc = snap((self.pad_a[1] + self.pad_a[3]) / 2.0)
        if self.upright:
            # the pads lie across the body's ends: straps as wide as the pads, away from it
            self.sw = snap(self.pad_a[2] - self.pad_a[0])
            self.sxa = (snap(self.pad_a[0]), snap(self.pad_a[2]))
            self.sxb = (snap(self.pad_b[0]), snap(self.pad_b[2]))
        else:
            # Metal2 strap 1.0 wide, widened away from the resistor body (a: right, b: left)
            self.sw = 1.0
            self.sxa = (snap(self.pad_a[0]), snap(self.pad_a[0] + self.sw))
            self.sxb = (snap(self.pad_b[2] - self.sw), snap(self.pad_b[2]))
        self.pins.append(Pin(dev.net("a"), snap(sum(self.sxa) / 2.0), "bot", self.sw))
        self.pins.append(Pin(dev.net("b"), snap(sum(self.sxb) / 2.0), "top", self.sw))

    def draw(self, cv, ox, oy):
        inst = cv.cell.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(
            pya.Trans.R0 if self.upright else pya.Trans.R90, um(ox), um(oy))))
        inst.set_property(1, self.name)
        e = PAD_EXT
        for k, (pad, sx, yl, yh) in enumerate(((self.pad_a, self.sxa, self.y0, self.pad_a[3]),
                                               (self.pad_b, self.sxb, self.pad_b[1], self.y1))):
            # the contact head's Metal1 widened by PAD_EXT away from the body (a: down or right,
            # b: up or left, under the strap) for a second row of Via1: a 1 um wide head had two
            # Via1 (4.5 ohm a side, against RB's ~330 ohm in the bias reference)
            if self.upright:
                m1 = (pad[0], pad[1] - e, pad[2], pad[3]) if k == 0 else (pad[0], pad[1], pad[2], pad[3] + e)
            else:
                m1 = (pad[0], pad[1], pad[2] + e, pad[3]) if k == 0 else (pad[0] - e, pad[1], pad[2], pad[3])
            cv.box("Metal1", ox + m1[0], oy + m1[1], ox + m1[2], oy + m1[3])
            cv.varray("Via1", ox + m1[0] + 0.055, oy + m1[1] + 0.06, ox + m1[2] - 0.055, oy + m1[3] - 0.06)
            cv.box("Metal2", ox + min(sx[0], m1[0]), oy + min(pad[1], m1[1]), ox + max(sx[1], m1[2]),
                   oy + max(pad[3], m1[3]))
            cv.box("Metal2", ox + sx[0], oy + yl, ox + sx[1], oy + yh)


class NpnMacro(Macro):
    """npn13G2 PCell with full-width low-R straps:
    C: top Metal1 bar widened upward, Via1 array, full-width Metal2 strap -> top pin.
    B: bottom Metal1 bar widened downward and out to the macro's left edge, a Via1 array under its
       left end (left of the emitter plate), Metal2 strap -> bottom pin.
    E: the emitter Metal2 plate continues down at its full width and, below the plate, widens out
       to the macro's right edge -> bottom pin. The emitter carries all of the device's current:
       the strap is short and wide (Nx 1: 4.2 um, was 0.45 um; 1.6 -> 0.2 ohm extracted) and lands
       on the emitter bus with a Via2 array across its width."""

    BW_OUT = 1.5  # base Metal2 strap width out of the macro (to the in track): the base's series
    # resistance is input noise (0.6 um: +0.15 dB NF post-layout), its width in-to-vss capacitance

    def __init__(self, layout, dev, unit):
        Macro.__init__(self)
        self.kind = "npn"
        self.name = dev.base if unit == 0 else "%s.%d" % (dev.base, unit)
        self.dev = dev
        self.nx = int(round(dev.num("nx", 1)))
        self.cell = pcell(layout, "npn13G2", {"Nx": self.nx})
        m1 = [dbox(b) for b in cell_shapes(layout, self.cell, "Metal1")]
        m1.sort(key=lambda b: b[1])
        self.bbar, self.cbar = m1[0], m1[-1]
        self.islands = sorted(m1[1:-1])       # emitter Metal1 islands, one per emitter
        self.via_rows = sorted(set(snap((b.bottom + b.top) / 2000.0)
                                   for b in cell_shapes(layout, self.cell, "Via1")))
        self.eplate = dbox(cell_shapes(layout, self.cell, "Metal2")[0])
        bb = dbox(self.cell.bbox())
        self.bb = bb
        self.x0, self.x1 = bb[0] - 0.3, bb[2] + 0.3
        self.y0, self.y1 = bb[1] - 0.3, bb[3] + 0.3
        c = self.cbar
        self.xc_c = snap((c[0] + c[2]) / 2.0)
        self.cw = snap(c[2] - c[0])
        e = self.eplate
        # base via array under the base bar's left end, clear of the emitter plate; the strap out
        # of the macro is BW_OUT wide at the left edge, 0.9 um or more from the emitter strap
        # (their side-by-side run is in-to-vss capacitance)
        self.bx = (snap(bb[0] + 0.05), snap(e[0] - 0.3))
        self.bxo = (self.bx[0], snap(self.bx[0] + self.BW_OUT))
        self.x_b = snap((self.bxo[0] + self.bxo[1]) / 2.0)
        # emitter strap width a multiple of 10 nm (its half-width stays on the 5 nm grid)
        self.ex = (snap(e[0]), snap(e[0] + int((bb[2] - 0.05 - e[0]) / 0.01) * 0.01))
        self.x_e = snap((self.ex[0] + self.ex[1]) / 2.0)
        self.y_cpad = 2.2
        self.y_bpad = -2.2
        self.pins.append(Pin(dev.net("c"), self.xc_c, "top", self.cw))
        self.pins.append(Pin(dev.net("b"), self.x_b, "bot", self.BW_OUT))
        self.pins.append(Pin(dev.net("e"), self.x_e, "bot", self.ex[1] - self.ex[0]))
        for p, t in zip(self.pins, ("c", "b", "e")):
            p.term = t

    def draw(self, cv, ox, oy):
        place_inst(cv, self.cell, ox, oy, self.name)
        c = self.cbar
        # collector: Metal1 c[1]..2.65, Via1 array 1.6..2.55, Metal2 1.5..top
        cv.box("Metal1", ox + c[0], oy + c[1], ox + c[2], oy + 2.65)
        cv.varray("Via1", ox + c[0] + VM, oy + 1.6, ox + c[2] - VM, oy + 2.55)
        cv.box("Metal2", ox + c[0], oy + 1.5, ox + c[2], oy + self.y1)
        b = self.bbar
        # base: Metal1 bar out to the left and widened down to -2.65 there (not under the emitter
        # strap: M1-M2 overlap is in-to-vss capacitance), Via1 array on it, Metal2 strap narrowing
        # to BW_OUT below the array
        cv.box("Metal1", ox + min(b[0], self.bx[0]), oy + b[1], ox + b[2], oy + b[3])
        cv.box("Metal1", ox + self.bx[0], oy - 2.65, ox + self.bx[1], oy + b[3])
        cv.varray("Via1", ox + self.bx[0] + VM, oy - 2.55, ox + self.bx[1] - VM, oy + b[3] - 0.12)
        cv.box("Metal2", ox + self.bx[0], oy - 2.65, ox + self.bx[1], oy + b[3] - 0.02)
        cv.box("Metal2", ox + self.bxo[0], oy + self.y0, ox + self.bxo[1], oy - 2.6)
        # emitter fingers: one Metal1 plate over every emitter island (the PCell leaves one island
        # per emitter, each with its own 2x4 Via1) with more Via1 columns beside and between the
        # islands under the Metal2 plate: 8 -> 16 Via1 at Nx 1 (9 ohm each extracted). kpex puts the
        # device's emitter terminal on ONE island; without the plate an Nx 4 device's whole current
        # crossed that island's 8 vias (1.13 ohm extracted against 0.28 ohm in silicon, where every
        # finger feeds its own vias): the plate lets the extracted network share it as silicon does.
        e = self.eplate
        isl = self.islands
        x0, x1 = isl[0][0] + 0.35 - 0.875, isl[-1][0] + 0.35 + 0.875
        cv.box("Metal1", ox + x0, oy + isl[0][1], ox + x1, oy + isl[0][3])
        cols = [isl[0][0] + 0.35 - 0.70, isl[-1][0] + 0.35 + 0.70]
        cols += [(a[2] + b[0]) / 2.0 for a, b in zip(isl, isl[1:])]
        for xc in cols:
            for yc in self.via_rows:
                cv.cbox("Via1", ox + snap(xc), oy + yc, VIA)
        cv.box("Metal2", ox + e[0], oy + self.y0, ox + e[2], oy + e[1] + 0.01)
        cv.box("Metal2", ox + e[0], oy + self.y0, ox + self.ex[1], oy + b[1] - 0.3)


class CapMacro(Macro):
    """cap_cmim PCell; p -> TopMetal1 plate, m -> Metal5 plate; both reach Metal2 pins at the
    bottom through via stacks: the Metal5 plate by a Metal5 tab (stack at Y_BOT), the TopMetal1
    plate by a TopMetal1 tab, TopVia1 onto a Metal5 island further down (stack at Y_TOP)."""

    Y_BOT = -2.2
    Y_TOP = -4.7
    TAB = 3.0           # TopMetal1 tab width (TM1.a >= 1.64); room for a 2x2 TopVia1 array
    SB = 2.0            # bottom-plate via stack (Metal5..Metal2) square
    IH = 2.6            # Metal5 island / top stack height (width = TAB)
    PW = 2.0            # Metal2 pin strap width

    def _plates(self, layout, dev, unit):
        """The cmim PCell of *dev* (unit *unit*): size, parameters, cell, TopMetal1 plate box."""
        Macro.__init__(self)
        self.kind = "cmim"
        self.name = dev.base if unit == 0 else "%s.%d" % (dev.base, unit)
        self.dev = dev
        self.cw = dev.num("w") * 1e6
        self.cl = dev.num("l") * 1e6
        self.params = {"w": "%gu" % round(self.cw, 4), "l": "%gu" % round(self.cl, 4)}
        self.cell = pcell(layout, "cmim", self.params)
        self.tm = dbox(cell_shapes(layout, self.cell, "TopMetal1")[0])

    def __init__(self, layout, dev, unit):
        self._plates(layout, dev, unit)
        tm = self.tm
        t = self.TAB
        small = (tm[2] - tm[0]) < t + 0.5 or (tm[3] - tm[1]) < t + 0.5
        if small:
            # the tab swallows the whole (small) top plate
            self.x_top = snap(tm[0] + t / 2.0)
            self.tab = (tm[0], self.Y_TOP - self.IH / 2.0, max(tm[2], tm[0] + t), max(tm[3], tm[1] + t))
        else:
            self.x_top = snap(max(tm[0] + t / 2.0, self.cw * 0.25))
            self.tab = (self.x_top - t / 2.0, self.Y_TOP - self.IH / 2.0, self.x_top + t / 2.0, tm[1] + 1.0)
        self.x_bot = snap(max(self.x_top + 4.5, self.cw * 0.75))
        self.x0 = -0.6 - 1.0
        self.x1 = max(self.cw + 0.6, self.x_bot + self.SB / 2.0, self.tab[2]) + 1.0
        self.y0 = self.Y_TOP - self.IH / 2.0 - 0.5
        self.y1 = max(self.cl + 0.6, self.tab[3]) + 1.0
        self.pins.append(Pin(dev.net("p"), self.x_top, "bot", self.PW))
        self.pins.append(Pin(dev.net("m"), self.x_bot, "bot", self.PW))

    def _stack(self, cv, x, y, w, h):
        """Metal5 -> Via4 -> M4 -> Via3 -> M3 -> Via2 -> M2 at (x, y): w x h pads, via arrays."""
        for v, m in (("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2")):
            cv.cbox(m, x, y, w, h)
            cv.varray(v, x - w / 2.0 + VM, y - h / 2.0 + VM, x + w / 2.0 - VM, y + h / 2.0 - VM)

    def draw(self, cv, ox, oy):
        place_inst(cv, self.cell, ox, oy, self.name)
        # bottom plate: Metal5 tab from the plate's lower edge down to its stack
        xb, yb = self.x_bot, self.Y_BOT
        sb = self.SB
        cv.box("Metal5", ox + min(xb - sb / 2.0, self.cw + 0.1), oy + yb - sb / 2.0, ox + xb + sb / 2.0, oy - 0.3)
        self._stack(cv, ox + xb, oy + yb, sb, sb)
        cv.box("Metal2", ox + xb - self.PW / 2, oy + self.y0, ox + xb + self.PW / 2, oy + yb)
        # top plate: TopMetal1 tab down past the bottom-plate tab, TopVia1 to a Metal5 island
        xt, yt = self.x_top, self.Y_TOP
        t = self.tab
        cv.box("TopMetal1", ox + t[0], oy + t[1], ox + t[2], oy + t[3])
        iw, ih = self.TAB, self.IH
        cv.cbox("Metal5", ox + xt, oy + yt, iw, ih)
        cv.varray("TopVia1", ox + xt - iw / 2.0 + 0.42, oy + yt - ih / 2.0 + 0.42,
                  ox + xt + iw / 2.0 - 0.42, oy + yt + ih / 2.0 - 0.42, size=0.42, pitch=0.84)
        self._stack(cv, ox + xt, oy + yt, iw, ih)
        cv.box("Metal2", ox + xt - self.PW / 2, oy + self.y0, ox + xt + self.PW / 2, oy + yt)


class SideCapMacro(Macro):
    """cap_cmim drawn low enough for the HBT row (l <= ~5.9 um): both plates reach their via
    stacks beside the plate instead of below it. p (TopMetal1 plate) by a TopMetal1 tab to the
    left onto a Metal5 island (TopVia1), m (Metal5 plate) by a Metal5 tab to the right; each stack
    (Metal5..Metal2) sits at the plate's mid-height. pin_p / pin_m: which plate gets a bottom pin
    (a plate without one is joined inside a composite macro)."""

    TAB = CapMacro.TAB
    IH = CapMacro.IH
    SB = CapMacro.SB
    PW = CapMacro.PW
    GAP = 0.6           # Metal5 island to the bottom plate (M5 space is far less; CapMacro's margin)

    def __init__(self, layout, dev, unit, pin_p=True, pin_m=True):
        CapMacro._plates(self, layout, dev, unit)
        self.m5 = dbox(cell_shapes(layout, self.cell, "Metal5")[0])
        self.yc = snap(self.cl / 2.0)
        self.x_top = snap(self.m5[0] - self.GAP - self.TAB / 2.0)
        self.x_bot = snap(self.m5[2] + self.SB / 2.0)
        self.x0 = self.x_top - self.TAB / 2.0 - 0.5
        self.x1 = self.x_bot + self.SB / 2.0 + 0.5
        self.y0 = min(self.m5[1], self.yc - self.IH / 2.0) - 0.3
        self.y1 = max(self.m5[3], self.yc + self.IH / 2.0) + 0.3
        if pin_p:
            self.pins.append(Pin(dev.net("p"), self.x_top, "bot", self.PW))
        if pin_m:
            self.pins.append(Pin(dev.net("m"), self.x_bot, "bot", self.PW))
        self.pin_p, self.pin_m = pin_p, pin_m

    def draw(self, cv, ox, oy):
        place_inst(cv, self.cell, ox, oy, self.name)
        yc = self.yc
        # bottom plate: the Metal5 plate runs on into the stack at its right
        sb = self.SB
        cv.box("Metal5", ox + self.m5[2] - 0.1, oy + yc - sb / 2.0, ox + self.x_bot + sb / 2.0, oy + yc + sb / 2.0)
        CapMacro._stack(self, cv, ox + self.x_bot, oy + yc, sb, sb)
        if self.pin_m:
            cv.box("Metal2", ox + self.x_bot - self.PW / 2, oy + self.y0, ox + self.x_bot + self.PW / 2, oy + yc)
        # top plate: TopMetal1 tab left over the bottom plate's margin onto the island
        iw, ih, xt = self.TAB, self.IH, self.x_top
        cv.box("TopMetal1", ox + xt - iw / 2.0, oy + yc - ih / 2.0, ox + self.tm[0] + 0.5, oy + yc + ih / 2.0)
        cv.cbox("Metal5", ox + xt, oy + yc, iw, ih)
        cv.varray("TopVia1", ox + xt - iw / 2.0 + 0.42, oy + yc - ih / 2.0 + 0.42,
                  ox + xt + iw / 2.0 - 0.42, oy + yc + ih / 2.0 - 0.42, size=0.42, pitch=0.84)
        CapMacro._stack(self, cv, ox + xt, oy + yc, iw, ih)
        if self.pin_p:
            cv.box("Metal2", ox + xt - self.PW / 2, oy + self.y0, ox + xt + self.PW / 2, oy + yc)


class SeriesRCMacro(Macro):
    """A resistor and a MIM in series on a node of their own (the LNA's input stabiliser: rppd
    from `in`, MIM to vss), one macro low enough for the HBT row: the rppd upright at the left,
    its top pad joined in Metal2 to the MIM's top-plate stack, so the private node never reaches
    a channel. Pins at the bottom: the resistor's other net (a strap BW_OUT wide, as the HBT
    bases: its run across the emitter bus is capacitance to vss) and the MIM's bottom plate."""

    BW = NpnMacro.BW_OUT

    def __init__(self, layout, r_dev, c_dev):
        Macro.__init__(self)
        self.kind = "rc"
        self.name = r_dev.base
        self.dev = r_dev
        self.r = RppdMacro(layout, r_dev, 0)
        self.c = SideCapMacro(layout, c_dev, 0, pin_p=False)
        node = r_dev.net("b")
        if not self.r.upright or c_dev.net("p") != node:
            raise RuntimeError("SeriesRC %s/%s: expects an upright rppd whose second terminal is the "
                               "MIM's top plate" % (r_dev.base, c_dev.base))
        c, r = self.c, self.r
        # the rppd's top pad level with the MIM's top-plate stack (its Metal2 pad)
        self.r_oy = snap(c.yc - (r.pad_b[1] + r.pad_b[3]) / 2.0)
        self.r_ox = snap(c.x0 - r.x1 - 0.5)
        self.x0 = self.r_ox + r.x0
        self.x1 = c.x1
        self.y0 = min(c.y0, self.r_oy + r.y0)
        self.y1 = max(c.y1, self.r_oy + r.y1)
        self.x_in = snap(self.r_ox + r.xa)
        self.pins.append(Pin(r_dev.net("a"), self.x_in, "bot", self.BW))
        self.pins.append(Pin(c_dev.net("m"), c.x_bot, "bot", c.PW))

    def recentre(self, yc):
        """Move the content so its vertical centre sits at local y *yc* (a row's HBT centre: the
        macro then adds no height to the row when it is no taller than the HBTs)."""
        d = snap(yc - (self.y0 + self.y1) / 2.0)
        self.dy += d
        self.y0 += d
        self.y1 += d

    dy = 0.0

    def draw(self, cv, ox, oy):
        r, c = self.r, self.c
        oy += self.dy
        rx, ry = ox + self.r_ox, oy + self.r_oy
        r.draw(cv, rx, ry)
        # the resistor's bottom strap on down to the macro edge, BW wide
        cv.box("Metal2", ox + self.x_in - self.BW / 2, oy + self.y0 - self.dy, ox + self.x_in + self.BW / 2,
               ry + r.y0 + 0.01)
        # its top pad to the MIM's top-plate stack (Metal2 pad IH tall at the stack)
        cv.box("Metal2", rx + r.sxb[0], ry + r.pad_b[1], ox + c.x_top, ry + r.y1)
        c.draw(cv, ox, oy)
        cv.box("Metal2", ox + c.x_bot - c.PW / 2, oy + self.y0 - self.dy, ox + c.x_bot + c.PW / 2, oy + c.y0 + 0.01)


class Flip(Macro):
    """A macro mirrored about its local x axis (y -> -y): its pins leave through the other
    edge. Lets a row face the neighbour its RF nets go to (short x / b3 / out runs). Drawn in
    a child cell placed with a mirror (M0), so the PCells inside are untouched."""

    def __init__(self, inner):
        Macro.__init__(self)
        self.inner = inner
        self.kind = inner.kind
        self.name = inner.name
        self.dev = getattr(inner, "dev", None)
        self.nx = getattr(inner, "nx", None)
        self.x0, self.x1 = inner.x0, inner.x1
        self.y0, self.y1 = -inner.y1, -inner.y0
        for p in inner.pins:
            q = Pin(p.net, p.x, "bot" if p.side == "top" else "top", p.w)
            if hasattr(p, "term"):
                q.term = p.term
            self.pins.append(q)
        if hasattr(inner, "act_y"):
            self.act_y = (-inner.act_y[1], -inner.act_y[0])
        self.ox = inner.ox

    def draw(self, cv, ox, oy):
        child = cv.ly.create_cell("flip_" + self.name.replace(".", "_"))
        self.inner.draw(Canvas(cv.ly, child), 0.0, 0.0)
        cv.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Trans.M0, um(ox), um(oy))))


class GuardRing(object):
    """Contacted p+ substrate ring (Activ + pSD + Cont + Metal1) around a row of HBTs."""

    AW = 0.60      # Activ / Metal1 ring width
    PSD = 0.20     # pSD enclosure of the ring Activ
    GAP = 1.20     # HBT macro bbox to ring inner edge

    def __init__(self, x0, y0, x1, y1):
        self.inner = (x0, y0, x1, y1)
        a = self.AW
        self.outer = (x0 - a, y0 - a, x1 + a, y1 + a)

    def draw(self, cv):
        x0, y0, x1, y1 = self.outer
        a = self.AW
        ix0, iy0, ix1, iy1 = self.inner
        for lay in ("Activ", "Metal1"):
            cv.box(lay, x0, y0, x1, iy0)
            cv.box(lay, x0, iy1, x1, y1)
            cv.box(lay, x0, iy0, ix0, iy1)
            cv.box(lay, ix1, iy0, x1, iy1)
        p = self.PSD
        cv.box("pSD", x0 - p, y0 - p, x1 + p, iy0 + p)
        cv.box("pSD", x0 - p, iy1 - p, x1 + p, y1 + p)
        cv.box("pSD", x0 - p, iy0 - p, ix0 + p, iy1 + p)
        cv.box("pSD", ix1 - p, iy0 - p, x1 + p, iy1 + p)
        # contacts: 0.16 at 0.40 pitch along the ring centre line
        cs, pitch = 0.16, 0.40
        cx0, cy0 = x0 + a / 2.0, y0 + a / 2.0
        cx1, cy1 = x1 - a / 2.0, y1 - a / 2.0
        n = int((cx1 - cx0) / pitch)
        step = (cx1 - cx0) / n
        for i in range(n + 1):
            x = snap(cx0 + i * step)
            cv.cbox("Cont", x, cy0, cs)
            cv.cbox("Cont", x, cy1, cs)
        n = int((cy1 - cy0) / pitch)
        step = (cy1 - cy0) / n
        for i in range(1, n):
            y = snap(cy0 + i * step)
            cv.cbox("Cont", cx0, y, cs)
            cv.cbox("Cont", cx1, y, cs)


# ---------------------------------------------------------------- rows and routing
class Row(object):
    def __init__(self, kind):
        self.kind = kind
        self.macros = []
        self.ring = None
        self.y_base = 0.0     # y of the row's bottom edge (macro y0 aligned here)
        self.height = 0.0
        self.x_end = 0.0
        self.extra_pins = []  # (net, abs_x, side, abs_edge_y) pins not in macros (ring)


def mirror_units(sc):
    """The P1/P2 mirror as common-centroid units (MirrorArray), or None.

    Joins: P1 and P2 (the matched pair: Q3's current is Q2's minus P2's, and Q2 copies Q1),
    the reference PB when it is one unit of the same W/L (diode on the gate net, RC-filtered to
    P1/P2's gate: same DC gate voltage), and the dummy device PD (every terminal on the source
    net, same W/L; m = 2 end dummies + the interior ones). The trim legs PT*/PU* on the same gate
    stay in the generic rows: another unit width (wt), in triode behind switches, and their
    error is what the trim calibration takes out."""
    by = dict((d.base.upper(), d) for d in sc.devices if d.kind == "pmos")
    p1, p2, pb, pd = by.get("P1"), by.get("P2"), by.get("PB"), by.get("PD")
    if p1 is None or p2 is None or pd is None:
        return None

    def unit_of(d):
        return (round(d.num("w"), 12), round(d.num("l"), 12), int(round(d.num("ng", 1))))

    if unit_of(p1) != unit_of(p2) or unit_of(pd) != unit_of(p1) or unit_of(p1)[2] != 1:
        return None
    if p1.net("g") != p2.net("g") or len(set(pd.nodes)) != 1 or pd.net("s") != p1.net("s"):
        return None
    a, b = int(round(p1.num("m"))), int(round(p2.num("m")))
    ref = pb is not None and unit_of(pb) == unit_of(p1) and int(round(pb.num("m"))) == 1 \
        and pb.net("s") == p1.net("s")
    ndum = int(round(pd.num("m")))
    if ndum < 2:
        raise RuntimeError("PD: %d dummy units, the mirror array needs one at each end" % ndum)
    order = ccorder.mirror_order(a, b, 1 if ref else 0, ndum - 2)
    if order is None:
        raise RuntimeError("mirror array: no exact common-centroid order for P1 m=%d, P2 m=%d with "
                           "%d interior dummies (netlist PD m=%d)" % (a, b, ndum - 2, ndum))
    count = {"A": 0, "B": 0, "R": 0, "D": 0}
    units = [("D", None, pd.base)]
    count["D"] = 1
    devs = {"A": p1, "B": p2, "R": pb, "D": None}
    base = {"A": p1.base, "B": p2.base, "R": pb.base if ref else "", "D": pd.base}
    for lab in order + ["D"]:
        k = count[lab]
        count[lab] += 1
        units.append((lab, devs[lab], base[lab] if k == 0 else "%s.%d" % (base[lab], k)))
    used = [p1, p2, pd] + ([pb] if ref else [])
    return units, used


def series_rc(sc):
    """(rppd, cmim) pairs in series on a node no other device and no pin touches, the MIM's other
    plate on a supply (the LNA's input stabiliser): drawn as one SeriesRCMacro."""
    users = {}
    for d in sc.devices:
        for n in d.nodes:
            users.setdefault(n, []).append(d)
    out = []
    for d in sc.devices:
        if d.kind != "rppd" or int(round(d.num("m", 1))) != 1:
            continue
        n = d.net("b")
        u = users.get(n, [])
        if n in sc.pins or n in POWER or len(u) != 2:
            continue
        c = [o for o in u if o is not d and o.kind == "cmim" and o.net("p") == n and o.net("m") in POWER]
        if c and d.num("w") >= d.num("l"):
            out.append((d, c[0]))
    return out


def build_macros(layout, sc):
    macros = {"npn": [], "nmos": [], "rppd": [], "pmos": [], "cmim": [], "rc": []}
    mir = mirror_units(sc)
    skip = set()
    if mir is not None:
        macros["pmos"].append(MirrorArray(layout, mir[0]))
        skip = set(id(d) for d in mir[1])
    for r, c in series_rc(sc):
        macros["rc"].append(SeriesRCMacro(layout, r, c))
        skip |= {id(r), id(c)}
    # a supply-fed MOS whose drain is another MOS's source (a trim leg PT/PU feeding its series
    # switch ST/SU) is drawn with its diffusions swapped: the inner node then leaves both devices
    # on the same side, one short track in one channel, instead of a track in each channel joined
    # by a trunk in the right-hand column (the legs' inner nodes cost 0.09 mA of supply current
    # post-layout; their current runs in series through that wiring)
    mos_sources = {}
    for d in sc.devices:
        if d.kind in ("pmos", "nmos"):
            mos_sources.setdefault(d.net("s"), []).append(d)
    for d in sc.devices:
        if id(d) in skip:
            continue
        m = int(round(d.num("m", 1)))
        swap = SWAP_LEGS and d.kind in ("pmos", "nmos") and d.net("s") in POWER and \
            any(o is not d for o in mos_sources.get(d.net("d"), []))
        if d.kind in ("pmos", "nmos"):
            # m units as one PCell with ng*m fingers, split so no block exceeds MAX_FINGERS
            ng = int(round(d.num("ng", 1)))
            per = max(1, MAX_FINGERS // ng)
            left, u = m, 0
            while left > 0:
                k = min(per, left)
                macros[d.kind].append(MosMacro(layout, d, d.kind == "pmos", k, u, swap_ds=swap))
                left -= k
                u += 1
        elif d.kind == "rppd":
            for u in range(m):
                macros["rppd"].append(RppdMacro(layout, d, u))
        elif d.kind == "npn":
            for u in range(m):
                macros["npn"].append(NpnMacro(layout, d, u))
        elif d.kind == "cmim":
            for u in range(m):
                macros["cmim"].append(CapMacro(layout, d, u))
    return macros


def pack_rows(kind, items, width, gap=MACRO_GAP, tap_factory=None, tap_every=14.0):
    """Pack macros left to right into rows no wider than `width` (a macro wider than that
    gets a row of its own). With tap_factory every row starts and ends with a tap and gets
    one wherever the next macro would end more than 2*tap_every um after the last tap. A macro
    with own_taps (the mirror array) carries a tap at each end and needs none beside it."""
    rows = []
    r = None
    x = last_tap = 0.0

    def add(m):
        m.ox = x - m.x0
        r.macros.append(m)
        return m.ox + m.x1 + gap

    def new_row():
        rr = Row(kind)
        rows.append(rr)
        return rr

    def tapped(m):
        return tap_factory is None or getattr(m, "own_taps", False)

    for m in items:
        need = m.x1 - m.x0
        if r is not None and x + need > width:
            if not tapped(r.macros[-1]):
                x = add(tap_factory())
            r = None
        if r is None:
            r = new_row()
            x = 0.0
            if not tapped(m):
                t = tap_factory()
                x = add(t)
                last_tap = t.ox
        if not tapped(m) and (x + need) - last_tap > 2 * tap_every:
            t = tap_factory()
            x = add(t)
            last_tap = t.ox
        x = add(m)
        if tapped(m) and tap_factory is not None:
            last_tap = m.ox + m.x1
    if r is not None and not tapped(r.macros[-1]):
        add(tap_factory())
    return rows


def row_width(rw):
    return max(m.ox + m.x1 for m in rw.macros) - min(m.ox + m.x0 for m in rw.macros)


def generate(netlist, out):
    """Build the layout for a few row widths, keep the one with the smallest bbox, write it."""
    sc = spice_parse.parse(netlist)
    if ROW_WIDTH:
        cands = [ROW_WIDTH]
    else:
        cands = [None, 1.25, 1.5, 1.75, 2.0]
    best = None
    for c in [(f, fill) for f in cands for fill in (False, True)]:
        layout, top, bb = build_layout(sc, c[0], c[1])
        a = bb.width() * bb.height()
        if os.environ.get("GEN_LNA_DEBUG"):
            print("  width factor %s: %.1f x %.1f um" % (c, bb.width(), bb.height()))
        if best is None or a < best[0] - 1e-6:
            best = (a, layout, top, bb, c)
    a, layout, top, bb, c = best
    write_gds(layout, out)
    return bb


def write_gds(layout, out):
    """Write *layout* to *out* (GDS) without timestamps: the same layout gives the same bytes,
    so the extraction cache (pex/extract.sh) can key on them."""
    d = os.path.dirname(out)
    if d and not os.path.isdir(d):
        os.makedirs(d)
    opt = pya.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    layout.write(out, opt)


def build_layout(sc, width_factor=None, fill=True):
    """Place and route sc into a new Layout. width_factor scales the row width relative
    to the HBT row (None = HBT row width, or ROW_WIDTH if set)."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(sc.name)
    cv = Canvas(layout, top)
    macros = build_macros(layout, sc)

    rows = []
    npns = macros["npn"]
    if CORE_ABOVE:
        # the follower turned over (base and emitter up): its base b3 then meets CHP and RH in
        # the core row above the HBT row, with x; its collector c3 goes down
        npns = [Flip(m) if m.dev.net("b") in LOWC else m for m in npns]
        macros["npn"] = npns
    top_nets = set(p.net for m in npns for p in m.pins if p.side == "top")
    bot_nets = set(p.net for m in npns for p in m.pins if p.side == "bot")

    def face(m, up_nets):
        """Flip a two-pin macro if its bottom pin is on one of up_nets (so that net faces up)."""
        if any(p.side == "bot" and p.net in up_nets for p in m.pins) and \
                not any(p.side == "top" and p.net in up_nets for p in m.pins):
            return Flip(m)
        return m

    # resistors between a collector net and a base/emitter net (RF: x-in, RE: e3-out) sit in
    # the HBT row beside their HBT, turned so each end meets its own channel: no crossing
    # (RF: x-in), and resistors between an HBT terminal and an output port of the cell (RE:
    # e3-out, RC2*: each Q2 unit's collector stopper to out), each beside its own HBT
    hbt_nets = top_nets | bot_nets
    ports = set(sc.pins) - set(POWER) - {"in"}

    def in_row(m):
        nets = set(p.net for p in m.pins)
        if len(nets) != 2 or nets & set(POWER):
            return False
        return (bool(nets & top_nets) and bool(nets & bot_nets)) or \
            (bool(nets & hbt_nets) and bool(nets & ports))
    inrow = [m for m in macros["rppd"] if in_row(m)]
    # --- HBTs in one row inside the guard ring
    items, placed = [], set()

    def own(m, exclusive=False):
        """The in-row resistors that share a net with HBT m and are not yet placed (exclusive:
        only its own nets, not the ports or power it shares with other devices)."""
        nets = set(p.net for p in m.pins)
        if exclusive:
            nets -= set(sc.pins)
        mine = [r for r in inrow if id(r) not in placed and nets & set(p.net for p in r.pins)]
        placed.update(id(r) for r in mine)
        return [face(r, top_nets) for r in mine]

    q1 = [m for m in npns if m.dev.base.upper().startswith("Q1")]
    q2 = [m for m in npns if m.dev.base.upper().startswith("Q2")]
    if len(q1) == len(q2) and len(q1) % 2 == 0 and q1:
        # common centroid of the matched pair (Q2's current copies Q1's through their shared
        # Vbe): blocks [RC2 Q2 Q1 Q1 Q2 RC2], each a palindrome of macro widths, so both groups'
        # centroids sit at the centre of every block and of the row. Every Q1 unit sees one Q1
        # and one Q2 neighbour and every Q2 unit its own stopper and a Q1, whatever the block:
        # the row ends need no dummies. RF goes left of the blocks, Q3 and RE right of them.
        rest = [m for m in npns if m not in q1 + q2]
        q1_nets = set(p.net for m in q1 for p in m.pins) - set(POWER) - {"in"}
        # the follower (Q3 and its emitter resistor) at the row's left end, over the core row's
        # CHP and RH: its base node b3 (behind CHP, high impedance) then runs a few um instead of
        # the row's length (at the right end b3 carried 21 fF, 0.3 dB of S21 at 4 GHz)
        if FOLLOWER_LEFT:
            for m in rest:
                items += own(m) + [m]
        for r in inrow:  # RF (x-in): left of the blocks, next to the Q1 collectors it feeds back
            if set(p.net for p in r.pins) & q1_nets:
                placed.add(id(r))
                items.append(face(r, top_nets))
        # a series RC on `in` (the input stabiliser) between RF and the blocks: its `in` strap
        # meets the in track where Q1's bases already run it, its MIM's plate the emitter bus
        items += [m for m in macros["rc"] if "in" in set(p.net for p in m.pins)]
        for k in range(0, len(q1), 2):
            a, b = q2[k], q2[k + 1]
            items += own(a, True) + [a, q1[k], q1[k + 1], b] + own(b, True)
        if not FOLLOWER_LEFT:
            for m in rest:
                items += [m] + own(m)
    else:
        # grouped (no matched pair): netlist order; a
        # resistor goes before the first HBT it shares a net with if that is the first HBT,
        # else after it
        for i, m in enumerate(npns):
            mine = own(m)
            items += (mine + [m]) if i == 0 else ([m] + mine)
        items += macros["rc"]
    hbts = [m for m in items if m.kind == "npn"]
    for m in items:
        if isinstance(m, SeriesRCMacro) and hbts:
            m.recentre((min(h.y0 for h in hbts) + max(h.y1 for h in hbts)) / 2.0)
    r = Row("npn")
    ring_gap = GuardRing.GAP
    x = GuardRing.AW + ring_gap + 0.3
    for m in items:
        m.ox = x - m.x0
        r.macros.append(m)
        x = m.ox + m.x1 + MACRO_GAP
    if npns:
        rows.append(r)
    # row width target: the HBT row, or the widest macro, or ROW_WIDTH if given
    width = ROW_WIDTH or ((x + ring_gap + GuardRing.AW) * (width_factor or 1.0))
    width = max([width] + [m.x1 - m.x0 for k in macros for m in macros[k]] + [40.0])
    # core row under the HBT row: the caps and resistors on the high-impedance RF nodes
    # (CHP: x -> b3, RH: bias -> b3), pins facing up into the channel under the HBTs
    core_c = [m for m in macros["cmim"] if set(p.net for p in m.pins) & set(LOWC)]
    core_r = [m for m in macros["rppd"] if id(m) not in placed
              and set(p.net for p in m.pins) & set(LOWC)]
    core = Row("core")
    x = 0.0
    def face_down(m, nets):
        """Flip a two-pin macro if its top pin is on one of nets (so that net faces down)."""
        if any(p.side == "top" and p.net in nets for p in m.pins) and \
                not any(p.side == "bot" and p.net in nets for p in m.pins):
            return Flip(m)
        return m

    # the input stabiliser (a resistor from `in` to a node whose other device is a MIM to vss,
    # lna_nc.spice.j2) beside them: its resistor's `in` end faces the HBT row (the short way to
    # the in track; wiring capacitance on `in` costs S11 and NF), the node and the MIM behind it
    stab_r = [m for m in macros["rppd"] if id(m) not in placed and m not in core_r
              and "in" in set(p.net for p in m.pins)]
    stab_n = set(p.net for m in stab_r for p in m.pins) - {"in"} - set(POWER)
    stab_c = [m for m in macros["cmim"] if set(p.net for p in m.pins) & stab_n]
    core_c, core_r = core_c + stab_c, core_r + stab_r
    core_m = ([c for c in core_c] + [face_down(rr, LOWC + ("in",)) for rr in core_r]) if CORE_ABOVE else \
        ([Flip(c) for c in core_c] + [face(rr, LOWC + ("in",)) for rr in core_r])
    for m in core_m:
        m.ox = x - m.x0
        core.macros.append(m)
        x = m.ox + m.x1 + 3.0
    if core.macros and CORE_ABOVE:
        rows.append(core)
    elif core.macros and CAP_BELOW:
        rows.insert(0, core)
    else:
        core_c, core_r = [], []
    taken = set(id(m) for m in core_c + core_r) | placed
    # PMOS: the devices on x first (P1, trim switches: above Q1), then those on out; the first
    # row is turned so its drains face the HBT row below
    pm = [m for m in macros["pmos"]]
    pm.sort(key=lambda m: (0 if any(p.net in LOWC for p in m.pins) else
                           1 if any(p.net in top_nets for p in m.pins) else 2))
    hmax = max([m.wf for m in pm] + [1.0])
    prow = pack_rows("pmos", pm, width, tap_factory=lambda: TapMacro("ntap", "vdd", hmax))
    if prow:
        prow[0].macros = [Flip(m) for m in prow[0].macros]
    rows += prow
    nm = macros["nmos"]
    hmax = max([m.wf for m in nm] + [1.0])
    nrows = pack_rows("nmos", nm, width, tap_factory=lambda: TapMacro("ptap", "vss", hmax))
    res = [m for m in macros["rppd"] if id(m) not in taken]
    if nrows and fill:
        # fill the last NMOS row with resistors, 2 um clear of its ThickGateOx
        last = nrows[-1]
        x = max(m.ox + m.x1 for m in last.macros) + 2.0
        while res and x + (res[0].x1 - res[0].x0) <= width:
            m = res.pop(0)
            m.ox = x - m.x0
            last.macros.append(m)
            x = m.ox + m.x1 + MACRO_GAP
    rows += nrows
    rows += pack_rows("rppd", res, width)
    # caps: widest first, each into the first row with room (first-fit decreasing)
    caps = sorted([m for m in macros["cmim"] if id(m) not in taken], key=lambda m: -(m.x1 - m.x0))
    bins = []
    for m in caps:
        wm = m.x1 - m.x0 + 3.0
        for bn in bins:
            if bn[0] + wm <= width + 3.0:
                bn[1].append(m)
                bn[0] += wm
                break
        else:
            bins.append([wm, [m]])
    for bn in bins:
        rows += pack_rows("cmim", bn[1], 1e9, gap=3.0)
    rows = [rw for rw in rows if rw.macros]
    if os.environ.get("GEN_LNA_DEBUG"):
        print("   width %.1f rows %s" % (width, [(rw.kind, len(rw.macros), round(row_width(rw), 1)) for rw in rows]))

    # --- vertical placement: each row gets a bottom and a top channel
    pins_by_ch = {}

    def ch_nets(ri, side):
        nets = []
        for m in rows[ri].macros:
            for p in m.pins:
                if p.side == side and p.net not in nets:
                    nets.append(p.net)
        for (net, ax, sd) in rows[ri].extra_pins:
            if sd == side and net not in nets:
                nets.append(net)
        if rows[ri].kind == "npn" and side == "bot" and "vss" in nets:
            # the emitter bus nearest the HBTs: short, wide emitter straps (the base straps, which
            # carry no DC to speak of, cross it at BW_OUT)
            nets.remove("vss")
            nets.insert(0, "vss")
        # then the high-impedance nodes (shortest straps, least capacitance), the supplies (their
        # straps carry DC: the trim legs' vdd crossed seven tracks of the PMOS row's lower
        # channel), the RF ports, the rest; each group in order of appearance
        rank = lambda n: 0 if n == "vss" and side == "bot" and rows[ri].kind == "npn" else \
            1 if n in LOWC else 2 if n in POWER else 3 if n in ("in", "out") else 4
        nets.sort(key=rank)
        return nets

    def track_sp(a, b):
        """Space between two neighbouring tracks: wider beside a high-impedance RF node (x beside
        out along the HBT and PMOS rows was 4 fF of x-to-out coupling)."""
        return LOWC_SP if (a in LOWC or b in LOWC) else TRK_SP

    def track_w(net, key=None):
        # the HBT emitter bus: the vss track under the HBT row carries all of Q1/Q2's emitter
        # current; a wide track keeps their emitters within a fraction of an ohm of each other
        if key is not None and net == "vss" and key[1] == "bot" and rows[key[0]].kind == "npn":
            return HBT_VSS_W
        if net in POWER:
            return PWR_TRK_W
        if net in LOWC:
            return LOWC_W
        if net in BIAS:
            return BIAS_W
        return CRIT_TRK_W if net in CRIT else TRK_W

    def trunk_w(net):
        if net in POWER:
            return PWR_TRUNK_W2
        if net in LOWC:
            return LOWC_W
        if net in BIAS:
            return BIAS_W
        return CRIT_TRUNK_W if net in CRIT else TRUNK_W

    # guard ring around the HBT row (row 0) becomes part of the row geometry
    for ri, rw in enumerate(rows):
        if rw.kind == "npn":
            ymin = min(m.y0 for m in rw.macros)
            ymax = max(m.y1 for m in rw.macros)
            xmin = min(m.ox + m.x0 for m in rw.macros)
            xmax = max(m.ox + m.x1 for m in rw.macros)
            # ring coordinates are relative to the row base (filled in below)
            rw.ring_rel = (xmin - ring_gap, ymin - ring_gap, xmax + ring_gap, ymax + ring_gap)
            xr = xmin - ring_gap - GuardRing.AW / 2.0
            rw.extra_pins.append(("vss", snap(xr), "bot"))
            rw.extra_pins.append(("vss", snap(xmax + ring_gap + GuardRing.AW / 2.0), "bot"))
        else:
            rw.ring_rel = None

    y = 0.0
    channels = []   # dicts: row, side, nets -> track y
    for ri, rw in enumerate(rows):
        for side in ("bot", "top"):
            nets = ch_nets(ri, side)
            ch = {"row": ri, "side": side, "nets": nets, "y": {}}
            if side == "bot":
                yy = y
                rev = list(reversed(nets))
                for k, net in enumerate(rev):
                    w = track_w(net, (ri, side))
                    ch["y"][net] = yy + w / 2.0
                    yy += w + (track_sp(net, rev[k + 1]) if k + 1 < len(rev) else TRK_SP)
                if nets:
                    yy += CH_MARGIN - TRK_SP
                # row sits above
                ymin = min(m.y0 for m in rw.macros)
                ymax = max(m.y1 for m in rw.macros)
                if rw.ring_rel is not None:
                    ymin = min(ymin, rw.ring_rel[1] - GuardRing.AW - 0.5)
                    ymax = max(ymax, rw.ring_rel[3] + GuardRing.AW + 0.5)
                rw.y_base = yy - ymin     # macro oy so that lowest edge sits at yy
                rw.y_lo = yy
                rw.y_hi = rw.y_base + ymax
                y = rw.y_hi
            else:
                yy = y + (CH_MARGIN if nets else 0.0)
                for k, net in enumerate(nets):
                    w = track_w(net, (ri, side))
                    ch["y"][net] = yy + w / 2.0
                    yy += w + (track_sp(net, nets[k + 1]) if k + 1 < len(nets) else TRK_SP)
                y = yy - (TRK_SP if nets else 0.0) + ROW_GAP
            channels.append(ch)

    for rw in rows:
        for m in rw.macros:
            m.oy = rw.y_base
    if os.environ.get("GEN_LNA_DEBUG"):
        for ch in channels:
            print("    ch", rows[ch["row"]].kind, ch["side"], ch["nets"])
        print("    rows y", [(rw.kind, round(rw.y_lo, 1), round(rw.y_hi, 1)) for rw in rows])

    x_right = 0.0
    for rw in rows:
        for m in rw.macros:
            x_right = max(x_right, m.ox + m.x1)
        if rw.ring_rel is not None:
            x_right = max(x_right, rw.ring_rel[2] + GuardRing.AW)

    # --- draw macros, wells, ring
    for rw in rows:
        for m in rw.macros:
            m.draw(cv, m.ox, m.oy)
        if rw.kind == "pmos":
            xs = [m.ox + m.x0 for m in rw.macros] + [m.ox + m.x1 for m in rw.macros]
            ys = [m.oy + m.act_y[0] - 0.62 for m in rw.macros]
            ye = [m.oy + m.act_y[1] + 0.62 for m in rw.macros]
            # NW.e1: >= 0.62 NWell enclosure of the end n-taps (tap Activ is 0.9 inside)
            cv.box("NWell", min(xs) + 0.2, min(ys), max(xs) - 0.2, max(ye))
            cv.box("ThickGateOx", min(xs) + 0.2, min(ys), max(xs) - 0.2, max(ye))
        if rw.kind == "nmos":
            nm = [m for m in rw.macros if m.kind in ("nmos", "ptap")]
            xs = [m.ox + m.x0 for m in nm] + [m.ox + m.x1 for m in nm]
            ys = [m.oy + m.act_y[0] - 0.62 for m in nm]
            ye = [m.oy + m.act_y[1] + 0.62 for m in nm]
            cv.box("ThickGateOx", min(xs) + 0.3, min(ys), max(xs) - 0.3, max(ye))
        if rw.ring_rel is not None:
            x0, y0, x1, y1 = rw.ring_rel
            ring = GuardRing(x0, y0 + rw.y_base, x1, y1 + rw.y_base)
            ring.draw(cv)
            rw.ring = ring
            o = ring.outer
            for (net, ax, sd) in rw.extra_pins:
                yv = o[1] + GuardRing.AW / 2.0
                xa, xb = max(ax - 0.5, o[0]), min(ax + 0.5, o[2])
                cv.varray("Via1", xa + 0.06, o[1] + 0.06, xb - 0.06, o[1] + GuardRing.AW - 0.06)
                cv.box("Metal2", xa, rw.y_lo, xb, yv + 0.2)
            # emitter straps on vss cross the ring's bottom side: tie them to it with Via1 arrays
            for m in rw.macros:
                for p in m.pins:
                    if p.net == "vss" and p.side == "bot":
                        x = m.ox + p.x
                        cv.varray("Via1", x - p.w / 2.0 + VM, o[1] + 0.06, x + p.w / 2.0 - VM,
                                  o[1] + GuardRing.AW - 0.06)

    # --- routing
    # collect strap endpoints per (channel, net)
    ch_index = {}
    for ci, ch in enumerate(channels):
        ch_index[(ch["row"], ch["side"])] = ci
    net_pts = {}      # net -> list of (ci, x)
    for ri, rw in enumerate(rows):
        pins = []
        for m in rw.macros:
            for p in m.pins:
                pins.append((p.net, m.ox + p.x, p.side, m.edge_y(p.side), p.w))
        for (net, ax, sd) in rw.extra_pins:
            pins.append((net, ax, sd, rw.y_lo if sd == "bot" else rw.y_hi, SW))
        for (net, ax, side, ey, pw) in pins:
            ci = ch_index[(ri, side)]
            ty = channels[ci]["y"][net]
            tw = track_w(net, (channels[ci]["row"], channels[ci]["side"]))
            hw = max(tw / 2.0, PAD / 2.0)
            if side == "bot":
                cv.box("Metal2", ax - pw / 2, ty - hw, ax + pw / 2, ey)
            else:
                cv.box("Metal2", ax - pw / 2, ey, ax + pw / 2, ty + hw)
            if pw > SW + 1e-6 or tw > PAD + 1e-6:
                cv.varray("Via2", ax - pw / 2 + VM, ty - tw / 2 + VM, ax + pw / 2 - VM, ty + tw / 2 - VM,
                          pitch=big_pitch(pw, tw))
            else:
                cv.cbox("Via2", ax, ty, VIA)
            net_pts.setdefault(net, []).append((ci, ax, pw))

    # trunks for nets spanning several channels
    multi = [n for n in net_pts if len(set(t[0] for t in net_pts[n])) > 1]
    multi.sort(key=lambda n: (n not in POWER, n))
    trunk_x = {}
    # CRIT nets (and PD_NETS): a local trunk over the rows, at the free x nearest to the mean of
    # the net's pins (short Metal3 runs, low R and C); Metal4 elsewhere is only the cap via stacks
    # and the other trunks, kept TRUNK_SP away. Fallback and all other nets: the right column.
    m4 = pya.Region(top.begin_shapes_rec(cv.li["Metal4"]))
    def one_row(n):
        """A net on both sides of one row only (a trim leg's inner node between the leg and its
        series switch): its trunk crosses that row where its pins are, not in the right column."""
        chs = set(t[0] for t in net_pts[n])
        return len(chs) == 2 and len(set(channels[c]["row"] for c in chs)) == 1

    for n in [n for n in multi if n in LOCAL_TRUNK or (n not in POWER and one_row(n))]:
        w = trunk_w(n)
        cys = [channels[ci]["y"][n] for ci in set(t[0] for t in net_pts[n])]
        hw = max(track_w(n), w) / 2.0
        y0, y1 = min(cys) - hw, max(cys) + hw
        xm = sum(t[1] for t in net_pts[n]) / float(len(net_pts[n]))
        for k in range(0, 200):
            xc = snap(xm + (k + 1) // 2 * (1 if k % 2 else -1) * 0.5)
            if xc - w / 2.0 < 1.0 or xc + w / 2.0 > x_right:
                continue
            cand = pya.Box(um(xc - w / 2.0 - TRUNK_SP), um(y0 - TRUNK_SP),
                           um(xc + w / 2.0 + TRUNK_SP), um(y1 + TRUNK_SP))
            if not (m4 & pya.Region(cand)).is_empty():
                continue
            trunk_x[n] = xc
            m4.insert(pya.Box(um(xc - w / 2.0), um(y0), um(xc + w / 2.0), um(y1)))
            break
    xt = x_right + 2.0
    for n in multi:
        if n in trunk_x:
            continue
        w = trunk_w(n)
        trunk_x[n] = xt + w / 2.0
        xt += w + TRUNK_SP
    power_tracks = []
    m4_net = {}       # net -> its Metal4 (trunks, supply doubles, straps): same-net shapes may touch
    for n, pts in net_pts.items():
        by_ch = {}
        for ci, x, pw in pts:
            by_ch.setdefault(ci, []).append((x, pw))
        ys = []
        for ci, xs in by_ch.items():
            ty = channels[ci]["y"][n]
            tw = track_w(n, (channels[ci]["row"], channels[ci]["side"]))
            xa = min(x - max(pw, PAD) / 2.0 for x, pw in xs) - 0.05
            xb = max(x + max(pw, PAD) / 2.0 for x, pw in xs) + 0.05
            if n in trunk_x:
                tw_ = trunk_w(n)
                xa = min(xa, trunk_x[n] - tw_ / 2.0)
                xb = max(xb, trunk_x[n] + tw_ / 2.0)
                if tw_ > TRUNK_W + 1e-6 or tw > PAD + 1e-6:
                    cv.varray("Via3", trunk_x[n] - tw_ / 2.0 + VM, ty - tw / 2.0 + VM,
                              trunk_x[n] + tw_ / 2.0 - VM, ty + tw / 2.0 - VM, pitch=big_pitch(tw_, tw))
                else:
                    cv.cbox("Via3", trunk_x[n], ty, VIA)
            cv.box("Metal3", xa, ty - tw / 2.0, xb, ty + tw / 2.0)
            if n in POWER:
                power_tracks.append((n, xa, ty, xb, tw, ci))
            hw = max(tw, trunk_w(n)) / 2.0
            ys += [ty - hw, ty + hw]
        if n in trunk_x:
            tw_ = trunk_w(n)
            cv.box("Metal4", trunk_x[n] - tw_ / 2.0, min(ys), trunk_x[n] + tw_ / 2.0, max(ys))
            m4_net.setdefault(n, pya.Region()).insert(
                pya.Box(um(trunk_x[n] - tw_ / 2.0), um(min(ys)), um(trunk_x[n] + tw_ / 2.0), um(max(ys))))

    # --- supply tracks doubled on Metal4 wherever no other Metal4 runs (the trunks keep TRUNK_SP):
    # Via3 every PWR_VP um joins the two along their length, halving the tracks' sheet resistance
    # (the trim legs' sources sat 5-9 mV below the mirror's at the far end of the PMOS row's vdd
    # track); a denser via array only adds extraction nodes
    m4 = pya.Region(top.begin_shapes_rec(cv.li["Metal4"]))
    keep_out = m4.sized(um(TRUNK_SP))
    m5 = pya.Region(top.begin_shapes_rec(cv.li["Metal5"]))
    keep5 = m5.sized(um(TRUNK_SP))
    keep_t1 = pya.Region(top.begin_shapes_rec(cv.li["TopMetal1"])).sized(um(TM1_SP))
    for (n, xa, ty, xb, tw, ci) in (power_tracks if POWER_M4 else []):
        piece = (pya.Region(pya.Box(um(xa), um(ty - tw / 2.0), um(xb), um(ty + tw / 2.0))) - keep_out)
        piece = piece.sized(-um(0.3)).sized(um(0.3))   # no slivers (M4.a, M4.d)
        if piece.is_empty():
            continue
        top.shapes(cv.li["Metal4"]).insert(piece)
        m4_net.setdefault(n, pya.Region()).insert(piece)
        via_fill(cv, "Via3", piece, pitch=PWR_VP)
        # and on Metal5 where no cap plate or stack is (over the rows of active devices), and on
        # TopMetal1 (2 um thick: a fifth of Metal3's sheet resistance) where it is wide enough
        p5 = (piece - keep5).sized(-um(0.3)).sized(um(0.3))
        if not p5.is_empty():
            top.shapes(cv.li["Metal5"]).insert(p5)
            via_fill(cv, "Via4", p5, pitch=PWR_VP)
            t1 = (p5 - keep_t1).sized(-um(TM1_W / 2.0)).sized(um(TM1_W / 2.0))
            if not t1.is_empty():
                top.shapes(cv.li["TopMetal1"]).insert(t1)
                keep_t1 += t1.sized(um(TM1_SP))   # TM1.b also between two supply tracks
                # TopVia1 0.42 um, 0.42 space; Metal5 encloses it by 0.1, TopMetal1 by 0.42
                via_fill(cv, "TopVia1", t1 & p5.sized(-um(0.1)), pitch=1.68, enc=0.42, space=0.84, size=0.42)

    # --- supply straps across a row: where a supply net has a track in both channels of one row
    # (vdd above and below the PMOS row: the mirror's sources on one side, the trim legs' on the
    # other), Metal4 straps every STRAP_PITCH um join the two tracks over the row, clear of every
    # other net's Metal4; without them the two tracks met only through the right-hand column
    # (the trim legs' sources sat 15-17 mV below the mirror's)
    m4 = pya.Region(top.begin_shapes_rec(cv.li["Metal4"]))
    for n in POWER:
        mine = m4_net.get(n, pya.Region())
        other = (m4 - mine).sized(um(TRUNK_SP))
        tr = {}
        for (nn, xa, ty, xb, tw, ci) in power_tracks:
            if nn == n:
                tr.setdefault(channels[ci]["row"], {})[channels[ci]["side"]] = (xa, ty, xb, tw)
        for ri, sides in tr.items():
            if "bot" not in sides or "top" not in sides:
                continue
            (ba, by, bb_, bw), (ta, ty_, tb, tw) = sides["bot"], sides["top"]
            x0, x1 = max(ba, ta) + STRAP_W / 2.0, min(bb_, tb) - STRAP_W / 2.0
            y0, y1 = by - bw / 2.0, ty_ + tw / 2.0
            x = x0
            while x <= x1 + 1e-6:
                box = pya.Box(um(x - STRAP_W / 2.0), um(y0), um(x + STRAP_W / 2.0), um(y1))
                if (pya.Region(box) & other).is_empty():
                    top.shapes(cv.li["Metal4"]).insert(box)
                    mine.insert(box)
                    for (ya, yb) in ((by - bw / 2.0, by + bw / 2.0), (ty_ - tw / 2.0, ty_ + tw / 2.0)):
                        via_fill(cv, "Via3", pya.Region(pya.Box(um(x - STRAP_W / 2.0), um(ya),
                                                                um(x + STRAP_W / 2.0), um(yb))), pitch=VP)
                    x += STRAP_PITCH
                else:
                    x += 0.5

    # --- the mirror's source tap: one Metal2 plate over every source strap of the P1/P2/PB array
    # (all on the supply) from the array's edge across its supply track, with a Via2 array into the
    # track, and the supply pin on it at the reference PB: the reference and its copies share one
    # source node, and the whole supply current reaches the track through the plate's vias (the pin
    # on one unit's strap put the block's current through that strap's one Via2 column: the mirror
    # sources sat 8 mV below the pin)
    vdd_pad = None
    for ri, rw in enumerate(rows):
        for m in rw.macros:
            inner = getattr(m, "inner", m)
            if not isinstance(inner, MirrorArray):
                continue
            vp = [p for p in m.pins if p.net == inner.vdd]
            if not vp:
                continue
            side = vp[0].side
            ch = channels[ch_index[(ri, side)]]
            ty, tw = ch["y"][inner.vdd], track_w(inner.vdd, (ri, side))
            xa = m.ox + min(p.x for p in vp) - 0.6
            xb = m.ox + max(p.x for p in vp) + 0.6
            ey = m.edge_y(side)
            ya, yb = (ey, ty + tw / 2.0) if side == "top" else (ty - tw / 2.0, ey)
            cv.box("Metal2", xa, ya, xb, yb)
            m3 = pya.Region(top.begin_shapes_rec(cv.li["Metal3"]))
            via_fill(cv, "Via2", m3 & pya.Region(pya.Box(um(xa), um(ya), um(xb), um(yb))))
            ipb = [i for i, u in enumerate(inner.units) if u[0] == "R"]
            xr = m.ox + (ipb[0] * inner.pitch + inner.xs if ipb else (min(p.x for p in vp) + max(p.x for p in vp)) / 2.0)
            vdd_pad = (snap(xr), snap(ty))

    # --- pins: Metal2 label on the first strap of each port net, inside the metal
    # The label is where the extracted view's port (the external connection) sits: put it
    # on the strap of the HBT terminal it matters most for (vss at Q1's emitter, in at Q1's
    # base, out at a Q2 collector, else at RE), 0.3 um outside the macro edge, clear of every track.
    labelled = set()
    pref = {"vss": "e", "in": "b", "out": "c"}
    order = []
    for ri, rw in enumerate(rows):
        for m in rw.macros:
            for p in m.pins:
                best = m.kind == "npn" and getattr(p, "term", None) == pref.get(p.net)
                # vdd: on the PMOS row (the current sources' sources), not on a cap
                best = best or (p.net == "vdd" and m.kind == "pmos")
                # out, when Q2's collectors reach it through stoppers (RC2*): where the two
                # paths sum, at RE's output end
                second = p.net == "out" and m.kind == "rppd" and m.dev.base.upper() == "RE"
                order.append((0 if best else 1 if second else 2, ri, m, p))
    # vss, in, out: the HBT strap nearest the Nx-weighted centre of that terminal's straps (where
    # the current is, and the matched Q1/Q2 units sit symmetrically about it), rather than the first
    chosen = set()
    for net, term in pref.items():
        ev = [(m.ox + p.x, m.nx, p) for rw in rows for m in rw.macros if m.kind == "npn"
              for p in m.pins if p.net == net and getattr(p, "term", None) == term]
        if ev:
            xc = sum(x * n for x, n, _ in ev) / float(sum(n for _, n, _ in ev))
            chosen.add(id(min(ev, key=lambda t: abs(t[0] - xc))[2]))
    order = [((0 if id(p) in chosen else 1) if p.net in pref else k, ri, m, p) for (k, ri, m, p) in order]
    order.sort(key=lambda t: t[0])
    for _, ri, m, p in order:
        if p.net in sc.pins and p.net not in labelled:
            if p.net == "vdd" and vdd_pad is not None:
                xl, yl = vdd_pad
            elif id(p) in chosen:
                # on the strap where it crosses its own track (the bus the units share): the port
                # sits on the bus, not at the end of one unit's strap
                xl, yl = m.ox + p.x, channels[ch_index[(ri, p.side)]]["y"][p.net]
            else:
                ey = m.edge_y(p.side)
                xl, yl = m.ox + p.x, (ey - 0.3 if p.side == "bot" else ey + 0.3)
            cv.text("Metal2.text", p.net, xl, yl)
            # pin shape under the label: kpex takes a port only where a label lies in a pin
            # shape (Metal2.pin 10/2); without one it puts the net's node on an arbitrary terminal
            cv.cbox("Metal2.pin", xl, yl, 0.2)
            labelled.add(p.net)
    missing = [p for p in sc.pins if p not in labelled]
    if missing:
        raise RuntimeError("ports without a device pin: %s" % missing)

    layout.cleanup()
    return layout, top, top.dbbox()


def _main():
    g = globals()
    netlist = g.get("netlist") or os.environ.get("LNA_NETLIST", "designs/lna_nc/lna_nc.spice")
    out = g.get("out") or os.environ.get("LNA_GDS", "build/layout/lna_nc.gds")
    global ROW_WIDTH
    if g.get("width"):
        ROW_WIDTH = float(g.get("width"))
    global POWER_M4, FOLLOWER_LEFT, CORE_ABOVE, SWAP_LEGS
    global BIAS_W
    if g.get("biasw") is not None:
        BIAS_W = float(g.get("biasw"))
    if g.get("swaplegs") is not None:
        SWAP_LEGS = g.get("swaplegs") != "0"
    if g.get("core") is not None:
        CORE_ABOVE = g.get("core") == "above"
    if g.get("follower") is not None:
        FOLLOWER_LEFT = g.get("follower") == "left"
    if g.get("pwrm4") is not None:
        POWER_M4 = g.get("pwrm4") not in ("0", "")
    bb = generate(netlist, out)
    print("gen_lna: wrote %s  bbox %.2f x %.2f um = %.5f mm2" % (
        out, bb.width(), bb.height(), bb.width() * bb.height() * 1e-6))


# run by `klayout -r` (__name__ is "__main__" there); imported by gen_switch.py for its helpers
if __name__ == "__main__":
    _main()
