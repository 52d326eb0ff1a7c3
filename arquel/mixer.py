"""The I/Q passive mixer block and the LNA -> mixer front-end (issue 17): benches -> spec figures.

    arquel mixer check designs/mixer_iq [--corners typ,slow,fast] [--temps ..] [--full] [--mc N]
    arquel mixer size  designs/mixer_iq [--seed 1] [--n 8]

Every bench is ``benches/mx_tran.cir.j2``: one ngspice process per (bench, corner, f_LO) runs a
whole batch of candidates (:func:`arquel.runner.run_batch`, ``alterparam`` + ``reset``); the IF
outputs are read from binary raw files with the exact Fourier integral of :mod:`arquel.pnoise` on
coherent windows (every tone and the LO a multiple of 1/T_window). The LNA is its committed
netlist (``designs/lna_nc/lna_nc.spice``, trim code 3) unless ``lna=False``: then a 50 ohm source
stands for the LNA's Thevenin output (the mixer-alone benches of the sizing search and the
Monte Carlo; the LNA is common to I and Q, so it adds no I/Q mismatch).

Noise (row nf_dsb): method (a) of :mod:`arquel.pnoise` with the LNA in front (fact sheet
``/work/shared/MIXER-NF-NOTES.md``, "LNA in front"): the LNA's open-circuit output noise density
(``.noise``, its source noiseless, plus 4 k T0 RS |A_oc|^2 for the source) times the harmonic
transfer of a tone in series at the LNA-mixer port, summed over k f_LO +/- f_IF (k <= 15, 1/k^2
tail); the I-path switches as 4 k T0 Ron in series with each I path (a series source sees the
path only while its switch conducts, so the stationary source stands exactly for the switch's
on-state noise; the edge intervals are left out), and the I-side loads 4 k T0 / RL; each measured
once and weighted 2 for the I- side by symmetry.
"""
from __future__ import annotations

import argparse
import json
import math
import random
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from . import measure as M
from .blocks import LNA_DIR, check_parser, corners_at, dispatch, jsonable, lna_pairs, namer, pair_expr, size_parser
from . import pnoise as P
from .corners import load_corners
from .executor import Job, add_args as add_executor_args, make_executor, run_jobs
from .netlist import NetlistError, load_sizing, parse_subckt, render_netlist, spice_value
from .runner import ROOT, BatchRun, build_dir, run_batch, run_deck, render_template, write_atomic
from .spec import load_spec
from .unmet import listed_rows

RS = 50.0
F_IF = 10e6          #: the table's IF, Hz
RL_IF = 10e3         #: IF load per side (a baseband amplifier's input), ohm ...
CL_IF = 1e-12        #: ... in parallel with 1 pF
T_RISE = 20e-12      #: LO edges (0-100 %), s
VLO = 1.2            #: LO high level, V
CBLOCK = "100p"      #: the board DC block between the RF source and the LNA's input (bench)
#: the LNA's nominal trim code: its spec's checks.trim_nominal_code
LNA_CODE: int = load_spec(LNA_DIR / "spec.yaml").limit("trim_nominal_code")
LO_PINS = ("lo0m", "lo1m", "lo2m", "lo3m")   #: phase 0/90/180/270 -> lo_ip lo_qp lo_in lo_qn
AMP_SS = 1e-3        #: small-signal EMF per tone, V peak (-56 dBm available)
IF_BW_TONES = (10e6, 20e6, 40e6, 80e6)       #: IF bins of the gain-vs-IF tones (USB)
IF_BW_DROP_DB = 3.0  #: the if_bw row's definition: the -3 dB bandwidth (its limit is the spec's)
K_MAX = 15           #: LO harmonics of the noise-folding sum


class MixerError(RuntimeError):
    """A mixer bench could not be run or read (names the bench, candidate and corner)."""


@dataclass(frozen=True)
class Form:
    """Bench points and lengths: ``SHORT`` for CI, the search and ``arquel mixer check``,
    ``FULL`` for ``--full`` (the datasheet's figures; its lengths are the ones every bench had
    before the CI form, designs/mixer_iq/README.md "CI form")."""

    cg_flos: tuple          # f_LO points of the conversion-gain / IF / I/Q / leakage runs, Hz
    nf_flos: tuple          # f_LO points of the noise figure
    p1db_pins: tuple        # dBm; SHORT holds the row's own level (drop < 1 dB <=> P1dB above it)
    twotone_pin: float      # dBm per tone
    settle: float = 30e-9         # small-signal and noise runs: time before the Fourier window, s
    settle_large: float = 60e-9   # large-signal runs: the LNA's bias shift settles (LNA README)
    tmax_min: float = 1e-12       # transient step cap T_LO/500 is clipped to [tmax_min, 10 ps] ...
    tmax_min_large: float = 1e-12  # ... to [tmax_min_large, 10 ps] in the two-tone and compression runs,
    tmax_min_alone: float = 1e-12  # ... to [tmax_min_alone, 10 ps] in the mixer-alone small-signal runs
    noise_steps: int = 500        # ... and T_LO/noise_steps (within [tmax_min, 10 ps]) in the noise runs

    def lengths(self) -> dict:
        """The fields that set how long and how finely a bench runs (not which points it runs)."""
        return {k: getattr(self, k) for k in ("settle", "settle_large", "tmax_min", "tmax_min_large",
                                              "tmax_min_alone", "noise_steps")}


SHORT_POINTS = dict(cg_flos=(0.2e9, 1e9, 4e9), nf_flos=(0.5e9,), p1db_pins=(-40.0, -22.0), twotone_pin=-32.0)
#: CI form (issue 21). Each shortening was measured on the same decks at typ against FULL's
#: lengths (designs/mixer_iq/README.md "CI form"; `make mixer-ci-form` writes the figures both
#: ways to tests/cases/mixer_iq_ci_form.json, which tests/test_mixer.py holds CI against):
#: the large-signal runs settle 30 ns, not 60, and step at most 4 ps, not 1 ps, at 2 GHz (IIP3
#: +0.007/+0.010/+0.011 dB at slow/typ/fast, compression drop -0.002/-0.003 dB); no small-signal
#: step under 2 ps behind the LNA (T/500 was 1 ps at 4 GHz: CG -0.0004 dB) and none under 4 ps
#: in the mixer-alone runs (the I/Q Monte Carlo and the mis-sized switch at 4 GHz: MC 3 sigma
#: +0.0002 dB / -0.001 deg); the noise runs step at T_LO/250 (8 ps at 0.5 GHz: NF_DSB -0.0014 dB). Kept: the small-signal settle (20 ns moved the LO leakage, a figure at the
#: numerical floor, by 4 dB), T/500 at 1 GHz (4 ps moved the LO load by 9 %) and the noise window
#: (it sets the harmonic tones' IF bins).
SHORT = Form(**SHORT_POINTS, settle_large=30e-9, tmax_min=2e-12, tmax_min_large=4e-12, tmax_min_alone=4e-12,
             noise_steps=250)
