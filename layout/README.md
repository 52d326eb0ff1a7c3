# lna_nc layout flow

`make layout drc lvs guardcheck centroidcheck area` (fragment `mk/layout.mk`; `make signoff` runs all).

| file | what |
| --- | --- |
| `spice_parse.py` | plain-Python parser of the sized `.subckt` (X instances, `+` lines, SPICE suffixes) |
| `gen_lna.py` | KLayout script: netlist -> GDS from SG13_dev PCells, placed in rows and routed |
| `write_cdl.py` | CDL for the kit LVS (Q/R/M/C prefixes) |
| `guard_check.py` | our guard-ring check (LVS cannot see a guard ring) |
| `ccorder.py` | common-centroid order of the P1/P2/PB mirror units and the interior-dummy rule (plain Python) |
| `centroid_check.py` | our common-centroid check of matched groups: Q1/Q2 units (emitter-weighted) and P1/P2 mirror units (width-weighted), limit 0.5 um; PB within one unit pitch (`1p`) of P1 |
| `area.py`, `lyrdb_count.py`, `render_png.py` | area report/check, DRC marker count, PNG |

## Generator
- PCells: `npn13G2` (Nx), `rppd` (w, l, b; one PCell per m unit, turned 90 deg), `cmim` (w, l;
  one per m), `pmosHV`/`nmosHV` (m units drawn as one PCell with ng*m fingers, split into blocks
  of at most 16 fingers; LVS combines parallel fingers to W = w*m), except the P1/P2/PB mirror:
  one PCell per unit in a common-centroid array (below).
- Rows, bottom to top: a core row under the HBTs (the caps and resistors on the high-impedance
  nodes x and b3: CHP, RH, mirrored so their pins face the HBT row); the HBT row inside a
  contacted p+ guard ring (Activ+pSD+Cont+Metal1, on vss), holding also each resistor that joins
  a collector net to a base/emitter net (RF beside Q1, RE beside Q3), turned so each end meets
  its own channel; the PMOS rows (the devices on x first, then those on out; the first row
  mirrored so drains face the HBTs), with hand-drawn n-taps in one NWell (tap every <= 28 um,
  LU.a); NMOS with hand-drawn p-taps (then rppd); the other MIM caps. Rows wrap at a width chosen
  among a few candidates for the smallest bounding box. Mirroring (`Flip`) draws the macro in a
  child cell placed with M0, so the PCells are untouched.
