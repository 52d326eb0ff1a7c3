"""Periodic (LO-driven) noise from transient runs: passive-mixer noise figure without PNOISE.

ngspice has no periodic noise analysis: ``.noise`` is stationary and ``.tran`` is noiseless except
for ``trnoise`` sources. Two methods live here, both generic (no circuit inside):

(a) **Harmonic transfer functions.** Small tones at ``k*f_lo +/- f_if_j`` (one per harmonic and
    sideband, each on its own IF bin ``f_if_j``) are applied at a noise source's position in one
    transient; the exact Fourier integral of ngspice's piecewise-linear output over a coherent
    window gives ``|H_k|`` for every tone at once. The output noise density is
    ``N_out = sum_i S_i * sum_k |H_i,k|^2`` (one-sided densities), with a ``1/k^2`` tail beyond the
    last harmonic measured.
(b) **Transient noise.** ``trnoise`` sources stand for every noise source; the IF output is
    boxcar-averaged onto a uniform grid (exact PWL integral per bin: no aliasing of what lies
    above Nyquist by point sampling), Bartlett-averaged, and normalised by a reference ``trnoise``
    source whose realised level is measured in the same run.

Conventions (project fact sheet ``/work/shared/MIXER-NF-NOTES.md``): source EMF in, IF
differential voltage out; ``G = |H_1,USB|^2``; ``F_SSB = N_out/(G 4 k T0 Rs)``;
``F_DSB = N_out/((G_USB + G_LSB) 4 k T0 Rs)``; T0 = 290 K. Units are SI (Hz, s, V, A, ohm, F)
unless a name says dB.

The analytic known answers (:func:`db50_htf`, :func:`db50_nf`, :func:`iq25_rc_htf`,
:func:`iq25_rc_noise`) are the references the tests and ``designs/mixer_iq/nf-method.md`` use.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Sequence

import numpy as np
from scipy.special import polygamma

from .measure import K_B, T0

# ---------------------------------------------------------------------------------- tone plan


@dataclass(frozen=True)
class Tone:
    """One small test tone of a harmonic-transfer run.

    Attributes:
        source: name of the noise-source position it stands for (e.g. ``"rs"``, ``"rl_ip"``).
        k: LO harmonic index, >= 0.
        sideband: +1 for ``k f_lo + f_if``, -1 for ``k f_lo - f_if``, 0 for k = 0 (tone at f_if).
        f_if: IF output bin of this tone, Hz.
        f_in: tone frequency, Hz.
        amp: peak amplitude, V (voltage source) or A (current source).
        phase_deg: phase of the SIN source, degrees.
    """

    source: str
    k: int
    sideband: int
    f_if: float
    f_in: float
    amp: float
    phase_deg: float


@dataclass(frozen=True)
class TonePlan:
    """Tones and the coherent window of one transient.

    Attributes:
        f_lo: LO frequency, Hz (a multiple of ``1/t_window``).
        f_if: nominal IF, Hz.
        t_window: Fourier window length, s; every tone and the LO sit on multiples of 1/t_window.
        t_settle: transient time before the window, s.
        tones: the tones.
    """

    f_lo: float
    f_if: float
    t_window: float
    t_settle: float
    tones: tuple[Tone, ...] = field(default_factory=tuple)

    @property
    def t_stop(self) -> float:
        """End of the transient (s): settle + window."""
        return self.t_settle + self.t_window

    def of(self, source: str) -> list[Tone]:
        """Tones standing for one noise source."""
        return [t for t in self.tones if t.source == source]

    def validate(self) -> "TonePlan":
        """Raise ValueError naming the field and value if the plan is not coherent or ambiguous."""
        check_coherent("f_lo", self.f_lo, self.t_window)
        if not self.t_settle >= 0:
            raise ValueError(f"t_settle={self.t_settle!r}: must be >= 0 s")
        seen: dict[float, Tone] = {}
        for t in self.tones:
            check_coherent(f"tone {t.source} k={t.k} sb={t.sideband:+d} f_in", t.f_in, self.t_window)
            if not 0 < t.f_if < self.f_lo / 2:
                raise ValueError(f"tone {t.source} k={t.k}: f_if={t.f_if!r} Hz outside (0, f_lo/2)")
            expect = t.k * self.f_lo + t.sideband * t.f_if if t.k else t.f_if
            if abs(t.f_in - expect) > 1e-6 * self.f_lo:
                raise ValueError(f"tone {t.source} k={t.k}: f_in={t.f_in!r} Hz is not k*f_lo + sideband*f_if")
            key = round(t.f_if * self.t_window)
            if key in seen:
                raise ValueError(f"tone {t.source} k={t.k}: f_if={t.f_if!r} Hz shares its IF bin with "
                                 f"tone {seen[key].source} k={seen[key].k}")
            seen[key] = t
        return self


def check_coherent(name: str, f: float, t_window: float, tol_cycles: float = 1e-6) -> int:
    """Number of whole cycles of *f* in *t_window*; ValueError naming *name* if not whole."""
    if not (t_window > 0 and math.isfinite(t_window)):
        raise ValueError(f"t_window={t_window!r}: must be a positive time in s")
    cycles = f * t_window
    n = round(cycles)
    if abs(cycles - n) > tol_cycles or f < 0:
        raise ValueError(f"{name}={f!r} Hz is not a multiple of 1/t_window = {1 / t_window!r} Hz "
                         f"({cycles!r} cycles in the window): the Fourier bins would leak")
    return n


def harmonic_list(k_max: int, first: tuple[int, int] = (1, +1)) -> list[tuple[int, int]]:
    """(k, sideband) pairs for k = 0..k_max, both sidebands, with *first* moved to the front."""
    if k_max < 1:
        raise ValueError(f"k_max={k_max!r}: at least the fundamental (1) is needed")
    hs = [(0, 0)] + [(k, s) for k in range(1, k_max + 1) for s in (+1, -1)]
    if first not in hs:
        raise ValueError(f"first={first!r} is not among the (k, sideband) pairs up to k_max={k_max}")
    hs.remove(first)
    return [first] + hs


def tone_plan(f_lo: float, f_if: float, t_window: float, t_settle: float,
              sources: dict[str, float], k_max: int = 15, first: tuple[int, int] = (1, +1),
              seed: int = 1) -> TonePlan:
    """Coherent tone plan: for each source, one tone per (k, sideband), k = 0..k_max.

    IF bins are handed out from ``f_if`` outwards (f_if, f_if+df, f_if-df, f_if+2df, ...; df =
    1/t_window, positive bins only), in the order of :func:`harmonic_list`: the *first* tone of the
    first source sits exactly on ``f_if``. Phases are pseudo-random (seeded) to keep the crest
    factor low. Args: ``sources`` maps source name -> peak amplitude (V or A).
    """
    check_coherent("f_if", f_if, t_window)
    check_coherent("f_lo", f_lo, t_window)
    df = 1.0 / t_window
    rng = np.random.default_rng(seed)
    offsets = (m * sgn for m in range(0, 10 ** 6) for sgn in ((1,) if m == 0 else (1, -1)))
    tones = []
    for src, amp in sources.items():
        for k, sb in harmonic_list(k_max, first):
            while True:
                fi = f_if + next(offsets) * df
                if 0 < fi < f_lo / 2:
                    break
            fin = k * f_lo + sb * fi if k else fi
            tones.append(Tone(src, k, sb, fi, fin, amp, float(rng.uniform(0, 360))))
    return TonePlan(f_lo, f_if, t_window, t_settle, tuple(tones)).validate()


# --------------------------------------------------------------- exact integrals of a PWL trace


def _window(t: np.ndarray, x: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """The PWL trace restricted to [t0, t1] with interpolated end points.

    Zero-length segments (duplicate timepoints, a jump) are kept: every formula below gives them
    their exact (zero-width) share, so no division by a zero step happens.
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 2:
        raise ValueError(f"t and x must be 1-D of equal length >= 2 (got {t.shape} and {x.shape})")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must be non-decreasing (an ngspice raw file out of order?)")
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise ValueError(f"window [t0={t0!r}, t1={t1!r}] s is not inside the trace [{t[0]!r}, {t[-1]!r}] s")
    t1 = min(t1, t[-1])
    i0 = np.searchsorted(t, t0, side="right")
    i1 = np.searchsorted(t, t1, side="left")
    tt = np.concatenate(([t0], t[i0:i1], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[i0:i1], [np.interp(t1, t, x)]))
    return tt, xx


