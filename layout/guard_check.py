"""Guard-ring check for lna_nc (extraction cannot see a guard ring, so we check it here).

    klayout -zz -r layout/guard_check.py -rd gds=build/layout/lna_nc.gds \
            -rd max_gap=UM [-rd topcell=lna_nc] [-rd net=vss] [-rd require=Q1*,Q2*,QT*] [-rd report=file]

For every required HBT (npn13G2 PCell instance whose instance property "name" matches
one of the `require` patterns; all npn13G2 instances if none carry names) it demands a
contacted substrate ring:
  1. a polygon of p+ Activ (Activ AND pSD) that touches Cont and has a hole which holds
     the whole HBT (the PCell's own p+ ring has no contacts and does not count),
  2. contacts all along it: no part of the ring further than max_gap um from a Cont (the limit
     `checks.guard_gap_um` of the block's spec.yaml, which `make guardcheck` passes; no default),
  3. Metal1 over all of it,
  4. its Metal1 on the net named `net` (vss): metal connectivity M1..TopMetal1 with the
     pin labels.
Exit code 0 on pass, 1 on any failure (message per HBT).
"""
import fnmatch
import sys

import pya


LAY = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TRANS": (26, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
}


def region(ly, top, name):
    li = ly.find_layer(*LAY[name])
    if li is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(li)).merged()


def hbts(ly, top):
    """[(name, DBox)] of npn13G2 instances in the top cell (flat search one level down)."""
    out = []
    for inst in top.each_inst():
        c = inst.cell
        pname = c.name.split("$")[0]
        try:
            if c.is_pcell_variant():
                pname = c.basic_name()
        except Exception:
            pass
        if pname != "npn13G2":
            continue
        name = inst.property(1)
        # footprint: the TRANS (device) area of the instance
        li = ly.find_layer(*LAY["TRANS"])
        bb = pya.Region(c.begin_shapes_rec(li)).bbox() if li is not None else c.bbox()
        if bb.empty():
            bb = c.bbox()
        out.append((str(name) if name is not None else None, bb.transformed(inst.cplx_trans)))
    return out


def netlist_probe(ly, top):
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
    L = {}
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
             "Metal5", "TopVia1", "TopMetal1"]
    for n in order:
        li = ly.find_layer(*LAY[n])
        L[n] = l2n.make_layer(li, n) if li is not None else l2n.make_layer(n)
    for n in ("Metal1", "Metal2", "Metal3", "Metal4"):
        li = ly.find_layer(*LAY[n + ".text"])
        if li is not None:
            t = l2n.make_text_layer(li, n + "_t")
            l2n.connect(L[n], t)
    for n in order:
        l2n.connect(L[n])
    for a, b in zip(order[:-1], order[1:]):
        l2n.connect(L[a], L[b])
    l2n.extract_netlist()
    return l2n, L


def check(gds, topcell=None, net="vss", require=("Q1*", "Q2*", "QT*"), max_gap=None):
    """(errors, info) of the guard rings in *gds*; *max_gap* (um) is the largest distance from the
    ring's Activ to a contact, required (the block's spec: checks.guard_gap_um)."""
    if max_gap is None or not max_gap > 0:
        return ["no contact-gap limit given (max_gap %r)" % (max_gap,)], []
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(topcell) if topcell else ly.top_cell()
    if top is None:
        return ["top cell %r not found" % topcell], []
    dbu = ly.dbu
    devs = hbts(ly, top)
    if not devs:
        return ["no npn13G2 instance found in %s" % top.name], []
    named = [d for d in devs if d[0]]
    if named:
        req = [d for d in named if any(fnmatch.fnmatchcase(d[0].upper(), p.upper()) for p in require)]
    else:
        req = devs
    if not req:
        return ["none of the HBTs match %s" % (",".join(require))], []
    pplus = (region(ly, top, "Activ") & region(ly, top, "pSD")).merged()
    cont = region(ly, top, "Cont")
    m1 = region(ly, top, "Metal1")
    rings = [p for p in pplus.each() if p.holes() > 0]
    rings = [p for p in rings if not (pya.Region(p) & cont).is_empty()]
    l2n = None
    errors, info = [], []
    for name, bb in req:
        label = name or ("HBT at %.2f,%.2f" % (bb.center().x * dbu, bb.center().y * dbu))
        dev = pya.Region(bb)
        found = None
        problems = []
        for p in rings:
            holes = pya.Region()
            for h in range(p.holes()):
                holes.insert(pya.Polygon(list(p.each_point_hole(h))))
            if (dev - holes).is_empty():
                found = p
                break
        if found is None:
            errors.append("%s: no closed contacted p+ (Activ+pSD+Cont) ring around it" % label)
            continue
        ring = pya.Region(found)
        gap = int(round(max_gap / dbu))
        uncont = ring - (cont & ring).sized(gap)
        if not uncont.is_empty():
            b = uncont.bbox()
            problems.append("ring Activ further than %.1f um from a contact near %.2f,%.2f"
                            % (max_gap, b.center().x * dbu, b.center().y * dbu))
        bare = ring - m1
        if not bare.is_empty():
            b = bare.bbox()
            problems.append("ring Activ not covered by Metal1 near %.2f,%.2f"
                            % (b.center().x * dbu, b.center().y * dbu))
        if l2n is None:
            l2n, L = netlist_probe(ly, top)
        # probe the Metal1 over a contact of the ring
        rc = cont & ring
        c0 = next(rc.each()).bbox().center() if not rc.is_empty() else found.bbox().p1
        n = l2n.probe_net(L["Metal1"], pya.Point(c0.x, c0.y))
        nname = n.expanded_name() if n is not None else None
        if nname != net:
            problems.append("ring Metal1 is on net %r, not %r" % (nname, net))
        if problems:
            errors.extend("%s: %s" % (label, s) for s in problems)
        else:
            rb = found.bbox()
            info.append("%s: ring %.2f x %.2f um at (%.2f,%.2f) on %s, ok" % (
                label, rb.width() * dbu, rb.height() * dbu, rb.left * dbu, rb.bottom * dbu, net))
    return errors, info


def _main():
    g = globals()
    gds = g.get("gds") or "build/layout/lna_nc.gds"
    topcell = g.get("topcell") or None
    net = g.get("net") or "vss"
    require = (g.get("require") or "Q1*,Q2*,QT*").split(",")
    try:
        max_gap = float(g.get("max_gap") or "")
    except ValueError:
        # a limit that was not passed or not read is a failure, never a default
        print("guard_check: FAIL: -rd max_gap=UM (the spec's checks.guard_gap_um) missing or not a "
              "number: %r" % g.get("max_gap"))
        sys.stdout.flush()
        sys.exit(1)
    errors, info = check(gds, topcell, net, require, max_gap)
    lines = ["guard_check %s" % gds] + ["  " + s for s in info]
    if errors:
        lines += ["  FAIL " + s for s in errors]
        lines.append("guard_check: FAIL (%d problem(s))" % len(errors))
    else:
        lines.append("guard_check: PASS (%d HBT(s) inside a contacted ring on %s)" % (len(info), net))
    text = "\n".join(lines)
    print(text)
    rep = g.get("report")
    if rep:
        with open(rep, "w") as f:
            f.write(text + "\n")
    sys.stdout.flush()
    if errors:
        # klayout -zz -r: raise SystemExit gives the exit code
        sys.exit(1)


_main()
