"""Bench drivers: render a bench for a batch of candidates at one corner, run it, measure it.

Each function runs ONE ngspice process for all candidates and returns one result per candidate
(a dict of figures, or an ``error`` entry naming the candidate and corner).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure as M
from .netlist import resolve_param
from .runner import BatchRun, dut_pairs, hbt_probes, run_batch
from .spec import load_spec

RS = 50.0  #: source / port impedance, ohm
RL = 50.0  #: load / port impedance, ohm
CBLOCK = "100p"  #: board DC blocks (bench only; named in the datasheet)


@dataclass(frozen=True)
class Form:
    """Run lengths of the benches: ``SHORT`` for CI, ``FULL`` for the datasheet."""

    ppd: int            # points per decade, small signal
    tstep: float        # transient step, s
    settle: float       # settling time before the Fourier window, s
    p1db_pins: tuple    # input powers of the compression sweep, dBm
    twotone_pin: float  # per-tone available power, dBm


# The compression sweep stops 6 dB above the spec's -22 dBm: far enough to find P1dB of any
# passing design, not so far into overdrive that the sweep itself breaks the 1.5 V HBT invariant
# (at -12 dBm Q3 cuts off each cycle and its collector overshoots the supply).
# 10 ps steps (50 per 2 GHz period): against 2.5 ps they moved IIP3, P1dB and the supply spur by
# < 0.005 dB (schematic typ and extracted slow; README, "Where a corner's time went").
# SHORT: 2 dB steps only from -24 dBm, where a passing design (P1dB >= -22) compresses: the
# -36 dBm point sets the small-signal gain and P1dB is interpolated between the two points around
# the 1 dB drop, so the 2 dB points below -24 (each a transient of its own) changed nothing
# (tests/test_benches.py runs the former 11-point sweep and compares).
SHORT = Form(ppd=20, tstep=10e-12, settle=30e-9, p1db_pins=(-36, -28) + tuple(range(-24, -15, 2)),
             twotone_pin=-30.0)
# FULL: 1 dB steps only where a passing design compresses (above -26 dBm): the -36 dBm point
# sets the small-signal gain, and P1dB is interpolated between the two points around the 1 dB
# drop, so below -26 dBm 4 dB steps lose nothing. The 60 ns settling stays: at 20 ns the
# compression bias shift had not settled (P1dB 0.2 dB off). Table: README, "Where a corner's time went".
FULL = Form(ppd=60, tstep=10e-12, settle=60e-9,
            p1db_pins=(-36, -32, -28) + tuple(range(-26, -15, 1)), twotone_pin=-30.0)


def _err(run: BatchRun, i: int) -> dict | None:
    return {"error": run.errors[i]} if i in run.errors else None


FSTART, FSTOP = 1e8, 6e9       #: small-signal sweep, Hz (plots; the rows read their bands)


def on_grid(fstart: float, fstop: float, ppd: int) -> float:
    """The last point of ``.sp``'s decade grid fstart * 10^(k/ppd) not above *fstop*, Hz: ``ac``
    and ``noise`` spread their points to end exactly on their stop frequency, ``sp`` keeps its
    decade grid, so the three sweeps give the same points only when they stop on it."""
    return fstart * 10 ** (math.floor(math.log10(fstop / fstart) * ppd + 1e-9) / ppd)


def band_edges(design_dir, lo: float, hi: float) -> list[float]:
    """Every band edge of the design's spec rows inside [lo, hi] Hz (one-point analyses beside
    the sweeps, so a band's extreme at its edge is measured)."""
    spec = load_spec(Path(design_dir) / "spec.yaml")
    return sorted({f * 1e9 for r in spec.rows.values() if r.band for f in r.band if lo <= f * 1e9 <= hi})


