"""Second routes for the bypass switch's figures (issue 25), at typ and at the corner/temperature
pair where designs/bypass_sw/datasheet.md reports each row's worst: IL, S11, S22 (bypass),
supply current, IIP3, P1dB (a bound), mode time, the ratings row, and in LNA mode S21 and NF
deltas, the LNA rows still met, and mu.

This file's own decks: the switch alone with explicit 50 ohm source and load resistors, DC-coupled
at 0 V as the benches hold them (bypass: en at 1.2 V): .op, .ac per driven port, a DC sweep of the
source EMF (the switch is DC-coupled and resistive, so its polynomial comes from DC: a1, a3 ->
IIP3 from the fundamental's compression), one-tone transients, and an en-edge transient whose
gain envelope comes from the analytic signal (scipy.signal.hilbert) instead of the benches'
per-period lock-in; and the LNA alone beside the LNA with the switch attached (en low), each
with explicit terminations: .ac and .noise with the source resistor at 290 K.
"""
from __future__ import annotations

import numpy as np
import pytest
import scipy.signal

from arquel import measure as M
from arquel import switch as S
from arquel.check import code_bits
from arquel.corners import load_corners
from arquel.runner import run_deck
from arquel.spec import load_spec

import second_route as R
from conftest import require_tools

DESIGN = R.ROOT / "designs" / "bypass_sw"
LNA = R.ROOT / "designs" / "lna_nc"
SPEC = load_spec(DESIGN)
LSPEC = load_spec(LNA)
SHEET = R.switch_figures(DESIGN)
RS = S.RS
TOL_SAME = 0.01   #: dB: two routes on the same frequencies
TOL_GRID = 0.1    #: dB: the bypass S-parameters are flat: a band extreme on the benches' grid
                  #: against the band's true extreme (edges included); the datasheet prints 2-3 decimals
TOL_POLY = 1.0    #: dB: IIP3 from the one-tone polynomial against the two-tone figure


def pair(name: str):
    """A datasheet pair name (``slow@85C``) or ``typ`` as a corner of the switch's corners.yaml."""
    cs = load_corners(DESIGN)
    if name == "typ":
        return cs.corner("typ").at(27)
    s, t = name.split("@")
    return cs.corner(s).at(float(t.rstrip("C")))


def worst(row: str) -> str:
    return SHEET[row]["corner"]


#: pairs of each deck: the bypass deck at typ and each bypass row's worst pair; the LNA-mode deck
#: at typ and each LNA-mode row's worst
BYPASS = ["typ"] + sorted({worst(r) for r in ("il", "s11_bypass", "s22_bypass", "iip3", "supply_current",
                                                "mode_time")} - {"typ"})
LNAMODE = ["typ"] + sorted({worst(r) for r in ("nf_delta", "s21_delta", "stability")} - {"typ"})


