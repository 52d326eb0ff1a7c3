# mixer_iq: quadrature 25 % passive mixer behind the LNA (issue 17, items 1, 3 (schematic), 4 (layout), 5)

Four sg13_lv_nmos switches take the LNA's output (AC-coupled) to four IF nodes on a 4-phase
25 % LO; I = ifi_p - ifi_n, Q = ifq_p - ifq_n, each IF node with an on-chip cap_cmim to vss.
Ports: `rf lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n vss` (no supply pin: the channels are
biased at vss). Kit devices only (`mixer_iq.spice.j2`): 4 x sg13_lv_nmos, 5 x cap_cmim, 1 x rppd.

**Test conditions (bench elements, not the block).** LO from ideal sources: 25 % duty, phases
0/90/180/270 deg on lo_ip/lo_qp/lo_in/lo_qn, 0 to 1.2 V, 20 ps edges (two 50 % masters a quarter
period apart, phases as min() of them: no two PULSE sources share an edge). IF load per side
10 kohm || 1 pF to vss (a baseband amplifier's input). RF: 50 ohm source -> 100 pF board DC block
-> the LNA (`designs/lna_nc/lna_nc.spice`, trim code 3, 1.5 V) -> `rf`. The LO driver is not
part of the block.

## Choices and why (hand analysis and the first kit runs: `spec-freeze.md`)

- **Switches 2.5 um x 0.13 um, one finger each (Ron ~260 ohm at typ).** Chosen by
  `arquel mixer size`, and the opposite of the usual "Ron << Rs": behind an LNA the switch's
  own noise is divided by the LNA's gain (2.5 % of the output noise at 0.5 GHz), while a larger
  R*C against the T/4 window makes each IF node average its window instead of tracking it, so
  the mixer folds less of the LNA's wideband output noise from the LO harmonics (fold 1.39
  against 2.4 for 40 um switches, typ, 0.5 GHz). It also makes the LO load 4.3 fF per phase.
  Linearity is the cost: IIP3 -11.7 dBm at slow, 0.3 dB inside the limit (the search took its
  smallest feasible candidates through the large-signal benches before adopting one).
- **Switch DC bias: channels at vss through XRB (rppd 0.5 x 20 um, ~10 kohm).** Largest
  overdrive the 0 / 1.2 V LO gives (Vgs on 1.2 V, 0.45 V inside the thin oxide's 1.65 V), no
  supply pin; the IF nodes take the same DC through the switches.
- **Coupling cap XCC: cap_cmim 40 x 20 um (~1.2 pF), as tall as the IF caps.** It must be large
  against each IF cap: the switch node carries charge from one phase's IF cap to the next
  through it, which folds noise (33.8 pF gave the ideal answer's fold, 3.75 pF 40 % more, with
  40 um switches). With 260 ohm switches that path matters less, and the search found 40 um
  wide enough at the band's low edge (CG at 0.2 GHz 26.2 dB, slow).
- **IF caps: cap_cmim 20 x 20 um (~0.6 pF) per node, plus the bench's 1 pF.** IF -3 dB
  bandwidth 39 MHz at f_LO 0.2 GHz, 58-80 MHz at 1-4 GHz (the averaged pole
  (d/R + 1/RL)/(2 pi C)); bigger caps fold less but cost area (the area row binds the search).

## Commands

    arquel mixer size designs/mixer_iq --seed 1 --n 10 --jobs 2     # make mixer-size
    arquel mixer check designs/mixer_iq --corners typ,slow,fast --mc 50 --seed 1 --jobs 2 [--full]  # make mixer-check
    arquel netlist designs/mixer_iq
    make mixer-layout mixer-drc mixer-lvs
    arquel mixer check designs/mixer_iq --corners typ --mc 10 --iq-only   # the I/Q rows alone
    .venv/bin/pytest tests/test_mixer.py
    arquel mixer ci-form designs/mixer_iq --jobs 2 --json tests/cases/mixer_iq_ci_form.json   # make mixer-ci-form

Benches (`benches/mx_tran.cir.j2`: one ngspice process per bench, corner and f_LO for a batch
of candidates; `mx_lnanoise.cir.j2`): a small-signal transient per f_LO with four tones at
f_LO + 10/20/40/80 MHz gives the conversion gain (10 MHz bin, I and Q), the IF bandwidth
(log-interpolated -3 dB point), I/Q gain and phase, the LO leakage at the LNA's input (f_LO
and harmonics 2-4 into the source's 50 ohm) and the LO load (charge per period from each LO
source); the two-tone (f_LO 2 GHz, tones at +20/+30 MHz, IM3 at the 10/40 MHz IF bins);
compression (f_LO 2 GHz, tone at +10 MHz; SHORT: -40 dBm and the row's -22 dBm, so the row
passes iff the gain there is less than 1 dB down; FULL: a sweep); noise by method (a) of
`arquel/pnoise.py` with the LNA in front (below). Every bench prints each rated terminal
pair's DC value and transient maximum; `arquel.measure.rating_violations` holds the mixer's
lv devices against `KIT_RATINGS` (the row) and the LNA's devices beside it.
Every read uses the exact Fourier integral of the PWL output on a coherent window; old raw
files are deleted before a run.