def smallsig(design_dir, corner, cands, workdir, form: Form = SHORT, netlist_text=None, **extra):
    """S-parameters (.sp), NF (.noise vs 4kT0RS), VDD->out transfer (.ac), operating point; the
    three sweeps on one grid, plus a point at every band edge of the spec rows."""
    # the stability sweep spans the stability row's band (spec.yaml), not a range of its own
    lo, hi = (f * 1e9 for f in load_spec(Path(design_dir) / "spec.yaml").rows["stability"].band)
    run = run_batch("smallsig", design_dir, corner, cands, Path(workdir) / "smallsig",
                    netlist_text=netlist_text, rs=RS, rl=RL, cblock=CBLOCK, ppd=form.ppd,
                    # a hair above the grid point: ac and noise then count it in (printed to 12
                    # digits, the point itself can fall just below and lose the sweep's last step)
                    fstart=FSTART, fstop=f"{on_grid(FSTART, FSTOP, form.ppd) * (1 + 1e-9):.15g}",
                    edges=[f"{f:.12g}" for f in band_edges(design_dir, FSTART, FSTOP)],
                    stab_lo=f"{lo:g}", stab_hi=f"{hi:g}",
                    edges_stab=[f"{f:.12g}" for f in band_edges(design_dir, lo, hi) if f > lo], **extra)
    pairs = _pairs(run, netlist_text)
    out = []
    for i in range(len(cands)):
        e = _err(run, i)
        if e is None:
            try:
                ss = M.small_signal(run, i, RS)
                ss.ratings = [ratings(run, i, "op", pairs, "op", None, f"DC operating point at {corner.name}")]
                out.append(ss)
            except (OSError, ValueError, KeyError) as exc:
                e = {"error": f"smallsig candidate {i} at corner '{corner.name}': unreadable output: {exc}"}
        if e is not None:
            out.append(e)
    return out, run


def _pairs(run: BatchRun, netlist_text: str | None) -> list[dict]:
    """The rated pairs the deck probed (``runner.dut_pairs`` of the DUT it ran)."""
    return dut_pairs(netlist_text if netlist_text is not None else (run.workdir / "dut.spice").read_text())


def ratings(run: BatchRun, i: int, tag: str, pairs: list[dict], bench: str, pin_dbm: float | None,
            where: str, tran: bool = False) -> dict:
    """Every rated terminal pair of candidate *i* in one section of the deck's output: DC
    (``@@dc i tag``, after an op) or the largest |V| over a transient (``@@tmax i tag``).

    Returns ``bench``, ``pin_dbm`` (the input level; None for DC), ``where`` (bench, level and
    corner, named in each violation), ``worst`` (:func:`measure.least_margin`) and
    ``violations``. A probe missing from the section raises ValueError (not measured is never
    a pass).
    """
    sec = f"{'tmax' if tran else 'dc'} {i} {tag}"
    volts = M.pair_volts(run.section(sec), pairs, "rt" if tran else "rp",
                         f"{where}: section @@{sec} of {run.workdir / (run.bench + '.log')}")
    return {"bench": bench, "pin_dbm": pin_dbm, "where": where, "worst": M.least_margin(pairs, volts),
            "violations": M.rating_violations(pairs, volts, where)}


def _per_candidate(run: BatchRun, bench: str, corner, n: int, netlist_text, measure, levels) -> list:
    """Apply *measure(i)* to every candidate that ran and read its rated pairs over each
    transient (*levels*: (section tag, input level dBm, description) per transient); keep errors."""
    pairs = _pairs(run, netlist_text)
    out = []
    for i in range(n):
        e = _err(run, i)
        if e:
            out.append(e)
            continue
        try:
            r = measure(i)
            r["ratings"] = [ratings(run, i, tag, pairs, bench, pin, f"{bench} {text} at {corner.name}", tran=True)
                            for tag, pin, text in levels]
            out.append(r)
        except (ValueError, KeyError) as exc:
            out.append({"error": f"{bench} candidate {i} at corner '{corner.name}': {exc}"})
    return out