FULL = Form(cg_flos=(0.2e9, 0.5e9, 1e9, 2e9, 3e9, 4e9), nf_flos=(0.5e9, 1e9, 2e9, 4e9),
            p1db_pins=(-40.0, -28.0, -24.0, -22.0, -20.0, -18.0, -16.0), twotone_pin=-32.0)
#: SHORT's points with FULL's lengths: what the CI form is measured against
LONG_CI = Form(**SHORT_POINTS, **FULL.lengths())


def tmax_for(f_lo: float, tmax_min: float = 1e-12, steps: int = 500) -> float:
    """Transient step cap: T_LO/steps within [tmax_min, 10 ps] (FULL: T/500 within [1, 10] ps;
    the fact sheet: 1-2 ps at 1 GHz agreed to 1e-4 in gain with reltol 1e-3); the LO's PULSE
    corners are breakpoints besides."""
    return float(min(10e-12, max(tmax_min, 1 / f_lo / steps)))


# ---------------------------------------------------------------- netlists and rating probes
def netlist(design_dir: Path, sizing: dict | None = None, symbolic: bool = True) -> str:
    sizing = load_sizing(Path(design_dir) / "sizing.yaml") if sizing is None else sizing
    return render_netlist(design_dir, sizing, symbolic)


def device_pairs(netlist_text: str, lna: bool) -> list[dict]:
    """Rated terminal pairs of the mixer (instance x1) and, behind the LNA, of the LNA (x2)."""
    sub = parse_subckt(netlist_text)
    top = dict(zip(sub.pins, ("mrf",) + LO_PINS + ("ipx", "im", "qp", "qm", "0")))
    pairs = [dict(p, block="mixer") for p in M.rated_pairs(sub.devices, namer(top, "x1", sub.pins))]
    if lna:
        pairs += [dict(p, block="lna") for p in lna_pairs("x2")]
    return pairs


def _nodes(pairs: list[dict]) -> list[str]:
    return sorted({n for p in pairs for n in (p["a"], p["b"]) if n != "0"})


def _sin(amp: float, f: float, phase: float = 0.0) -> str:
    return f"sin(0 {{{amp!r}*ascale}} {f!r} 0 0 {phase:.4f})"


# ---------------------------------------------------------------- one transient batch
@dataclass
class Tran:
    """What one mx_tran process left: raw data per (candidate, scale) and rating violations."""

    run: BatchRun
    pairs: list[dict]
    t_settle: float
    t_stop: float

    def data(self, i: int, j: int = 0) -> dict[str, np.ndarray]:
        if i in self.run.errors:
            raise MixerError(self.run.errors[i])
        path = self.run.workdir / f"{i}_{j}.raw"
        try:
            d = M.read_raw(path)
        except (OSError, ValueError) as exc:
            raise MixerError(f"{self.run.bench} candidate {i} scale {j} at corner '{self.run.corner}': "
                             f"no usable raw file ({exc}; log {self.run.workdir / (self.run.bench + '.log')})") from None
        if d["time"][-1] < self.t_stop * (1 - 1e-9):
            raise MixerError(f"{path}: transient stopped at {d['time'][-1]!r} s before {self.t_stop!r} s")
        return d

    def violations(self, i: int, n_scales: int, where: str, block: str = "mixer") -> list[str]:
        """Rating violations of *block*'s devices ("mixer": the row's lv devices; "lna": the LNA's,
        reported beside the table: its own invariant, not a mixer row)."""
        out = []
        keys = M.node_pairs(self.pairs)
        for tag, pre in ([(f"dc {i}", "rp")] + [(f"tmax {i} {j}", "rt") for j in range(n_scales)]):
            vals = M.printed(self.run.section(tag))
            volts = {}
            for k, ab in enumerate(keys):
                if f"{pre}_{k}" not in vals:
                    raise MixerError(f"{self.run.bench} at corner '{self.run.corner}': section '{tag}' lacks "
                                     f"{pre}_{k} ({ab[0]}-{ab[1]}) (log {self.run.workdir / (self.run.bench + '.log')})")
                volts[ab] = vals[f"{pre}_{k}"]
            mine = [p for p in self.pairs if p["block"] == block]
            out += M.rating_violations(mine, volts, f"{where} ({tag}) at {self.run.corner}")
        return out

    def fourier(self, i: int, j: int, node: str, freqs) -> np.ndarray:
        d = self.data(i, j)
        return P.pwl_fourier(d["time"], d[node], list(freqs), self.t_settle, self.t_stop)


def tran(design_dir, corner, cands, workdir, name: str, f_lo: float, t_window: float, *,
         lna: bool = True, src=(), port=(), ifp=(), inject=(), scales=(1.0,), settle: float = 30e-9,
         outputs=("v(ip)", "v(im)", "v(qp)", "v(qm)"), netlist_text: str | None = None,
         rl_if: float = RL_IF, seeds: list[int] | None = None, tmax: float | None = None) -> Tran:
    """One mx_tran process at one corner for a batch of candidates (SI units); *tmax* the step
    cap (default :func:`tmax_for` *f_lo*, FULL's)."""
    P.check_coherent("f_lo", f_lo, t_window)
    netlist_text = netlist_text or netlist(design_dir)
    pairs = device_pairs(netlist_text, lna)
    from .check import code_bits
    bits = code_bits(LNA_CODE)
    outs = list(outputs) + [f"v({n})" for n in _nodes(pairs) if f"v({n})" not in outputs]
    t_stop = settle + t_window
    # run_batch deletes old raw files inside its claim of the folder (an aborted ngspice may
    # leave one behind: fact sheet)
    run = run_batch("mx_tran", design_dir, corner, cands, Path(workdir) / name, netlist_text=netlist_text,
                    lna=lna, lna_file=str(LNA_DIR / "lna_nc.spice"), trim=[bits[f"tb{k}"] * corner.vdd for k in range(3)],
                    rs=RS, cblock=CBLOCK, f_lo=f_lo, t_rise=T_RISE, vlo=VLO, lo_pins=LO_PINS,
                    rl_if=rl_if, cl_if=CL_IF, src=list(src), port=list(port), ifp=list(ifp), inject=list(inject),
                    scales=list(scales), tmax=tmax_for(f_lo) if tmax is None else tmax, t_stop=t_stop, t_save=0, reltol=1e-3,
                    save=outs, outputs=outs, pairs=[pair_expr(a, b) for a, b in M.node_pairs(pairs)],
                    seeds=list(seeds or []))
    return Tran(run, pairs, settle, t_stop)


