# lna_nc: stability (issue 22)

The row (spec.yaml `stability`): Edwards-Sinsky mu >= 1 from 10 MHz to 50 GHz with 50 ohm ports,
at every corner set x 0/27/85 C, on the schematic and on the extracted netlist. mu is the
distance from the Smith chart's centre to the nearest load that makes |Gamma_in| >= 1, so
mu >= 1 alone says no passive termination can make the two-port oscillate; K > 1 needs
|Delta| < 1 beside it to say the same.

## Which loop dipped, and where

Without the network mu dipped below 1 at 18-32 GHz at every pair (the table below: the
"no network" columns). The loop is Q2's collector-base capacitance: Q2 is 16 emitters (4 units of
Nx 4) with its collector on `out` and its base on `in`, so its Cbc is a large reverse path
from the output to the input. Far above the band S21 is still about 8 dB while |S12| has
risen to about -20 dB (the last line below), and with the input and output capacitances the
load plane's instability circle cuts into the Smith chart. The dip sits highest in frequency
at the fast corners (higher fT), and extraction moves it down (wiring capacitance) and up in
mu (wiring resistance damps the loop), but not to 1.

## How the network breaks it

XRS (rppd, l = 0.5 um, width `rs_w`) and XCS (MIM, l = 5 um, width `cs_w`) in series from `in`
to vss (`lna_nc.spice.j2`). Near the dip the MIM's reactance is of the order of the ports'
50 ohm, so the branch puts a resistance of that order across the input: |S11| and the loop gain
through Cbc both fall there, and mu rises above 1. In the band the MIM's reactance is several
times larger (about 8x at 4 GHz for ~100 fF), so the branch is a small shunt capacitance on the
input: S21, NF and S11 move by tenths of a dB at most (`arquel check`; the post-layout figures
in `datasheet.md`). The bottom plate sits on vss, where its parasitic to the substrate does
nothing.

Both widths are sizing keys that `arquel size` searches (bounds `rs_w_um`, `cs_w_um` in
`spec.yaml`), with the stability row a constraint at typ and at each binding pair; the adopted
values and the run are in `sizing.yaml`'s provenance and `size-report.md`.