**Noise (row nf_dsb).** The fact sheet's "LNA in front" method: the LNA's open-circuit output
noise (`.noise` with its source resistor noiseless, plus 4 k T0 RS |A_oc|^2 for the source at
290 K) times |H_port,k|^2 of tones in series at the LNA-mixer port (k <= 15, both sidebands,
1/k^2 tail), plus the I-path switches as 4 k T0 Ron in series with each I path (a series
source conducts only while its switch does, so it stands for the on-state channel noise; the
20 ps edges are left out) and the I-side loads (4 k T0/RL into each I node), each weighted 2
for the I- side. XRB's current noise (1/200 of the source's before the LNA's gain) is left out.
F_DSB = N_out / ((G_USB + G_LSB) 4 k T0 RS) at the I output.

## Frozen table and measured figures (schematic; `make mixer-check`, 8 min 7 s on 2 jobs)

(The MC rows are its 50 samples with the committed mixer-alone step of 4 ps, re-run on their own
in 113 s; the 8 min 7 s check ran them at 2 ps: 0.0379 dB / 0.2997 deg.)

Sizing: `sizing.yaml` (provenance in its header; search log `size-search.txt`, 11 candidates x
typ/slow/fast x 0/27/85 C, 12.5 min small signal + 9.4 min large signal on 2 jobs). Corner sets
at their own temperatures: typ 27 C, slow (mos_ss, hbt_wcs, res/cap_wcs) 85 C, fast 0 C. SHORT
benches: CG/IF/I/Q/leakage at f_LO 0.2, 1, 4 GHz; NF at f_LO 0.5 GHz (the band's binding
point: fold largest at the lowest f_LO, spec-freeze.md); IIP3 and compression at 2 GHz; the
CI form's lengths ("CI form" below; with FULL's lengths the same check moves no row by more
than its CI-form tolerance: IIP3 -10.98/-11.73 dBm typ/slow, the drop at -22 dBm 0.48 dB at
typ, the rest as printed). Re-run on
2026-12-17: the previous table predated commit 79e8adc (the benches drive the LNA's pd pin low)
and read CG 26.45/25.43 dB, NF 3.06/3.58 dB, IIP3 -11.01/-11.72 dBm (typ/worst); the slow
NF at 1/2/4 GHz below is from that earlier state (FULL, a script; not re-run).

| row | brief | frozen limit | typ | worst corner | pass |
| --- | --- | --- | --- | --- | --- |
| cg | >= 18 dB (RF 0.2-4 GHz, IF 10 MHz) | 18 dB | 26.42 dB (0.2 GHz; 28.19 at 1 GHz) | 25.36 dB (slow, 4 GHz) | pass |
| nf_dsb | <= 4.5 dB over RF 0.5-4 GHz (SSB beside) | 4.5 dB | 3.07 dB (SSB 6.53) at 0.5 GHz | 3.59 dB (SSB 7.03), slow, 0.5 GHz; slow at 1/2/4 GHz (earlier state): 3.13/2.94/2.94 dB (SSB 6.41/6.13/6.10) | pass |
| iip3 | >= -12 dBm, two tones near 2 GHz | -12 dBm | -10.97 dBm | -11.73 dBm (slow) | pass (0.27 dB) |
| p1db_in | >= -22 dBm | -22 dBm | >= -22 dBm (0.47 dB down at -22) | >= -22 dBm (slow: 0.51 dB down) | pass |
| iq_gain | <= 0.2 dB, MC 3 sigma | 0.2 dB | 0.0006 dB nominal | 0.038 dB (MC 50, seed 1, f_LO 4 GHz: mean -0.004, sigma 0.011) | pass |
| iq_phase | <= 1 deg, MC 3 sigma | 1 deg | 0.054 deg nominal | 0.30 deg (MC 50: mean 0.031, sigma 0.089) | pass |
| lo_leak | <= -60 dBm at the RF input port | -60 dBm | -138 dBm | -132 dBm (slow, 0.2 GHz); 4 f_LO: -76 dBm (slow, 4 GHz) | pass |
| if_bw | >= 20 MHz | 20 MHz | 39.7 MHz (0.2 GHz) | 39.0 MHz (slow) | pass |
| area | mixer alone <= 0.01 mm2 | 0.01 mm2 | 0.00752 mm2 (156.5 x 48.1 um) | same | pass |
| area_combined | LNA + switch + mixer whole <= 0.06 mm2 | 0.06 mm2 | not laid out whole | | waits (UNMET) |
| lo_load | report (fF per phase) | report | 4.28 fF | 4.48 fF (fast) | |
| lo_power | report (C V^2 f) | report | 0.099 mW (4 phases, 4 GHz) | 0.103 mW (fast) | |
| ratings | no lv terminal pair beyond its rating | 0 | 0 | 0 | pass |

Noise shares at 0.5 GHz, typ: source 65 %, the LNA's own noise 31 %, switches 2.5 %, loads
1.3 %. The hand estimate (spec-freeze.md: LNA NF + 10 log fold) gives ~4.0 dB for the starting
sizing; the search's proxy (LNA worst NF 2.26 dB + fold, flat LNA noise over the harmonics)
predicted 3.87 dB worst for this sizing; the front-end bench measures 3.59 dB worst: the LNA's
output noise falls above its band, so the flat-noise proxy is pessimistic by ~0.3 dB.

**The LNA's own invariant, seen in the combined benches (not a mixer row).** Q3's base (b3,
~1.49 V DC, biased from an RC-filtered vdd) sits 10 mV under the BRIEF's 1.5 V limit to the
substrate, so any signal on it crosses: B-sub up to 1.50-1.73 V in these benches (1.500-1.516 V
in the small-signal runs and at -40 dBm at fast, 1.54-1.73 V in the two-tone at -32 dBm per tone
and at the -22 dBm compression point). The LNA's own transient check probes B-E, B-C, C-E and C-sub, not B-sub, which is why
its benches did not report it. `arquel mixer check` prints each one under "LNA invariant"; the
LNA owner should look at it (UNMET.md).

## Noise: kit mixer against the known answer

`tests/test_mixer.py::test_mixer_alone_noise_against_known_answer`: the mixer alone behind
50 ohm, f_LO 1 GHz, with a 120 pF coupling cap (the derivation takes it as a short), against
`pnoise.iq25_rc_noise` with the measured Ron and the same IF capacitance, switch-noise share
left out: gain and DSB NF within 0.3 dB. With the committed ~1.2 pF coupling cap the kit mixer
folds more than the ideal circuit (the charge path through the switch node, above).

## Layout (`layout/gen_mixer.py`, `make mixer-layout mixer-drc mixer-lvs`)

Two rows from SG13_dev PCells through gen_lna's macros and gen_switch's channel router: the
switch row (a ptap beside every switch, the four switches alike, then XRB) and above it the
capacitor row (XCIP XCQP XCIN XCQN XCC), both routed in the channel between them; the switch
row is placed where none of its Metal2 straps lies under a capacitor strap. Kit DRC (full deck
with the extra rules, `--antenna`, density off): **0 markers**. LVS (deep): **match**. Area
0.00752 mm2. Planted faults, each a patch applied to a scratch copy by `make faults` and by
tests/test_mixer.py: faults/mx_loswap.patch (XMIP's gate on lo_qp and XMQP's on lo_ip): the LVS
log says "Netlists don't match"; faults/mx_missized.patch (the Q+ switch drawn as 4 in parallel
in the template): `arquel mixer check --iq-only --mc 10` prints the iq_gain row FAIL where the
committed template passes it.

## CI form (issue 21: `tests/test_mixer.py` under 4 min on 2 cores)

CI runs every ngspice bench of `tests/test_mixer.py` once, in one pool of two processes, longest
first (`arquel/mixer_ci.py`): at typ the LNA -> mixer small signal (f_LO 1 GHz), noise (0.5 GHz),
two-tone and compression (2 GHz); the 10-sample I/Q Monte Carlo (mixer alone, 4 GHz, two halves);
the mixer alone's noise against the known answer (1 GHz) and the mis-sized switch (4 GHz). Each
bench takes its lengths from `mixer.SHORT`; `arquel mixer check --full` keeps FULL's (the lengths
every bench had before; the datasheet's figures do not move):

| length | FULL (and the long form below) | SHORT (CI, the search, `make mixer-check`) |
| --- | --- | --- |
| settle before the window, large signal (two-tone, compression) | 60 ns | 30 ns |
| step cap, large signal (2 GHz) | T/500 in [1, 10] ps: 1 ps | T/500 in [4, 10] ps: 4 ps |
| step cap, small signal behind the LNA | T/500 in [1, 10] ps (1 ps at 4 GHz) | T/500 in [2, 10] ps (2 ps at 4 GHz; 0.2 and 1 GHz unchanged) |
| step cap, small signal of the mixer alone (the I/Q MC and the mis-sized switch, 4 GHz) | T/500 in [1, 10] ps: 1 ps | T/500 in [4, 10] ps: 4 ps |
| step cap, noise (harmonic-transfer runs) | T/500 (4 ps at 0.5 GHz, 2 ps at 1 GHz) | T/250 (8 ps at 0.5 GHz, 4 ps at 1 GHz) |
| settle, small signal and noise; every window | 30 ns; ss 100 ns, noise 200 ns, two-tone 100 ns, compression 100 ns | same |

**Where the time went** (typ, committed sizing, one ngspice thread, cores 4-5 of this machine,
`--durations` and the benches' raw files): every transient ran at its step cap (timepoints =
t_stop/tmax within 5 %) at 0.5-0.7 ms per timepoint, so a bench's cost is (settle + window)/tmax.
Before: compression 2 x 168k points (the -40 and -22 dBm runs, 1 ps over 160 ns) 194 s; two-tone
168k 89 s; noise 3 x 60k (port, I+ path, I+ load; 4 ps over 230 ns) 35 + 28 + 29 s and the
`.noise` 0.4 s; small signal at 1 GHz 68k 46 s; the MC 10 x 14k (1 ps over 130 ns) 95 s. The
module's fixture ran its four benches on two workers, the compression run alone 194 s of it.

**Each shortening alone, the same deck** (timepoints per run; figure before -> after):

| bench | lengths | points | figure |
| --- | --- | --- | --- |
| two-tone 2 GHz | 1 ps, 60 ns (FULL) | 168k | IIP3 -10.9844 dBm |
| | 1 ps, 30 ns | 136k | -10.9822 |
| | 2 ps, 60 ns | 87k | -10.9831 |
| | 2 ps, 30 ns | 71k | -10.9811 |
| | 3 ps, 30 ns | 50k | -10.9784 |
| | **4 ps, 30 ns (SHORT)** | 38k | **-10.9747 (+0.0097)** |
| | 2 ps, 20 ns (not taken) | 65k | -10.9743 (+0.0101) |
| compression 2 GHz | 1 ps, 60 ns (FULL) | 2 x 168k | gain 27.8870 / 27.4116 dB at -40 / -22 dBm, drop 0.4754 dB |
| | 2 ps, 60 ns | 2 x 87k | drop 0.4742 |
| | 2 ps, 30 ns | 2 x 71k | drop 0.4743 |
| | 3 ps, 30 ns | 2 x 50k | drop 0.4736 |
| | **4 ps, 30 ns (SHORT)** | 2 x 38k | **27.8853 / 27.4123 dB, drop 0.4730 (-0.0024)** |
| | 2 ps, 20 ns (not taken) | 2 x 65k | drop 0.4750 |
| noise 0.5 GHz | T/500 = 4 ps (FULL) | 3 x 60k | NF_DSB 3.0689 dB (SSB 6.5263) |
| | 5 ps / 6 ps | 3 x 49k / 41k | 3.0687 / 3.0680 |
| | **T/250 = 8 ps (SHORT)** | 3 x 31k | **3.0675 (-0.0014; SSB 6.5253)** |
| | 10 ps (not taken) | 3 x 26k | 3.0653 (-0.0036) |
| | settle 20 ns (not taken: 4 % fewer points) | 3 x 58k | 3.0688 |
| small signal 1 GHz | 2 ps, 30 ns (FULL = SHORT) | 68k | CG 28.1947 dB, IF BW 64.80 MHz, I/Q -0.0006 dB / 0.0044 deg, LO leak -145.65 dBm, LO load 4.2755 fF |
| | 4 ps (not taken) | 35k | LO load 4.6779 fF (+9 %); CG -0.0007 dB, LO leak -146.06 dBm |
| | settle 20 ns (not taken) | 63k | LO leak -149.45 dBm (a figure at the numerical floor), the rest < 0.0003 dB |
| MC 10, 4 GHz, alone | 1 ps (FULL) | 141k | 3 sigma 0.03408 dB / 0.2730 deg |
| | 2 ps | 77k | 0.03401 / 0.2717 |
| | 3 ps | 56k | 0.03404 / 0.2706 |
| | **4 ps (SHORT)** | 46k | **0.03424 / 0.2716 (+0.0002 dB / -0.0014 deg)** |
| | settle 20 ns (not taken: 8 % fewer points) | 131k | 0.03410 / 0.2733 |

Not shortened: the windows (100 ns is the shortest coherent one for the 10 MHz IF tone and the
two-tone's 10 MHz spacing; the noise window sets the tones' IF bins, 5 MHz apart, so a shorter
one reads every |H_k| at another IF), the harmonic groups (the switches and loads hold 2.5 % and
1.3 % of N_out, leaving them out moves NF_DSB by ~0.17 dB, and one run for both needs 62 IF bins,
past f_LO/2 at 0.5 GHz), the f_LO points (CI runs one per bench).

**The CI form against the long form** (`make mixer-ci-form`: the CI's benches at typ in SHORT
and in SHORT's points with FULL's lengths, table below, figures both ways in
`tests/cases/mixer_iq_ci_form.json`). `test_ci_form_matches_long_form` holds the figures of CI's
own run within these tolerances of the committed long form, with no simulation of its own, and
fails naming the input when the fixture was written for another sizing, netlist template, LNA
netlist, bench, spec, corner file or form (then re-run `make mixer-ci-form`). Tolerances against
the printed precision and the row's margin at typ: gains and NF 0.01 dB (printed to 0.01 dB;
CG and NF margins 8.4 and 1.4 dB), IIP3 and the compression drop 0.05 dB (IIP3 1.0 dB inside the
limit at typ, 0.27 dB at slow; drop 0.47 dB against 1 dB), I/Q 0.005 dB / 0.1 deg (MC 3 sigma
0.034 dB / 0.27 deg against 0.2 dB / 1 deg), IF bandwidth 0.1 MHz, LO load 0.01 fF, LO leakage
1 dB (a figure at the numerical floor, 86 dB inside the limit). Every figure moved by at most a
third of its tolerance (the known answer's NF 0.0032 of 0.01 dB, the mis-sized switch's I/Q gain
0.0015 of 0.005 dB, IIP3 0.0097 of 0.05 dB):