# ---------------------------------------------------------------- small signal: CG, IF BW, I/Q, leakage, LO load
def smallsig(design_dir, corner, cands, workdir, f_lo: float, lna: bool = True, netlist_text=None,
             settle: float | None = None, seeds: list[int] | None = None, form: Form = SHORT) -> list[dict]:
    """One transient at *f_lo*: tones at f_lo + IF_BW_TONES (USB, AMP_SS each).

    Per candidate: cg (dB, |V_I(10 MHz)| / (EMF/2)), cg_q, iq_gain (dB, I over Q), iq_phase (deg,
    |arg I - arg Q| - 90), if_bw (MHz, -3 dB against the 10 MHz gain, log-interpolated;
    the top tone when not reached), lo_leak (dBm at f_lo into the source's 50 ohm, LNA input
    port; k = 1..4 beside it), lo_load (fF per phase, from the LO sources' average power).
    *settle* (default ``form.settle``) and the step cap come from *form*.
    """
    t_window = 100e-9
    settle = form.settle if settle is None else settle
    src = [{"name": f"t{k}", "spec": _sin(AMP_SS, f_lo + f)} for k, f in enumerate(IF_BW_TONES)]
    outs = ["v(ip)", "v(im)", "v(qp)", "v(qm)"] + [f"v(lo{p})" for p in range(4)] + [f"i(vm{p})" for p in range(4)]
    outs += ["v(in)"] if lna else ["v(out)"]
    tr = tran(design_dir, corner, cands, workdir, f"ss_{f_lo / 1e9:g}G{'' if lna else '_alone'}", f_lo, t_window,
              lna=lna, src=src, settle=settle, outputs=outs, netlist_text=netlist_text, seeds=seeds,
              tmax=tmax_for(f_lo, form.tmax_min if lna else form.tmax_min_alone))
    out = []
    for i in range(len(cands)):
        d = tr.data(i)
        t = d["time"]
        four = lambda y, fs: P.pwl_fourier(t, y, list(fs), tr.t_settle, tr.t_stop)  # noqa: E731
        vi = four(d["v(ip)"] - d["v(im)"], IF_BW_TONES)
        vq = four(d["v(qp)"] - d["v(qm)"], IF_BW_TONES[:1])[0]
        g = 20 * np.log10(np.abs(vi) / (AMP_SS / 2))
        drop = g[0] - g
        k = np.nonzero(drop >= IF_BW_DROP_DB)[0]
        if len(k):
            k = k[0]
            lf = np.interp(3.0, [drop[k - 1], drop[k]], np.log10([IF_BW_TONES[k - 1], IF_BW_TONES[k]]))
            bw, reached = 10 ** lf / 1e6, True
        else:
            bw, reached = IF_BW_TONES[-1] / 1e6, False
        port = "v(in)" if lna else "v(out)"
        lk = four(d[port], [m * f_lo for m in range(1, 5)])
        lk_dbm = [float(M.dbm(abs(x), RS)) for x in lk]
        # charge each LO phase moves per period: |i| integrates to 2 C V (charged on the rising
        # edge, discharged on the falling one), so C = mean|i| / (2 V f); C V^2 f is then the power
        # a driver that charges from its supply and dumps to ground spends per phase
        qa = [P.pwl_fourier(t, np.abs(d[f"i(vm{p})"]), [0.0], tr.t_settle, tr.t_stop)[0].real for p in range(4)]
        c_lo = [q / (2 * VLO * f_lo) * 1e15 for q in qa]
        ph = abs(float(np.angle(vi[0] / vq, deg=True))) - 90.0
        out.append({"f_lo": f_lo, "cg": float(g[0]), "cg_q": float(20 * np.log10(abs(vq) / (AMP_SS / 2))),
                    "iq_gain": float(20 * np.log10(abs(vi[0]) / abs(vq))), "iq_phase": ph,
                    "gain_if": [float(x) for x in g], "if_bw": float(bw), "if_bw_reached": reached,
                    "lo_leak": lk_dbm[0], "lo_leak_harm": lk_dbm, "lo_load": float(np.mean(c_lo)),
                    "lo_load_phases": [float(c) for c in c_lo],
                    "violations": tr.violations(i, 1, f"small-signal f_LO {f_lo / 1e9:g} GHz"),
                    "lna_violations": tr.violations(i, 1, f"small-signal f_LO {f_lo / 1e9:g} GHz", "lna") if lna else []})
    return out


# ---------------------------------------------------------------- large signal
def twotone(design_dir, corner, cands, workdir, spec, form: Form = SHORT, lna: bool = True,
            netlist_text=None) -> list[dict]:
    """IIP3 (dBm, available power per tone): f_LO at the row's frequency, tones at f_LO + 2 df
    and f_LO + 3 df (df = the row's tone spacing), IM3 at the IF bins df and 4 df, all on the
    coherent window 1/df."""
    r = spec.rows["iip3"]
    f_lo = r.f_ghz * 1e9
    df = r.tone_spacing_mhz * 1e6
    fa, fb = 2 * df, 3 * df
    t_window = 1 / df
    amp = M.amp_for_dbm(form.twotone_pin, RS)
    src = [{"name": "ta", "spec": _sin(amp, f_lo + fa)}, {"name": "tb", "spec": _sin(amp, f_lo + fb)}]
    tr = tran(design_dir, corner, cands, workdir, "twotone", f_lo, t_window, lna=lna, src=src,
              settle=form.settle_large, netlist_text=netlist_text, tmax=tmax_for(f_lo, form.tmax_min_large))
    bins = [fa, fb, 2 * fa - fb, 2 * fb - fa]
    out = []
    for i in range(len(cands)):
        d = tr.data(i)
        a = np.abs(P.pwl_fourier(d["time"], d["v(ip)"] - d["v(im)"], bins, tr.t_settle, tr.t_stop))
        pf = 20 * np.log10((a[0] * a[1]) ** 0.5)
        pim = 20 * np.log10((a[2] * a[3]) ** 0.5)
        out.append({"iip3": float(form.twotone_pin + (pf - pim) / 2), "pin_dbm": form.twotone_pin,
                    "fund_v": [float(a[0]), float(a[1])], "im3_v": [float(a[2]), float(a[3])],
                    "violations": tr.violations(i, 1, "two-tone"),
                    "lna_violations": tr.violations(i, 1, "two-tone", "lna") if lna else []})
    return out


