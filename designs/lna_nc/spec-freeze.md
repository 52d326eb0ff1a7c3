# lna_nc: specification freeze (milestone one)

Each of the ten rows of the starting table held against first-order hand analysis, then frozen in
`spec.yaml`. Result: **all ten rows confirmed at their starting figure; none revised.** Hand analysis
gave no engineering reason to tighten a row, and a row is never loosened. Several rows are tight
or depend on a design choice; those are written below as design requirements, not spec changes.

Reference: "Synthesis of a wideband SiGe noise-canceling LNA, two generations" ("the reference"), equations (1)-(3) of
its section 2 and the constraints of its section 4.1 / Figure 4. The numbers below come from
`arquel handcalc designs/lna_nc` (`arquel/handcalc.py`) unless worked here. Conditions: 27 C,
VT = 25.86 mV, RS = RL = 50 ohm, VDD = 1.5 V, ideal cancellation unless stated.

## Finding: RF = (A-1)*RS, not (1+A)*RS

The reference's section 2 says the feedback resistor makes the noise at Q1's collector (vout1)
appear at the input "with an attenuation of A = RF/RS + 1", and that Q2 must have gain -A to cancel
it; that gives **RF = (A-1)*RS**. Its section 4.1 (Figure 4's relations) and our brief instead write
RF = (1+A)*RS. Physics sides with section 2: a noise current at Q1's collector moves that node by
v_x; the input, loaded only by RS, moves by v_in = v_x*RS/(RS+RF); the follower copies v_x to the
output, Q2 subtracts (gm2/gm3)*v_in = A*v_in. Cancellation needs A = v_x/v_in = 1 + RF/RS.
With the (1+A) form the ratio is A+2, and a residual of RS/2 ohm per ampere of collector noise
current remains at the output (equal to 2/(A+2) of the uncancelled follower output).

Checked in ngspice on an ideal-element model (`tests/test_handcalc_spice.py`, decks in
`tests/cases/`): with RF = (A-1)*RS the output response to a current at Q1's collector is below
1e-6 of the collector swing and the `.noise` contribution of a probe resistor there vanishes; with
RF = (1+A)*RS it is RS/2 exactly, and halving Q2 also leaves it audible. Arquel uses
`rf_cancel(A, RS) = (A-1)*RS`; `rf_brief()` keeps the other form for comparison only. The other
relations stand: Q3 = Q1, Q2 = A*Q1, P2 = (A-1)*P1.

## Hand sizing

| quantity | relation | value |
| --- | --- | --- |
| gm1 | Rin = 1/gm1 = RS | 20 mS |
| Ic1 | gm1*VT | 0.517 mA |
| gm3, Ic3 | Rout = 1/gm3 = RS, Q3 = Q1 | 20 mS, 0.517 mA |
| A | \|S21\| ~ A-1.5 .. A-1 >= 10^(15/20) = 5.62 needs A >= 7.1; use the next integer | 8 |
| RF | (A-1)*RS | 350 ohm (rppd, w = 1 um, l ~ 1.35 um + contacts) |
| Rout1, AV1 | (RS+RF)/2, -(gm1*RF - 1) | 200 ohm, -6 V/V |
| Q2 | Q2 = A*Q1: Nx2 = 16 for Nx1 = 2 (two devices, Nx <= 10 each), Ic2 = A*Ic3 | 4.14 mA |
| P2 | (A-1)*P1 | 3.62 mA (14 units of 0.26 mA with P1 = 2 units) |
| core current | Ic1 + A*Ic1 | 4.66 mA |

Signal gain, matched ports: |S21| = (gm1*RF - 1)/2 + gm2/(2*gm3) = (A-2)/2 + A/2 = A-1 = 7 V/V
(16.9 dB); the -0.5 V/V allowance for finite beta, r_b and r_o loading of the output gives the
16.3 dB lower figure. ngspice on the ideal model reproduces A-1 to 1e-4 for A = 4, 8, 12.

## Rows

### 1. supply: 1.5 V (equal) - confirmed
Headroom at 1.5 V (DC): Q1 and Q2 bases at Vbe ~ 0.80-0.85 V (the input node; Q1's collector sits
at the same level through RF, since only base current flows in RF). Q3's base is fed from the
RC-filtered VDD through RT+RH (~7.3 kohm, base current ~1 uA at beta ~500), so it sits ~10 mV below
VDD and Vout ~ 1.49 - 0.83 ~ 0.65-0.7 V. Then: Q1 Vce ~ 0.85 V (Vcb ~ 0), Q2 Vce = Vout ~ 0.67 V
(Vbc ~ +0.15 V forward, not saturated; above the model's 0.4 V floor), Q3 Vce ~ 0.83 V. P1 Vsd ~
0.65-0.7 V and P2 Vsd ~ 0.8-0.85 V against Vsd,sat ~ Vov ~ 0.25 V (|Vth| ~ 0.63 V). Every node is
between 0 and VDD, so no npn terminal pair exceeds 1.5 V at DC: the invariant holds by
construction at a 1.5 V supply, which is why vdd stays 1.5 V in every corner of `corners.yaml`.
Open point for the benches: Q3's collector-substrate pair sits at VDD = 1.5 V exactly, so the supply
bench's 50 mV VDD tone takes it to 1.55 V peak; the invariant check must decide whether the injected
tone counts (the lead owns the benches and `arquel check`).

### 2. total supply current: <= 8 mA - confirmed
Core Ic1 + A*Ic1 = 4.66 mA at A = 8; plus the bias reference (one 0.26 mA unit) 4.9 mA; at trim
code 7 (Q2 and P2 legs of 7 units more than the fixed part, ~ +0.8 mA above mid-code) ~ 5.7 mA; a
fast corner (mos_ff, res_bcs: lower RB, stronger mirror) ~ +25 % gives ~ 7.2 mA. Inside 8 mA with
little to spare at fast corner and top code, so no tightening. The reference's first design took
13 mA at 2.5 V (its Table 1, section 4.2); ours is lower because A and Ic1 are smaller.

### 3. S21: >= 15 dB over 0.2-4 GHz - confirmed
Hand: 16.3-16.9 dB at A = 8 (above); A = 7 would give 14.8-15.6 dB, too close. Risks at the band
edges, for the design and the optimiser, not the spec: at 0.2 GHz the high-pass CHP (1.35 pF)
into RH (~5 kohm) has its corner at ~24 MHz (fine); the collector node x (200 ohm) with ~0.1-0.15 pF
(Q1 Ccs and Cmu, P1 drain, CHP bottom plate) has a pole at 5-8 GHz, i.e. ~0.5-1 dB droop and a
phase error in the cancellation at 4 GHz.

### 4. NF: <= 3.5 dB over 0.5-4 GHz - confirmed
F = 1 + sum of uncancelled terms, each term = its output noise / RS's output noise (kT*RS*|S21|^2),
matched ports, A = 8, Nx1 = 2. Assumptions: beta = 500, PMOS gamma = 1, P2 Vov = 0.25 V (gm_P2 =
29 mS), r_b from the kit's VBIC card (rbx + rbi = 108 ohm at Nx = 1, scaling as Nx^-0.95):

| source | term | value |
| --- | --- | --- |
| Q1 collector shot, P1 drain, Q1 r_b (first order) | cancelled | 0 |
| RF thermal | RF/(RS*\|S21\|^2) = 1/(A-1) | 0.143 |
| Q2 r_b (Nx2 = 16, 7.3 ohm) | gm2^2*rb2*RS/\|S21\|^2 | 0.203 |
| Q2 collector shot | gm2*RS/(2*\|S21\|^2) | 0.082 |
| P2 drain | gamma*gm_P2*RS/\|S21\|^2 | 0.030 |
| Q3 r_b, Q3 collector shot | rb3/(RS*\|S21\|^2), 1/(2*\|S21\|^2) | 0.023, 0.010 |
| Q1+Q2 base shot | (Ic1+Ic2)*RS/(2*VT*beta) | 0.009 |
| total | F = 1.50 | **NF = 1.76 dB** |

Q2's base resistance is the largest term: Q2 should be as wide as the area allows (Nx1 = 2 rather
than 1 halves it). Not in the estimate: imperfect cancellation at 4 GHz (phase of the x-node pole,
Cpi), noise of the bias reference reaching P1/P2 gates, CHP/RH noise; allowing ~0.5-1 dB for those
gives 2.3-2.8 dB, inside 3.5 dB. The reference measured < 3 dB in 0.35 um SiGe (its Table 1).

### 5. S11: <= -10 dB (0.2-4 GHz) - confirmed
Rin = 1/gm1 sets the real part: |Gamma| <= 0.316 allows Rin in 26-96 ohm, so the bias tolerance is
wide. The limit at 4 GHz is the input capacitance: a shunt C on a matched port gives |Gamma| =
wCR/sqrt(4 + (wCR)^2) <= 0.316 for C <= 0.53 pF. From the kit card (cje ~ 2.2 fF, cjc + cbco ~ 1 fF
per Nx; tf = 0.21 ps): Q1 ~ 12 fF, Q2 + trim (23 Nx) ~ 130 fF, Q2's Cmu Miller-multiplied by the
in->out gain (~8x) ~ 180 fF, Q1's Cmu across RF ~ 15 fF, wiring ~ 50 fF: ~0.4 pF, |S11| ~ -12 dB at
4 GHz. Confirmed with ~2 dB margin; the input pad (outside the area row) eats part of it.

### 6. S22: <= -10 dB (0.2-4 GHz) - confirmed
Rout = 1/gm3 || r_o(Q2) || r_o(P2) ~ 50 || 7 k || 1.4 k ~ 48 ohm (-33 dB at low frequency);
the follower adds (Rout1 + rb3)/beta ~ 0.5 ohm. At 4 GHz ~0.3 pF at the output (P2 drain, Q2 Cmu
and Ccs) gives |S22| ~ -14.5 dB. Confirmed.

### 7. IIP3: >= -12 dBm, two tones near 2 GHz (10 MHz spacing) - confirmed, tight
Q1's and Q2's emitters are grounded and both bases sit on the input node, so the feedback sets Rin
but does not shrink the Vbe swing. A bare exponential has IIP3 at sqrt(8)*VT = 73 mV base amplitude,
i.e. P_av = v^2/(2*RS) = -12.7 dBm. Q1's distortion current enters at its collector and cancels like
its noise, leaving Q2's, which carries (A/2)/|S21| = 4/7 of the output fundamental: IIP3 ~ -10.3 dBm.
Hand range -12.7 to -10.3 dBm against -12 dBm; the follower (its Vbe swings by v_in too) pulls
toward the low end. Kept at the starting figure: a failure is a design problem (bias, A), and the
reference's -1.1 dBm (its Table 1) was at 2.5 V and 13 mA, not comparable.

### 8. input P1dB: >= -22 dBm - confirmed, tight
Device limit: P1dB ~ IIP3 - 9.6 dB = -22.3 to -19.9 dBm. Headroom limit: node x swings -0.35 V /
+0.4 V (Q1 near saturation below ~0.5 V, P1 out of saturation above ~1.25 V) with AV1 = -6, so v_in
<= ~58 mV (-14.7 dBm); the output (Q2 Vce from 0.67 V down to ~0.35 V at |S21| = 7) gives v_in <= 43
mV (-17.3 dBm). So the device law dominates at -20..-22 dBm. Measured at the IIP3 frequency, 2 GHz
(the brief gives no frequency; `note:` in spec.yaml).

### 9. supply-to-output rejection: >= 15 dB across the band - confirmed; design requirement
Two uncancelled paths (`handcalc.supply_to_output`); P1's share enters at Q1's collector and cancels:
- follower base: VDD -> RT (8 sq rppd, 2.08 kohm) -> CF (1.35 pF) -> RH -> Q3: corner 57 MHz, then
  halved at the output: 17.3 dB at 0.2 GHz, 30 dB at 0.9 GHz.
- P2's gate: the diode reference (1/gm ~ 385 ohm) with CG = 1.35 pF to VDD and RB = 780 ohm to
  ground lets Vsg follow ~30 % of VDD at 0.2 GHz; P2 (29 mS) drives it into RS/2.
Together, for the draft values: **9.8 dB at 0.2 GHz**, 13.6 dB at 0.5 GHz, 17.2 dB at 0.9 GHz,
29 dB at 4 GHz. The row is kept at 15 dB; the design must (a) make P2's Vsg track VDD (a
higher-impedance reference, RB ~ 10 kohm with a smaller reference unit, and CG ~ 10 pF: 17 dB at
0.2 GHz with the draft follower RC) and (b) lower the follower RC corner (RT*CF ~ 10 ns, ~16 MHz:
27 dB at 0.2 GHz with (a)). Figures from `supply_to_output()`, first order; the supply bench decides.
Area allows it (row 10).

