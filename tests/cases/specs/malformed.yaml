design:
  rs_ohm: 50
  vdd: 1.5
rows:
  s21: {brief: ">= 15 dB", limit: 15
  nf: [
