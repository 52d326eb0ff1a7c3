"""Ideal passive-mixer benches that prove the noise-figure methods of :mod:`arquel.pnoise`.

Two known-answer circuits (ideal switches live in ``benches/_mixer.j2`` only):

- ``DB50``: 50 % double-balanced voltage-mode mixer, 50 ohm source, high-impedance (1 Mohm)
  differential load: gain 2/pi, F_SSB = pi^2/4.
- ``IQ25``: the block the project will build, idealised: 4-phase 25 % LO (0/1.2 V, 20 ps edges,
  1 GHz), RF through a DC block, differential I and Q outputs, each IF node 10 kohm || 1 pF.

``arquel mixer-nf`` runs method (a) (harmonic transfer functions) and/or method (b) (trnoise)
on either and prints them beside the derivation; results go under ``build/mixer_iq/nf/``.
"""
from __future__ import annotations

import argparse
import functools
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import pnoise as P
from .measure import K_B, T0, read_raw
from .runner import ROOT, render_template, run_deck
from .spec import load_spec

BUILD = ROOT / "build" / "mixer_iq" / "nf"
#: method (a) must land within NF_LIMIT_DB of the derivation; method (b) within STAT_LIMIT_SIGMA
#: sigma: the mixer's checks (designs/mixer_iq/checks.yaml: nf_method_dB, nf_method_sigma)
_CHECKS = load_spec(ROOT / "designs" / "mixer_iq" / "spec.yaml")
NF_LIMIT_DB: float = _CHECKS.limit("nf_method_dB")
STAT_LIMIT_SIGMA: float = _CHECKS.limit("nf_method_sigma")
#: at most this many ngspice processes at once (shared machine), never more than nproc
MAX_JOBS = 3


def jobs_allowed(cap: int = MAX_JOBS) -> int:
    """Parallel ngspice processes: min(cap, cores this process may use)."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:  # pragma: no cover
        n = os.cpu_count() or 1
    return max(1, min(cap, n))


@dataclass(frozen=True)
class MixerBench:
    """An ideal mixer bench (SI units). ``rl``/``cl`` are per IF node for iq25, across the
    differential output for db50; ``cc`` is the RF DC block of iq25 (0: none)."""

    topology: str
    f_lo: float = 1e9
    f_if: float = 10e6
    rs: float = 50.0
    ron: float = 1e-3
    roff: float = 1e12
    rl: float = 1e6
    cl: float = 0.0
    cc: float = 0.0
    duty: float = 0.5
    t_rise: float = 20e-12
    vlo: float = 1.2
    tmax: float = 1e-12
    reltol: float = 1e-3

    def __post_init__(self):
        if self.topology not in ("db50", "iq25"):
            raise ValueError(f"topology={self.topology!r}: expected 'db50' or 'iq25'")
        if not 0 < self.duty < 1 or self.duty * self.per <= self.t_rise:
            raise ValueError(f"duty={self.duty!r}: the LO pulse must outlast its edge t_rise={self.t_rise!r} s")

    @property
    def per(self) -> float:
        return 1.0 / self.f_lo

    @property
    def outputs(self) -> tuple[str, str]:
        """Nodes of the differential IF output (I output for iq25)."""
        return ("op", "om") if self.topology == "db50" else ("ip", "im")

    def loads(self) -> list[tuple[str, str, str]]:
        """(noise-source name, node, node2) of every load resistor's noise current."""
        if self.topology == "db50":
            return [("rl", "op", "om")]
        return [(f"rl_{n}", n, "0") for n in ("ip", "qp", "im", "qm")]

    def densities(self) -> dict[str, float]:
        """One-sided noise densities at T0: 4kT0Rs (V^2/Hz) and 4kT0/RL per load (A^2/Hz)."""
        d = {"rs": 4 * K_B * T0 * self.rs}
        d.update({name: 4 * K_B * T0 / self.rl for name, _, _ in self.loads()})
        return d

    def context(self) -> dict:
        c = asdict(self)
        c.update(emf=[], inject=[])
        return c


DB50 = MixerBench("db50", rl=1e6)
IQ25 = MixerBench("iq25", rl=10e3, cl=1e-12, cc=1e-9)
BENCHES = {"db50": DB50, "iq25": IQ25}


