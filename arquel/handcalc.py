"""First-order hand analysis of the noise-cancelling shunt-feedback LNA.

Topology ("Synthesis of a wideband SiGe noise-canceling LNA, two generations", section 2 and Figures 3 and 4):
Q1 common-emitter with shunt feedback RF (collector ``x`` to input ``in``),
P1 current-source load; Q3 emitter follower ``x -> out``; Q2 common-emitter
from ``in`` to ``out``; P2 current source into ``out``.

Small-signal model used throughout (SI units: S, ohm, A, V, Hz):
ideal transconductors, r_pi -> inf, r_o -> inf, r_b -> 0 unless stated.
Matched ports: RS = RL = 1/gm1 = 1/gm3.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Any

from .spec import Spec
from .units import db10, db20, dbm_from_watt, thermal_voltage

# npn13G2 (Nx=1) base resistance rbx + rbi from the kit's VBIC card
# (sg13g2_hbt_mod.lib: rbx = 6.93*(4/Nx)**0.95, rbi = 22.0*(4/Nx)**0.95 ohm).
RB_NX1_OHM = (6.93 + 22.0) * 4 ** 0.95
RB_NX_EXP = 0.95


# --- shunt-feedback stage (equations (1)-(3) of the reference) -------------

def rin(gm1: float) -> float:
    """Input resistance of the shunt-feedback CE stage, ohm: Rin = 1/gm1.

    Exact for r_pi, r_o -> inf and an ideal current-source load, whatever RF.
    """
    return 1.0 / gm1


def rout(rs: float, rf: float, gm1: float | None = None) -> float:
    """Output resistance at Q1's collector with source ``rs`` at the input, ohm.

    General: (rs + rf) / (1 + gm1*rs); with the input matched (gm1 = 1/rs,
    the default) this is the reference's Rout = (RS + RF)/2.
    """
    g = 1.0 / rs if gm1 is None else gm1
    return (rs + rf) / (1.0 + g * rs)


def av(gm1: float, rf: float) -> float:
    """Voltage gain vout1/vin of the shunt-feedback stage, V/V: -(gm1*RF - 1)."""
    return -(gm1 * rf - 1.0)


# --- cancellation relations (Figure 4 of the reference) --------------------

def q3_nx(nx1: int) -> int:
    """Follower Q3 emitter count: Q3 = Q1 (same current, so 1/gm3 = 1/gm1 = RS)."""
    return nx1


def q2_nx(a: float, nx1: int) -> float:
    """Cancelling Q2 emitter count: Q2 = A*Q1, so at equal Vbe Ic2 = A*Ic1 and gm2/gm3 = A."""
    return a * nx1


def p2_units(a: float, p1_units: float) -> float:
    """P2 current-source units: P2 = (A-1)*P1, so P2 + Q3 supply Q2's A*I1 with I(Q3) = I1."""
    return (a - 1.0) * p1_units


def rf_cancel(a: float, rs: float) -> float:
    """Feedback resistor for full cancellation of Q1/P1 noise, ohm: RF = (A-1)*RS.

    A noise current at Q1's collector moves the collector node by v_x and,
    through the divider RF/RS, the input by v_in = v_x*RS/(RS+RF); the
    follower passes v_x to the output, Q2 passes -A*v_in.  They cancel when
    A = v_x/v_in = 1 + RF/RS, i.e. RF = (A-1)*RS, as the reference's section 2
    states ("attenuation of A = RF/RS + 1").  The reference's Figure 4 text and
    our brief write RF = (1+A)*RS instead; that form leaves a residual of
    2*RS/(RS+RF) of the Q1 noise voltage (see :func:`rf_brief` and the
    ngspice test tests/test_handcalc_spice.py), so Arquel uses (A-1).
    """
    return (a - 1.0) * rs


def rf_brief(a: float, rs: float) -> float:
    """The brief's / Figure 4's RF = (1+A)*RS, ohm (kept for comparison only)."""
    return (1.0 + a) * rs


