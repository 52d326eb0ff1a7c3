"""Passive-mixer noise methods (arquel.pnoise) on analytic inputs and on ideal mixers with known
answers (issue 17 item 2). The ngspice part runs in one module fixture, its processes spread over
min(3, nproc) workers: about a minute on 2 cores."""
from __future__ import annotations

import json
import math
import pickle
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from arquel import mixernf as M
from arquel import pnoise as P
from arquel.measure import K_B, T0

from conftest import in_copy, planted, require_tools


def _no_tail_nf(cases: dict) -> dict[str, float]:
    """NF_SSB (dB) of each case, name -> (harmonics, densities, signal, rs, weights), computed by the
    noise_figure of a scratch copy with faults/pnoise_no_tail.patch applied (its folding sum
    without the 1/k^2 tail): the planted truncation lives only in that copy."""
    tree = planted("test_pnoise_no_tail", "pnoise_no_tail.patch")
    inp = tree / "build" / "nf_cases.pkl"
    inp.parent.mkdir(parents=True, exist_ok=True)
    inp.write_bytes(pickle.dumps(cases))
    code = ("import json, pickle, sys; from arquel import pnoise as P; c = pickle.load(open(sys.argv[1], 'rb')); "
            "print(json.dumps({k: P.noise_figure(*v).nf_ssb_db for k, v in c.items()}))")
    r = in_copy(tree, [sys.executable, "-c", code, inp])
    assert r.returncode == 0, r.stdout + r.stderr
    return json.loads(r.stdout.splitlines()[-1])

# ------------------------------------------------------------------ pure functions


def _triangle(period: float, n_periods: int, amp: float, rng: np.random.Generator):
    """Triangle wave (0 -> amp -> 0) as a PWL with extra collinear points and duplicate times."""
    knots = np.arange(0, n_periods * period + period / 4, period / 2)
    vals = np.where(np.round(knots / (period / 2)) % 2 == 1, amp, 0.0)
    extra = rng.uniform(0, n_periods * period, 200)
    t = np.sort(np.concatenate([knots, extra, extra[:20]]))  # 20 duplicate timepoints
    return t, np.interp(t, knots, vals)


def test_pwl_fourier_triangle_exact():
    """Triangle wave, odd harmonics 4A/(pi^2 n^2) (amplitude), even ones 0, mean A/2, to 1e-12,
    with irregular and duplicate timepoints."""
    rng = np.random.default_rng(3)
    period, amp = 1e-9, 0.7
    t, x = _triangle(period, 8, amp, rng)
    f = np.array([0, 1, 2, 3, 5]) / period
    a = P.pwl_fourier(t, x, f, 0.0, 8 * period)
    expect = [amp / 2, 4 * amp / (math.pi ** 2), 0, 4 * amp / (9 * math.pi ** 2), 4 * amp / (25 * math.pi ** 2)]
    assert np.allclose(np.abs(a), expect, rtol=0, atol=1e-12 * amp)


def test_pwl_fourier_jump_is_exact():
    """A square wave whose jumps are duplicate timepoints: fundamental 4A/pi exactly."""
    period, amp = 1.0, 1.0
    t = np.array([0, 0.5, 0.5, 1.0, 1.0, 1.5, 1.5, 2.0])
    x = np.array([1, 1, -1, -1, 1, 1, -1, -1]) * amp
    a = P.pwl_fourier(t, x, [1.0, 3.0], 0.0, 2.0)
    assert abs(abs(a[0]) - 4 / math.pi) < 1e-12 and abs(abs(a[1]) - 4 / (3 * math.pi)) < 1e-12


def test_boxcar_resample_is_exact_bin_mean():
    t = np.array([0.0, 0.3, 1.7, 2.0])
    x = 2 * t + 1
    y = P.boxcar_resample(t, x, 0.0, 0.5, 4)
    assert np.allclose(y, 2 * (np.arange(4) * 0.5 + 0.25) + 1, atol=1e-14)


def test_tone_plan_is_coherent_and_unambiguous():
    plan = P.tone_plan(1e9, 10e6, 1e-6, 50e-9, {"rs": 0.01, "rl": 1e-4}, k_max=15)
    assert len(plan.tones) == 62
    for tn in plan.tones:
        assert abs(tn.f_in * plan.t_window - round(tn.f_in * plan.t_window)) < 1e-6
    assert len({round(tn.f_if * plan.t_window) for tn in plan.tones}) == 62
    first = plan.tones[0]
    assert (first.k, first.sideband, first.f_if) == (1, 1, 10e6)


