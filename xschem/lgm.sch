v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lgm: linear tunable transconductor of the CDTA (after Hu et al., section 2.1, eq. (5)): ix = Gm (vz - zref), out of x1..x3.} -1400 -1400 0 0 0.3 0.3 {}
T {Pair A (MA1/MA2, tail IBB) turns vz into a differential current; the squaring resistor MR1/MR2 (diodes on I_R from ibr, common mode on MC)} -1400 -1370 0 0 0.3 0.3 {}
T {turns it into v(a2) - v(a1) with a gain gm_A/gm_R that does not move with IBB; pair B (MB1/MB2, tail 2 IBB) turns that back into current.} -1400 -1340 0 0 0.3 0.3 {}
T {Gm = 3 gm_A gm_B / (2 gm_R), gm_A, gm_B ~ sqrt(IBB), gm_R fixed: Gm ~ IBB, Vth-free, ~ sqrt(mobility). Signal path NMOS only.} -1400 -1310 0 0 0.3 0.3 {}
T {MPA1/MPA2 return pair A DC (IBB/2 each, from a copy MNP/MNPC of one pair-A side), so that only the signal enters the squaring diodes.} -1400 -1280 0 0 0.3 0.3 {}
T {Output: MPB1 feeds db1 with I_B + I_O; MOC/MOK/MO take I_O - i_B1; MX1..3 copy MO x3 against MPX1..3 (2.25 IBB each),} -1400 -1250 0 0 0.3 0.3 {}
T {as a low-voltage cascode mirror: MOK, MXK1..3 (gate vc) hold every bottom at the same Vds. Loop breaks (joined in cdta): fbo_d/fbo_g, fbv_d/fbv_g.} -1400 -1220 0 0 0.3 0.3 {}
T {vc (fbv_d): self-cascode MVC/MVB on IBB/4 (MPVC) sets the bottoms' Vds near 4 kT/q. MB2 works into a replica of db1 (MPB2/MOCR/MOR).} -1400 -1190 0 0 0.3 0.3 {}
T {Residual ix offset (ix = I(MPX) - 3 (I(MPB1) - I(MB1)): errors in I(MB1) show 3x, in I(MPB1) 5x): the pair-B tail MTB sits at tb = a - Vgs(MB),} -1400 -1100 0 0 0.3 0.3 {}
T {0.35 V at code 0 to 0.19 V at code 15, against 0.23-0.30 V on its diode MNBB (I(MB1) = 1.07 to 0.92 IBB); and the PMOS copies' Vsd (MPX at} -1400 -1070 0 0 0.3 0.3 {}
T {0.95 V with x at 0.25 V, MPB1 at 0.55 V, against MPBP's 0.58 V). MPX's W nulls it at code 8, tt; what is left moves with corner and code.} -1400 -1040 0 0 0.3 0.3 {}
T {zref = 7.5 uA (MPZ1/MPZ2 on the fixed ibr line) x RZ (rppd): 0.63-0.67 V at the locked corners, every code; MCZ bypasses it. CFF: feed-forward lead to a2.} -1400 -1160 0 0 0.3 0.3 {}
T {Power-down: enb clamps ibb, ibr, zref, a1, a2, fbo_d, fbv_d and (MDT1-12) z, tb, np, sr, so, db1, db2, dm2, vm, s1-s3 to vss; en clamps vbp, vbpr to vdd. Kick: z switched to zref, MPK into RZK holds zref.} -1400 -1130 0 0 0.3 0.3 {}
C {ipin.sym} -1400 -900 0 0 {name=p1 lab=z}
C {opin.sym} -1400 -860 0 0 {name=p2 lab=x1}
C {opin.sym} -1400 -820 0 0 {name=p3 lab=x2}
C {opin.sym} -1400 -780 0 0 {name=p4 lab=x3}
C {ipin.sym} -1400 -740 0 0 {name=p5 lab=ibb}
C {ipin.sym} -1400 -700 0 0 {name=p6 lab=ibr}
C {ipin.sym} -1400 -660 0 0 {name=p7 lab=en}
C {ipin.sym} -1400 -620 0 0 {name=p8 lab=enb}
C {ipin.sym} -1400 -580 0 0 {name=p9 lab=kick}
C {iopin.sym} -1400 -540 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1400 -500 0 0 {name=p11 lab=vss}
C {iopin.sym} -1400 -460 0 0 {name=p12 lab=fbo_d}
C {iopin.sym} -1400 -420 0 0 {name=p13 lab=fbo_g}
C {iopin.sym} -1400 -380 0 0 {name=p14 lab=fbv_d}
C {iopin.sym} -1400 -340 0 0 {name=p15 lab=fbv_g}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBB1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibb diode, 4 units of 4u/1u = IBB;} 70 -60 0 0 0.2 0.2 {}
T {pin 0.23-0.37 V; sat, moderate;} 70 -38 0 0 0.2 0.2 {}
T {separate instances: each its own mismatch draw} 70 -16 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNBB2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ibb}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ibb}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {unit of the same, own instance} 770 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNBB3 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=ibb}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ibb}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {unit of the same, own instance} 1470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNBB4 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=ibb}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ibb}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {unit of the same, own instance} 2170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MTA1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=ibb}
C {lab_pin.sym} 2820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l20 lab=vss}
T {pair A tail = IBB, 4 units;} 2870 -60 0 0 0.2 0.2 {}
T {Vds = zref - Vgs(MA): 0.2-0.45 V; sat, moderate} 2870 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MTA2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l21 lab=ta}
C {lab_pin.sym} 3480 0 0 0 {name=l22 lab=ibb}
C {lab_pin.sym} 3520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l24 lab=vss}
T {unit of the same, own instance} 3570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MTA3 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=ta}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ibb}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {unit of the same, own instance} 70 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MTA4 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l29 lab=ta}
C {lab_pin.sym} 680 260 0 0 {name=l30 lab=ibb}
C {lab_pin.sym} 720 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 260 0 1 {name=l32 lab=vss}
T {unit of the same, own instance} 770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MTB1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l33 lab=tb}
C {lab_pin.sym} 1380 260 0 0 {name=l34 lab=ibb}
C {lab_pin.sym} 1420 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1420 260 0 1 {name=l36 lab=vss}
T {pair B tail = 2 IBB, 8 units;} 1470 200 0 0 0.2 0.2 {}
T {Vds 0.13 (ff_hot, code 15) to 0.3 V} 1470 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MTB2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l37 lab=tb}
C {lab_pin.sym} 2080 260 0 0 {name=l38 lab=ibb}
C {lab_pin.sym} 2120 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l40 lab=vss}
T {unit of the same, own instance} 2170 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 260 0 0 {name=MTB3 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l41 lab=tb}
C {lab_pin.sym} 2780 260 0 0 {name=l42 lab=ibb}
C {lab_pin.sym} 2820 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2820 260 0 1 {name=l44 lab=vss}
T {unit of the same, own instance} 2870 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 260 0 0 {name=MTB4 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 230 0 1 {name=l45 lab=tb}
C {lab_pin.sym} 3480 260 0 0 {name=l46 lab=ibb}
C {lab_pin.sym} 3520 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3520 260 0 1 {name=l48 lab=vss}
T {unit of the same, own instance} 3570 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MTB5 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=tb}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=ibb}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {unit of the same, own instance} 70 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MTB6 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l53 lab=tb}
C {lab_pin.sym} 680 520 0 0 {name=l54 lab=ibb}
C {lab_pin.sym} 720 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 520 0 1 {name=l56 lab=vss}
T {unit of the same, own instance} 770 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MTB7 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l57 lab=tb}
C {lab_pin.sym} 1380 520 0 0 {name=l58 lab=ibb}
C {lab_pin.sym} 1420 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l60 lab=vss}
T {unit of the same, own instance} 1470 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MTB8 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l61 lab=tb}
C {lab_pin.sym} 2080 520 0 0 {name=l62 lab=ibb}
C {lab_pin.sym} 2120 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l64 lab=vss}
T {unit of the same, own instance} 2170 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=MNP1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l65 lab=np}
C {lab_pin.sym} 2780 520 0 0 {name=l66 lab=ibb}
C {lab_pin.sym} 2820 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2820 520 0 1 {name=l68 lab=vss}
T {copy of one pair-A side: IBB/2, 2 units;} 2870 460 0 0 0.2 0.2 {}
T {sat, moderate} 2870 482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 520 0 0 {name=MNP2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=l69 lab=np}
C {lab_pin.sym} 3480 520 0 0 {name=l70 lab=ibb}
C {lab_pin.sym} 3520 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3520 520 0 1 {name=l72 lab=vss}
T {unit of the same, own instance} 3570 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNPC w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=vbp}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=zref}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=np}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
T {cascode = MA: holds np at ta, so MNP} 70 720 0 0 0.2 0.2 {}
T {matches MTA/2 exactly; sat, strong} 70 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=MPBP1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 680 780 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 720 810 0 1 {name=l79 lab=vbp}
C {lab_pin.sym} 720 780 0 1 {name=l80 lab=vdd}
T {PMOS line diode, IBB/2, 2 units;} 770 720 0 0 0.2 0.2 {}
T {sat, strong} 770 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MPBP2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1380 780 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1420 810 0 1 {name=l83 lab=vbp}
C {lab_pin.sym} 1420 780 0 1 {name=l84 lab=vdd}
T {unit of the same, own instance} 1470 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MPA1A w=1.03u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 780 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 2120 810 0 1 {name=l87 lab=a1}
C {lab_pin.sym} 2120 780 0 1 {name=l88 lab=vdd}
T {returns pair A DC on a1 (IBB/2);} 2170 720 0 0 0.2 0.2 {}
T {2 units; W +3% for its lower Vsd; sat, strong} 2170 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 780 0 0 {name=MPA1B w=1.03u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2780 780 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 2820 810 0 1 {name=l91 lab=a1}
C {lab_pin.sym} 2820 780 0 1 {name=l92 lab=vdd}
T {unit of the same, own instance} 2870 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 780 0 0 {name=MPA2A w=1.03u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 750 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3480 780 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 3520 810 0 1 {name=l95 lab=a2}
C {lab_pin.sym} 3520 780 0 1 {name=l96 lab=vdd}
T {returns pair A DC on a2; sat, strong} 3570 720 0 0 0.2 0.2 {}
T {2 units} 3570 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPA2B w=1.03u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=a2}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vdd}
T {unit of the same, own instance} 70 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=MPB1 w=1u l=0.5u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1010 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 680 1040 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 720 1070 0 1 {name=l103 lab=db1}
C {lab_pin.sym} 720 1040 0 1 {name=l104 lab=vdd}
T {db1 feed: I_B + I_O = 1.75 IBB} 770 980 0 0 0.2 0.2 {}
T {sat, strong (Vsd >= 0.28 V at ss_cold)} 770 1002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=MPX1 w=0.94u l=0.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1380 1040 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 1420 1070 0 1 {name=l107 lab=x1}
C {lab_pin.sym} 1420 1040 0 1 {name=l108 lab=vdd}
T {x1 source 2.25 IBB (= 3 I_O);} 1470 980 0 0 0.2 0.2 {}
T {W -6%: nulls ix at code 8, x = 0.25 V, tt (Vsd 0.95 V} 1470 1002 0 0 0.2 0.2 {}
T {against MPBP's 0.58 V); sat to x = 0.8 V} 1470 1024 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MPX2 w=0.94u l=0.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2080 1040 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 2120 1070 0 1 {name=l111 lab=x2}
C {lab_pin.sym} 2120 1040 0 1 {name=l112 lab=vdd}
T {x2 source, as MPX1} 2170 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1040 0 0 {name=MPX3 w=0.94u l=0.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2780 1040 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 2820 1070 0 1 {name=l115 lab=x3}
C {lab_pin.sym} 2820 1040 0 1 {name=l116 lab=vdd}
T {x3 source, as MPX1} 2870 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1040 0 0 {name=MPZ1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1010 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 3480 1040 0 0 {name=l118 lab=vbpr}
C {lab_pin.sym} 3520 1070 0 1 {name=l119 lab=zref}
C {lab_pin.sym} 3520 1040 0 1 {name=l120 lab=vdd}
T {zref source: 2 units of MPBR = 2 x 3.5 uA from the} 3570 980 0 0 0.2 0.2 {}
T {ibr line (fixed current, not IBB); sat, strong} 3570 1002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPZ2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=vbpr}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=zref}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
T {zref source, second unit} 70 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1300 0 0 {name=RZ w=0.5u l=160u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1270 0 1 {name=l125 lab=zref}
C {lab_pin.sym} 700 1330 0 1 {name=l126 lab=vss}
T {zref = 7.5 uA x 87 kohm = 0.63-0.67 V at the locked corners (0.76 at ff_wcs):} 770 1240 0 0 0.2 0.2 {}
T {the window 0.55-0.79 V; Vth-free (a diode stack tracked Vth: 0.34 V at ff_hot)} 770 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MNBR1 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l127 lab=ibr}
C {lab_pin.sym} 1380 1300 0 0 {name=l128 lab=ibr}
C {lab_pin.sym} 1420 1330 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l130 lab=vss}
T {ibr diode, 7 uA (tdac ibr line), 2 units;} 1470 1240 0 0 0.2 0.2 {}
T {L 2u: area for the I_R match; sat, moderate} 1470 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNBR2 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l131 lab=ibr}
C {lab_pin.sym} 2080 1300 0 0 {name=l132 lab=ibr}
C {lab_pin.sym} 2120 1330 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l134 lab=vss}
T {unit of the same, own instance} 2170 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=MNR w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l135 lab=vbpr}
C {lab_pin.sym} 2780 1300 0 0 {name=l136 lab=ibr}
C {lab_pin.sym} 2820 1330 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2820 1300 0 1 {name=l138 lab=vss}
T {3.5 uA to the PMOS ibr line; L 2u for match; sat} 2870 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1300 0 0 {name=MPBR w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1270 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3480 1300 0 0 {name=l140 lab=vbpr}
C {lab_pin.sym} 3520 1330 0 1 {name=l141 lab=vbpr}
C {lab_pin.sym} 3520 1300 0 1 {name=l142 lab=vdd}
T {PMOS ibr line diode, 3.5 uA; L 2u for match;} 3570 1240 0 0 0.2 0.2 {}
T {sat, strong} 3570 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPR1 w=4.8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l144 lab=vbpr}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=a1}
C {lab_pin.sym} 20 1560 0 1 {name=l146 lab=vdd}
T {I_R = 4.2 uA into a1: the squaring} 70 1500 0 0 0.2 0.2 {}
T {diode current, fixed; sat, strong; L 2u: I_R (and Gm) match} 70 1522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1560 0 0 {name=MPR2 w=4.8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 680 1560 0 0 {name=l148 lab=vbpr}
C {lab_pin.sym} 720 1590 0 1 {name=l149 lab=a2}
C {lab_pin.sym} 720 1560 0 1 {name=l150 lab=vdd}
T {I_R = 4.2 uA into a2; sat, strong} 770 1500 0 0 0.2 0.2 {}
T {L 2u: I_R (and Gm) match} 770 1522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MA1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l151 lab=a1}
C {lab_pin.sym} 1380 1560 0 0 {name=l152 lab=z}
C {lab_pin.sym} 1420 1590 0 1 {name=l153 lab=ta}
C {lab_pin.sym} 1420 1560 0 1 {name=l154 lab=vss}
T {pair A, z side: 2-9.5 uA, Vov 0.1-0.2 V} 1470 1500 0 0 0.2 0.2 {}
T {sat, strong; L 1u: square law and zref <= 0.79 V} 1470 1522 0 0 0.2 0.2 {}
T {(shorter L: higher Vth; longer: excess phase)} 1470 1544 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MA2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l155 lab=a2}
C {lab_pin.sym} 2080 1560 0 0 {name=l156 lab=zref}
C {lab_pin.sym} 2120 1590 0 1 {name=l157 lab=ta}
C {lab_pin.sym} 2120 1560 0 1 {name=l158 lab=vss}
T {pair A, zref side, as MA1} 2170 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1560 0 0 {name=MR1 w=1.52u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l159 lab=a1}
C {lab_pin.sym} 2780 1560 0 0 {name=l160 lab=a1}
C {lab_pin.sym} 2820 1590 0 1 {name=l161 lab=sr}
C {lab_pin.sym} 2820 1560 0 1 {name=l162 lab=vss}
T {squaring diode: gm_R at I_R sets R = 1/gm_R (Gm 176 uS at code 8, tt);} 2870 1500 0 0 0.2 0.2 {}
T {sat, strong; 4x the area of 0.76u/0.5u for the a1-a2 offset;} 2870 1522 0 0 0.2 0.2 {}
T {its Cgs adds no lag (the a-node pole is set by MB and MPA)} 2870 1544 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1560 0 0 {name=MR2 w=1.52u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1530 0 1 {name=l163 lab=a2}
C {lab_pin.sym} 3480 1560 0 0 {name=l164 lab=a2}
C {lab_pin.sym} 3520 1590 0 1 {name=l165 lab=sr}
C {lab_pin.sym} 3520 1560 0 1 {name=l166 lab=vss}
T {squaring diode, as MR1} 3570 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MC w=5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l167 lab=sr}
C {lab_pin.sym} -20 1820 0 0 {name=l168 lab=sr}
C {lab_pin.sym} 20 1850 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l170 lab=vss}
T {common-mode diode of R (2 I_R): sr 0.19-0.31 V; W 5u} 70 1760 0 0 0.2 0.2 {}
T {lifts a1/a2, so tb = a - Vgs(MB) keeps MTB in sat at ff_hot} 70 1782 0 0 0.2 0.2 {}
T {and pair A its Vds under zref; moderate} 70 1804 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1820 0 0 {name=MB1 w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1790 0 1 {name=l171 lab=db1}
C {lab_pin.sym} 680 1820 0 0 {name=l172 lab=a2}
C {lab_pin.sym} 720 1850 0 1 {name=l173 lab=tb}
C {lab_pin.sym} 720 1820 0 1 {name=l174 lab=vss}
T {pair B, output side: 4-19 uA} 770 1760 0 0 0.2 0.2 {}
T {sat, strong (Vov 0.2 V); L 0.5u for phase} 770 1782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1820 0 0 {name=MB2 w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 1 {name=l175 lab=db2}
C {lab_pin.sym} 1380 1820 0 0 {name=l176 lab=a1}
C {lab_pin.sym} 1420 1850 0 1 {name=l177 lab=tb}
C {lab_pin.sym} 1420 1820 0 1 {name=l178 lab=vss}
T {pair B, dump side, into db2 (at db1's level: no Vds imbalance} 1470 1760 0 0 0.2 0.2 {}
T {between MB1 and MB2, which 3x at x would show); sat, strong} 1470 1782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=MOC w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l179 lab=db1}
C {lab_pin.sym} 2080 1820 0 0 {name=l180 lab=db1}
C {lab_pin.sym} 2120 1850 0 1 {name=l181 lab=fbo_d}
C {lab_pin.sym} 2120 1820 0 1 {name=l182 lab=vss}
T {level shift: lifts db1 so MB1 stays in sat; moderate;} 2170 1760 0 0 0.2 0.2 {}
T {L 1u: low Vth keeps MPB1 in sat at ss; half the gate of 20u for the dm pole} 2170 1782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1820 0 0 {name=MO1 w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1790 0 1 {name=l183 lab=so}
C {lab_pin.sym} 2780 1820 0 0 {name=l184 lab=fbo_g}
C {lab_pin.sym} 2820 1850 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2820 1820 0 1 {name=l186 lab=vss}
T {output mirror input, I_O = 0.75 IBB, 2 units of 1.5u/0.4u;} 2870 1760 0 0 0.2 0.2 {}
T {L 0.4u: off the short-L Vth roll-up and its dL spread; the unit} 2870 1782 0 0 0.2 0.2 {}
T {area sets the x copy match against the fbo pole (CFF)} 2870 1804 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1820 0 0 {name=MO2 w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1790 0 1 {name=l187 lab=so}
C {lab_pin.sym} 3480 1820 0 0 {name=l188 lab=fbo_g}
C {lab_pin.sym} 3520 1850 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 3520 1820 0 1 {name=l190 lab=vss}
T {unit of the same, own instance} 3570 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MX1A w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l191 lab=s1}
C {lab_pin.sym} -20 2080 0 0 {name=l192 lab=fbo_g}
C {lab_pin.sym} 20 2110 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l194 lab=vss}
T {x1 copy, k = 3: 6 units of MO, each its own instance;} 70 2020 0 0 0.2 0.2 {}
T {Vds held at MO's by MXK1} 70 2042 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2080 0 0 {name=MX1B w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2050 0 1 {name=l195 lab=s1}
C {lab_pin.sym} 680 2080 0 0 {name=l196 lab=fbo_g}
C {lab_pin.sym} 720 2110 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 720 2080 0 1 {name=l198 lab=vss}
T {unit of the same, own instance} 770 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2080 0 0 {name=MX1C w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 1 {name=l199 lab=s1}
C {lab_pin.sym} 1380 2080 0 0 {name=l200 lab=fbo_g}
C {lab_pin.sym} 1420 2110 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1420 2080 0 1 {name=l202 lab=vss}
T {unit of the same, own instance} 1470 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=MX1D w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 1 {name=l203 lab=s1}
C {lab_pin.sym} 2080 2080 0 0 {name=l204 lab=fbo_g}
C {lab_pin.sym} 2120 2110 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2120 2080 0 1 {name=l206 lab=vss}
T {unit of the same, own instance} 2170 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2080 0 0 {name=MX1E w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2050 0 1 {name=l207 lab=s1}
C {lab_pin.sym} 2780 2080 0 0 {name=l208 lab=fbo_g}
C {lab_pin.sym} 2820 2110 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2820 2080 0 1 {name=l210 lab=vss}
T {unit of the same, own instance} 2870 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2080 0 0 {name=MX1F w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2050 0 1 {name=l211 lab=s1}
C {lab_pin.sym} 3480 2080 0 0 {name=l212 lab=fbo_g}
C {lab_pin.sym} 3520 2110 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 3520 2080 0 1 {name=l214 lab=vss}
T {unit of the same, own instance} 3570 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MX2A w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l215 lab=s2}
C {lab_pin.sym} -20 2340 0 0 {name=l216 lab=fbo_g}
C {lab_pin.sym} 20 2370 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l218 lab=vss}
T {x2 copy, k = 3: 6 units of MO, each its own instance;} 70 2280 0 0 0.2 0.2 {}
T {Vds held at MO's by MXK2} 70 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2340 0 0 {name=MX2B w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2310 0 1 {name=l219 lab=s2}
C {lab_pin.sym} 680 2340 0 0 {name=l220 lab=fbo_g}
C {lab_pin.sym} 720 2370 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 720 2340 0 1 {name=l222 lab=vss}
T {unit of the same, own instance} 770 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2340 0 0 {name=MX2C w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2310 0 1 {name=l223 lab=s2}
C {lab_pin.sym} 1380 2340 0 0 {name=l224 lab=fbo_g}
C {lab_pin.sym} 1420 2370 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 1420 2340 0 1 {name=l226 lab=vss}
T {unit of the same, own instance} 1470 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2340 0 0 {name=MX2D w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 1 {name=l227 lab=s2}
C {lab_pin.sym} 2080 2340 0 0 {name=l228 lab=fbo_g}
C {lab_pin.sym} 2120 2370 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2120 2340 0 1 {name=l230 lab=vss}
T {unit of the same, own instance} 2170 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2340 0 0 {name=MX2E w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2310 0 1 {name=l231 lab=s2}
C {lab_pin.sym} 2780 2340 0 0 {name=l232 lab=fbo_g}
C {lab_pin.sym} 2820 2370 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2820 2340 0 1 {name=l234 lab=vss}
T {unit of the same, own instance} 2870 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2340 0 0 {name=MX2F w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2310 0 1 {name=l235 lab=s2}
C {lab_pin.sym} 3480 2340 0 0 {name=l236 lab=fbo_g}
C {lab_pin.sym} 3520 2370 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 3520 2340 0 1 {name=l238 lab=vss}
T {unit of the same, own instance} 3570 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MX3A w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l239 lab=s3}
C {lab_pin.sym} -20 2600 0 0 {name=l240 lab=fbo_g}
C {lab_pin.sym} 20 2630 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l242 lab=vss}
T {x3 copy, k = 3: 6 units of MO, each its own instance;} 70 2540 0 0 0.2 0.2 {}
T {Vds held at MO's by MXK3} 70 2562 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2600 0 0 {name=MX3B w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2570 0 1 {name=l243 lab=s3}
C {lab_pin.sym} 680 2600 0 0 {name=l244 lab=fbo_g}
C {lab_pin.sym} 720 2630 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 720 2600 0 1 {name=l246 lab=vss}
T {unit of the same, own instance} 770 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=MX3C w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 1 {name=l247 lab=s3}
C {lab_pin.sym} 1380 2600 0 0 {name=l248 lab=fbo_g}
C {lab_pin.sym} 1420 2630 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1420 2600 0 1 {name=l250 lab=vss}
T {unit of the same, own instance} 1470 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MX3D w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l251 lab=s3}
C {lab_pin.sym} 2080 2600 0 0 {name=l252 lab=fbo_g}
C {lab_pin.sym} 2120 2630 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l254 lab=vss}
T {unit of the same, own instance} 2170 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=MX3E w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 1 {name=l255 lab=s3}
C {lab_pin.sym} 2780 2600 0 0 {name=l256 lab=fbo_g}
C {lab_pin.sym} 2820 2630 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2820 2600 0 1 {name=l258 lab=vss}
T {unit of the same, own instance} 2870 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2600 0 0 {name=MX3F w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2570 0 1 {name=l259 lab=s3}
C {lab_pin.sym} 3480 2600 0 0 {name=l260 lab=fbo_g}
C {lab_pin.sym} 3520 2630 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 3520 2600 0 1 {name=l262 lab=vss}
T {unit of the same, own instance} 3570 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=CFF model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l263 lab=z}
C {lab_pin.sym} 0 2890 0 1 {name=l264 lab=a2}
T {feed-forward lead z to a2 (about 150 fF): cancels part of} 70 2800 0 0 0.2 0.2 {}
T {the a-node, fbo and cascode poles; 10u x 10u holds the z-x lag} 70 2822 0 0 0.2 0.2 {}
T {at 2.5-3.4 deg with the larger output mirror} 70 2844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2860 0 0 {name=MDN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2830 0 1 {name=l265 lab=ibb}
C {lab_pin.sym} 680 2860 0 0 {name=l266 lab=enb}
C {lab_pin.sym} 720 2890 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 720 2860 0 1 {name=l268 lab=vss}
T {pd: ibb line to vss; off} 770 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2860 0 0 {name=MDN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2830 0 1 {name=l269 lab=ibr}
C {lab_pin.sym} 1380 2860 0 0 {name=l270 lab=enb}
C {lab_pin.sym} 1420 2890 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1420 2860 0 1 {name=l272 lab=vss}
T {pd: ibr line to vss; off} 1470 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2860 0 0 {name=MDP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2080 2860 0 0 {name=l274 lab=en}
C {lab_pin.sym} 2120 2890 0 1 {name=l275 lab=vbp}
C {lab_pin.sym} 2120 2860 0 1 {name=l276 lab=vdd}
T {pd: vbp to vdd; off} 2170 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2860 0 0 {name=MDP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2830 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 2780 2860 0 0 {name=l278 lab=en}
C {lab_pin.sym} 2820 2890 0 1 {name=l279 lab=vbpr}
C {lab_pin.sym} 2820 2860 0 1 {name=l280 lab=vdd}
T {pd: vbpr to vdd; off} 2870 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2860 0 0 {name=MDN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2830 0 1 {name=l281 lab=zref}
C {lab_pin.sym} 3480 2860 0 0 {name=l282 lab=enb}
C {lab_pin.sym} 3520 2890 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 3520 2860 0 1 {name=l284 lab=vss}
T {pd: zref to vss; off} 3570 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MDN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l285 lab=a1}
C {lab_pin.sym} -20 3120 0 0 {name=l286 lab=enb}
C {lab_pin.sym} 20 3150 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 20 3120 0 1 {name=l288 lab=vss}
T {pd: a1 to vss; off} 70 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3120 0 0 {name=MDN5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3090 0 1 {name=l289 lab=a2}
C {lab_pin.sym} 680 3120 0 0 {name=l290 lab=enb}
C {lab_pin.sym} 720 3150 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 720 3120 0 1 {name=l292 lab=vss}
T {pd: a2 to vss; off} 770 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3120 0 0 {name=MDN6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3090 0 1 {name=l293 lab=fbo_d}
C {lab_pin.sym} 1380 3120 0 0 {name=l294 lab=enb}
C {lab_pin.sym} 1420 3150 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1420 3120 0 1 {name=l296 lab=vss}
T {pd: x mirror gate to vss; off} 1470 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3120 0 0 {name=MKP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3090 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 2080 3120 0 0 {name=l298 lab=kick}
C {lab_pin.sym} 2120 3150 0 1 {name=l299 lab=kickb}
C {lab_pin.sym} 2120 3120 0 1 {name=l300 lab=vdd}
T {kick inverter} 2170 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3120 0 0 {name=MKN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3090 0 1 {name=l301 lab=kickb}
C {lab_pin.sym} 2780 3120 0 0 {name=l302 lab=kick}
C {lab_pin.sym} 2820 3150 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2820 3120 0 1 {name=l304 lab=vss}
T {kick inverter} 2870 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3120 0 0 {name=MSN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3090 0 1 {name=l305 lab=z}
C {lab_pin.sym} 3480 3120 0 0 {name=l306 lab=kick}
C {lab_pin.sym} 3520 3150 0 1 {name=l307 lab=zref}
C {lab_pin.sym} 3520 3120 0 1 {name=l308 lab=vss}
T {kick switch z-zref (with MSP1): about 1 kohm} 3570 3060 0 0 0.2 0.2 {}
T {on 4 pF; off when enabled (Vgs <= -0.4 V, Vds ~ 0)} 3570 3082 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MSP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l309 lab=z}
C {lab_pin.sym} -20 3380 0 0 {name=l310 lab=kickb}
C {lab_pin.sym} 20 3410 0 1 {name=l311 lab=zref}
C {lab_pin.sym} 20 3380 0 1 {name=l312 lab=vdd}
T {kick switch z-zref, PMOS half} 70 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3380 0 0 {name=MPK w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3350 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 680 3380 0 0 {name=l314 lab=kickb}
C {lab_pin.sym} 720 3410 0 1 {name=l315 lab=zref}
C {lab_pin.sym} 720 3380 0 1 {name=l316 lab=vdd}
T {kick source, about 0.2 mA for 20-60 ns into RZK} 770 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3380 0 0 {name=MSK w=20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3350 0 1 {name=l317 lab=zk}
C {lab_pin.sym} 1380 3380 0 0 {name=l318 lab=kick}
C {lab_pin.sym} 1420 3410 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1420 3380 0 1 {name=l320 lab=vss}
T {kick clamp switch: RZK onto zref during kick;} 1470 3320 0 0 0.2 0.2 {}
T {off when enabled: no DC path from zref} 1470 3342 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3380 0 0 {name=RZK w=0.5u l=5.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3350 0 1 {name=l321 lab=zref}
C {lab_pin.sym} 2100 3410 0 1 {name=l322 lab=zk}
T {kick clamp: MPK's 0.2 mA into 2.4 kohm holds zref (and z)} 2170 3320 0 0 0.2 0.2 {}
T {within 50 mV of its level over the corners} 2170 3342 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3380 0 0 {name=MCZ w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3350 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2780 3380 0 0 {name=l324 lab=zref}
C {lab_pin.sym} 2820 3410 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 2820 3380 0 1 {name=l326 lab=vss}
T {zref bypass (gate, about 1 pF): keeps the z-to-zref} 2870 3320 0 0 0.2 0.2 {}
T {feedthrough of pair A out of the reference; RZ C 87 ns} 2870 3342 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3380 0 0 {name=MOK w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3350 0 1 {name=l327 lab=fbo_d}
C {lab_pin.sym} 3480 3380 0 0 {name=l328 lab=fbv_d}
C {lab_pin.sym} 3520 3410 0 1 {name=l329 lab=so}
C {lab_pin.sym} 3520 3380 0 1 {name=l330 lab=vss}
T {input cascode of the output mirror, I_O: sets MO's Vds = vc - Vgs;} 3570 3320 0 0 0.2 0.2 {}
T {weak-moderate; L 1u for gain, W for vdsat ~0.1 V.} 3570 3342 0 0 0.2 0.2 {}
T {fbo_d/fbo_g: break of the MO-MOK loop (joined in cdta)} 3570 3364 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MXK1 w=10u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l331 lab=x1}
C {lab_pin.sym} -20 3640 0 0 {name=l332 lab=fbv_d}
C {lab_pin.sym} 20 3670 0 1 {name=l333 lab=s1}
C {lab_pin.sym} 20 3640 0 1 {name=l334 lab=vss}
T {x1 cascode, 3x MOK: s1 = so; sat for x >= 0.2 V} 70 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3640 0 0 {name=MXK2 w=10u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3610 0 1 {name=l335 lab=x2}
C {lab_pin.sym} 680 3640 0 0 {name=l336 lab=fbv_d}
C {lab_pin.sym} 720 3670 0 1 {name=l337 lab=s2}
C {lab_pin.sym} 720 3640 0 1 {name=l338 lab=vss}
T {x2 cascode, as MXK1} 770 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3640 0 0 {name=MXK3 w=10u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3610 0 1 {name=l339 lab=x3}
C {lab_pin.sym} 1380 3640 0 0 {name=l340 lab=fbv_d}
C {lab_pin.sym} 1420 3670 0 1 {name=l341 lab=s3}
C {lab_pin.sym} 1420 3640 0 1 {name=l342 lab=vss}
T {x3 cascode, as MXK1} 1470 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3640 0 0 {name=MPVC w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3610 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 2080 3640 0 0 {name=l344 lab=vbp}
C {lab_pin.sym} 2120 3670 0 1 {name=l345 lab=fbv_d}
C {lab_pin.sym} 2120 3640 0 1 {name=l346 lab=vdd}
T {cascode bias current IBB/4 (follows I_O); sat} 2170 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3640 0 0 {name=MVC w=3.33u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3610 0 1 {name=l347 lab=fbv_d}
C {lab_pin.sym} 2780 3640 0 0 {name=l348 lab=fbv_d}
C {lab_pin.sym} 2820 3670 0 1 {name=l349 lab=vm}
C {lab_pin.sym} 2820 3640 0 1 {name=l350 lab=vss}
T {vc (fbv_d) diode: MOK/3 at IBB/4, the cascodes' density,} 2870 3580 0 0 0.2 0.2 {}
T {so vc - Vgs(MOK) = v(vm)} 2870 3602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3640 0 0 {name=MVB w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3610 0 1 {name=l351 lab=vm}
C {lab_pin.sym} 3480 3640 0 0 {name=l352 lab=fbv_g}
C {lab_pin.sym} 3520 3670 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 3520 3640 0 1 {name=l354 lab=vss}
T {self-cascode foot, 1/3.3 of MVC: v(vm) about} 3570 3580 0 0 0.2 0.2 {}
T {0.1 V (follows kT/q): the bottoms' Vds} 3570 3602 0 0 0.2 0.2 {}
T {fbv_d/fbv_g: break of the vc-vm loop (joined in cdta)} 3570 3624 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MDN7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l355 lab=fbv_d}
C {lab_pin.sym} -20 3900 0 0 {name=l356 lab=enb}
C {lab_pin.sym} 20 3930 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 20 3900 0 1 {name=l358 lab=vss}
T {pd: vc to vss; off} 70 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3900 0 0 {name=MPB2 w=1u l=0.5u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3870 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 680 3900 0 0 {name=l360 lab=vbp}
C {lab_pin.sym} 720 3930 0 1 {name=l361 lab=db2}
C {lab_pin.sym} 720 3900 0 1 {name=l362 lab=vdd}
T {db2 feed, as MPB1: 1.75 IBB} 770 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3900 0 0 {name=MOCR w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3870 0 1 {name=l363 lab=db2}
C {lab_pin.sym} 1380 3900 0 0 {name=l364 lab=db2}
C {lab_pin.sym} 1420 3930 0 1 {name=l365 lab=dm2}
C {lab_pin.sym} 1420 3900 0 1 {name=l366 lab=vss}
T {replica of MOC: db2 = db1 at every corner} 1470 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3900 0 0 {name=MOR w=1.5u l=0.4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3870 0 1 {name=l367 lab=dm2}
C {lab_pin.sym} 2080 3900 0 0 {name=l368 lab=dm2}
C {lab_pin.sym} 2120 3930 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 2120 3900 0 1 {name=l370 lab=vss}
T {replica of MO (diode, 2 units): dm2 = fbo_d} 2170 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3900 0 0 {name=MDT1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3870 0 1 {name=l371 lab=z}
C {lab_pin.sym} 2780 3900 0 0 {name=l372 lab=enb}
C {lab_pin.sym} 2820 3930 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 2820 3900 0 1 {name=l374 lab=vss}
T {pd: z to vss; off (z: joins cds; held by no other device)} 2870 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3900 0 0 {name=MDT2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3870 0 1 {name=l375 lab=tb}
C {lab_pin.sym} 3480 3900 0 0 {name=l376 lab=enb}
C {lab_pin.sym} 3520 3930 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 3520 3900 0 1 {name=l378 lab=vss}
T {pd: tb to vss; off} 3570 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MDT3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l379 lab=np}
C {lab_pin.sym} -20 4160 0 0 {name=l380 lab=enb}
C {lab_pin.sym} 20 4190 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l382 lab=vss}
T {pd: np to vss; off} 70 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4160 0 0 {name=MDT4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 4130 0 1 {name=l383 lab=sr}
C {lab_pin.sym} 680 4160 0 0 {name=l384 lab=enb}
C {lab_pin.sym} 720 4190 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 720 4160 0 1 {name=l386 lab=vss}
T {pd: sr to vss; off} 770 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4160 0 0 {name=MDT5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4130 0 1 {name=l387 lab=so}
C {lab_pin.sym} 1380 4160 0 0 {name=l388 lab=enb}
C {lab_pin.sym} 1420 4190 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 1420 4160 0 1 {name=l390 lab=vss}
T {pd: so to vss; off} 1470 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4160 0 0 {name=MDT6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4130 0 1 {name=l391 lab=db1}
C {lab_pin.sym} 2080 4160 0 0 {name=l392 lab=enb}
C {lab_pin.sym} 2120 4190 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 2120 4160 0 1 {name=l394 lab=vss}
T {pd: db1 to vss; off} 2170 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4160 0 0 {name=MDT7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 4130 0 1 {name=l395 lab=db2}
C {lab_pin.sym} 2780 4160 0 0 {name=l396 lab=enb}
C {lab_pin.sym} 2820 4190 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 2820 4160 0 1 {name=l398 lab=vss}
T {pd: db2 to vss; off} 2870 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 4160 0 0 {name=MDT8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 4130 0 1 {name=l399 lab=dm2}
C {lab_pin.sym} 3480 4160 0 0 {name=l400 lab=enb}
C {lab_pin.sym} 3520 4190 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 3520 4160 0 1 {name=l402 lab=vss}
T {pd: dm2 to vss; off} 3570 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4420 0 0 {name=MDT9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l403 lab=vm}
C {lab_pin.sym} -20 4420 0 0 {name=l404 lab=enb}
C {lab_pin.sym} 20 4450 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 20 4420 0 1 {name=l406 lab=vss}
T {pd: vm to vss; off} 70 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4420 0 0 {name=MDT10 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 4390 0 1 {name=l407 lab=s1}
C {lab_pin.sym} 680 4420 0 0 {name=l408 lab=enb}
C {lab_pin.sym} 720 4450 0 1 {name=l409 lab=vss}
C {lab_pin.sym} 720 4420 0 1 {name=l410 lab=vss}
T {pd: s1 to vss; off} 770 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4420 0 0 {name=MDT11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4390 0 1 {name=l411 lab=s2}
C {lab_pin.sym} 1380 4420 0 0 {name=l412 lab=enb}
C {lab_pin.sym} 1420 4450 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 1420 4420 0 1 {name=l414 lab=vss}
T {pd: s2 to vss; off} 1470 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4420 0 0 {name=MDT12 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4390 0 1 {name=l415 lab=s3}
C {lab_pin.sym} 2080 4420 0 0 {name=l416 lab=enb}
C {lab_pin.sym} 2120 4450 0 1 {name=l417 lab=vss}
C {lab_pin.sym} 2120 4420 0 1 {name=l418 lab=vss}
T {pd: s3 to vss; off} 2170 4360 0 0 0.2 0.2 {}
