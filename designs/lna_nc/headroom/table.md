Written by `make headroom` at commit f77fb15 (arquel check --short at each corner's calibrated code; area: layout/gen_lna.py on the attempt's netlist). Maximum input: the 2 GHz available input at which the first terminal pair reaches its rating (SHORT compression sweep -36, -28, -24 ... -16 dBm; `<=` already at -36 dBm). A row that fails its limit is marked FAIL.

| attempt | corner | maximum input dBm (pair) | ratings at spec levels | least margin V (where) | s21 | nf | s11 | s22 | supply_current | iip3 | p1db_in | supply_rejection | stability | model box | area mm2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| committed | typ (code 3) | <= -36.0 (XQ3 b-sub) | 6 | -0.192 (XQ3 b-sub, p1db -22 dBm (2 GHz) at typ) | 17.36 | 1.73 | -17.26 | -13.13 | 6.42 | -8.46 | -18.42 | 20.71 | 1.05 | ok | 0.0394 |
| committed | slow (code 7) | -25.9 (XQ3 b-sub) | 3 | -0.073 (XQ3 b-sub, p1db -22 dBm (2 GHz) at slow) | 16.74 | 2.33 | -17.09 | -12.14 | 7.32 | -7.68 | -18.21 | 17.39 | 1.05 | ok | 0.0394 |
| committed | fast (code 1) | <= -36.0 (XQ3 b-sub) | 6 | -0.215 (XQ3 b-sub, p1db -22 dBm (2 GHz) at fast) | 17.71 | 1.41 | -14.47 | -13.56 | 6.22 | -8.84 | -18.86 | 21.66 | 1.03 | ok | 0.0394 |
| A1 | typ (code 3) | -31.4 (XQ3 b-sub) | 4 | -0.139 (XQ3 b-sub, p1db -22 dBm (2 GHz) at typ) | 17.34 | 1.73 | -17.25 | -13.03 | 6.40 | -8.48 | -18.50 | 20.82 | 1.05 | ok | 0.2335 FAIL |
| A1 | slow (code 7) | -22.8 (XQ3 b-sub) | 1 | -0.018 (XQ3 b-sub, p1db -22 dBm (2 GHz) at slow) | 16.68 | 2.33 | -16.84 | -11.87 | 7.30 | -8.28 | -19.02 | 17.40 | 1.04 | OUT: slow: XQ2A_0: Vce = 0.372 V outside model box (0.4, 2.0); slow: XQ2A_1: Vce = 0.372 V outside model box (0.4, 2.0); slow: XQ2B_0: Vce = 0.372 V outside model box (0.4, 2.0); slow: XQ2B_1: Vce = 0.372 V outside model box (0.4, 2.0) | 0.2335 FAIL |
| A1 | fast (code 1) | -34.6 (XQ3 b-sub) | 4 | -0.164 (XQ3 b-sub, p1db -22 dBm (2 GHz) at fast) | 17.69 | 1.41 | -14.47 | -13.51 | 6.20 | -8.86 | -18.89 | 21.77 | 1.03 | ok | 0.2335 FAIL |
| A2 | typ (code 3) | -25.3 (XQ3 b-sub) | 3 | -0.063 (XQ3 b-sub, p1db -22 dBm (2 GHz) at typ) | 17.30 | 1.74 | -17.23 | -12.82 | 6.38 | -8.53 | -18.92 | 20.96 | 1.04 | ok | 0.0961 FAIL |
| A2 | slow (code 7) | -19.7 (XQ3 b-sub) | 0 | +0.000 (XQ3 b-c, power-down (float) DC, trim code 0, at slow) | 16.58 | 2.33 | -16.44 | -11.50 | 7.27 | -11.25 | -20.61 | 17.44 | 1.03 | OUT: slow: XQ2A_0: Vce = 0.294 V outside model box (0.4, 2.0); slow: XQ2A_1: Vce = 0.294 V outside model box (0.4, 2.0); slow: XQ2B_0: Vce = 0.294 V outside model box (0.4, 2.0); slow: XQ2B_1: Vce = 0.294 V outside model box (0.4, 2.0) | 0.0961 FAIL |
| A2 | fast (code 1) | -27.2 (XQ3 b-sub) | 3 | -0.091 (XQ3 b-sub, p1db -22 dBm (2 GHz) at fast) | 17.67 | 1.41 | -14.46 | -13.40 | 6.18 | -8.90 | -19.00 | 21.91 | 1.02 | ok | 0.0961 FAIL |
| B1 | typ (code 3) | -23.9 (XQ3 b-sub) | 1 | -0.038 (XQ3 b-sub, p1db -22 dBm (2 GHz) at typ) | 17.44 | 2.06 | -17.23 | -11.58 | 6.42 | -8.98 | -19.10 | 19.31 | 1.12 | ok | 0.0424 FAIL |
| B1 | slow (code 7) | -20.8 (XQ3 b-sub) | 0 | +0.000 (XQ3 b-c, power-down (float) DC, trim code 0, at slow) | 16.78 | 2.77 | -16.27 | -11.16 | 7.35 | -8.14 | -18.80 | 15.52 | 1.13 | ok | 0.0424 FAIL |
| B1 | fast (code 1) | -24.8 (XQ3 b-sub) | 3 | -0.051 (XQ3 b-sub, p1db -22 dBm (2 GHz) at fast) | 17.81 | 1.60 | -14.41 | -11.54 | 6.21 | -9.36 | -19.38 | 20.28 | 1.09 | ok | 0.0424 FAIL |
| C1 | typ (code 3) | <= -36.0 (XQ3 b-sub) | 5 | -0.153 (XQ3 b-sub, p1db -22 dBm (2 GHz) at typ) | 16.36 | 1.68 | -11.18 | -13.61 | 6.42 | -8.91 | -18.76 | 22.86 | 0.97 FAIL | ok | 0.0402 FAIL |
| C1 | slow (code 7) | -23.7 (XQ3 b-sub) | 1 | -0.030 (XQ3 b-sub, p1db -22 dBm (2 GHz) at slow) | 15.58 | 2.24 | -9.37 FAIL | -12.69 | 7.32 | -7.98 | -18.26 | 18.58 | 0.97 FAIL | ok | 0.0402 FAIL |
| C1 | fast (code 1) | <= -36.0 (XQ3 b-sub) | 6 | -0.180 (XQ3 b-sub, p1db -22 dBm (2 GHz) at fast) | 16.90 | 1.40 | -14.27 | -13.95 | 6.22 | -9.23 | -19.11 | 23.44 | 0.96 FAIL | ok | 0.0402 FAIL |
| BC1 | typ (code 3) | -22.1 (XQ3 b-sub) | 1 | -0.001 (XQ3 b-sub, p1db -22 dBm (2 GHz) at typ) | 16.04 | 1.89 | -11.17 | -11.73 | 6.42 | -9.28 | -19.20 | 20.95 | 1.09 | ok | 0.0432 FAIL |
| BC1 | slow (code 7) | -18.6 (XQ3 b-sub) | 0 | +0.000 (XQ3 b-c, power-down (float) DC, trim code 0, at slow) | 15.19 | 2.54 | -9.43 FAIL | -11.40 | 7.35 | -8.28 | -18.60 | 16.63 | 1.11 | ok | 0.0432 FAIL |
| BC1 | fast (code 1) | -23.1 (XQ3 b-sub) | 1 | -0.017 (XQ3 b-sub, p1db -22 dBm (2 GHz) at fast) | 16.66 | 1.49 | -14.17 | -11.63 | 6.21 | -9.60 | -19.47 | 22.45 | 1.06 | ok | 0.0432 FAIL |