def compression(design_dir, corner, cands, workdir, spec, form: Form = SHORT, lna: bool = True,
                netlist_text=None) -> list[dict]:
    """Input P1dB (dBm) of the conversion gain at the row's f_LO: one tone at f_LO + 10 MHz swept
    over ``form.p1db_pins`` (scales of one process). With two levels (SHORT: -40 dBm and the
    row's limit) the figure is the limit itself when the gain there is < 1 dB down (P1dB lies
    above it: the min-type row is met) and the lowest level otherwise."""
    r = spec.rows["p1db_in"]
    f_lo = r.f_ghz * 1e9
    pins = list(form.p1db_pins)
    a0 = M.amp_for_dbm(pins[0], RS)
    scales = [M.amp_for_dbm(p, RS) / a0 for p in pins]
    tr = tran(design_dir, corner, cands, workdir, "p1db", f_lo, 100e-9, lna=lna,
              src=[{"name": "t", "spec": _sin(a0, f_lo + F_IF)}], scales=scales, settle=form.settle_large,
              netlist_text=netlist_text, tmax=tmax_for(f_lo, form.tmax_min_large))
    out = []
    for i in range(len(cands)):
        g = []
        for j, sc in enumerate(scales):
            d = tr.data(i, j)
            v = abs(P.pwl_fourier(d["time"], d["v(ip)"] - d["v(im)"], [F_IF], tr.t_settle, tr.t_stop)[0])
            g.append(20 * np.log10(v / (a0 * sc / 2)))
        drop = g[0] - np.array(g)
        k = np.nonzero(drop >= 1.0)[0]
        if not len(k):
            p1, reached = pins[-1], False
        else:
            k = k[0]
            p1 = float(np.interp(1.0, [drop[k - 1], drop[k]], [pins[k - 1], pins[k]])) if k else pins[0]
            reached = True
        out.append({"p1db_in": float(p1), "reached": reached, "pins": pins, "gain_db": [float(x) for x in g],
                    "violations": tr.violations(i, len(scales), "compression"),
                    "lna_violations": tr.violations(i, len(scales), "compression", "lna") if lna else []})
    return out


# ---------------------------------------------------------------- noise: method (a)
def lna_noise(corner, cands, workdir, tag: str = "") -> dict:
    """The LNA's open-circuit output: |A_oc(f)| (EMF -> out, output open) and its own output noise
    density (its source noiseless), on a log grid 1 MHz - 100 GHz; and Ron (ohm) of one switch at
    Vgs 1.2 V, Vds 10 mV for each candidate (switch width ws, ngs). Runs in
    ``<workdir>/lnanoise<tag>``: each caller (one noise job per f_LO) passes its own *tag*, so no
    two jobs share the folder."""
    from .check import code_bits
    bits = code_bits(LNA_CODE)
    deck = render_template("mx_lnanoise.cir.j2", corner=corner, lna_file=str(LNA_DIR / "lna_nc.spice"),
                           vdd=corner.vdd, trim=[bits[f"tb{k}"] * corner.vdd for k in range(3)], rs=RS,
                           cblock=CBLOCK, cands=cands, vlo=VLO)
    folder = Path(workdir) / f"lnanoise{tag}"
    log = run_deck(deck, folder, "lnanoise", outputs=["nz.txt", "ac.txt"])
    nz = M.read_table(folder / "nz.txt")
    ac = M.read_table(folder / "ac.txt")
    vals = M.printed(log)
    ron = [0.01 / vals[f"ids_{i}"] for i in range(len(cands))]
    return {"f": ac["frequency"].real, "a_oc": np.abs(ac["aoc"]), "s_own": nz["onoise_spectrum"].real ** 2,
            "ron": ron}


def _interp_loglog(f, fx, y) -> np.ndarray:
    return np.exp(np.interp(np.log(np.asarray(f, float)), np.log(fx), np.log(np.maximum(y, 1e-300))))


def _weighted_fold(h: P.Harmonics, dens: np.ndarray) -> float:
    """sum_k |H_k|^2 S(f_k) with the 1/k^2 tail of pnoise.fold_sum on the weighted terms."""
    return P.fold_sum(h.k, h.h ** 2 * dens, period=2)


def noise(design_dir, corner, cands, workdir, f_lo: float, lna: bool = True, netlist_text=None,
          t_window: float = 200e-9, settle: float | None = None, lnz: dict | None = None,
          fold_only: bool = False, form: Form = SHORT) -> list[dict]:
    """Method (a): three harmonic-transfer transients (port, I+ path, I+ load) at *f_lo*.

    Per candidate: nf_dsb, nf_ssb (dB, I output), g_usb_db (EMF -> I), shares of N_out, ron.
    ``lna=False``: a 50 ohm source at the port (mixer alone; compare pnoise.iq25_rc_noise).
    ``fold_only``: the port transient alone -> ``fold`` = sum_k |H_k|^2 / (|H_1,USB|^2 + |H_1,LSB|^2),
    the factor the mixer multiplies a flat source-side noise by (the sizing search's NF proxy).
    *settle* (default ``form.settle``) and the step cap (T_LO/``form.noise_steps``) from *form*;
    *t_window* sets the tones' IF bins (1/t_window apart), so no form changes it."""
    settle = form.settle if settle is None else settle
    groups = {"port": {"port": 5e-3}, "ifp": {"ifp": 5e-3}, "inj": {"inj": 5e-6}}
    if fold_only:
        groups = {"port": groups["port"]}
    plans = {g: P.tone_plan(f_lo, F_IF, t_window, settle, s, K_MAX, (1, +1) if g == "port" else (0, 0))
             for g, s in groups.items()}
    harm = {}
    for g, plan in plans.items():
        tones = [{"name": f"{g}{n}", "spec": _sin(tn.amp, tn.f_in, tn.phase_deg)} for n, tn in enumerate(plan.tones)]
        kw = {"port": {"port": tones}, "ifp": {"ifp": tones},
              "inj": {"inject": [{"name": tn["name"], "spec": tn["spec"]} for tn in tones]}}[g]
        tr = tran(design_dir, corner, cands, workdir, f"htf_{g}_{f_lo / 1e9:g}G{'' if lna else '_alone'}", f_lo,
                  t_window, lna=lna, settle=settle, outputs=("v(ip)", "v(im)"), netlist_text=netlist_text,
                  tmax=tmax_for(f_lo, form.tmax_min, form.noise_steps), **kw)
        for i in range(len(cands)):
            d = tr.data(i)
            harm[(g, i)] = P.harmonic_transfer(plan, d["time"], d["v(ip)"] - d["v(im)"], g)
            harm[("viol", i)] = harm.get(("viol", i), []) + tr.violations(i, 1, f"noise htf {g}")
    if fold_only:
        out = []
        for i in range(len(cands)):
            hp = harm[("port", i)]
            out.append({"f_lo": f_lo, "fold": P.fold_sum(hp.k, hp.h ** 2) / (hp.at(1, +1) ** 2 + hp.at(1, -1) ** 2),
                        "violations": harm[("viol", i)]})
        return out
    tag = f"_{f_lo / 1e9:g}G{'' if lna else '_alone'}"  # one folder per noise job (f_LO, LNA or not)
    if lna:
        lnz = lnz or lna_noise(corner, cands, workdir, tag)
    else:
        lnz = lnz or {"ron": lna_noise(corner, cands, workdir, tag)["ron"]}
    kt = 4 * M.K_B * M.T0
    out = []
    for i in range(len(cands)):
        hp = harm[("port", i)]
        fin = np.abs(np.where(hp.k == 0, hp.f_if, hp.k * f_lo + hp.sideband * hp.f_if))
        if lna:
            a2 = _interp_loglog(fin, lnz["f"], lnz["a_oc"]) ** 2
            s_port = kt * RS * a2 + _interp_loglog(fin, lnz["f"], lnz["s_own"])
            parts_port = {"source": _weighted_fold(hp, kt * RS * a2),
                          "lna": _weighted_fold(hp, _interp_loglog(fin, lnz["f"], lnz["s_own"]))}
            a_usb = float(_interp_loglog([f_lo + F_IF], lnz["f"], lnz["a_oc"])[0])
            a_lsb = float(_interp_loglog([f_lo - F_IF], lnz["f"], lnz["a_oc"])[0])
        else:
            s_port = np.full(len(fin), kt * RS)
            parts_port = {"source": _weighted_fold(hp, s_port)}
            a_usb = a_lsb = 1.0
        ron = lnz["ron"][i]
        parts = dict(parts_port)
        parts["switches"] = 2 * kt * ron * P.fold_sum(harm[("ifp", i)].k, harm[("ifp", i)].h ** 2)
        parts["loads"] = 2 * (kt / RL_IF) * P.fold_sum(harm[("inj", i)].k, harm[("inj", i)].h ** 2)
        n_out = sum(parts.values())
        g_u = (a_usb * hp.at(1, +1)) ** 2
        g_l = (a_lsb * hp.at(1, -1)) ** 2
        nf = P.NoiseFigure(n_out, {k: v / n_out for k, v in parts.items()}, g_u, g_l, RS)
        # the mixer's own fold of a flat source at the port (sizing proxy for the front-end NF)
        fold = P.fold_sum(hp.k, hp.h ** 2) / (hp.at(1, +1) ** 2 + hp.at(1, -1) ** 2)
        out.append({"f_lo": f_lo, "nf_dsb": nf.nf_dsb_db, "nf_ssb": nf.nf_ssb_db,
                    "g_usb_db": 10 * math.log10(g_u / 0.25), "shares": nf.shares, "ron": ron, "fold": fold,
                    "violations": harm[("viol", i)]})
    return out