def pwl_fourier(t: np.ndarray, x: np.ndarray, freqs: Sequence[float], t0: float,
                t1: float) -> np.ndarray:
    """One-sided complex amplitudes of a piecewise-linear trace at *freqs* (Hz) over [t0, t1].

    ``A(f) = (2/Tw) * integral_{t0}^{t1} x(t) exp(-j 2 pi f t) dt`` (A(0) is the mean), computed
    exactly for the linear interpolation ngspice's output stands for. Integration by parts gives
    ``(x0 e0 - x1 e1 + sum_seg dx_seg e^{-jw ta} g(w dt_seg)) / (j w)`` with
    ``g(theta) = e^{-j theta/2} sinc(theta/2)``: stable for tiny steps, and a jump (zero-length
    segment) contributes exactly. On a coherent window, a tone at f gives ``|A| = amplitude``.
    """
    tt, xx = _window(t, x, t0, t1)
    tw = tt[-1] - tt[0]
    out = np.empty(len(freqs), complex)
    for j, f in enumerate(freqs):
        if f == 0:
            out[j] = np.sum(np.diff(tt) * (xx[1:] + xx[:-1])) / 2 / tw
            continue
        w = 2 * np.pi * f
        s = 0j
        for a in range(0, len(tt) - 1, _CHUNK):  # chunks keep the temporaries small
            b = min(a + _CHUNK, len(tt) - 1)
            th = w * (tt[a + 1:b + 1] - tt[a:b])
            g = np.exp(-0.5j * th) * np.sinc(th / (2 * np.pi))
            s += np.sum((xx[a + 1:b + 1] - xx[a:b]) * np.exp(-1j * w * tt[a:b]) * g)
        integral = (xx[0] * np.exp(-1j * w * tt[0]) - xx[-1] * np.exp(-1j * w * tt[-1]) + s) / (1j * w)
        out[j] = 2 * integral / tw
    return out


