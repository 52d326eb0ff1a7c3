"""Turn what ngspice wrote into measured figures (SI units in, dB/dBm/mA out where named)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

K_B = 1.380649e-23  #: Boltzmann constant, J/K
T0 = 290.0          #: noise-figure reference temperature, K (IEEE), not ngspice's 27 C

#: npn13G2 limits (KIT-NOTES / model card): pair voltage invariant and model validity box
V_PAIR_MAX = 1.5
VBE_BOX = (0.65, 0.96)
VCE_BOX = (0.4, 2.0)
IC_MAX_PER_NX = 3e-3
IC_OFF = 1e-6  #: below this a device is a switched-off trim leg; its box is not checked


def read_table(path: Path) -> dict[str, np.ndarray]:
    """Read a ``wrdata`` file written with ``wr_vecnames`` and ``wr_singlescale``.

    Complex vectors appear as two columns of the same name (real, imaginary); they are merged.
    """
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    out: dict[str, np.ndarray] = {}
    j = 0
    while j < len(names):
        if j + 1 < len(names) and names[j + 1] == names[j]:
            out[names[j]] = data[:, j] + 1j * data[:, j + 1]
            j += 2
        else:
            out[names[j]] = data[:, j]
            j += 1
    return out


@dataclass
class SmallSignal:
    """Small-signal results of one candidate at one corner (arrays over ``freq`` in Hz)."""

    freq: np.ndarray
    s: np.ndarray          # (n, 2, 2) complex
    nf_db: np.ndarray      # .noise NF against 4 k T0 RS
    nf_sp_db: np.ndarray   # ngspice .sp NF (its own temperature)
    gain_v: np.ndarray     # |v(out)/v(source EMF)|
    inoise: np.ndarray     # input-referred DUT noise, V/sqrt(Hz), referred to the source EMF
    tvdd: np.ndarray       # complex VDD -> output transfer (eq. (5) of 'Noise figure of a 900 MHz UHF RFID LNA under power/ground noise', section 4)
    idd_ma: float
    op: dict[str, float]
    stab_freq: np.ndarray | None = None  # Hz, the 10 MHz - 50 GHz stability sweep
    stab_s: np.ndarray | None = None     # (m, 2, 2) complex
    ratings: list | None = None          # DC rated-pair entries (benches.ratings) at the op


def stability(s: np.ndarray) -> dict[str, np.ndarray]:
    """Rollett K, |Delta| and Edwards-Sinsky mu of 2-port S-parameters (n, 2, 2). mu is the
    distance from the Smith chart's centre to the nearest load reflection that makes |Gamma_in| >= 1
    (tests/test_stabnote.py finds it by brute force over the load plane).

    mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|); mu > 1 alone is necessary and
    sufficient for unconditional stability (K > 1 needs |Delta| < 1 beside it).
    """
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))
    return {"k": k, "delta": np.abs(delta), "mu": mu}


def nf_from_inoise(inoise: np.ndarray, rs: float, t0: float = T0) -> np.ndarray:
    """NF in dB from the DUT's input-referred noise voltage (V/sqrt(Hz)) with noiseless ports.

    F = 1 + v_n^2 / (4 k T0 RS): the port sources of ngspice are noiseless, so ``inoise`` holds
    only the amplifier's own noise, referred to the source EMF.
    """
    return 10 * np.log10(1 + np.abs(inoise) ** 2 / (4 * K_B * t0 * rs))


def small_signal(run, i: int, rs: float) -> SmallSignal:
    sp = read_table(run.file(i, "sp"))
    nz = read_table(run.file(i, "nz"))
    ps = read_table(run.file(i, "ps"))
    op = {k: float(v[0].real) for k, v in read_table(run.file(i, "op")).items()}
    s = np.empty((len(sp["frequency"]), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = sp["s11"], sp["s21"], sp["s12"], sp["s22"]
    inoise = nz["inoise_spectrum"].real
    st = read_table(run.file(i, "st"))
    ss = np.empty((len(st["frequency"]), 2, 2), complex)
    ss[:, 0, 0], ss[:, 1, 0], ss[:, 0, 1], ss[:, 1, 1] = st["s11"], st["s21"], st["s12"], st["s22"]
    return SmallSignal(
        freq=sp["frequency"].real, s=s, nf_db=nf_from_inoise(inoise, rs),
        nf_sp_db=sp["nfsp"].real, gain_v=nz["onoise_spectrum"].real / inoise, inoise=inoise,
        tvdd=ps["tvdd"], idd_ma=op["idd"] * 1e3, op=op, stab_freq=st["frequency"].real, stab_s=ss)


def band(freq: np.ndarray, y: np.ndarray, lo_ghz: float, hi_ghz: float) -> np.ndarray:
    """Values of *y* at frequencies inside [lo, hi] GHz (ends included with 0.1 % slack)."""
    m = (freq >= lo_ghz * 1e9 * 0.999) & (freq <= hi_ghz * 1e9 * 1.001)
    if not m.any():
        raise ValueError(f"no simulated frequency inside {lo_ghz}-{hi_ghz} GHz")
    return y[m]


def db20(x: np.ndarray) -> np.ndarray:
    return 20 * np.log10(np.abs(x))


def supply_aware_nf(ss: SmallSignal, rs: float, v_tone: float, rbw_hz: float) -> np.ndarray:
    """Supply-aware NF ("Noise figure of a 900 MHz UHF RFID LNA under power/ground noise", section 4, eq. (7)) in dB, as a curve: the tone assumed at each f.

    The output noise power gains |T_vdd(f)|^2 * (v_tone^2/2)/RBW beside the circuit's own noise;
    both are compared with the source's 4 k T0 RS amplified by the same gain.
    """
    n_src = 4 * K_B * T0 * rs
    n_dut = np.abs(ss.inoise) ** 2
    n_sup = np.abs(ss.tvdd) ** 2 * (v_tone ** 2 / 2) / rbw_hz / ss.gain_v ** 2
    return 10 * np.log10(1 + (n_dut + n_sup) / n_src)


# ---------------------------------------------------------------- large signal (fourier)
_FROW = re.compile(r"^\s*(\d+)\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s+([-+\d.eE]+)")


def fourier_bins(text: str) -> dict[int, tuple[float, float]]:
    """Parse an ngspice ``fourier`` table: harmonic index -> (frequency Hz, magnitude V)."""
    bins = {}
    started = False
    for ln in text.splitlines():
        if ln.strip().lower().startswith("harmonic"):
            started = True
            continue
        if started:
            m = _FROW.match(ln)
            if m:
                bins[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    if not bins:
        raise ValueError("no fourier table in ngspice output")
    return bins


def dbm(v_peak: float, r: float) -> float:
    """Power in dBm of a sine of peak amplitude *v_peak* (V) into *r* ohm."""
    return 10 * np.log10(max(v_peak, 1e-30) ** 2 / (2 * r) / 1e-3)


def amp_for_dbm(p_dbm: float, rs: float) -> float:
    """EMF peak amplitude (V) of a source of resistance *rs* with available power *p_dbm*."""
    return float(np.sqrt(8 * rs * 1e-3 * 10 ** (p_dbm / 10)))


def iip3(bins: dict, fgrid: float, f1: float, f2: float, pin_dbm: float, rl: float) -> dict:
    """IIP3 (dBm) from coherent bins: IIP3 = Pin + (P_fund - P_IM3)/2, tones and products averaged."""
    def p(f):
        return dbm(bins[int(round(f / fgrid))][1], rl)
    pf = (p(f1) + p(f2)) / 2
    pim = (p(2 * f1 - f2) + p(2 * f2 - f1)) / 2
    return {"iip3_dbm": pin_dbm + (pf - pim) / 2, "pout_dbm": pf, "pim3_dbm": pim,
            "gain_db": pf - pin_dbm}


def p1db(pins: list[float], pouts: list[float]) -> dict:
    """Input 1 dB compression (dBm) by interpolating gain(Pin) against its small-signal value."""
    pins_a, g = np.asarray(pins), np.asarray(pouts) - np.asarray(pins)
    g0 = g[0]
    drop = g0 - g
    k = np.nonzero(drop >= 1.0)[0]
    if len(k) == 0:
        # no 1 dB drop inside the sweep: P1dB lies above the last input power; report that lower
        # bound (a min-type limit is met only if the bound itself meets it)
        return {"p1db_dbm": float(pins_a[-1]), "gain0_db": float(g0), "reached": False}
    k = k[0]
    x = np.interp(1.0, [drop[k - 1], drop[k]], [pins_a[k - 1], pins_a[k]]) if k > 0 else pins_a[0]
    return {"p1db_dbm": float(x), "gain0_db": float(g0), "reached": True}


_PRINT = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)", re.M)


def printed(text: str) -> dict[str, float]:
    """``name = value`` lines printed by ngspice."""
    return {m.group(1): float(m.group(2)) for m in _PRINT.finditer(text)}


def op_violations(op: dict[str, float], hbts: list[dict], pairs: bool = True) -> list[str]:
    """DC checks of every npn13G2: the model validity box and, with *pairs*, each terminal pair
    (B-E, B-C, C-E and B, C, E to the substrate) <= 1.5 V.

    ``arquel check`` passes ``pairs=False``: it holds every rated pair of every device, DC and
    transient, in its ratings row (:func:`rating_violations`); the optimiser's screen keeps both.
    """
    bad = []
    for q in hbts:
        t = q["tag"]
        ic = op[f"ic_{t}"]
        for pair in ("vbe", "vbc", "vce", "vcs", "vbs", "ves") if pairs else ():
            if abs(op[f"{pair}_{t}"]) > V_PAIR_MAX:
                bad.append(f"{q['name']}: |{pair}| = {abs(op[f'{pair}_{t}']):.3f} V > {V_PAIR_MAX} V")
        if ic < IC_OFF:
            continue
        nx = float(q["nx"])  # callers resolve {nx1/4} (netlist.resolve_param): no silent Nx = 1
        if not VBE_BOX[0] <= op[f"vbe_{t}"] <= VBE_BOX[1]:
            bad.append(f"{q['name']}: Vbe = {op[f'vbe_{t}']:.3f} V outside model box {VBE_BOX}")
        if not VCE_BOX[0] <= op[f"vce_{t}"] <= VCE_BOX[1]:
            bad.append(f"{q['name']}: Vce = {op[f'vce_{t}']:.3f} V outside model box {VCE_BOX}")
        if ic > IC_MAX_PER_NX * nx:
            bad.append(f"{q['name']}: Ic = {ic*1e3:.2f} mA > 3 mA x Nx")
    return bad


# ---------------------------------------------------------------- binary raw files (transient)
def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice binary raw file of one real plot (``set filetype=binary`` + ``write``).

    Returns lower-case vector name -> array (``time`` included). Raises ValueError on a complex
    plot or a file cut short (an aborted run).
    """
    with open(path, "rb") as fh:
        head = fh.read(1 << 16)
    i = head.find(b"Binary:\n")
    if i < 0:
        raise ValueError(f"{path}: not an ngspice binary raw file (or a header over 64 kB)")
    hdr = head[:i].decode(errors="replace")
    if re.search(r"^Flags:.*complex", hdr, re.M | re.I):
        raise ValueError(f"{path}: complex plot; only real (transient) plots are read")
    nv = int(re.search(r"No\. Variables:\s*(\d+)", hdr).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", hdr).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", hdr.split("Variables:")[-1], re.M)[:nv]
    have = (Path(path).stat().st_size - (i + 8)) // 8
    if have < nv * npts:
        raise ValueError(f"{path}: holds {have // nv} of {npts} points (run cut short?)")
    # memory-mapped: only the columns asked for are copied into memory (raw files reach GB)
    arr = np.memmap(path, dtype="<f8", mode="r", offset=i + 8, shape=(npts, nv))
    return {n.lower(): np.array(arr[:, j]) for j, n in enumerate(names)}


