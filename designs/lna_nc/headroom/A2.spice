* lna_nc: inductorless noise-cancelling wideband LNA, IHP SG13G2
* Issue 40 headroom attempt A2: the committed netlist (designs/lna_nc/lna_nc.spice) with as A1 with XRD l 400u (b3 lower still).
* An analysis variant held by `make headroom`, never signed off.
* Pins: in out vdd vss trim0 trim1 trim2 pd (trim bits driven 0 V or VDD; pd at VDD = powered down)
* Kit devices only (npn13G2, rppd, cap_cmim, sg13_hv_pmos, sg13_hv_nmos): no ideal element.
.subckt lna_nc in out vdd vss trim0 trim1 trim2 pd
* bias reference: diode-connected PMOS unit + rppd to vss; gate held to vdd at RF by a MIM cap
XPB pg pg vdd vdd sg13_hv_pmos w=14u l=0.45u ng=1 m=1
XRB pg rbs vss rppd w=1u l=1u b=0 m=1
* power-down (pd high = 1.5 V: off; issue 16). XSRB cuts the reference's path to vss; XSPG pulls
* the mirror gates to vdd (pgm directly, pg through RG: with XSRB open no DC current crosses RG),
* so PB, P1, P2 and every trim leg are off; XSRT cuts RT from vdd and XSM holds m (and through RH
* Q3's base) at vss, so Q3 stays off even when a bypass switch holds out near 0 V, and no node of
* the follower's bias floats (a floating m left ngspice's operating point singular).
* XSRB's on-resistance adds to RB's: the reference current moves by Ron/(RB + 1/gm_PB), so it is
* wide (40 fingers of 2 um: Ron ~ 11 % of RB at typ, supply current -1.7 %); the fingers stay
* short so the NMOS row keeps its height.
XSRB rbs pdb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=40
XSPG pgm pdb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSRT rtt pd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSM m pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XNPD pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPPD pdb pd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* RC filter to the mirror gates: keeps their Vsg steady when vdd moves (supply rejection) and
* filters the reference's noise out of P1/P2
XRG pg pgm vss rppd w=1u l=40u b=0 m=1
XCG pgm vdd cap_cmim w=30u l=30u
* stage 1: shunt-feedback common emitter, PMOS current-source load
* Q1 as q1_units unit devices: the kit's mismatch model draws one 10 % area error per instance
* whatever its Nx, and Q2's current copies Q1's through their shared Vbe, so each side is split
* into units (the supply current's sigma halves; common-centroid practice)
XQ1_0 x in vss vss npn13G2 Nx=1
XQ1_1 x in vss vss npn13G2 Nx=1
XQ1_2 x in vss vss npn13G2 Nx=1
XQ1_3 x in vss vss npn13G2 Nx=1
XP1 x pgm vdd vdd sg13_hv_pmos w=14u l=0.45u ng=1 m=3
XRF x in vss rppd w=1.5u l=3u b=0 m=1
* input stabiliser (issue 22; sizing keys rs_w, cs_w): series rppd + MIM from in to vss. Q2's
* collector-base capacitance (16 emitters, out -> in) closes a loop that leaves the two-port only
* conditionally stable at 20-32 GHz (mu 0.89-0.92); there the MIM's reactance is near RS's and
* the rppd loads the input, while at 4 GHz it is ~8x larger and the branch barely touches S11/NF.
* The MIM's bottom plate on vss (its parasitic to the substrate then does nothing); 5 um tall so the
* pair sits in the HBT row beside Q1's bases (layout/gen_lna.py), its width the sizing key.
XRS in sn vss rppd w=6u l=0.5u b=0 m=1
XCS sn vss cap_cmim w=12.8u l=5u
* high-pass coupling to the emitter follower; follower base biased from an RC-filtered vdd.
* CHP 20x20 um (0.6 pF; with RH the corner sits near 45 MHz): a 30 um plate put 13 fF of
* bottom-plate capacitance on b3, which loads x through CHP
XCHP x b3 cap_cmim w=20u l=20u
* RT (sizing key rt_l, 16u before arquel size): Q3's base current crosses RT and RH, so their drop
* sets the output's DC level and with it Q2's Vce (0.34 V at slow/85 C behind the collector
* stoppers with 16u); RT*CF stays far below the band for supply rejection
XRT rtt m vss rppd w=1u l=16u b=0 m=1
XCF m vss cap_cmim w=40u l=40u
XRH m b3 vss rppd w=1u l=20u b=0 m=1
* collector resistor keeps Q3's collector-substrate voltage below 1.5 V with ripple on vdd
XRC3 vdd c3 vss rppd w=2u l=0.7u b=0 m=1
* collector bypass: when a large signal cuts Q3 off, c3 cannot overshoot the supply through Cbc
XCC3 c3 vss cap_cmim w=30u l=30u
XQ3 c3 b3 e3 vss npn13G2 Nx=4
* emitter resistor: lets Q3 run at a higher current (output swing, P1dB) while 1/gm3 + RE stays
* near 50 ohm; Q2's collector sits after it, so path 2 still sees the full output node
XRE e3 out vss rppd w=6u l=0.5u b=0 m=1
* cancelling common-emitter stage (two groups since Nx <= 10, each of q2_units units) and its PMOS source.
* Q2's 16 emitters put a large Cbc from out back to in: the input stabiliser above breaks that loop
* out of band (per-unit collector or base stoppers, tried first, cost the 4 GHz band edge at
* slow/85 C or NF: designs/lna_nc/stability.md).
XQ2A_0 out in vss vss npn13G2 Nx=4
XQ2A_1 out in vss vss npn13G2 Nx=4
XQ2B_0 out in vss vss npn13G2 Nx=4
XQ2B_1 out in vss vss npn13G2 Nx=4
XP2 out pgm vdd vdd sg13_hv_pmos w=14u l=0.45u ng=1 m=7
* dummy units of the common-centroid P1/P2/PB mirror array (layout/README.md): one at each array end
* plus the interior fillers the unit counts need (one when mp1+mp2 is odd, two when one of them is 1
* and the other odd). Every terminal on vdd: no current, no node loaded; here for LVS.
* The count is the sizing's structural key mpd (arquel size writes it with layout/ccorder.py's rule).
XPD vdd vdd vdd vdd sg13_hv_pmos w=14u l=0.45u ng=1 m=2
* 3-bit binary-weighted bias trim. Bit k adds 2^k PMOS legs of width wt to P1 (so Q1's current,
* hence gm1*RF and S21, rises; Q2 follows Q1 through their shared base-emitter voltage) and
* 4 x 2^k legs to P2 (so P2 keeps pace with Q2 and Q3's current stays put). Each leg pair has a
* series PMOS switch driven by the bit's complement. The P1 legs run in triode off a gate near
* 0.1 V, so a narrow switch starves them: the 8 um switches (and P1 = 3 fixed units) let code 7
* lift Q1 enough to restore S21 at slow/85 C, where hbt_wcs at 85 C loses 1.1 dB at 4 GHz.
* The switch widths (sizing keys wst, wsu; 8u/10u before arquel size) trade the legs' reach
* against the drain capacitance they hang on x and out (7 units each: the 4 GHz band edge).
XPT0 d0 pgm vdd vdd sg13_hv_pmos w=16u l=0.45u ng=1 m=1
XST0 x tb0 d0 vdd sg13_hv_pmos w=8u l=0.45u ng=1 m=1
XPU0 u0 pgm vdd vdd sg13_hv_pmos w=16u l=0.45u ng=1 m=4
XSU0 out tb0 u0 vdd sg13_hv_pmos w=10u l=0.45u ng=1 m=1
XIN0 tb0 trim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XIP0 tb0 trim0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XPT1 d1 pgm vdd vdd sg13_hv_pmos w=16u l=0.45u ng=1 m=2
XST1 x tb1 d1 vdd sg13_hv_pmos w=8u l=0.45u ng=1 m=2
XPU1 u1 pgm vdd vdd sg13_hv_pmos w=16u l=0.45u ng=1 m=8
XSU1 out tb1 u1 vdd sg13_hv_pmos w=10u l=0.45u ng=1 m=2
XIN1 tb1 trim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XIP1 tb1 trim1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XPT2 d2 pgm vdd vdd sg13_hv_pmos w=16u l=0.45u ng=1 m=4
XST2 x tb2 d2 vdd sg13_hv_pmos w=8u l=0.45u ng=1 m=4
XPU2 u2 pgm vdd vdd sg13_hv_pmos w=16u l=0.45u ng=1 m=16
XSU2 out tb2 u2 vdd sg13_hv_pmos w=10u l=0.45u ng=1 m=4
XIN2 tb2 trim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XIP2 tb2 trim2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* supply decoupling
XCD vdd vss cap_cmim w=40u l=40u
* issue 40 (A): divider leg, m to vss
XRD m vss vss rppd w=1u l=400u b=0 m=1
.ends lna_nc
