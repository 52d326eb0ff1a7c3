"""Second routes for the LNA's small-signal figures (issue 25): supply, supply current, S21, S11,
S22, NF (and its .sp and hand-formula forms), the supply-aware NF, supply rejection and mu / K /
|Delta|, each at typ and at the corner where the datasheet reports the row's worst.

Per corner, two ngspice processes: the product's small-signal bench (``arquel.benches.smallsig``,
SHORT form, read by ``arquel.check.figures``) and this file's own deck (explicit 50 ohm source and
load resistors instead of ngspice ports, .ac per driven port, .noise with a noisy source resistor
at T0 = 290 K, supply noise injected through a noisy resistor, supply-tone transients). The
reported figure is held two ways: against the product run at the same corner (same frequency
grid: tight) and against the number printed in designs/lna_nc/datasheet.md (FULL bench form:
within the stated grid tolerance).
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np
import pytest
import skrf

from arquel import benches as B
from arquel import measure as M
from arquel.check import code_bits, figures, trim_codes
from arquel.corners import load_corners
from arquel.netlist import load_sizing
from arquel.runner import run_deck
from arquel.spec import load_spec

import second_route as R
from conftest import require_tools

DESIGN = R.ROOT / "designs" / "lna_nc"
SPEC = load_spec(DESIGN)
SHEET = R.lna_figures(DESIGN)
#: the rows this file checks; the corners it runs: typ and each row's reported worst corner
ROWS = ("supply", "supply_current", "s21", "nf", "s11", "s22", "supply_rejection", "stability")
CORNERS = ["typ"] + sorted({SHEET[r]["corner"] for r in ROWS} - {"typ"})
RS = B.RS
#: supply-aware NF: the tone and resolution bandwidth the datasheet's curve assumes (arquel.check.curves)
V_TONE, RBW = 0.05, 1e6
#: tolerances (each test's docstring says which it uses and why)
TOL_SAME = 0.01    #: dB: two routes on the same frequencies (observed <= 3e-4 dB)
TOL_GRID = 0.5     #: dB: a band extreme on a 20-per-decade grid against the band's true extreme
                   #: (its edges 0.2 and 4 GHz are not grid points; observed up to 0.35 dB, S11 at 0.2 GHz)
TOL_DFT = 0.5      #: dB: the supply tone's transient DFT against .ac (50 mV is small signal; 30 ns settling)


def _dut_deck(corner, bits: dict, f_tones: tuple[float, ...]) -> str:
    """The file's own deck: op, S-parameters by .ac with explicit terminations (port 1 driven,
    then port 2) on the benches' grid, on a 20 MHz grid that holds the band edges, on the
    stability sweep's grid and on a 100-per-decade grid to 50 GHz; .noise with the source resistor at 290 K and the load
    noiseless, then with supply noise injected; the VDD -> output .ac; a quiet transient and one
    50 mV supply-tone transient per frequency of *f_tones*."""
    t_rise = 30e-9  # the benches' SHORT settling before the Fourier window
    # supply noise: RINJ's open-circuit noise 4kTR (T: the corner's) scaled by EINJ to the PSD of a
    # 50 mV tone in 1 MHz, (V_TONE^2/2)/RBW, in series with the supply
    ginj = float(np.sqrt(V_TONE ** 2 / 2 / RBW / (4 * M.K_B * (273.15 + corner.temp_c) * 1e3)))
    ac = []
    for port, src in ((1, "vs1"), (2, "vs2")):
        ac += [f"alter {src} ac = 1"]
        for tag, sweep in (("g", f"dec 20 1e8 {R.SP_STOP!r}"), ("f", "lin 191 2e8 4e9"), ("t", f"dec 20 1e7 {R.STAB_STOP!r}"),
                          ("s", "dec 100 1e7 5e10")):
            ac += [f"ac {sweep}", "let v1 = v(p1)", "let v2 = v(p2)", f"wrdata ac{port}{tag}.txt v1 v2"]
        ac += [f"alter {src} ac = 0"]
    tran = []
    for k, f in enumerate(f_tones):
        tran += [f"alterparam fs={f!r}", "alterparam vt=0.05", "reset",
                 f"tran 10p {t_rise + 1 / f!r} 0 10p", f'echo "@@tone {k}"', f"fourier {f!r} v(p2)"]
    return "\n".join(R.header(corner, DESIGN / "lna_nc.spice", "LNA small-signal second route") + [
        ".param vt=0 fs=1e9 ginj=0 vin=0",
        f"VDDS vdds 0 dc {corner.vdd} ac 0 sin({corner.vdd} {{vt}} {{fs}})",
        "EINJ vdd vdds nn 0 {ginj}",
        "RINJ nn 0 1k",
        *R.lna_supply(corner, bits),
        ".nodeset v(in)=0.85",
        # explicit terminations: the source resistor at 290 K (.noise against it is 4 k T0 RS
        # by construction), the load resistor noiseless (the NF of a two-port excludes it)
        "VS1 s1 0 dc 0 ac 0 sin(0 {vin} 1e9)",
        f"RS1 s1 p1 {RS} dtemp={R.T0_C - corner.temp_c!r}",
        f"CB1 p1 in {B.CBLOCK}", f"CB2 p2 out {B.CBLOCK}",
        f"RS2 p2 s2 {RS} noisy=0",
        "VS2 s2 0 dc 0 ac 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "set fourgridsize=20000", "set nfreqs=2",
        "op", "let idd = -i(vdds)", "let vsup = v(vdd)", "wrdata op.txt idd vsup",
        *ac,
        "alter vs1 ac = 1",
        f"noise v(p2) vs1 dec 20 1e8 {R.SP_STOP!r}", "setplot previous", "wrdata nz.txt onoise_spectrum",
        "alter vs1 ac = 0",
        "alter vdds ac = 1",
        f"ac dec 20 1e8 {R.SP_STOP!r}", "let tv = v(p2)", "wrdata tvg.txt tv",
        "ac lin 191 2e8 4e9", "let tv = v(p2)", "wrdata tvf.txt tv",
        "alter vdds ac = 0",
        f"alterparam ginj={ginj!r}", "reset", "alter vs1 ac = 1",
        f"noise v(p2) vs1 dec 20 1e8 {R.SP_STOP!r}", "setplot previous", "wrdata nzs.txt onoise_spectrum",
        "alter vs1 ac = 0",
        # quiet transient (a -40 dBm input tone, no supply tone): the supply current's average
        f"alterparam ginj=0", f"alterparam vin={M.amp_for_dbm(-40, RS)!r}", "reset",
        "tran 10p 11n 0 10p", 'echo "@@quiet"', "fourier 1e9 i(vdds)",
        "alterparam vin=0",
        *tran,
        'echo "@@done"', ".endc", ".end", ""])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Per corner: the product's smallsig result and figures, and the second route's data."""
    require_tools(ngspice=True)
    sizing = load_sizing(DESIGN / "sizing.yaml")
    codes = trim_codes(DESIGN)
    out = {}
    for name in CORNERS:
        c = load_corners(DESIGN / "corners.yaml").corner(name)
        bits = code_bits(codes[(c.set_name, float(c.temp_c))])
        wd = tmp_path_factory.mktemp(f"ss_{name}")
        ss, run = B.smallsig(DESIGN, c, [dict(sizing, **bits)], wd / "product")
        assert not run.errors, run.errors
        fig_full = figures(ss[0], SPEC)
        ss = [_sweep_only(ss[0])]
        # transients at both band edges and 0.9 GHz (the band's worst rejection is at an edge
        # for this design; test_supply_rejection_* fails naming it if it moves inside the band)
        tones = (0.2e9, 0.9e9, 4.0e9) if name in ("typ", SHEET["supply_rejection"]["corner"]) else ()
        log = run_deck(_dut_deck(c, bits, tones), wd / "second", "second")
        rd = lambda f: M.read_table(wd / "second" / f)  # noqa: E731
        d = {"corner": c, "ss": ss[0], "fig": fig_full, "op": rd("op.txt"), "log": log, "tones": tones}
        for tag in ("g", "f", "t", "s"):
            d[f"f_{tag}"], d[f"s_{tag}"] = R.two_port(rd(f"ac1{tag}.txt"), rd(f"ac2{tag}.txt"))
        d["nz"], d["nzs"], d["tvg"], d["tvf"] = rd("nz.txt"), rd("nzs.txt"), rd("tvg.txt"), rd("tvf.txt")
        # the .ac runs on the benches' grid really are on the .sp / .noise frequencies
        assert np.allclose(d["f_g"], ss[0].freq, rtol=1e-6), "ac grid differs from the .sp grid"
        assert np.allclose(d["nz"]["frequency"].real, ss[0].freq, rtol=1e-6)
        out[name] = d
    return out