# ---------------------------------------------------------------- device ratings (every model)
#: Kit ratings per model: terminal pair -> largest |V| allowed (V), in any bench, DC or transient.
#: Sources (all in the kit, $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf, "SG13G2
#: Process Specification Rev. 1.2"):
#:   npn13G2       the project's 1.5 V invariant (BRIEF), inside BVceo 1.6 V typ (KIT-NOTES); every
#:                 pair and each terminal to substrate (DC and transient: arquel check's ratings row)
#:   sg13_lv_nmos  section 2.1 "NMOS VGS <= 1,65 V @ 125 C" (gate oxide); BVDSSN013 2.0 V min;
#:                 BVNPW 12 V (n+ to p-well junction)
#:   sg13_lv_pmos  section 2.2 "PMOS VGS <= 1,65 V @ 125 C"; BVDSSP013 -2.2 V (|min|); BVPNW -12 V
#:   sg13_hv_nmos  section 2.4 "HV-NMOS VGS <= 3,3 V (Maximum) @ 27 C for LG >= 0,6 um";
#:                 BVDSSNHV045 5.3 V min (10 x 0.45 um); BVNPWhv 12 V
#:   sg13_hv_pmos  section 2.5 "HV-PMOS VGS <= 3,3 V (Maximum) @ 27 C for LG >= 0,5 um";
#:                 BVDSSPHV04 -5.3 V (|min|); junction 12 V (as BVPNW)
#: The gate-oxide figure is held on every pair with the gate (G-S, G-D and G-B): the spec states
#: VGS only, and the oxide sees G-B when no channel screens it, so G-B is held too (conservative).
_OXIDE = (("g", "s"), ("g", "d"), ("g", "b"))
_JUNC = (("d", "b"), ("s", "b"))


