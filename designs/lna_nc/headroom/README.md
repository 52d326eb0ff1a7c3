# lna_nc: the npn13G2 1.5 V rule at the specification's input levels (issue 40)

The specification's invariant: no npn13G2 terminal pair (B-E, B-C, C-E, B-sub, C-sub, E-sub;
substrate = vss) above 1.5 V, in any bench. `arquel check` holds it in the `ratings` row over every
DC operating point and every transient (two-tone at -30 dBm per tone, the supply tone, the
compression sweep up to the p1db_in limit of -22 dBm) and gives the maximum-input rating: the 2 GHz
available input at which the first pair reaches its rating.

**Verdict: not held.** The committed design breaches it on Q3's base-to-substrate pair at every
corner, from the small-signal levels up; no attempt below holds it up to -22 dBm at typ, slow and
fast with every other row met, and the best one does not fit the area row. The row waits in
`UNMET.md` (`ratings (schematic)`, `ratings (pex)`) with the best figure.

## Where the 1.5 V goes

Q3 (the emitter follower) has the highest base of any HBT: its emitter drives `out`, which is also
Q2's collector. At the instant b3 peaks,

    V(b3) = Vce,Q2 at out's trough + out's peak-to-peak swing + I3*RE + Vbe,Q3

Measured on the committed netlist with one-off waveform decks of this analysis (2 GHz tone from
50 ohm, 50 ohm load, 60 ns settled; the decks were not kept), in V:

| corner (code) | level | Q2 Vce at out's trough | out rise | RE drop | Q3 Vbe | b3 peak | b3 DC | b3 swing | out DC | out swing |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ (3) | -22 dBm | 0.344 | 0.379 | 0.101 | 0.866 | 1.691 | 1.458 | 0.233 | 0.546 | 0.189 |
| typ (3) | 2 x -30 dBm | 0.380 | 0.308 | 0.098 | 0.864 | 1.651 | 1.457 | 0.194 | 0.541 | 0.154 |
| slow@85C (7) | -22 dBm | 0.238 | 0.369 | 0.124 | 0.843 | 1.574 | 1.339 | 0.235 | 0.432 | 0.185 |
| fast@0C (1) | -22 dBm | 0.374 | 0.382 | 0.086 | 0.872 | 1.714 | 1.486 | 0.227 | 0.578 | 0.191 |

Each term and what holds it:
- **Q2's Vce (out's DC level).** Q2's DC model box (Vce >= 0.4 V, checked at every operating
  point) sets the floor of out's DC level at the corner where it is lowest. b3 is fed from vdd
  through XSRT, RT and RH (~9.4 kohm), so Q3's base current sets a corner spread of ~150 mV in b3
  and out (slow@85C 1.337 V, fast@0C 1.486 V): slow already sits at Q2 Vce 0.43 V.
- **out's swing.** Set by the gain: S21 >= 15 dB into 50 ohm needs at least ~0.13 V of amplitude
  at -22 dBm (the design has 17.4 dB: 0.19 V). b3's swing is the first stage's (x through CHP),
  ~0.23 V at -22 dBm.
- **RE drop**, 0.05-0.12 V: RE with 1/gm3 sets Rout near 50 ohm (S22).
- **Q3's Vbe at the peak**, 0.84-0.87 V: more than half the supply; a larger Q3 (Nx 10, the kit's
  most per device) saves ~34 mV.

At fast@0C: 1.5 - 0.40 (box floor) - 0.84 (Vbe) leaves ~0.26 V for out's swing (>= 0.13 V for
the S21 row), the RE drop (>= 0.05 V) and out's corner spread (~0.055 V even with B1's stiffer
feed): ~40-50 mV short, ~2 dB of input at ~23 mV per dB, which is what B1 reaches.

## Attempts (`make headroom`, table: `table.md`)

Each attempt is a netlist variant in this folder, held by `arquel check --short` at typ, slow@85C
and fast@0C (calibrated codes) and laid out by `layout/gen_lna.py` for its area (the generator
draws every rppd straight: A1's 1000 um leg makes the cell 1 mm wide, a figure of the generator,
not of a floorplan; B1's and BC1's larger Q3 widen the HBT row). The committed design's maximum
input there: -25.9 dBm at slow@85C, at or below -36 dBm (the sweep's lowest level) at typ and
fast@0C, where b3 sits 14 mV under 1.5 V at DC.

Also seen: powered down (pd at VDD) Q3's collector sits at vdd through RC3 and its base at vss
(XSM holds m), so its B-C and C-sub pairs see exactly 1.5 V: inside the rule, with no margin.

- **A1, A2: lower b3's DC level** (an rppd from m to vss, a divider with RT). b3 comes down, but
  at slow@85C Q2's Vce leaves the model box (0.37 V A1, 0.29 V A2) long before fast and typ reach
  -22 dBm: the corner spread, not the level, binds.
- **B1: stiffer feed and a smaller follower drop** (XSRT w 20u and a shorter divider leg, XRD
  l 150u, so b3 spreads less over the corners; Q3 Nx 10, RE w 10u). Every row met at the three
  corners; the best maximum input of the attempts, but short of -22 dBm at typ and fast, and its
  layout is 0.0424 mm2 against the 0.04 mm2 area row.
- **C1: less swing at b3** (a MIM from b3 to vss, a capacitive divider with CHP): S11 fails at
  slow@85C and mu falls below 1 at every corner.
- **BC1: B1 and C1**: the two-tone level held at the three corners, -22 dBm still not at fast,
  S11 fails at slow@85C.

## Next steps not tried
- Bias b3 from a Vbe replica so out's DC level tracks Q3's Vbe over the corners (the ~55 mV spread
  left in B1 is ~2.5 dB of input), then trade the area back (Q3 Nx 10 widens the HBT row).
- A second Q3 in parallel (Nx 20 in all): ~18 mV more.
- Not checked on any attempt: fast@85C, sf/fs, mismatch, post-layout, power-down current.