def _bypass_deck(corner, tone_dbm: tuple[float, ...], probes: list[str], mode: bool) -> str:
    """The switch alone: .op, .ac both ports, one-tone transients at *tone_dbm*, the supply
    current's transient, and (*mode*) the en-edge transient."""
    f0 = SPEC.rows["p1db_in"].f_ghz * 1e9
    fm = 1e9                                # the mode transient's tone (the benches' own)
    ac = []
    for port, src in ((1, "vs1"), (2, "vs2")):
        ac += [f"alter {src} ac = 1"]
        for tag, sweep in (("g", f"dec 20 1e8 {R.SP_STOP!r}"), ("f", "lin 191 2e8 4e9")):
            ac += [f"ac {sweep}", "let v1 = v(rfin)", "let v2 = v(rfout)", f"wrdata ac{port}{tag}.txt v1 v2"]
        ac += [f"alter {src} ac = 0"]
    tones = []
    for k, p in enumerate(tone_dbm):
        tones += [f"alterparam amp={M.amp_for_dbm(p, RS)!r}", "reset",
                  f"tran 10p {S.SHORT.settle + 10 / f0!r} 0 10p", f'echo "@@t {k}"', f"fourier {f0 / 10!r} v(rfout)"]
        if probes:
            tones += [f'echo "@@tmax 0 {k}"'] + [f"let rt_{j} = vecmax(abs({e}))\nprint rt_{j}" for j, e in enumerate(probes)]
    return "\n".join(R.header(corner, DESIGN / "bypass_sw.spice", "switch bypass second route") + [
        ".param amp=0 ven=1.2 ven2=1.2",
        f"VDD vdd 0 dc {corner.vdd}",
        "VEN en 0 dc {ven} pwl(0 {ven} 20n {ven} 20.1n {ven2} 220n {ven2} 220.1n {ven})",
        "X1 rfin rfout en vdd 0 bypass_sw",
        f"VS1 s1 0 dc 0 ac 0 sin(0 {{amp}} {f0!r})", f"RS1 s1 rfin {RS}",
        f"RS2 rfout s2 {RS}", "VS2 s2 0 dc 0 ac 0",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-14",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "set fourgridsize=20000", "set nfreqs=12",
        "op", "let idd = -i(vdd)", "let ien = -i(ven)", "wrdata op.txt idd ien",
        *ac,
        *tones,
        # quiet transient: the supply current's average over whole periods of a small tone
        f"alterparam amp={M.amp_for_dbm(-20, RS)!r}", "reset",
        f"tran 10p {S.SHORT.settle + 1e-9!r} 0 10p", 'echo "@@quiet"', "fourier 1e9 i(vdd) i(ven)",
        # mode change as the benches time it (arquel.switch.mode_change): en low until 20 ns, high until
        # 220 ns, low to 420 ns; a -20 dBm tone at fm
        f"alter @vs1[sin] = [ 0 {M.amp_for_dbm(-20, RS)!r} {fm!r} ]",
        *(["alterparam ven=0", f"alterparam ven2={S.VEN_ON}", "reset", "tran 20p 430n 0 20p", "linearize v(rfout)",
            "wrdata mode.txt v(rfout)"] if mode else []),
        'echo "@@done"', ".endc", ".end", ""])


def _lnamode_deck(corner, bits: dict) -> str:
    """The LNA alone (X2, nets a*) beside the LNA with the switch attached across it, en low
    (X3 + X1, nets b*), each behind explicit terminations (source resistor at 290 K, load noiseless)."""
    v = corner.vdd
    body = []
    for t in ("a", "b"):
        body += [f"VDD{t} vdd{t} 0 dc {v}",
                 f"X{t}2 in{t} out{t} vdd{t} 0 t0 t1 t2 pd lna_nc",
                 f"VS1{t} s1{t} 0 dc 0 ac 0", f"RS1{t} s1{t} p1{t} {RS} dtemp={R.T0_C - corner.temp_c!r}",
                 f"CB1{t} p1{t} in{t} {S.CBLOCK}", f"CB2{t} p2{t} out{t} {S.CBLOCK}",
                 f"RS2{t} p2{t} s2{t} {RS} noisy=0", f"VS2{t} s2{t} 0 dc 0 ac 0"]
    body += ["XSW inb outb en vddb 0 bypass_sw", "VEN en 0 dc 0"]
    ctl = []
    for t in ("a", "b"):
        for port, src in ((1, f"vs1{t}"), (2, f"vs2{t}")):
            ctl += [f"alter {src} ac = 1"]
            for tag, sweep in (("g", f"dec 20 1e8 {R.SP_STOP!r}"), ("s", "dec 100 1e7 5e10")):
                ctl += [f"ac {sweep}", f"let v1 = v(p1{t})", f"let v2 = v(p2{t})", f"wrdata {t}{port}{tag}.txt v1 v2"]
            ctl += [f"alter {src} ac = 0"]
        ctl += [f"alter vs1{t} ac = 1", f"noise v(p2{t}) vs1{t} dec 20 1e8 {R.SP_STOP!r}", "setplot previous",
                f"wrdata nz{t}.txt onoise_spectrum", f"alter vs1{t} ac = 0"]
    return "\n".join(R.header(corner, LNA / "lna_nc.spice", "switch LNA-mode second route") + [
        f".include {DESIGN / 'bypass_sw.spice'}",
        f"VT0 t0 0 dc {bits['tb0'] * v}", f"VT1 t1 0 dc {bits['tb1'] * v}", f"VT2 t2 0 dc {bits['tb2'] * v}",
        "VPD pd 0 dc 0", *body, ".nodeset v(ina)=0.85 v(inb)=0.85",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op", "let idda = -i(vdda)", "let iddb = -i(vddb)", "wrdata op.txt idda iddb",
        *ctl, 'echo "@@done"', ".endc", ".end", ""])