The Q2 collector and base stoppers that were tried first (history: README, "Stability";
`stability-search.md`) left the template: a collector stopper costs Q2's Vce and the 4 GHz band
edge at slow/85 C (no stoppered sizing passed after extraction), a base stopper costs NF (its
noise sits at Q2's input). The network acts only out of band.

Layout: one macro in the HBT row beside Q1's bases (`layout/README.md`, "Input stabiliser"); the
planted `nostabcap` fault leaves its MIM out, and LVS and the extracted stability row both fail
(`make faults`).

## Figures

Written by `arquel stability designs/lna_nc --pex-before ... --pex-after ... --codes-pex ...`:
"no network" is the adopted sizing without `rs_w`/`cs_w` (schematic) and the extraction of its
layout; "with network" the adopted sizing and its extraction. Each pair at its calibrated trim
code: `trim_table.csv` for the schematic views, the post-layout trim of the layout with the
network (`make postlayout`'s trim_pex.csv) for both extracted views.

<!-- arquel stability: begin (written by the command; do not edit) -->
| pair | schematic, no network | schematic, with network | extracted, no network | extracted, with network |
| --- | --- | --- | --- | --- |
| typ@0C | mu 0.897 at 28.2 GHz (K 0.78, |Delta| 0.18) | mu 1.050 at 22.4 GHz (K 1.10, |Delta| 0.17) | mu 0.927 at 17.8 GHz (K 0.84, |Delta| 0.06) | mu 1.078 at 15.8 GHz (K 1.18, |Delta| 0.12) |
| typ@27C | mu 0.904 at 25.1 GHz (K 0.81, |Delta| 0.18) | mu 1.053 at 22.4 GHz (K 1.11, |Delta| 0.18) | mu 0.933 at 17.8 GHz (K 0.86, |Delta| 0.06) | mu 1.081 at 15.8 GHz (K 1.18, |Delta| 0.12) |
| typ@85C | mu 0.916 at 25.1 GHz (K 0.83, |Delta| 0.18) | mu 1.055 at 22.4 GHz (K 1.12, |Delta| 0.18) | mu 0.942 at 17.8 GHz (K 0.88, |Delta| 0.08) | mu 1.074 at 14.1 GHz (K 1.16, |Delta| 0.09) |
| slow@0C | mu 0.902 at 22.4 GHz (K 0.82, |Delta| 0.16) | mu 1.060 at 20.0 GHz (K 1.12, |Delta| 0.15) | mu 0.926 at 15.8 GHz (K 0.85, |Delta| 0.03) | mu 1.081 at 14.1 GHz (K 1.17, |Delta| 0.09) |
| slow@27C | mu 0.909 at 22.4 GHz (K 0.83, |Delta| 0.16) | mu 1.061 at 20.0 GHz (K 1.12, |Delta| 0.15) | mu 0.930 at 15.8 GHz (K 0.86, |Delta| 0.04) | mu 1.074 at 12.6 GHz (K 1.14, |Delta| 0.05) |
| slow@85C | mu 0.919 at 20.0 GHz (K 0.85, |Delta| 0.17) | mu 1.051 at 17.8 GHz (K 1.09, |Delta| 0.15) | mu 0.938 at 14.1 GHz (K 0.88, |Delta| 0.01) | mu 1.071 at 12.6 GHz (K 1.14, |Delta| 0.06) |
| fast@0C | mu 0.893 at 31.6 GHz (K 0.76, |Delta| 0.22) | mu 1.035 at 28.2 GHz (K 1.08, |Delta| 0.23) | mu 0.930 at 20.0 GHz (K 0.84, |Delta| 0.09) | mu 1.069 at 17.8 GHz (K 1.17, |Delta| 0.14) |
| fast@27C | mu 0.900 at 31.6 GHz (K 0.78, |Delta| 0.22) | mu 1.038 at 28.2 GHz (K 1.09, |Delta| 0.24) | mu 0.936 at 20.0 GHz (K 0.86, |Delta| 0.09) | mu 1.082 at 17.8 GHz (K 1.20, |Delta| 0.15) |
| fast@85C | mu 0.912 at 31.6 GHz (K 0.80, |Delta| 0.21) | mu 1.051 at 25.1 GHz (K 1.11, |Delta| 0.20) | mu 0.948 at 20.0 GHz (K 0.88, |Delta| 0.10) | mu 1.081 at 17.8 GHz (K 1.20, |Delta| 0.15) |
| sf@0C | mu 0.896 at 28.2 GHz (K 0.78, |Delta| 0.17) | mu 1.052 at 22.4 GHz (K 1.10, |Delta| 0.16) | mu 0.925 at 17.8 GHz (K 0.84, |Delta| 0.06) | mu 1.079 at 15.8 GHz (K 1.18, |Delta| 0.12) |
| sf@27C | mu 0.903 at 25.1 GHz (K 0.81, |Delta| 0.17) | mu 1.055 at 22.4 GHz (K 1.11, |Delta| 0.17) | mu 0.933 at 17.8 GHz (K 0.86, |Delta| 0.06) | mu 1.083 at 15.8 GHz (K 1.19, |Delta| 0.12) |
| sf@85C | mu 0.916 at 25.1 GHz (K 0.83, |Delta| 0.17) | mu 1.057 at 22.4 GHz (K 1.12, |Delta| 0.18) | mu 0.943 at 17.8 GHz (K 0.88, |Delta| 0.08) | mu 1.076 at 14.1 GHz (K 1.16, |Delta| 0.09) |
| fs@0C | mu 0.898 at 25.1 GHz (K 0.80, |Delta| 0.18) | mu 1.050 at 22.4 GHz (K 1.10, |Delta| 0.18) | mu 0.927 at 17.8 GHz (K 0.85, |Delta| 0.06) | mu 1.076 at 15.8 GHz (K 1.17, |Delta| 0.12) |
| fs@27C | mu 0.905 at 25.1 GHz (K 0.81, |Delta| 0.18) | mu 1.053 at 22.4 GHz (K 1.11, |Delta| 0.18) | mu 0.934 at 17.8 GHz (K 0.86, |Delta| 0.07) | mu 1.082 at 15.8 GHz (K 1.19, |Delta| 0.12) |
| fs@85C | mu 0.916 at 25.1 GHz (K 0.83, |Delta| 0.18) | mu 1.055 at 22.4 GHz (K 1.11, |Delta| 0.18) | mu 0.942 at 17.8 GHz (K 0.87, |Delta| 0.08) | mu 1.073 at 14.1 GHz (K 1.15, |Delta| 0.09) |

Lowest mu per view: schematic, no network 0.893 at 31.6 GHz (|S12| -20.6 dB, |S21| 8.1 dB there); schematic, with network 1.035 at 28.2 GHz (|S12| -22.7 dB, |S21| 7.1 dB there); extracted, no network 0.925 at 17.8 GHz (|S12| -21.5 dB, |S21| 9.0 dB there); extracted, with network 1.069 at 17.8 GHz (|S12| -24.0 dB, |S21| 8.5 dB there).

![mu, K, |Delta| at fast@0C](stability.png)
<!-- arquel stability: end -->