#: segments per vectorised block in :func:`pwl_fourier`
_CHUNK = 1 << 20


def pwl_mean_square(t: np.ndarray, x: np.ndarray, t0: float, t1: float) -> float:
    """Exact time average of x^2 over [t0, t1] for the PWL trace (V^2 or A^2)."""
    tt, xx = _window(t, x, t0, t1)
    dt = np.diff(tt)
    return float(np.sum(dt * (xx[1:] ** 2 + xx[1:] * xx[:-1] + xx[:-1] ** 2)) / 3 / (tt[-1] - tt[0]))


def boxcar_resample(t: np.ndarray, x: np.ndarray, t0: float, dt: float, n: int) -> np.ndarray:
    """Exact mean of the PWL trace over each bin [t0 + i dt, t0 + (i+1) dt), i < n.

    A boxcar average is an anti-alias filter (|sinc(f dt)|, zeros at multiples of 1/dt); point
    sampling ngspice's irregular timepoints instead folds everything above Nyquist into the band.
    """
    tt, xx = _window(t, x, t0, t0 + n * dt)
    seg = np.diff(tt)
    cum = np.concatenate(([0.0], np.cumsum(seg * (xx[1:] + xx[:-1]) / 2)))
    edges = t0 + dt * np.arange(n + 1)
    i = np.clip(np.searchsorted(tt, edges, side="right") - 1, 0, len(tt) - 2)
    d = edges - tt[i]
    slope = np.where(seg[i] > 0, (xx[i + 1] - xx[i]) / np.where(seg[i] > 0, seg[i], 1.0), 0.0)
    c = cum[i] + xx[i] * d + slope * d * d / 2
    return np.diff(c) / dt


# -------------------------------------------------------------------- method (a): HTF and sums