def _sweep_only(ss: M.SmallSignal) -> M.SmallSignal:
    """The product's small-signal data on its decade sweeps alone: the band-edge points that the
    bench adds (arquel.benches.band_edges) left out, so this file's .ac runs on the sweep grid
    compare point by point; the product's figures are taken on the full data, edges included."""
    lo = SPEC.rows["stability"].band[0] * 1e9  # the stability sweep starts on its band's edge
    e = np.array(B.band_edges(DESIGN, B.FSTART, B.FSTOP))
    es = np.array([f for f in B.band_edges(DESIGN, lo, np.inf) if f > lo])

    def keep(f, edges):
        return ~np.any(np.isclose(f[:, None], edges[None, :], rtol=1e-9, atol=0.0), axis=1)
    k, ks = keep(ss.freq, e), keep(ss.stab_freq, es)
    return dataclasses.replace(ss, freq=ss.freq[k], s=ss.s[k], nf_db=ss.nf_db[k], nf_sp_db=ss.nf_sp_db[k],
                               gain_v=ss.gain_v[k], inoise=ss.inoise[k], tvdd=ss.tvdd[k],
                               stab_freq=ss.stab_freq[ks], stab_s=ss.stab_s[ks])


def _pairs(row: str):
    """(corner, datasheet figure) pairs of a row: typ and its reported worst corner."""
    return [("typ", SHEET[row]["typ"]), (SHEET[row]["corner"], SHEET[row]["worst"])]