| figure | long form (FULL lengths) | CI form (SHORT) | abs diff | tolerance |
| --- | --- | --- | --- | --- |
| cg | 28.1947 | 28.1947 | 0 dB | 0.01 dB |
| cg_q | 28.1953 | 28.1953 | 0 dB | 0.01 dB |
| gain_if | [28.1947, 27.7657, 26.7384, 24.5203] | [28.1947, 27.7657, 26.7384, 24.5203] | 0 dB | 0.01 dB |
| if_bw | 64.7984 | 64.7984 | 0 MHz | 0.1 MHz |
| iq_gain | -0.0006 | -0.0006 | 0 dB | 0.005 dB |
| iq_phase | 0.0044 | 0.0044 | 0 deg | 0.1 deg |
| lo_leak | -145.6541 | -145.6541 | 0 dB | 1 dB |
| lo_load | 4.2755 | 4.2755 | 0 fF | 0.01 fF |
| nf_dsb | 3.0689 | 3.0675 | 0.0014 dB | 0.01 dB |
| nf_ssb | 6.5263 | 6.5253 | 0.001 dB | 0.01 dB |
| nz_g_usb_db | 27.8686 | 27.8678 | 0.00087 dB | 0.01 dB |
| iip3 | -10.9844 | -10.9747 | 0.0097 dB | 0.05 dB |
| p1db_in | -22.0000 | -22.0000 | 0 dB | 0 dB |
| p1db_gain_db | [27.8870, 27.4116] | [27.8853, 27.4123] | 0.0017 dB | 0.01 dB |
| p1db_drop | 0.4754 | 0.4730 | 0.0024 dB | 0.05 dB |
| mc_iq_gain | 0.0341 | 0.0342 | 0.00016 dB | 0.005 dB |
| mc_iq_phase | 0.2730 | 0.2716 | 0.0014 deg | 0.1 deg |
| mc_gain_samples | 10 samples | 10 samples | 0.00021 dB | 0.005 dB |
| mc_phase_samples | 10 samples | 10 samples | 0.0021 deg | 0.1 deg |
| alone_g_usb_db | 9.9455 | 9.9450 | 0.00053 dB | 0.01 dB |
| alone_nf_no_sw | 3.6546 | 3.6514 | 0.0032 dB | 0.01 dB |
| missized_iq_gain | -0.3984 | -0.3969 | 0.0015 dB | 0.005 dB |
| missized_iq_phase | 4.3665 | 4.3463 | 0.02 deg | 0.1 deg |

