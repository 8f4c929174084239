v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {enable: buffers en into en_i (high = on) and enb_i (low = on), and fires kick, a 20 to 60 ns pulse at the rising edge of en.} -1000 -400 0 0 0.3 0.3 {}
T {kick = en AND NOT x, where x follows en through an rppd-MIM delay on the rise and is reset by MNX on the fall.} -1000 -370 0 0 0.3 0.3 {}
T {All static CMOS: no static current in either state.} -1000 -340 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -200 0 0 {name=p1 lab=en}
C {opin.sym} -1000 -160 0 0 {name=p2 lab=en_i}
C {opin.sym} -1000 -120 0 0 {name=p3 lab=enb_i}
C {opin.sym} -1000 -80 0 0 {name=p4 lab=kick}
C {iopin.sym} -1000 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1000 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input inverter: small, en comes through 1 kohm} 60 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {n2 = en, taper x2} 1460 -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN3 w=4u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=enb_i}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {enb_i driver: a few hundred fF of switch gates, edge ~1 ns} 60 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MP3 w=8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 230 0 1 {name=l21 lab=enb_i}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 720 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN4 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 170 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 1380 200 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l28 lab=vss}
T {n3 = not en, taper x2} 1460 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MP4 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 230 0 1 {name=l29 lab=n3}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 2120 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN5 w=4u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=en_i}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {en_i driver: a few hundred fF of switch gates, edge ~1 ns} 60 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MP5 w=8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 430 0 1 {name=l37 lab=en_i}
C {lab_pin.sym} 680 400 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 720 370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPX w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 430 0 1 {name=l41 lab=xr}
C {lab_pin.sym} 1380 400 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 1420 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 400 0 1 {name=l44 lab=vdd}
T {charges x through R1 while en is high} 1460 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R1 model=rppd w=0.5u l=180u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l45 lab=xr}
C {lab_pin.sym} 2100 430 0 1 {name=l46 lab=x}
T {R1 ~92 kohm rppd (TC +170 ppm/K, +-10% corner): delay sets kick width} 2160 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l47 lab=x}
C {lab_pin.sym} 0 630 0 1 {name=l48 lab=vss}
T {C1 ~0.6 pF MIM (+-10%): RC ~55 ns, kick ~0.7 RC} 60 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNX w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 570 0 1 {name=l49 lab=x}
C {lab_pin.sym} 680 600 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 720 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l52 lab=vss}
T {resets x in a few ns when en falls: no kick on the falling edge} 760 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MN6 w=0.5u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 570 0 1 {name=l53 lab=xb}
C {lab_pin.sym} 1380 600 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1420 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l56 lab=vss}
T {threshold of the delay; L long so the slow crossing draws little current} 1460 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MP6 w=1u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 630 0 1 {name=l57 lab=xb}
C {lab_pin.sym} 2080 600 0 0 {name=l58 lab=x}
C {lab_pin.sym} 2120 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2120 600 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=kickb}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=na}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=vss}
T {NAND(n2, xb): kick = en and not x} 60 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNB w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 720 770 0 1 {name=l65 lab=na}
C {lab_pin.sym} 680 800 0 0 {name=l66 lab=xb}
C {lab_pin.sym} 720 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPA w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 830 0 1 {name=l69 lab=kickb}
C {lab_pin.sym} 1380 800 0 0 {name=l70 lab=n2}
C {lab_pin.sym} 1420 770 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 800 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPB w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 830 0 1 {name=l73 lab=kickb}
C {lab_pin.sym} 2080 800 0 0 {name=l74 lab=xb}
C {lab_pin.sym} 2120 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2120 800 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN7 w=4u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=kick}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=kickb}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=vss}
T {kick driver: a few hundred fF of pre-charge switch gates} 60 960 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MP7 w=8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 720 1030 0 1 {name=l81 lab=kick}
C {lab_pin.sym} 680 1000 0 0 {name=l82 lab=kickb}
C {lab_pin.sym} 720 970 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 720 1000 0 1 {name=l84 lab=vdd}
