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
code (the post-layout trim's for the extracted views).