def mc_jobs(design_dir, corner, cand: dict, workdir, n: int, seed: int, f_lo: float, netlist_text=None,
            chunks: int = 1, form: Form = SHORT) -> list[Job]:
    """The Monte Carlo's ngspice jobs (see :func:`mc`): *chunks* processes, sample k seeded
    ``seed*100003 + k + 1`` whichever chunk runs it; :func:`mc_reduce` takes their results."""
    if not corner.mismatch:
        raise MixerError(f"corner '{corner.name}' is not a mismatch corner (mismatch: true in corners.yaml)")
    if n < 2:
        raise MixerError(f"Monte Carlo needs >= 2 samples for a sigma (got n={n})")
    seeds = [seed * 100003 + k + 1 for k in range(n)]
    bounds = np.linspace(0, n, max(1, min(chunks, n)) + 1).astype(int)
    return [Job(f"mc {a}-{b}", smallsig, (design_dir, corner, [dict(cand) for _ in range(b - a)],
                                          Path(workdir) / f"mc_s{seed}_{a}", f_lo, False, netlist_text),
                {"seeds": seeds[a:b], "form": form}, weight=b - a) for a, b in zip(bounds[:-1], bounds[1:])]


def mc_reduce(parts: list[list[dict]], n: int, seed: int, f_lo: float) -> dict:
    """The I/Q rows from the results of :func:`mc_jobs` (in their order)."""
    res = [r for part in parts for r in part]
    g = np.array([r["iq_gain"] for r in res])
    p = np.array([r["iq_phase"] for r in res])
    return {"n": n, "seed": seed, "f_lo": f_lo, "iq_gain": float(abs(g.mean()) + 3 * g.std(ddof=1)),
            "iq_phase": float(abs(p.mean()) + 3 * p.std(ddof=1)), "gain_mean": float(g.mean()),
            "gain_std": float(g.std(ddof=1)), "phase_mean": float(p.mean()), "phase_std": float(p.std(ddof=1)),
            "samples": [[float(a), float(b)] for a, b in zip(g, p)],
            "violations": sorted({v for r in res for v in r["violations"]})}


def mc(design_dir, corner, cand: dict, workdir, n: int, seed: int, f_lo: float, netlist_text=None,
       executor=None, chunks: int = 1, form: Form = SHORT) -> dict:
    """Monte Carlo of the I/Q rows: n samples of the kit's _mismatch sections (corner ``mc``),
    mixer alone behind a 50 ohm source (the LNA is common to I and Q). Sample k's draw has its
    own seed (setseed seed*100003 + k + 1 before its reset), so it does not depend on how the
    samples are split into *chunks* (one ngspice process each, on *executor*)."""
    jobs = mc_jobs(design_dir, corner, cand, workdir, n, seed, f_lo, netlist_text, chunks, form)
    own = executor is None
    ex = make_executor(1) if own else executor
    try:
        parts = run_jobs(ex, jobs, "mc")
    finally:
        if own:
            ex.close()
    return mc_reduce(parts, n, seed, f_lo)


# ---------------------------------------------------------------- one corner, every row
MC_F_LO = 4e9   #: the I/Q rows' f_LO: the band's top, where hand analysis puts the worst phase error


def corner_jobs(design_dir, corner, cands, workdir, spec, form: Form = SHORT, large: bool = True,
                lna: bool = True, netlist_text=None) -> list[Job]:
    """Independent bench jobs (one ngspice process each) of one corner for a batch."""
    w = Path(workdir) / corner.name
    jobs = [Job(f"{corner.name}/ss {f / 1e9:g} GHz", smallsig, (design_dir, corner, cands, w, f, lna, netlist_text),
                {"form": form}, weight=2.0 * f / 1e9 + 1) for f in form.cg_flos]
    jobs += [Job(f"{corner.name}/noise {f / 1e9:g} GHz", noise, (design_dir, corner, cands, w, f, lna, netlist_text),
                 {"form": form}, weight=6.0 * f / 1e9 + 3) for f in form.nf_flos]
    if large:
        jobs += [Job(f"{corner.name}/twotone", twotone, (design_dir, corner, cands, w, spec, form, lna, netlist_text), weight=6.0),
                 Job(f"{corner.name}/p1db", compression, (design_dir, corner, cands, w, spec, form, lna, netlist_text),
                     weight=3.0 * len(form.p1db_pins))]
    return jobs


