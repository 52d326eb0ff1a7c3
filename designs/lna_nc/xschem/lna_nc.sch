v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_nc: inductorless noise-cancelling wideband LNA (IHP SG13G2)} 0 -800 0 0 0.6 0.6 {}
T {Values in braces are sizing.yaml keys: arquel xschem writes the .param lines from the sizing; literal values are fixed by lna_nc.spice.j2.} 0 -730 0 0 0.3 0.3 {}
T {Template: designs/lna_nc/lna_nc.spice.j2 rendered with rs_w, cs_w (input stabiliser RS/CS), q1_units 4, q2_units 2.} 0 -700 0 0 0.3 0.3 {}
T {stage 1: shunt-feedback CE (RF, Q1 in 4 units), P1 load} 200 260 0 0 0.35 0.35 {layer=4}
T {input stabiliser:} 10 230 0 0 0.3 0.3 {layer=4}
T {RS + CS, in to vss} 10 255 0 0 0.3 0.3 {layer=4}
T {high-pass to the follower,} 1280 -150 0 0 0.3 0.3 {layer=4}
T {RC-filtered base bias} 1280 -125 0 0 0.3 0.3 {layer=4}
T {emitter follower Q3} 1570 -640 0 0 0.35 0.35 {layer=4}
T {cancelling CE Q2 (2 groups x 2 units), collectors on out; P2 source} 1810 260 0 0 0.35 0.35 {layer=4}
T {supply decoupling} 2840 -640 0 0 0.35 0.35 {layer=4}
T {bias reference, RC filter to the mirror gates} 100 1130 0 0 0.35 0.35 {layer=4}
T {trim bit 0: inverter, 2^0 legs to x (P1), 4x2^0 legs to out (P2)} 940 1130 0 0 0.35 0.35 {layer=4}
T {trim bit 1: inverter, 2^1 legs to x (P1), 4x2^1 legs to out (P2)} 1690 1130 0 0 0.35 0.35 {layer=4}
T {trim bit 2: inverter, 2^2 legs to x (P1), 4x2^2 legs to out (P2)} 2440 1130 0 0 0.35 0.35 {layer=4}
T {power-down (pd at vdd = off): RB cut (SRB), mirror gates to vdd (SPG), RT cut (SRT), m to vss (SM); inverter PPD/NPD} 3300 1130 0 0 0.35 0.35 {layer=4}
N 0 -600 630 -600 {}
N 630 -600 1230 -600 {}
N 1230 -600 1630 -600 {}
N 1630 -600 2690 -600 {}
N 2690 -600 2900 -600 {}
N 0 200 140 200 {}
N 140 200 380 200 {}
N 380 200 560 200 {}
N 560 200 740 200 {}
N 740 200 920 200 {}
N 920 200 1890 200 {}
N 1890 200 2090 200 {}
N 2090 200 2290 200 {}
N 2290 200 2490 200 {}
N 2490 200 2900 200 {}
N 80 0 140 0 {}
N 140 0 220 0 {}
N 140 0 140 10 {}
N 140 70 140 90 {}
N 140 90 140 110 {}
N 140 170 140 200 {}
N 220 -90 220 0 {}
N 220 -200 220 -150 {}
N 220 -200 380 -200 {}
N 380 -200 560 -200 {}
N 560 -200 630 -200 {}
N 630 -200 740 -200 {}
N 740 -200 920 -200 {}
N 920 -200 1050 -200 {}
N 380 -200 380 -130 {}
N 380 -70 380 200 {}
N 380 -100 380 -70 {}
N 560 -200 560 -130 {}
N 560 -70 560 200 {}
N 560 -100 560 -70 {}
N 740 -200 740 -130 {}
N 740 -70 740 200 {}
N 740 -100 740 -70 {}
N 920 -200 920 -130 {}
N 920 -70 920 200 {}
N 920 -100 920 -70 {}
N 630 -600 630 -480 {}
N 630 -420 630 -200 {}
N 630 -480 630 -450 {}
N 1230 -470 1230 -400 {}
N 1230 -400 1450 -400 {}
N 1450 -400 1450 -380 {}
N 1230 -400 1230 -330 {}
N 1230 -270 1230 -200 {}
N 1110 -200 1230 -200 {}
N 1230 -200 1590 -200 {}
N 1630 -600 1630 -530 {}
N 1630 -470 1630 -420 {}
N 1630 -420 1630 -230 {}
N 1630 -420 1770 -420 {}
N 1630 -170 1630 -130 {}
N 1630 -70 1630 -30 {}
N 1630 -30 1890 -30 {}
N 1890 -30 2090 -30 {}
N 2090 -30 2290 -30 {}
N 2290 -30 2490 -30 {}
N 2490 -30 2690 -30 {}
N 2690 -30 2700 -30 {}
N 1890 -30 1890 80 {}
N 1890 140 1890 200 {}
N 1890 110 1890 140 {}
N 2090 -30 2090 80 {}
N 2090 140 2090 200 {}
N 2090 110 2090 140 {}
N 2290 -30 2290 80 {}
N 2290 140 2290 200 {}
N 2290 110 2290 140 {}
N 2490 -30 2490 80 {}
N 2490 140 2490 200 {}
N 2490 110 2490 140 {}
N 2690 -600 2690 -330 {}
N 2690 -270 2690 -30 {}
N 2690 -330 2690 -300 {}
N 2900 -600 2900 -230 {}
N 2900 -170 2900 200 {}
N 0 500 200 500 {}
N 200 500 500 500 {}
N 500 500 1020 500 {}
N 1020 500 1280 500 {}
N 1280 500 1500 500 {}
N 1500 500 1770 500 {}
N 1770 500 2030 500 {}
N 2030 500 2250 500 {}
N 2250 500 2520 500 {}
N 2520 500 2780 500 {}
N 2780 500 3000 500 {}
N 3000 500 3100 500 {}
N 0 1100 200 1100 {}
N 200 1100 1020 1100 {}
N 1020 1100 1770 1100 {}
N 1770 1100 2520 1100 {}
N 2520 1100 3100 1100 {}
N 200 500 200 670 {}
N 200 730 200 800 {}
N 160 700 160 800 {}
N 160 800 200 800 {}
N 200 670 200 700 {}
N 200 800 200 870 {}
N 200 800 330 800 {}
N 390 800 500 800 {}
N 500 800 600 800 {}
N 500 730 500 800 {}
N 500 500 500 670 {}
N 1020 500 1020 620 {}
N 1020 980 1020 1100 {}
N 1020 680 1020 860 {}
N 1020 860 1020 920 {}
N 980 650 980 800 {}
N 980 800 980 950 {}
N 900 800 980 800 {}
N 1020 620 1020 650 {}
N 1020 950 1020 980 {}
N 1280 500 1280 570 {}
N 1280 630 1280 750 {}
N 1280 570 1280 600 {}
N 1500 500 1500 570 {}
N 1500 630 1500 750 {}
N 1500 570 1500 600 {}
N 1280 810 1280 880 {}
N 1500 810 1500 880 {}
N 1020 860 1200 860 {}
N 1200 860 1440 860 {}
N 1440 780 1440 860 {}
N 1440 780 1460 780 {}
N 1200 780 1200 860 {}
N 1200 780 1240 780 {}
N 1770 500 1770 620 {}
N 1770 980 1770 1100 {}
N 1770 680 1770 860 {}
N 1770 860 1770 920 {}
N 1730 650 1730 800 {}
N 1730 800 1730 950 {}
N 1650 800 1730 800 {}
N 1770 620 1770 650 {}
N 1770 950 1770 980 {}
N 2030 500 2030 570 {}
N 2030 630 2030 750 {}
N 2030 570 2030 600 {}
N 2250 500 2250 570 {}
N 2250 630 2250 750 {}
N 2250 570 2250 600 {}
N 2030 810 2030 880 {}
N 2250 810 2250 880 {}
N 1770 860 1950 860 {}
N 1950 860 2190 860 {}
N 2190 780 2190 860 {}
N 2190 780 2210 780 {}
N 1950 780 1950 860 {}
N 1950 780 1990 780 {}
N 2520 500 2520 620 {}
N 2520 980 2520 1100 {}
N 2520 680 2520 860 {}
N 2520 860 2520 920 {}
N 2480 650 2480 800 {}
N 2480 800 2480 950 {}
N 2400 800 2480 800 {}
N 2520 620 2520 650 {}
N 2520 950 2520 980 {}
N 2780 500 2780 570 {}
N 2780 630 2780 750 {}
N 2780 570 2780 600 {}
N 3000 500 3000 570 {}
N 3000 630 3000 750 {}
N 3000 570 3000 600 {}
N 2780 810 2780 880 {}
N 3000 810 3000 880 {}
N 2520 860 2700 860 {}
N 2700 860 2940 860 {}
N 2940 780 2940 860 {}
N 2940 780 2960 780 {}
N 2700 780 2700 860 {}
N 2700 780 2740 780 {}
C {iopin.sym} 0 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 200 0 1 {name=p2 lab=vss}
C {ipin.sym} 80 0 0 0 {name=p3 lab=in}
C {sg13g2_pr/rppd.sym} 140 40 0 0 {name=RS w=\{rs_w\} l=0.5u b=0 m=1 model=rppd body=vss spiceprefix=X value=""}
C {lab_pin.sym} 140 90 0 0 {name=l88 sig_type=std_logic lab=sn}
C {sg13g2_pr/cap_cmim.sym} 140 140 0 0 {name=CS w=\{cs_w\} l=5u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -120 0 0 {name=RF w=\{rf_w\} l=\{rf_l\} b=0 m=1 model=rppd body=vss spiceprefix=X value=""}
C {lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=x}
C {sg13g2_pr/npn13G2.sym} 360 -100 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=\{nx1/q1_units\}}
C {lab_pin.sym} 340 -100 0 0 {name=l5 sig_type=std_logic lab=in}
C {sg13g2_pr/npn13G2.sym} 540 -100 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=\{nx1/q1_units\}}
C {lab_pin.sym} 520 -100 0 0 {name=l6 sig_type=std_logic lab=in}
C {sg13g2_pr/npn13G2.sym} 720 -100 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=\{nx1/q1_units\}}
C {lab_pin.sym} 700 -100 0 0 {name=l7 sig_type=std_logic lab=in}
C {sg13g2_pr/npn13G2.sym} 900 -100 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=\{nx1/q1_units\}}
C {lab_pin.sym} 880 -100 0 0 {name=l8 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 -450 0 0 {name=P1 w=\{wp\} l=\{lp\} ng=1 m=\{mp1\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 590 -450 0 0 {name=l9 sig_type=std_logic lab=pgm}
C {sg13g2_pr/cap_cmim.sym} 1080 -200 3 0 {name=CHP w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1230 -500 0 0 {name=RT w=1u l=\{rt_l\} b=0 m=1 model=rppd body=vss spiceprefix=X value=""}
C {sg13g2_pr/rppd.sym} 1230 -300 0 0 {name=RH w=1u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X value=""}
C {sg13g2_pr/cap_cmim.sym} 1450 -350 0 0 {name=CF w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1450 -400 0 1 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} 1450 -320 3 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1230 -200 0 0 {name=l12 sig_type=std_logic lab=b3}
C {sg13g2_pr/npn13G2.sym} 1610 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=\{nx3\}}
C {sg13g2_pr/rppd.sym} 1630 -500 0 0 {name=RC3 w=2u l=\{rc3_l\} b=0 m=1 model=rppd body=vss spiceprefix=X value=""}
C {sg13g2_pr/cap_cmim.sym} 1770 -390 0 0 {name=CC3 w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1630 -100 0 0 {name=RE w=\{re_w\} l=0.5u b=0 m=1 model=rppd body=vss spiceprefix=X value=""}
C {lab_pin.sym} 1770 -420 0 1 {name=l13 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1770 -360 3 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1630 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1630 -170 0 0 {name=l16 sig_type=std_logic lab=e3}
C {sg13g2_pr/npn13G2.sym} 1870 110 0 0 {name=Q2A_0 model=npn13G2 spiceprefix=X Nx=\{nx2a/q2_units\}}
C {lab_pin.sym} 1850 110 0 0 {name=l17 sig_type=std_logic lab=in}
C {sg13g2_pr/npn13G2.sym} 2070 110 0 0 {name=Q2A_1 model=npn13G2 spiceprefix=X Nx=\{nx2a/q2_units\}}
C {lab_pin.sym} 2050 110 0 0 {name=l19 sig_type=std_logic lab=in}
C {sg13g2_pr/npn13G2.sym} 2270 110 0 0 {name=Q2B_0 model=npn13G2 spiceprefix=X Nx=\{nx2b/q2_units\}}
C {lab_pin.sym} 2250 110 0 0 {name=l21 sig_type=std_logic lab=in}
C {sg13g2_pr/npn13G2.sym} 2470 110 0 0 {name=Q2B_1 model=npn13G2 spiceprefix=X Nx=\{nx2b/q2_units\}}
C {lab_pin.sym} 2450 110 0 0 {name=l23 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 2670 -300 0 0 {name=P2 w=\{wp\} l=\{lp\} ng=1 m=\{mp2\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2650 -300 0 0 {name=l25 sig_type=std_logic lab=pgm}
C {opin.sym} 2700 -30 0 0 {name=p26 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2900 -200 0 0 {name=CD w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 500 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 700 0 0 {name=PB w=\{wp\} l=\{lp\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RB w=1u l=\{rb_l\} b=0 m=1 model=rppd body=vss spiceprefix=X value=""}
C {sg13g2_pr/rppd.sym} 360 800 3 0 {name=RG w=1u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X value=""}
C {lab_pin.sym} 200 800 0 0 {name=l29 sig_type=std_logic lab=pg}
C {sg13g2_pr/cap_cmim.sym} 500 700 2 0 {name=CG w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 800 0 1 {name=l30 sig_type=std_logic lab=pgm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 650 0 0 {name=IP0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 950 0 0 {name=IN0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 900 800 0 0 {name=p31 lab=trim0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=PT0 w=\{wt\} l=\{lp\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=ST0 w=\{wst\} l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 600 0 0 {name=PU0 w=\{wt\} l=\{lp\} ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 780 0 0 {name=SU0 w=\{wsu\} l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=l32 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 1280 780 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 600 0 0 {name=l34 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 1500 780 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 630 0 0 {name=l36 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1500 630 0 0 {name=l37 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1280 880 0 1 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 880 0 1 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 860 0 1 {name=l40 sig_type=std_logic lab=tb0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 650 0 0 {name=IP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 950 0 0 {name=IN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 1650 800 0 0 {name=p41 lab=trim1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2010 600 0 0 {name=PT1 w=\{wt\} l=\{lp\} ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2010 780 0 0 {name=ST1 w=\{wst\} l=0.45u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 600 0 0 {name=PU1 w=\{wt\} l=\{lp\} ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 780 0 0 {name=SU1 w=\{wsu\} l=0.45u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1990 600 0 0 {name=l42 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 2030 780 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2210 600 0 0 {name=l44 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 2250 780 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 630 0 0 {name=l46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2250 630 0 0 {name=l47 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2030 880 0 1 {name=l48 sig_type=std_logic lab=x}
C {lab_pin.sym} 2250 880 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1770 860 0 1 {name=l50 sig_type=std_logic lab=tb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 650 0 0 {name=IP2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 950 0 0 {name=IN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 2400 800 0 0 {name=p51 lab=trim2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 600 0 0 {name=PT2 w=\{wt\} l=\{lp\} ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 780 0 0 {name=ST2 w=\{wst\} l=0.45u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 600 0 0 {name=PU2 w=\{wt\} l=\{lp\} ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 780 0 0 {name=SU2 w=\{wsu\} l=0.45u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 600 0 0 {name=l52 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 2780 780 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 600 0 0 {name=l54 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 3000 780 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 630 0 0 {name=l56 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3000 630 0 0 {name=l57 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2780 880 0 1 {name=l58 sig_type=std_logic lab=x}
C {lab_pin.sym} 3000 880 0 1 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520 860 0 1 {name=l60 sig_type=std_logic lab=tb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 700 0 0 {name=PD w=\{wp\} l=\{lp\} ng=1 m=\{mpd\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=lpd1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 700 0 0 {name=lpd2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 670 0 1 {name=lpd3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 700 0 1 {name=lpd4 sig_type=std_logic lab=vdd}
T {mirror-array dummy units (layout/README.md): every terminal on vdd, m = mpd} 2900 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 650 0 0 {name=SPG w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 650 0 0 {name=l61 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3420 620 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 680 0 1 {name=l63 sig_type=std_logic lab=pgm}
C {lab_pin.sym} 3420 650 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3650 650 0 0 {name=SRT w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3630 650 0 0 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3670 620 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3670 680 0 1 {name=l67 sig_type=std_logic lab=rtt}
C {lab_pin.sym} 3670 650 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 650 0 0 {name=PPD w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 650 0 0 {name=l69 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3920 620 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 680 0 1 {name=l71 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3920 650 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 950 0 0 {name=SRB w=2u l=0.45u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 950 0 0 {name=l73 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3420 920 0 1 {name=l74 sig_type=std_logic lab=rbs}
C {lab_pin.sym} 3420 980 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 950 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 950 0 0 {name=SM w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3630 950 0 0 {name=l77 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3670 920 0 1 {name=l78 sig_type=std_logic lab=m}
C {lab_pin.sym} 3670 980 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3670 950 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 950 0 0 {name=NPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 950 0 0 {name=l81 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3920 920 0 1 {name=l82 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3920 980 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 950 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 930 0 1 {name=l85 sig_type=std_logic lab=rbs}
C {lab_pin.sym} 1230 -530 0 1 {name=l86 sig_type=std_logic lab=rtt}
C {ipin.sym} 3300 800 0 0 {name=p87 lab=pd}