def test_supply_and_current_op_against_transient_average(runs):
    """supply: the DUT's vdd pin at the operating point is the corner's 1.5 V (1e-9 V; datasheet
    1.50 to its 2 decimals). supply_current: -I(VDD) at .op against the average of -I(VDD) over
    a 1 ns window (whole periods of a -40 dBm input tone) of a transient, 0.5 %; the datasheet's
    typ and worst (corner) against .op, 0.006 mA (its 2 decimals plus the transient's 5 digits).
    A factor of 2, a sign or mA taken for A fail."""
    for corner, ds in _pairs("supply"):
        d = runs[corner]
        assert d["op"]["vsup"][0].real == pytest.approx(d["corner"].vdd, abs=1e-9)
        assert ds == pytest.approx(d["op"]["vsup"][0].real, abs=0.005)
    for corner, ds in _pairs("supply_current"):
        d = runs[corner]
        op_ma = d["op"]["idd"][0].real * 1e3
        avg_ma = -R.fourier_complex(R.section(d["log"], "quiet"))[0].real * 1e3
        assert avg_ma == pytest.approx(op_ma, rel=0.005), (corner, op_ma, avg_ma)
        assert d["fig"]["supply_current"] == pytest.approx(op_ma, rel=1e-6)
        assert ds == pytest.approx(op_ma, abs=0.006), (corner, ds, op_ma)


@pytest.mark.parametrize("row,ij", [("s21", (1, 0)), ("s11", (0, 0)), ("s22", (1, 1))])
def test_s_parameters_ac_two_port_against_sp(runs, row, ij):
    """S21, S11, S22: the .ac two-port (explicit 50 ohm source and load, S11 = 2 V1/E - 1,
    S21 = 2 V2/E, S22 = 2 V2/E - 1 with port 2 driven) against .sp on the same frequencies, all
    four S-parameters, TOL_SAME (0.01 dB). The reported figure (arquel.check.figures) is the
    .ac band extreme on those frequencies, at the same frequency, within TOL_SAME: a min taken
    for a max, or an edge of the wrong band, fails. On a 20 MHz grid holding the band's edges
    the true extreme is within TOL_GRID (0.5 dB) of the reported one, product run and datasheet
    (typ and its worst corner); the datasheet figure also lies nearer the band's worst than its
    best."""
    kind = SPEC.rows[row].kind
    band = SPEC.rows[row].band
    for corner, ds in _pairs(row):
        d = runs[corner]
        ss = d["ss"]
        for i in (0, 1):
            for j in (0, 1):
                diff = np.abs(M.db20(d["s_g"][:, i, j]) - M.db20(ss.s[:, i, j]))
                assert diff.max() < TOL_SAME, (corner, i, j, diff.max())
        y_g = M.db20(d["s_g"][:, ij[0], ij[1]])
        v_g, f_g = R.extreme(d["f_g"], y_g, band, kind)
        v_p, f_p = R.extreme(ss.freq, M.db20(ss.s[:, ij[0], ij[1]]), band, kind)
        assert v_p == pytest.approx(v_g, abs=TOL_SAME) and f_p == pytest.approx(f_g), (corner, row)
        y_f = M.db20(d["s_f"][:, ij[0], ij[1]])
        v_f, f_f = R.extreme(d["f_f"], y_f, band, kind)
        best, _ = R.extreme(d["f_f"], y_f, band, "max" if kind == "min" else "min")
        assert abs(d["fig"][row] - v_f) < TOL_GRID, (corner, row, d["fig"][row], v_f, f_f)
        assert abs(ds - v_f) < TOL_GRID, (corner, row, "datasheet", ds, "band extreme", v_f, f_f / 1e9)
        assert abs(ds - v_f) <= abs(ds - best), (corner, row, ds, v_f, best)