def assemble(parts: list[list[dict]], i: int, form: Form, large: bool = True) -> dict:
    """Figures of candidate *i* at one corner from its bench results (corner_jobs order)."""
    nss, nnf = len(form.cg_flos), len(form.nf_flos)
    ss = [parts[k][i] for k in range(nss)]
    nz = [parts[nss + k][i] for k in range(nnf)]
    f1 = min(ss, key=lambda r: abs(r["f_lo"] - 1e9))
    fig = {"cg": min(r["cg"] for r in ss), "if_bw": min(r["if_bw"] for r in ss),
           "lo_leak": max(r["lo_leak"] for r in ss), "nf_dsb": max(r["nf_dsb"] for r in nz),
           "lo_load": f1["lo_load"], "lo_power": 4 * f1["lo_load"] * 1e-15 * VLO ** 2 * 4e9 * 1e3}
    viol = [v for r in ss + nz for v in r["violations"]]
    lna_viol = [v for r in ss for v in r.get("lna_violations", [])]
    extra = {"ss": [{k: v for k, v in r.items() if k != "violations"} for r in ss],
             "noise": [{k: v for k, v in r.items() if k != "violations"} for r in nz],
             "nf_ssb": max(r["nf_ssb"] for r in nz),
             "iq_gain_nominal": max(abs(r["iq_gain"]) for r in ss),
             "iq_phase_nominal": max(abs(r["iq_phase"]) for r in ss)}
    if large:
        tt, pc = parts[nss + nnf][i], parts[nss + nnf + 1][i]
        fig |= {"iip3": tt["iip3"], "p1db_in": pc["p1db_in"]}
        extra |= {"twotone": {k: v for k, v in tt.items() if k != "violations"},
                  "p1db": {k: v for k, v in pc.items() if k != "violations"}}
        viol += tt["violations"] + pc["violations"]
        lna_viol += tt["lna_violations"] + pc["lna_violations"]
    fig["ratings"] = float(len(viol))
    return {"fig": fig, "violations": viol, "lna_violations": lna_viol, "extra": extra}


def evaluate(design_dir, cands, corners, workdir, executor, form: Form = SHORT, large: bool = True,
             lna: bool = True, netlist_text=None) -> dict[str, list[dict]]:
    """Every candidate at every corner: corner name -> per-candidate :func:`assemble` results."""
    spec = load_spec(design_dir)
    jobs, index = [], []
    for c in corners:
        cj = corner_jobs(design_dir, c, cands, workdir, spec, form, large, lna, netlist_text)
        index.append((c.name, len(jobs), len(cj)))
        jobs += cj
    res = run_jobs(executor, jobs, "mixer")
    return {name: [assemble(res[k0:k0 + n], i, form, large) for i in range(len(cands))] for name, k0, n in index}


# ---------------------------------------------------------------- rows table
ROW_ORDER = ("cg", "nf_dsb", "iip3", "p1db_in", "iq_gain", "iq_phase", "lo_leak", "if_bw", "area",
             "area_combined", "lo_load", "lo_power", "ratings")


def _finite(v) -> bool:
    """A figure that was measured: a finite number (None and NaN are not)."""
    try:
        return v is not None and bool(np.isfinite(float(v)))
    except (TypeError, ValueError):
        return False


def table(spec, results: dict[str, dict], mc_res: dict | None, area: float | None, area_why: str = "",
          listed: set[str] | None = None, rows: tuple[str, ...] = ROW_ORDER) -> tuple[str, bool]:
    """Markdown table: row | brief | limit | each corner | worst | pass; and whether all pass.

    A figure missing or not finite at any corner fails its row ("not measured", naming the
    corners), a report row included, unless UNMET.md lists the row (*listed*, default read from
    it), which then prints "waiting (UNMET.md)". Only *rows* (default every row) are judged."""
    listed = listed_rows(spec.design.name or "mixer_iq") if listed is None else listed
    names = list(results)
    lines = ["| row | brief | limit | " + " | ".join(names) + " | worst | pass |",
             "| --- | --- | --- | " + " | ".join("---" for _ in names) + " | --- | --- |"]
    ok_all = True

    def unmeasured(row: str, r, lim: str, cells: str, what: str) -> None:
        nonlocal ok_all
        wait = row in listed
        ok_all &= wait
        lines.append(f"| {row} | {r.brief} | {lim} | {cells} | {what} | {'waiting (UNMET.md)' if wait else 'FAIL'} |")

    for row in rows:
        r = spec.rows[row]
        lim = "report" if r.kind == "report" else f"{r.limit:g} {r.unit}"
        dashes = " | ".join("-" for _ in names)
        if row in ("iq_gain", "iq_phase"):
            if mc_res is None or not _finite(mc_res.get(row)):
                unmeasured(row, r, lim, dashes, "MC not run" if mc_res is None else "MC figure not finite")
                continue
            v = mc_res[row]
            ok = spec.check(r, v)[0]
            ok_all &= ok
            cells = " | ".join(f"{results[n]['extra'][row + '_nominal']:.3g} (nominal)" for n in names)
            lines.append(f"| {row} | {r.brief} | {lim} | {cells} | {v:.3g} (MC {mc_res['n']} x 3 sigma, "
                         f"f_LO {mc_res['f_lo'] / 1e9:g} GHz) | {'pass' if ok else 'FAIL'} |")
            continue
        if row == "area_combined":
            unmeasured(row, r, lim, dashes, "not laid out whole")
            continue
        vals = {n: (area if row == "area" else results[n]["fig"].get(row)) for n in names}
        known = {n: float(v) for n, v in vals.items() if _finite(v)}
        missing = [n for n in names if n not in known]
        cells = " | ".join(f"{known[n]:.4g}" if n in known else "-" for n in names)
        if missing:
            unmeasured(row, r, lim, cells, area_why if row == "area" else f"not measured at {', '.join(missing)}")
            continue
        worst_n = min(known, key=lambda n: spec.check(r, known[n])[1]) if r.kind != "report" else \
            max(known, key=lambda n: known[n])
        ok = spec.check(r, known[worst_n])[0]
        ok_all &= ok
        extra = ""
        if row == "nf_dsb":
            extra = " (SSB " + "/".join(f"{results[n]['extra']['nf_ssb']:.2f}" for n in names) + ")"
        lines.append(f"| {row} | {r.brief} | {lim} | {cells}{extra} | {known[worst_n]:.4g} ({worst_n}) | "
                     f"{'pass' if ok else 'FAIL'} |")
    return "\n".join(lines), ok_all


