# Figures not yet met

The one list of targets that wait (BRIEF: "Figures not yet met"). CI prints it on every run
(`arquel unmet`); `make release` refuses while it holds a row. A row leaves only when the
figure is measured and met by the command named in its issue.

| block | row | target | measured | why |
| --- | --- | --- | --- | --- |
| lna_nc | post-layout margins and MC yield (issue 15) | >= 0.5 dB S21/NF/S11/S22, >= 1 dB IIP3/P1dB, >= 0.5 mA current, over the 15 corner/temperature pairs; post-layout MC 200 yield 100 % | make pex postlayout on the issue-20 layout (same sizing): supply current +0.13 mA (fast@85C, 7.87 mA at code 4) is below the 0.5 mA margin; S21 +0.61 (slow@85C), NF +1.15, S11 +1.56, S22 +0.56, IIP3 +2.52, P1dB +2.61 meet; post-layout MC 200 at typ: yield 100 % (S21 mean 16.30, sigma 0.25, min 15.65) | the layout now keeps more of the schematic's current, so at fast/85 C the trim's code 4 draws 7.87 mA against the 8 mA row; the trim picks the code for gain, not for current margin (issue 23) |
| lna_nc | closed-loop sizing (issues 14, 42) | `arquel size` finds designs: search variables the design's own quantities (branch currents, A, gm1*RF, Q3's current, unit counts, the stabiliser's R and C) mapped to sizes by the hand analysis, its start the hand-analysis point for the spec at hand; >= 30 % feasible over 64 evaluations on the default spec and a searched candidate adopted whose post-layout worst margin beats the start point's (or the report says none does); make lna qualifying each candidate once (the content-keyed cache of the post-layout results); post-layout MC 200 at typ/27 C and slow/85 C; CI's retarget test on a variant the start point fails; make retarget passing its variants | the search is a seeded trust-region local search from the committed sizing (feasibility first, feasible fraction per batch in the log and report); on the low_current variant (supply current <= 6 mA) it found 0 feasible of 12 evaluations (2 x 6; binding: supply current +0.22 mA at typ, +0.73 mA at slow@85C; arquel retarget, this session); the 64-evaluation run on the default spec, the design-quantity variables, the hand-analysis start, the cached post-layout reuse and the slow/85 C Monte Carlo are not built; CI's retarget test still sizes the low-noise variant, which the start point meets | the search works in the sizing's own variables around the committed point: a 25 % current cut is far outside its first radius, and the hand-analysis start that would place it there is not written (next: arquel/handcalc.py's relations inverted per design quantity) |
| bypass_sw | stability (schematic) | mu >= 1 from 10 MHz to 50 GHz with the switch attached (en low), every corner (issue 16) | mu_min 0.979-1.05 (make switch-check, typ/slow/fast x 0/27/85 C, 2026-12-17, the LNA with its input stabiliser: issue 22); below 1 at fast@0C 0.979, fast@27C 0.987; the LNA alone 1.035-1.061 | the off switch's series devices add their in-to-out capacitance to Q2's Cbc, the loop the LNA's stabiliser damps: with the switch attached mu falls by up to 0.056 (fast@0C). Needs the stabiliser sized with the switch attached (the sw_lna bench's mu as a constraint of arquel size) or a switch with less off-state in-to-out capacitance |
| bypass_sw | stability (pex) | as above, the switch's extracted view attached to the LNA's schematic, typ/slow/fast x 0/27/85 C | mu_min 0.951-1.00 (make switch-postlayout, 9 pairs, 2026-12-17; fast@0C 0.951) | as above: the extracted switch adds wiring capacitance across in-out |
| bypass_sw | post-layout IL margin (issue 16) | >= 0.2 dB IL margin after extraction at every pair (the margin `arquel switch size --margin 0.2` asks of the schematic) | IL 1.459 dB at slow@85C against 1.5 (+0.041 dB); 1.299-1.459 over typ/slow/fast x 0/27/85 C (margin < 0.2 dB at 8 of 9 pairs; fast@0C +0.201), schematic 0.81-0.96 (make switch-postlayout on the per-finger extracted view of the Via1-column MOS macro, 2026-12-16) | ~6.4 ohm of series wiring (per-stripe Via1/Via2 of the 28-finger devices, tracks); needs a switch MOS macro with more vias (gen_lna's is shared with the LNA) or a resize with the extraction in the loop (designs/bypass_sw/README.md) |
| bypass_sw | area_combined (issue 16) | LNA + switch laid out whole <= 0.05 mm2 | switch alone 0.00499 mm2 (bbox 193.7 x 25.8 um), LNA 0.039 mm2; not laid out whole | front-end layout (issue 16 item 6) |
| bypass_sw | mode change with the LNA (issue 16) | gain within 0.5 dB of final <= 1 us after the en edge, LNA power-up included | switch alone: tens of ns (sw_mode bench) | the LNA's pd pin exists (nA powered down, ports 0 V when held by RM); the combined transient bench (LNA pd driven by en) named in designs/bypass_sw/README.md is not written |
| mixer_iq | post-layout figures (issue 17) | every row of designs/mixer_iq/spec.yaml after extraction, worst corner | schematic only: every row met at typ/slow/fast (CG 25.4 dB, DSB NF 3.59 dB at 0.5 GHz, IIP3 -11.73 dBm, P1dB >= -22 dBm, I/Q 0.038 dB / 0.30 deg MC 50, LO leak -132 dBm, IF BW 39 MHz, area 0.0075 mm2) | extraction and the post-layout re-run not started; IIP3 has 0.27 dB of margin at slow (designs/mixer_iq/README.md) |
| mixer_iq | area_combined (issue 17) | LNA + switch + mixer laid out whole <= 0.06 mm2 | mixer alone 0.0075 mm2, switch 0.0053, LNA 0.039; not laid out whole | front-end layout not started |
| mixer_iq | xschem view, datasheet (issue 17; issue 30) | xschem netlist equal to the tool's; datasheet | none (the mixer's planted faults, mis-sized Q+ switch and swapped LO phases, are caught by `make faults` since issue 41) | not started |
| lna_nc | ratings (schematic) | no npn13G2 terminal pair above 1.5 V (substrate pairs included) in any bench, up to the specification's levels (compression sweep to the p1db_in limit -22 dBm, two tones at -30 dBm each, the supply tone), every corner (issue 40) | XQ3 B-sub at -22 dBm: 1.692 V typ, 1.573 V slow@85C, 1.715 V fast@0C; two-tone 1.651 V typ; maximum input (first pair at 1.5 V, 2 GHz) -25.9 dBm slow@85C, <= -36 dBm typ and fast@0C (make headroom, designs/lna_nc/headroom/table.md) | Q3's base is the highest HBT node: b3 = Q2's Vce (model box >= 0.4 V at the lowest corner) + out's swing (>= 0.13 V at -22 dBm for S21 >= 15 dB) + RE drop + Q3's Vbe (0.84-0.87 V), with ~150 mV of corner spread from Q3's base current through XSRT/RT/RH: ~40-50 mV (~2 dB) short at fast@0C in the best attempt (designs/lna_nc/headroom/README.md). Attempts, each held by arquel check at typ/slow/fast (maximum input typ / slow / fast): (A1) divider m-vss 1000u: -31.4 / -22.8 / -34.6 dBm, Q2 Vce 0.372 V out of the model box at slow; (A2) divider 400u: -25.3 / -19.7 / -27.2 dBm, Q2 Vce 0.294 V out of the box at slow; (B1) stiffer b3 feed + Q3 Nx 10, RE w 10u: -23.9 / -20.8 / -24.8 dBm, every row met at the three corners but layout 0.0424 mm2 against 0.04 (best figure: -24.8 dBm worst corner, not carried: area); (C1) MIM b3-vss: <= -36 / -23.7 / <= -36 dBm, S11 -9.37 dB at slow, mu 0.96-0.97; (BC1) B1+C1: -22.1 / -18.6 / -23.1 dBm, S11 -9.43 dB at slow, 0.0432 mm2. Next: b3 biased from a Vbe replica (the ~55 mV spread left in B1) and the area traded back |
| lna_nc | ratings (pex) | as above, on the extracted netlist, every corner/temperature pair (issue 40) | XQ3 B-sub at -22 dBm on the extracted netlist: 1.669 V typ@27C, 1.552 V slow@85C, 1.694 V fast@0C; maximum input -25.0 dBm at slow@85C, -30.1 to -34.6 dBm at the 85 C and slow pairs, at or below -36 dBm at the rest (make postlayout: 15 pairs at their post-layout codes, this session's code) | as the schematic row: the extracted view keeps the schematic's bias levels (b3 DC within a few mV) |
| lna_nc | gap_s21 (pex) | extracted S21 (min over 0.2-4 GHz) within 0.8 dB of the schematic, same sizing, typ, code 3 (issue 20; designs/lna_nc/postlayout.yaml) | 1.155 dB (make postlayout, this session: the bench with band-edge points; 1.11 dB before); slow@85C at its code: 15.61 dB, target >= 15.5 met | `arquel losses` splits it: every wiring resistor shorted gives back 0.68 dB, every wiring capacitor removed 0.47 dB (x 0.17, b3 0.13, out 0.14). Attempts, each measured (layout/README.md, "Post-layout losses"): (1) Via1 columns + full-width emitter straps 1.58 dB; (2) emitter plate, pins on buses, mirror source plate 1.15 dB; (3) vss bus nearest + Metal4 doubles 1.26 dB; (4) 1 um x/b3 tracks 1.17 dB; (5-9) trim-leg swap, supply straps, M5/TM1 doubles, follower at the left 1.16 dB; (10) core row (CHP, RH) above the HBT row with the follower turned over 1.09-1.11 dB. What is left is x's and b3's length (the Q1/Q2 common-centroid blocks spread x's collectors over the row) and Q2's emitter return (vss still 0.19 dB): the next step is a floorplan with P1, the trim switches and CHP over the Q1 units |
| lna_nc | gap_nf (pex) | extracted NF (max over 0.5-4 GHz) within 0.15 dB of the schematic, same sizing, typ, code 3 (issue 20; designs/lna_nc/postlayout.yaml) | +0.183 dB (schematic 1.735, extracted 1.917; +0.117 before the input stabiliser of issue 22; make postlayout, this session) | the stabiliser's layout put 9.6 fF more on `in` (kpex in-vss 53.8 -> 63.4 fF: the rppd's 6 um head and its strap on `in` across the emitter bus, and the in track 27 um longer to the Q1/Q2 blocks the macro pushed right); `arquel losses`: `in` wiring C now costs 0.030 dB of NF and 0.47 dB of S11 (0.003 / -0.08 before). Next: the MIM first in the series pair (its TopMetal1 plate on `in`, the rppd behind it to vss) and the macro where the in track already runs |
| lna_nc | gap_s11 (pex) | extracted S11 (max over 0.2-4 GHz) <= -13 dB, typ, code 3 (issue 20; designs/lna_nc/postlayout.yaml) | -12.639 dB at the 0.2 GHz band edge (make postlayout, this session; -12.69 on the former grid, -13.39 before the input stabiliser) | as the gap_nf row |
| lna_nc | pair_s21 (pex) | extracted S21 (min over 0.2-4 GHz) >= 15.5 dB at slow@85C, its calibrated code (issue 20 layout target; designs/lna_nc/postlayout.yaml) | 15.399 dB at code 7 (make postlayout, this session; 15.415 on the former grid, 15.61 before the input stabiliser; the spec row's 15 dB is met) | the stabiliser's MIM (~97 fF behind 33 ohm) loads the input at the 4 GHz band edge (schematic S21 at slow/85C 16.853 -> 16.744 dB) and its layout adds 9.6 fF on `in` (gap_nf row). A smaller MIM trades mu margin (extracted mu_min 1.069) for the band edge; `arquel size` cannot see it while the supply-current margin at fast/85 C binds its objective (issue 23) |
| lna_nc | pair_s11 (pex) | extracted S11 (max over 0.2-4 GHz) <= -11 dB at slow@85C, its calibrated code (issue 20 layout target) | -10.472 dB at code 7 (make postlayout, this session; -10.51 on the former grid, -11.56 before the stabiliser; the spec row's -10 dB is met) | as the pair_s21 row (schematic S11 at slow/85C -20.33 -> -17.09 dB) |
| lna_nc | gap_current (pex) | extracted supply current within 3 % of the schematic, typ, code 3 (issue 20) | -3.90 % (make postlayout, this session; -3.82 % in the last landing; the landed layout -8.2 %) | shorting one family at a time gives back: vdd 0.051 mA, x 0.057, vss 0.045, bias 0.044, trim 0.028. The trim legs' sources sit 5-6 mV below PB's with the supply on Metal3+4+5+TopMetal1, straps across the row and the pin at PB; moving the legs' supply side (unswapped, local trunks) gave -4.33 %. The reference path (PB drain -> RB -> XSRB, 17-19 ohm per side) holds PB at -2.4 %: RB is one square (~330 ohm), so every ohm there is 0.3 % of every branch |
| all | every gate just past its limit (issues 24, 39) | for every gate, each side and kind, a case just past its limit that fails and one just inside that passes; one item failing among many for each check over corners, ports, pins, samples or layers, each side and each term of the verdict; each worst/least/greatest value tested on unequal inputs in both orders, with a min/max-swap patch the test catches; the wide asserts tightened | built: every spec row of the three blocks at limit -/+ 0.01 (tests/test_just_past.py, table-driven from the spec files), one corner just past among passing ones in arquel check's table for each LNA row, the HBT/device ratings 10 mV past and inside for each pair kind of one device among others (tests/test_ratings.py), worst values in both orders for the band figures, Monte Carlo min/max, the datasheet's worst corner, P1dB's first crossing, the maximum-input rating and the ratings' least margin (tests/test_worst_values.py; P1dB took the first point given as its small-signal gain, now mended); not built: the trim rule at 1.01 dB, the centroid and guard gap one grid past, Monte Carlo 199 of 200, DRC one grid under a rule per layer, the single-item cases of the switch and mixer tables, one LVS port, one HBT outside the ring, one DRC layer, the min/max-swap patches, the wide asserts | issue 39 after issues 38 and 41 (its patches need their scratch copies) |
| all | independent check of each datasheet figure (issue 25) | every figure of designs/*/datasheet.md recomputed by a second method at typ and its worst corner, tight enough to catch a factor of 2, a swapped edge or sign, min for max | built for the LNA's supply, current, S21/S11/S22, NF, supply-aware NF, supply rejection, mu, K and Delta, IIP3, P1dB, maximum input, ratings and Monte Carlo statistics, and the switch's rows (tests/README.md, "Every datasheet figure checked by a second route"); their findings (supply rejection read on another grid, band edges off the grid) mended in the LNA's bench; not checked: the LNA's power-down current and area, the switch's area, every post-layout column (an extraction outside CI's budget) | power-down and area routes not written; the post-layout columns need a second extraction route |
| all | one check and one datasheet for every block (issue 26) | `arquel check` and `make signoff BLOCK=` through the same code for lna_nc, bypass_sw, mixer_iq | three flows: arquel check (LNA), arquel switch, arquel mixer | not started |
| all | CI time on 2 cores (issues 37, 40, 41) | `.ci/run` on a clean clone under 45 minutes on 2 cores | not measured on 2 cores this session: clean clones on more cores gave pytest 35 min 6 s on 6 cores (commit 4e99c45; the retarget test 1398 s) and 24 min 5 s on 8 cores (commit 6cabce2); a 2-core clean-clone run of the issue-41 branch under a load average of 9-10 gave pytest 50 min 37 s and make faults 14 min 40 s (before `--no-powerdown` cut its two post-layout rows) | the retarget test (one worker's 23 min), test_pex's three LNA extractions and make faults' scratch-copy checks; the retarget test is issue 42's to replace |
