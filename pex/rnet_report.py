"""Effective wire resistance from each kit-device terminal to its net's reference node.

    .venv/bin/python pex/rnet_report.py build/<block>/pex/<block>_pex.spice [--top N]

Reference node: the pin (label) node for port nets, else the first device's terminal on the net
in netlist order (all its fingers' nodes tied together). Reads only the plain R elements of the
extracted view (DC, C ignored). A diagnostic for the layout: a terminal tens of ohms away from
its net (single vias in series, long narrow tracks) shows up at the top.

The extracted view writes each MOS finger as its own instance ``<device>__f<k>`` with its own
nodes. Each finger's terminal is listed (``XS1__f3.d``), and beside them the device's terminal
with all its fingers' nodes on that net tied together (``XS1.d``: the wiring up to the fingers,
as one node, the figure of the views that merged the fingers).
"""
from __future__ import annotations

import argparse
import sys
from collections import defaultdict

import numpy as np

from arquel.netlist import TERMINALS  # every kit device a block draws (lv MOS included)


def net_of(node: str) -> str:
    return node.split("__")[0]


def device_of(inst: str) -> str:
    """A finger instance -> its schematic device (``XS1__f3`` -> ``XS1``)."""
    return inst.split("__f")[0]


TIE = 1e6  #: S: the conductance tying a device's finger nodes into one terminal


def report(text: str) -> list[tuple[float, str, str, str]]:
    pins, devs, rs = [], [], defaultdict(list)
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            pins = t[2:]
        elif t[0][0] in "Xx":
            pos = [x for x in t[1:] if "=" not in x]
            devs.append((t[0], dict(zip(TERMINALS[pos[-1]], pos[:-1]))))
        elif t[0][0] in "Rr":
            rs[net_of(t[1])].append((t[1], t[2], float(t[3])))
    out = []
    for net in sorted({net_of(n) for _, d in devs for n in d.values()}):
        terms = [(name, k, n) for name, d in devs for k, n in d.items() if net_of(n) == net]
        # one device terminal = the nodes of all its fingers on this net (the view writes d and s
        # of each finger by net, so a terminal name means one net across the fingers)
        groups: dict[tuple[str, str], list[tuple[str, str]]] = {}
        for name, k, n in terms:
            groups.setdefault((device_of(name), k), []).append((name, n))
        first = (device_of(terms[0][0]), terms[0][1])
        ref_nodes = [net] if net in pins else sorted({n for _, n in groups[first]})
        ref = ref_nodes[0]
        nodes = sorted({x for r in rs[net] for x in r[:2]} | set(ref_nodes) | {n for *_, n in terms})
        ix = {n: i for i, n in enumerate(nodes)}
        G = np.zeros((len(nodes), len(nodes)))

        def stamp(M, a, b, g):
            i, j = ix[a], ix[b]
            M[i, i] += g; M[j, j] += g; M[i, j] -= g; M[j, i] -= g

        for a, b, r in rs[net]:
            stamp(G, a, b, 1.0 / max(r, 1e-6))
        for n in ref_nodes[1:]:
            stamp(G, ref, n, TIE)
        keep = [i for i in range(len(nodes)) if i != ix[ref]]
        Gr = G[np.ix_(keep, keep)] + np.eye(len(keep)) * 1e-12
        pos = {k: p for p, k in enumerate(keep)}
        Z = np.linalg.inv(Gr) if keep else np.zeros((0, 0))  # node impedances to the reference

        def r_eff(ns: list[str]) -> float:
            """Resistance from the nodes *ns* tied together to the reference:
            1 / (1' Z_gg^-1 1), Z_gg the impedance matrix among them."""
            ns = sorted(set(ns))
            if ref in ns:
                return 0.0
            i = [pos[ix[n]] for n in ns]
            if len(i) == 1:
                return float(Z[i[0], i[0]])
            return float(1.0 / np.linalg.inv(Z[np.ix_(i, i)]).sum())

        for name, k, n in terms:
            out.append((r_eff([n]), net, f"{name}.{k}", ref))
        for (dev, k), members in groups.items():
            if any(name != dev for name, _ in members):  # a fingered MOS: its fingers tied
                out.append((r_eff([n for _, n in members]), net, f"{dev}.{k}", ref))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--top", type=int, default=25)
    ap.add_argument("--nets", default=None, help="comma-separated nets to list (default: all)")
    a = ap.parse_args(argv)
    rows = sorted(report(open(a.netlist).read()), reverse=True)
    if a.nets:
        keep = set(a.nets.split(","))
        rows = [r for r in rows if r[1] in keep]
    print(f"{'R_eff/ohm':>10s}  {'net':8s} {'terminal':12s} reference")
    for r, net, term, ref in rows[:a.top]:
        print(f"{r:10.2f}  {net:8s} {term:12s} {ref}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