def _mos_rating(vgs: float, bvdss: float, junction: float) -> dict[tuple[str, str], float]:
    r = {p: vgs for p in _OXIDE}
    r[("d", "s")] = bvdss
    r.update({p: junction for p in _JUNC})
    return r


KIT_RATINGS: dict[str, dict[tuple[str, str], float]] = {
    "npn13G2": {("b", "e"): V_PAIR_MAX, ("b", "c"): V_PAIR_MAX, ("c", "e"): V_PAIR_MAX,
                ("c", "sub"): V_PAIR_MAX, ("b", "sub"): V_PAIR_MAX, ("e", "sub"): V_PAIR_MAX},
    "sg13_lv_nmos": _mos_rating(1.65, 2.0, 12.0),
    "sg13_lv_pmos": _mos_rating(1.65, 2.2, 12.0),
    "sg13_hv_nmos": _mos_rating(3.3, 5.3, 12.0),
    "sg13_hv_pmos": _mos_rating(3.3, 5.3, 12.0),
}


def rated_pairs(devices, node_name, ratings: dict = KIT_RATINGS) -> list[dict]:
    """Every rated terminal pair of *devices* (``netlist.Device``: name, model, nodes).

    *node_name* maps a device's net to the deck's name for it (``x1.mid``, ``rfin``, ``0``).
    Returns dicts ``device, model, pair ('g-s'), a, b (deck nets), limit``; pairs whose two
    terminals share a net are left out (they cannot see a voltage). A model without a rating
    (rppd, cap_cmim) has no pairs.
    """
    out = []
    for d in devices:
        for (ta, tb), vmax in ratings.get(d.model, {}).items():
            a, b = node_name(d.nodes[ta]), node_name(d.nodes[tb])
            if a != b:
                out.append({"device": d.name, "model": d.model, "pair": f"{ta}-{tb}",
                            "a": a, "b": b, "limit": vmax})
    return out