### 10. area without pads: <= 0.04 mm2 - confirmed
MIM at 1.5 fF/um2: CG, CHP, CF 30x30 um (1.35 pF each) = 2700 um2, decap CD 40x40 um (2.4 pF) =
1600 um2. PMOS (18 units of 20/0.5 um plus switches and inverters, NWell and taps) ~ 1500 um2;
HBTs (Nx total ~ 27 in ~9 devices with their p+ rings) plus the guard ring around Q1/Q2 ~ 1000 um2;
rppd < 100 um2. Devices ~ 6900 um2 = 0.007 mm2; with a routing/spacing factor of 3, ~0.021 mm2
(~145 x 145 um) against 0.04 mm2 (200 x 200 um). Room for the row-9 changes (CG -> 10 pF adds
~5800 um2 of devices, ~0.017 mm2 routed: ~0.038 mm2, tight). The reference's core was 70 x 90 um
(its Table 1).

### 11. power-down current: <= 50 uA (issue 16, a new row) - confirmed
A new row, not a revision: issue 16 asks for a pin that cuts the bias, with the supply current in
power-down <= 50 uA at every corner (`powerdown_current`, limit 0.05 mA, kind max). Hand analysis:
with pd high every DC path from vdd to vss holds an off device. RB's path is open (XSRB off, pg and
pgm pulled to vdd, no current in RG); P1, P2, PB and the trim legs have Vsg = 0; RT's path is open
(XSRT off) and Q3's base sits at vss (XSM); Q1/Q2 get no base drive; the pd inverter and the trim
inverters are static CMOS. What is left is leakage: ~720 um of sg13_hv_pmos at Vgs = 0 with
1.5 V across it (PB 14, P1 42, P2 98, trim legs 560, XSRT, XPPD) plus XSRB (80 um of NMOS) and
the junctions. At a few pA/um at room temperature and ~10x that at 85 C this is nA, four orders
below 50 uA, so the limit is set by the issue, not tightened: a design that leaks 50 uA has a
path left on (the planted faults: pd driven low, or RB's switch bypassed, read mA). Measured
(`benches/powerdown.cir.j2`, worst of the 8 trim codes with the ports DC-blocked or held to vss
by 21 kohm): 0.18 nA (slow/0 C) to 7.4 nA (fast/85 C).

## Frozen table

| row | brief | frozen limit | hand analysis |
| --- | --- | --- | --- |
| supply | 1.5 V | 1.5 V | headroom OK, all npn pairs <= 1.5 V at DC |
| total supply current | <= 8 mA | 8 mA | 4.7 core, ~5.7 top code, ~7.2 fast corner |
| S21 | >= 15 dB over 0.2-4 GHz | 15 dB | 16.3-16.9 dB (A = 8) |
| NF | <= 3.5 dB over 0.5-4 GHz | 3.5 dB | 1.8 dB ideal, 2.3-2.8 dB with allowances |
| S11 | <= -10 dB (band 0.2-4 GHz) | -10 dB | ~ -12 dB at 4 GHz (C_in ~ 0.4 pF) |
| S22 | <= -10 dB (band 0.2-4 GHz) | -10 dB | ~ -14.5 dB at 4 GHz |
| IIP3 | >= -12 dBm, two tones near 2 GHz | -12 dBm | -12.7 to -10.3 dBm (tight) |
| input P1dB | >= -22 dBm | -22 dBm | -22.3 to -19.9 dBm (tight) |
| supply-to-output rejection | >= 15 dB across the band | 15 dB | 9.8 dB at 0.2 GHz with draft bias; needs the row-9 changes |
| area without pads | <= 0.04 mm2 | 0.04 mm2 | ~0.02 mm2 (~0.038 with CG = 10 pF) |
| power-down current (issue 16, new row) | <= 50 uA | 0.05 mA | leakage of the off devices: nA (4 orders below) |