def test_tone_plan_rejects_incoherent_lo_naming_it():
    with pytest.raises(ValueError, match=r"f_lo=1000000500\.0 Hz is not a multiple of 1/t_window"):
        P.tone_plan(1e9 + 500, 10e6, 1e-6, 0.0, {"rs": 0.01})


def test_tone_plan_rejects_shared_bin_and_bad_window():
    plan = P.tone_plan(1e9, 10e6, 1e-6, 0.0, {"rs": 0.01}, k_max=2)
    clash = replace(plan, tones=plan.tones + (replace(plan.tones[1], source="x"),))
    with pytest.raises(ValueError, match=r"f_if=.* shares its IF bin"):
        clash.validate()
    with pytest.raises(ValueError, match=r"t_window=-1e-06"):
        P.check_coherent("f_lo", 1e9, -1e-6)


def test_fold_sum_tail_restores_truncation():
    """db50's |H_k| = 2/(pi k) (odd k): sum over k, both sidebands, is 1. Stopping at k = 15
    loses 2.5 % (fact sheet); the 1/k^2 tail restores it; without it the sum falls short."""
    k = np.repeat(np.arange(0, 16), 2)[1:]
    h2 = np.array([P.db50_htf(int(kk), 1.0, 1e30) ** 2 for kk in k])
    assert abs(P.fold_sum(k, h2) - 1) < 1e-9
    short = float(np.sum(h2))  # the measured terms alone
    assert 0.02 < 1 - short < 0.03


def test_trnoise_amplitude_density():
    na = P.trnoise_amplitude(4 * K_B * T0 * 50, 1e-12)
    assert abs(2 * na ** 2 * 1e-12 / (4 * K_B * T0 * 50) - 1) < 1e-12
    with pytest.raises(ValueError, match="nt=0"):
        P.trnoise_amplitude(1e-18, 0)


def test_known_answers_match_the_fact_sheet():
    """Fact sheet figures: open load 3.92 dB SSB / 0.91 dB DSB; RL = 50 ohm 6.94 / 3.93 dB
    (the formula gives 6.933 / 3.922: the sheet's last digit is 0.007 dB high)."""
    for rl, ssb, dsb in ((1e12, 3.92, 0.91), (50.0, 6.94, 3.93)):
        f = P.db50_f_ssb(50, rl)
        assert abs(10 * math.log10(f) - ssb) < 0.01
        assert abs(10 * math.log10(f / 2) - dsb) < 0.01
    assert abs(P.db50_htf(1, 50, 1e12) / (2 / math.pi) - 1) < 1e-9
    assert P.db50_htf(2, 50, 1e12) == 0


def test_switched_rc_htf_against_time_integration():
    """The closed form against a brute-force ODE integration of the same switched node
    (scaled units: f_lo 1, IF 0.125, duty 1/4, tau_on 0.05, tau_off 2), for n = 1, -1, 3."""
    f_lo, f_if, duty, a_on, b_on, a_off = 1.0, 0.125, 0.25, 1 / 0.05 + 0.5, 1 / 0.05, 0.5
    for n in (1, -1, 3):
        fin = n * f_lo + f_if

        def rhs(t, v):
            on = (t % 1.0) < duty
            return [-(a_on if on else a_off) * v[0] + (b_on if on else 0.0) * math.cos(2 * math.pi * fin * t)]

        t_if = 1 / f_if
        ts = np.linspace(3 * t_if, 4 * t_if, 80001)
        sol = solve_ivp(rhs, (0, 4 * t_if), [0.0], t_eval=ts, max_step=2e-3, rtol=1e-10, atol=1e-12)
        amp = np.abs(P.pwl_fourier(ts, sol.y[0], [f_if], ts[0], ts[-1])[0])
        h = P.switched_rc_htf(np.array([n]), f_if, f_lo, duty, a_on, b_on, a_off, 0.0)[0]
        assert abs(amp - abs(h)) < 2e-3 * abs(h) + 1e-9, (n, amp, abs(h))