# --- whole LNA ----------------------------------------------------------------

def lna_gain(gm1: float, rf: float, gm2: float, gm3: float, rs: float, rl: float) -> float:
    """Transducer voltage gain S21 = 2*vout/vs of the ideal LNA, V/V (signed).

    v_in = vs/(1 + gm1*rs); v_x = v_in*(1 - gm1*rf);
    v_out = (gm3*v_x - gm2*v_in)/(gm3 + 1/rl).
    With matched ports and gm2/gm3 = A: S21 = -((gm1*RF - 1) + A)/2, and with
    RF = (A-1)*RS: |S21| = A - 1.
    """
    vin = 1.0 / (1.0 + gm1 * rs)
    vx = vin * (1.0 - gm1 * rf)
    vout = (gm3 * vx - gm2 * vin) / (gm3 + 1.0 / rl)
    return 2.0 * vout


def a_for_s21(s21_db: float, loss_vv: float = 0.5) -> float:
    """Smallest A meeting ``s21_db`` when the real |S21| is A - 1 - ``loss_vv``.

    ``loss_vv`` (V/V) covers finite beta, r_b and r_o loading of ``out``
    (the hand range |S21| = A-1.5 .. A-1).
    """
    return 10 ** (s21_db / 20.0) + 1.0 + loss_vv


def rb_npn(nx: float) -> float:
    """npn13G2 total base resistance for emitter count ``nx``, ohm (kit VBIC scaling)."""
    return RB_NX1_OHM / nx ** RB_NX_EXP


@dataclass(frozen=True)
class NoiseAssumptions:
    """Assumptions of :func:`noise_terms`: ``beta`` (Ic/Ib), PMOS excess-noise ``gamma``,
    P2 overdrive ``vov_p2`` (V), temperature ``temp_c`` (C)."""

    beta: float = 500.0
    gamma: float = 1.0
    vov_p2: float = 0.25
    temp_c: float = 27.0


def noise_terms(a: float, rs: float, rf: float, nx1: int, ic1: float, i_p2: float,
                assume: NoiseAssumptions = NoiseAssumptions()) -> dict[str, float]:
    """Contributions to F - 1 (dimensionless) of the uncancelled noise sources.

    Matched ports (gm1 = gm3 = 1/rs, RL = rs), gm2 = A*gm3, output node
    impedance rs/2. Each term is (output noise of the source)/(output noise
    of RS = kT*RS*|S21|^2). Q1 collector shot noise, P1 drain noise and, to
    first order, Q1's r_b noise are cancelled and contribute 0. ``ic1`` and
    ``i_p2`` in A.
    """
    vt = thermal_voltage(assume.temp_c)
    gm3 = 1.0 / rs
    gm2 = a * gm3
    g = lna_gain(1.0 / rs, rf, gm2, gm3, rs, rs) ** 2
    gm_p2 = 2.0 * i_p2 / assume.vov_p2
    ic2 = a * ic1
    return {
        "RF thermal": rf / (rs * g),
        "Q2 collector shot": gm2 * rs / (2.0 * g),
        "Q2 base resistance": gm2 ** 2 * rb_npn(q2_nx(a, nx1)) * rs / g,
        "P2 drain": assume.gamma * gm_p2 * rs / g,
        "Q3 collector shot": 1.0 / (2.0 * gm3 * rs * g),
        "Q3 base resistance": rb_npn(q3_nx(nx1)) / (rs * g),
        "Q1+Q2 base shot": (ic1 + ic2) / vt * rs / (2.0 * assume.beta),
        "Q1/P1 (cancelled)": 0.0,
    }


