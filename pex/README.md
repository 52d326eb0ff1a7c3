# RC extraction of lna_nc (`make pex`, `make postlayout`) and bypass_sw (`make switch-pex`)

`make pex` turns `build/layout/lna_nc.gds` (+ `lna_nc.cdl`, both from `make layout`) into
`build/pex/lna_nc_pex.spice`. That file is the extracted view the arquel benches simulate
(`arquel check --source pex`). `make postlayout` runs the short benches at typ, slow and fast,
every row including IIP3, P1dB and the supply bench, writing `build/check/pex.json`. It then
calibrates the trim on the extracted netlist (`build/pex/trim_pex.csv`). It exits 2 if any row,
invariant or trim corner fails.

| file | what it does |
| --- | --- |
| `requirements-kpex.txt` | pins `klayout-pex==0.6.12` (and its `klayout==0.30.12`). They go into `build/kpex-venv`, made with Python 3.12 by `mk/pex.mk`. |
| `kpex_rc.py` | runs kpex with our tech-info override for the EmWind layer (see below), using the kpex venv's Python, and two speed patches that leave its output unchanged (below) |
| `extract.sh` | one extraction of any block: kpex, then `kpex2spice.py`. The cell is the schematic's first `.subckt`; the view is `OUTDIR/<cell>_pex.spice`. `make pex`, `make switch-pex`, `tests/test_pex.py` and `tests/test_switch_pex.py` use it. |
| `kpex2spice.py` | maps kpex's netlist back to the schematic's devices and nets, and writes the extracted view |
| `rnet_report.py` | diagnostic: the effective wire resistance from each device terminal to its net (`build/pex/rnet.txt`): each MOS finger's (`XS1__f3.d`) and each device's with its fingers tied (`XS1.d`) |
| `trim_pex.py` | `arquel.trim.calibrate(netlist_text=…)` on the extracted view |

## The RC route, and why this one
kpex's 2.5D engine in `--mode RC` stops on this layout with the error "the tech info can't model
... emwind_drw (33/0)". This is how it arises:
- kpex's IHP LVS deck joins the npn13G2 emitter terminal to Metal1 through the emitter window:
  `connect(npn13G2_e_pin, emwind_drw)` and then `connect(emwind_drw, metal1_con)`.
- kpex 0.6.12's tech info (`ihp-sg13g2_tech.pb.json`) has no layer for EmWind.
- The resistance network would therefore leave the emitters off their nets, and kpex refuses to
  build it.

**Our route:** kpex RC itself, with a tech-info override (`kpex_rc.py`). The override is a copy
of the packaged JSON with one more LVS computed layer, `emwind_drw`, drawn on Metal1's GDS pair
8/0 (`process_layer_name` Metal1). kpex then puts the emitter-window shapes on their net's Metal1
conductor, and the emitter terminal becomes a port on that Metal1.
- Every EmWind shape lies under the emitter's Metal1: 24 shapes, 1.512 um2, 0 um2 outside
  Metal1, checked on the GDS. So the merged Metal1 polygon is unchanged, for the capacitance and
  for the sheet resistance.
- The emitter's own contact resistance is part of the kit's HBT model. Nothing is counted twice.
- kpex has no CLI option for a tech file, so the script patches `PDK.config` in its own process.
  No file of the installed package is changed.

Why not the alternatives:
- **KLayout's own wire-R extraction merged with kpex C:** this would mean writing our own R
  extractor plus the merge of two node sets. kpex already runs KLayout's `RNetExtractor` on the
  same LVS database as its C engine. Once the tech info knows EmWind, R and C come out on one
  consistent node set.
- **Magic:** per KIT-NOTES it loses the HBT emitter net and swaps le/we.
- **CC mode only:** it has no wire resistance. On this layout the resistance is the dominant
  parasitic (see Findings).

kpex settings:
- `--2.5D --mode RC`.
- `--blackbox true`: the cap_cmim stay kit devices. Their Metal5/TopMetal1 plates are still
  conductors, so the plate-to-substrate and plate-to-wire capacitance is extracted. Without it,
  kpex "white-boxes" the MIM caps into its own plate capacitances.