def node_pairs(pairs: list[dict]) -> list[tuple[str, str]]:
    """The distinct (a, b) net pairs of *pairs*, in first-seen order (one probe each)."""
    seen: dict[tuple[str, str], None] = {}
    for p in pairs:
        seen.setdefault((p["a"], p["b"]), None)
    return list(seen)


def rating_violations(pairs: list[dict], volts: dict[tuple[str, str], float], where: str = "DC") -> list[str]:
    """Every terminal pair beyond its kit rating.

    Args:
        pairs: from :func:`rated_pairs` (device, model, pair, nets a/b, limit).
        volts: (a, b) -> voltage of a with respect to b (DC), or the largest |V(a) - V(b)| over a
            transient; the sign is ignored.
        where: the bench and state named in each message ("DC bypass", "p1db transient").
    Raises:
        KeyError naming the device and nets when a pair has no voltage (a probe left out is an
        error, never a pass).
    """
    # an extracted view writes each MOS finger as its own instance (``XS1__f3``, pex/kpex2spice.py):
    # a pair beyond its rating counts once per schematic device, at its worst finger
    worst: dict[tuple[str, str], tuple[float, dict, int]] = {}
    for p in pairs:
        key = (p["a"], p["b"])
        if key not in volts:
            raise KeyError(f"{p['device']} ({p['model']}) {p['pair']}: no voltage for nets {key[0]}-{key[1]}")
        v = abs(volts[key])
        if v > p["limit"]:
            g = (p["device"].split("__f")[0], p["pair"])
            n = worst[g][2] + 1 if g in worst else 1
            worst[g] = (v, p, n) if g not in worst or v > worst[g][0] else (worst[g][0], worst[g][1], n)
    bad = []
    for (dev, pair), (v, p, n) in worst.items():
        fingers = f"; worst of {n} fingers: {p['device']}" if p["device"] != dev else ""
        bad.append(f"{dev} ({p['model']}): |V{pair}| = {v:.3f} V > {p['limit']:g} V ({where}{fingers})")
    return bad