# ---------------------------------------------------------------- command line
def add_args(p: argparse.ArgumentParser) -> None:
    sub = p.add_subparsers(dest="action", required=True)
    c = check_parser(sub, "every row at corners (LNA -> mixer, schematic), table against the frozen spec",
                     None, "FULL bench lengths (more f_LO points, full P1dB sweep)")
    c.add_argument("--mc", type=int, default=0, help="Monte Carlo samples of the I/Q rows (0: not run)")
    c.add_argument("--area", type=Path, default=None,
                   help="the layout's area report (default build/<design>/layout/area.txt, make mixer-layout)")
    c.add_argument("--seed", type=int, default=1)
    c.add_argument("--iq-only", action="store_true",
                   help="the I/Q rows alone (the Monte Carlo, needs --mc): what a change to the four switches' "
                        "matching moves, in a minute instead of every bench at every corner")
    c.add_argument("--json", type=Path, default=None)
    add_executor_args(c)
    s = size_parser(sub, "sizing by simulation (mixer alone, every candidate laid out): seeded search, "
                    "writes sizing.yaml with provenance", 6)
    s.add_argument("--dry-run", action="store_true", help="print the choice, write nothing")
    s.add_argument("--qualify", type=int, default=2,
                   help="feasible candidates (smallest area first) taken to the large-signal benches behind the LNA")
    add_executor_args(s)
    f = sub.add_parser("ci-form", help="the CI benches (typ) in the CI form and with FULL's lengths: table, "
                       "and the fixture tests/test_mixer.py holds the CI form against (arquel/mixer_ci.py)")
    f.add_argument("design", type=Path)
    f.add_argument("--json", type=Path, default=None, help="write the fixture here (tests/cases/mixer_iq_ci_form.json)")
    add_executor_args(f)


def run(args: argparse.Namespace) -> int:
    return dispatch("mixer", {"check": _check, "size": _size, "ci-form": _ci_form}, (MixerError, NetlistError), args)


def _jobs(args) -> int:
    """At most 2 parallel ngspice processes (shared machine)."""
    return min(args.jobs or 2, 2)


def _check(args) -> int:
    design = args.design
    spec = load_spec(design)
    corners = corners_at(design, args.corners, args.temps)
    cand = dict(load_sizing(design / "sizing.yaml"))
    form = FULL if args.full else SHORT
    if args.iq_only and not args.mc:
        raise MixerError("--iq-only needs --mc N (the I/Q rows are the Monte Carlo's)")
    t0 = time.time()
    with make_executor(_jobs(args), args.scheduler) as ex:
        res = {} if args.iq_only else evaluate(design, [cand], corners, build_dir(design) / "check", ex, form)
        mc_res = None
        if args.mc:
            mcc = load_corners(design).corner("mc")
            mc_res = mc(design, mcc, cand, build_dir(design) / "check", args.mc, args.seed, MC_F_LO,
                        executor=ex, chunks=_jobs(args), form=form)
    res1 = {n: r[0] for n, r in res.items()}
    from .check import layout_area_mm2
    area, area_why = layout_area_mm2(design, args.area)
    text, ok = table(spec, res1, mc_res, area, area_why,
                     rows=("iq_gain", "iq_phase") if args.iq_only else ROW_ORDER)
    print(text)
    for n, r in res1.items():
        for v in r["violations"]:
            print(f"rating: {n}: {v}")
        for v in sorted(set(r["lna_violations"])):
            print(f"LNA invariant (not a mixer row; the LNA's own 1.5 V rule): {n}: {v}")
    if mc_res:
        for v in mc_res["violations"]:
            print(f"rating: mc: {v}")
    print(f"({time.time() - t0:.1f} s)")
    if args.json:
        write_atomic(args.json, json.dumps(jsonable({"corners": res1, "mc": mc_res}), indent=1))
    return 0 if ok else 2


def _ci_form(args) -> int:
    from .mixer_ci import ci_form
    with make_executor(_jobs(args), args.scheduler) as ex:
        return ci_form(args.design, ex, args.json, build_dir(args.design) / "ci_form")


# ---------------------------------------------------------------- sizing search
#: the search grid: switch width (um, 5 um fingers), IF cap side (um), coupling cap side (um),
#: channel-bias rppd length (um at w = 0.5 um)
GRID = {"ws": [2.5, 3.5, 5, 10], "cif_w": [15, 20, 25, 30], "cc_w": [40, 60, 80, 100, 120], "rb_l": [10, 20, 40]}
#: the LNA's worst figures over its corners, from which the search (the mixer alone behind a 50 ohm
#: source) predicts the front-end rows, and the margin it asks of them: the block's checks
#: (designs/mixer_iq/checks.yaml: lna_s21_worst_dB, lna_nf_worst_dB, search_margin_dB)