@functools.lru_cache(maxsize=None)
def known_answer(b: MixerBench) -> P.NoiseFigure:
    """The derivation's NF for *b* (noiseless ideal switches; DC block taken as a short)."""
    if b.topology == "db50":
        g = P.db50_htf(1, b.rs, b.rl, b.ron) ** 2
        f = P.db50_f_ssb(b.rs, b.rl, b.ron, switch_noise=False)  # the bench's switches are noiseless
        n_out = f * g * 4 * K_B * T0 * b.rs
        r = b.rs + 2 * b.ron
        share_rl = b.rl * (r / (r + b.rl)) ** 2 / (f * g * b.rs)  # RL's 4kT RL (Rs'/(Rs'+RL))^2 over n_out
        return P.NoiseFigure(n_out, {"rs": 1 - share_rl, "rl": share_rl}, g, g, b.rs)
    if abs(b.duty - 0.5) > 1e-12:
        raise ValueError(f"duty={b.duty!r}: the iq25 bench has a fixed 25 % LO")
    return P.iq25_rc_noise(b.f_lo, b.f_if, b.rs, b.rl, b.cl, b.ron).nf


# ------------------------------------------------------------------------ method (a)

#: tone amplitudes: 10 mV on the EMF, 100 uA into a load node (the circuit is linear in them)
TONE_AMP = {"rs": 0.01, "load": 1e-4}


@dataclass
class MethodA:
    nf: P.NoiseFigure
    harmonics: dict[str, P.Harmonics]
    plans: list[P.TonePlan]
    seconds: float  # wall time of the ngspice runs


def htf_groups(b: MixerBench) -> list[dict[str, float]]:
    """Noise-source positions measured with tones, grouped one group per transient.

    db50 is memoryless, so its two sources share a transient (IF bins may spread). For iq25 the
    EMF and the I-side load each get their own transient so both dominant tones sit on f_if; the
    other loads follow by symmetry (rl_im = rl_ip) or do not reach the I output (rl_qp, rl_qm:
    zero with the DC block taken as a short).
    """
    if b.topology == "db50":
        return [{"rs": TONE_AMP["rs"], "rl": TONE_AMP["load"]}]
    return [{"rs": TONE_AMP["rs"]}, {"rl_ip": TONE_AMP["load"]}]


def render_htf(b: MixerBench, plan: P.TonePlan, raw: str) -> str:
    ctx = b.context()
    node2 = {name: (node, n2) for name, node, n2 in b.loads()}
    for tn in plan.tones:
        spec = f"sin(0 {tn.amp!r} {tn.f_in!r} 0 0 {tn.phase_deg:.4f})"
        label = f"{tn.source}_k{tn.k}{ {1: 'u', -1: 'l', 0: ''}[tn.sideband]}"
        if tn.source == "rs":
            ctx["emf"].append({"name": label, "spec": spec})
        else:
            node, n2 = node2[tn.source]
            ctx["inject"].append({"name": label, "node": node, "node2": n2, "spec": spec})
    ctx.update(t_settle=plan.t_settle, t_stop=plan.t_stop, t_save=0.98 * plan.t_settle, raw=raw,
               outputs=[f"v({n})" for n in b.outputs])
    return render_template("mixer_htf.cir.j2", **ctx)


def _diff(data: dict[str, np.ndarray], b: MixerBench) -> np.ndarray:
    p, m = b.outputs
    return data[f"v({p})"] - data[f"v({m})"]


def run_htf(b: MixerBench, plan: P.TonePlan, workdir: Path, name: str) -> dict[str, P.Harmonics]:
    """One transient: |H| of every source of *plan* at the differential output. Runs in
    ``<workdir>/<name>``: the groups of one bench run at once, each in its own folder."""
    raw = f"{name}.raw"
    folder = Path(workdir) / name
    run_deck(render_htf(b, plan, raw), folder, name, outputs=[raw])
    data = read_raw(folder / raw)
    t, y = data["time"], _diff(data, b)
    if t[-1] < plan.t_stop * (1 - 1e-9):
        raise RuntimeError(f"{name}: transient stopped at {t[-1]!r} s before t_stop={plan.t_stop!r} s")
    return {s: P.harmonic_transfer(plan, t, y, s) for s in sorted({tn.source for tn in plan.tones})}