| bench job | long form (s) | CI form (s) |
| --- | --- | --- |
| p1db | 247.8 | 57.3 |
| noise | 116.6 | 53.9 |
| ss | 45.5 | 35.9 |
| twotone | 106.2 | 22.5 |
| mc 0-5 | 54.4 | 18.1 |
| mc 5-10 | 53.3 | 18.4 |
| alone | 28.0 | 16.4 |
| missized | 9.4 | 4.0 |
| sum | 661.2 | 226.5 |

Seconds are each job's wall time in a pool of two on cores 4-5 (shared machine; the long form
first, then the CI form).

**The whole check, long form against CI form** (`arquel mixer check --corners typ,slow,fast
--mc 50 --seed 1` in SHORT, 487 s, and the same with FULL's lengths from a script, 1567 s; every
row and corner, long / CI form):

| corner | CG (dB, worst f_LO) | CG at 4 GHz | NF_DSB 0.5 GHz (dB) | IIP3 (dBm) | compression drop at -22 dBm (dB) | LO leak 4 f_LO at 4 GHz (dBm) | IF BW at 4 GHz (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 26.4246 / 26.4246 | 26.6606 / 26.6602 | 3.0689 / 3.0675 | -10.9844 / -10.9747 | 0.4754 / 0.4730 | -77.81 / -77.81 | 75.50 / 75.55 |
| slow | 25.3639 / 25.3636 | 25.3639 / 25.3636 | 3.5894 / 3.5881 | -11.7345 / -11.7277 | 0.5142 / 0.5112 | -75.86 / -75.87 | 62.50 / 62.53 |
| fast | 26.1590 / 26.1590 | 27.2949 / 27.2947 | 2.9466 / 2.9453 | -10.0417 / -10.0305 | 0.4203 / 0.4182 | -79.81 / -79.80 | 80.00 / 80.00 |

MC 50 (seed 1, 4 GHz, the check's; the CI form at 4 ps, run on its own with the same seeds):
3 sigma 0.03791 / 0.03790 dB and 0.3002 / 0.2984 deg (long / CI form); per sample at most
0.0005 dB and 0.004 deg apart.

Transient maxima of the rated pairs (the ratings row and the LNA's B-sub line) moved by at most
1.2 mV (compression at fast, 4 ps against 1 ps); none crossed its limit either way.

**Test times** (`taskset -c 4,5`, one ngspice thread per process, a clean `build/`: DRC/LVS not
cached; the host's other cores busy with other jobs, load average 4-6):

| | before (main) | after: A / B / C / D / E / F |
| --- | --- | --- |
| ngspice benches | fixture 273.7 s (4 benches, 2 workers) + MC 96.6 s (one process) + known answer 27.1 s + mis-sized 10.3 s | one pool of 8 jobs: 107.2 / 134.7 / 164.5 / 138.4 / 132.0 / 129.5 s |
| DRC + LVS, loswap LVS | 69.3 s + 12.4 s | 58.1 + 7.6 / 67.6 + 9.6 / 68.4 + 9.3 / 86.4 + 13.7 / 88.0 + 14.3 / 81.3 + 11.4 s |
| `tests/test_mixer.py` | 489 s (8 min 9 s, 9 passed) | 174 / 212 / 243 / 239 / 235 / 223 s (11 passed) |
| with `tests/test_pnoise.py` (`pytest -q --durations=10 tests/test_mixer.py tests/test_pnoise.py`) | | 198 / 243 / 270 / 279 / - / 256 s |

A-C ran before the mixer-alone step went from 2 to 4 ps (A also before the no-simulation
comparison test); D and E are the CI form as committed, F the same merged with main's run rules
(one ngspice thread per deck, one folder per job; E `tests/test_mixer.py` alone). The spread is
the host's load, not the tests: the identical 1 GHz small-signal deck took 37 s in one run and
54 s in another, the same DRC 58 s and 88 s. Measured in one sitting, the ngspice jobs cost 661 s
in the long form and 227 s in the CI form (`make mixer-ci-form` above), 2.9 times less; the kit
DRC and LVS (58-88 s, `--mp=2`) are now a third of the module and were not touched. In main the MC runs in an executor of its own
with one worker, which gives its ngspice two OpenMP threads (`make_executor(1)` on 2 cores); the
before run was held to one thread per ngspice process like every run here (the brief's CI figure
for the MC with two threads, 93.8 s, is the same as this one's 96.6 s).

## Run times (this machine, shared, 8 cores, 2 jobs)

| what | wall |
| --- | --- |
| `arquel mixer size --n 10` (11 candidates x 9 pairs, mixer alone; + large signal of 1 candidate at 3 corners) | 12.5 min + 9.4 min |
| `arquel mixer check --corners typ,slow,fast --mc 50` | 8 min 7 s in the CI form (SHORT, 2026-12-17, `taskset -c 4,5`); 26 min 7 s with FULL's lengths on the same points (the same day, machine under load); 18 min 19 s before the CI form (60 CPU-min) |
| one LNA -> mixer small-signal transient (f_LO 1 GHz, 130 ns) | ~20-40 s |
| noise at 0.5 GHz (3 harmonic-transfer transients + .noise) | ~40-75 s (FULL's T/500 steps), 45-60 s (SHORT's T/250) |
| `pytest tests/test_mixer.py` on 2 cores (`taskset -c 4,5`, clean `build/`) | 2 min 54 s - 4 min 3 s in the CI form over six runs (3 min 43 s - 3 min 59 s with the committed code; 11 passed; "CI form" above), 8 min 9 s before it the same day; earlier 12 min 36-43 s on `taskset -c 0,1` under heavier load. The CI target, under ~4 min, is met, with little margin when the host is loaded |
| `make mixer-drc mixer-lvs` | ~1 min |

## Not done, and why

- **Post-layout** (extraction and the re-run of every row), the **xschem view** and the
  **datasheet**: not started (the issue marks them later). The table above is schematic.
- **Combined layout** (LNA + switch + mixer laid out whole, row area_combined): not started.
- **NF over the whole band** was run at the slow corner only (the worst at 0.5 GHz, where the
  LNA's NF is highest): f_LO 1/2/4 GHz with `arquel.mixer.noise` from a script (same code as
  `arquel mixer check --full`, 3.1/7.5/6.4 min each); typ and fast at 0.5 GHz only.
- **Temperatures in the check**: each corner set at its own temperature (typ 27, slow 85,
  fast 0 C); the sizing search ran all 9 pairs on the mixer alone.
- **IIP3 margin is 0.27 dB at slow** (0.28 before the benches drove the LNA's pd pin; 0.27 with
  FULL's lengths too): the narrow switches' Ron modulation; a post-layout re-run may cross it.
  The next sizing round should hold a margin on the large-signal rows.
- The LNA's B-sub invariant above.
- **The noise method reads each harmonic at its own IF bin.** With the 200 ns window the 31
  tones of a group sit on IF bins 5-155 MHz (5 MHz apart, the dominant one on 10 MHz), and each
  |H_k| is read at its bin, not at the 10 MHz IF the NF is for; where the IF response falls (IF
  bandwidth 39-80 MHz) the high-k terms read low. On the ideal iq25 model with this mixer's R
  and C (`pnoise.switched_rc_htf`, Rs + Ron = 312 ohm, 1.6 pF, 10 kohm) reading at the bins
  gives a fold 6.5 % (0.29 dB) below reading every term at 10 MHz at f_LO 0.5 GHz (5.7 %,
  0.25 dB at 1 GHz); with a 1 us window (bins 1-31 MHz, as in nf-method.md) 0.3 %. Behind the LNA,
  whose output noise falls above its band, the kit bench's share is smaller but not measured: the
  NF rows may read up to a few tenths of a dB low. Not changed here (it would move FULL's
  figures); a longer noise window or bins on both sides of 10 MHz would settle it.