def twotone(design_dir, corner, cands, workdir, form: Form = SHORT, f1=2.00e9, f2=2.01e9,
            netlist_text=None):
    """Two-tone transient near 2 GHz; IIP3 from coherent ``fourier`` bins on a 10 MHz grid."""
    fgrid = f2 - f1
    tstop = form.settle + 1 / fgrid
    pin = form.twotone_pin
    run = run_batch("twotone", design_dir, corner, cands, Path(workdir) / "twotone",
                    netlist_text=netlist_text, rs=RS, rl=RL, cblock=CBLOCK, pin_dbm=pin,
                    amp=M.amp_for_dbm(pin, RS), f1=f1, f2=f2, fgrid=fgrid,
                    nharm=int(round((2 * f2 - f1) / fgrid)) + 2, tstep=form.tstep, tstop=tstop)
    def measure(i):
        return M.iip3(M.fourier_bins(run.section(f"fourier {i}")), fgrid, f1, f2, pin, RL)
    levels = [("tran", pin, f"{pin:g} dBm per tone ({f1 / 1e9:g}/{f2 / 1e9:g} GHz)")]
    return _per_candidate(run, "twotone", corner, len(cands), netlist_text, measure, levels), run


def compression_part(design_dir, corner, cands, workdir, form: Form = SHORT, f0=2.0e9,
                     netlist_text=None, part: int = 0, nparts: int = 1):
    """One contiguous slice of the compression sweep (part of nparts) in one ngspice process.

    Returns per candidate ``{"pins", "pouts", "ratings"}`` for the slice (one ratings entry per level);
    :func:`merge_compression` joins the slices. Splitting the sweep lets two processes share a
    corner's longest bench (each still loads the models once and runs every candidate).
    """
    fgrid = f0 / 10  # Fourier window of 10 signal periods
    allp = list(form.p1db_pins)
    k = -(-len(allp) // nparts)
    pins = allp[part * k:(part + 1) * k]
    run = run_batch("p1db", design_dir, corner, cands, Path(workdir) / (f"p1db_{part}" if nparts > 1 else "p1db"),
                    netlist_text=netlist_text, rs=RS, rl=RL, cblock=CBLOCK, f0=f0, fgrid=fgrid,
                    amps=[M.amp_for_dbm(p, RS) for p in pins], nharm=12, tstep=form.tstep,
                    tstop=form.settle + 1 / fgrid)
    def measure(i):
        return {"pins": pins, "pouts": [M.dbm(M.fourier_bins(run.section(f"fourier {i} {j}"))[10][1], RL)
                                        for j in range(len(pins))]}
    levels = [(str(j), p, f"{p:g} dBm ({f0 / 1e9:g} GHz)") for j, p in enumerate(pins)]
    return _per_candidate(run, "p1db", corner, len(cands), netlist_text, measure, levels), run


def merge_compression(parts: list[dict]) -> dict:
    """Join the slices of one candidate's compression sweep; input P1dB by interpolation."""
    for p in parts:
        if "error" in p:
            return p
    pins = [x for p in parts for x in p["pins"]]
    pouts = [x for p in parts for x in p["pouts"]]
    return M.p1db(pins, pouts) | {"pins": pins, "pouts": pouts,
                                  "ratings": [x for p in parts for x in p["ratings"]]}


def compression(design_dir, corner, cands, workdir, form: Form = SHORT, f0=2.0e9, netlist_text=None):
    """Single-tone power sweep at f0; input P1dB by interpolation of the gain drop."""
    r, run = compression_part(design_dir, corner, cands, workdir, form, f0, netlist_text)
    return [merge_compression([x]) for x in r], run


def supply_tone(design_dir, corner, cands, workdir, form: Form = SHORT, fsup=0.9e9, fsig=1.0e9,
                vtone=0.05, pin_dbm=-40.0, netlist_text=None):
    """The supply-injection bench of "Noise figure of a 900 MHz UHF RFID LNA under power/ground noise", sections 3 and 4: a
    50 mV tone on VDD near 900 MHz with a -40 dBm input tone.

    Returns the output spur at fsup (V peak) and the implied |T_vdd| = spur / vtone.
    """
    fgrid = 100e6  # common grid of 0.9 and 1.0 GHz
    run = run_batch("supply", design_dir, corner, cands, Path(workdir) / "supply",
                    netlist_text=netlist_text, rs=RS, rl=RL, cblock=CBLOCK, vtone=vtone, fsup=fsup,
                    fsig=fsig, pin_dbm=pin_dbm, amp=M.amp_for_dbm(pin_dbm, RS), fgrid=fgrid,
                    nharm=12, tstep=form.tstep, tstop=form.settle + 1 / fgrid,
                    vdd_extra=f"sin({corner.vdd} {vtone} {fsup})")
    def measure(i):
        b = M.fourier_bins(run.section(f"fourier {i}"))
        spur, sig = b[int(round(fsup / fgrid))][1], b[int(round(fsig / fgrid))][1]
        return {"spur_v": spur, "tvdd_tran": spur / vtone, "sig_v": sig, "fsup": fsup}
    levels = [("tran", pin_dbm, f"{vtone * 1e3:g} mV at {fsup / 1e9:g} GHz on vdd, {pin_dbm:g} dBm input")]
    return _per_candidate(run, "supply", corner, len(cands), netlist_text, measure, levels), run


RHOLD = "21k"   #: bypass-mode stand-in: the bypass switch's RM holds the LNA's ports to vss (bench only)
PD_LOW = 1.2    #: the bypass switch's en level, V: pd driven from it is reported beside the row


def powerdown(design_dir, corner, cands, workdir, form: Form = SHORT, netlist_text=None):
    """Power-down bench: pd at VDD, the supply current and the ports' DC levels per candidate.

    Three operating points per candidate: ``float`` (ports behind the board DC blocks, as in the
    LNA benches), ``hold`` (each port also held to vss by :data:`RHOLD`, the bypass switch in
    bypass mode) and ``pd_low`` (as ``hold`` with pd at :data:`PD_LOW` V, a note). Returns per
    candidate ``{state: {idd_ma, vin, vout, ipd_ua, violations}}`` and ``idd_ma`` (worst of
    ``float`` and ``hold``: the spec figure). The pin is driven at VDD (``pd=1.0``: the
    template's level as a fraction of VDD) in ``float`` and ``hold``.
    """
    run = run_batch("powerdown", design_dir, corner, cands, Path(workdir) / "powerdown",
                    netlist_text=netlist_text, rs=RS, rl=RL, cblock=CBLOCK, pd=1.0, pd_low=PD_LOW,
                    rhold=RHOLD)
    hb = hbt_probes(netlist_text or (Path(workdir) / "powerdown" / "dut.spice").read_text())
    pairs = _pairs(run, netlist_text)
    out = []
    for i in range(len(cands)):
        e = _err(run, i)
        if e is None:
            try:
                r = {}
                for state, files in (("float", ("op", "pdf")), ("hold", ("pdh",)), ("pd_low", ("pdl",))):
                    op = {}
                    for f in files:
                        op |= {k: float(v[0].real) for k, v in M.read_table(run.file(i, f)).items()}
                    hbq = [dict(q, nx=resolve_param(q["nx"], cands[i])) for q in hb]
                    code = sum(int(cands[i].get(f"tb{k}", 0)) << k for k in range(3))
                    rt = ratings(run, i, {"float": "op", "hold": "hold", "pd_low": "pd_low"}[state], pairs,
                                 "powerdown", None, f"power-down ({state}) DC, trim code {code}, at {corner.name}")
                    r[state] = {"idd_ma": op["idd"] * 1e3, "vin": op["vin"], "vout": op["vout"],
                                "ipd_ua": op["ipd"] * 1e6, "violations": M.op_violations(op, hbq, pairs=False),
                                "ratings": rt}
                r["idd_ma"] = max(r["float"]["idd_ma"], r["hold"]["idd_ma"])
                out.append(r)
            except (OSError, ValueError, KeyError) as exc:
                e = {"error": f"powerdown candidate {i} at corner '{corner.name}': unreadable output: {exc}"}
        if e is not None:
            out.append(e)
    return out, run