def test_truncated_exact_htf_shows_the_tail_bias():
    """The exact iq25 HTFs truncated at k = 15 and completed by the 1/k^2 tail give the NF that
    method (a) can at best reach: within 0.05 dB of the full sum (the tail law approaches 1/k^2
    from below), while dropping the tail misses by more than 0.2 dB."""
    b = M.IQ25
    ka = P.iq25_rc_noise(b.f_lo, b.f_if, b.rs, b.rl, b.cl, b.ron)
    ks = np.arange(-15, 16)
    src = P.Harmonics("rs", np.abs(ks), np.sign(ks), np.zeros(31), np.abs([ka.h_src[int(k)] for k in ks]))
    load = P.Harmonics("rl_ip", np.abs(ks), np.sign(ks), np.zeros(31), np.abs([ka.h_load[int(k)] for k in ks]))
    dens = {"rs": 4 * K_B * T0 * b.rs, "rl_ip": 4 * K_B * T0 / b.rl}
    nf = P.noise_figure({"rs": src, "rl_ip": load}, dens, "rs", b.rs, {"rl_ip": 2.0})
    assert abs(nf.nf_ssb_db - ka.nf.nf_ssb_db) < 0.05
    nf_cut = _no_tail_nf({"cut": ({"rs": src, "rl_ip": load}, dens, "rs", b.rs, {"rl_ip": 2.0})})["cut"]
    assert ka.nf.nf_ssb_db - nf_cut > 0.2


# ------------------------------------------------------------------ ngspice known answers

NF_TOL_DB = 0.2
GAIN_TOL_REL = 1e-3
#: method (b), short CI record (db50, 2 runs x 0.2 us pooled, seeds 1 and 2): tolerance = 4 sigma
#: of the pooled NF. sigma per 0.2 us run: 0.24 dB, measured twice: 21 unseeded trnoise runs
#: (mean 3.849 dB against 3.923 dB) and 40 seeded runs of the held-sample sources (seeds 3-42:
#: sd 0.24 dB, mean 3.975 dB; the band statistics alone predict 0.22 dB), so 0.17 dB pooled over
#: 2 and a 0.68 dB tolerance (nf-method.md). A factor-2 density error moves the NF by 3 dB. The
#: runs are seeded, so this test draws the same noise every time.
TRN_RECORD = 0.2e-6
TRN_SIGMA_RUN_DB = 0.24
TRN_TOL_DB = 4 * TRN_SIGMA_RUN_DB / math.sqrt(2)


def _pooled_nf(runs: list[M.MethodB], b: M.MixerBench) -> float:
    n_out = np.mean([r.n_out for r in runs])
    g = np.mean([r.g_usb for r in runs])
    return 10 * math.log10(n_out / (g * 4 * K_B * T0 * b.rs))


