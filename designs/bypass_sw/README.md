# bypass_sw: bypass RF switch around the LNA (issue 16, items 3-6 for the switch)

In bypass mode (en = 1.2 V, the LNA powered down) it connects the LNA's input pad `rfin` to its
output `rfout`; in LNA mode (en = 0) it is off. Ports: `rfin rfout en vdd vss`.

## Choices and why (hand analysis: `spec-freeze.md`)

- **Series-shunt-series (T).** A bare series device would put its off capacitance from the
  LNA's output back to its (inverting, |Av| ~ 7) input: Miller-multiplied, ~0.17 pF at the input
  and a feedback path for mu. The shunt grounds the midpoint in LNA mode, so each off series
  device only loads its own port.
- **Devices: sg13_lv_nmos, L = 0.13 um**, for the signal path. Ron*Coff is 0.12 ps, against
  ~0.7 ps for sg13_hv_nmos. A thick-oxide T would put ~5x the capacitance on the LNA's ports in
  LNA mode. The shunt's gate inverter is thick oxide (sg13_hv_nmos/pmos on the 1.5 V vdd, as the
  LNA's trim inverters).
- **Gate drive: en = 0 / 1.2 V**, each gate behind its own ~21 kohm rppd. The gate floats at RF
  and follows the channel, so G-S and G-D stay at 1.2 V. G-B, held to the thin oxide's
  1.65 V rating (process spec section 2.1), gets 0.45 V of signal headroom, which is +3 dBm at
  50 ohm. A 1.5 V drive would leave 0.15 V. 1.2 V is also the kit's core logic level, so en
  comes from the digital control directly. The shunt's gate is driven at 1.5 V; its channel
  carries no signal in LNA mode.
- **Body at vss (substrate); DC-coupled, no DC blocks.** A 0.2 GHz edge would need ~100 pF of
  MIM per side (~0.07 mm2 each). In LNA mode the off series devices sit at the LNA's DC levels
  (in ~0.85 V, out ~0.7 V) with the midpoint at vss through the on shunt. In bypass mode the
  powered-down LNA's nodes fall to ~0 V and RM (~21 kohm rppd) holds the channel at vss.

## Commands

    arquel switch check designs/bypass_sw [--corners typ,slow,fast,sf,fs] [--temps 0,27,85] [--full]
                        [--source schematic|pex] [--netlist F] [--small-only] [--json F]
    arquel switch size designs/bypass_sw --seed 1 --n 12     # writes sizing.yaml with provenance
    arquel switch datasheet designs/bypass_sw                # datasheet.md + datasheet/*.png
    arquel netlist designs/bypass_sw                         # bypass_sw.spice from the template
    arquel xschem designs/bypass_sw                          # xschem view == tool netlist (xschem/README.md)
    make switch-layout switch-drc switch-lvs                 # build/bypass_sw/{layout,drc,lvs}
    make switch-pex                                          # build/bypass_sw/pex/bypass_sw_pex.spice
    make switch-check switch-postlayout                      # build/bypass_sw/check/{schematic,pex}.json
    make switch-signoff                                      # = make signoff BLOCK=bypass_sw
    make switch-datasheet
    .venv/bin/pytest tests/test_switch.py tests/test_switch_pex.py tests/test_xschem_switch.py