def pair_volts(text: str, pairs: list[dict], prefix: str, where: str) -> dict[tuple[str, str], float]:
    """(a, b) -> the value a bench printed for each distinct net pair of *pairs*.

    *text* is one ``@@dc``/``@@tmax`` section (``benches/_pairs_dc.j2``, ``_pairs_tran.j2``):
    ``<prefix>_k = value`` for probe k in :func:`node_pairs` order. A probe that is missing or
    not a finite number raises ValueError naming *where* and the nets: a pair that was not
    measured is never a pass.
    """
    vals = printed(text)
    out = {}
    for k, ab in enumerate(node_pairs(pairs)):
        v = vals.get(f"{prefix}_{k}")
        if v is None or not np.isfinite(v):
            raise ValueError(f"{where}: no {'finite ' if v is not None else ''}voltage for the pair "
                             f"{ab[0]}-{ab[1]} ({prefix}_{k})")
        out[ab] = v
    return out


def least_margin(pairs: list[dict], volts: dict[tuple[str, str], float]) -> dict:
    """The pair nearest its rating (or furthest beyond it): ``margin`` = limit - |V| (V, < 0
    beyond), with its device, model, pair, ``v`` (|V|) and ``limit``. Raises ValueError when
    *pairs* is empty (nothing judged is not a pass)."""
    if not pairs:
        raise ValueError("no rated terminal pair to judge")
    best = None
    for p in pairs:
        v = abs(volts[(p["a"], p["b"])])
        m = p["limit"] - v
        if best is None or m < best["margin"]:
            best = {"margin": m, "v": v, "limit": p["limit"], "device": p["device"].split("__f")[0],
                    "model": p["model"], "pair": p["pair"]}
    return best


def max_input(levels: list[tuple[float, float]]) -> dict:
    """Maximum-input rating of a power sweep: the input level (dBm) at which the first terminal
    pair reaches its rating, interpolated linearly in dBm between the last level inside every
    rating and the first beyond one.

    Args:
        levels: (input level dBm, least margin V) per sweep point, any order.
    Returns:
        ``dbm`` and ``bound``: None when interpolated, ``"below"`` when the lowest level is already
        beyond (dbm = that level, an upper bound), ``"above"`` when no level is (dbm = the highest,
        a lower bound).
    """
    pts = sorted(levels)
    if not pts:
        raise ValueError("max_input: no sweep level")
    if any(not np.isfinite(m) for _, m in pts):
        raise ValueError("max_input: a level without a finite margin")
    for k, (p, m) in enumerate(pts):
        if m < 0:
            if k == 0:
                return {"dbm": float(p), "bound": "below"}
            p0, m0 = pts[k - 1]
            return {"dbm": float(p0 + (p - p0) * m0 / (m0 - m)), "bound": None}
    return {"dbm": float(pts[-1][0]), "bound": "above"}
