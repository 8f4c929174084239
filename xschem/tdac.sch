v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tdac: iref (10 uA) into NMOS diode MNR, mirrored x2 into PMOS reference MPR (20 units, 20 uA: gm of the gate line pg for fast settling).} -1000 -400 0 0 0.3 0.3 {}
T {Unit PMOS source: 0.7u/4u at 1 uA. Copy match: sigma(dI/I) of one unit ~1.7 %.um / sqrt(W L) (AVT 2.2 mV.um, gm/I ~8/V), so 2.8 um2 gives ~1.0 % a unit;} -1000 -370 0 0 0.3 0.3 {}
T {ibb1/ibb2 is sqrt(2) x unit / sqrt(a + code): 0.7 % at code 0, 0.45 % at code 8 (30 mismatch samples: 0.89 % and 0.67 %). W/L 0.175 keeps VSD >= 0.45 V at code 15, ss_cold.} -1000 -340 0 0 0.3 0.3 {}
T {ibb = Iu x (a + code): offset group MA (a = 4 units, change its m) plus binary weights 1, 2, 4, 8, each steered by a PMOS pair to the output or to vss; a full copy per output.} -1000 -310 0 0 0.3 0.3 {}
T {Power-down: MPPD pulls pg to vdd, MNPD steers iref to vss, NANDs put both steering gates at vdd, enb opens the fixed and offset switches.} -1000 -280 0 0 0.3 0.3 {}
T {Kick: MNK (4 x MNM, gate joined to iref only during kick) sinks into MPK (4 x MPR, same W/L at half W and L: a quarter of the gate area), so pg slews to its own level; gate switching avoids a release glitch on iref.} -1000 -250 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -200 0 0 {name=p1 lab=iref}
C {ipin.sym} -1000 -160 0 0 {name=p2 lab=d0}
C {ipin.sym} -1000 -120 0 0 {name=p3 lab=d1}
C {ipin.sym} -1000 -80 0 0 {name=p4 lab=d2}
C {ipin.sym} -1000 -40 0 0 {name=p5 lab=d3}
C {opin.sym} -1000 0 0 0 {name=p6 lab=ibb1}
C {opin.sym} -1000 40 0 0 {name=p7 lab=ibb2}
C {opin.sym} -1000 80 0 0 {name=p8 lab=ib1}
C {opin.sym} -1000 120 0 0 {name=p9 lab=ib2}
C {opin.sym} -1000 160 0 0 {name=p10 lab=ibr1}
C {opin.sym} -1000 200 0 0 {name=p11 lab=ibr2}
C {ipin.sym} -1000 240 0 0 {name=p12 lab=en}
C {ipin.sym} -1000 280 0 0 {name=p13 lab=enb}
C {ipin.sym} -1000 320 0 0 {name=p14 lab=kick}
C {iopin.sym} -1000 360 0 0 {name=p15 lab=vdd}
C {iopin.sym} -1000 400 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNR w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref diode: 10 uA, L=2u for a steady ratio to MNM} 60 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNPD w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {power-down: steers the bench iref to vss, holds the diode gate at 0} 760 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNM w=4u l=2u m=2 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {mirror 1:2, 20 uA into the PMOS reference} 1460 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPR w=0.7u l=4u m=20 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vdd}
T {PMOS reference: 20 units at 1 uA each; gate line pg feeds every source} 2160 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPPD w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=pg}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {power-down: pg to vdd, every source off} 60 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MNK w=4u l=2u m=8 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=kg}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vss}
T {kick sink: 4 x MNM} 760 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNKG w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 170 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 1380 200 0 0 {name=l26 lab=kick}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=kg}
C {lab_pin.sym} 1420 200 0 1 {name=l28 lab=vss}
T {joins the kick sink gate kg to iref during kick; switching kg, not the drain, keeps the release glitch off iref} 1460 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNKO w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 170 0 1 {name=l29 lab=kg}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=kickb}
C {lab_pin.sym} 2120 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l32 lab=vss}
T {holds kg at vss outside kick} 2160 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPK w=0.35u l=2u m=80 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=pg}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=kp}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {kick diode: 4 x MPR, same density: pg slews and settles 5 times faster during kick} 60 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPKS w=8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 430 0 1 {name=l37 lab=kp}
C {lab_pin.sym} 680 400 0 0 {name=l38 lab=kickb}
C {lab_pin.sym} 720 370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 400 0 1 {name=l40 lab=vdd}
T {kick switch of the diode, at its source} 760 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNKB w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 370 0 1 {name=l41 lab=kickb}
C {lab_pin.sym} 1380 400 0 0 {name=l42 lab=kick}
C {lab_pin.sym} 1420 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l44 lab=vss}
T {kickb for MPKS} 1460 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPKB w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 430 0 1 {name=l45 lab=kickb}
C {lab_pin.sym} 2080 400 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 2120 370 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2120 400 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNI0a w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=db0}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=d0}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {input inverter of d0 (1 kohm source)} 60 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPI0a w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 630 0 1 {name=l53 lab=db0}
C {lab_pin.sym} 680 600 0 0 {name=l54 lab=d0}
C {lab_pin.sym} 720 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNI0b w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 570 0 1 {name=l57 lab=dp0}
C {lab_pin.sym} 1380 600 0 0 {name=l58 lab=db0}
C {lab_pin.sym} 1420 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPI0b w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 630 0 1 {name=l61 lab=dp0}
C {lab_pin.sym} 2080 600 0 0 {name=l62 lab=db0}
C {lab_pin.sym} 2120 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNG0oa w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=go0}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=dp0}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=go0_m}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {go0 low: weight to the output} 60 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNG0ob w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 770 0 1 {name=l69 lab=go0_m}
C {lab_pin.sym} 680 800 0 0 {name=l70 lab=en}
C {lab_pin.sym} 720 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPG0oa w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 830 0 1 {name=l73 lab=go0}
C {lab_pin.sym} 1380 800 0 0 {name=l74 lab=dp0}
C {lab_pin.sym} 1420 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1420 800 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPG0ob w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 830 0 1 {name=l77 lab=go0}
C {lab_pin.sym} 2080 800 0 0 {name=l78 lab=en}
C {lab_pin.sym} 2120 770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2120 800 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNG0da w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=gd0}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=db0}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=gd0_m}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vss}
T {gd0 low: weight to the dump} 60 960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MNG0db w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 970 0 1 {name=l85 lab=gd0_m}
C {lab_pin.sym} 680 1000 0 0 {name=l86 lab=en}
C {lab_pin.sym} 720 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 720 1000 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPG0da w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 1030 0 1 {name=l89 lab=gd0}
C {lab_pin.sym} 1380 1000 0 0 {name=l90 lab=db0}
C {lab_pin.sym} 1420 970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1420 1000 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPG0db w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 1030 0 1 {name=l93 lab=gd0}
C {lab_pin.sym} 2080 1000 0 0 {name=l94 lab=en}
C {lab_pin.sym} 2120 970 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 1000 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNI1a w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=db1}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=d1}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {input inverter of d1 (1 kohm source)} 60 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPI1a w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 1230 0 1 {name=l101 lab=db1}
C {lab_pin.sym} 680 1200 0 0 {name=l102 lab=d1}
C {lab_pin.sym} 720 1170 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 720 1200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNI1b w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 1170 0 1 {name=l105 lab=dp1}
C {lab_pin.sym} 1380 1200 0 0 {name=l106 lab=db1}
C {lab_pin.sym} 1420 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPI1b w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 1230 0 1 {name=l109 lab=dp1}
C {lab_pin.sym} 2080 1200 0 0 {name=l110 lab=db1}
C {lab_pin.sym} 2120 1170 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNG1oa w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=go1}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=dp1}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=go1_m}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vss}
T {go1 low: weight to the output} 60 1360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=MNG1ob w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 1370 0 1 {name=l117 lab=go1_m}
C {lab_pin.sym} 680 1400 0 0 {name=l118 lab=en}
C {lab_pin.sym} 720 1430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 720 1400 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MPG1oa w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 1430 0 1 {name=l121 lab=go1}
C {lab_pin.sym} 1380 1400 0 0 {name=l122 lab=dp1}
C {lab_pin.sym} 1420 1370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1420 1400 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MPG1ob w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 1430 0 1 {name=l125 lab=go1}
C {lab_pin.sym} 2080 1400 0 0 {name=l126 lab=en}
C {lab_pin.sym} 2120 1370 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2120 1400 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNG1da w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=gd1}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=db1}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=gd1_m}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vss}
T {gd1 low: weight to the dump} 60 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MNG1db w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 1570 0 1 {name=l133 lab=gd1_m}
C {lab_pin.sym} 680 1600 0 0 {name=l134 lab=en}
C {lab_pin.sym} 720 1630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 720 1600 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MPG1da w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 1630 0 1 {name=l137 lab=gd1}
C {lab_pin.sym} 1380 1600 0 0 {name=l138 lab=db1}
C {lab_pin.sym} 1420 1570 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1420 1600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MPG1db w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 1630 0 1 {name=l141 lab=gd1}
C {lab_pin.sym} 2080 1600 0 0 {name=l142 lab=en}
C {lab_pin.sym} 2120 1570 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 1600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNI2a w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=db2}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=d2}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {input inverter of d2 (1 kohm source)} 60 1760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPI2a w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 1830 0 1 {name=l149 lab=db2}
C {lab_pin.sym} 680 1800 0 0 {name=l150 lab=d2}
C {lab_pin.sym} 720 1770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 720 1800 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNI2b w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 1770 0 1 {name=l153 lab=dp2}
C {lab_pin.sym} 1380 1800 0 0 {name=l154 lab=db2}
C {lab_pin.sym} 1420 1830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1420 1800 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MPI2b w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 1830 0 1 {name=l157 lab=dp2}
C {lab_pin.sym} 2080 1800 0 0 {name=l158 lab=db2}
C {lab_pin.sym} 2120 1770 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2120 1800 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNG2oa w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1970 0 1 {name=l161 lab=go2}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=dp2}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=go2_m}
C {lab_pin.sym} 20 2000 0 1 {name=l164 lab=vss}
T {go2 low: weight to the output} 60 1960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MNG2ob w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 1970 0 1 {name=l165 lab=go2_m}
C {lab_pin.sym} 680 2000 0 0 {name=l166 lab=en}
C {lab_pin.sym} 720 2030 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 720 2000 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MPG2oa w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 2030 0 1 {name=l169 lab=go2}
C {lab_pin.sym} 1380 2000 0 0 {name=l170 lab=dp2}
C {lab_pin.sym} 1420 1970 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1420 2000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MPG2ob w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 2030 0 1 {name=l173 lab=go2}
C {lab_pin.sym} 2080 2000 0 0 {name=l174 lab=en}
C {lab_pin.sym} 2120 1970 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2120 2000 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNG2da w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=gd2}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=db2}
C {lab_pin.sym} 20 2230 0 1 {name=l179 lab=gd2_m}
C {lab_pin.sym} 20 2200 0 1 {name=l180 lab=vss}
T {gd2 low: weight to the dump} 60 2160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MNG2db w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 2170 0 1 {name=l181 lab=gd2_m}
C {lab_pin.sym} 680 2200 0 0 {name=l182 lab=en}
C {lab_pin.sym} 720 2230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 720 2200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=MPG2da w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 2230 0 1 {name=l185 lab=gd2}
C {lab_pin.sym} 1380 2200 0 0 {name=l186 lab=db2}
C {lab_pin.sym} 1420 2170 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1420 2200 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2200 0 0 {name=MPG2db w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 2230 0 1 {name=l189 lab=gd2}
C {lab_pin.sym} 2080 2200 0 0 {name=l190 lab=en}
C {lab_pin.sym} 2120 2170 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2120 2200 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNI3a w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=db3}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=d3}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=vss}
T {input inverter of d3 (1 kohm source)} 60 2360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=MPI3a w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 2430 0 1 {name=l197 lab=db3}
C {lab_pin.sym} 680 2400 0 0 {name=l198 lab=d3}
C {lab_pin.sym} 720 2370 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 720 2400 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MNI3b w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 2370 0 1 {name=l201 lab=dp3}
C {lab_pin.sym} 1380 2400 0 0 {name=l202 lab=db3}
C {lab_pin.sym} 1420 2430 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1420 2400 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPI3b w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 2430 0 1 {name=l205 lab=dp3}
C {lab_pin.sym} 2080 2400 0 0 {name=l206 lab=db3}
C {lab_pin.sym} 2120 2370 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2120 2400 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNG3oa w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2570 0 1 {name=l209 lab=go3}
C {lab_pin.sym} -20 2600 0 0 {name=l210 lab=dp3}
C {lab_pin.sym} 20 2630 0 1 {name=l211 lab=go3_m}
C {lab_pin.sym} 20 2600 0 1 {name=l212 lab=vss}
T {go3 low: weight to the output} 60 2560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2600 0 0 {name=MNG3ob w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 2570 0 1 {name=l213 lab=go3_m}
C {lab_pin.sym} 680 2600 0 0 {name=l214 lab=en}
C {lab_pin.sym} 720 2630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 720 2600 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2600 0 0 {name=MPG3oa w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 2630 0 1 {name=l217 lab=go3}
C {lab_pin.sym} 1380 2600 0 0 {name=l218 lab=dp3}
C {lab_pin.sym} 1420 2570 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1420 2600 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=MPG3ob w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 2630 0 1 {name=l221 lab=go3}
C {lab_pin.sym} 2080 2600 0 0 {name=l222 lab=en}
C {lab_pin.sym} 2120 2570 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2120 2600 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNG3da w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2770 0 1 {name=l225 lab=gd3}
C {lab_pin.sym} -20 2800 0 0 {name=l226 lab=db3}
C {lab_pin.sym} 20 2830 0 1 {name=l227 lab=gd3_m}
C {lab_pin.sym} 20 2800 0 1 {name=l228 lab=vss}
T {gd3 low: weight to the dump} 60 2760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2800 0 0 {name=MNG3db w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 2770 0 1 {name=l229 lab=gd3_m}
C {lab_pin.sym} 680 2800 0 0 {name=l230 lab=en}
C {lab_pin.sym} 720 2830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 720 2800 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2800 0 0 {name=MPG3da w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 2830 0 1 {name=l233 lab=gd3}
C {lab_pin.sym} 1380 2800 0 0 {name=l234 lab=db3}
C {lab_pin.sym} 1420 2770 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1420 2800 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2800 0 0 {name=MPG3db w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 2830 0 1 {name=l237 lab=gd3}
C {lab_pin.sym} 2080 2800 0 0 {name=l238 lab=en}
C {lab_pin.sym} 2120 2770 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2120 2800 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MA1 w=0.7u l=4u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l241 lab=sa1}
C {lab_pin.sym} -20 3000 0 0 {name=l242 lab=pg}
C {lab_pin.sym} 20 2970 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l244 lab=vdd}
T {offset a = 4 units of ibb1 (change m for another a)} 60 2960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3000 0 0 {name=MSA1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 3030 0 1 {name=l245 lab=ibb1}
C {lab_pin.sym} 680 3000 0 0 {name=l246 lab=enb}
C {lab_pin.sym} 720 2970 0 1 {name=l247 lab=sa1}
C {lab_pin.sym} 720 3000 0 1 {name=l248 lab=vdd}
T {offset enable switch} 760 2960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3000 0 0 {name=MW1_1 w=0.7u l=4u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3030 0 1 {name=l249 lab=s1_1}
C {lab_pin.sym} 1380 3000 0 0 {name=l250 lab=pg}
C {lab_pin.sym} 1420 2970 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1420 3000 0 1 {name=l252 lab=vdd}
T {weight 1 units of ibb1 (m=1: one draw with the sigma of 1 units)} 1460 2960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3000 0 0 {name=MSO1_1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 3030 0 1 {name=l253 lab=ibb1}
C {lab_pin.sym} 2080 3000 0 0 {name=l254 lab=go0}
C {lab_pin.sym} 2120 2970 0 1 {name=l255 lab=s1_1}
C {lab_pin.sym} 2120 3000 0 1 {name=l256 lab=vdd}
T {to the output} 2160 2960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MSD1_1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3230 0 1 {name=l257 lab=vss}
C {lab_pin.sym} -20 3200 0 0 {name=l258 lab=gd0}
C {lab_pin.sym} 20 3170 0 1 {name=l259 lab=s1_1}
C {lab_pin.sym} 20 3200 0 1 {name=l260 lab=vdd}
T {to the dump} 60 3160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3200 0 0 {name=MW2_1 w=0.7u l=4u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3230 0 1 {name=l261 lab=s2_1}
C {lab_pin.sym} 680 3200 0 0 {name=l262 lab=pg}
C {lab_pin.sym} 720 3170 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 720 3200 0 1 {name=l264 lab=vdd}
T {weight 2 units of ibb1 (m=2: one draw with the sigma of 2 units)} 760 3160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3200 0 0 {name=MSO2_1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 3230 0 1 {name=l265 lab=ibb1}
C {lab_pin.sym} 1380 3200 0 0 {name=l266 lab=go1}
C {lab_pin.sym} 1420 3170 0 1 {name=l267 lab=s2_1}
C {lab_pin.sym} 1420 3200 0 1 {name=l268 lab=vdd}
T {to the output} 1460 3160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3200 0 0 {name=MSD2_1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 3230 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2080 3200 0 0 {name=l270 lab=gd1}
C {lab_pin.sym} 2120 3170 0 1 {name=l271 lab=s2_1}
C {lab_pin.sym} 2120 3200 0 1 {name=l272 lab=vdd}
T {to the dump} 2160 3160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MW4_1 w=0.7u l=4u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l273 lab=s4_1}
C {lab_pin.sym} -20 3400 0 0 {name=l274 lab=pg}
C {lab_pin.sym} 20 3370 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 3400 0 1 {name=l276 lab=vdd}
T {weight 4 units of ibb1 (m=4: one draw with the sigma of 4 units)} 60 3360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3400 0 0 {name=MSO4_1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 3430 0 1 {name=l277 lab=ibb1}
C {lab_pin.sym} 680 3400 0 0 {name=l278 lab=go2}
C {lab_pin.sym} 720 3370 0 1 {name=l279 lab=s4_1}
C {lab_pin.sym} 720 3400 0 1 {name=l280 lab=vdd}
T {to the output} 760 3360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3400 0 0 {name=MSD4_1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 3430 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1380 3400 0 0 {name=l282 lab=gd2}
C {lab_pin.sym} 1420 3370 0 1 {name=l283 lab=s4_1}
C {lab_pin.sym} 1420 3400 0 1 {name=l284 lab=vdd}
T {to the dump} 1460 3360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3400 0 0 {name=MW8_1 w=0.7u l=4u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3430 0 1 {name=l285 lab=s8_1}
C {lab_pin.sym} 2080 3400 0 0 {name=l286 lab=pg}
C {lab_pin.sym} 2120 3370 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2120 3400 0 1 {name=l288 lab=vdd}
T {weight 8 units of ibb1 (m=8: one draw with the sigma of 8 units)} 2160 3360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MSO8_1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3630 0 1 {name=l289 lab=ibb1}
C {lab_pin.sym} -20 3600 0 0 {name=l290 lab=go3}
C {lab_pin.sym} 20 3570 0 1 {name=l291 lab=s8_1}
C {lab_pin.sym} 20 3600 0 1 {name=l292 lab=vdd}
T {to the output} 60 3560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3600 0 0 {name=MSD8_1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 3630 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 680 3600 0 0 {name=l294 lab=gd3}
C {lab_pin.sym} 720 3570 0 1 {name=l295 lab=s8_1}
C {lab_pin.sym} 720 3600 0 1 {name=l296 lab=vdd}
T {to the dump} 760 3560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3600 0 0 {name=MA2 w=0.7u l=4u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3630 0 1 {name=l297 lab=sa2}
C {lab_pin.sym} 1380 3600 0 0 {name=l298 lab=pg}
C {lab_pin.sym} 1420 3570 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1420 3600 0 1 {name=l300 lab=vdd}
T {offset a = 4 units of ibb2 (change m for another a)} 1460 3560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3600 0 0 {name=MSA2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 3630 0 1 {name=l301 lab=ibb2}
C {lab_pin.sym} 2080 3600 0 0 {name=l302 lab=enb}
C {lab_pin.sym} 2120 3570 0 1 {name=l303 lab=sa2}
C {lab_pin.sym} 2120 3600 0 1 {name=l304 lab=vdd}
T {offset enable switch} 2160 3560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MW1_2 w=0.7u l=4u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 1 {name=l305 lab=s1_2}
C {lab_pin.sym} -20 3800 0 0 {name=l306 lab=pg}
C {lab_pin.sym} 20 3770 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 20 3800 0 1 {name=l308 lab=vdd}
T {weight 1 units of ibb2 (m=1: one draw with the sigma of 1 units)} 60 3760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3800 0 0 {name=MSO1_2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 3830 0 1 {name=l309 lab=ibb2}
C {lab_pin.sym} 680 3800 0 0 {name=l310 lab=go0}
C {lab_pin.sym} 720 3770 0 1 {name=l311 lab=s1_2}
C {lab_pin.sym} 720 3800 0 1 {name=l312 lab=vdd}
T {to the output} 760 3760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3800 0 0 {name=MSD1_2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 3830 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1380 3800 0 0 {name=l314 lab=gd0}
C {lab_pin.sym} 1420 3770 0 1 {name=l315 lab=s1_2}
C {lab_pin.sym} 1420 3800 0 1 {name=l316 lab=vdd}
T {to the dump} 1460 3760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3800 0 0 {name=MW2_2 w=0.7u l=4u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3830 0 1 {name=l317 lab=s2_2}
C {lab_pin.sym} 2080 3800 0 0 {name=l318 lab=pg}
C {lab_pin.sym} 2120 3770 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 2120 3800 0 1 {name=l320 lab=vdd}
T {weight 2 units of ibb2 (m=2: one draw with the sigma of 2 units)} 2160 3760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MSO2_2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4030 0 1 {name=l321 lab=ibb2}
C {lab_pin.sym} -20 4000 0 0 {name=l322 lab=go1}
C {lab_pin.sym} 20 3970 0 1 {name=l323 lab=s2_2}
C {lab_pin.sym} 20 4000 0 1 {name=l324 lab=vdd}
T {to the output} 60 3960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4000 0 0 {name=MSD2_2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 4030 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 680 4000 0 0 {name=l326 lab=gd1}
C {lab_pin.sym} 720 3970 0 1 {name=l327 lab=s2_2}
C {lab_pin.sym} 720 4000 0 1 {name=l328 lab=vdd}
T {to the dump} 760 3960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4000 0 0 {name=MW4_2 w=0.7u l=4u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4030 0 1 {name=l329 lab=s4_2}
C {lab_pin.sym} 1380 4000 0 0 {name=l330 lab=pg}
C {lab_pin.sym} 1420 3970 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1420 4000 0 1 {name=l332 lab=vdd}
T {weight 4 units of ibb2 (m=4: one draw with the sigma of 4 units)} 1460 3960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4000 0 0 {name=MSO4_2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 4030 0 1 {name=l333 lab=ibb2}
C {lab_pin.sym} 2080 4000 0 0 {name=l334 lab=go2}
C {lab_pin.sym} 2120 3970 0 1 {name=l335 lab=s4_2}
C {lab_pin.sym} 2120 4000 0 1 {name=l336 lab=vdd}
T {to the output} 2160 3960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MSD4_2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4230 0 1 {name=l337 lab=vss}
C {lab_pin.sym} -20 4200 0 0 {name=l338 lab=gd2}
C {lab_pin.sym} 20 4170 0 1 {name=l339 lab=s4_2}
C {lab_pin.sym} 20 4200 0 1 {name=l340 lab=vdd}
T {to the dump} 60 4160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4200 0 0 {name=MW8_2 w=0.7u l=4u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 4230 0 1 {name=l341 lab=s8_2}
C {lab_pin.sym} 680 4200 0 0 {name=l342 lab=pg}
C {lab_pin.sym} 720 4170 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 720 4200 0 1 {name=l344 lab=vdd}
T {weight 8 units of ibb2 (m=8: one draw with the sigma of 8 units)} 760 4160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4200 0 0 {name=MSO8_2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 4230 0 1 {name=l345 lab=ibb2}
C {lab_pin.sym} 1380 4200 0 0 {name=l346 lab=go3}
C {lab_pin.sym} 1420 4170 0 1 {name=l347 lab=s8_2}
C {lab_pin.sym} 1420 4200 0 1 {name=l348 lab=vdd}
T {to the output} 1460 4160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4200 0 0 {name=MSD8_2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 4230 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 2080 4200 0 0 {name=l350 lab=gd3}
C {lab_pin.sym} 2120 4170 0 1 {name=l351 lab=s8_2}
C {lab_pin.sym} 2120 4200 0 1 {name=l352 lab=vdd}
T {to the dump} 2160 4160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=MF_ib1 w=0.67u l=4u m=10 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4430 0 1 {name=l353 lab=sib1}
C {lab_pin.sym} -20 4400 0 0 {name=l354 lab=pg}
C {lab_pin.sym} 20 4370 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 20 4400 0 1 {name=l356 lab=vdd}
T {ib1: 10 units, 10 uA; 0.67u, 4% under the unit width: the PMOS lines run about 4% high at tt (the drain of the reference sits lower), and cds scales all of its bias from ib} 60 4360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4400 0 0 {name=MSF_ib1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 4430 0 1 {name=l357 lab=ib1}
C {lab_pin.sym} 680 4400 0 0 {name=l358 lab=enb}
C {lab_pin.sym} 720 4370 0 1 {name=l359 lab=sib1}
C {lab_pin.sym} 720 4400 0 1 {name=l360 lab=vdd}
T {enable switch} 760 4360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4400 0 0 {name=MF_ib2 w=0.67u l=4u m=10 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4430 0 1 {name=l361 lab=sib2}
C {lab_pin.sym} 1380 4400 0 0 {name=l362 lab=pg}
C {lab_pin.sym} 1420 4370 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1420 4400 0 1 {name=l364 lab=vdd}
T {ib2: as ib1} 1460 4360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4400 0 0 {name=MSF_ib2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 4430 0 1 {name=l365 lab=ib2}
C {lab_pin.sym} 2080 4400 0 0 {name=l366 lab=enb}
C {lab_pin.sym} 2120 4370 0 1 {name=l367 lab=sib2}
C {lab_pin.sym} 2120 4400 0 1 {name=l368 lab=vdd}
T {enable switch} 2160 4360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4600 0 0 {name=MF_ibr1 w=0.7u l=4u m=7 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4630 0 1 {name=l369 lab=sibr1}
C {lab_pin.sym} -20 4600 0 0 {name=l370 lab=pg}
C {lab_pin.sym} 20 4570 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 20 4600 0 1 {name=l372 lab=vdd}
T {ibr1: 7 units, 7 uA: sets the squaring resistor, so Gm(code 8) covers the z-node parasitics} 60 4560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4600 0 0 {name=MSF_ibr1 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 4630 0 1 {name=l373 lab=ibr1}
C {lab_pin.sym} 680 4600 0 0 {name=l374 lab=enb}
C {lab_pin.sym} 720 4570 0 1 {name=l375 lab=sibr1}
C {lab_pin.sym} 720 4600 0 1 {name=l376 lab=vdd}
T {enable switch} 760 4560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4600 0 0 {name=MF_ibr2 w=0.7u l=4u m=7 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4630 0 1 {name=l377 lab=sibr2}
C {lab_pin.sym} 1380 4600 0 0 {name=l378 lab=pg}
C {lab_pin.sym} 1420 4570 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1420 4600 0 1 {name=l380 lab=vdd}
T {ibr2: 7 units, 7 uA (as ibr1)} 1460 4560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4600 0 0 {name=MSF_ibr2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 4630 0 1 {name=l381 lab=ibr2}
C {lab_pin.sym} 2080 4600 0 0 {name=l382 lab=enb}
C {lab_pin.sym} 2120 4570 0 1 {name=l383 lab=sibr2}
C {lab_pin.sym} 2120 4600 0 1 {name=l384 lab=vdd}
T {enable switch} 2160 4560 0 0 0 0.2 0.2 {}
T {Power-down ties (R11): each source node between a current source and its switches goes to vdd through a PMOS that only en low turns on, so no node is left to leakage} -1000 4760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4900 0 0 {name=MPU_sa1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4930 0 1 {name=l385 lab=sa1}
C {lab_pin.sym} -20 4900 0 0 {name=l386 lab=en}
C {lab_pin.sym} 20 4870 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 20 4900 0 1 {name=l388 lab=vdd}
T {ties sa1 to vdd in power-down; minimum size: off when enabled} 60 4860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4900 0 0 {name=MPU_sa2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 4930 0 1 {name=l389 lab=sa2}
C {lab_pin.sym} 680 4900 0 0 {name=l390 lab=en}
C {lab_pin.sym} 720 4870 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 720 4900 0 1 {name=l392 lab=vdd}
T {ties sa2 to vdd in power-down; minimum size: off when enabled} 760 4860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4900 0 0 {name=MPU_s1_1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 4930 0 1 {name=l393 lab=s1_1}
C {lab_pin.sym} 1380 4900 0 0 {name=l394 lab=en}
C {lab_pin.sym} 1420 4870 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 1420 4900 0 1 {name=l396 lab=vdd}
T {ties s1_1 to vdd in power-down; minimum size: off when enabled} 1460 4860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4900 0 0 {name=MPU_s2_1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 4930 0 1 {name=l397 lab=s2_1}
C {lab_pin.sym} 2080 4900 0 0 {name=l398 lab=en}
C {lab_pin.sym} 2120 4870 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 2120 4900 0 1 {name=l400 lab=vdd}
T {ties s2_1 to vdd in power-down; minimum size: off when enabled} 2160 4860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5100 0 0 {name=MPU_s4_1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 5130 0 1 {name=l401 lab=s4_1}
C {lab_pin.sym} -20 5100 0 0 {name=l402 lab=en}
C {lab_pin.sym} 20 5070 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 20 5100 0 1 {name=l404 lab=vdd}
T {ties s4_1 to vdd in power-down; minimum size: off when enabled} 60 5060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 5100 0 0 {name=MPU_s8_1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 5130 0 1 {name=l405 lab=s8_1}
C {lab_pin.sym} 680 5100 0 0 {name=l406 lab=en}
C {lab_pin.sym} 720 5070 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 720 5100 0 1 {name=l408 lab=vdd}
T {ties s8_1 to vdd in power-down; minimum size: off when enabled} 760 5060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5100 0 0 {name=MPU_s1_2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 5130 0 1 {name=l409 lab=s1_2}
C {lab_pin.sym} 1380 5100 0 0 {name=l410 lab=en}
C {lab_pin.sym} 1420 5070 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1420 5100 0 1 {name=l412 lab=vdd}
T {ties s1_2 to vdd in power-down; minimum size: off when enabled} 1460 5060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5100 0 0 {name=MPU_s2_2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 5130 0 1 {name=l413 lab=s2_2}
C {lab_pin.sym} 2080 5100 0 0 {name=l414 lab=en}
C {lab_pin.sym} 2120 5070 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 2120 5100 0 1 {name=l416 lab=vdd}
T {ties s2_2 to vdd in power-down; minimum size: off when enabled} 2160 5060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5300 0 0 {name=MPU_s4_2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 5330 0 1 {name=l417 lab=s4_2}
C {lab_pin.sym} -20 5300 0 0 {name=l418 lab=en}
C {lab_pin.sym} 20 5270 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 20 5300 0 1 {name=l420 lab=vdd}
T {ties s4_2 to vdd in power-down; minimum size: off when enabled} 60 5260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 5300 0 0 {name=MPU_s8_2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 5330 0 1 {name=l421 lab=s8_2}
C {lab_pin.sym} 680 5300 0 0 {name=l422 lab=en}
C {lab_pin.sym} 720 5270 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 720 5300 0 1 {name=l424 lab=vdd}
T {ties s8_2 to vdd in power-down; minimum size: off when enabled} 760 5260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5300 0 0 {name=MPU_sib1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 5330 0 1 {name=l425 lab=sib1}
C {lab_pin.sym} 1380 5300 0 0 {name=l426 lab=en}
C {lab_pin.sym} 1420 5270 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 1420 5300 0 1 {name=l428 lab=vdd}
T {ties sib1 to vdd in power-down; minimum size: off when enabled} 1460 5260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5300 0 0 {name=MPU_sib2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 5330 0 1 {name=l429 lab=sib2}
C {lab_pin.sym} 2080 5300 0 0 {name=l430 lab=en}
C {lab_pin.sym} 2120 5270 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 2120 5300 0 1 {name=l432 lab=vdd}
T {ties sib2 to vdd in power-down; minimum size: off when enabled} 2160 5260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5500 0 0 {name=MPU_sibr1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 5530 0 1 {name=l433 lab=sibr1}
C {lab_pin.sym} -20 5500 0 0 {name=l434 lab=en}
C {lab_pin.sym} 20 5470 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 20 5500 0 1 {name=l436 lab=vdd}
T {ties sibr1 to vdd in power-down; minimum size: off when enabled} 60 5460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 5500 0 0 {name=MPU_sibr2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 5530 0 1 {name=l437 lab=sibr2}
C {lab_pin.sym} 680 5500 0 0 {name=l438 lab=en}
C {lab_pin.sym} 720 5470 0 1 {name=l439 lab=vdd}
C {lab_pin.sym} 720 5500 0 1 {name=l440 lab=vdd}
T {ties sibr2 to vdd in power-down; minimum size: off when enabled} 760 5460 0 0 0 0.2 0.2 {}