- `--reduce ticer --reduce-tau 0.1p`: eliminates nodes with a time constant of 0.1 ps or less,
  which cut R from 5492 to 372 elements. Checked against the unreduced network: S21, NF, S11, S22
  and supply rejection agree within 0.01 dB at typ.

## What `kpex2spice.py` writes
kpex writes every MOS finger as its own device `$N`, with one node per finger terminal, and its
own pin order (for lna_nc `in trim0 trim1 trim2 vdd out vss`). The cell and the pin order of the
view come from the schematic's `.subckt` line, so the converter serves every block; it knows the
terminals of npn13G2, rppd, cap_cmim and the hv and lv MOS. A schematic MOS `w` is the total width
of its `ng` fingers (the kit's convention, and the W the CDL hands LVS), so the schematic's W is
`w*m` and the layout's the sum of its fingers' widths.

The converter matches layout nets to schematic nets. The pins are the anchors; colour
refinement of the device–net graph does the rest. MOS fingers on the same nets and L are combined
by summed W, as LVS does. kpex's own LVS does not combine fingers, so its cross-reference is not
used. The converter then:
- Checks every device against the schematic: MOS L and total W, and every finger of width
  `w/ng` (`ng*m` of them), HBT Nx, rppd w/l, cap_cmim w/l. It stops with a message naming the
  schematic device and kpex's fingers on any difference, including "layout older than the
  netlist".
- Writes the schematic's pin order: `.subckt lna_nc in out vdd vss trim0 trim1 trim2 pd`.
- Writes the npn13G2, rppd and cap_cmim (one layout unit each) as one X line per schematic
  instance, with the schematic's name, model and parameter text verbatim, e.g.
  `XQ1_0 x__P0_Metal1 in__P2_Metal1 vss__P4_Metal1 vss__P4_Metal2 npn13G2 Nx=1`. All names are
  kept, including the unit devices XQ1_0..XQ1_3 and XQ2A_0.., so `@q.x1.xq1_0.qnpn13g2[ic]`
  works.
- Writes every MOS finger kpex reports as its own instance `<schematic name>__f<k>` (k = 0.. in
  kpex's device order), on that finger's own d/g/s/b nodes of kpex's network: no node of one
  finger is merged with another's, so the metal between the fingers stays in the view. Model and
  parameters are the schematic's with `w=<finger width> ng=1 m=1`, plus kpex's own
  `as ad ps pd` for that finger, e.g. `XSRB__f1 rbs__P0_nSD pdb__P1_GatPoly vss__P6_nSD vss
  sg13_hv_nmos w=2e-06 l=0.45u ng=1 m=1 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06`. These
  carry the layout's shared diffusions (a diffusion between two fingers is split between them);
  the kit models take explicit areas when as > 0. Fingers alternate drain and source, so each
  finger's d and s are set by net, and its as/ad, ps/pd swapped with them when kpex named them the
  other way. `pex_report.json` maps each schematic instance to its instances in the view
  (`devices`: `XS1 -> [XS1__f0 .. XS1__f27]`, `XQ1_0 -> [XQ1_0]`) and each of those to kpex's
  device (`kpex_devices`). Consumers that need the schematic device take `name.split("__f")[0]`:
  the rating check counts a device once over its fingers (worst finger named), `rnet_report.py`
  lists each finger's terminal and the device's terminal with its fingers tied.
- Stops if a net's nodes are not all joined by resistors: with no merge, a finger whose terminal
  has no wire to the rest of its net would float (none does on lna_nc or bypass_sw).
- Keeps the parasitics as plain elements: `R1 …` (wires, vias, contacts) and `C1 …` (to vss,
  which is the substrate net, and coupling caps between nets).
- Names the nodes: a node that is a whole net takes the schematic net name, so `v(x1.x)` works;
  any other node is `<net>__<kpex node>`.
- Sums parallel capacitors, which is exact.
- Moves coupling capacitors below `PEX_CC_MIN` (0.1 fF) to vss at both ends. This cuts them from
  3428 to 794, so each node keeps its total capacitance. Without it, thousands of sub-fF couplings
  make ngspice's matrix nearly dense: the transient benches took 404 s per corner, and now take
  115 s. Error against keeping every coupling is 0.02 dB on this layout. In a capacitance-only
  test (R zeroed) it is 0.13 dB on S11 and 0.4 dB on supply rejection.
- Identical devices on the same nets (the Q1 units, the Q2A/Q2B units) take kpex's devices in
  kpex order; which physical one is "Q2A_0" has no electrical meaning.

What keeping the fingers apart changes (2026-12-16: one kpex netlist of the lna_nc layout of
that evening, through the merging converter of the previous commit and through this one,
`build/finger_work/`; `arquel check --short --small-only`, trim codes from `trim_table.csv`):

| lna_nc | S21 min | NF max | S11 max | supply current |
| --- | --- | --- | --- | --- |
| typ, merged | 15.784 dB | 1.957 dB | -11.77 dB | 5.899 mA |
| typ, per finger | 15.833 dB | 1.958 dB | -12.31 dB | 5.889 mA |
| slow 85 C, merged | 15.056 dB | 2.513 dB | -10.34 dB | 6.566 mA |
| slow 85 C, per finger | 15.122 dB | 2.514 dB | -10.78 dB | 6.555 mA |

Two effects, measured apart with a third view (per-finger nodes, as/ad/ps/pd left out so the kit
computes them): the metal between the fingers alone costs 0.008 dB of S21 at typ (15.777 dB),
moves S11 by 0.03 dB and the current by -0.010 mA. The larger part is the junction areas: the
merged view wrote `w=14u ng=1 m=7`, and the kit then gives each of the m copies its own end
diffusion on both sides (w * 0.34 um), while the layout shares a diffusion between neighbouring
fingers (kpex: 0.19 um per side). The smaller drain capacitance on x and out gives +0.06 dB of
S21 and 0.56 dB of S11. Two-tone and compression at typ (full short benches): IIP3 -8.685 ->
-8.637 dBm, P1dB -18.581 -> -18.537 dBm. The view has 134 instances instead of 49 (113 PSP
fingers instead of 28 MOS devices): the full short check at one corner took 128 s instead of 75 s
on 3 jobs. In Monte Carlo each finger draws its own mismatch: the kit's Vth and mobility terms
scale with 1/sqrt(m*w*l), so they are unchanged in distribution, but its w and l offsets are
drawn per instance and were shared by the m copies of a merged device (a 10-sample run at typ
on the per-finger view: yield 1.0).

If the layout does not match the schematic, for example a layout with RF shorted (faults/lna_rfshort.patch), the strict
conversion (what `make pex` runs) fails. `--layout-names-on-mismatch` writes a layout-named view
instead: every layout device appears as `X<kind>_<kpex id>` with layout net names, in the same
syntax. The test uses it to simulate the faulty layout.

Not modelled, as kpex reports:
- 48 Cont shapes inside the HBTs (collector/base contacts): those terminals sit on the Metal1
  above.
- NWell sheet resistance: PMOS bulks are ideal on vdd.
- The substrate: npn/rppd substrate terminals are ideal on vss.
- Inductance.

## Findings
The first layout left every terminal on single 0.19 um vias and minimum-width tracks (90-150 ohm
from devices to their nets; post-layout current 1.9 mA against 5.1 mA). Via arrays, wide
straps and trunks, and port pin shapes fixed the resistance. What remained was capacitance on
the high-impedance nodes, x (Q1's collector) and b3 (Q3's base behind CHP): 63 and 41 fF with
the row placement of that time, post-layout S11 -7.4 dB at typ. The placement now keeps them
local (layout/README.md) and the sizing was retuned for the rest (README, engineering notes).
`make pex` prints the worst terminal-to-net resistances; for the capacitance per net, read
`pex_report.json` (`c_by_net_f`).

With Q1 and Q2 split into unit devices (issue 7 follow-up, README engineering notes) the HBT row
is longer: x 36 fF, in 36 fF, out 59 fF (Q2 in eight units gave in 43 fF, out 65 fF, which is why
it is four). What the extraction still costs is about 1.5 dB of S21 at typ. Part of it is the
emitter return: the Q2 emitters see 1.2-1.8 ohm to the vss pin (`rnet.txt`), about 7 % of gm2.
It is not the width of the Metal3 bus under the HBT row: a 12 um bus (DRC clean with the 0.6 um
M3.f space) left these figures and S21 unchanged within 0.02 dB, so it was not kept. The
resistance sits in the emitter straps and vias and in the path to the pin.

Issue 20 took that apart with the loss report below and changed the layout (layout/README.md,
"Post-layout losses": each change with its before/after figures). Two things about the
extraction itself were learnt on the way:
- kpex puts an npn13G2's emitter terminal on ONE emitter window's Metal1: an Nx 4 device's
  whole current then crossed that window's 8 Via1 (1.13 ohm) where in silicon each window feeds
  its own (0.28 ohm). The layout now joins the emitter islands with one Metal1 plate, so the
  extracted network shares the current as the silicon does.
- Every via is 9 ohm in kpex's network, and every cut is a node it meshes: the view's size and
  kpex's run time follow the via count (137 s for the landed layout, about 11 min on one core
  for the adopted one, under 2 min with the speed patches below). Big strap-on-track arrays coarsen
  past 160 cuts (`BIG_ARRAY`), supply doubles take a via every 2.88 um.

## kpex's run time: two patches, the same netlist
On the issue-20 layout kpex took 11 min on one core, and CI extracts four LNA layouts. Sampling
its stack showed where: the capacitance distribution (each capacitance split over the Voronoi
cells of the resistor network's nodes, in pure Python; every doubled via is a node) ran three
times on the same results (the CSV, the netlist expander, the RC check), each cell was cut by
the half-plane of every other node in x order, and echoing the 60,000-line netlist to the log
through `rich` cost a minute. `kpex_rc.py` computes the summary once (each caller gets a deep
copy) and cuts a cell by the nearest nodes first, skipping a half-plane that holds the whole
bounding box and stopping where none is left or no farther node can reach the box; `extract.sh`
logs at `info`. The reduced netlist of the clean LNA layout came out the same file but for its
date line, in 1 min 54 s. `python pex/kpex_rc.py --selfcheck N` compares every cell's area with
kpex's own on N random areas (within 1e-9 of the area; the largest difference is 4e-16: the
same half-planes, other rounding), and a cell cut without its nearest neighbour is caught
(tests/test_pex.py). `KPEX_SPEED=off` runs kpex alone.

## Loss report (`arquel losses`, run by `make pex`)
`designs/<block>/postlayout.yaml` names the net families, the mirror, the emitter net, the
branches and the layout targets. At its corner and code, one ngspice process runs the extracted
view with every wiring resistor written as `{max(R*kr_<family>, 1m)}` and every wiring
capacitor as `{C*kc_<family>}` (a capacitor belongs to the family of its end not on a supply),
one candidate per family shorted or removed (the models load once); a second runs the schematic;
two more the operating points of both (`benches/oppoint.cir.j2`: mirror sources, emitters,
branch currents). Output: `build/<block>/pex/losses.md` (the tables, also in the datasheet) and
`losses.json`. `make postlayout` then runs `arquel losses --check --postlayout
build/lna_nc/check/pex.json`: the gaps at typ and the target pair's rows at its calibrated code;
a failing target fails the run unless UNMET.md lists it (`gap_s21 (pex)`, `gap_current (pex)`).
Shorting every wiring resistor gives the schematic's current back exactly (the current gap is all
wiring resistance); the remaining S21 gap splits into resistance and capacitance.

