# nf band reversed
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
    - 4.0
    - 0.5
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
  p1db_in:
    brief: '>= -22 dBm'
    limit: -22.0
    unit: dBm
    kind: min
    f_GHz: 2.0
    note: the brief gives no frequency; measured at the IIP3 frequency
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