def method_a(b: MixerBench, workdir: Path = BUILD / "htf", t_window: float | None = None,
             t_settle: float = 50e-9, k_max: int = 15, jobs: int | None = None) -> MethodA:
    """Method (a) on *b*: one transient per group (in parallel), then the folding sum."""
    if t_window is None:
        t_window = 0.2e-6 if b.topology == "db50" else 1e-6
    plans = []
    for g in htf_groups(b):
        first = (1, +1) if "rs" in g else (0, 0)
        plans.append(P.tone_plan(b.f_lo, b.f_if, t_window, t_settle, g, k_max, first))
    t0 = time.perf_counter()
    names = [f"{b.topology}_htf{i}" for i in range(len(plans))]
    with ThreadPoolExecutor(max_workers=min(len(plans), jobs or jobs_allowed())) as pool:
        parts = list(pool.map(lambda a: run_htf(b, a[0], workdir, a[1]), zip(plans, names)))
    seconds = time.perf_counter() - t0
    harm = {k: v for part in parts for k, v in part.items()}
    dens = {s: d for s, d in b.densities().items() if s in harm}
    weights = {"rl_ip": 2.0} if b.topology == "iq25" else {}  # rl_im by symmetry
    nf = P.noise_figure(harm, dens, "rs", b.rs, weights)
    return MethodA(nf, harm, plans, seconds)


# ------------------------------------------------------------------------ method (b)

#: noise sample interval: 1 ps on the EMF (its noise folds from high LO harmonics: the density
#: 2 NA^2 NT sinc^2(f NT) of a held Gaussian sample is 0.07 % low at 15 GHz); 10 ps on loads and
#: the reference (their noise matters near the IF and first harmonics only).
NT_SRC, NT_LOAD = 1e-12, 10e-12
#: seed of method (b) when the caller gives none (the same seed repeats a run to the last digit)
DEFAULT_SEED = 1


def noise_spec(na: float, nt: float) -> str:
    """A seeded Gaussian noise source for a V/I element: ``trrandom(2 NT 0 NA 0)`` holds one
    sample of rms NA for NT. ngspice draws it from the generator ``setseed`` seeds; trnoise would
    not repeat (ngspice 45 fills its Wallace pool from getpid() at start-up, before any setseed,
    .options seed or rndseed can act: tested)."""
    return f"trrandom(2 {nt!r} 0 {na!r} 0)"


#: averaging band (Hz) and segment length (s) per topology; both spectra are flat there (see
#: nf-method.md: db50 is memoryless; iq25's output density moves < 0.03 dB over 2-50 MHz)
BAND = {"db50": (5e6, 2e9), "iq25": (2e6, 50e6)}
SEG = {"db50": 0.1e-6, "iq25": 0.5e-6}
SIG_AMP = 0.01


@dataclass
class MethodB:
    nf_ssb_db: float
    nf_dsb_db: float
    scatter: float       # relative 1-sigma of the band-mean density
    n_values: int        # periodogram values averaged
    ref_level: float     # realised / asked trnoise power (reference source)
    n_out: float         # V^2/Hz, normalised by ref_level
    g_usb: float
    g_lsb: float
    seconds: float
    t_record: float
    seed: int

    @property
    def scatter_db(self) -> float:
        return 10 * math.log10(1 + self.scatter)


