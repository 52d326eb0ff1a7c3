"""Common-centroid order of matched unit devices on one row (plain Python: runs inside KLayout
for layout/gen_lna.py and under pytest).

The PMOS mirror of lna_nc (P1, P2 and the reference PB on one gate, plus dummy units) is drawn as
a row of identical unit PCells at one pitch; mirror_order() gives the row's order.
"""
import itertools


def interior_dummies(a, b):
    """Interior dummy units mirror_order() needs for a P1 units and b P2 units with one reference
    unit: (a+b) % 2, plus 2 when one count is 1 and the other odd. The template
    (designs/lna_nc/lna_nc.spice.j2, XPD) renders the same rule; a test holds the two equal."""
    return (a + b) % 2 + (2 if a % 2 and b % 2 and 1 in (a, b) else 0)


def mirror_order(a, b, nr=1, nd=0):
    """Slot labels of the P1/P2 mirror array, left to right, without the two end dummies:
    'A' (a P1 units), 'B' (b P2 units), 'R' (nr reference units, XPB), 'D' (nd interior dummies).

    Common centroid on a uniform pitch: A's and B's centroids both fall exactly on the array
    centre. The central K slots (the core) are searched exhaustively: A and B each with a
    zero-sum set of offsets there, every R and D unit there, and an even count of A and B left
    over; the rest are symmetric pairs (+-k) of A or of B, spread so the two alternate. Among
    the exact solutions: R nearest the centre, then fewest equal A/B neighbours (interleaved),
    then the shortest P1 span (the x wiring). An odd unit count needs the centre slot or a
    zero-sum triple such as (-2, -1, +3); that is why the netlist's interior dummies are
    (mp1+mp2) % 2, plus 2 when one count is 1 and the other odd (lna_nc.spice.j2).
    Returns None when no exact order exists for these counts."""
    n = a + b + nr + nd
    best = None
    for k in range(n % 2, n + 1, 2):
        if k > 11:
            break
        off = [2 * i - (k - 1) for i in range(k)]     # doubled offsets of the core slots
        npair = (n - k) // 2
        for rd in itertools.combinations(range(k), nr + nd):
            free = [i for i in range(k) if i not in rd]
            for ca in range(a % 2, min(a, len(free)) + 1, 2):
                cb = len(free) - ca
                if cb < 0 or cb > b or (b - cb) % 2:
                    continue
                pa, pb = (a - ca) // 2, (b - cb) // 2
                if pa + pb != npair:
                    continue
                for asel in itertools.combinations(free, ca):
                    if sum(off[i] for i in asel) != 0:
                        continue
                    if sum(off[i] for i in free if i not in asel) != 0:
                        continue
                    for rsel in itertools.combinations(rd, nr):
                        core = ["B"] * k
                        for i in asel:
                            core[i] = "A"
                        for i in rd:
                            core[i] = "R" if i in rsel else "D"
                        for outer in _pair_patterns(pa, pb):
                            seq = list(reversed(outer)) + core + outer
                            cost = _order_cost(seq)
                            if best is None or cost < best[0]:
                                best = (cost, seq)
        if best is not None:
            break
    return best[1] if best else None


def _pair_patterns(pa, pb):
    """Labels of the symmetric pairs from the core outwards: A pairs spread among B pairs
    (both phases), A pairs innermost, A pairs outermost."""
    n = pa + pb
    pats = []
    if pa == 0 or pb == 0:
        return [["A"] * pa + ["B"] * pb]
    for phase in (0.0, 0.5, 1.0):
        pos = set(int((i + phase) * n / float(pa)) for i in range(pa))
        pos = set(min(p, n - 1) for p in pos)
        if len(pos) == pa:
            pats.append(["A" if j in pos else "B" for j in range(n)])
    pats.append(["A"] * pa + ["B"] * pb)
    pats.append(["B"] * pb + ["A"] * pa)
    return pats


def _order_cost(seq):
    c = (len(seq) - 1) / 2.0
    r = [abs(i - c) for i, t in enumerate(seq) if t == "R"]
    same = sum(1 for x, y in zip(seq, seq[1:]) if x == y and x in "AB")
    ia = [i for i, t in enumerate(seq) if t == "A"]
    return (max(r) if r else 0.0, same, (ia[-1] - ia[0]) if ia else 0)