## bypass_sw (`make switch-pex`)
`make switch-pex` regenerates the switch layout and runs the same `extract.sh` into
`build/bypass_sw/pex/bypass_sw_pex.spice` (about 40 s on 3 threads; the 28 fingers of each
series device as XS1__f0..XS1__f27 and XS2__f0.., 63 instances for 9 schematic devices, ~440 R
and ~400 C after TICER). `make switch-postlayout`
runs `arquel switch check --source pex` on it at typ/slow/fast x 0/27/85 C. The LNA-mode rows put
the switch's extracted view beside the LNA's schematic.

What the extraction found:
- **mid crossed the row.** The generator (layout/gen_switch.py, through gen_lna's MosMacro) puts
  sources on the row's lower side and drains on the upper side. With mid as XS1's source but
  XS2's and XSH's drain, mid had tracks in both channels and was joined by the Metal4 trunk at the
  row's far end: 36 ohm from XS1 to XS2 (`rnet_report.py`), post-layout IL 3.65 dB at typ
  (schematic 0.84 dB). d and s of a MOS are interchangeable, so the template now names mid as the
  source of all three devices: one track in the lower channel, 3.6 ohm, IL 1.38 dB at typ.
- **What is left is series resistance.** rfin pin to XS1 1.4 ohm, XS1 to XS2 3.6 ohm, XS2 to the
  rfout pin 1.4 ohm: ~6.4 ohm, which is the ~0.55 dB the extracted IL loses at typ (0.087 dB per
  ohm at 50 ohm). Most of it is each finger's pair of Via1 and its single Via2 (~10 ohm per
  stripe, 14 stripes in parallel). 3 um Metal3 tracks (1 um now) took it to 4.5 ohm but made the
  block 45 % larger (0.0077 mm2) and added 25 fF; not adopted. More Via1/Via2 per stripe would be
  the lever (MosMacro is shared with the LNA, whose extraction must not move).