@dataclass(frozen=True)
class Harmonics:
    """Measured |H| of one noise source: arrays over its tones (k, sideband, f_if, |H|)."""

    source: str
    k: np.ndarray
    sideband: np.ndarray
    f_if: np.ndarray
    h: np.ndarray  # |output amplitude / tone amplitude| (V/V or V/A)

    def at(self, k: int, sideband: int) -> float:
        m = (self.k == k) & (self.sideband == sideband)
        if not m.any():
            raise KeyError(f"{self.source}: no tone at k={k} sideband={sideband:+d}")
        return float(self.h[m][0])


def harmonic_transfer(plan: TonePlan, t: np.ndarray, out: np.ndarray, source: str) -> Harmonics:
    """|H_k,+/-| of *source* from one transient: output Fourier bin at each tone's IF / amplitude."""
    tones = plan.of(source)
    if not tones:
        raise ValueError(f"source={source!r}: no tone of that source in the plan "
                         f"(sources: {sorted({t.source for t in plan.tones})})")
    amp = pwl_fourier(t, out, [tn.f_if for tn in tones], plan.t_settle, plan.t_stop)
    return Harmonics(source, np.array([tn.k for tn in tones]), np.array([tn.sideband for tn in tones]),
                     np.array([tn.f_if for tn in tones]), np.abs(amp) / np.array([tn.amp for tn in tones]))


def tail_sum_inv_k2(k_after: int, period: int, residue: int) -> float:
    """sum of 1/k^2 over k > k_after with k = residue (mod period), via the trigamma function."""
    k1 = k_after + 1 + ((residue - (k_after + 1)) % period)
    return float(polygamma(1, k1 / period)) / period ** 2


def fold_sum(k: np.ndarray, h2: np.ndarray, period: int = 2) -> float:
    """Noise-folding sum ``sum_k |H_k|^2`` over every (k, sideband) given, plus a 1/k^2 tail.

    The tail beyond k_max is fitted per residue class of k mod *period* (default 2: odd and even
    harmonics apart, since a balanced mixer has one class near zero): ``C_r = k_r^2 * sum of
    |H|^2 at the last measured k_r of the class (both sidebands)``, tail ``C_r * sum_{k > k_max,
    k = r mod period} 1/k^2``.
    """
    k = np.asarray(k)
    h2 = np.asarray(h2, float)
    total = float(np.sum(h2))
    kmax = int(k.max())
    for r in range(period):
        ks = [kk for kk in np.unique(k) if kk > 0 and kk % period == r]
        if not ks:
            continue
        kl = max(ks)
        c = kl ** 2 * float(np.sum(h2[k == kl]))
        total += c * tail_sum_inv_k2(kmax, period, r)
    return total


@dataclass(frozen=True)
class NoiseFigure:
    """Output noise and NF of a mixer at one IF (densities one-sided, V^2/Hz)."""

    n_out: float
    shares: dict[str, float]  # fraction of n_out per noise source
    g_usb: float              # |H_1,USB|^2 of the signal source
    g_lsb: float
    rs: float

    @property
    def f_ssb(self) -> float:
        return self.n_out / (self.g_usb * 4 * K_B * T0 * self.rs)

    @property
    def f_dsb(self) -> float:
        return self.n_out / ((self.g_usb + self.g_lsb) * 4 * K_B * T0 * self.rs)

    @property
    def nf_ssb_db(self) -> float:
        return 10 * math.log10(self.f_ssb)

    @property
    def nf_dsb_db(self) -> float:
        return 10 * math.log10(self.f_dsb)

    @property
    def gain_db(self) -> float:
        return 10 * math.log10(self.g_usb)


