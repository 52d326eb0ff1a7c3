"""``arquel optimize``: size lna_nc by simulation, in two modes, and report the cancellation.

Modes ("Synthesis of a wideband SiGe noise-canceling LNA, two generations", sections 4 and 5):

``fixed``
    First-generation relations held: Q3 = Q1 (nx3 = nx1), Q2 = A*Q1 (nx2a + nx2b), P2 = (A - k3)*P1
    (k3 = I(Q3)/I(Q1), the "Q3 allowance": k3 = 1 is the hand relation P2 = (A-1)*P1) and
    RF = (A-1)*RS (``handcalc.rf_cancel``; spec-freeze.md explains why not (1+A)). A single-objective
    GA (pymoo) minimises the path-gain mismatch over the remaining variables with every small-signal
    spec row as a constraint.
``free``
    Relations freed. pymoo NSGA-II on S21 (max), NF (min) and power (min) with the spec rows,
    supply current <= 8 mA and bandwidth >= 4 GHz as constraints; plus an Optuna (TPE)
    single-objective control run on FOM = S21*BW/(NF*P) under the same constraints.

Every generation (a population of candidates) is evaluated as ONE ngspice process per bench at
the typical corner (``benches.smallsig`` and the path bench ``benches/paths.cir.j2``): models load
once per batch, never once per candidate. The hand/corner-tuned ``sizing.yaml`` is candidate 0 of
every run. Same seed -> same results (ngspice is deterministic; the samplers are seeded).

Path-gain mismatch (measured, not assumed): the path bench drives a unit test current into Q1's
collector node x (where Q1/P1/RF noise enters) and, separately, into the input node. The output is
fitted per frequency as v(out) = a*v(x) + b*v(in), so for the collector injection path 2 (the
follower) is H2 = a*v(x) and path 1 (RF divider, then Q2) is H1 = b*v(in). The mismatch is the
noise-cancellation residual ``eps = |H1 + H2| / |H2|`` (0 = full cancellation, 1 = none), averaged
over the NF band; ``ratio = |H1|/|H2|`` (< 1 under-, > 1 over-cancelled) is kept beside it.
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from . import benches as B
from . import measure as M
from .check import NOMINAL_CODE, code_bits, figures
from .corners import CornerError, load_corners
from .executor import Job, add_args as add_executor_args, make_executor, run_jobs
from .handcalc import rf_cancel
from .netlist import NetlistError, load_sizing, render_netlist, resolve_param
from . import references
from .runner import SimError, build_dir, hbt_probes, write_atomic
from .spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent

#: rppd resistance R = (RPPD_RSH * l + RPPD_RCON) / w  (ohm, l and w in um), fitted to an ngspice
#: .op of the kit's rppd (res_typ, 27 C): w = 1u, l = 0.5/1/2/4/8u -> 198/327/584/1098/2125 ohm;
#: w = 2u l = 1u -> 164 ohm; w = 5u l = 0.5u -> 39.9 ohm (all within 1 %). :func:`calibrate_rppd`
#: re-runs it.
RPPD_RSH = 256.9
RPPD_RCON = 70.0
GRID_UM = 0.05  #: layout grid of rppd and PMOS dimensions
Q2_MAX = 20     #: two npn13G2 devices of Nx <= 10
NX_MAX = 10

#: Physical limits of the variables (the spec's bounds must sit inside them): brief and layout.
HARD = {
    "nx1": (1, NX_MAX), "nx3": (1, NX_MAX), "nx2": (2, Q2_MAX), "mp1": (1, 40), "mp2": (1, 80),
    "wp_um": (2.0, 40.0), "lp_um": (0.45, 2.0), "wt_um": (1.0, 40.0), "rb_l_um": (0.5, 40.0),
    "rf_w_um": (0.5, 10.0), "rf_l_um": (0.5, 40.0), "rc3_l_um": (0.5, 40.0), "re_w_um": (0.5, 40.0),
    "A": (1.5, 20.0), "q3_allow": (0.5, 10.0),
    "nx1u": (1, 2), "nx2u": (1, NX_MAX), "rt_l_um": (2.0, 40.0),
    "wst_um": (1.0, 20.0), "wsu_um": (1.0, 20.0),
    "rs_w_um": (1.0, 20.0),  # input stabiliser rppd width (l = 0.5 um): ~200..10 ohm
    "cs_w_um": (2.0, 40.0),  # input stabiliser MIM width (l = 5 um): ~15..300 fF
}
INTS = {"nx1", "nx3", "nx2", "mp1", "mp2", "nx1u", "nx2u"}
FREE_VARS = ("nx1", "nx3", "nx2", "mp1", "mp2", "wp_um", "lp_um", "wt_um", "rb_l_um", "rf_w_um",
             "rf_l_um", "rc3_l_um", "re_w_um")
FIXED_VARS = ("nx1", "A", "q3_allow", "mp1", "wp_um", "lp_um", "wt_um", "rb_l_um", "rf_w_um",
              "rc3_l_um", "re_w_um")
#: sizing.yaml keys given as SPICE lengths, and the bound that drives each
UM_KEYS = {"wp": "wp_um", "lp": "lp_um", "wt": "wt_um", "rb_l": "rb_l_um", "rf_w": "rf_w_um",
           "rf_l": "rf_l_um", "rc3_l": "rc3_l_um", "re_w": "re_w_um"}
BW_MIN_GHZ = 4.0  #: bandwidth bound of the free mode (issue 4)
BW_RANGE_HZ = (1e7, 5e10)  #: range of the path bench's wide S21 sweep (bandwidth), Hz
CONSTRAINTS = ("s21", "nf", "s11", "s22", "supply_current", "supply_rejection", "bw", "invariant",
               "stability")
#: constraints added per binding corner/temperature pair (at the pair's best trim code)
PAIR_CONSTRAINTS = ("s21", "nf", "s11", "s22", "supply_current", "trim_err", "invariant", "stability")
FAIL = 1e3        #: constraint violation of a candidate that did not simulate
CSV_VARS = ("nx1", "nx3", "nx2a", "nx2b", "mp1", "mp2", "wp", "lp", "wt", "rb_l", "rf_w", "rf_l",
            "rc3_l", "re_w")
#: structural keys of sizing.yaml that the ``arquel optimize`` search (FREE_VARS/FIXED_VARS) does
#: not move; its adopted or qualified candidate takes them from the design's sizing (unit splits,
#: the input stabiliser). ``arquel size`` does not use this list: it decodes every key itself and
#: moves rs_w/cs_w (SIZE_VARS) when the stabiliser is on.
STRUCT_KEYS = ("q1_units", "q2_units", "rs_w", "cs_w", "rt_l", "wst", "wsu")
#: the mirror's dummy count follows mp1/mp2 (layout/ccorder.py's rule): recomputed, never copied
DERIVED_KEYS = ("mpd",)
CSV_FIGS = ("s21_db", "nf_db", "nf_min_db", "power_mw", "current_ma", "bw_ghz", "s11_db", "s22_db",
            "supply_rejection_db", "mismatch", "path_ratio", "fom", "feasible", "cv")


class OptimizeError(ValueError):
    """Bounds or options that cannot be optimised over; the message names the file and field."""


# ----------------------------------------------------------------------------- variables

def snap_um(v: float) -> float:
    """Round a length in um to the 0.05 um layout grid."""
    return round(round(v / GRID_UM) * GRID_UM, 4)


def um_str(v: float) -> str:
    """0.05-um-grid length as a SPICE string: 2.45 -> '2.45u'."""
    return f"{snap_um(v):.2f}".rstrip("0").rstrip(".") + "u"


def parse_um(s) -> float:
    """SPICE length string ('20u', '0.5u', 2e-05) -> um."""
    if isinstance(s, (int, float)):
        return float(s) * 1e6 if s < 1e-3 else float(s)
    m = re.fullmatch(r"\s*([-+\d.eE]+)\s*(u|um)?\s*", str(s))
    if not m:
        raise OptimizeError(f"cannot read length {s!r} (expected e.g. '20u')")
    return float(m.group(1)) if m.group(2) else float(m.group(1)) * 1e6


def rppd_ohm(l_um: float, w_um: float) -> float:
    """Fitted rppd resistance, ohm."""
    return (RPPD_RSH * l_um + RPPD_RCON) / w_um


def rppd_length(r_ohm: float, w_um: float) -> float:
    """rppd length (um, unsnapped) giving *r_ohm* at width *w_um*."""
    return (r_ohm * w_um - RPPD_RCON) / RPPD_RSH


def bounds_for(spec, mode: str) -> dict[str, tuple[float, float]]:
    """The optimiser bounds of *mode* from ``spec.design.bounds``, checked.

    Raises OptimizeError for a missing variable, a range outside the physical limits, an integer
    range holding no integer, or (fixed mode) a Q2 = A*Q1 that cannot fit two Nx <= 10 devices.
    """
    names = {"fixed": FIXED_VARS, "size": SIZE_VARS}.get(mode, FREE_VARS)
    b = spec.design.bounds
    where = f"{spec.path}: design.bounds"
    out = {}
    for n in names:
        if n not in b:
            raise OptimizeError(f"{where}.{n}: missing (mode {mode} needs {', '.join(names)})")
        lo, hi = b[n]
        if lo > hi:
            raise OptimizeError(f"{where}.{n}: empty range, low {lo} > high {hi}")
        hlo, hhi = HARD[n]
        if lo < hlo or hi > hhi:
            raise OptimizeError(f"{where}.{n}: [{lo}, {hi}] outside the allowed {hlo}..{hhi}")
        if n in INTS and math.ceil(lo) > math.floor(hi):
            raise OptimizeError(f"{where}.{n}: empty set, no integer in [{lo}, {hi}]")
        if n.endswith("_um") and math.ceil(lo / GRID_UM - 1e-9) > math.floor(hi / GRID_UM + 1e-9):
            raise OptimizeError(f"{where}.{n}: empty set, no {GRID_UM} um grid point in [{lo}, {hi}]")
        out[n] = (float(lo), float(hi))
    if mode == "fixed":
        if out["A"][0] * out["nx1"][0] > Q2_MAX:
            raise OptimizeError(f"{where}: empty set, Q2 = A*nx1 >= {out['A'][0] * out['nx1'][0]:g} "
                                f"exceeds {Q2_MAX} (two devices of Nx <= {NX_MAX})")
        if out["A"][1] <= out["q3_allow"][0]:
            raise OptimizeError(f"{where}: empty set, P2 = (A - q3_allow)*P1 <= 0 for every A")
    return out


def _free_sizing(p: dict) -> dict:
    nx2 = int(p["nx2"])
    a = (nx2 + 1) // 2
    return {"nx1": int(p["nx1"]), "nx3": int(p["nx3"]), "nx2a": a, "nx2b": nx2 - a,
            "mp1": int(p["mp1"]), "mp2": int(p["mp2"]),
            **{k: um_str(p[v]) for k, v in UM_KEYS.items()}}


def decode(x, names, mode: str, bounds, rs: float = 50.0) -> dict:
    """Optimiser vector -> sizing dict (ints rounded, lengths on the 0.05 um grid)."""
    p = {}
    for n, v in zip(names, x):
        lo, hi = bounds[n]
        v = min(max(float(v), lo), hi)
        p[n] = int(round(v)) if n in INTS else v
    if mode == "free":
        return _free_sizing(p)
    nx1 = p["nx1"]
    q2 = int(min(max(round(p["A"] * nx1), 2), Q2_MAX))
    a_eff = q2 / nx1
    rf = rf_cancel(a_eff, rs)
    p["rf_l_um"] = max(rppd_length(rf, snap_um(p["rf_w_um"])), 0.5)
    w1 = p["mp1"] * snap_um(p["wp_um"]) + NOMINAL_CODE * snap_um(p["wt_um"])  # P1 width at code 3
    w2 = (a_eff - p["q3_allow"]) * w1                                          # P2 = (A - k3)*P1
    p["mp2"] = int(max(1, round((w2 - 4 * NOMINAL_CODE * snap_um(p["wt_um"])) / snap_um(p["wp_um"]))))
    p["nx3"], p["nx2"] = nx1, q2
    return _free_sizing(p)


def encode_free(sizing: dict) -> dict:
    """sizing.yaml -> the free-mode variables."""
    p = {"nx1": int(sizing["nx1"]), "nx3": int(sizing["nx3"]),
         "nx2": int(sizing["nx2a"]) + int(sizing["nx2b"]), "mp1": int(sizing["mp1"]),
         "mp2": int(sizing["mp2"])}
    for k, v in UM_KEYS.items():
        p[v] = parse_um(sizing[k])
    return p


#: ``arquel size`` variables: the unit rule of the template is part of the sizing. Q1 and Q2 are
#: Q_UNITS matched units each (Q1 unit Nx nx1u, Q2 unit Nx nx2u, so Q2 = (nx2u/nx1u)*Q1 holds unit
#: by unit and the common-centroid row pairs every Q1 unit with a Q2 unit); the PMOS mirror is
#: mp1/mp2 units of wp; the input stabiliser (rs_w, cs_w: rppd + MIM from in to vss) is searched
#: only when it is on (:data:`STAB_VARS`, :func:`size_vars`).
SIZE_VARS = ("nx1u", "nx2u", "nx3", "mp1", "mp2", "wp_um", "lp_um", "wt_um", "rb_l_um", "rf_w_um",
             "rf_l_um", "rc3_l_um", "re_w_um", "rt_l_um", "wst_um", "wsu_um", "rs_w_um", "cs_w_um")
STAB_VARS = ("rs_w_um", "cs_w_um")  #: the input stabiliser's variables (sizing keys rs_w, cs_w)
#: where encode_size starts the stabiliser for a sizing without one (when inside the bounds): a
#: schematic check gave mu 1.035-1.061 at every corner/temperature pair, S21 -0.05..-0.11 dB
STAB_START = {"rs_w_um": 6.0, "cs_w_um": 12.8}
Q_UNITS = 4  #: Q1 units = Q2 units (two Q2 groups of Q_UNITS // 2), even for the centroid blocks


def mirror_dummies(mp1: int, mp2: int) -> int:
    """Dummy units of the common-centroid P1/P2/PB mirror array: one at each end plus
    layout/ccorder.py's interior ones (the generator's own rule, loaded from its file)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("ccorder", ROOT / "layout" / "ccorder.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return 2 + mod.interior_dummies(int(mp1), int(mp2))


def size_vars(stabiliser: bool) -> tuple[str, ...]:
    """The ``arquel size`` variables searched: :data:`SIZE_VARS`, without :data:`STAB_VARS` when
    the input stabiliser is off."""
    return SIZE_VARS if stabiliser else tuple(n for n in SIZE_VARS if n not in STAB_VARS)


def decode_size(p: dict, stabiliser: bool = False) -> dict:
    """``arquel size`` variables -> sizing.yaml (the template's keys, unit rule applied); the input
    stabiliser's keys (rs_w, cs_w) only with *stabiliser* (``rs_w_um``/``cs_w_um`` unused
    otherwise, and may be absent)."""
    half = Q_UNITS // 2
    out = {"nx1": Q_UNITS * int(p["nx1u"]), "q1_units": Q_UNITS, "nx3": int(p["nx3"]),
           "nx2a": half * int(p["nx2u"]), "nx2b": half * int(p["nx2u"]), "q2_units": half,
           "mp1": int(p["mp1"]), "mp2": int(p["mp2"])}
    out.update({k: um_str(p[v]) for k, v in UM_KEYS.items()})
    out["rt_l"] = um_str(p["rt_l_um"])
    out["wst"] = um_str(p["wst_um"])
    out["wsu"] = um_str(p["wsu_um"])
    out["mpd"] = mirror_dummies(out["mp1"], out["mp2"])
    if stabiliser:
        out["rs_w"] = um_str(p["rs_w_um"])
        out["cs_w"] = um_str(p["cs_w_um"])
    return out


def encode_size(sizing: dict, spec) -> dict:
    """sizing.yaml -> ``arquel size`` variables (candidate 0 of a run). A sizing drawn before the
    unit rule maps to the nearest point (unit Nx rounded); one without the input stabiliser starts
    it at :data:`STAB_START` where that lies inside the spec's bounds, else at the bounds' midpoint
    (on the grid); it is used only when the search turns the stabiliser on."""
    p = encode_free(sizing)
    p["nx1u"] = max(1, round(int(sizing["nx1"]) / Q_UNITS))
    p["nx2u"] = max(1, round((int(sizing["nx2a"]) + int(sizing["nx2b"])) / Q_UNITS))
    for n, k in zip(STAB_VARS, ("rs_w", "cs_w")):
        if k in sizing:
            p[n] = parse_um(sizing[k])
        else:
            lo, hi = spec.design.bounds[n]
            p[n] = STAB_START[n] if lo <= STAB_START[n] <= hi else snap_um((lo + hi) / 2)
    # the template's values before they were variables
    p["rt_l_um"] = parse_um(sizing.get("rt_l", "16u"))
    p["wst_um"] = parse_um(sizing.get("wst", "8u"))
    p["wsu_um"] = parse_um(sizing.get("wsu", "10u"))
    return {k: p[k] for k in SIZE_VARS}


def key(sizing: dict) -> str:
    return json.dumps({k: sizing[k] for k in sorted(sizing)}, sort_keys=True)


# ----------------------------------------------------------------------------- evaluation

def bandwidth_ghz(freq: np.ndarray, s21: np.ndarray) -> tuple[float, bool]:
    """-3 dB bandwidth (GHz) of |S21| around its peak, log-interpolated; capped at the sim range.

    Returns (bandwidth, capped) where capped says a -3 dB edge lies outside the simulated range.
    """
    g = M.db20(s21)
    k = int(np.argmax(g))
    thr = g[k] - 3.0
    lf = np.log10(freq)
    capped = False
    hi = k
    while hi + 1 < len(g) and g[hi + 1] >= thr:
        hi += 1
    if hi + 1 < len(g):
        f_hi = 10 ** np.interp(thr, [g[hi + 1], g[hi]], [lf[hi + 1], lf[hi]])
    else:
        f_hi, capped = freq[-1], True
    lo = k
    while lo - 1 >= 0 and g[lo - 1] >= thr:
        lo -= 1
    if lo - 1 >= 0:
        f_lo = 10 ** np.interp(thr, [g[lo - 1], g[lo]], [lf[lo - 1], lf[lo]])
    else:
        f_lo, capped = freq[0], True
    return float((f_hi - f_lo) / 1e9), capped


def path_gains(t: dict) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(freq, H1, H2) from the path bench's two injections (see module docstring)."""
    a_mat = np.stack([np.stack([t["vxa"], t["via"]], -1), np.stack([t["vxb"], t["vib"]], -1)], 1)
    y = np.stack([t["voa"], t["vob"]], -1)[..., None]
    ab = np.linalg.solve(a_mat, y)[..., 0]
    return t["frequency"].real, ab[:, 1] * t["via"], ab[:, 0] * t["vxa"]


def fom(s21_db: float, bw_ghz: float, nf_db: float, p_mw: float) -> float:
    """The synthesis reference's FOM (section 4.2) = S21*BW/(NF*P): S21 linear magnitude, BW GHz, NF linear factor, P mW."""
    return 10 ** (s21_db / 20) * bw_ghz / (10 ** (nf_db / 10) * p_mw)


@dataclasses.dataclass
class Context:
    design: Path
    spec: object
    corner: object
    netlist: str
    hbts: list
    workdir: Path
    cache: dict = dataclasses.field(default_factory=dict)
    n_sim: int = 0
    n_batches: int = 0
    executor: object = None  #: fan-out of a population over workers (None: one batch)
    fixed: dict = dataclasses.field(default_factory=dict)  #: simulation-only fixed variables
    #: binding corner/temperature pairs judged beside typ, each at its best trim code
    pairs: list = dataclasses.field(default_factory=list)
    #: bench-only layout allowances (node, node, value) from the last extraction (arquel size)
    allow: list = dataclasses.field(default_factory=list)
    #: views of the searched figures (arquel size): each {point: {figure: offset}} with point
    #: "typ" or a pair name (a pair without its own falls back to "typ"), e.g. the estimated plain
    #: schematic and the predicted post-layout; every row takes the worst view. Empty: raw figures.
    views: list = dataclasses.field(default_factory=list)
    #: trim codes simulated per pair name (default all 8) and the points per decade of the pair
    #: runs' 10 MHz - 50 GHz stability sweep
    pair_codes: dict = dataclasses.field(default_factory=dict)
    pair_stab_ppd: int = 20


def corrected(fig: dict, offsets: dict) -> dict:
    """Figures of :func:`arquel.check.figures` plus *offsets* (figure -> value)."""
    return {k: v + offsets.get(k, 0.0) for k, v in fig.items()}


def view_figs(fig: dict, views: list, point: str) -> list[dict]:
    """*fig* seen through every view of :attr:`Context.views` at *point* ([fig] without views)."""
    return [corrected(fig, v.get(point, v.get("typ", {}))) for v in views] or [fig]


def worst_of(figs: list[dict], spec) -> dict:
    """Per figure, the worst over *figs* by the spec row's kind (min rows: the smallest)."""
    out = dict(figs[0])
    for k in out:
        if k in spec.rows:
            out[k] = (min if spec.rows[k].kind == "min" else max)(f[k] for f in figs)
    return out


def make_context(design: Path, workdir: Path, corner: str = "typ") -> Context:
    design = Path(design)
    spec = load_spec(design / "spec.yaml")
    cs = load_corners(design / "corners.yaml")
    base = load_sizing(design / "sizing.yaml")
    # the search moves nx1/nx2a/nx2b freely, so it renders each HBT as one device (unit splits
    # are a mismatch/layout choice made after it: q1_units, q2_units in sizing.yaml)
    nl = render_netlist(design, dict(base, q1_units=1, q2_units=1), symbolic=True)
    ctx = Context(design, spec, cs.corner(corner), nl, hbt_probes(nl), Path(workdir))
    # the design's input stabiliser (not an arquel optimize variable) stays as committed
    ctx.fixed = {k: base[k] for k in ("rs_w", "cs_w") if k in base}
    return ctx


def with_struct(design: Path, sizing: dict) -> dict:
    """A searched sizing completed with the design's structural keys (:data:`STRUCT_KEYS`)."""
    base = load_sizing(Path(design) / "sizing.yaml")
    out = {**{k: base[k] for k in STRUCT_KEYS if k in base}, **sizing}
    if "mpd" in base and "mp1" in out and "mp2" in out:
        out["mpd"] = mirror_dummies(out["mp1"], out["mp2"])
    return out


def _violations(op: dict, hbts: list, cand: dict) -> list[str]:
    hb = [dict(q, nx=resolve_param(q["nx"], cand)) for q in hbts]
    return M.op_violations(op, hb)


def _record(spec, ss, pa, cand: dict, vdd: float, views: list | None = None) -> dict:
    fig = worst_of(view_figs(figures(ss, spec), views or [], "typ"), spec)
    if pa is not None:
        bw, capped = bandwidth_ghz(pa["bw_freq"], pa["s21w"])
    else:
        bw, capped = bandwidth_ghz(ss.freq, ss.s[:, 1, 0])
    lo, hi = spec.rows["nf"].band
    nf_min = float(M.band(ss.freq, ss.nf_db, lo, hi).min())
    p_mw = vdd * fig["supply_current"]
    rec = {"s21_db": fig["s21"], "nf_db": fig["nf"], "nf_min_db": nf_min, "s11_db": fig["s11"],
           "s22_db": fig["s22"], "current_ma": fig["supply_current"], "power_mw": p_mw,
           "supply_rejection_db": fig["supply_rejection"], "bw_ghz": bw, "bw_capped": capped,
           "fom": fom(fig["s21"], bw, fig["nf"], p_mw), "mismatch": float("nan"),
           "mu_min": fig["stability"],
           "path_ratio": float("nan")}
    if pa is not None:
        f, h1, h2 = path_gains(pa)
        m = (f >= lo * 1e9 * 0.999) & (f <= hi * 1e9 * 1.001)
        rec["mismatch"] = float(np.mean(np.abs(h1[m] + h2[m]) / np.abs(h2[m])))
        rec["path_ratio"] = float(np.mean(np.abs(h1[m]) / np.abs(h2[m])))
    return rec


def constraint_vector(rec: dict, spec) -> list[float]:
    """pymoo form g <= 0 of every constraint (spec units: dB, mA, GHz, count)."""
    if "error" in rec:
        return [FAIL] * len(CONSTRAINTS)
    r = spec.rows
    return [r["s21"].limit - rec["s21_db"], rec["nf_db"] - r["nf"].limit,
            rec["s11_db"] - r["s11"].limit, rec["s22_db"] - r["s22"].limit,
            rec["current_ma"] - r["supply_current"].limit,
            r["supply_rejection"].limit - rec["supply_rejection_db"], BW_MIN_GHZ - rec["bw_ghz"],
            float(rec["n_violations"]), r["stability"].limit - rec["mu_min"]]


def run_paths(ctx: Context, cands: list[dict], workdir: Path) -> tuple[dict[int, dict], dict[int, str]]:
    """Path bench (benches/paths.cir.j2) for a batch in one ngspice process.

    A candidate whose operating point has no solution fails after ngspice's own count-bounded
    aids (the deck switches the transient op off) and is reported with its index; the others
    are kept. No clock is involved, so the same candidates give the same result whatever the
    machine's load. Returns (tables by index, errors by index).
    """
    args = dict(rs=B.RS, rl=B.RL, cblock=B.CBLOCK, ppd=10, fstart=1e8, fstop=6e9, xnode="x",
                ppd_bw=20, fbw_start=BW_RANGE_HZ[0], fbw_stop=BW_RANGE_HZ[1], allow=ctx.allow)
    from .runner import run_batch
    run = run_batch("paths", ctx.design, ctx.corner, cands, Path(workdir), netlist_text=ctx.netlist, **args)
    errors = dict(run.errors)
    tables = {}
    for i in range(len(cands)):
        if i in errors:
            continue
        try:
            tables[i] = M.read_table(run.file(i, "pa")) | M.read_table(run.file(i, "pb"))
            w = M.read_table(run.file(i, "pw"))
            tables[i]["bw_freq"], tables[i]["s21w"] = w["frequency"].real, w["s21w"]
        except (OSError, ValueError) as exc:
            errors[i] = (f"paths candidate {i} at corner '{ctx.corner.name}': no or unreadable output: {exc} "
                         f"(log {run.workdir / 'paths.log'})")
    return tables, errors


class _Quiet:
    """A sink for the per-batch progress lines (the optimiser prints one line per generation)."""

    def write(self, *_):
        pass

    def flush(self):
        pass


_QUIET = _Quiet()


def _sim_batch(ctx: Context, cands: list[dict], wd: Path) -> tuple[dict, dict, dict, dict]:
    """Path bench then smallsig for one batch: (path tables, errors, smallsig by index,
    {index: {pair name: smallsig of the 8 trim codes}})."""
    # the path bench first: it also screens out candidates whose operating point has no
    # solution (its deck bounds the work on those by ngspice's iteration counts)
    pa, perr = run_paths(ctx, cands, wd / "paths")
    good = [i for i in range(len(cands)) if i not in perr]
    ss_good = []
    if good:
        ss_good, _ = B.smallsig(ctx.design, ctx.corner, [cands[i] for i in good], wd, B.SHORT,
                                ctx.netlist, allow=ctx.allow)
    out = {i: r for i, r in zip(good, ss_good)}
    pairs: dict[int, dict] = {i: {} for i in good}
    # each binding pair: every candidate at its trim codes (all 8 unless ctx.pair_codes narrows
    # them) in one process
    for k, corner in enumerate(ctx.pairs):
        if not good:
            break
        codes = ctx.pair_codes.get(corner.name, tuple(range(8)))
        cc = [dict(cands[i], **code_bits(code)) for i in good for code in codes]
        res, _ = B.smallsig(ctx.design, corner, cc, wd / f"pair{k}", B.SHORT, ctx.netlist,
                            allow=ctx.allow, ppd_stab=ctx.pair_stab_ppd)
        n = len(codes)
        for j, i in enumerate(good):
            pairs[i][corner.name] = list(zip(codes, res[n * j:n * j + n]))
    return pa, perr, out, pairs


PAIR_FIGS = ("s21", "nf", "s11", "s22", "supply_current", "stability")


def pair_figures(ctx: Context, ss_typ, pair_res: dict, cand: dict) -> tuple[dict, list[float]]:
    """Each binding pair at its best trim code (the code with the smallest in-band S21 error
    against this candidate's own typical S21, among those meeting NF, S11 and current) and the
    constraint values (g <= 0) of :data:`PAIR_CONSTRAINTS` for every pair.

    With views (``arquel size``: the plain schematic and the predicted post-layout) the code is
    chosen once per view, as the two trim calibrations would; each row then holds the worst of
    them (the design must pass trimmed either way)."""
    spec, band = ctx.spec, ctx.spec.rows["s21"].band
    f0 = M.band(ss_typ.freq, ss_typ.freq, *band)
    ref = M.band(ss_typ.freq, M.db20(ss_typ.s[:, 1, 0]), *band)
    figs, g = {}, []
    for corner in ctx.pairs:
        nview = max(1, len(ctx.views))
        rows = []
        for code, r in pair_res.get(corner.name, []):
            if not isinstance(r, M.SmallSignal):
                continue
            raw = figures(r, spec)
            s21 = M.band(r.freq, M.db20(r.s[:, 1, 0]), *band)
            # compared on the pair's own frequency points (typ's reference interpolated onto them)
            err = float(np.max(np.abs(s21 - np.interp(np.log(M.band(r.freq, r.freq, *band)),
                                                      np.log(f0), ref))))
            nv = len(_violations(r.op, ctx.hbts, dict(cand, **code_bits(code))))
            rows.append((code, err, nv, view_figs(raw, ctx.views, corner.name)))
        if not rows:
            figs[corner.name] = {"error": "no trim code simulated"}
            g += [FAIL] * len(PAIR_CONSTRAINTS)
            continue
        picks = []
        for v in range(nview):
            ok = lambda t: all(spec.check(k, t[3][v][k])[0] for k in ("nf", "s11", "supply_current"))  # noqa: E731
            code, err, nv, fv = min(rows, key=lambda t: (not ok(t), t[1]))
            picks.append((code, err, nv, fv[v]))
        worst = {k: (min if spec.rows[k].kind == "min" else max)(p[3][k] for p in picks) for k in PAIR_FIGS}
        err, nv = max(p[1] for p in picks), max(p[2] for p in picks)
        figs[corner.name] = {"code": picks[-1][0], "code_sch": picks[0][0], "trim_err_db": err,
                             "n_violations": nv, **worst}
        r = spec.rows
        g += [r["s21"].limit - worst["s21"], worst["nf"] - r["nf"].limit, worst["s11"] - r["s11"].limit,
              worst["s22"] - r["s22"].limit, worst["supply_current"] - r["supply_current"].limit,
              err - 1.0, float(nv), r["stability"].limit - worst["stability"]]
    return figs, g


def constraint_names(ctx: Context) -> list[str]:
    """Names of the constraint vector ``g``: typical ones, then per binding pair."""
    return list(CONSTRAINTS) + [f"{c.name}:{k}" for c in ctx.pairs for k in PAIR_CONSTRAINTS]


def n_constraints(ctx: Context) -> int:
    return len(constraint_names(ctx))


def evaluate(ctx: Context, sizings: list[dict], tag: str = "batch") -> list[dict]:
    """Evaluate sizings at ctx.corner, nominal trim code: one ngspice process per bench.

    Already-seen sizings come from the cache. Returns one record per sizing (figures, mismatch,
    constraints ``g``, ``cv`` = sum of positive violations, ``feasible``), or ``error``.
    """
    todo = []
    for s in sizings:
        k = key(s)
        if k not in ctx.cache and k not in [key(t) for t in todo]:
            todo.append(s)
    if todo:
        cands = [dict(ctx.fixed, **s, **code_bits(NOMINAL_CODE)) for s in todo]
        wd = ctx.workdir / tag
        # the population is split into one contiguous batch per worker, each one ngspice process
        # per bench (models load once per process); results are reassembled in order
        nb = max(1, min(ctx.executor.workers if ctx.executor else 1, len(cands)))
        size = -(-len(cands) // nb)
        starts = list(range(0, len(cands), size))
        lite = dataclasses.replace(ctx, cache={}, executor=None)
        if ctx.executor is None or len(starts) == 1:
            parts = [_sim_batch(lite, cands, wd)]
        else:
            parts = run_jobs(ctx.executor, [Job(f"batch {a}", _sim_batch, (lite, cands[a:a + size],
                                                                               wd / f"b{a}"))
                                            for a in starts], f"{tag}", out=_QUIET)
        perr, pa, ss, pr = {}, {}, {}, {}
        for a, (pa_k, perr_k, ss_k, pr_k) in zip(starts, parts):
            perr.update({a + i: e for i, e in perr_k.items()})
            pa.update({a + i: t for i, t in pa_k.items()})
            ss.update({a + i: r for i, r in ss_k.items()})
            pr.update({a + i: r for i, r in pr_k.items()})
        ctx.n_batches += len(starts) - 1
        ctx.n_sim += len(todo)
        ctx.n_batches += 1
        for i, (s, c) in enumerate(zip(todo, cands)):
            if i in perr:
                rec = {"error": perr[i]}
            elif isinstance(ss[i], dict):
                rec = {"error": ss[i]["error"]}
            else:
                try:
                    rec = _record(ctx.spec, ss[i], pa.get(i), c, ctx.corner.vdd, ctx.views)
                    viol = _violations(ss[i].op, ctx.hbts, c)
                    rec["n_violations"], rec["violations"] = len(viol), viol
                except (ValueError, KeyError, np.linalg.LinAlgError) as exc:
                    rec = {"error": f"candidate {i}: {exc}"}
            g = constraint_vector(rec, ctx.spec)
            if ctx.pairs:
                if "error" in rec:
                    g += [FAIL] * len(PAIR_CONSTRAINTS) * len(ctx.pairs)
                else:
                    rec["pairs"], gp = pair_figures(ctx, ss[i], pr.get(i, {}), c)
                    g += gp
            rec["g"] = g
            rec["cv"] = float(sum(max(0.0, v) for v in g))
            rec["feasible"] = rec["cv"] == 0.0
            rec["sizing"] = s
            ctx.cache[key(s)] = rec
    return [dict(ctx.cache[key(s)]) for s in sizings]


# ----------------------------------------------------------------------------- runs

class Progress:
    """One line per generation: best figures so far and ETA."""

    def __init__(self, label: str, n_gen: int, out=sys.stderr):
        self.label, self.n_gen, self.t0, self.out, self.k = label, n_gen, time.time(), out, 0

    def __call__(self, recs: list[dict], n_eval: int) -> None:
        self.k += 1
        feas = [r for r in recs if r.get("feasible")]
        el = time.time() - self.t0
        eta = el / self.k * (self.n_gen - self.k)
        if feas:
            best = (f"best NF {min(r['nf_db'] for r in feas):.2f} dB  S21 {max(r['s21_db'] for r in feas):.2f} dB"
                    f"  P {min(r['power_mw'] for r in feas):.2f} mW  FOM {max(r['fom'] for r in feas):.3f}"
                    f"  mismatch {min(r['mismatch'] for r in feas):.3f}")
        else:
            best = "no feasible candidate yet"
        print(f"[optimize {self.label}] gen {self.k}/{self.n_gen}  evals {n_eval}  feasible "
              f"{len(feas)}  {best}  ({el:.0f} s, ETA {eta:.0f} s)", file=self.out, flush=True)


def _tag_records(recs, source, gen, ids):
    out = []
    for r in recs:
        r = dict(r, source=source, gen=gen, id=f"{source}-{len(ids)}")
        ids.append(r["id"])
        out.append(r)
    return out


def _initial_population(names, bounds, pop: int, seed: int, first: dict | None) -> np.ndarray:
    """Latin hypercube (seeded); row 0 = the baseline when it is representable."""
    rng = np.random.default_rng(seed)
    d = len(names)
    u = (rng.permuted(np.tile(np.arange(pop), (d, 1)), axis=1).T + rng.random((pop, d))) / pop
    lo = np.array([bounds[n][0] for n in names])
    hi = np.array([bounds[n][1] for n in names])
    x = lo + u * (hi - lo)
    if first is not None:
        x[0] = np.clip([first[n] for n in names], lo, hi)
    return x


def run_pymoo(ctx: Context, mode: str, seed: int, n_gen: int, pop: int, out=sys.stderr) -> list[dict]:
    """Fixed mode: GA minimising the mismatch. Free mode: NSGA-II on (-S21, NF, P)."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.algorithms.soo.nonconvex.ga import GA
    from pymoo.core.problem import Problem
    from pymoo.optimize import minimize

    bounds = bounds_for(ctx.spec, mode)
    names = FIXED_VARS if mode == "fixed" else FREE_VARS
    rs = ctx.spec.design.rs_ohm
    baseline = load_sizing(ctx.design / "sizing.yaml")
    source = "fixed" if mode == "fixed" else "nsga2"
    records, ids = [], []
    prog = Progress(source, n_gen, out)
    state = {"gen": 0}

    class P(Problem):
        def __init__(self):
            super().__init__(n_var=len(names), n_obj=1 if mode == "fixed" else 3,
                             n_ieq_constr=n_constraints(ctx),
                             xl=np.array([bounds[n][0] for n in names]),
                             xu=np.array([bounds[n][1] for n in names]))

        def _evaluate(self, X, out_, *a, **k):
            sz = [decode(x, names, mode, bounds, rs) for x in X]
            extra = [baseline] if state["gen"] == 0 else []  # candidate 0 of every run
            recs = evaluate(ctx, extra + sz, f"{source}_g{state['gen']}")
            recs = _tag_records(recs, source, state["gen"], ids)
            if extra:
                recs[0]["source"], recs[0]["id"] = "baseline", "baseline"
            records.extend(recs)
            recs = recs[len(extra):]
            if mode == "fixed":
                f = [[r["mismatch"] if "error" not in r and np.isfinite(r["mismatch"]) else 10.0] for r in recs]
            else:
                f = [[-r["s21_db"], r["nf_db"], r["power_mw"]] if "error" not in r else [100.0, 100.0, 100.0]
                     for r in recs]
            out_["F"] = np.array(f, float)
            out_["G"] = np.array([r["g"] for r in recs], float)
            state["gen"] += 1
            prog([r for r in records if r["source"] in (source, "baseline")], len(records))

    first = encode_free(baseline) if mode == "free" else None
    x0 = _initial_population(names, bounds, pop, seed, first)
    algo = (GA(pop_size=pop, sampling=x0, eliminate_duplicates=True) if mode == "fixed"
            else NSGA2(pop_size=pop, sampling=x0, eliminate_duplicates=True))
    minimize(P(), algo, ("n_gen", n_gen), seed=seed, verbose=False)
    return records


def run_optuna(ctx: Context, seed: int, n_batch: int, pop: int, out=sys.stderr) -> list[dict]:
    """Control run: Optuna TPE maximising FOM under the same constraints, batches of *pop*."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    bounds = bounds_for(ctx.spec, "free")
    rs = ctx.spec.design.rs_ohm
    baseline = load_sizing(ctx.design / "sizing.yaml")
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=min(pop, 10))
    study = optuna.create_study(direction="maximize", sampler=sampler)
    b0 = encode_free(baseline)
    study.enqueue_trial({n: b0[n] for n in FREE_VARS})
    records, ids = [], []
    prog = Progress("optuna", n_batch, out)
    for gen in range(n_batch):
        trials, sz = [], []
        for _ in range(pop):
            t = study.ask()
            p = {}
            for n in FREE_VARS:
                lo, hi = bounds[n]
                if n in INTS:
                    p[n] = t.suggest_int(n, math.ceil(lo), math.floor(hi))
                else:
                    lo_g = math.ceil(lo / GRID_UM - 1e-9) * GRID_UM
                    hi_g = math.floor(hi / GRID_UM + 1e-9) * GRID_UM
                    p[n] = t.suggest_float(n, lo_g, lo_g + round((hi_g - lo_g) / GRID_UM) * GRID_UM,
                                           step=GRID_UM)
            trials.append(t)
            sz.append(decode([p[n] for n in FREE_VARS], FREE_VARS, "free", bounds, rs))
        recs = _tag_records(evaluate(ctx, sz, f"optuna_g{gen}"), "optuna", gen, ids)
        if gen == 0:
            recs[0]["source"], recs[0]["id"] = "baseline", "baseline"
        records.extend(recs)
        for t, r in zip(trials, recs):
            for name, v in zip(constraint_names(ctx), r["g"]):
                t.set_constraint(name, float(v))
            study.tell(t, r["fom"] if "error" not in r else 0.0)
        prog(records, len(records))
    return records


# ----------------------------------------------------------------------------- Pareto

def _objectives(r: dict) -> tuple[float, float, float]:
    return (-r["s21_db"], r["nf_db"], r["power_mw"])


def dominates(a: dict, b: dict) -> bool:
    """Constrained domination (Deb): feasible beats infeasible; two infeasible compare by cv;
    two feasible by Pareto order on (S21 max, NF min, power min)."""
    if a["feasible"] != b["feasible"]:
        return bool(a["feasible"])
    if not a["feasible"]:
        return a["cv"] < b["cv"]
    fa, fb = _objectives(a), _objectives(b)
    return all(x <= y for x, y in zip(fa, fb)) and any(x < y for x, y in zip(fa, fb))


def pareto(records: list[dict]) -> list[dict]:
    """Non-dominated records (errors dropped; identical sizings counted once)."""
    seen, uniq = set(), []
    for r in records:
        if "error" in r:
            continue
        k = key(r["sizing"])
        if k in seen:
            continue
        seen.add(k)
        uniq.append(r)
    return [r for r in uniq if not any(dominates(o, r) for o in uniq if o is not r)]


def write_pareto(rows: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = sorted(rows, key=lambda r: (-r["s21_db"], r["nf_db"]))
    with path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(("id", "source") + CSV_VARS + CSV_FIGS)
        for r in rows:
            vals = []
            for k in CSV_FIGS:
                v = r[k]
                vals.append(v if isinstance(v, bool) else f"{v:.4f}")
            w.writerow([r["id"], r["source"]] + [r["sizing"][k] for k in CSV_VARS] + vals)


def read_pareto(path: Path) -> list[dict]:
    with Path(path).open() as fh:
        rows = list(csv.DictReader(fh))
    for r in rows:
        for k in CSV_FIGS:
            r[k] = r[k] == "True" if k == "feasible" else float(r[k])
    return rows


# ----------------------------------------------------------------------------- benchmark

def bench(design: Path, n: int, workdir: Path, out=sys.stdout, workers: int = 1) -> dict:
    """Candidates per second: one ngspice process for n candidates, one process per candidate,
    and the n candidates split over *workers* processes (the optimiser's population fan-out)."""
    from .size import TR_START, neighbour  # the sizing search's own candidates (arquel size)
    ctx = make_context(design, workdir)
    base = load_sizing(Path(design) / "sizing.yaml")
    bounds = bounds_for(ctx.spec, "size")
    stab = "rs_w" in base
    start = encode_size(base, ctx.spec)
    rng = np.random.default_rng(1)
    # the committed sizing and n - 1 neighbours at the search's first radius: the candidates
    # `arquel size` evaluates (the free-mode population of the whole box had no operating point
    # for every one of 16, and the bench stopped on an empty list)
    pts = [start] + [neighbour(start, size_vars(stab), bounds, TR_START, rng) for _ in range(n - 1)]
    cands = [dict(decode_size(x, stab), **code_bits(NOMINAL_CODE)) for x in pts]
    ctx.netlist = render_netlist(design, decode_size(start, stab), symbolic=True)
    # screen out candidates whose operating point has no solution (the timed runs below would
    # spend ngspice's full convergence aids on them); none left is an error, never a silent 0/s
    _, bad = run_paths(ctx, cands, Path(workdir) / "screen")
    cands = [c for i, c in enumerate(cands) if i not in bad]
    n = len(cands)
    if n < 2:
        raise RuntimeError(f"bench: {len(pts) - n} of {len(pts)} candidates have no operating point (screen "
                           f"{Path(workdir) / 'screen'}): nothing to time")
    t = time.time()
    B.smallsig(ctx.design, ctx.corner, cands, Path(workdir) / "batched", B.SHORT, ctx.netlist)
    tb = time.time() - t
    t = time.time()
    for i, c in enumerate(cands):
        B.smallsig(ctx.design, ctx.corner, [c], Path(workdir) / "single", B.SHORT, ctx.netlist)
    ts = time.time() - t
    with make_executor(workers) as ex:
        size = -(-n // ex.workers)
        jobs = [Job(f"batch {a}", B.smallsig, (ctx.design, ctx.corner, cands[a:a + size],
                                               Path(workdir) / f"split{a}", B.SHORT, ctx.netlist))
                for a in range(0, n, size)]
        t = time.time()
        run_jobs(ex, jobs, "bench", out=_QUIET)
        tp = time.time() - t
    res = {"n": n, "batched_s": tb, "single_s": ts, "split_s": tp, "workers": workers,
           "batched_per_s": n / tb, "single_per_s": n / ts, "split_per_s": n / tp,
           "ratio": ts / tb, "ratio_split": tb / tp,
           "bench": "smallsig (.op, .sp, .noise, .ac) at typ, short form",
           "candidates": "the committed sizing and its arquel size neighbours (first search radius)"}
    print(f"  {n} candidates, smallsig at typ (short form)\n"
          f"    batched  (1 ngspice process)        {tb:6.2f} s  {res['batched_per_s']:6.2f} candidates/s\n"
          f"    single   ({n} ngspice processes)     {ts:6.2f} s  {res['single_per_s']:6.2f} candidates/s\n"
          f"    split    ({len(jobs)} processes, {workers} workers)  {tp:6.2f} s  {res['split_per_s']:6.2f} candidates/s\n"
          f"    ratio batched/single: {res['ratio']:.2f}x   split/batched: {res['ratio_split']:.2f}x",
          file=out, flush=True)
    return res


# ----------------------------------------------------------------------------- selection

def write_sizing(path: Path, sizing: dict, header: list[str], provenance: dict | None = None) -> None:
    """sizing.yaml, written whole: the header as comments, the variables, then the provenance
    mapping (``arquel size``: run, seed, candidate, budget, margins)."""
    lines = [f"# {h}" for h in header]
    lines += [f"{k}: {v}" for k, v in sizing.items()]
    text = "\n".join(lines) + "\n"
    if provenance:
        text += yaml.safe_dump({"provenance": provenance}, sort_keys=False, width=100)
    write_atomic(path, text)


def _optimize_sizing(sizing: dict) -> dict:
    return {k: sizing[k] for k in CSV_VARS + STRUCT_KEYS + DERIVED_KEYS if k in sizing}


def _optimize_header(note: str) -> list[str]:
    return ["Sizing of lna_nc (the variables of lna_nc.spice.j2), written by `arquel optimize`:",
            note, "Lengths/widths as SPICE strings; see optimiser-report.md."]


def copy_design(design: Path, dest: Path, sizing: dict, header: list[str]) -> Path:
    """A copy of the design folder under *dest* (same block name) holding *sizing* and its
    concrete netlist, for a candidate's trim, check or layout without touching the design."""
    d = Path(dest) / design.name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    for f in ("spec.yaml", "corners.yaml", f"{design.name}.spice.j2"):
        shutil.copy(design / f, d / f)
    write_sizing(d / "sizing.yaml", sizing, header)
    (d / f"{design.name}.spice").write_text(render_netlist(d, sizing, symbolic=False))
    return d


def _cli(*args, log: Path) -> int:
    r = subprocess.run([sys.executable, "-m", "arquel.cli", *args], cwd=ROOT,
                       capture_output=True, text=True)
    log.write_text(r.stdout + r.stderr)
    return r.returncode


def _trim(d: Path, build: Path) -> int:
    """``arquel trim`` on design copy *d* (same calibration, own build folder so that a parallel
    ``arquel trim`` of the real design is not disturbed): 0 all rows pass, 2 a row fails, 1 error."""
    from . import trim as T
    try:
        chosen, every = T.calibrate(d, build=build)
    except (SpecError, CornerError, NetlistError, SimError, ValueError, OSError) as exc:
        (build.parent / "trim.log").write_text(f"error: {exc}\n")
        return 1
    T.write_table(chosen, d / "trim_table.csv")
    return 2 if any(not r["pass"] for r in chosen) else 0


def layout_area(netlist: Path, build: Path) -> tuple[float | None, bool | None]:
    """Area of the candidate's generated layout (the layout helper's `make area` into *build*);
    (None, None) when the layout flow is not available here."""
    if shutil.which("make") is None or not (ROOT / "mk" / "layout.mk").exists():
        return None, None
    r = subprocess.run(["make", "-s", "area", f"LNA_NETLIST={netlist}", f"LAYOUT_BUILD={build}",
                        f"LNA_PNG={build / 'layout.png'}"], cwd=ROOT, capture_output=True, text=True)
    m = re.search(r"=\s*([\d.]+)\s*mm2", (build / "area.txt").read_text()) if (build / "area.txt").exists() else None
    if m is None:
        return None, None
    return float(m.group(1)), r.returncode == 0


def qualify(design: Path, sizing: dict, work: Path, mc: int = 20, out=sys.stderr) -> dict:
    """The issue's acceptance on a copy of the design: ``arquel trim`` (all rows pass) then
    ``arquel check --corners typ,slow,fast --short --mc 20`` (exit 0)."""
    d = copy_design(design, work, _optimize_sizing(with_struct(design, sizing)),
                    _optimize_header("candidate under qualification"))
    t = time.time()
    res = {"trim_rc": None, "check_rc": None, "dir": str(d)}
    res["area_mm2"], res["area_ok"] = layout_area(d / f"{design.name}.spice", work / "layout")
    rc_trim = _trim(d, work / "trim") if res["area_ok"] is not False else None
    res["trim_rc"] = rc_trim
    if rc_trim == 0:
        res["check_rc"] = _cli("check", str(d), "--corners", "typ,slow,fast", "--short", "--mc", str(mc),
                               "--json", str(work / "check.json"), "--build", str(work / "check"),
                               log=work / "check.log")
    res["ok"] = rc_trim == 0 and res["check_rc"] == 0
    print(f"[optimize select] {work.name}: area {res['area_mm2']} mm2, trim rc {rc_trim}, check rc {res['check_rc']} "
          f"-> {'PASS' if res['ok'] else 'fail'} ({time.time() - t:.0f} s)", file=out, flush=True)
    return res


#: typical-corner margins (spec units) a candidate needs before it is tried for adoption: the
#: slow/fast corners, 0-85 C, trim steps and mismatch eat into them (the baseline has S21 +2.3 dB,
#: S22 +1.3 dB, NF +1.7 dB and 2.9 mA of current margin at typ). S21 needs 1.5 dB: a first
#: selection at 1.0 dB adopted a candidate (optuna-1319, seed 1) that passed trim and check but sat
#: 0.43 dB above the limit at the slow corner with a 0.31 dB mismatch sigma (MC min 15.33 dB).
SELECT_MARGIN = {"s21_db": 1.5, "nf_db": 0.5, "s11_db": 1.0, "s22_db": 1.0, "current_ma": 1.5,
                 "supply_rejection_db": 2.0}


def has_margin(r: dict) -> bool:
    return (r["s21_db"] >= 15.0 + SELECT_MARGIN["s21_db"] and r["nf_db"] <= 3.5 - SELECT_MARGIN["nf_db"]
            and r["s11_db"] <= -10.0 - SELECT_MARGIN["s11_db"] and r["s22_db"] <= -10.0 - SELECT_MARGIN["s22_db"]
            and r["current_ma"] <= 8.0 - SELECT_MARGIN["current_ma"]
            and r["supply_rejection_db"] >= 15.0 + SELECT_MARGIN["supply_rejection_db"])


def select(design: Path, records: list[dict], work: Path, top: int = 6, out=sys.stderr) -> dict:
    """Try the feasible candidates that beat the baseline's FOM, best first; the first that passes
    trim + check is chosen. Returns a summary (chosen record or None, tries)."""
    base = [r for r in records if r["source"] == "baseline" and "error" not in r]
    base_fom = base[0]["fom"] if base else 0.0
    seen, cands = set(), []
    for r in sorted((r for r in records if r.get("feasible") and r["source"] != "baseline"),
                    key=lambda r: -r["fom"]):
        s = r["sizing"]
        sig = (s["nx1"], s["nx3"], s["nx2a"] + s["nx2b"], s["mp1"])  # one try per device family
        if sig in seen or r["fom"] <= base_fom or not has_margin(r):
            continue
        seen.add(sig)
        cands.append(r)
    tries = []
    for i, r in enumerate(cands[:top]):
        q = qualify(design, r["sizing"], work / f"try{i}_{r['id']}", out=out)
        tries.append({"id": r["id"], "fom": r["fom"], **q})
        if q["ok"]:
            return {"chosen": r, "tries": tries, "baseline_fom": base_fom}
    return {"chosen": None, "tries": tries, "baseline_fom": base_fom}


def adopt(design: Path, rec: dict, git_head: str, out=sys.stderr) -> bool:
    """Write the chosen sizing to the design (sizing.yaml, concrete lna_nc.spice, trim table) if
    sizing.yaml has not changed in git since the run started."""
    now = _git_last(design / "sizing.yaml")
    if now != git_head:
        print(f"[optimize] sizing.yaml changed under us ({git_head} -> {now}): not overwritten",
              file=out)
        return False
    sizing = with_struct(design, rec["sizing"])
    write_sizing(design / "sizing.yaml", _optimize_sizing(sizing), _optimize_header(
        f"candidate {rec['id']} (FOM {rec['fom']:.3f}), passed arquel trim and arquel check"))
    (design / f"{design.name}.spice").write_text(render_netlist(design, sizing, symbolic=False))
    rc = _cli("trim", str(design), log=build_dir(design) / "optimize" / "adopt_trim.log")
    return rc == 0


def _git_last(path: Path) -> str:
    r = subprocess.run(["git", "log", "-1", "--format=%H", "--", str(path)], cwd=ROOT,
                       capture_output=True, text=True)
    return r.stdout.strip()


# ----------------------------------------------------------------------------- report

def _ref_quotes() -> list[str]:
    """Lines of the synthesis reference holding its FOM values (quoted verbatim, not retyped);
    references.ReferenceError when the document cannot be opened (never an empty quote list)."""
    lines = references.text(references.NC_LNA).splitlines()
    pats = (r"^FOM\s+[\d.]+\s+[\d.]+", r"expected to have a FOM of", r"^Power \[mW\]",
            r"^S21 \[dB\]", r"^BW \[GHz\]", r"^NF \[dB\]", r"^Technology", r"^Simulation 2nd Gen",
            r"^Measurement Simulation", r"^Table [12]\.")
    return [f"{i + 1}: {ln.strip()}" for i, ln in enumerate(lines) if any(re.search(p, ln) for p in pats)]


def plot_mismatch(records: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axs = plt.subplots(1, 2, figsize=(11, 4.4))
    style = {"fixed": ("tab:blue", "o"), "nsga2": ("tab:orange", "^"), "optuna": ("tab:green", "s")}
    for ax, key_, lab in ((axs[0], "nf_min_db", "minimum NF over 0.5-4 GHz (dB)"),
                          (axs[1], "nf_db", "maximum NF over 0.5-4 GHz (dB, spec row)")):
        for src, (c, mk) in style.items():
            rs = [r for r in records if r["source"] == src and "error" not in r and np.isfinite(r["mismatch"])]
            fe = [r for r in rs if r["feasible"]]
            inf = [r for r in rs if not r["feasible"]]
            ax.scatter([r["mismatch"] for r in inf], [r[key_] for r in inf], s=6, c=c, marker=mk, alpha=0.15)
            ax.scatter([r["mismatch"] for r in fe], [r[key_] for r in fe], s=14, c=c, marker=mk,
                       alpha=0.7, label=f"{src} feasible ({len(fe)})")
            if fe:
                b = min(fe, key=lambda r: r[key_])
                ax.scatter([b["mismatch"]], [b[key_]], s=120, facecolors="none", edgecolors=c, lw=2)
        base = [r for r in records if r["source"] == "baseline" and "error" not in r]
        if base:
            ax.scatter([base[0]["mismatch"]], [base[0][key_]], s=140, c="k", marker="*", label="baseline (sizing.yaml)")
        ax.set(xlabel="path-gain mismatch |H1+H2|/|H2| (0 = full cancellation)", ylabel=lab)
        ax.set_xlim(0, 1.2)
        lim = sorted(r[key_] for r in records if "error" not in r and r.get("feasible"))
        if lim:
            ax.set_ylim(lim[0] - 0.2, min(lim[-1], 6) + 0.3)
        ax.grid(alpha=0.3)
    axs[0].legend(fontsize=7)
    fig.suptitle("lna_nc at typ: path-gain mismatch vs NF (open circles: lowest NF of each run)")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def plot_front(records: list[dict], front: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.5, 4.6))
    fe = [r for r in records if r.get("feasible")]
    ax.scatter([r["nf_db"] for r in fe], [r["s21_db"] for r in fe], s=5, c="0.75", label="feasible")
    sc = ax.scatter([r["nf_db"] for r in front], [r["s21_db"] for r in front],
                    c=[r["power_mw"] for r in front], s=22, cmap="viridis", label="Pareto (pareto.csv)")
    base = [r for r in records if r["source"] == "baseline" and "error" not in r]
    if base:
        ax.scatter([base[0]["nf_db"]], [base[0]["s21_db"]], s=140, c="r", marker="*", label="baseline")
    fig.colorbar(sc, label="power (mW)")
    ax.set(xlabel="NF max over 0.5-4 GHz (dB)", ylabel="S21 min over 0.2-4 GHz (dB)",
           title="lna_nc Pareto front at typ")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def _row(r: dict) -> str:
    s = r["sizing"]
    return (f"| {r['id']} | {r['source']} | {s['nx1']}/{s['nx3']}/{s['nx2a']}+{s['nx2b']} | {s['mp1']}/{s['mp2']} "
            f"| {s['rf_l']} | {r['s21_db']:.2f} | {r['nf_db']:.2f} | {r['nf_min_db']:.2f} | {r['power_mw']:.2f} "
            f"| {r['bw_ghz']:.2f}{'*' if r['bw_capped'] else ''} | {r['s11_db']:.1f} | {r['s22_db']:.1f} "
            f"| {r['mismatch']:.3f} | {r['path_ratio']:.2f} | {r['fom']:.3f} |")


HDR = ("| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz "
       "| S11 dB | S22 dB | mismatch | H1/H2 | FOM |\n" + "|---" * 15 + "|")


def write_report(design: Path, out_dir: Path, records: list[dict], front: list[dict], meta: dict) -> Path:
    """optimiser-report.md with the plots (PNG) beside it."""
    out_dir.mkdir(parents=True, exist_ok=True)
    plot_mismatch(records, out_dir / "optimiser-mismatch-nf.png")
    plot_front(records, front, out_dir / "optimiser-pareto.png")
    ok = [r for r in records if "error" not in r]
    base = next((r for r in ok if r["source"] == "baseline"), None)
    L = ["# lna_nc optimiser report", "",
         "Written by `arquel optimize` (arquel/optimize.py) from the run(s) below; regenerate with",
         "`arquel optimize designs/lna_nc --mode all --seed N --budget N --select`.", "",
         "## Runs", ""]
    for m in meta.get("runs", []):
        L.append(f"- `{m['source']}`: seed {m['seed']}, {m['gens']} generations x {m['pop']} candidates, "
                 f"{m['evals']} evaluations ({m['unique']} distinct simulated), {m['batches']} batches, "
                 f"{m['seconds']:.0f} s")
    errs = sum(1 for r in records if "error" in r)
    L += ["", f"Candidates that did not simulate: {errs} (counted as infeasible).", "",
          "Every generation is one ngspice process per bench at the typical corner (27 C, nominal trim "
          f"code {NOMINAL_CODE}): `benches/smallsig.cir.j2` (.op, .sp, .noise, VDD .ac) and "
          "`benches/paths.cir.j2` (path gains). Candidate 0 of every run is the hand/corner-tuned "
          "`sizing.yaml` (the baseline).", ""]
    L += ["## Definitions", "",
          "- S21: minimum of |S21| over 0.2-4 GHz; NF: maximum over 0.5-4 GHz (the spec rows), `.noise` "
          "against 4kT0RS; minimum NF: the lowest NF over 0.5-4 GHz (the quantity of the reference's "
          "Figure 8).",
          "- P = VDD x supply current (1.5 V), mW.",
          "- BW: -3 dB bandwidth around the |S21| peak, log-interpolated, from the path bench's "
          f"wide S21 sweep ({BW_RANGE_HZ[0]/1e9:g}-{BW_RANGE_HZ[1]/1e9:g} GHz, 50 ohm resistive "
          "ports behind the 100 pF board DC blocks); a `*` marks a value capped at the sweep's ends.",
          "- FOM = S21 x BW / (NF x P) with S21 the linear voltage magnitude (|S21|, from the dB figure "
          "above), BW in GHz, NF the linear noise factor, P in mW: the reference's modified FOM "
          "(its section 4.2), with our units stated.",
          "- Path-gain mismatch: a unit current into Q1's collector node x and, separately, into the "
          "input node; the output is fitted per frequency as v(out) = a v(x) + b v(in). Path 2 "
          "(follower Q3) is H2 = a v(x), path 1 (RF divider then Q2) is H1 = b v(in), both for the "
          "collector injection. mismatch = mean over 0.5-4 GHz of |H1 + H2| / |H2| (the fraction of the "
          "first stage's collector noise left at the output: 0 = full cancellation, 1 = none); "
          "H1/H2 = mean |H1|/|H2| (< 1: under-cancelled, > 1: over-cancelled).",
          "- Constraints (all modes): S21 >= 15 dB, NF <= 3.5 dB, S11 and S22 <= -10 dB, supply "
          f"current <= 8 mA, supply rejection >= 15 dB, BW >= {BW_MIN_GHZ:g} GHz, and no npn13G2 "
          "operating-point violation (1.5 V pair invariant, model box). IIP3, P1dB and area are "
          "checked only for the candidates tried for adoption (`arquel check`).",
          f"- Fixed mode: nx3 = nx1, nx2a + nx2b = round(A nx1) <= {Q2_MAX}, RF = (A-1) RS with the "
          f"rppd length from R = ({RPPD_RSH} l + {RPPD_RCON}) / w ohm (l, w in um; fitted to an ngspice "
          ".op of the kit rppd), P2 width = (A - k3) x P1 width at the nominal code (k3 = I(Q3)/I(Q1), "
          "the Q3 allowance; k3 = 1 is P2 = (A-1) P1); objective: minimise the mismatch.",
          "- Free mode: NSGA-II on (S21 max, NF min, P min); Optuna TPE control on FOM (max), same "
          "variables, bounds and constraints (constrained TPE).", ""]
    if base:
        L += ["## Baseline (candidate 0)", "", HDR, _row(base), ""]
    L += ["## Results", ""]
    for src in ("fixed", "nsga2", "optuna"):
        fe = [r for r in ok if r["source"] == src and r["feasible"]]
        alln = [r for r in ok if r["source"] == src]
        if not alln:
            continue
        L.append(f"### {src} ({len(fe)} feasible of {len(alln)})")
        L.append("")
        if fe:
            L += [HDR]
            picks = {"lowest max NF": min(fe, key=lambda r: r["nf_db"]),
                     "lowest min NF": min(fe, key=lambda r: r["nf_min_db"]),
                     "lowest mismatch": min(fe, key=lambda r: r["mismatch"]),
                     "highest FOM": max(fe, key=lambda r: r["fom"])}
            done = set()
            for lab, r in picks.items():
                if r["id"] in done:
                    continue
                done.add(r["id"])
                labs = [k for k, v in picks.items() if v["id"] == r["id"]]
                L.append(_row(r)[:-1] + f" {', '.join(labs)} |")
            L.append("")
    L += [f"Pareto front: `pareto.csv`, {len(front)} non-dominated candidates (constrained domination "
          "over all runs: a feasible candidate dominates an infeasible one), plot `optimiser-pareto.png`.",
          "", "![Pareto front](optimiser-pareto.png)", ""]
    L += ["## Path-gain mismatch against minimum NF", "",
          "![mismatch vs NF](optimiser-mismatch-nf.png)", ""]
    L += meta.get("findings", [])
    L += ["", "## Batching benchmark (`make bench`)", ""]
    bm = meta.get("bench")
    if bm:
        L += [f"{bm['n']} candidates, {bm['bench']}: one ngspice process for all of them took "
              f"{bm['batched_s']:.2f} s ({bm['batched_per_s']:.1f} candidates/s); one process per "
              f"candidate took {bm['single_s']:.2f} s ({bm['single_per_s']:.1f} candidates/s): "
              f"batched is **{bm['ratio']:.1f}x** faster (one run of `make bench`, not a timed test).", ""]
    else:
        L += ["(not run: `make bench`)", ""]
    L += ["## Reference FOM values (not comparable)", "",
          "\"Synthesis of a wideband SiGe noise-canceling LNA, two generations\", Tables 1 and 2 (sections 4.2 and 5.2): a **0.35 um SiGe** "
          "process at 2.5 V; its FOM units are not given and its FOM column cannot be recomputed from "
          "its tables, so these numbers stand beside ours only, never as our result. Quoted lines "
          "(line number: text) from the document:", "", "```"]
    L += _ref_quotes()
    L += ["```", ""]
    if base:
        best = max((r for r in ok if r["feasible"]), key=lambda r: r["fom"], default=None)
        L += ["| | S21 dB | BW GHz | NF dB | P mW | FOM | process |", "|---|---|---|---|---|---|---|",
              f"| ours, baseline (sim, typ) | {base['s21_db']:.2f} | {base['bw_ghz']:.2f} | {base['nf_db']:.2f} "
              f"| {base['power_mw']:.2f} | {base['fom']:.3f} | SG13G2 (ours) |"]
        if best:
            L.append(f"| ours, best FOM {best['id']} (sim, typ) | {best['s21_db']:.2f} | {best['bw_ghz']:.2f} "
                     f"| {best['nf_db']:.2f} | {best['power_mw']:.2f} | {best['fom']:.3f} | SG13G2 (ours) |")
        L.append("| reference, Tables 1-2 | see quoted lines | | | | see quoted lines | 0.35 um SiGe, not comparable |")
        L.append("")
    L += ["## Chosen candidate", ""]
    L += meta.get("chosen", ["Selection not run (`--select`)."])
    L.append("")
    path = out_dir / "optimiser-report.md"
    path.write_text("\n".join(L) + "\n")
    return path


def findings(records: list[dict]) -> list[str]:
    """The comparison with the synthesis reference's Figure 8 (section 5.3), in words, from the data."""
    ok = [r for r in records if "error" not in r and r["feasible"] and np.isfinite(r["mismatch"])]
    out = []
    if not ok:
        return ["No feasible candidate with a measured mismatch: no comparison."]
    lo = min(ok, key=lambda r: r["mismatch"])
    bn = min(ok, key=lambda r: r["nf_min_db"])
    bx = min(ok, key=lambda r: r["nf_db"])
    out.append(f"- Lowest mismatch of all feasible candidates: {lo['id']} ({lo['source']}), mismatch "
               f"{lo['mismatch']:.3f}, minimum NF {lo['nf_min_db']:.2f} dB, max NF {lo['nf_db']:.2f} dB, "
               f"P {lo['power_mw']:.2f} mW.")
    out.append(f"- Lowest minimum NF: {bn['id']} ({bn['source']}), {bn['nf_min_db']:.2f} dB at mismatch "
               f"{bn['mismatch']:.3f} (H1/H2 = {bn['path_ratio']:.2f}), P {bn['power_mw']:.2f} mW.")
    out.append(f"- Lowest maximum NF (the spec row): {bx['id']} ({bx['source']}), {bx['nf_db']:.2f} dB at "
               f"mismatch {bx['mismatch']:.3f}.")
    ms = np.array([r["mismatch"] for r in ok])
    nf = np.array([r["nf_min_db"] for r in ok])
    if len(ok) > 3:
        rho = np.corrcoef(np.argsort(np.argsort(ms)), np.argsort(np.argsort(nf)))[0, 1]
        out.append(f"- Rank correlation of mismatch with minimum NF over the {len(ok)} feasible candidates: "
                   f"{rho:+.2f}.")
    # best NF within bins of mismatch
    edges = [0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0, 10]
    cells = []
    for a, b in zip(edges[:-1], edges[1:]):
        sel = [r for r in ok if a <= r["mismatch"] < b]
        if sel:
            cells.append(f"{a:g}-{b:g}: {min(r['nf_min_db'] for r in sel):.2f} dB ({len(sel)})")
    out.append("- Lowest minimum NF per mismatch bin (count): " + "; ".join(cells) + ".")
    verdict = ("the lowest NF does **not** sit at the lowest mismatch: as in the reference (Figure 8, "
               "section 5.3), the best NF comes with incomplete cancellation"
               if bn["mismatch"] > lo["mismatch"] + 0.05 else
               "the lowest NF sits at (or within 0.05 of) the lowest mismatch: here best NF and full "
               "cancellation coincide, unlike the reference's second-generation finding")
    out.append(f"- Verdict: {verdict}. Reference: \"Synthesis of a wideband SiGe noise-canceling LNA, two generations\", section 5.1 (\"maximum "
               "first stage noise cancellation doesn't necessarily lead to best overall NF\") and "
               "section 5.3 / Figure 8. We measured the mismatch; no run forced it.")
    return out


# ----------------------------------------------------------------------------- CLI

def _save(path: Path, obj) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(obj, indent=0, default=lambda o: bool(o) if isinstance(o, np.bool_) else float(o)))


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path, help="design folder, e.g. designs/lna_nc")
    p.add_argument("--mode", choices=("fixed", "free", "all"), default="free",
                   help="fixed: relations held, minimise path mismatch; free: NSGA-II + Optuna control")
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--budget", type=int, default=30, help="generations (batches) per run")
    p.add_argument("--pop", type=int, default=32, help="candidates per generation (one ngspice batch)")
    p.add_argument("--out", type=Path, default=None,
                   help="folder for pareto.csv, optimiser-report.md and plots (default: the design)")
    p.add_argument("--build", type=Path, default=None, help="scratch folder (default build/<design>/optimize)")
    p.add_argument("--select", action="store_true",
                   help="qualify the best candidates (arquel trim + check) and adopt one that beats the baseline")
    p.add_argument("--top", type=int, default=6, help="candidates tried by --select")
    p.add_argument("--report-only", action="store_true",
                   help="run nothing: rebuild pareto.csv and the report from the stored runs of --seed")
    p.add_argument("--bench", type=int, default=0, metavar="N",
                   help="only measure candidates/s batched vs one process per candidate, N candidates")
    p.add_argument("--pairs", default="",
                   help="binding corner@temperature pairs judged beside typ, each at its best trim "
                        "code, e.g. slow@85,fast@0 (default: typ only)")
    add_executor_args(p)


def parse_pairs(design: Path, text: str) -> list:
    """``slow@85,fast@0`` -> corners of corners.yaml at those temperatures (named slow@85C ...)."""
    cs = load_corners(Path(design) / "corners.yaml")
    out = []
    for item in [t.strip() for t in text.split(",") if t.strip()]:
        name, _, temp = item.partition("@")
        c = cs.corner(name)
        try:
            t = float(temp.rstrip("Cc")) if temp else c.temp_c
        except ValueError:
            raise OptimizeError(f"--pairs: {item!r}: temperature {temp!r} is not a number") from None
        out.append(c.at(t))
    return out


def run(args: argparse.Namespace) -> int:
    ex = None
    try:
        design = args.design
        spec = load_spec(design / "spec.yaml")
        args.build = args.build or build_dir(design) / "optimize"
        if args.bench:
            res = bench(design, args.bench, args.build / "bench")
            _save(args.build / "bench.json", res)
            return 0
        if args.budget < 1 or args.pop < 2:
            raise OptimizeError("--budget must be >= 1 and --pop >= 2")
        modes = ("fixed", "free") if args.mode == "all" else (args.mode,)
        for m in modes:
            bounds_for(spec, m)  # bad bounds fail before any simulation
        git_head = _git_last(design / "sizing.yaml")
        ex = None if args.report_only else make_executor(args.jobs, args.scheduler)
        out_dir = args.out or design
        tag = f"s{args.seed}"
        for m in (() if args.report_only else modes):
            for src in (("fixed",) if m == "fixed" else ("nsga2", "optuna")):
                ctx = make_context(design, args.build / tag / src)
                ctx.executor = ex
                ctx.pairs = parse_pairs(design, args.pairs)
                t = time.time()
                recs = (run_pymoo(ctx, m, args.seed, args.budget, args.pop) if src != "optuna"
                        else run_optuna(ctx, args.seed, args.budget, args.pop))
                meta = {"source": src, "seed": args.seed, "gens": args.budget, "pop": args.pop,
                        "evals": len(recs), "unique": ctx.n_sim, "batches": ctx.n_batches,
                        "seconds": time.time() - t}
                _save(args.build / tag / f"{src}.json", {"meta": meta, "records": recs})
        # report over every run of this seed found in the build folder
        records, metas = [], []
        for src in ("fixed", "nsga2", "optuna"):
            p = args.build / tag / f"{src}.json"
            if p.exists():
                d = json.loads(p.read_text())
                metas.append(d["meta"])
                recs = d["records"]
                if records:  # one baseline row overall
                    recs = [r for r in recs if r["source"] != "baseline"]
                records += recs
        front = pareto(records)
        write_pareto(front, out_dir / "pareto.csv")
        meta = {"runs": metas, "findings": findings(records)}
        bp = args.build / "bench.json"
        if bp.exists():
            meta["bench"] = json.loads(bp.read_text())
        chosen_path = args.build / tag / "chosen.json"
        if args.select:
            sel = select(design, records, args.build / tag / "select", top=args.top)
            _save(chosen_path, {k: v for k, v in sel.items()})
            same_base = any(r["source"] == "baseline" and r["sizing"] == load_sizing(design / "sizing.yaml")
                            for r in records)
            if sel["chosen"] is not None and out_dir == design and same_base:
                sel["adopted"] = adopt(design, sel["chosen"], git_head)
            elif sel["chosen"] is not None:
                print("[optimize] the runs' baseline is not the current sizing.yaml (or --out is not the "
                      "design): chosen candidate not adopted", file=sys.stderr)
            _save(chosen_path, sel)
        if chosen_path.exists():
            meta["chosen"] = _chosen_text(json.loads(chosen_path.read_text()), records)
        rep = write_report(design, out_dir, records, front, meta)
        feas = [r for r in records if r.get("feasible")]
        print(f"arquel optimize: {len(records)} evaluations, {len(feas)} feasible, {len(front)} on the "
              f"Pareto front -> {out_dir / 'pareto.csv'}, {rep}")
        if feas:
            b = max(feas, key=lambda r: r["fom"])
            print(f"  best NF {min(r['nf_db'] for r in feas):.2f} dB, best FOM {b['fom']:.3f} ({b['id']})")
        return 0
    except KeyboardInterrupt:
        print("arquel optimize: interrupted; runs of this seed already saved are kept", file=sys.stderr)
        return 130
    except (SpecError, CornerError, NetlistError, SimError, OptimizeError, OSError, ValueError,
            RuntimeError) as exc:
        print(f"arquel optimize: error: {exc}", file=sys.stderr)
        return 1
    finally:
        if ex is not None:
            ex.close()


def _chosen_text(sel: dict, records: list[dict]) -> list[str]:
    m = ", ".join(f"{k} {v:g}" for k, v in SELECT_MARGIN.items())
    L = ["Candidates tried for adoption: feasible, FOM above the baseline's, typical-corner margins "
         f"at least ({m}; spec units), best FOM first, one per device family (Nx of Q1/Q3/Q2 and P1 "
         "units). Each is qualified on a copy of the design: layout area (`make area`), `arquel trim` "
         "(every corner set and temperature must pass) and `arquel check --corners typ,slow,fast "
         "--short --mc 20` (exit 0). The S21 margin is 1.5 dB because a first selection at 1.0 dB "
         "adopted optuna-1319 (FOM 7.07), which passed but sat only 0.43 dB above the limit at the slow "
         "corner with a 0.31 dB mismatch sigma (20-sample MC minimum 15.33 dB): too thin to keep.", ""]
    for t in sel.get("tries", []):
        L.append(f"- tried {t['id']} (FOM {t['fom']:.3f}): layout area {t.get('area_mm2')} mm2, "
                 f"`arquel trim` exit {t['trim_rc']}, "
                 f"`arquel check --corners typ,slow,fast --short --mc 20` exit {t['check_rc']} -> "
                 f"{'PASS' if t['ok'] else 'fail'}")
    c = sel.get("chosen")
    if c and sel.get("adopted"):
        L += ["", f"**Chosen: {c['id']}** (FOM {c['fom']:.3f} against the baseline's "
              f"{sel['baseline_fom']:.3f}); written to `sizing.yaml`, `lna_nc.spice` and `trim_table.csv`.",
              "", HDR, _row(c)]
        base = next((r for r in records if r["source"] == "baseline" and "error" not in r), None)
        if base:
            L += ["", f"Against the baseline at typ: S21 {c['s21_db'] - base['s21_db']:+.2f} dB, max NF "
                  f"{c['nf_db'] - base['nf_db']:+.2f} dB, P {c['power_mw'] - base['power_mw']:+.2f} mW, BW "
                  f"{c['bw_ghz'] - base['bw_ghz']:+.2f} GHz, S22 {c['s22_db'] - base['s22_db']:+.2f} dB, "
                  f"mismatch {c['mismatch'] - base['mismatch']:+.3f}. It wins on FOM through bandwidth and "
                  "power, not on gain or NF. The layout (`make layout`, layout.png) must be regenerated "
                  "from the new lna_nc.spice."]
    elif c:
        L += ["", f"Candidate {c['id']} passed but was not adopted (sizing.yaml changed in git during the "
              "run, or the trim on the design failed): **the baseline stays the chosen design**."]
    else:
        L += ["", f"No candidate that beats the baseline's FOM ({sel.get('baseline_fom', 0):.3f}) passed "
              "`arquel trim` and `arquel check`: **the baseline (`sizing.yaml`) stays the chosen design**."]
    return L


def calibrate_rppd(workdir: Path) -> tuple[float, float]:
    """Re-fit (RPPD_RSH, RPPD_RCON) with one ngspice .op of rppd w=1u at several lengths (typ)."""
    from .runner import run_deck
    ls = (0.5, 1, 2, 4, 8)
    deck = ["* rppd calibration", ".lib cornerRES.lib res_typ", ".temp 27", "V1 a 0 dc 0.1"]
    for i, l in enumerate(ls):
        deck += [f"XR{i} a b{i} 0 rppd w=1u l={l}u b=0 m=1", f"VM{i} b{i} 0 0"]
    deck += [".control", "set num_threads=1", "op", "print " + " ".join(f"i(vm{i})" for i in range(len(ls))),
             'echo "@@done"', ".endc", ".end"]
    # run_deck: the project's ngspice conventions (kit .spiceinit, PDK env, the folder claimed)
    log = run_deck("\n".join(deck) + "\n", workdir, "rppd")
    vals = M.printed(log.replace("i(vm", "i_vm").replace(")", ""))
    res = [0.1 / vals[f"i_vm{i}"] for i in range(len(ls))]
    rsh, rcon = np.polyfit(ls, res, 1)
    return float(rsh), float(rcon)
