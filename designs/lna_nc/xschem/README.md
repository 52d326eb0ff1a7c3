# xschem view of lna_nc

`lna_nc.sch` draws `../lna_nc.spice.j2` with the input stabiliser (`rs_w`, `cs_w`: XRS, an rppd from
`in` to `sn`, and XCS, a MIM from `sn` to `vss`, below the input pin), `q1_units` 4 and `q2_units`
2: 4 Q1 units and 4 Q2 units, each Q2 collector on `out` and base on `in` (no stoppers).
`lna_nc.sym` is its symbol; its pin order (in out vdd vss trim0 trim1 trim2 pd) is the `.subckt`
line xschem writes. Only the kit's symbols (`sg13g2_pr/npn13G2`, `rppd`, `cap_cmim`, `sg13_hv_pmos`,
`sg13_hv_nmos`) and xschem's `ipin`, `opin`, `iopin`, `lab_pin` are used. `lna_nc.png` is xschem's
own drawing of it (`make xschem-png`; not yet redrawn since the stabiliser replaced the Q2 stoppers:
it still shows XRC2A_0 .. XRC2B_1 and no XRS/XCS).

![lna_nc](lna_nc.png)

## Open it

    cd designs/lna_nc/xschem
    PDK=ihp-sg13g2 xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc lna_nc.sch

`PDK` must be `ihp-sg13g2`: the kit's xschemrc sources `$PDK_ROOT/$PDK/libs.tech/xschem/xschem-drc`,
and with another PDK in the environment xschem stops at start-up (`arquel xschem` sets it).

## Values

Every value the sizing sets is an expression over the `sizing.yaml` keys, so the schematic follows
whatever `arquel size` writes without an edit: `w={wp} l={lp} m={mp1}`, `Nx={nx1/q1_units}`,
`w={rs_w}`, `w={cs_w}`, and so on. Values the template fixes stay literal (XRG `l=40u`, XCG `30u`,
XRS `l=0.5u`, XCS `l=5u`, the trim multiplicities). `arquel xschem` writes the matching `.param`
lines to `build/lna_nc/xschem/lna_nc.param`; a bench that simulates the xschem netlist includes that
file before it. The kit symbols' `R=` / `C=` display texts cannot evaluate a sizing expression
(Tcl's `expr` has no SPICE suffixes), so each rppd's `value` is blank and the MIM `C=` text shows
its formula.

## Check

    make xschem                                   # XSCHEM_SIZING=... to choose the sizing
    make xschem-sizing                            # the sizing make xschem uses by default
    arquel xschem designs/lna_nc --sizing FILE    # exit 0 equal, 1 differences, 2 could not compare

The default sizing is `designs/lna_nc/sizing.yaml` once it carries `rs_w` (the sizing `arquel size`
adopts with the stabiliser), until then `tests/cases/lna_nc_stab_sizing.yaml` (the committed
values plus `rs_w` 6u, `cs_w` 12.8u). The rule is written once, in `mk/xschem.mk`;
`tests/test_xschem.py` asks make for it (`make xschem-sizing`). A sizing that adopts the stabiliser
must also carry `rt_l`, `wst`, `wsu` and `mpd`, which the view writes as expressions and the
committed sizing predates (the case file gives the template's fallback values).

xschem netlists the schematic in batch (`xschem -n -s -q -x`, the kit's xschemrc, `top_is_subckt`)
into `build/lna_nc/xschem/lna_nc.spice`; `arquel/xschem.py` renders the template with the same
sizing and compares device by device: instance name, model, the net on each terminal in order,
and every parameter numerically (1e-9 relative). Each difference names the instance and the field.
It also names any placed symbol that is not a kit device or an xschem pin/label (xschem leaves a
symbol it cannot find out of the netlist without a word) and any netlist element that is not a
kit-device `X` line (an ideal R, C or source).

## Editing rules

- Instance names are the template's without the `X` (the symbols add `spiceprefix=X`): `Q1_0`
  netlists as `XQ1_0`.
- Every net carries a label with the template's name (`x`, `b3`, `pg`, `pgm`, `m`, `c3`, `e3`,
  `sn`, `d0`, `u0`, `tb0`, ...); xschem's own `net1` names would not compare equal.
- The top band is the signal path (vdd rail on top, vss at the bottom); the bottom band holds the
  bias reference and the three trim bits on their own vdd/vss rails, joined to the top by labels.
- The power-down devices (issue 16: SRB in RB's foot `rbs`, SPG on `pgm`, SRT at RT's top `rtt`,
  SM on `m`, the pd inverter PPD/NPD) sit at the right of the bottom band, every terminal on a
  label; RB's foot and RT's top are labels `rbs` and `rtt` instead of wires to the rails.