def test_nf_noise_against_sp_and_hand_formula(runs):
    """NF: three routes on the same frequencies, TOL_SAME (0.01 dB) over the whole 0.1-5.6 GHz
    sweep: (1) the product's .noise input-referred noise against 4 k T0 RS (arquel.measure
    .nf_from_inoise); (2) ngspice's .sp NF, referred to the simulation temperature T, brought to
    T0 = 290 K: F = 1 + (F_sp - 1) T / T0; (3) the hand formula F = N_out / (4 k T0 RS |H|^2):
    the output noise of this file's deck with the source resistor at 290 K and the load
    noiseless, over the source's own share (H = V(p2)/E from .ac). The reported band maximum,
    at typ and its worst corner, equals route (3)'s within TOL_SAME on the same grid, and the
    datasheet's within TOL_GRID of route (3)'s maximum and nearer it than the band's minimum."""
    for corner, ds in _pairs("nf"):
        d = runs[corner]
        ss = d["ss"]
        t = 273.15 + d["corner"].temp_c
        nf_sp290 = 10 * np.log10(1 + (10 ** (ss.nf_sp_db / 10) - 1) * t / M.T0)
        h = d["s_g"][:, 1, 0] / 2
        nf_hand = 10 * np.log10(d["nz"]["onoise_spectrum"].real ** 2 / (4 * M.K_B * M.T0 * RS * np.abs(h) ** 2))
        assert np.max(np.abs(nf_sp290 - ss.nf_db)) < TOL_SAME, (corner, np.max(np.abs(nf_sp290 - ss.nf_db)))
        assert np.max(np.abs(nf_hand - ss.nf_db)) < TOL_SAME, (corner, np.max(np.abs(nf_hand - ss.nf_db)))
        # the source's share is the hand formula's denominator: at 27 C instead of 290 K, or
        # the load's noise counted, the routes part by > 0.05 dB (a check that can fail)
        assert np.min(nf_hand) > 0.3
        v, f = R.extreme(ss.freq, nf_hand, SPEC.rows["nf"].band, "max")
        low, _ = R.extreme(ss.freq, nf_hand, SPEC.rows["nf"].band, "min")
        # the reported figure takes the band's edge points too: at least the sweep's maximum
        assert d["fig"]["nf"] >= v - TOL_SAME and abs(d["fig"]["nf"] - v) < TOL_GRID, (corner, d["fig"]["nf"], v, f)
        assert abs(ds - v) < TOL_GRID and abs(ds - v) <= abs(ds - low), (corner, ds, v, low)


def test_supply_aware_nf_by_injected_supply_noise(runs):
    """The datasheet's supply-aware NF curve ("Noise figure of a 900 MHz UHF RFID LNA under
    power/ground noise", section 4, eq. (7); arquel.measure.supply_aware_nf: the 50 mV tone at
    each frequency, RBW 1 MHz). Second route: the tone's power density (V^2/2)/RBW put on the
    supply as noise (a noisy resistor scaled by a controlled source in series with VDD) and the
    total output noise of .noise, N_out / (4 k T0 RS |H|^2). Against the product's formula fed
    with the VDD -> output transfer on the .sp frequencies: TOL_SAME (0.01 dB) at typ over the
    whole sweep. The product's own curve pairs the .ac transfer's grid (ngspice's ``ac dec``
    ends on 6 GHz) with the .sp grid (which ends on 5.62 GHz): up to 0.55 dB apart at the top of
    the band (tests/README.md, findings); held within 1 dB (a factor of 2 in noise power is 3 dB)."""
    d = runs["typ"]
    ss = d["ss"]
    h = d["s_g"][:, 1, 0] / 2
    f_sup = d["nzs"]["onoise_spectrum"].real ** 2 / (4 * M.K_B * M.T0 * RS * np.abs(h) ** 2)
    mine = 10 * np.log10(f_sup)
    aligned = M.supply_aware_nf(dataclasses.replace(ss, tvdd=d["tvg"]["tv"]), RS, V_TONE, RBW)
    assert np.max(np.abs(mine - aligned)) < TOL_SAME, np.max(np.abs(mine - aligned))
    # the product's own curve, now on one grid with the .sp data (tests/README.md, findings 1-2)
    as_plotted = M.supply_aware_nf(ss, RS, V_TONE, RBW)
    assert np.max(np.abs(mine - as_plotted)) < TOL_SAME, np.max(np.abs(mine - as_plotted))
    # the supply term dominates (the curve is not the plain NF): tens of dB above it
    assert np.min(mine - ss.nf_db) > 20