@pytest.fixture(scope="module")
def bypass(tmp_path_factory):
    require_tools(ngspice=True)
    netlist = (DESIGN / "bypass_sw.spice").read_text()
    pairs = S.device_pairs(netlist)
    exprs = [S.pair_expr(a, b) for a, b in M.node_pairs(pairs)]
    top = max(S.SHORT.p1db_pins)
    out = {}
    for name in BYPASS:
        c = pair(name)
        wd = tmp_path_factory.mktemp(f"swb_{name.replace('@', '_')}")
        levels = (-20.0, -4.0, -1.0, top) if name in ("typ", worst("iip3")) else ()
        mode = name in ("typ", worst("mode_time"))
        log = run_deck(_bypass_deck(c, levels, exprs, mode), wd, "second")
        rd = lambda f: M.read_table(wd / f)  # noqa: E731
        d = {"corner": c, "log": log, "op": rd("op.txt"), "mode": rd("mode.txt") if mode else None,
             "levels": levels, "pairs": pairs}
        for tag in ("g", "f"):
            d[f"f_{tag}"], d[f"s_{tag}"] = R.two_port(
                {"frequency": rd(f"ac1{tag}.txt")["frequency"], "v1": rd(f"ac1{tag}.txt")["v1"], "v2": rd(f"ac1{tag}.txt")["v2"]},
                {"frequency": rd(f"ac2{tag}.txt")["frequency"], "v1": rd(f"ac2{tag}.txt")["v1"], "v2": rd(f"ac2{tag}.txt")["v2"]})
        out[name] = d
    return out


@pytest.fixture(scope="module")
def lnamode(tmp_path_factory):
    require_tools(ngspice=True)
    bits = code_bits(S.LNA_CODE)
    out = {}
    for name in LNAMODE:
        c = pair(name)
        wd = tmp_path_factory.mktemp(f"swl_{name.replace('@', '_')}")
        run_deck(_lnamode_deck(c, bits), wd, "second")
        rd = lambda f: M.read_table(wd / f)  # noqa: E731
        d = {"corner": c, "op": rd("op.txt")}
        for t in ("a", "b"):
            for tag in ("g", "s"):
                d[f"f_{t}{tag}"], d[f"s_{t}{tag}"] = R.two_port(rd(f"{t}1{tag}.txt"), rd(f"{t}2{tag}.txt"))
            h = d[f"s_{t}g"][:, 1, 0] / 2
            d[f"nf_{t}"] = 10 * np.log10(rd(f"nz{t}.txt")["onoise_spectrum"].real ** 2
                                         / (4 * M.K_B * M.T0 * RS * np.abs(h) ** 2))
        out[name] = d
    return out


def _typ_worst(row: str):
    return [("typ", SHEET[row]["typ"]), (SHEET[row]["corner"], SHEET[row]["worst"])]


@pytest.mark.parametrize("row,ij,sign", [("il", (1, 0), -1), ("s11_bypass", (0, 0), 1), ("s22_bypass", (1, 1), 1)])
def test_bypass_s_parameters_by_ac_two_port(bypass, row, ij, sign):
    """IL (= -min |S21| dB), S11, S22 in bypass: the .ac two-port of the switch alone (explicit
    50 ohm source and load, DC-coupled at 0 V, en 1.2 V) on a 20 MHz grid holding the band's
    edges: the band's worst within TOL_GRID (0.1 dB) of the datasheet's typ and worst pair; the
    datasheet's figure nearer the band's worst than its best. IL is a loss: a gain reported
    (sign), a factor of 2 (IL 1.7 dB against 0.84), or the band's best (min IL) fail."""
    kind = SPEC.rows[row].kind
    for name, ds in _typ_worst(row):
        d = bypass[name]
        y = sign * M.db20(d["s_f"][:, ij[0], ij[1]])
        v, f = R.extreme(d["f_f"], y, SPEC.rows[row].band, kind)
        best, _ = R.extreme(d["f_f"], y, SPEC.rows[row].band, "min" if kind == "max" else "max")
        assert abs(ds - v) < TOL_GRID, (row, name, "datasheet", ds, "band extreme", v, f / 1e9)
        assert abs(ds - v) <= abs(ds - best), (row, name, ds, v, best)


