# Tests

`make test` runs `pytest` over this folder (two xdist workers, longest files first:
`conftest.py`), then `make faults`. A missing tool or kit fails a test by name; nothing is skipped.

## LVS: the gate and the damage cases (issue 37)

The LVS gate of every block is the kit deck's verdict plus the block's interface
(`layout/lvs_gate.py`, called by `mk/kitcheck.mk`'s `kit_lvs`): the schematic CDL's `.SUBCKT` port
names and order against `designs/<block>/interface.yaml` (the order its benches and parent cells
connect by), and the layout's pin labels (the extracted `.SUBCKT` line) one for one against the
same list. `tests/test_lvs_gate.py` holds: the clean LNA passes; an empty layout, a layout with the
`trim2` label removed and a schematic with `in`/`out` swapped each fail (real kit LVS runs); a log cut
before its verdict line, a missing log, an extracted netlist with no device, a missing or doubled
pin, and an unparsed interface file each fail.

`make faults` also damages a copy of each block's schematic CDL two ways and requires LVS alone to
fail each against the block's clean layout (the GDS that DRC and the layout checks pass), the
undamaged copy matching (`faults/lvs_damage.py`, a fixed list):

| block | damage | tolerance stepped past, and where it was read |
| --- | --- | --- |
| lna_nc | RF (rppd) `l` 3u -> 3.005u | none for rppd: the kit deck (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/custom_devices.lvs`) sets `EqualDeviceParameters` tolerances only for inductors (5 % on w, s, d; line 84) and diodes (1 % on A, P; line 140), so rppd, MOS and MIM parameters compare exactly; one step is the kit's 5 nm manufacturing grid |
| lna_nc | `in` <-> `out` in `.SUBCKT lna_nc` | the deck matches pins by name (it says "match"): caught by the gate's port-order check |
| bypass_sw | MS1 (sg13_lv_nmos) `W` 140u -> 140.005u | none for MOS (as above): one 5 nm step |
| bypass_sw | `rfin` <-> `rfout` | port order (gate) |
| mixer_iq | CIP (cap_cmim) `w` 20u -> 20.005u | none for MIM (as above): one 5 nm step |
| mixer_iq | `lo_ip` <-> `lo_qp` | port order (gate) |