def noise_figure(harmonics: dict[str, Harmonics], densities: dict[str, float], signal: str,
                 rs: float, weights: dict[str, float] | None = None, period: int = 2) -> NoiseFigure:
    """F_SSB / F_DSB from measured HTFs: ``N_out = sum_i w_i S_i fold_sum(|H_i|^2)``.

    Args:
        harmonics: measured HTFs per source name.
        densities: one-sided density S_i per source (V^2/Hz or A^2/Hz), e.g. 4 k T0 R.
        signal: the source whose tones sit at the source EMF (its k=1 tones give G_USB, G_LSB).
        rs: source resistance, ohm.
        weights: how many identical sources one measured set stands for (symmetry), default 1.
    """
    weights = weights or {}
    missing = set(densities) - set(harmonics)
    if missing:
        raise ValueError(f"densities given for sources without measured harmonics: {sorted(missing)}")
    parts = {s: weights.get(s, 1.0) * densities[s] * fold_sum(harmonics[s].k, harmonics[s].h ** 2, period)
             for s in densities}
    n_out = sum(parts.values())
    hs = harmonics[signal]
    return NoiseFigure(n_out, {s: v / n_out for s, v in parts.items()}, hs.at(1, +1) ** 2,
                       hs.at(1, -1) ** 2, rs)


# ----------------------------------------------------------------- method (b): trnoise spectra


def trnoise_amplitude(density: float, nt: float) -> float:
    """rms of the Gaussian samples, drawn every NT, that give a one-sided white *density*
    (V^2/Hz or A^2/Hz) at low frequency: ``sqrt(density / (2 NT))``.

    The same value serves ``trnoise(NA NT)`` (samples interpolated linearly: density
    ``2 NA^2 NT sinc^4(f NT)``) and ``trrandom(2 NT 0 NA 0)`` (each sample held for NT: density
    ``2 NA^2 NT sinc^2(f NT)``, within 0.1 % of flat below f = 0.03/NT). Method (b) uses the
    latter: ngspice's ``setseed`` seeds it, where trnoise cannot be seeded in ngspice 45.
    """
    if not (density > 0 and nt > 0):
        raise ValueError(f"density={density!r}, nt={nt!r}: both must be > 0")
    return math.sqrt(density / (2 * nt))


@dataclass(frozen=True)
class Spectrum:
    """Bartlett-averaged one-sided PSD (units^2/Hz) of a boxcar-resampled trace."""

    f: np.ndarray
    psd: np.ndarray
    segments: int
    dt: float


def averaged_psd(t: np.ndarray, x: np.ndarray, t0: float, t1: float, dt: float,
                 seg_len: float) -> Spectrum:
    """Boxcar-average the PWL trace on a grid of *dt*, cut it into segments of *seg_len* s and
    average their periodograms (rectangular window, mean of each segment removed).

    The boxcar's |sinc(f dt)|^2 is not divided out: for a density flat far past Nyquist the
    boxcar-sampled sequence is exactly white at the true density (sum_m sinc^2(x + m) = 1), and
    for a band-limited one the droop is (pi f dt)^2/3 (< 0.1 % below 50 MHz at dt = 50 ps).
    """
    n_seg = int(math.floor((t1 - t0) / seg_len + 1e-9))
    per = int(round(seg_len / dt))
    if n_seg < 1 or abs(per * dt - seg_len) > 1e-9 * seg_len:
        raise ValueError(f"seg_len={seg_len!r} s must be a whole number of dt={dt!r} s and fit in "
                         f"the record [{t0!r}, {t1!r}] s")
    y = boxcar_resample(t, x, t0, dt, n_seg * per).reshape(n_seg, per)
    y = y - y.mean(axis=1, keepdims=True)
    spec = np.mean(np.abs(np.fft.rfft(y, axis=1)) ** 2, axis=0) * 2 * dt / per
    f = np.fft.rfftfreq(per, dt)
    return Spectrum(f, spec, n_seg, dt)


def band_mean(spec: Spectrum, f_lo: float, f_hi: float,
              exclude: Sequence[float] = ()) -> tuple[float, float, int]:
    """Mean PSD over bins in [f_lo, f_hi] (bins nearest to *exclude* dropped).

    Returns (mean, relative 1-sigma scatter of that mean, number of averaged periodogram values);
    each periodogram value of Gaussian noise is exponential (std = mean), so the scatter is
    ``1/sqrt(bins * segments)``.
    """
    m = (spec.f >= f_lo) & (spec.f <= f_hi)
    df = spec.f[1] - spec.f[0]
    for fx in exclude:
        j = int(np.argmin(np.abs(spec.f - fx)))
        if abs(spec.f[j] - fx) <= df / 2:
            m[j] = False
    n = int(m.sum()) * spec.segments
    if n == 0:
        raise ValueError(f"no spectrum bin inside [{f_lo!r}, {f_hi!r}] Hz")
    return float(np.mean(spec.psd[m])), 1 / math.sqrt(n), n