- **The fingers are not fed equally.** The views before 2026-12-16 merged the 28 finger nodes of
  each terminal into one. Each finger's own terminal is 3.0-5.2 ohm from the rfin pin and
  5.1-6.0 ohm from XS1's fingers to XS2's (`rnet_report.py`, per finger), against 0.9 and 3.0 ohm
  with the fingers tied. The geometry does not change (kpex's per-finger as/ad/ps/pd add up to
  the kit's figures for ng=28). Same extraction (layout from layout/gen_switch.py of this
  commit), merging and per-finger converter, `arquel switch check`:

  | pair | IL merged | IL per finger | S11 bypass | isolation (LNA mode) | s21_delta |
  | --- | --- | --- | --- | --- | --- |
  | typ 27 C | 1.255 dB | 1.322 dB | -15.77 -> -15.18 dB | -38.8 -> -35.9 dB | 0.077 -> 0.102 dB |
  | slow 85 C | 1.376 dB | 1.445 dB | -15.10 -> -14.57 dB | -38.6 -> -35.7 dB | 0.150 -> 0.195 dB |

  At slow 85 C: nf_delta 0.085 -> 0.108 dB, IIP3 29.8 -> 29.3 dBm, P1dB and the ratings row
  unchanged (>= +2 dBm, 0 violations); every row still passes (stability waits, UNMET.md). The
  full check of one pair took 29 s instead of 6 s (59 PSP fingers instead of 5 MOS devices).
  About 0.02 dB of the 0.068 dB IL step is `PEX_CC_MIN`, not the metal: the 0.1 fF rule is
  applied per node pair, and the fingers' couplings, each below it, go to vss where the merged
  nodes had summed them above it (gate-to-mid coupling 1.6 fF -> 0). With every coupling kept
  (`--cc-min 0`) IL at slow 85 C is 1.367 merged and 1.416 dB per finger (+0.049 dB), isolation
  -37.5 and -33.5 dB; on the LNA the rule moves the same figures the same way in both views
  (S11 0.28 and 0.32 dB at typ).