def iip3_estimate_dbm(a: float, s21_vv: float, rs: float, temp_c: float = 27.0) -> tuple[float, float]:
    """IIP3 (available input power, dBm) from the exponential Vbe law.

    Q1's and Q2's bases sit at the input node (emitters grounded), so the
    shunt feedback sets Rin but does not shrink the Vbe swing.  A bare
    exponential has IIP3 at a base amplitude of sqrt(8)*VT.  Returns
    (pessimistic, cancelled): pessimistic treats the whole output as one CE
    stage; cancelled lets Q1's distortion cancel like its noise, leaving Q2's
    (a share (A/2)/|S21| of the output fundamental).
    """
    vt = thermal_voltage(temp_c)
    v_plain = math.sqrt(8.0) * vt
    v_cancel = v_plain * math.sqrt(s21_vv / (a / 2.0))
    return (dbm_from_watt(v_plain ** 2 / (2.0 * rs)), dbm_from_watt(v_cancel ** 2 / (2.0 * rs)))


def follower_bias_rejection_db(f_hz: float, r_ohm: float, c_f: float) -> float:
    """Supply rejection (dB) of the RC-filtered follower-base path at ``f_hz``.

    VDD reaches Q3's base through a first-order RC low-pass (``r_ohm``, ``c_f``),
    the unity follower copies it onto ``out`` where 1/gm3 and RL divide by 2.
    """
    h = 1.0 / math.sqrt(1.0 + (2.0 * math.pi * f_hz * r_ohm * c_f) ** 2)
    return -db20(0.5 * h)


def supply_to_output(f_hz: float, r_t: float, c_f: float, gm_p2: float, gm_ref: float,
                     r_b: float, c_g: float, rs: float) -> complex:
    """VDD-to-output voltage transfer (V/V, complex) of the two uncancelled paths.

    Follower path: VDD -> RC low-pass (``r_t``, ``c_f``) -> Q3 base -> out,
    halved by 1/gm3 against RL.  P2 path: the PMOS gate node ``pg`` sits on a
    diode-connected reference (1/``gm_ref``) to VDD, bypassed by ``c_g``, with
    ``r_b`` to ground; VDD moves P2's Vsg by Z1/(Z1 + r_b), Z1 = (1/gm_ref)||c_g,
    and P2 (``gm_p2``) drives that into rs/2.  P1's share is injected at Q1's
    collector and cancels like its noise, so it is left out.  Ohm, F, S, Hz.
    """
    w = 2.0 * math.pi * f_hz
    follower = 0.5 / (1.0 + 1j * w * r_t * c_f)
    z1 = 1.0 / (gm_ref + 1j * w * c_g)
    p2 = gm_p2 * z1 / (z1 + r_b) * rs / 2.0
    return follower + p2


@dataclass
class Sizing:
    """Result of :func:`initial_sizing`; ``values`` maps name -> (value, unit)."""

    values: dict[str, tuple[Any, str]] = field(default_factory=dict)
    noise: dict[str, float] = field(default_factory=dict)

    def __getitem__(self, key: str) -> Any:
        return self.values[key][0]

    def as_dict(self) -> dict[str, Any]:
        """Plain name -> value dictionary (SI units except where the unit says mA/dB)."""
        return {k: v for k, (v, _) in self.values.items()}