def reference_level(t: np.ndarray, x: np.ndarray, na: float, t0: float, t1: float, nt: float) -> float:
    """Realised/nominal power of a reference ``trrandom(2 NT 0 NA 0)`` source (1.0 = as asked).

    The mean square of the held values (read mid-hold, where the trace is flat: the solver's
    first step after each NT breakpoint ramps to the new value) over ``NA^2``; the ratio divides
    every noise density of the same run (what a common drift of the realised variance would
    cost is divided out; the fact sheet saw one with trnoise).
    """
    if not (na > 0 and nt > 0 and t1 - t0 >= nt):
        raise ValueError(f"na={na!r}, nt={nt!r}, window [{t0!r}, {t1!r}]: need na, nt > 0 and a window of >= 1 NT")
    k = np.arange(math.ceil(t0 / nt - 1e-9), math.floor(t1 / nt + 1e-9))
    held = np.interp((k + 0.5) * nt, t, x)
    return float(np.mean(held ** 2) / na ** 2)


# ------------------------------------------------------------------------ known answers


def db50_htf(k: int, rs: float, rl: float, ron: float = 0.0) -> float:
    """|H_k| of an ideal 50 % double-balanced voltage-mode switching mixer (EMF -> differential
    IF across RL): ``(2/(pi k)) * RL/(Rs + 2 Ron + RL)`` for odd k, 0 for even k."""
    return 0.0 if k % 2 == 0 else 2 / (math.pi * k) * rl / (rs + 2 * ron + rl)


def db50_f_ssb(rs: float, rl: float, ron: float = 0.0, switch_noise: bool = True) -> float:
    """F_SSB (linear) of that mixer. The loop Rs - switches - RL is closed at every instant, so
    with Rs' = Rs + 2 Ron the loop current is m(t) (e_s + e_Rs + e_Ron)/(Rs' + RL) + e_RL/(Rs' + RL):
    the source (and switch) noise is folded like the signal, with sum_k |c_k|^2 = mean(m^2) = 1
    (Parseval), and RL's noise is not translated. With G = (2/pi)^2 (RL/(Rs'+RL))^2:
    ``F = (pi^2/4) ((Rs + 2 Ron s) RL + Rs'^2) / (Rs RL)``, s = 1 with switch noise (the fact
    sheet's ``(pi^2/4) Rs'(Rs'+RL)/(Rs RL)``), 0 for noiseless ideal switches. DSB is half of it
    (G_LSB = G_USB)."""
    r = rs + 2 * ron
    return math.pi ** 2 / 4 * ((rs + 2 * ron * switch_noise) * rl + r * r) / (rs * rl)


