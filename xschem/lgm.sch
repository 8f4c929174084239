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
T {as a low-voltage cascode mirror: MOK, MXK1..3 (gate vc) hold every bottom at the same Vds, so ix does not move with v(x) from 0.2 V.} -1400 -1220 0 0 0.3 0.3 {}
T {vc: self-cascode MVC/MVB on IBB/4 (MPVC) sets the bottoms' Vds near 4 kT/q. MB2 works into a replica of db1 (MPB2/MOC2/MO2).} -1400 -1190 0 0 0.3 0.3 {}
T {Residual ix offset (ix = I(MPX) - 3 (I(MPB1) - I(MB1)): errors in I(MB1) show 3x, in I(MPB1) 5x): the pair-B tail MTB sits at tb = a - Vgs(MB),} -1400 -1100 0 0 0.3 0.3 {}
T {0.35 V at code 0 to 0.19 V at code 15, against 0.23-0.30 V on its diode MNBB (I(MB1) = 1.07 to 0.92 IBB); and the PMOS copies' Vsd (MPX at} -1400 -1070 0 0 0.3 0.3 {}
T {0.95 V with x at 0.25 V, MPB1 at 0.55 V, against MPBP's 0.58 V). MPX's W nulls it at code 8, tt; what is left moves with corner and code.} -1400 -1040 0 0 0.3 0.3 {}
T {zref: MZR (copy of MA at the same density) on MTR, fed IBB/4: the pair-A tail keeps its Vds at every corner. CFF: feed-forward lead to a2.} -1400 -1160 0 0 0.3 0.3 {}
T {Power-down: enb clamps ibb, ibr, zref, a1, a2, dm, vc to vss, en clamps vbp, vbpr to vdd. Kick: z switched to zref; MPK and a 64x replica (MZK/MTK/MSK) drive zref.} -1400 -1130 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBB w=4u l=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibb diode, 4 units = IBB} 70 -60 0 0 0.2 0.2 {}
T {pin 0.23-0.37 V over corners} 70 -38 0 0 0.2 0.2 {}
T {sat, moderate} 70 -16 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MTA w=4u l=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ta}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ibb}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {pair A tail = IBB} 770 -60 0 0 0.2 0.2 {}
T {Vds 0.22-0.36 V, sat, moderate} 770 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MTB w=4u l=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=tb}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ibb}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {pair B tail = 2 IBB} 1470 -60 0 0 0.2 0.2 {}
T {Vds 0.13 (ff_hot, edge of sat) to 0.29 V} 1470 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNP w=4u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=np}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ibb}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {copy of one pair-A side: IBB/2} 2170 -60 0 0 0.2 0.2 {}
T {sat, moderate} 2170 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNPC w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=zref}
C {lab_pin.sym} 2820 30 0 1 {name=l19 lab=np}
C {lab_pin.sym} 2820 0 0 1 {name=l20 lab=vss}
T {cascode = MA: holds np at ta, so MNP} 2870 -60 0 0 0.2 0.2 {}
T {matches MTA/2 exactly; sat, strong} 2870 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPBP w=1u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 3520 30 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} 3520 0 0 1 {name=l24 lab=vdd}
T {PMOS line diode, IBB/2} 3570 -60 0 0 0.2 0.2 {}
T {sat, strong} 3570 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPA1 w=1.03u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=a1}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {returns pair A DC on a1 (IBB/2);} 70 200 0 0 0.2 0.2 {}
T {W +3% for its lower Vsd; sat, strong} 70 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MPA2 w=1.03u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 680 260 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 720 290 0 1 {name=l31 lab=a2}
C {lab_pin.sym} 720 260 0 1 {name=l32 lab=vdd}
T {returns pair A DC on a2; sat, strong} 770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MPB1 w=1u l=0.5u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1420 290 0 1 {name=l35 lab=db1}
C {lab_pin.sym} 1420 260 0 1 {name=l36 lab=vdd}
T {db1 feed: I_B + I_O = 1.75 IBB} 1470 200 0 0 0.2 0.2 {}
T {sat, strong (Vsd >= 0.28 V at ss_cold)} 1470 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPX1 w=0.94u l=0.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2080 260 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 2120 290 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 2120 260 0 1 {name=l40 lab=vdd}
T {x1 source 2.25 IBB (= 3 I_O);} 2170 200 0 0 0.2 0.2 {}
T {W -6%: nulls ix at code 8, x = 0.25 V, tt (Vsd 0.95 V} 2170 222 0 0 0.2 0.2 {}
T {against MPBP's 0.58 V); sat to x = 0.8 V} 2170 244 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 260 0 0 {name=MPX2 w=0.94u l=0.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2780 260 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 2820 290 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 2820 260 0 1 {name=l44 lab=vdd}
T {x2 source, as MPX1} 2870 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 260 0 0 {name=MPX3 w=0.94u l=0.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 3480 260 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 3520 290 0 1 {name=l47 lab=x3}
C {lab_pin.sym} 3520 260 0 1 {name=l48 lab=vdd}
T {x3 source, as MPX1} 3570 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPZ w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=zref}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {zref replica current IBB/4; sat, strong} 70 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MNBR w=2u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l53 lab=ibr}
C {lab_pin.sym} 680 520 0 0 {name=l54 lab=ibr}
C {lab_pin.sym} 720 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 520 0 1 {name=l56 lab=vss}
T {ibr diode, 7 uA (tdac ibr line); sat, strong} 770 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MNR w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l57 lab=vbpr}
C {lab_pin.sym} 1380 520 0 0 {name=l58 lab=ibr}
C {lab_pin.sym} 1420 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l60 lab=vss}
T {3.5 uA to the PMOS ibr line; sat} 1470 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MPBR w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2080 520 0 0 {name=l62 lab=vbpr}
C {lab_pin.sym} 2120 550 0 1 {name=l63 lab=vbpr}
C {lab_pin.sym} 2120 520 0 1 {name=l64 lab=vdd}
T {PMOS ibr line diode, 3.5 uA; sat, strong} 2170 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 520 0 0 {name=MPR1 w=2.4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2780 520 0 0 {name=l66 lab=vbpr}
C {lab_pin.sym} 2820 550 0 1 {name=l67 lab=a1}
C {lab_pin.sym} 2820 520 0 1 {name=l68 lab=vdd}
T {I_R = 4.2 uA into a1: the squaring} 2870 460 0 0 0.2 0.2 {}
T {diode current, fixed; sat, strong} 2870 482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 520 0 0 {name=MPR2 w=2.4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 3480 520 0 0 {name=l70 lab=vbpr}
C {lab_pin.sym} 3520 550 0 1 {name=l71 lab=a2}
C {lab_pin.sym} 3520 520 0 1 {name=l72 lab=vdd}
T {I_R = 4.2 uA into a2; sat, strong} 3570 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MA1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=a1}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=z}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=ta}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
T {pair A, z side: 2-9.5 uA, Vov 0.1-0.2 V} 70 720 0 0 0.2 0.2 {}
T {sat, strong; L 1u: square law and zref <= 0.79 V} 70 742 0 0 0.2 0.2 {}
T {(shorter L: higher Vth; longer: excess phase)} 70 764 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MA2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l77 lab=a2}
C {lab_pin.sym} 680 780 0 0 {name=l78 lab=zref}
C {lab_pin.sym} 720 810 0 1 {name=l79 lab=ta}
C {lab_pin.sym} 720 780 0 1 {name=l80 lab=vss}
T {pair A, zref side, as MA1} 770 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=MR1 w=0.76u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l81 lab=a1}
C {lab_pin.sym} 1380 780 0 0 {name=l82 lab=a1}
C {lab_pin.sym} 1420 810 0 1 {name=l83 lab=sr}
C {lab_pin.sym} 1420 780 0 1 {name=l84 lab=vss}
T {squaring diode: gm_R at I_R sets R = 1/gm_R; with ibr = 7 uA, Gm = 178 uS at code 8, tt (150 uS plus the z nodes' 140 fF)} 1470 720 0 0 0.2 0.2 {}
T {sat, strong (Vov 0.16 V); L 0.5u for the a-node pole} 1470 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MR2 w=0.76u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l85 lab=a2}
C {lab_pin.sym} 2080 780 0 0 {name=l86 lab=a2}
C {lab_pin.sym} 2120 810 0 1 {name=l87 lab=sr}
C {lab_pin.sym} 2120 780 0 1 {name=l88 lab=vss}
T {squaring diode, as MR1} 2170 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 780 0 0 {name=MC w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l89 lab=sr}
C {lab_pin.sym} 2780 780 0 0 {name=l90 lab=sr}
C {lab_pin.sym} 2820 810 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2820 780 0 1 {name=l92 lab=vss}
T {common-mode diode of R (2 I_R): sr 0.12-0.26 V} 2870 720 0 0 0.2 0.2 {}
T {keeps pair B tail above its vdsat; moderate} 2870 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 780 0 0 {name=MB1 w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 750 0 1 {name=l93 lab=db1}
C {lab_pin.sym} 3480 780 0 0 {name=l94 lab=a2}
C {lab_pin.sym} 3520 810 0 1 {name=l95 lab=tb}
C {lab_pin.sym} 3520 780 0 1 {name=l96 lab=vss}
T {pair B, output side: 4-19 uA} 3570 720 0 0 0.2 0.2 {}
T {sat, strong (Vov 0.2 V); L 0.5u for phase} 3570 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MB2 w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=db2}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=tb}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
T {pair B, dump side, into db2 (at db1's level: no Vds imbalance} 70 980 0 0 0.2 0.2 {}
T {between MB1 and MB2, which 3x at x would show); sat, strong} 70 1002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1040 0 0 {name=MOC w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1010 0 1 {name=l101 lab=db1}
C {lab_pin.sym} 680 1040 0 0 {name=l102 lab=db1}
C {lab_pin.sym} 720 1070 0 1 {name=l103 lab=dm}
C {lab_pin.sym} 720 1040 0 1 {name=l104 lab=vss}
T {level shift: lifts db1 so MB1 stays in sat; moderate;} 770 980 0 0 0.2 0.2 {}
T {L 1u: low Vth keeps MPB1 in sat at ss; half the gate of 20u for the dm pole} 770 1002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=MO w=4u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=l105 lab=so}
C {lab_pin.sym} 1380 1040 0 0 {name=l106 lab=dm}
C {lab_pin.sym} 1420 1070 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1420 1040 0 1 {name=l108 lab=vss}
T {output mirror input, I_O = 0.75 IBB, gate dm; W/L 20: moderate,} 1470 980 0 0 0.2 0.2 {}
T {vdsat 0.11-0.16 V at Vds 0.11-0.14 V: at the edge of sat, but every} 1470 1002 0 0 0.2 0.2 {}
T {bottom sees MO's Vds (MOK, MXK), so the ratio holds; short L for the dm pole} 1470 1024 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MX1 w=4u l=0.2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l109 lab=s1}
C {lab_pin.sym} 2080 1040 0 0 {name=l110 lab=dm}
C {lab_pin.sym} 2120 1070 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 1040 0 1 {name=l112 lab=vss}
T {x1 copy, k = 3, as MO; its Vds is held} 2170 980 0 0 0.2 0.2 {}
T {at that of MO (about 0.1 V) by MXK1} 2170 1002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1040 0 0 {name=MX2 w=4u l=0.2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l113 lab=s2}
C {lab_pin.sym} 2780 1040 0 0 {name=l114 lab=dm}
C {lab_pin.sym} 2820 1070 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2820 1040 0 1 {name=l116 lab=vss}
T {x2 copy, as MX1, under MXK2} 2870 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1040 0 0 {name=MX3 w=4u l=0.2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1010 0 1 {name=l117 lab=s3}
C {lab_pin.sym} 3480 1040 0 0 {name=l118 lab=dm}
C {lab_pin.sym} 3520 1070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3520 1040 0 1 {name=l120 lab=vss}
T {x3 copy, as MX1, under MXK3} 3570 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MZR w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=zref}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=zref}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=tr}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vss}
T {replica of MA (half W at IBB/4:} 70 1240 0 0 0.2 0.2 {}
T {same density): zref = Vgs_A + v(tr); strong} 70 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MTR w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l125 lab=tr}
C {lab_pin.sym} 680 1300 0 0 {name=l126 lab=tr}
C {lab_pin.sym} 720 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 720 1300 0 1 {name=l128 lab=vss}
T {replica tail level: tr 0.11-0.27 V} 770 1240 0 0 0.2 0.2 {}
T {above the tail vdsat; moderate} 770 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1300 0 0 {name=CFF model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 1 {name=l129 lab=z}
C {lab_pin.sym} 1400 1330 0 1 {name=l130 lab=a2}
T {feed-forward lead z to a2 (about 110 fF):} 1470 1240 0 0 0.2 0.2 {}
T {cancels part of the a-node, dm and cascode poles} 1470 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MDN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l131 lab=ibb}
C {lab_pin.sym} 2080 1300 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 2120 1330 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l134 lab=vss}
T {pd: ibb line to vss; off} 2170 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=MDN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l135 lab=ibr}
C {lab_pin.sym} 2780 1300 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 2820 1330 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2820 1300 0 1 {name=l138 lab=vss}
T {pd: ibr line to vss; off} 2870 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1300 0 0 {name=MDP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1270 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3480 1300 0 0 {name=l140 lab=en}
C {lab_pin.sym} 3520 1330 0 1 {name=l141 lab=vbp}
C {lab_pin.sym} 3520 1300 0 1 {name=l142 lab=vdd}
T {pd: vbp to vdd; off} 3570 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MDP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l144 lab=en}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=vbpr}
C {lab_pin.sym} 20 1560 0 1 {name=l146 lab=vdd}
T {pd: vbpr to vdd; off} 70 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=MDN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l147 lab=zref}
C {lab_pin.sym} 680 1560 0 0 {name=l148 lab=enb}
C {lab_pin.sym} 720 1590 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 720 1560 0 1 {name=l150 lab=vss}
T {pd: zref to vss; off} 770 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MDN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l151 lab=a1}
C {lab_pin.sym} 1380 1560 0 0 {name=l152 lab=enb}
C {lab_pin.sym} 1420 1590 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1420 1560 0 1 {name=l154 lab=vss}
T {pd: a1 to vss; off} 1470 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MDN5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l155 lab=a2}
C {lab_pin.sym} 2080 1560 0 0 {name=l156 lab=enb}
C {lab_pin.sym} 2120 1590 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l158 lab=vss}
T {pd: a2 to vss; off} 2170 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1560 0 0 {name=MDN6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l159 lab=dm}
C {lab_pin.sym} 2780 1560 0 0 {name=l160 lab=enb}
C {lab_pin.sym} 2820 1590 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2820 1560 0 1 {name=l162 lab=vss}
T {pd: x mirror gate to vss; off} 2870 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1560 0 0 {name=MKP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1530 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3480 1560 0 0 {name=l164 lab=kick}
C {lab_pin.sym} 3520 1590 0 1 {name=l165 lab=kickb}
C {lab_pin.sym} 3520 1560 0 1 {name=l166 lab=vdd}
T {kick inverter} 3570 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MKN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l167 lab=kickb}
C {lab_pin.sym} -20 1820 0 0 {name=l168 lab=kick}
C {lab_pin.sym} 20 1850 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l170 lab=vss}
T {kick inverter} 70 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1820 0 0 {name=MSN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1790 0 1 {name=l171 lab=z}
C {lab_pin.sym} 680 1820 0 0 {name=l172 lab=kick}
C {lab_pin.sym} 720 1850 0 1 {name=l173 lab=zref}
C {lab_pin.sym} 720 1820 0 1 {name=l174 lab=vss}
T {kick switch z-zref (with MSP1): about 1 kohm} 770 1760 0 0 0.2 0.2 {}
T {on 4 pF; off when enabled (Vgs <= -0.4 V, Vds ~ 0)} 770 1782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1820 0 0 {name=MSP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 1 {name=l175 lab=z}
C {lab_pin.sym} 1380 1820 0 0 {name=l176 lab=kickb}
C {lab_pin.sym} 1420 1850 0 1 {name=l177 lab=zref}
C {lab_pin.sym} 1420 1820 0 1 {name=l178 lab=vdd}
T {kick switch z-zref, PMOS half} 1470 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=MPK w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2080 1820 0 0 {name=l180 lab=kickb}
C {lab_pin.sym} 2120 1850 0 1 {name=l181 lab=zref}
C {lab_pin.sym} 2120 1820 0 1 {name=l182 lab=vdd}
T {kick source, about 0.25 mA for 20-60 ns} 2170 1760 0 0 0.2 0.2 {}
T {(its density on MZK/MTK is near code 8)} 2170 1782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1820 0 0 {name=MSK w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1790 0 1 {name=l183 lab=zref}
C {lab_pin.sym} 2780 1820 0 0 {name=l184 lab=kick}
C {lab_pin.sym} 2820 1850 0 1 {name=l185 lab=zkd}
C {lab_pin.sym} 2820 1820 0 1 {name=l186 lab=vss}
T {switches the kick replica onto zref;} 2870 1760 0 0 0.2 0.2 {}
T {off when enabled: no DC path from zref} 2870 1782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1820 0 0 {name=MZK w=1u l=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1790 0 1 {name=l187 lab=zkd}
C {lab_pin.sym} 3480 1820 0 0 {name=l188 lab=zref}
C {lab_pin.sym} 3520 1850 0 1 {name=l189 lab=trk}
C {lab_pin.sym} 3520 1820 0 1 {name=l190 lab=vss}
T {kick replica: MZR x64 (a diode while MSK is on);} 3570 1760 0 0 0.2 0.2 {}
T {its gate C also quiets zref} 3570 1782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MTK w=10u l=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l191 lab=trk}
C {lab_pin.sym} -20 2080 0 0 {name=l192 lab=trk}
C {lab_pin.sym} 20 2110 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l194 lab=vss}
T {kick replica: MTR x64} 70 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2080 0 0 {name=MOK w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2050 0 1 {name=l195 lab=dm}
C {lab_pin.sym} 680 2080 0 0 {name=l196 lab=vc}
C {lab_pin.sym} 720 2110 0 1 {name=l197 lab=so}
C {lab_pin.sym} 720 2080 0 1 {name=l198 lab=vss}
T {input cascode of the output mirror, I_O: sets MO's Vds = vc - Vgs} 770 2020 0 0 0.2 0.2 {}
T {weak-moderate; L 1u for gain, W for vdsat ~0.1 V} 770 2042 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2080 0 0 {name=MXK1 w=10u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 1 {name=l199 lab=x1}
C {lab_pin.sym} 1380 2080 0 0 {name=l200 lab=vc}
C {lab_pin.sym} 1420 2110 0 1 {name=l201 lab=s1}
C {lab_pin.sym} 1420 2080 0 1 {name=l202 lab=vss}
T {x1 cascode, 3x MOK: s1 = so; sat for x >= 0.2 V} 1470 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=MXK2 w=10u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 1 {name=l203 lab=x2}
C {lab_pin.sym} 2080 2080 0 0 {name=l204 lab=vc}
C {lab_pin.sym} 2120 2110 0 1 {name=l205 lab=s2}
C {lab_pin.sym} 2120 2080 0 1 {name=l206 lab=vss}
T {x2 cascode, as MXK1} 2170 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2080 0 0 {name=MXK3 w=10u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2050 0 1 {name=l207 lab=x3}
C {lab_pin.sym} 2780 2080 0 0 {name=l208 lab=vc}
C {lab_pin.sym} 2820 2110 0 1 {name=l209 lab=s3}
C {lab_pin.sym} 2820 2080 0 1 {name=l210 lab=vss}
T {x3 cascode, as MXK1} 2870 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2080 0 0 {name=MPVC w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2050 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 3480 2080 0 0 {name=l212 lab=vbp}
C {lab_pin.sym} 3520 2110 0 1 {name=l213 lab=vc}
C {lab_pin.sym} 3520 2080 0 1 {name=l214 lab=vdd}
T {cascode bias current IBB/4 (follows I_O); sat} 3570 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MVC w=3.33u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l215 lab=vc}
C {lab_pin.sym} -20 2340 0 0 {name=l216 lab=vc}
C {lab_pin.sym} 20 2370 0 1 {name=l217 lab=vm}
C {lab_pin.sym} 20 2340 0 1 {name=l218 lab=vss}
T {vc diode: MOK/3 at IBB/4, the cascodes' density,} 70 2280 0 0 0.2 0.2 {}
T {so vc - Vgs(MOK) = v(vm)} 70 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2340 0 0 {name=MVB w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2310 0 1 {name=l219 lab=vm}
C {lab_pin.sym} 680 2340 0 0 {name=l220 lab=vc}
C {lab_pin.sym} 720 2370 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 720 2340 0 1 {name=l222 lab=vss}
T {self-cascode foot, 1/3.3 of MVC: v(vm) about} 770 2280 0 0 0.2 0.2 {}
T {0.1 V (follows kT/q): the bottoms' Vds} 770 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2340 0 0 {name=MDN7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2310 0 1 {name=l223 lab=vc}
C {lab_pin.sym} 1380 2340 0 0 {name=l224 lab=enb}
C {lab_pin.sym} 1420 2370 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 1420 2340 0 1 {name=l226 lab=vss}
T {pd: vc to vss; off} 1470 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2340 0 0 {name=MPB2 w=1u l=0.5u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2080 2340 0 0 {name=l228 lab=vbp}
C {lab_pin.sym} 2120 2370 0 1 {name=l229 lab=db2}
C {lab_pin.sym} 2120 2340 0 1 {name=l230 lab=vdd}
T {db2 feed, as MPB1: 1.75 IBB} 2170 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2340 0 0 {name=MOC2 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2310 0 1 {name=l231 lab=db2}
C {lab_pin.sym} 2780 2340 0 0 {name=l232 lab=db2}
C {lab_pin.sym} 2820 2370 0 1 {name=l233 lab=dm2}
C {lab_pin.sym} 2820 2340 0 1 {name=l234 lab=vss}
T {replica of MOC: db2 = db1 at every corner} 2870 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2340 0 0 {name=MO2 w=4u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2310 0 1 {name=l235 lab=dm2}
C {lab_pin.sym} 3480 2340 0 0 {name=l236 lab=dm2}
C {lab_pin.sym} 3520 2370 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 3520 2340 0 1 {name=l238 lab=vss}
T {replica of MO (diode): dm2 = dm} 3570 2280 0 0 0.2 0.2 {}