def initial_sizing(spec: Spec, nx1: int = 2, temp_c: float = 27.0,
                   assume: NoiseAssumptions = NoiseAssumptions()) -> Sizing:
    """Hand sizing from a loaded spec: gm1, Ic1, A, RF, currents, S21 and NF estimates.

    A is the smallest integer >= :func:`a_for_s21` of the S21 limit, clipped
    to the spec's ``A`` bound; RF = :func:`rf_cancel`. Currents in A, RF in ohm.
    """
    rs = spec.design.rs_ohm
    vt = thermal_voltage(temp_c)
    gm1 = 1.0 / rs
    ic1 = gm1 * vt
    a = float(math.ceil(a_for_s21(spec.row("s21").limit) - 1e-9))
    lo, hi = spec.design.bounds.get("A", (a, a))
    a = min(max(a, lo), hi)
    rf = rf_cancel(a, rs)
    ic3 = ic1
    ic2 = a * ic3
    i_p1 = ic1
    i_p2 = p2_units(a, 1.0) * i_p1
    total = i_p1 + ic3 + i_p2  # = Ic1 + A*Ic1 (core only, no bias reference or trim)
    s21 = abs(lna_gain(gm1, rf, a / rs, 1.0 / rs, rs, rs))
    noise = noise_terms(a, rs, rf, nx1, ic1, i_p2, assume)
    f = 1.0 + sum(noise.values())
    iip3_p, iip3_c = iip3_estimate_dbm(a, s21, rs, temp_c)
    s = Sizing(noise=noise)
    v = s.values
    v["RS"] = (rs, "ohm")
    v["VT"] = (vt, "V")
    v["gm1"] = (gm1, "S")
    v["Ic1"] = (ic1, "A")
    v["A"] = (a, "")
    v["RF"] = (rf, "ohm")
    v["RF_brief_form"] = (rf_brief(a, rs), "ohm")
    v["Rout1"] = (rout(rs, rf), "ohm")
    v["AV1"] = (av(gm1, rf), "V/V")
    v["nx1"] = (nx1, "")
    v["nx3"] = (q3_nx(nx1), "")
    v["nx2"] = (q2_nx(a, nx1), "")
    v["Ic3"] = (ic3, "A")
    v["Ic2"] = (ic2, "A")
    v["I_P1"] = (i_p1, "A")
    v["I_P2"] = (i_p2, "A")
    v["I_total_core"] = (total, "A")
    v["S21"] = (s21, "V/V")
    v["S21_dB"] = (db20(s21), "dB")
    v["S21_dB_low"] = (db20(s21 - 0.5), "dB")
    v["F"] = (f, "")
    v["NF_dB"] = (db10(f), "dB")
    v["IIP3_dBm_pessimistic"] = (iip3_p, "dBm")
    v["IIP3_dBm_cancelled"] = (iip3_c, "dBm")
    return s


_SCALE = {"A": (1e3, "mA"), "S": (1e3, "mS"), "V": (1e3, "mV")}


def format_sizing(s: Sizing, spec: Spec | None = None) -> str:
    """Human-readable table of a :class:`Sizing` (currents in mA, gm in mS)."""
    lines = ["Arquel hand sizing (first-order, ideal devices; see spec-freeze.md)", ""]
    for name, (val, unit) in s.values.items():
        if unit in _SCALE:
            k, u = _SCALE[unit]
            lines.append(f"  {name:<22} {val * k:10.4g} {u}")
        elif isinstance(val, float):
            lines.append(f"  {name:<22} {val:10.4g} {unit}")
        else:
            lines.append(f"  {name:<22} {val!s:>10} {unit}")
    lines += ["", "  noise, contributions to F-1 (assumptions: NoiseAssumptions):"]
    for name, val in s.noise.items():
        lines.append(f"    {name:<22} {val:8.4f}")
    if spec is not None:
        lines += ["", f"  {'row':<18} {'brief':<34} {'limit':>8}  hand"]
        hand = {"s21": f"{s['S21_dB_low']:.1f}..{s['S21_dB']:.1f} dB",
                "nf": f"{s['NF_dB']:.2f} dB (ideal cancellation)",
                "iip3": f"{s['IIP3_dBm_pessimistic']:.1f}..{s['IIP3_dBm_cancelled']:.1f} dBm",
                "supply_current": f"{s['I_total_core'] * 1e3:.2f} mA (core)",
                "supply": f"{spec.design.vdd:g} V"}
        for r in spec.rows.values():
            hs = hand.get(r.name, "see spec-freeze.md")
            lines.append(f"  {r.name:<18} {r.brief:<34} {r.limit:>8g}  {hs}")
    return "\n".join(lines)