def switched_rc_htf(n: np.ndarray, f_if: float, f_lo: float, duty: float, a_on: float,
                    b_on: float, a_off: float, b_off: float) -> np.ndarray:
    """Exact harmonic transfer of a first-order periodically switched node.

    ``dv/dt = -a(t) v + b(t) u(t)``, a, b = (a_on, b_on) for t mod T in [0, duty T) and
    (a_off, b_off) after; input ``u = exp(j (n w_lo + w_if) t)``. Returns the complex IF
    coefficient ``(1/T) int_0^T v(t) e^{-j w_if t} dt`` of the periodic steady state, for each n.
    (Write v = e^{st} y with y periodic; each phase is a linear ODE with a closed-form solution;
    periodicity fixes y(0); the Fourier integral of each exponential piece is closed-form.)
    """
    n = np.asarray(n, float)
    period = 1.0 / f_lo
    w0, w = 2 * np.pi * f_lo, 2 * np.pi * f_if
    s = 1j * (n * w0 + w)
    l1, l2 = duty * period, (1 - duty) * period

    def phi(lam, length):  # int_0^L e^{lam t} dt
        lam = np.asarray(lam, complex) * np.ones_like(n)
        small = np.abs(lam * length) < 1e-9
        out = np.empty_like(lam)
        out[~small] = np.expm1(lam[~small] * length) / lam[~small]
        out[small] = length * (1 + lam[small] * length / 2)
        return out

    e1, e2 = np.exp(-(a_on + s) * l1), np.exp(-(a_off + s) * l2)
    y1inf, y2inf = b_on / (a_on + s), b_off / (a_off + s)
    y0 = (y2inf * (1 - e2) + e2 * y1inf * (1 - e1)) / (1 - e1 * e2)
    y1 = y1inf + (y0 - y1inf) * e1
    i1 = y1inf * phi(1j * n * w0, l1) + (y0 - y1inf) * phi(-(a_on + 1j * w), l1)
    i2 = np.exp(1j * n * w0 * l1) * (y2inf * phi(1j * n * w0, l2) + (y1 - y2inf) * phi(-(a_off + 1j * w), l2))
    return (i1 + i2) / period


@dataclass(frozen=True)
class IQ25Answer:
    """Exact ideal 25 % I/Q passive mixer (I output), from :func:`iq25_rc_noise`."""

    h_src: dict[int, complex]   # n -> differential-I HTF of the source EMF (input at n f_lo + f_if)
    h_load: dict[int, complex]  # n -> HTF of a current into one I-side load node
    nf: NoiseFigure


def iq25_rc_noise(f_lo: float, f_if: float, rs: float, rl: float, cl: float, ron: float = 0.0,
                  duty: float = 0.25, n_max: int = 20_000) -> IQ25Answer:
    """Known answer: 4-phase passive mixer, ideal switches, each IF node RL || CL to ground.

    Circuit: source EMF + Rs (+ Ron of the switch that is on, noiseless) -> RF node -> four
    switches, phase p on during [p T/4, p T/4 + duty T); I = v(phase 0) - v(phase 2). With
    duty <= 1/4 at most one switch is on, so each IF node is a first-order switched node of its own
    (:func:`switched_rc_htf`; the DC block between source and RF node is taken as a short: the
    limit of a large block, whose finite value couples the paths slightly at the IF; see
    designs/mixer_iq/nf-method.md). Phase p
    sees the input shifted by p T/4, so for the differential I output the source HTF is
    ``(1 - e^{j n pi}) H_n`` (0 for even n, 2 H_n for odd n); a load's current noise reaches
    I through its own node only (all n). Noise: 4kT0 Rs on the EMF, 4kT0/RL into each of the two
    I-side nodes; sums over |n| <= n_max plus a 1/n^2 tail.
    """
    r = rs + ron
    n = np.arange(-n_max, n_max + 1)
    a_on = 1 / (r * cl) + 1 / (rl * cl)
    hu = switched_rc_htf(n, f_if, f_lo, duty, a_on, 1 / (r * cl), 1 / (rl * cl), 0.0)
    hi = switched_rc_htf(n, f_if, f_lo, duty, a_on, 1 / cl, 1 / (rl * cl), 1 / cl)
    hsrc = np.where(n % 2 != 0, 2 * hu, 0)

    def folded(h: np.ndarray) -> float:
        kk = np.abs(n)
        return fold_sum(kk, np.abs(h) ** 2, period=2)

    s_rs, s_rl = 4 * K_B * T0 * rs, 4 * K_B * T0 / rl
    parts = {"rs": s_rs * folded(hsrc), "rl": 2 * s_rl * folded(hi)}
    n_out = sum(parts.values())
    pick = lambda h: {int(m): complex(h[n_max + m]) for m in range(-16, 17)}  # noqa: E731
    nf = NoiseFigure(n_out, {s: v / n_out for s, v in parts.items()}, abs(hsrc[n_max + 1]) ** 2,
                     abs(hsrc[n_max - 1]) ** 2, rs)
    return IQ25Answer(pick(hsrc), pick(hi), nf)