def test_supply_rejection_ac_against_dft_at_three_frequencies(runs):
    """supply_rejection: the VDD -> output transfer of .ac (this file's deck, explicit
    terminations) against the DFT of the output spur of a 50 mV supply tone, at 0.2, 0.9 and
    4 GHz, within TOL_DFT (0.5 dB), at typ and the row's worst corner; the band's worst point
    on a 20 MHz grid holding the edges is one of the three (else the test names it). The
    reported figure (product run) and the datasheet's are within TOL_GRID (0.5 dB) of the band's
    worst and nearer it than the band's best. The product pairs the .ac grid with the .sp grid
    (see test_supply_aware_nf_...): its typ figure is the rejection at 4.22 GHz, outside the
    band (tests/README.md, findings)."""
    for corner, ds in _pairs("supply_rejection"):
        d = runs[corner]
        rej_f = -M.db20(d["tvf"]["tv"])
        f_f = d["tvf"]["frequency"].real
        worst, f_w = R.extreme(f_f, rej_f, SPEC.rows["supply_rejection"].band, "min")
        best, _ = R.extreme(f_f, rej_f, SPEC.rows["supply_rejection"].band, "max")
        assert any(abs(f_w - f) < 1e6 for f in d["tones"]), (corner, "band's worst rejection at", f_w / 1e9, "GHz")
        for k, f in enumerate(d["tones"]):
            spur = abs(R.fourier_complex(R.section(d["log"], f"tone {k}"))[1])
            t_ac = abs(d["tvf"]["tv"][int(np.argmin(np.abs(f_f - f)))])
            assert abs(20 * np.log10(spur / V_TONE / t_ac)) < TOL_DFT, (corner, f, spur / V_TONE, t_ac)
        assert abs(d["fig"]["supply_rejection"] - worst) < TOL_GRID, (corner, d["fig"]["supply_rejection"], worst)
        assert abs(ds - worst) < TOL_GRID and abs(ds - worst) <= abs(ds - best), (corner, ds, worst, best)


def test_stability_mu_k_delta(runs):
    """stability (mu) and the K / |Delta| of the datasheet's plot, at typ and the worst corner.
    S-parameters of the .ac two-port (explicit terminations) on the product's stability grid
    (10 MHz - 44.7 GHz, 20 per decade) and on 100 per decade to 50 GHz: (1) mu of the .ac data
    against the product's from its .sp data, 5e-4; (2) the reported figure (band minimum, product
    run) within 0.01 of the 100-per-decade minimum; the datasheet's within 0.015 (its 2 decimals);
    (3) at the worst frequency, mu found directly: the nearest passive load reflection with
    |Gamma_in| >= 1 (brute force over the load plane), 3e-3 (the search's step); (4) K and
    |Delta| by our formula against scikit-rf's on the same data, 1e-9."""
    band = SPEC.rows["stability"].band
    for corner, ds in _pairs("stability"):
        d = runs[corner]
        ss = d["ss"]
        f, s = d["f_s"], d["s_s"]
        st = M.stability(s)
        # (1) on the product's own stability grid
        assert np.allclose(d["f_t"], ss.stab_freq, rtol=1e-6)
        # 5e-4: the .ac run stops a hair above the grid point (1e-9), the two solvers agree to ~1e-6
        # but near the dip one point differed by 2.2e-4; a factor of 2 or a min for a max is far off
        assert np.max(np.abs(M.stability(d["s_t"])["mu"] - M.stability(ss.stab_s)["mu"])) < 5e-4
        # (2) band minimum on the fine grid
        mu_min, f_min = R.extreme(f, st["mu"], band, "min")
        assert abs(d["fig"]["stability"] - mu_min) < 0.01, (corner, d["fig"]["stability"], mu_min, f_min)
        assert abs(ds - mu_min) < 0.015, (corner, ds, mu_min)
        # (3) directly, at the worst frequency
        k = int(np.argmin(np.abs(f - f_min)))
        assert R.mu_brute(s[k]) == pytest.approx(st["mu"][k], abs=3e-3), (corner, f_min)
        # (4) scikit-rf on the same data
        net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=RS)
        assert np.allclose(st["k"], net.stability, rtol=1e-9)
        assert np.allclose(st["delta"], np.abs(np.linalg.det(s)), rtol=1e-9)
