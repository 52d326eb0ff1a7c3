# Test input of tests/test_xschem.py and the default of `make xschem` (mk/xschem.mk): the values of
# designs/lna_nc/sizing.yaml plus rs_w and cs_w, the input stabiliser XRS/XCS (in -> sn -> vss)
# that the xschem view draws. A test case until `arquel size` adopts a sizing with the stabiliser;
# then the test compares with the committed sizing (arquel.xschem.view_sizing picks it once it
# carries rs_w).
nx1: 4
q1_units: 4    # structural: Q1 as 4 unit devices of Nx 1 (mismatch, see the template)
nx3: 4
nx2a: 8
nx2b: 8
q2_units: 2    # structural: each Q2 group as 2 unit devices of Nx 4
mp1: 3
mp2: 7
wp: 14u
lp: 0.45u
wt: 16u
rb_l: 1u
rf_w: 1.5u
rf_l: 3u
rc3_l: 0.7u
re_w: 6u
rs_w: 6u      # input stabiliser: rppd in -> sn, l 0.5u fixed by the template
cs_w: 12.8u   # input stabiliser: MIM sn -> vss, l 5u fixed by the template
# The committed sizing predates these keys and the template falls back to the values below when
# they are absent (same rendered netlist); the view writes them as expressions, so they are given.
rt_l: 16u     # Q3 base-bias RT length (a sizing variable since arquel size)
wst: 8u       # P1 trim-leg switch width (a sizing variable since arquel size)
wsu: 10u      # P2 trim-leg switch width
mpd: 2        # mirror-array dummy units (layout/ccorder.py's rule for mp1 3, mp2 7)
