# spec.yaml without the p1db_in row
design:
  name: lna_nc
  rs_ohm: 50
  vdd: 1.5
  bounds:
    A:
    - 4
    - 12
    nx1:
    - 1
    - 4
    rf_l_um:
    - 1.0
    - 4.0
    i_unit_mA:
    - 0.1
    - 0.4
    p2_units:
    - 4
    - 14
rows:
  supply:
    brief: 1.5 V
    limit: 1.5
    unit: V
    kind: equal
    tol: 0.0
  supply_current:
    brief: <= 8 mA
    limit: 8.0
    unit: mA
    kind: max
  s21:
    brief: '>= 15 dB over 0.2-4 GHz'
    limit: 15.0
    unit: dB
    kind: min
    band:
    - 0.2
    - 4.0
  nf:
    brief: <= 3.5 dB over 0.5-4 GHz
    limit: 3.5
    unit: dB
    kind: max
    band:
    - 0.5
    - 4.0
  s11:
    brief: <= -10 dB (band 0.2-4 GHz)
    limit: -10.0
    unit: dB
    kind: max
    band:
    - 0.2
    - 4.0
  s22:
    brief: <= -10 dB (band 0.2-4 GHz)
    limit: -10.0
    unit: dB
    kind: max
    band:
    - 0.2
    - 4.0
  iip3:
    brief: '>= -12 dBm, two tones near 2 GHz'
    limit: -12.0
    unit: dBm
    kind: min
    f_GHz: 2.0
    tone_spacing_MHz: 10
  supply_rejection:
    brief: '>= 15 dB across the band'
    limit: 15.0
    unit: dB
    kind: min
    band:
    - 0.2
    - 4.0
    note: VDD-to-output transfer, 50 ohm ports; the supply bench also injects a 50
      mV tone near 0.9 GHz
  area:
    brief: <= 0.04 mm2
    limit: 0.04
    unit: mm2
    kind: max
    note: without pads
  stability:
    brief: "mu >= 1 from 10 MHz to 50 GHz (row added beyond the brief)"
    limit: 1.0
    unit: mu
    kind: min
    band: [0.01, 50.0]
  ratings:
    brief: "0 pairs beyond kit rating, any bench (added row)"
    limit: 0
    unit: violations
    kind: max
    note: "every rated pair of every device (arquel.measure.KIT_RATINGS; npn13G2: B-E, B-C, C-E, B-sub, C-sub, E-sub <= 1.5 V): DC at every bench's operating point (power-down included) and the largest |V| over the two-tone, supply-tone and compression transients; the compression sweep judged up to the p1db_in limit, its higher levels giving the maximum-input rating (the level at which the first pair reaches its rating)"
  powerdown_current:
    brief: "<= 50 uA (issue 16)"
    limit: 0.05
    unit: mA
    kind: max
    note: "pd pin at VDD; worst over the 8 trim codes and two port states (DC-blocked, and held to vss by 21 kohm as the bypass switch does in bypass mode); every corner set at 0/27/85 C"
# The limits of the gates that are not rows, frozen as the rows are (issue 38: no limit is written
# in code; tests/test_limits.py holds what the modules and mk/*.mk use against this section).
checks:
  trim_nominal_code: 3       # the typical design's trim code (room both ways: slow needs up, fast down)
  trim_gain_tol_dB: 1.0      # BRIEF invariant: at every corner a code restores S21 to within 1 dB of typical
  mc_yield_min: 1.0          # arquel check --mc: every sample meets s21, nf, s11, s22 and supply_current
  # arquel optimize: typical-corner margins (row units) a candidate needs before it is tried for
  # adoption; slow/fast, 0-85 C, trim steps and mismatch eat into them. S21 needs 1.5 dB: a first
  # selection at 1.0 dB adopted a candidate that sat 0.43 dB above the limit at slow (MC min 15.33 dB)
  select_margin: {s21: 1.5, nf: 0.5, s11: 1.0, s22: 1.0, supply_current: 1.5, supply_rejection: 2.0}
  # arquel size: design-review margin targets (issue 15); the objective divides each margin by them
  search_margin: {s21: 0.5, nf: 0.5, s11: 0.5, s22: 0.5, supply_current: 0.5, supply_rejection: 1.0,
                  stability: 0.05, trim_err: 0.3, iip3: 1.0, p1db_in: 1.0}
  # the datasheet's post-layout margins a design review asks for (issue 15)
  postlayout_margin: {s21: 0.5, nf: 0.5, s11: 0.5, s22: 0.5, iip3: 1.0, p1db_in: 1.0, supply_current: 0.5}
  guard_gap_um: 2.0          # make guardcheck: largest distance from the ring's Activ to a contact
  centroid_um: 0.5           # make centroidcheck: largest centroid offset of a matched pair, x and y
  centroid_grid_um: 0.005    # added to a limit counted in unit pitches (the layout grid's rounding)
  # matched groups A:B, or A:B:Np (N unit pitches): Q2 copies Q1's current through their shared Vbe;
  # P2/P1 is the mirror's matched ratio; PB (the reference) sits within one unit pitch of P1's centroid
  centroid_pairs: ["Q1*:Q2*", "P1*:P2*", "PB:P1*:1p"]
  # arquel size: the corner/temperature pairs judged beside typ, each at its best trim code (found
  # binding: slow/85 C sets S21, S11 and the trim reach; fast/0 C and fast/85 C the current and stability)
  search_pairs: [slow@85, fast@0, fast@85]