def render_trnoise(b: MixerBench, t_settle: float, t_stop: float, seed: int, raw: str,
                   f_sig: tuple[float, float]) -> tuple[str, float]:
    """Deck for method (b); returns (deck, reference NA). *seed* (>= 1) seeds every noise source of the run
    (``setseed`` before the transient)."""
    if not (isinstance(seed, int) and seed >= 1):
        raise ValueError(f"seed={seed!r}: ngspice's setseed takes an integer >= 1")
    ctx = b.context()
    dens = b.densities()
    na_src = P.trnoise_amplitude(dens["rs"], NT_SRC)
    ctx["emf"] = [{"name": "ns", "spec": noise_spec(na_src, NT_SRC)},
                  {"name": "sigu", "spec": f"sin(0 {SIG_AMP} {b.f_lo + f_sig[0]!r})"},
                  {"name": "sigl", "spec": f"sin(0 {SIG_AMP} {b.f_lo - f_sig[1]!r})"}]
    for name, node, n2 in b.loads():
        na = P.trnoise_amplitude(dens[name], NT_LOAD)
        ctx["inject"].append({"name": f"n{name}", "node": node, "node2": n2,
                              "spec": noise_spec(na, NT_LOAD)})
    na_ref = P.trnoise_amplitude(4 * K_B * T0 * 1e3, NT_LOAD)
    ctx.update(t_settle=t_settle, t_stop=t_stop, t_save=0.98 * t_settle, raw=raw, seed=seed,
               outputs=[f"v({n})" for n in b.outputs], ref_spec=noise_spec(na_ref, NT_LOAD))
    return render_template("mixer_trnoise.cir.j2", **ctx), na_ref


def _signal_bins(b: MixerBench) -> tuple[float, float]:
    """IF bins (Hz) of the USB and LSB signal tones of method (b): on the segment grid, in band."""
    seg = SEG[b.topology]
    return round(b.f_if * seg + 1) / seg, round(b.f_if * seg + 2) / seg


def method_b(b: MixerBench, t_record: float, seed: int = DEFAULT_SEED, workdir: Path = BUILD / "trnoise",
             t_settle: float = 20e-9, name: str | None = None) -> MethodB:
    """Method (b): one transient with seeded Gaussian noise sources; band-mean IF density -> NF.

    Two signal tones (USB at f_lo + f_a, LSB at f_lo - f_b; f_a, f_b on segment bins inside the
    band) give G_USB and G_LSB from the same run; their bins are left out of the noise mean.
    *seed* (>= 1) seeds the run's noise (``setseed``): the same seed gives the same figures to
    the last digit, runs with different seeds are independent draws. The run has its own folder
    ``<workdir>/<name>`` (default name ``<topology>_trn_s<seed>``).
    """
    seg = SEG[b.topology]
    n_seg = round(t_record / seg)
    if n_seg < 1 or abs(n_seg * seg - t_record) > 1e-6 * seg:
        raise ValueError(f"t_record={t_record!r} s: must be a whole number of {seg!r} s segments")
    name = name or f"{b.topology}_trn_s{seed}"
    raw = f"{name}.raw"
    deck, _ = render_trnoise(b, t_settle, t_settle + t_record, seed, raw, _signal_bins(b))
    folder = Path(workdir) / name
    t0 = time.perf_counter()
    run_deck(deck, folder, name, outputs=[raw])
    return analyse_trnoise(b, folder / raw, t_settle, t_record, seed, time.perf_counter() - t0)


def analyse_trnoise(b: MixerBench, raw: Path, t_settle: float, t_record: float, seed: int = 0,
                    seconds: float = 0.0) -> MethodB:
    """Figures of one method (b) raw file (also to re-reduce a kept run made with the held-sample
    sources: the reference level reads held values, which a trnoise run before issue 21 lacks)."""
    seg = SEG[b.topology]
    f_lo_band, f_hi_band = BAND[b.topology]
    f_sig = _signal_bins(b)
    data = read_raw(raw)
    t, y = data["time"], _diff(data, b)
    t1 = t_settle + t_record
    if t[-1] < t1 * (1 - 1e-9):
        raise RuntimeError(f"{raw}: transient stopped at {t[-1]!r} s before {t1!r} s")
    amp = P.pwl_fourier(t, y, list(f_sig), t_settle, t1)
    g_usb, g_lsb = (abs(amp[0]) / SIG_AMP) ** 2, (abs(amp[1]) / SIG_AMP) ** 2
    spec = P.averaged_psd(t, y, t_settle, t1, dt=50e-12, seg_len=seg)
    # the signal tones land on f_sig and on every |f_tone - m f_lo| (LO harmonics): leave them out
    tones_in = (b.f_lo + f_sig[0], b.f_lo - f_sig[1])
    m_max = int(f_hi_band / b.f_lo) + 2
    exclude = [abs(ft - m * b.f_lo) for ft in tones_in for m in range(-m_max, m_max + 1)]
    mean, scatter, n = P.band_mean(spec, f_lo_band, f_hi_band, exclude=[f for f in exclude if f <= f_hi_band])
    na_ref = P.trnoise_amplitude(4 * K_B * T0 * 1e3, NT_LOAD)
    level = P.reference_level(t, data["v(ref)"], na_ref, t_settle, t1, NT_LOAD)
    n_out = mean / level
    kt4 = 4 * K_B * T0 * b.rs
    return MethodB(10 * math.log10(n_out / (g_usb * kt4)), 10 * math.log10(n_out / ((g_usb + g_lsb) * kt4)),
                   scatter, n, level, n_out, g_usb, g_lsb, seconds, t_record, seed)