- Why: S11 is set by the capacitance on x (Q1's collector) and b3 (behind CHP). With the first
  placement (PMOS rows far above, RF in a resistor row, CHP pins facing away) x carried 63 fF
  and b3 41 fF of wiring, post-layout S11 -7.4 dB at typ; this placement gives 29 and 25 fF.
- Routing: each terminal leaves its device on a Metal2 strap to a Metal3 track (one per net) in
  the channel above or below its row; nets in more than one channel get a Metal4 trunk in the
  column on the right. Cap plates reach Metal2 through via stacks (TopMetal1 -> TopVia1 ->
  Metal5 island -> Via4..Via2).
- Pins: Metal2 text 10/25 on a strap of each port net, over a small Metal2.pin (10/2) shape:
  kpex takes a port only where a label lies in a pin shape (without it, the net's node sits on
  an arbitrary device terminal).
- HBT row, common centroid (issue 15): Q2's current copies Q1's through their shared Vbe, so the
  four Q1 units (Nx 1) and four Q2 units (Nx 4) sit in blocks `Q2 Q1 Q1 Q2`, each block a
  palindrome of macro widths: both groups' emitter-weighted centroids fall on the centre of every
  block (measured offset 0.000 um; the check fails above 0.5 um). Every Q1 unit has one Q1 and
  one Q2 neighbour in both blocks, so the row ends need no dummies (a Q2 collector stopper, when
  a sizing had one, sat beside its unit on the block's outside). The follower (Q3, RE) sits at
  the row's left end, then RF, then the input stabiliser, then the blocks.
- Input stabiliser (issue 22): XRS (rppd, in -> sn) and XCS (cap_cmim, sn -> vss) are found as a
  resistor and a MIM in series on a node of their own (`series_rc`) and drawn as one
  `SeriesRCMacro` in the HBT row: the rppd upright, its top pad joined in Metal2 to the MIM's
  top-plate stack, so `sn` never reaches a channel; the MIM (l = 5 um) has both via stacks
  beside its plate (`SideCapMacro`), so the macro is no taller than the HBTs and the layout
  keeps its height (a test holds it). Pins at the bottom: `in` (1.5 um strap, as the HBT bases)
  and the MIM's bottom plate on the emitter bus. faults/lna_nostabcap.patch leaves the MIM
  out: LVS fails, and the extracted stability row fails where the clean extraction passes
  (`make faults`). The earlier grouped
  order (Q1 units, then Q2 units) is faults/lna_nocentroid.patch: offset 67 um, check fails.
  Cost, measured on the extraction: S11 at slow -11.8 -> -11.1 dB, S21 at slow/85 C -0.1 dB, NF
  -0.1 dB (better).
- PMOS mirror, common centroid (issue 15): P1 (mp1 units) and P2 (mp2 units) copy the reference
  PB through the mirror gate pgm, and Q3's current is Q2's minus P2's, so P2/P1 is the matched
  ratio. P1, P2 and PB are drawn as single-finger `pmosHV` units (w = wp, ng 1, the schematic's
  own unit) at one 1.40 um pitch in one macro (`MirrorArray`), every unit the same way round:
  for the committed sizing `D B B A B B R A A B B B D` (A = P1, B = P2, R = PB, D = dummy).
  `ccorder.mirror_order` searches the central slots exhaustively for zero-sum offset sets (an
  odd count needs the centre slot or a triple such as -2, -1, +3) and spreads the rest as
  symmetric pairs, so both centroids fall exactly on the array centre for every mp1 1..6 and
  mp2 2..16 (a test holds all 90); then PB nearest the centre, then the most alternation. PB
  sits on the centre when mp1+mp2 is even, else one unit beside it (with an interior dummy
  opposite); mp1 1 with mp2 odd needs two interior dummies. A dummy at each array end gives
  every active unit a neighbour on both sides; dummies have gate, drain, source and well on vdd.
  They are real devices: the template renders `XPD vdd vdd vdd vdd sg13_hv_pmos ... m=2+interior`
  (same rule as `ccorder.interior_dummies`, a test holds them equal), so the CDL, LVS and kpex
  see them; in simulation a device with all four terminals on one node does nothing. An n-tap
  column sits 0.30 um past each end dummy (LU.a: DRC clean with 25 units at the 1.40 um pitch;
  past 20 um from a tap the generator stops with an error rather than draw it). Gates: one poly bar per run of units on one gate net, a contact + Via1 above each
  unit's source stripe and a Metal2 bus (P1/P2 gate-to-net resistance 217/200 -> 161/137 ohm);
  PB's bus joins its drain. The trim legs PT*/PU* on the same gate stay in the generic row: their
  unit width is wt, not wp, they run in triode behind switches, and the trim calibration takes
  their error out. Measured: P1/P2 centroid offset 0.000 um (was 28.4 um with one PCell each),
  PB 0.000 um from P1's centroid (was 56.0 um); the array is narrower than the three PCells it
  replaces, so the PMOS row shrank 142.3 -> 137.4 um and the area stayed 0.03854 mm2. Checked
  also with mp1 6/mp2 16 (+ Q2 stoppers rc2_w 4u then; now the stabiliser at rs_w 12u, cs_w 20u), mp1 1/mp2 3, and mp1 2/mp2 5 with wp 10u,
  lp 0.6u: DRC 0, LVS match, offsets 0.000 um (PB one pitch, 1.40 or 1.55 um, where it cannot
  sit on the centre),
  area at most 0.03989 mm2 (the same as the old packer gives those sizings). The grouped order
  (P1 units, PB, P2 units) is faults/lna_nopcentroid.patch: offset 8.4 um, check fails.
  Post-layout cost, `make pex postlayout PEX_CORNERS=typ,slow,fast PEX_TEMPS=27 PEX_MC=0` on
  this machine against the packed PCells (before -> after, typ/slow/fast; every row passes):
  S21 within 0.01 dB, NF within 0.003 dB, S11 -11.85/-10.93/-13.17 -> -11.80/-10.90/-13.09 dB
  (x 43.6 -> 44.6 fF), S22 -11.28/-10.72/-11.85 -> -11.09/-10.56/-11.61 dB (out 60.7 -> 67.4 fF:
  seven drain straps spread over the array where the PCell had four shared drains), supply
  current -0.01..-0.03 mA (6.02/6.24/5.88 mA), IIP3 -0.03 dB, P1dB within 0.05 dB, supply
  rejection 19.71/19.68/19.76 -> 18.88/18.91/18.88 dB (out-vdd coupling 7.6 -> 10.9 fF gives
  about 0.3 dB of it; pg-pgm coupling, now 8.9 fF with PB between the P units, none), mu
  0.965 -> 0.956. The array's pins put P1's drains first, so x's track is nearest the row:
  with the units' own order (out first) x carried 46.8 fF and S11 lost 0.14-0.23 dB. The
  simulated devices are unchanged (the schematic always had `ng=1 m=...`: one drain per unit,
  which the multi-finger PCell did not draw). Not re-run at 0/85 C or with Monte Carlo.
- Power-down devices (issue 16: XSRB, XSM, XNPD in the NMOS row; XSPG, XSRT, XPPD in the PMOS
  row) are placed by the generic row packer. Their nets `pd`, `pdb`, `rtt` join the PMOS and NMOS
  rows; routed like the others, each took a Metal4 column on the right and a track per channel:
  190.1 x 210.9 um = 0.0401 mm2, over the limit. `PD_NETS` gives them local trunks over the rows
  (as the CRIT nets have): 186.8 x 210.9 um = 0.0394 mm2 (was 186.8 x 203.6 = 0.0380 without the
  pin; the extra height is the three tracks in the channels and the NMOS row's 2 um fingers).
  Kit DRC with antenna 0 markers, LVS match.
- Faults for the tests are patches to these generators under faults/ (`lna_*.patch`,
  `sw_floatgate.patch`, `mx_loswap.patch`), each applied to a scratch copy of the checkout by
  `make faults` or by the test that needs it (tests/README.md lists them); the generators carry
  no fault option. Each patched generator draws the same GDS bytes the generator's former
  fault options drew (checked by sha256 when the options were removed). faults/lna_narrowe.patch (every HBT
  emitter strap at the minimum 0.31 um) is for the loss report (tests/test_pex.py).

## Post-layout losses (issue 20)
`make pex` prints `arquel losses` (designs/lna_nc/postlayout.yaml, arquel/losses.py): at typ,
code 3, what shorting each net family's extracted wiring resistors, or removing its extracted
wiring capacitance, gives back in supply current, S21, S11 and NF; each mirror device's source
against PB's and each HBT emitter against the vss pin (extracted operating point); each branch
current against the schematic's. `make postlayout` then holds the layout targets
(postlayout.yaml `targets`) with `arquel losses --check`. The report is how each change below was
found and judged.

What the wiring cost and what was changed (each a parametrised part of `gen_lna.py`):
- **MOS stripes.** Each source/drain stripe reached Metal2 through two Via1 at its end (9 ohm
  each extracted). `stripe_vias`: Metal1 widened to 0.21 um along the stripe, a Via1 every
  1.44 um (`STRIPE_VP`) and a Metal2 strip over it joining the strap (the mirror array's drains,
  whose Metal2 gate bus crosses above the Activ, keep their end vias, except the diode PB).
  Shared with the switch and the mixer (IL -0.08 dB at every pair, designs/bypass_sw/README.md).
  Supply and bias straps are `WIDE_STRAP` 0.6 um.
- **HBT emitters.** Q1's emitter strap was 0.45 um wide beside a 1 um base strap (1.6 ohm of
  Metal2, 3.8 ohm to the vss pin). `NpnMacro`: the emitter plate continues down at full width and
  widens to the macro's right edge below it (Nx 1: 4.2 um); the base strap moved to the left edge
  (1.5 um out of the macro, 0.9 um from the emitter strap; base Metal1 not under the emitter
  strap). One Metal1 plate over all emitter islands with Via1 columns beside and between them
  (16 Via1 at Nx 1, 52 at Nx 4): kpex puts an HBT's emitter terminal on one island, so an Nx 4
  device's whole current crossed that island's 8 vias (1.13 ohm extracted, 0.28 in silicon); the
  plate lets the extracted network share it as the silicon does. Q2's emitter resistance is what
  costs gain: 1.2 ohm per unit is -0.24 dB of S21 and -0.26 mA (a schematic with added emitter
  resistors); Q1's barely matters (its current is forced by P1), only the Q1-Q2 difference moves
  Q2's copy of Q1's current.
- **The emitter bus nearest the row** (vss first in the HBT row's lower channel, the base straps
  cross it); every strap-on-track via array at 0.48 um pitch up to `BIG_ARRAY` cuts.
- **Pins on their buses.** vss, in and out are labelled on the strap of the unit nearest the
  Nx-weighted centre, at its own track (the port sits on the bus, not at the end of one strap).
  vdd: one Metal2 plate over every source strap of the P1/P2/PB array down to its supply track,
  with a Via2 array into it, and the pin at PB: the reference and its copies share one source
  node (P1/P2 sources within 0.2 mV of PB's; the whole supply current had crossed one strap's
  Via2 column to reach the pin, 8 mV).
- **Supply tracks** doubled on Metal4, Metal5 and TopMetal1 wherever no other net's metal is near
  (`POWER_M4`), and Metal4 straps every 12 um across a row where a supply has a track on both
  sides (the trim legs' sources had sat 15-17 mV below PB's).
- **Trim legs.** PT/PU are drawn with their diffusions swapped (`swap_ds`): their inner nodes
  d0..u2 leave on the same side as the series switches' sources, one short track each, instead of
  a track in each channel joined in the right-hand column.
- **Bias path** pg and rbs (PB drain -> RB -> power-down switch): `BIAS` tracks 3 um with local
  trunks (30 mV had dropped on pg alone: the reference current is set by RB's one square).
- **Core row above the HBT row** (`CORE_ABOVE`): CHP and RH between the HBT row and the PMOS
  row, the follower Q3 turned over (its base and emitter face up, its collector down) at the row's
  left end, over CHP and RH (`FOLLOWER_LEFT`): x no longer crosses the HBT row and its emitter bus
  to reach CHP, and b3 runs a few um. Each row's channels take the high-impedance nets first, then
  the supplies, then in/out.
- **x and b3** keep 0.6 um tracks (their capacitance costs more than their resistance: removing
  x's wiring C gives back 4 dB of S11) with 1.5 um space to their neighbours (`LOWC_SP`; x beside
  out was 4 fF).

Before/after, same sizing (the committed one), typ, code 3, 27 C, the extracted view with every
MOS finger on its own nodes (pex/README.md), `arquel losses`; each row adds its change to the one
above (schematic: 6.424 mA, S21 17.41 dB, S11 -17.31 dB, NF 1.710 dB):

| step | change | current mA | S21 min dB | S11 max dB | NF max dB |
| --- | --- | --- | --- | --- | --- |
| 0 | layout as landed | 5.889 | 15.83 | -12.31 | 1.958 |
| 1 | Via1 column along every MOS stripe; full-width HBT emitter straps | 5.873 | 15.86 | -12.32 | 1.887 |
| 2 | emitter Metal1 plate and 16/52 Via1; mirror source plate with vdd at PB; vss/in/out pins on their buses; pg/rbs 2 um | 6.118 | 16.26 | -12.67 | 1.796 |
| 3 | vss bus nearest the HBTs with 0.6 um base straps; Metal4 supply doubles; pg/rbs 1 um | 6.125 | 16.15 | -12.81 | 1.946 |
| 4 | base straps 1.5 um, in nearest again; x/b3 tracks 1.0 um; coarser big via arrays | 6.148 | 16.24 | -12.14 | 1.815 |
| 5 | trim legs' diffusions swapped; vss bus nearest again; x/b3 0.6 um; pg/rbs 2 um | 6.128 | 16.11 | -12.81 | 1.847 |
| 6 | Metal4 supply straps across the PMOS row; Metal5 doubles | 6.197 | 16.15 | -12.90 | 1.841 |
| 7 | 1.5 um space beside x/b3; TopMetal1 over supply tracks | 6.196 | 16.18 | -12.73 | 1.841 |
| 8 | dense Via2 on the emitter straps (`BIG_ARRAY` 160); follower at the row's left end | 6.192 | 16.25 | -12.46 | 1.836 |
| 9 | supply and bias straps 0.6 um (`WIDE_STRAP`); pg/rbs tracks 3 um | 6.195 | 16.26 | -12.45 | 1.836 |
| 9b | as 9 with the follower back at the right end (for S11) | 6.197 | 16.24 | -12.85 | 1.842 |
| 10 | core row (CHP, RH) above the HBT row, the follower turned over (b3, e3 up; `CORE_ABOVE`), high-impedance nets nearest each row | 6.177 | 16.32 | -13.35 | 1.822 |
| 10b | as 10, the follower at the right end | 6.179 | 16.30 | -13.13 | 1.829 |
| 11 | as 10, supplies second in each channel | 6.179 | 16.31 | -13.32 | 1.823 |
| 12 | as 11, PB's drain strap 0.6 um, rppd contact heads with a second Via1 row (`PAD_EXT`): **adopted** | 6.178 | 16.30 | -13.39 | 1.826 |
| 12b | as 12, trim legs not swapped, their inner nodes on local trunks, bias tracks 2 um (area) | 6.146 | 16.28 | -13.33 | 1.828 |

Adopted (step 12) against the issue's targets, typ code 3: supply current -3.82 % (target 3 %),
S21 gap 1.11 dB (0.8), NF gap 0.117 dB (0.15, met), S11 -13.39 dB (-13, met); slow/85 C at code 7:
S21 15.61 dB (>= 15.5, met), S11 -11.56 dB (<= -11, met). The landed layout: -8.2 %, 1.63 dB,
0.25 dB, -11.77 dB; 15.05 and -10.3 dB. The two that wait are in UNMET.md with what is left.
Area 179.1 x 220.2 um = 0.0394 mm2 (was 0.0394); kit DRC with antenna 0, LVS match, guard and
centroid checks pass. Extraction time grew with the vias and doubles: 137 s -> about 11 min on one
core (under 2 min with pex/kpex_rc.py's speed patches, pex/README.md).

Step 3's narrow base straps cost 0.15 dB of NF (the base wiring's thermal noise is input noise);
step 4's 1.0 um x/b3 tracks gave back x's resistance but cost S11 (x's capacitance), both undone.


## Facts found on this kit (KLayout 0.30.8)
- LVS extracts npn13G2 as `Q c b e sub npn13G2 we=70n le=900n Nx=.. m=..`; CDL
  `Nx=.. le=0.9u we=0.07u m=..` compares equal. Parallel HBTs with the same Nx and nets combine
  into m (the four Q1 units -> m=4, the four Q2 units -> m=4) on both sides. MOS fingers combine
  into W; a CDL `M=` multiplies W.
- cap_cmim terminals are not swappable: the first CDL node is the TopMetal1 plate.
- rppd with b>0 extracts a longer `l` (b=1, l=8u -> l=9u, ps=0.18u): write_cdl assumes b=0.
- The cap via stacks need Metal3/Metal4 pads >= 0.144 um2 (M3.d, M4.d): 0.5 x 0.5 um.
- NW.e1: NWell must enclose a hand-drawn n-tap by 0.62 um (inside ThickGateOx).
- There is no rule on the spacing between two separate npn13G2 devices as such: pushing two
  HBT PCells together is caught first by Act.b (their substrate-tie Activ rings, 1.5 um bbox
  overlap), then pSD.b / pSD.e / pSD.g / LU.d1, and at full overlap CntB.g2.
  faults/lna_spacing.patch uses 1.5 um (Act.b). npnG2.d.* ("unrelated" N+Activ to TRANS) does not fire.