def cand_from(ws: float, cif_w: float, cc_w: float, rb_l: float) -> dict:
    return {"ws": f"{ws:g}u", "ngs": max(1, int(ws // 5)), "cif_w": f"{cif_w:g}u", "cc_w": f"{cc_w:g}u",
            "rb_l": f"{rb_l:g}u"}


def layout_area(design_dir: Path, cand: dict, workdir: Path) -> float:
    """Bounding-box area (mm2) of the layout ``layout/gen_mixer.py`` draws for *cand* (KLayout in
    batch, ~1 s): the area row measured, not estimated."""
    import re
    import shutil
    import subprocess
    import os
    if shutil.which("klayout") is None:
        raise MixerError("klayout not found on PATH (the sizing search lays every candidate out)")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tag = "_".join(str(cand[k]) for k in ("ws", "ngs", "cif_w", "cc_w", "rb_l"))
    net = workdir / f"{tag}.spice"
    net.write_text(render_netlist(design_dir, cand, False))
    kl = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    # mk/klayout.sh: a private TMPDIR (the kit's PCell library races on /tmp between layouts)
    proc = subprocess.run([str(ROOT / "mk" / "klayout.sh"), "-zz", "-r", str(ROOT / "layout" / "gen_mixer.py"),
                           "-rd", f"netlist={net}", "-rd", f"out={workdir / (tag + '.gds')}"], capture_output=True, text=True,
                          env=dict(os.environ, KLAYOUT_PATH=str(kl)))
    m = re.search(r"=\s*([\d.]+)\s*mm2", proc.stdout)
    if proc.returncode or not m:
        raise MixerError(f"gen_mixer failed on {net}: {proc.stdout[-500:]} {proc.stderr[-500:]}")
    return float(m.group(1))


def _size(args) -> int:
    design = args.design
    spec = load_spec(design)
    corners = corners_at(design, args.corners, args.temps, every_temp=True)
    lna_s21, lna_nf = spec.limit("lna_s21_worst_dB"), spec.limit("lna_nf_worst_dB")
    margin_db = spec.limit("search_margin_dB")
    rng = random.Random(args.seed)
    grid = [(a, b, c, d) for a in GRID["ws"] for b in GRID["cif_w"] for c in GRID["cc_w"] for d in GRID["rb_l"]]
    picks = rng.sample(grid, min(args.n, len(grid)))
    cur = load_sizing(design / "sizing.yaml")
    cands = [{k: cur[k] for k in ("ws", "ngs", "cif_w", "cc_w", "rb_l")}] + [cand_from(*p) for p in picks]
    work = build_dir(design) / "size"
    t0 = time.time()
    jobs = []
    for c in corners:
        w = work / c.name
        jobs += [Job(f"{c.name}/ss 0.2", smallsig, (design, c, cands, w, 0.2e9, False), weight=1),
                 Job(f"{c.name}/fold 0.5", noise, (design, c, cands, w, 0.5e9, False), {"fold_only": True}, weight=2)]
    with make_executor(_jobs(args), args.scheduler) as ex:
        res = run_jobs(ex, jobs, "mixer size")
    per = {c.name: res[2 * k:2 * k + 2] for k, c in enumerate(corners)}
    rows = []
    for i, c in enumerate(cands):
        cg = min(p[0][i]["cg"] for p in per.values())  # EMF/2 -> I, 50 ohm source, at the band's low edge
        fe_cg = lna_s21 + cg                   # A_oc = S21 + 6 dB, mixer EMF -> I = cg - 6 dB
        fold = max(p[1][i]["fold"] for p in per.values())
        fe_nf = lna_nf + 10 * math.log10(fold)
        bw = min(p[0][i]["if_bw"] for p in per.values())
        viol = sum(len(p[k][i]["violations"]) for p in per.values() for k in range(2))
        try:
            area = layout_area(design, c, work / "layouts")
        except MixerError as exc:
            print(f"candidate {i}: no layout ({exc}); infeasible")
            area = math.inf
        feas = (fe_cg >= spec.rows["cg"].limit + margin_db and fe_nf <= spec.rows["nf_dsb"].limit - margin_db
                and bw >= spec.rows["if_bw"].limit and viol == 0 and area <= spec.rows["area"].limit)
        rows.append({"i": i, "cand": c, "feasible": feas, "area_est": area, "fe_cg_pred": fe_cg, "fe_nf_pred": fe_nf,
                     "fold": fold, "if_bw": bw, "violations": viol,
                     "lo_load": max(p[0][i]["lo_load"] for p in per.values())})
    rows.sort(key=lambda r: (not r["feasible"], r["area_est"], r["lo_load"]))
    log = [f"{len(cands)} candidates x {len(corners)} corner/temperature pairs (mixer alone, 50 ohm source): "
           f"{time.time() - t0:.0f} s",
           "feasible  area(mm2)  pred. FE CG (dB)  pred. FE NF_DSB (dB)  fold  IF BW (MHz)  LO load (fF)  candidate"]
    log += [f"{'yes' if r['feasible'] else 'no '}  {r['area_est']:.5f}  {r['fe_cg_pred']:.2f}  {r['fe_nf_pred']:.2f}  "
            f"{r['fold']:.3f}  {r['if_bw']:.0f}  {r['lo_load']:.1f}  {r['cand']}" for r in rows]
    print("\n".join(log))
    # large signal behind the LNA for the feasible ones, smallest area first, at each corner set's
    # own temperature (typ 27 C, slow 85 C, fast 0 C): the first that meets IIP3 and P1dB wins
    qual_corners = corners_at(design, ",".join(dict.fromkeys(c.set_name for c in corners)), None)
    best, big = None, {}
    for r in [r for r in rows if r["feasible"]][:args.qualify]:
        qjobs = []
        for qc in qual_corners:
            w = work / f"large_{r['i']}" / qc.name
            qjobs += [Job(f"{qc.name}/twotone", twotone, (design, qc, [r["cand"]], w, spec)),
                      Job(f"{qc.name}/p1db", compression, (design, qc, [r["cand"]], w, spec))]
        with make_executor(_jobs(args), args.scheduler) as ex:
            qres = run_jobs(ex, qjobs, f"mixer size: large signal of candidate {r['i']}")
        big = {"iip3": min(q[0]["iip3"] for q in qres[0::2]), "p1db_in": min(q[0]["p1db_in"] for q in qres[1::2]),
               "violations": sum(len(q[0]["violations"]) for q in qres),
               "lna_violations": sorted({v.split(" (")[0] for q in qres for v in q[0]["lna_violations"]})}
        ok = (spec.check("iip3", big["iip3"])[0] and spec.check("p1db_in", big["p1db_in"])[0]
              and big["violations"] == 0)
        line = (f"candidate {r['i']} behind the LNA at {', '.join(c.name for c in qual_corners)}: worst IIP3 "
                f"{big['iip3']:.2f} dBm, P1dB {'>= ' if big['p1db_in'] >= spec.rows['p1db_in'].limit else ''}"
                f"{big['p1db_in']:.2f} dBm, {big['violations']} rating violation(s) of the mixer's devices -> "
                f"{'chosen' if ok else 'rejected'}" + (f" (the LNA's own invariant beside it: {'; '.join(big['lna_violations'])})"
                                                        if big["lna_violations"] else ""))
        print(line)
        log.append(line)
        if ok:
            best = r
            break
    write_atomic(build_dir(design) / "size" / "search.log", "\n".join(log) + "\n")
    if best is None:
        print("arquel mixer size: no candidate meets the predicted small-signal rows and the large-signal rows; "
              "sizing.yaml unchanged")
        return 2
    c = best["cand"]
    prov = [f"# Sizing of mixer_iq, written by `arquel mixer size {design} --seed {args.seed} --n {args.n} "
            f"--corners {','.join(dict.fromkeys(c.set_name for c in corners))} "
            f"--temps {','.join(dict.fromkeys(f'{c.temp_c:g}' for c in corners))}`",
            f"# ({time.strftime('%Y-%m-%d')}): the smallest-area candidate (layout {best['area_est']:.5f} mm2) of "
            f"{len(cands)} (the previous sizing + {len(picks)} drawn with seed {args.seed} from the grid",
            f"# {GRID})",
            f"# meeting, at all {len(corners)} corner/temperature pairs, mixer alone behind 50 ohm: predicted front-end",
            f"# CG = LNA S21 worst {lna_s21} dB + mixer CG >= limit + {margin_db} dB "
            f"(worst {best['fe_cg_pred']:.2f} dB), predicted",
            f"# DSB NF = LNA NF worst {lna_nf} dB + 10 log10(fold at f_LO 0.5 GHz) <= limit - {margin_db} dB "
            f"(worst {best['fe_nf_pred']:.2f} dB),",
            f"# IF BW at f_LO 0.2 GHz >= {spec.rows['if_bw'].limit:g} MHz ({best['if_bw']:.0f}), no rating violation;",
            f"# then behind the LNA at {', '.join(c.name for c in qual_corners)}: IIP3 >= {spec.rows['iip3'].limit:g} dBm "
            f"(worst {big['iip3']:.2f}), P1dB >= {spec.rows['p1db_in'].limit:g} dBm (the gain at that input < 1 dB down).",
            f"# Candidate index {best['i']}; search log build/mixer_iq/size/search.log.",
            "# ws: width of each switch (ngs fingers of 5 um); cif_w, cc_w: cap_cmim sides; rb_l: rppd length (w 0.5 um)."]
    text = "\n".join(prov) + "\n" + yaml.safe_dump(c, sort_keys=False)
    if args.dry_run:
        print(text)
        return 0
    write_atomic(design / "sizing.yaml", text)
    print(f"wrote {design / 'sizing.yaml'} (candidate {best['i']}: {c})")
    return 0