def derived_htf(b: MixerBench, source: str, k: int, sideband: int, f_if: float) -> float:
    """|H| of the derivation for one tone (V/V for the EMF, V/A for a load current)."""
    n = k * sideband
    if b.topology == "db50":
        if source == "rs":
            return P.db50_htf(k, b.rs, b.rl, b.ron)
        return b.rl * (b.rs + 2 * b.ron) / (b.rl + b.rs + 2 * b.ron) if k == 0 else 0.0
    r = b.rs + b.ron
    a_on, a_off = 1 / (r * b.cl) + 1 / (b.rl * b.cl), 1 / (b.rl * b.cl)
    if source == "rs":
        h = P.switched_rc_htf(np.array([n]), f_if, b.f_lo, 0.25, a_on, 1 / (r * b.cl), a_off, 0.0)[0]
        return 2 * abs(h) if n % 2 else 0.0
    return abs(P.switched_rc_htf(np.array([n]), f_if, b.f_lo, 0.25, a_on, 1 / b.cl, a_off, 1 / b.cl)[0])


def write_views(b: MixerBench, a: MethodA, folder: Path) -> None:
    """CSV and PNG of every measured |H| beside the derivation at the same IF bin."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    rows = ["source,k,sideband,f_if_hz,h_measured,h_derived"]
    fig, axes = plt.subplots(1, len(a.harmonics), figsize=(5 * len(a.harmonics), 3.6))
    for ax, (src, h) in zip(np.atleast_1d(axes), sorted(a.harmonics.items())):
        ref = np.array([derived_htf(b, src, int(k), int(sb), f) for k, sb, f in zip(h.k, h.sideband, h.f_if)])
        rows += [f"{src},{k},{sb},{f:.0f},{m:.6e},{d:.6e}" for k, sb, f, m, d in zip(h.k, h.sideband, h.f_if, h.h, ref)]
        x = h.k * np.where(h.sideband == 0, 1, h.sideband)
        unit = "V/V" if src == "rs" else "V/A"
        ax.semilogy(x, np.maximum(h.h, 1e-12), "o", mfc="none", label="method (a), ngspice")
        ax.semilogy(x[ref > 0], ref[ref > 0], "k+", label="derivation")
        ax.set_xlabel("n (input at n f_LO + f_IF)")
        ax.set_ylabel(f"|H| ({unit})")
        ax.set_title(f"{b.topology}: {src} -> differential IF")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(folder / f"{b.topology}_htf.png", dpi=110)
    plt.close(fig)
    (folder / f"{b.topology}_htf.csv").write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------ command line


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("bench", choices=sorted(BENCHES), help="db50 (50 %% double-balanced) or iq25 (25 %% I/Q)")
    p.add_argument("--method", choices=("a", "b", "both"), default="a")
    p.add_argument("--record", type=float, default=1e-6, help="method (b) record per process, s")
    p.add_argument("--runs", type=int, default=2,
                   help="method (b) processes, pooled (run k is seeded with --seed + k: independent draws)")
    p.add_argument("--seed", type=int, default=DEFAULT_SEED,
                   help="seed of the first method (b) run (>= 1); the same seed repeats the figures")
    p.add_argument("--jobs", type=int, default=None, help=f"parallel ngspice processes (<= {MAX_JOBS})")
    p.add_argument("--json", type=Path, default=None, help="write the figures here")
    p.add_argument("--views", type=Path, default=None,
                   help="write <bench>_htf.csv and .png (method (a) |H| beside the derivation) here")


def run(args: argparse.Namespace) -> int:
    b = BENCHES[args.bench]
    ka = known_answer(b)
    out: dict = {"bench": asdict(b), "derivation": {"nf_ssb_db": ka.nf_ssb_db, "nf_dsb_db": ka.nf_dsb_db,
                                                    "gain_db": ka.gain_db, "shares": ka.shares}}
    print(f"{args.bench}: derivation  gain {ka.gain_db:8.4f} dB  NF_SSB {ka.nf_ssb_db:.3f} dB  "
          f"NF_DSB {ka.nf_dsb_db:.3f} dB  shares {ka.shares}")
    jobs = min(args.jobs or jobs_allowed(), jobs_allowed())
    if args.method in ("a", "both"):
        a = method_a(b, jobs=jobs)
        out["method_a"] = {"nf_ssb_db": a.nf.nf_ssb_db, "nf_dsb_db": a.nf.nf_dsb_db, "gain_db": a.nf.gain_db,
                           "shares": a.nf.shares, "seconds": a.seconds}
        print(f"{args.bench}: method (a)  gain {a.nf.gain_db:8.4f} dB  NF_SSB {a.nf.nf_ssb_db:.3f} dB  "
              f"NF_DSB {a.nf.nf_dsb_db:.3f} dB  ({a.seconds:.1f} s wall)")
        if args.views:
            write_views(b, a, args.views)
    if args.method in ("b", "both"):
        with ThreadPoolExecutor(max_workers=min(jobs, args.runs)) as pool:
            runs = list(pool.map(lambda s: method_b(b, args.record, s),
                                 range(args.seed, args.seed + args.runs)))
        # pooled estimate: densities and gains averaged over the independent records
        n_out = float(np.mean([r.n_out for r in runs]))
        g_u, g_l = float(np.mean([r.g_usb for r in runs])), float(np.mean([r.g_lsb for r in runs]))
        kt4 = 4 * K_B * T0 * b.rs
        sc = 1 / math.sqrt(sum(r.n_values for r in runs))
        nf_s, nf_d = 10 * math.log10(n_out / (g_u * kt4)), 10 * math.log10(n_out / ((g_u + g_l) * kt4))
        out["method_b"] = {"nf_ssb_db": nf_s, "nf_dsb_db": nf_d, "scatter_rel": sc,
                           "runs": [asdict(r) for r in runs]}
        for r in runs:
            print(f"{args.bench}: noise run, seed {r.seed}: NF_SSB {r.nf_ssb_db:.3f} dB +/- {r.scatter_db:.3f} "
                  f"(ref level {r.ref_level:.4f}, {r.seconds:.0f} s for {r.t_record * 1e6:.2f} us)")
        print(f"{args.bench}: method (b)  NF_SSB {nf_s:.3f} dB  NF_DSB {nf_d:.3f} dB  +/- "
              f"{10 * math.log10(1 + sc):.3f} dB (1 sigma, {sum(r.n_values for r in runs)} values)")
    rc = 0
    if "method_a" in out:
        dev = out["method_a"]["nf_ssb_db"] - ka.nf_ssb_db
        ok = abs(dev) < NF_LIMIT_DB and abs(out["method_a"]["nf_dsb_db"] - ka.nf_dsb_db) < NF_LIMIT_DB
        print(f"{args.bench}: method (a) - derivation = {dev:+.3f} dB SSB: {'within' if ok else 'OUTSIDE'} "
              f"{NF_LIMIT_DB} dB")
        rc = rc or (0 if ok else 2)
    if "method_b" in out:
        dev = out["method_b"]["nf_ssb_db"] - ka.nf_ssb_db
        sig = 10 * math.log10(1 + out["method_b"]["scatter_rel"])
        ok = abs(dev) < STAT_LIMIT_SIGMA * sig
        print(f"{args.bench}: method (b) - derivation = {dev:+.3f} dB SSB = {dev / sig:+.2f} sigma: "
              f"{'within' if ok else 'OUTSIDE'} {STAT_LIMIT_SIGMA} sigma")
        rc = rc or (0 if ok else 2)
    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(out, indent=2, default=float))
    return rc


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="arquel mixer-nf", description=__doc__.splitlines()[0])
    add_args(p)
    return run(p.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
