"""Common-centroid check of matched device groups (our own check: DRC and LVS cannot see it).

    klayout -zz -r layout/centroid_check.py -rd gds=build/lna_nc/layout/lna_nc.gds \
            -rd groups=Q1*:Q2*,P1*:P2*,PB:P1*:1p -rd limit=UM -rd grid=UM [-rd topcell=lna_nc] \
            [-rd report=file]

The instances are the kit PCells anywhere under the top cell (mirrored child cells included),
named by their GDS property 1 (the generator writes the netlist's instance name there, one per
unit: Q1_0, P1, P1.1, ...). For each pair of groups (`A:B`, fnmatch patterns, optionally `A:B:limit`)
it computes the weighted centroid of each group (instance centres weighted by the emitter count
Nx for npn13G2, by the gate width w for a MOS) and reports the offset between the two; the check
fails if the offset exceeds the pair's limit (else `limit`) in x or y. A limit `Np` is N unit
pitches (the smallest centre spacing between instances of any checked group on A's row) plus
`grid`. The groups and both limits are the `checks:` section of the block's spec.yaml
(centroid_pairs, centroid_um, centroid_grid_um), which `make centroidcheck` passes; none has a
default here. An instance whose weight cannot be read (a PCell without Nx or w, or a value that
does not parse) fails the check: it is never counted as weight 1.
- Q1/Q2: Q2's current copies Q1's through their shared Vbe, so a gradient across the row
  (temperature, oxide, stress) shows up as a current error unless the two groups share their
  centroid.
- P1/P2: the PMOS mirror units on one gate: Q3's current is Q2's minus P2's, so P2/P1 is the
  matched ratio. PB (the reference unit) is checked against P1 with a limit of one unit pitch
  (`1p`): it sits on the centre when the unit counts leave the centre slot to it, else beside it.
Exit code 0 on pass, 1 on a failure, when a group is empty or a limit is missing.
"""
import fnmatch
import sys

import pya

class WeightError(ValueError):
    """An instance's weight (Nx or w) cannot be read."""


def _weight(inst, name="?"):
    """Nx of an npn13G2, w (um) of a MOS PCell; raises WeightError when neither reads."""
    for key, conv in (("Nx", int), ("w", lambda v: float(str(v).rstrip("u")))):
        try:
            v = inst.pcell_parameter(key)
        except Exception:  # a static cell
            v = None
        if v is not None:
            try:
                w = conv(v)
            except ValueError:
                raise WeightError("%s: %s = %r does not parse" % (name, key, v))
            if not w > 0:
                raise WeightError("%s: %s = %r is not a positive weight" % (name, key, v))
            return w
    raise WeightError("%s: no Nx or w parameter (not a device PCell?)" % name)


def instances(top):
    """(name, x, y, weight) of every named instance under *top* (centres in um, top coordinates)."""
    out = []
    it = top.begin_instances_rec()
    while not it.at_end():
        inst = it.current_inst_element().inst()
        name = inst.property(1)
        if name is not None:
            c = it.inst_cell().dbbox().transformed(it.dtrans() * it.inst_dtrans()).center()
            out.append((str(name), c.x, c.y, inst))
        it.next()
    return out


def centroid(devs):
    w = float(sum(d[3] for d in devs))
    return (sum(d[1] * d[3] for d in devs) / w, sum(d[2] * d[3] for d in devs) / w)


SAME_ROW_UM = 0.01  #: instance centres closer than this in y share a row (the layout grid, not a limit)


def pitch(devs, y):
    """Smallest centre spacing (um) between instances of *devs* on the row at *y*."""
    xs = sorted(d[1] for d in devs if abs(d[2] - y) < SAME_ROW_UM)
    gaps = [b - a for a, b in zip(xs, xs[1:]) if b - a > 0.001]
    return min(gaps) if gaps else 0.0


def _limit(text):
    """A limit passed with -rd (um): None when missing or not a positive number."""
    try:
        v = float(text)
    except (TypeError, ValueError):
        return None
    return v if v > 0 else None


def check(gds, topcell, groups, limit, grid, report=None):
    lines, ok = ["centroid_check %s (limit %s um, grid %s um)" % (gds, limit, grid)], True
    if not groups or limit is None or grid is None:
        lines.append("  groups %r, limit %r, grid %r: missing or unparsed (the spec's checks.centroid_*): FAIL"
                     % (groups, limit, grid))
        return _report(lines, False, report)
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(topcell) if topcell else ly.top_cell()
    pairs = [p.split(":") for p in groups.split(",")]
    pats = set(q.upper() for p in pairs for q in p[:2])
    devs = []
    for name, x, y, inst in instances(top):
        if not any(fnmatch.fnmatch(name.upper(), q) for q in pats):
            continue  # only the checked groups need a weight
        try:
            devs.append((name, x, y, _weight(inst, name)))
        except WeightError as e:
            lines.append("  weight of %s: FAIL" % e)
            ok = False
    if not ok:
        return _report(lines, False, report)
    matched = devs
    for parts in pairs:
        pair = ":".join(parts)
        pa, pb = parts[0], parts[1]
        ga = [d for d in devs if fnmatch.fnmatch(d[0].upper(), pa.upper())]
        gb = [d for d in devs if fnmatch.fnmatch(d[0].upper(), pb.upper())]
        if not ga or not gb:
            lines.append("  %s: empty group (%d vs %d instances): FAIL" % (pair, len(ga), len(gb)))
            ok = False
            continue
        lim = limit
        if len(parts) > 2:
            try:
                n = float(parts[2][:-1]) if parts[2].endswith("p") else None
            except ValueError:
                n = None
            p = pitch(matched, ga[0][2])
            if n is None or not p > 0:
                lines.append("  %s: limit %r (N unit pitches 'Np') unparsed or no pitch on the row: FAIL"
                             % (pair, parts[2]))
                ok = False
                continue
            lim = n * p + grid
        ca, cb = centroid(ga), centroid(gb)
        dx, dy = ca[0] - cb[0], ca[1] - cb[1]
        good = abs(dx) <= lim and abs(dy) <= lim
        ok &= good
        lines.append("  %s vs %s: %d vs %d units, centroids (%.3f, %.3f) / (%.3f, %.3f) um, "
                     "offset dx %.3f dy %.3f um (limit %.3f): %s" % (
                         pa, pb, len(ga), len(gb), ca[0], ca[1], cb[0], cb[1], dx, dy, lim,
                         "ok" if good else "FAIL"))
    return _report(lines, ok, report)


def _report(lines, ok, report):
    lines.append("centroid_check: %s" % ("PASS" if ok else "FAIL"))
    text = "\n".join(lines)
    print(text)
    if report:
        with open(report, "w") as fh:
            fh.write(text + "\n")
    return ok


g = globals()
ok = check(g.get("gds") or "build/lna_nc/layout/lna_nc.gds", g.get("topcell") or "lna_nc",
           g.get("groups"), _limit(g.get("limit")), _limit(g.get("grid")), g.get("report"))
sys.exit(0 if ok else 1)