def test_bypass_supply_current_op_against_transient_average(bypass):
    """supply_current (vdd and en, bypass): .op against the average over 2 ns (whole periods of a
    -20 dBm 2 GHz tone, after 30 ns) of a transient, 2 % (tens of nA: the average's 5 printed digits);
    the datasheet's typ and worst (fast@85C) against .op within 2 % plus its last printed digit
    (1e-6 mA)."""
    for name, ds in _typ_worst("supply_current"):
        d = bypass[name]
        op_ma = (d["op"]["idd"][0].real + d["op"]["ien"][0].real) * 1e3
        q = R.section(d["log"], "quiet")
        tabs = q.split("Fourier analysis for")[1:]
        assert len(tabs) == 2, q[:500]
        avg_ma = -sum(R.fourier_complex(t)[0].real for t in tabs) * 1e3
        assert avg_ma == pytest.approx(op_ma, rel=0.02, abs=1e-7), (name, op_ma, avg_ma)
        assert ds == pytest.approx(op_ma, rel=0.02, abs=1e-6), (name, ds, op_ma)


def test_bypass_iip3_from_one_tone_polynomial_and_p1db_bound(bypass):
    """iip3 (bypass; the benches take two tones 10 MHz apart at 2 GHz): the complex fundamental
    gain G of one-tone transients at 2 GHz at -20, -4, -1 and +2 dBm (reltol 1e-6), fitted as
    G = g0 + g1 A^2 (A the EMF's peak): A_IIP3^2 = |g0/g1|, within TOL_POLY (1 dB) of the
    datasheet's typ and worst pair. (A DC sweep is not the same
    circuit: at RF the gates follow the channel through RG, at DC they do not; it gives ~19 dBm.)
    p1db_in is reported as the sweep's top (+2 dBm, a lower bound: not reached): the transient
    at +2 dBm moves the gain by less than 1 dB against -20 dBm, and every rated terminal pair of
    the switch is inside its rating there (the ratings row: 0)."""
    for name, ds in _typ_worst("iip3"):
        d = bypass[name]
        amps = np.array([M.amp_for_dbm(lv, RS) for lv in d["levels"]])
        g = np.array([R.fourier_complex(R.section(d["log"], f"t {k}"))[10] for k in range(len(amps))]) / amps
        g1, g0 = np.polyfit(amps ** 2, g, 1)
        iip3 = 10 * np.log10(abs(g0 / g1) / (8 * RS * 1e-3))
        assert abs(ds - iip3) < TOL_POLY, (name, "datasheet", ds, "one-tone polynomial", iip3)
        assert abs(20 * np.log10(abs(g[0]) / abs(g[-1]))) < 1.0, (name, g)
        volts = M.pair_volts(R.section(d["log"], f"tmax 0 {len(amps) - 1}"), d["pairs"], "rt", "+2 dBm")
        assert M.least_margin(d["pairs"], volts)["margin"] > 0
    assert SHEET["p1db_in"]["typ"] == max(S.SHORT.p1db_pins) and SHEET["ratings"]["worst"] == 0