def _method_b_src_x2(workdir) -> SimpleNamespace:
    """Method (b) at seed 3 run by a scratch copy with faults/mixernf_src_x2.patch applied (twice
    the source EMF's noise density in the deck): its n_out and g_usb."""
    tree = planted("test_pnoise_src_x2", "mixernf_src_x2.patch")
    code = ("import json, sys; from pathlib import Path; from arquel import mixernf as M; "
            "r = M.method_b(M.DB50, float(sys.argv[1]), 3, Path(sys.argv[2])); "
            "print(json.dumps({'n_out': r.n_out, 'g_usb': r.g_usb}))")
    r = in_copy(tree, [sys.executable, "-c", code, repr(TRN_RECORD), workdir])
    assert r.returncode == 0, r.stdout + r.stderr
    return SimpleNamespace(**json.loads(r.stdout.splitlines()[-1]))


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    """Every ngspice run of this module, spread over min(3, nproc) processes."""
    require_tools(ngspice=True)
    root = tmp_path_factory.mktemp("mixnf")
    iq = replace(M.IQ25, tmax=2e-12)
    jobs = {
        "db50": lambda: M.method_a(M.DB50, root / "db50", jobs=1),
        "db50_duty40": lambda: M.method_a(replace(M.DB50, duty=0.4), root / "duty", jobs=1),
        "iq25": lambda: M.method_a(iq, root / "iq25", jobs=1),
        # seeded: the same three draws every run; each run in its own folder
        "trn1": lambda: M.method_b(M.DB50, TRN_RECORD, 1, root / "trn1"),
        "trn2": lambda: M.method_b(M.DB50, TRN_RECORD, 2, root / "trn2"),
        "trn_x2": lambda: _method_b_src_x2(root / "trn_x2"),
    }
    with ThreadPoolExecutor(max_workers=M.jobs_allowed()) as pool:
        futs = {k: pool.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_db50_gain_is_two_over_pi(sims):
    a = sims["db50"]
    h1 = a.harmonics["rs"].at(1, +1)
    expect = P.db50_htf(1, M.DB50.rs, M.DB50.rl, M.DB50.ron)
    assert abs(h1 / expect - 1) < GAIN_TOL_REL
    assert abs(h1 / (2 / math.pi) - 1) < GAIN_TOL_REL  # high-impedance load: 2/pi itself
    assert abs(a.harmonics["rs"].at(1, -1) / expect - 1) < GAIN_TOL_REL


def test_db50_nf_matches_derivation(sims):
    a, ka = sims["db50"].nf, M.known_answer(M.DB50)
    assert abs(a.nf_ssb_db - ka.nf_ssb_db) < NF_TOL_DB
    assert abs(a.nf_dsb_db - ka.nf_dsb_db) < NF_TOL_DB
    assert abs(ka.nf_ssb_db - 3.92) < 0.01  # pi^2/4


def test_db50_wrong_duty_cycle_fails_the_gain_limit(sims):
    """Planted fault: 40 % LO duty. The same limit must reject it (sin(0.4 pi) = 0.951)."""
    h1 = sims["db50_duty40"].harmonics["rs"].at(1, +1)
    expect = P.db50_htf(1, M.DB50.rs, M.DB50.rl, M.DB50.ron)
    assert abs(h1 / expect - 1) > 10 * GAIN_TOL_REL
    assert abs(h1 / (expect * math.sin(0.4 * math.pi)) - 1) < GAIN_TOL_REL  # and it is the duty


def test_iq25_matches_derivation(sims):
    a, ka = sims["iq25"], M.known_answer(M.IQ25)
    assert abs(a.nf.nf_ssb_db - ka.nf_ssb_db) < NF_TOL_DB
    assert abs(a.nf.nf_dsb_db - ka.nf_dsb_db) < NF_TOL_DB
    # the fundamental sits exactly on the IF: the gain against the exact HTF
    assert abs(math.sqrt(a.nf.g_usb / ka.g_usb) - 1) < GAIN_TOL_REL


def test_iq25_dropped_harmonic_sets_fail(sims):
    """Planted faults on the same measured data, summed by a copy without the 1/k^2 tail
    (faults/pnoise_no_tail.patch): all harmonics, or only k <= 1, put the NF outside the 0.2 dB
    limit."""
    a, ka = sims["iq25"], M.known_answer(M.IQ25)
    dens = {s: d for s, d in M.IQ25.densities().items() if s in a.harmonics}

    def cut(h: P.Harmonics, kmax: int) -> P.Harmonics:
        m = h.k <= kmax
        return P.Harmonics(h.source, h.k[m], h.sideband[m], h.f_if[m], h.h[m])

    few = {s: cut(h, 1) for s, h in a.harmonics.items()}
    nf = _no_tail_nf({"few": (few, dens, "rs", M.IQ25.rs, {"rl_ip": 2.0}),
                      "notail": (a.harmonics, dens, "rs", M.IQ25.rs, {"rl_ip": 2.0})})
    assert abs(nf["few"] - ka.nf_ssb_db) > NF_TOL_DB
    assert abs(nf["notail"] - ka.nf_ssb_db) > NF_TOL_DB


def test_trnoise_short_record_agrees_and_catches_a_density_error(sims):
    """Method (b), short record, against pi^2/4; a doubled EMF noise density (planted in the
    deck by faults/mixernf_src_x2.patch in a scratch copy) must fall outside the same tolerance."""
    ka = M.known_answer(M.DB50)
    good = _pooled_nf([sims["trn1"], sims["trn2"]], M.DB50)
    bad = _pooled_nf([sims["trn_x2"]], M.DB50)
    assert abs(good - ka.nf_ssb_db) < TRN_TOL_DB, (good, ka.nf_ssb_db, TRN_TOL_DB)
    assert abs(bad - ka.nf_ssb_db) > TRN_TOL_DB, (bad, ka.nf_ssb_db, TRN_TOL_DB)
    for r in (sims["trn1"], sims["trn2"]):
        assert 0.9 < r.ref_level < 1.1  # the reference trnoise came out near its asked level
        assert abs(math.sqrt(r.g_usb) / P.db50_htf(1, M.DB50.rs, M.DB50.rl, M.DB50.ron) - 1) < 0.01