`make switch-signoff` runs the layout, the kit's full DRC with the extra rules and `--antenna`
(0 markers or it fails), LVS (fails unless "Congratulations! Netlists match."), the extraction
and `arquel switch check --source pex` at typ/slow/fast x 0/27/85 C (fails on any row that does
not pass, except a row UNMET.md lets wait in the form `row (pex)`: LNA-mode stability). It is a
target of its own because the LNA's `make signoff` holds only its layout checks; `make signoff
BLOCK=bypass_sw` calls it (mk/layout.mk). `arquel switch check` prints such a row as
`FAIL (waiting: UNMET.md)` and exits 0 when nothing else fails, as `arquel check` does.

Benches (`benches/sw_*.cir.j2`, one ngspice process per corner for a batch, `alterparam` +
`reset`): `sw_smallsig` (.sp 0.1-6 GHz and 10 MHz-50 GHz, bypass with the ports at 0 V,
and en low with the ports at the LNA's DC levels), `sw_lna` (the LNA's committed netlist with
the switch attached, en low, against the LNA alone: S21, .noise NF against 4 k T0 RS, S11,
S22, current, mu), `sw_twotone` (IIP3 from coherent `fourier` bins, 2.00/2.01 GHz at -8 dBm
per tone), `sw_p1db` (2 GHz single tone, -20..+2 dBm), and `sw_mode` (a 1 GHz tone through
both en edges; gain per RF period by lock-in). Every bench also prints each rated device
terminal pair, DC and transient maximum. `arquel.measure.rating_violations` holds them against
`KIT_RATINGS` (npn13G2 1.5 V, lv MOS 1.65 V oxide / 2.0-2.2 V BVDSS, hv MOS 3.3 V / 5.3 V,
12 V junctions; sources cited in `arquel/measure.py`).

## Frozen table and measured figures

Sizing (`arquel switch size`, seed 1, 13 candidates x typ/slow/fast x 0/27/85 C, 2 min 31 s on
2 jobs): series 140 um each (28 fingers), shunt 5 um, gate rppd 0.5 x 20 um (~10.5 kohm),
RM 0.5 x 40 um. Schematic, `arquel switch check` at 5 corners (1 min 41 s on 2 jobs).
No row is revised (spec-freeze.md).

| row | brief | frozen limit | measured typ | worst (corner) | pass |
| --- | --- | --- | --- | --- | --- |
| il | <= 1.5 dB, 0.2-4 GHz, 50 ohm | 1.5 dB | 0.84 dB | 0.96 dB (slow) | pass |
| s11_bypass | <= -10 dB | -10 dB | -18.6 dB | -17.7 dB (slow) | pass |
| s22_bypass | <= -10 dB | -10 dB | -18.6 dB | -17.6 dB (slow) | pass |
| p1db_in | >= 0 dBm | 0 dBm | >= +2 dBm (not reached; gain drop < 0.01 dB) | >= +2 dBm (all) | pass |
| iip3 | >= +10 dBm, two tones near 2 GHz | +10 dBm | +31.5 dBm | +29.8 dBm (slow) | pass |
| supply_current | <= 0.1 mA | 0.1 mA | 10 nA | 34 nA (fast) | pass |
| lna_rows | every LNA row met with the switch attached | 0 failed | 0 | 0 | pass |
| nf_delta | NF <= 0.3 dB above the LNA alone | 0.3 dB | 0.030 dB | 0.044 dB (slow) | pass |
| s21_delta | S21 <= 0.3 dB below the LNA alone | 0.3 dB | 0.053 dB | 0.086 dB (slow) | pass |
| stability | mu >= 1, 10 MHz-50 GHz (LNA mode) | 1 | 0.901 (LNA alone 0.905) | 0.890 (fast; alone 0.895) | FAIL, waits (UNMET.md) |
| mode_time | <= 1 us | 1 us | 11 ns | 11 ns | pass |
| area | switch alone <= 0.01 mm2 | 0.01 mm2 | 0.0053 mm2 (195.5 x 27.3 um; 0.00499 mm2 since mid is every device's source) | - | pass |
| area_combined | LNA + switch whole <= 0.05 mm2 | 0.05 mm2 | not laid out | - | waits (UNMET.md) |
| ratings (added) | no terminal pair beyond the kit rating | 0 | 0 | 0 (every bench, 5 corners) | pass |

With the switch attached the LNA measures, at typ: S21 17.40 dB, NF 1.71 dB, S11 -17.1 dB,
S22 -11.9 dB, 6.53 mA. Worst: S11 -12.1 dB (fast), S22 -11.7 dB (slow/sf), S21 15.8 dB
(slow). Isolation of the switch alone with en low: -64 dB.

The table above is the sizing's five-corner run. The sign-off run (`make switch-check`,
`make switch-postlayout`: typ/slow/fast x 0/27/85 C, short benches) and the datasheet built from
it are in `datasheet.md`.

### Schematic against post-layout (issue 16 item 2)

Extracted view: klayout-pex 2.5D RC (`make switch-pex`, pex/README.md "bypass_sw"), the
per-finger view (pex/kpex2spice.py keeps every MOS finger as its own instance: XS1__f0..f27,
XS2__f0..f27, 63 instances for the 9 schematic devices, each finger on its own nodes with kpex's
as/ad/ps/pd), 444 R, 402 C (C total 165 fF), of the layout drawn with the Via1-column MOS macro
(gen_lna's `stripe_vias`: a Via1 every 1.44 um along every source/drain stripe under a 0.21 um
Metal2 strip; the stripes had two Via1 at their end before). Every row ran on it at
typ/slow/fast x 0/27/85 C (`make switch-postlayout`: 45 bench jobs, 3 min 42 s on 3 jobs; the
schematic run 30 s). In the LNA-mode rows the switch's extracted view is attached to the LNA's
schematic. Measured 2026-12-16 (the figures before were the merged view of the old macro: IL
1.378 dB typ, 1.498 dB slow@85C). Re-run after the supply straps widened to 0.6 um (`WIDE_STRAP`,
the shunt's vss source): IL 1.459 dB at slow@85C (`make switch-postlayout`, datasheet.md); the
per-pair table below is the run before it, within 0.001 dB.

| row | limit | schematic typ | schematic worst | post-layout typ | post-layout worst | post-layout margin |
| --- | --- | --- | --- | --- | --- | --- |
| il | <= 1.5 dB | 0.841 | 0.963 (slow@85C) | 1.336 | **1.459 (slow@85C)** | **+0.041 dB** |
| s11_bypass | <= -10 dB | -18.6 | -17.7 (slow@85C) | -15.2 | -14.5 (slow@85C) | +4.5 dB |
| s22_bypass | <= -10 dB | -18.6 | -17.7 (slow@85C) | -15.1 | -14.5 (slow@85C) | +4.5 dB |
| p1db_in | >= 0 dBm | >= +2 (not reached) | >= +2 | >= +2 (not reached) | >= +2 | >= +2 dB |
| iip3 | >= +10 dBm | +31.7 | +29.8 (slow@85C) | +31.4 | +29.3 (slow@85C) | +19.3 dB |
| supply_current | <= 0.1 mA | 10 nA | 66 nA (fast@85C) | 10 nA | 66 nA (fast@85C) | +0.1 mA |
| lna_rows | 0 failed | 0 | 0 | 0 | 0 | - |
| nf_delta | <= 0.3 dB | 0.030 | 0.045 (slow@85C) | 0.079 | 0.109 (slow@85C) | +0.19 dB |
| s21_delta | <= 0.3 dB | 0.052 | 0.087 (slow@85C) | 0.102 | 0.196 (slow@85C) | +0.10 dB |
| stability | mu >= 1 | 0.900 | 0.890 (fast@0C) | 0.894 | 0.889 (typ@0C) | FAIL, waits (UNMET.md) |
| mode_time | <= 1 us | 11 ns | 12 ns (slow@0C) | 12 ns | 12 ns | +0.99 us |
| ratings | 0 | 0 | 0 | 0 | 0 | - |

IL post-layout at every pair (dB; margin to 1.5 dB):

| | 0 C | 27 C | 85 C |
| --- | --- | --- | --- |
| typ | 1.303 (+0.197) | 1.336 (+0.164) | 1.424 (+0.076) |
| slow | 1.330 (+0.170) | 1.365 (+0.135) | **1.458 (+0.042)** |
| fast | 1.299 (+0.201) | 1.334 (+0.166) | 1.422 (+0.078) |

What the layout costs is series resistance: ~5.0 ohm of wiring with each device's fingers tied
(rfin pin to XS1 0.97, XS1 to XS2 3.06, XS2 to the rfout pin 0.99 ohm; `rnet_report.py`; each
finger on its own 3.7-5.8 ohm from the rfin pin, 3.7-6.0 ohm from the rfout pin and 5.3-6.2
ohm from XS1 to XS2's fingers), i.e. +0.50 dB IL at typ, and capacitance (S11 -18.6 -> -15.2 dB
at typ). IL passes at slow@85C by 0.041 dB: below the 0.2 dB the sizing search required of the schematic (`arquel switch size
--margin 0.2`); UNMET.md holds that margin as a row. The first extraction found mid crossing
the row through the Metal4 trunk (36 ohm, IL 3.65 dB at typ); naming mid the source of all three
lv devices fixed it (pex/README.md).

What the Via1 column bought, same per-finger converter and gen_switch.py, gen_lna's
`STRIPE_VIAS` off (the old macro) against on: the tied-finger resistances 1.40 / 3.59 / 1.42 ->
0.97 / 3.06 / 0.99 ohm, IL -0.078 to -0.080 dB at every pair (slow@85C 1.536 -> 1.458 dB: the old
macro fails 1.5 dB on the per-finger view). What it cost: each stripe's Metal2 strip runs beside
its neighbours', so the off series devices' drain-source capacitance grows (extracted mid-rfin
6.2 -> 16.9 fF, mid-rfout 6.2 -> 16.9 fF; C total 129 -> 165 fF). In LNA mode that is seen at
every pair: isolation -38.8 -> -35.6 dB, nf_delta 0.087 -> 0.109 dB and s21_delta 0.162 -> 0.196
dB (slow@85C), mu 0.01 lower (0.918 -> 0.908 at slow@85C, LNA alone 0.924), and the LNA's own S22
with the switch attached -10.44 -> -10.05 dB at slow@0C (limit -10 dB; the LNA alone -12.41 dB):
every LNA row still passes, S22 by 0.05 dB.

The LNA-mode bench (`benches/sw_lna.cir.j2`) has no `.nodeset` any more: the one it had stopped
the LNA's operating point at slow@0C ("timestep too small" in XQ1_0, with the LNA alone and with
the switch) since the LNA gained its power-down devices; without it every corner set x 0/27/85 C
converges to the same node voltages (within 2 uV) where both converged.

Layout: `make switch-layout switch-drc switch-lvs` (193.7 x 25.8 um = 0.00499 mm2 since mid is
every device's source). Kit full DRC with the extra rules and `--antenna`: **0 markers**. Kit
LVS (deep): **"Congratulations! Netlists match."** (52 s for the three targets on 2 DRC
processes, Via1-column macro). `make switch-signoff` (layout, DRC, LVS, extraction, post-layout
check) was last timed with the old macro: PASS, 8 min 14 s on the shared machine (the DRC alone
took several minutes under the machine's load; ~20 s when it is idle).

Planted faults, in `make faults` (faults/run_faults.py) and in `tests/test_switch.py`: the
series devices at a quarter of their width (faults/sw_missized.patch) fail IL (2.72 / 3.08 /
2.61 dB at typ / slow / fast; the committed sizing passes), and XS1's gate left unrouted in the
layout (faults/sw_floatgate.patch, a patch to the generator) fails LVS.

![layout](layout.png)

## Not done, and why

- **stability (LNA mode)**: mu_min 0.89-0.92 with the switch attached. It fails the frozen
  limit because the LNA alone measures 0.895-0.93 (Q2's Cbc; UNMET.md). With the chosen 5 um
  shunt (~130 ohm) the switch lowers mu by <= 0.005 on the schematic; its extracted view
  (per-finger, Via1-column macro) by 0.006-0.016 (0.908 against 0.924 at slow@85C; 0.006 with
  the old macro). A 20 um shunt raised it (0.914 against 0.905 at typ) at the cost of a longer
  row. The test (schematic, typ) allows the switch 0.01. When the LNA is
  fixed, the search should weigh mu (a wider shunt).
- **area_combined**: the LNA + switch are not laid out whole yet (front-end, issue 16 item 6).
  Estimate: 0.039 + 0.005 mm2 (this layout's bounding box) + wiring, ~0.046 mm2 against 0.05.
  This layout is one long row (193.7 x 25.8 um), with the four rppd turned across the row. A
  two-row placement would square it before it goes beside the LNA.
- **Power-down.** The LNA now has its pin (`pd`, last pin, high = off; issue 16, item 2 on
  branch wip-pd). Powered down with its ports held to vss by 21 kohm (this switch's RM) it
  measures 0.000 V on `in` and `out` at every corner set x 0/27/85 C and nA of supply current;
  pd at this switch's 1.2 V en level also powers it down (<= 31 nA). With DC-blocked ports its
  nodes float at leakage-set levels (in <= 0.33 V, out <= 1.09 V). The bypass benches still stand
  in for the powered-down LNA with DC-coupled 0 V ports. The mode bench times the switch alone.
  The bench still needed is `sw_lna` in transient: the LNA (its pd pin driven by en: both are
  high for bypass) and the switch together, en stepped, gain settling at the output. The LNA's large-signal rows with the
  switch attached (IIP3, P1dB) also need a combined two-tone/compression bench.
- **Post-layout IL margin**: 0.041 dB at slow@85C (UNMET.md; per-finger view, Via1-column
  macro). The Via1 column along every stripe (gen_lna's MosMacro, shared with the LNA) is now
  taken: -0.08 dB at every pair, at the price of ~10.7 fF more drain-source capacitance per
  series device (its Metal2 strips side by side; above). Levers left: more Via2 per stripe (two
  per strap now, where it crosses its 1 um track), wider RF tracks (3 um took the old macro's 6.4 ohm to 4.5 ohm, but
  +45 % area and +25 fF), or a resize with the extraction in the loop (wider series devices,
  against S11 and the LNA-mode rows, where the LNA's S22 with the switch attached has 0.05 dB
  left at slow@0C), as the LNA's issue 14.
- **Mode change on the extracted view** runs (sw_mode: 10-11 ns), but it is the switch alone;
  the combined bench waits for the LNA's power-down pin (above).
- **No Monte Carlo** (nothing in the switch is matched).
- **sf/fs corners** were not run post-layout (the sign-off set of the specification is typ and the extremes
  at 0/27/85 C); `SW_CORNERS=typ,slow,fast,sf,fs make switch-postlayout` runs them.