def test_mode_time_from_the_analytic_signal_envelope(bypass):
    """mode_time: after each en edge (rise at 20 ns, fall at 220 ns, the benches' timing) the time until the gain stays
    within 0.5 dB of its final value (mean over 10 ns ending 5 ns before the next edge or 420 ns), from
    the envelope of the analytic signal (scipy.signal.hilbert) of v(rfout) band-passed around its
    1 GHz tone (zero-phase Butterworth, 0.5-1.5 GHz, second order: the en edge's own feedthrough is baseband),
    the worse edge; the benches lock in per period of the same tone. Against the datasheet's typ
    and worst pair: the ratio within 0.55-1.8 (a factor of 2 either way fails). The two detectors
    differ on the falling edge, where the isolated tone is 40 dB down beside the en edge's own
    feedthrough: 7.0 ns here against the datasheet's 11 ns at typ (tests/README.md, findings)."""
    for name, ds_us in _typ_worst("mode_time"):
        d = bypass[name]
        t, v = d["mode"]["time"].real, d["mode"]["v(rfout)"].real
        fs = 1 / (t[1] - t[0])
        b, a = scipy.signal.butter(2, [0.5e9, 1.5e9], btype="bandpass", fs=fs)
        env = np.abs(scipy.signal.hilbert(scipy.signal.filtfilt(b, a, v)))
        g = 20 * np.log10(np.maximum(env, 1e-12))
        times = []
        for e, until in ((20.1e-9, 220e-9), (220.1e-9, 420e-9)):
            # the zero-phase filter spreads the next edge backwards: 5 ns kept clear of it
            m = (t > e) & (t < until - 5e-9)
            final = np.mean(g[(t > until - 15e-9) & (t < until - 5e-9)])
            off = np.nonzero(np.abs(g[m] - final) > 0.5)[0]
            times.append(t[m][off[-1]] - e if len(off) else 0.0)
        assert 0.55 < max(times) / (ds_us * 1e-6) < 1.8, (name, times, ds_us)


def test_lna_mode_deltas_rows_and_mu(lnamode):
    """LNA mode (en low, the LNA at trim code 3 with the switch attached): s21_delta (worst over
    the band of S21 alone - S21 attached) and nf_delta (worst of NF attached - NF alone, hand
    formula with the source resistor at 290 K) on the benches' grid, within TOL_SAME plus the
    datasheet's 2 decimals (0.015 dB) at typ and the worst pair; lna_rows: the LNA rows S21, NF,
    S11, S22 and supply current of the attached LNA against the LNA's spec, 0 failed; stability:
    mu of the attached two-port on 100 per decade to 50 GHz against the datasheet within 0.005
    (3 decimals), and the direct load-plane search at the worst frequency, 3e-3."""
    for row in ("s21_delta", "nf_delta"):
        for name, ds in _typ_worst(row):
            d = lnamode[name]
            f = d["f_ag"]
            if row == "s21_delta":
                y = M.db20(d["s_ag"][:, 1, 0]) - M.db20(d["s_bg"][:, 1, 0])
            else:
                y = d["nf_b"] - d["nf_a"]
            v, _ = R.extreme(f, y, SPEC.rows[row].band, "max")
            assert abs(ds - v) < 0.015, (row, name, ds, v)
    for name in LNAMODE:
        d = lnamode[name]
        f, s = d["f_bg"], d["s_bg"]
        fig = {"s21": R.extreme(f, M.db20(s[:, 1, 0]), LSPEC.rows["s21"].band, "min")[0],
               "nf": R.extreme(f, d["nf_b"], LSPEC.rows["nf"].band, "max")[0],
               "s11": R.extreme(f, M.db20(s[:, 0, 0]), LSPEC.rows["s11"].band, "max")[0],
               "s22": R.extreme(f, M.db20(s[:, 1, 1]), LSPEC.rows["s22"].band, "max")[0],
               "supply_current": d["op"]["iddb"][0].real * 1e3}
        failed = [k for k, x in fig.items() if not LSPEC.check(k, x)[0]]
        assert failed == [] and SHEET["lna_rows"]["typ"] == 0, (name, fig)
    for name, ds in _typ_worst("stability"):
        d = lnamode[name]
        st = M.stability(d["s_bs"])["mu"]
        mu, f_min = R.extreme(d["f_bs"], st, SPEC.rows["stability"].band, "min")
        assert abs(ds - mu) < 0.005, (name, ds, mu, f_min / 1e9)
        k = int(np.argmin(np.abs(d["f_bs"] - f_min)))
        assert R.mu_brute(d["s_bs"][k]) == pytest.approx(st[k], abs=3e-3)
